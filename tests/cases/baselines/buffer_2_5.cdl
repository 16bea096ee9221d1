* Plain buffer of 2 and 5 fingers, whose NMOS columns are the longer

.SUBCKT buffer_2_5 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_hv_nmos w=2.66u l=0.6u ng=2 m=1
MP0 net1 A VDD VDD sg13_hv_pmos w=5.86u l=0.5u ng=2 m=1
MN1 Y net1 VSS VSS sg13_hv_nmos w=6.65u l=0.6u ng=5 m=1
MP1 Y net1 VDD VDD sg13_hv_pmos w=14.65u l=0.5u ng=5 m=1
.ENDS
