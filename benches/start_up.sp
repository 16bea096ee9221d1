start_up
* Each bootstrapped driver into its own rcload while VDD ramps from 0 V to {vdd}
* in 1 us and then holds, once with A low and once with A following the supply

.param a_high=0

* Input, low or following the supply
va a 0 pwl(0 0 1u {a_high * vdd})

* Fig. 2 driver. pokick.start_up runs this deck on a copy of the netlist whose
* CJP and CJN are the kit's isolbox and ddnwpsub at the drawn sizes, so the deck
* adds no well element of its own.
vdd_bsdrv_4 vdd_bsdrv_4 0 pwl(0 0 1u {vdd})
xbsdrv_4 a y_bsdrv_4 vdd_bsdrv_4 0 bsdrv_4
xload_bsdrv_4 y_bsdrv_4 0 rcload

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Start every node at 0 V with uic, so that no DC operating point is solved. Hold
* 2 us after the ramp: Y and the clamped pocket settle within 0.2 us of its end,
* and the floating pocket falls slowly for as long as it is held.
tran 1n 3u 0 2n uic
wrdata start_up_low_bsdrv_4.txt v(a) v(vdd_bsdrv_4) v(y_bsdrv_4) v(xbsdrv_4.p) v(xbsdrv_4.pp) v(xbsdrv_4.n) v(xbsdrv_4.nn)

alterparam a_high=1
reset
tran 1n 3u 0 2n uic
wrdata start_up_high_bsdrv_4.txt v(a) v(vdd_bsdrv_4) v(y_bsdrv_4) v(xbsdrv_4.p) v(xbsdrv_4.pp) v(xbsdrv_4.n) v(xbsdrv_4.nn)
.endc
.end
