kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 25

[[corner]]
name = "ff"
process = "ff"
vdd = 1.65
temp = -40

[[spec]]
name = "drv_nn_peak"
figure = "drivers.drv_nn_peak_v"
max = 3.3
unit = "V"
at = { temp = [-40, 125] }

[[spec]]
name = "drv_pp_peak"
figure = "drivers.drv_pp_peak_v"
max = 3.3
unit = "V"
at = { temp = [-40, 125] }
