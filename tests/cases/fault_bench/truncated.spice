* drv cut off before its end
.subckt drv A Y VDD VSS
X0 net_2_02 A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u w=1u l=0.6u
X1 net_2_02 A VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u w=2u l=0.5u
X2 well_8_97 net_2_02 well_8_97
