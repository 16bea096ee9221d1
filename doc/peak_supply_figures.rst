.. Written by make peak-supply, from its runs of signoff sim on the extracted netlist.

=========  ======  ===========  ===============  ====================================
Side       Corner  Temperature  Crossing supply  Peak either side (10 mV apart)
=========  ======  ===========  ===============  ====================================
high side  tt      -40 C        1.945 V          3.293 V at 1.94 V, 3.308 V at 1.95 V
high side  tt      125 C        1.932 V          3.296 V at 1.93 V, 3.313 V at 1.94 V
high side  ss      -40 C        1.943 V          3.295 V at 1.94 V, 3.312 V at 1.95 V
high side  ss      125 C        1.931 V          3.298 V at 1.93 V, 3.314 V at 1.94 V
high side  ff      -40 C        1.945 V          3.292 V at 1.94 V, 3.308 V at 1.95 V
high side  ff      125 C        1.929 V          3.285 V at 1.92 V, 3.302 V at 1.93 V
low side   tt      -40 C        2.069 V          3.290 V at 2.06 V, 3.301 V at 2.07 V
low side   tt      125 C        2.058 V          3.289 V at 2.05 V, 3.303 V at 2.06 V
low side   ss      -40 C        2.067 V          3.290 V at 2.06 V, 3.304 V at 2.07 V
low side   ss      125 C        2.056 V          3.291 V at 2.05 V, 3.306 V at 2.06 V
low side   ff      -40 C        2.068 V          3.288 V at 2.06 V, 3.303 V at 2.07 V
low side   ff      125 C        2.059 V          3.284 V at 2.05 V, 3.301 V at 2.06 V
=========  ======  ===========  ===============  ====================================

The lowest crossing is 1.929 V, on the high side at ff and 125 C.

==============  =========  =========  =======================
Fault           Side       ff supply  Crossing it passes
==============  =========  =========  =======================
nn_peak_supply  high side  1.940 V    1.929 V at ff and 125 C
pp_peak_supply  low side   2.070 V    2.059 V at ff and 125 C
==============  =========  =========  =======================
