# Limits with two unequal height rows in the other order, for the heights tests

kind = "cells"

[[corner]]
name = "typ"

[[spec]]
name   = "cell_b_height"
figure = "cell_b.height_um"
min    = 3.78
max    = 3.78
unit   = "um"

[[spec]]
name   = "cell_a_height"
figure = "cell_a.height_um"
min    = 5.04
max    = 5.04
unit   = "um"
