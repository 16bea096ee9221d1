drivers
* Each driver into its own rcload, four cycles at 10 MHz, then a 2 us hold
* high and a 2 us hold low

* Input, 0.1 ns edges, rises at 20 ns and every 100 ns after
va a 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0
+ 120n 0 120.1n {vdd} 170n {vdd} 170.1n 0
+ 220n 0 220.1n {vdd} 270n {vdd} 270.1n 0
+ 320n 0 320.1n {vdd} 370n {vdd} 370.1n 0
+ 420n 0 420.1n {vdd} 2420n {vdd} 2420.1n 0)

* Second input, high from the DC state, falls once at 20 ns
va_high a_high 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

* Plain buffers, buf_4 with the drivers' output stage and buf_16 with four times it
vdd_buf_4 vdd_buf_4 0 {vdd}
xbuf_4 a y_buf_4 vdd_buf_4 0 buf_4
xload_buf_4 y_buf_4 0 rcload

vdd_buf_16 vdd_buf_16 0 {vdd}
xbuf_16 a y_buf_16 vdd_buf_16 0 buf_16
xload_buf_16 y_buf_16 0 rcload

* Fig. 2 driver. Its netlist carries the pocket junctions as CJP and CJN, so the
* bench adds no junction element, which would count each one twice.
vdd_bsdrv_4 vdd_bsdrv_4 0 {vdd}
xbsdrv_4 a y_bsdrv_4 vdd_bsdrv_4 0 bsdrv_4
xload_bsdrv_4 y_bsdrv_4 0 rcload

* The same driver on the second input, for the first fall from the DC state with A high
vdd_bsdrv_4_high vdd_bsdrv_4_high 0 {vdd}
xbsdrv_4_high a_high y_bsdrv_4_high vdd_bsdrv_4_high 0 bsdrv_4
xload_bsdrv_4_high y_bsdrv_4_high 0 rcload

* Fig. 1(a) and Fig. 1(b) drivers, each with its copy on the second input. They exist
* as schematics only, which carry no pocket junction, so the bench adds the kit's
* isolbox at P and ddnwpsub at N at bsdrv_4's drawn pocket sizes, since all three
* drivers share those pockets. Remove these elements once the cells are drawn and
* their own netlists carry CJP and CJN.
vdd_bsconv_4 vdd_bsconv_4 0 {vdd}
xbsconv_4 a y_bsconv_4 vdd_bsconv_4 0 bsconv_4
xload_bsconv_4 y_bsconv_4 0 rcload
xppocket_bsconv_4 xbsconv_4.p vdd_bsconv_4 0 isolbox l=14.29u w=6.66u
xnpocket_bsconv_4 xbsconv_4.n 0 ddnwpsub l=15.25u w=3.46u

vdd_bsconv_4_high vdd_bsconv_4_high 0 {vdd}
xbsconv_4_high a_high y_bsconv_4_high vdd_bsconv_4_high 0 bsconv_4
xload_bsconv_4_high y_bsconv_4_high 0 rcload
xppocket_bsconv_4_high xbsconv_4_high.p vdd_bsconv_4_high 0 isolbox l=14.29u w=6.66u
xnpocket_bsconv_4_high xbsconv_4_high.n 0 ddnwpsub l=15.25u w=3.46u

vdd_bsee_4 vdd_bsee_4 0 {vdd}
xbsee_4 a y_bsee_4 vdd_bsee_4 0 bsee_4
xload_bsee_4 y_bsee_4 0 rcload
xppocket_bsee_4 xbsee_4.p vdd_bsee_4 0 isolbox l=14.29u w=6.66u
xnpocket_bsee_4 xbsee_4.n 0 ddnwpsub l=15.25u w=3.46u

vdd_bsee_4_high vdd_bsee_4_high 0 {vdd}
xbsee_4_high a_high y_bsee_4_high vdd_bsee_4_high 0 bsee_4
xload_bsee_4_high y_bsee_4_high 0 rcload
xppocket_bsee_4_high xbsee_4_high.p vdd_bsee_4_high 0 isolbox l=14.29u w=6.66u
xnpocket_bsee_4_high xbsee_4_high.n 0 ddnwpsub l=15.25u w=3.46u

* Start P, PP, N and NN (and bsee_4's P1 and N1) at their precharge levels for A's
* starting level, because ngspice's first iteration can otherwise settle on a false
* point with P near -7.6 V (design review, finding S1). A {vdd} value on a net that
* the netlist lacks stops ngspice with a syntax error, where a plain number only warns.
.nodeset v(xbsdrv_4.p)=0 v(xbsdrv_4.pp)={vdd} v(xbsdrv_4.n)={vdd} v(xbsdrv_4.nn)={vdd}
.nodeset v(xbsdrv_4_high.p)=0 v(xbsdrv_4_high.pp)=0 v(xbsdrv_4_high.n)={vdd} v(xbsdrv_4_high.nn)=0
.nodeset v(xbsconv_4.p)=0 v(xbsconv_4.pp)={vdd} v(xbsconv_4.n)={vdd} v(xbsconv_4.nn)={vdd}
.nodeset v(xbsconv_4_high.p)=0 v(xbsconv_4_high.pp)=0 v(xbsconv_4_high.n)={vdd} v(xbsconv_4_high.nn)=0
.nodeset v(xbsee_4.p)=0 v(xbsee_4.pp)={vdd} v(xbsee_4.n)={vdd} v(xbsee_4.nn)={vdd} v(xbsee_4.p1)={vdd} v(xbsee_4.n1)={vdd}
.nodeset v(xbsee_4_high.p)=0 v(xbsee_4_high.pp)=0 v(xbsee_4_high.n)={vdd} v(xbsee_4_high.nn)=0 v(xbsee_4_high.p1)=0 v(xbsee_4_high.n1)=0

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1n 4420n 0 2n
wrdata drivers_buf_4.txt v(a) v(y_buf_4) i(vdd_buf_4)
wrdata drivers_buf_16.txt v(a) v(y_buf_16) i(vdd_buf_16)
wrdata drivers_bsdrv_4.txt v(a) v(y_bsdrv_4) i(vdd_bsdrv_4) v(xbsdrv_4.inb) v(xbsdrv_4.p) v(xbsdrv_4.pp) v(xbsdrv_4.n) v(xbsdrv_4.nn) v(a_high) v(y_bsdrv_4_high) v(xbsdrv_4_high.p) v(xbsdrv_4_high.pp) v(xbsdrv_4_high.n) v(xbsdrv_4_high.nn)
wrdata drivers_bsconv_4.txt v(a) v(y_bsconv_4) i(vdd_bsconv_4) v(xbsconv_4.inb) v(xbsconv_4.p) v(xbsconv_4.pp) v(xbsconv_4.n) v(xbsconv_4.nn) v(a_high) v(y_bsconv_4_high) v(xbsconv_4_high.p) v(xbsconv_4_high.pp) v(xbsconv_4_high.n) v(xbsconv_4_high.nn)
wrdata drivers_bsee_4.txt v(a) v(y_bsee_4) i(vdd_bsee_4) v(xbsee_4.inb) v(xbsee_4.p) v(xbsee_4.pp) v(xbsee_4.n) v(xbsee_4.nn) v(a_high) v(y_bsee_4_high) v(xbsee_4_high.p) v(xbsee_4_high.pp) v(xbsee_4_high.n) v(xbsee_4_high.nn) v(xbsee_4.p1) v(xbsee_4.n1)
.endc
.end
