start_up
* Each driver and plain buffer into its own rcload while its supply ramps from
* 0 V to {vdd} in 1 us and then holds, once with A low and once with A following
* the supply and falling once after a 2 us hold

.param a_high=0

* Input, low or following the supply, falls in 0.1 ns at 3 us in the run with A high
va a 0 pwl(0 0 1u {a_high * vdd} 3u {a_high * vdd} 3.0001u 0)

* Fig. 2 driver. pokick.start_up runs this deck on a copy of the netlist whose
* CJP and CJN are the kit's isolbox and ddnwpsub at the drawn sizes, so the deck
* adds no well element for it.
vdd_bsdrv_4 vdd_bsdrv_4 0 pwl(0 0 1u {vdd})
xbsdrv_4 a y_bsdrv_4 vdd_bsdrv_4 0 bsdrv_4
xload_bsdrv_4 y_bsdrv_4 0 rcload

* Fig. 1(a) and Fig. 1(b) drivers. They exist as schematics only, which carry no
* pocket junction, so the bench adds the kit's isolbox at P and ddnwpsub at N at
* bsdrv_4's drawn pocket sizes, since all three drivers share those pockets.
* Remove these elements once the cells are drawn and their own netlists carry
* CJP and CJN.
vdd_bsconv_4 vdd_bsconv_4 0 pwl(0 0 1u {vdd})
xbsconv_4 a y_bsconv_4 vdd_bsconv_4 0 bsconv_4
xload_bsconv_4 y_bsconv_4 0 rcload
xppocket_bsconv_4 xbsconv_4.p vdd_bsconv_4 0 isolbox l=14.29u w=6.66u
xnpocket_bsconv_4 xbsconv_4.n 0 ddnwpsub l=15.25u w=3.46u

vdd_bsee_4 vdd_bsee_4 0 pwl(0 0 1u {vdd})
xbsee_4 a y_bsee_4 vdd_bsee_4 0 bsee_4
xload_bsee_4 y_bsee_4 0 rcload
xppocket_bsee_4 xbsee_4.p vdd_bsee_4 0 isolbox l=14.29u w=6.66u
xnpocket_bsee_4 xbsee_4.n 0 ddnwpsub l=15.25u w=3.46u

* Plain buffers, buf_4 with the drivers' output stage and buf_16 with four times it
vdd_buf_4 vdd_buf_4 0 pwl(0 0 1u {vdd})
xbuf_4 a y_buf_4 vdd_buf_4 0 buf_4
xload_buf_4 y_buf_4 0 rcload

vdd_buf_16 vdd_buf_16 0 pwl(0 0 1u {vdd})
xbuf_16 a y_buf_16 vdd_buf_16 0 buf_16
xload_buf_16 y_buf_16 0 rcload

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
wrdata start_up_low_bsconv_4.txt v(a) v(vdd_bsconv_4) v(y_bsconv_4) v(xbsconv_4.p) v(xbsconv_4.pp) v(xbsconv_4.n) v(xbsconv_4.nn)
wrdata start_up_low_bsee_4.txt v(a) v(vdd_bsee_4) v(y_bsee_4) v(xbsee_4.p) v(xbsee_4.pp) v(xbsee_4.n) v(xbsee_4.nn) v(xbsee_4.p1) v(xbsee_4.n1)
wrdata start_up_low_buf_4.txt v(a) v(vdd_buf_4) v(y_buf_4)
wrdata start_up_low_buf_16.txt v(a) v(vdd_buf_16) v(y_buf_16)

* Run 300 ns past A's fall, by when Y has settled and each pocket is clamped
alterparam a_high=1
reset
tran 1n 3.3u 0 2n uic
wrdata start_up_high_bsdrv_4.txt v(a) v(vdd_bsdrv_4) v(y_bsdrv_4) v(xbsdrv_4.p) v(xbsdrv_4.pp) v(xbsdrv_4.n) v(xbsdrv_4.nn)
wrdata start_up_high_bsconv_4.txt v(a) v(vdd_bsconv_4) v(y_bsconv_4) v(xbsconv_4.p) v(xbsconv_4.pp) v(xbsconv_4.n) v(xbsconv_4.nn)
wrdata start_up_high_bsee_4.txt v(a) v(vdd_bsee_4) v(y_bsee_4) v(xbsee_4.p) v(xbsee_4.pp) v(xbsee_4.n) v(xbsee_4.nn) v(xbsee_4.p1) v(xbsee_4.n1)
wrdata start_up_high_buf_4.txt v(a) v(vdd_buf_4) v(y_buf_4)
wrdata start_up_high_buf_16.txt v(a) v(vdd_buf_16) v(y_buf_16)
.endc
.end
