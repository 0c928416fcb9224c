kind = "cells"
kit = "nokit"

[[spec]]
name = "div_rate"
figure = "div_rate.divides"
min = 1
