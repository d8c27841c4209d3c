# Case of the corner reader: a limits file with no [[corner]]
kind = "cells"
kit = "nokit"
