# Limits with two height rows, for the heights tests

kind = "cells"

[[corner]]
name = "typ"

[[spec]]
name   = "cell_a_height"
figure = "cell_a.height_um"
min    = 5.04
max    = 5.04
unit   = "um"

[[spec]]
name   = "cell_b_capture"
figure = "capture_cell_b.captured"
min    = 1
