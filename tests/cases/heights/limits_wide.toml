# Limits whose one height row is wider than the template, for the heights tests

kind = "cells"

[[corner]]
name = "typ"

[[spec]]
name   = "cell_a_height"
figure = "cell_a.height_um"
min    = 5.00
max    = 5.10
unit   = "um"
