* drv with the output stage's NMOS gate on INB, joining INB and N
.subckt drv A Y VDD VSS
X0 net_2_02 A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u w=1u l=0.6u
X1 net_2_02 A VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u w=2u l=0.5u
X2 well_8_97 net_2_02 well_8_97 well_8_97 sg13_hv_pmos w=2.22u l=7.66u
X3 Y net_2_02 VSS VSS sg13_hv_nmos w=1.33u l=0.6u
X4 Y well_8_97 VDD VDD sg13_hv_pmos w=2.93u l=0.5u
X5 well_8_97 A VDD well_8_97 sg13_hv_pmos w=2u l=0.5u
Cw0 A net_2_02 7.0995e-16
Cw1 net_2_02 well_8_97 2.47939e-15
.ends drv
