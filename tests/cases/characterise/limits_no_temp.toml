# Case of the corner reader: a corner without a temperature
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.6
