* drv, a small boosted stage as the good extraction names it
.subckt drv A Y VDD VSS
X0 inb A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u w=1u l=0.6u
X1 inb A VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u w=2u l=0.5u
X2 n inb n n sg13_hv_pmos w=2.22u l=7.66u
X3 Y n VSS VSS sg13_hv_nmos w=1.33u l=0.6u
X4 Y n VDD VDD sg13_hv_pmos w=2.93u l=0.5u
X5 n A VDD n sg13_hv_pmos w=2u l=0.5u
Cw0 A inb 7.0995e-16
Cw1 inb n 2.47939e-15
Cw2 n VSS 6.6108e-16
.ends drv
