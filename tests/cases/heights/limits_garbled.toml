# A height row with a line that is not key = value

[[spec]]
name   = "cell_a_height"
figure = "cell_a.height_um"
min    5.04
max    = 5.04
