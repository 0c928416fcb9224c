kind = "cells"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
temp = 27
