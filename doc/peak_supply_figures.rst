.. Written by make peak-supply, from its runs of signoff sim on the extracted netlist.

=========  ======  ===========  ===============  ====================================
Side       Corner  Temperature  Crossing supply  Peak either side (10 mV apart)
=========  ======  ===========  ===============  ====================================
high side  tt      -40 C        2.029 V          3.285 V at 2.02 V, 3.301 V at 2.03 V
high side  tt      125 C        2.013 V          3.295 V at 2.01 V, 3.311 V at 2.02 V
high side  ss      -40 C        2.031 V          3.299 V at 2.03 V, 3.315 V at 2.04 V
high side  ss      125 C        2.018 V          3.287 V at 2.01 V, 3.303 V at 2.02 V
high side  ff      -40 C        2.029 V          3.286 V at 2.02 V, 3.302 V at 2.03 V
high side  ff      125 C        2.010 V          3.284 V at 2.00 V, 3.300 V at 2.01 V
low side   tt      -40 C        2.043 V          3.296 V at 2.04 V, 3.312 V at 2.05 V
low side   tt      125 C        2.043 V          3.296 V at 2.04 V, 3.312 V at 2.05 V
low side   ss      -40 C        2.041 V          3.299 V at 2.04 V, 3.315 V at 2.05 V
low side   ss      125 C        2.041 V          3.298 V at 2.04 V, 3.314 V at 2.05 V
low side   ff      -40 C        2.043 V          3.296 V at 2.04 V, 3.312 V at 2.05 V
low side   ff      125 C        2.045 V          3.292 V at 2.04 V, 3.308 V at 2.05 V
=========  ======  ===========  ===============  ====================================

The lowest crossing is 2.010 V, on the high side at ff and 125 C.

==============  =========  =========  =======================
Fault           Side       ff supply  Crossing it passes
==============  =========  =========  =======================
nn_peak_supply  high side  2.020 V    2.010 V at ff and 125 C
pp_peak_supply  low side   2.053 V    2.043 V at ff and -40 C
==============  =========  =========  =======================
