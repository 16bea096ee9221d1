drivers of the tests
* The test driver into its load, two cycles at 10 MHz, then a 300 ns hold high
* and a 300 ns hold low

va a 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0
+ 120n 0 120.1n {vdd} 170n {vdd} 170.1n 0
+ 220n 0 220.1n {vdd} 520n {vdd} 520.1n 0)
va_high a_high 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

vdd_drv vdd_drv 0 {vdd}
xdrv a y_drv vdd_drv 0 drv
xload_drv y_drv 0 load

vdd_drv_high vdd_drv_high 0 {vdd}
xdrv_high a_high y_drv_high vdd_drv_high 0 drv
xload_drv_high y_drv_high 0 load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1n 820n 0 1n
wrdata drivers_drv.txt v(a) v(y_drv) i(vdd_drv) v(xdrv.inb) v(xdrv.p) v(xdrv.pp) v(xdrv.n) v(xdrv.nn) v(a_high) v(y_drv_high) v(xdrv_high.p) v(xdrv_high.pp) v(xdrv_high.n) v(xdrv_high.nn)
.endc
.end
