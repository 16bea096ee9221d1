.. Written by make peak-supply, from its runs of signoff sim on the extracted netlist.

=========  ======  ===========  ===============  ====================================
Side       Corner  Temperature  Crossing supply  Peak either side (10 mV apart)
=========  ======  ===========  ===============  ====================================
high side  tt      -40 C        2.045 V          3.293 V at 2.04 V, 3.308 V at 2.05 V
high side  tt      125 C        2.030 V          3.284 V at 2.02 V, 3.300 V at 2.03 V
high side  ss      -40 C        2.045 V          3.293 V at 2.04 V, 3.308 V at 2.05 V
high side  ss      125 C        2.035 V          3.292 V at 2.03 V, 3.308 V at 2.04 V
high side  ff      -40 C        2.044 V          3.294 V at 2.04 V, 3.310 V at 2.05 V
high side  ff      125 C        2.025 V          3.291 V at 2.02 V, 3.307 V at 2.03 V
low side   tt      -40 C        2.066 V          3.291 V at 2.06 V, 3.305 V at 2.07 V
low side   tt      125 C        2.058 V          3.288 V at 2.05 V, 3.303 V at 2.06 V
low side   ss      -40 C        2.066 V          3.291 V at 2.06 V, 3.306 V at 2.07 V
low side   ss      125 C        2.056 V          3.291 V at 2.05 V, 3.306 V at 2.06 V
low side   ff      -40 C        2.067 V          3.290 V at 2.06 V, 3.305 V at 2.07 V
low side   ff      125 C        2.059 V          3.285 V at 2.05 V, 3.302 V at 2.06 V
=========  ======  ===========  ===============  ====================================

The lowest crossing is 2.025 V, on the high side at ff and 125 C.

==============  =========  =========  =======================
Fault           Side       ff supply  Crossing it passes
==============  =========  =========  =======================
nn_peak_supply  high side  2.036 V    2.025 V at ff and 125 C
pp_peak_supply  low side   2.069 V    2.059 V at ff and 125 C
==============  =========  =========  =======================
