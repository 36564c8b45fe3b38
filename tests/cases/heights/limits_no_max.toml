# A height row without its upper bound

[[spec]]
name   = "cell_a_height"
figure = "cell_a.height_um"
min    = 5.04
