# Case of the corner reader: a corner whose supply is not a number
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = "high"
temp = 27
