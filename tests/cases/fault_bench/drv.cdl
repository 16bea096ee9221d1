* drv, a test driver's schematic ports

.SUBCKT drv A Y VDD VSS
MN0 INB A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
MP0 INB A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
.ENDS
