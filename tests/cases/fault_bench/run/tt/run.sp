* run at tt, 1.5 V, 25 C
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.5
.include cells.spice
va a 0 pwl(0 0 20n 0 20.1n {vdd})
vdd_drv vdd_drv 0 {vdd}
xdrv a y_drv vdd_drv 0 drv
xnpocket_drv xdrv.n 0 ddnwpsub w=3.46u l=12.51u
vdd_drv_bare vdd_drv_bare 0 {vdd}
xdrv_bare a y_drv_bare vdd_drv_bare 0 drv
.control
tran 0.1n 100n
wrdata drivers_drv.txt v(a) v(y_drv) i(vdd_drv) v(xdrv.inb)
+ v(xdrv.n)
wrdata drivers_drv_bare.txt v(a) v(y_drv_bare) i(vdd_drv_bare) v(xdrv_bare.inb)
+ v(xdrv_bare.n)
.endc
.param vdd=1.5
.end
