* Plain buffer with twice as many PMOS fingers as NMOS ones, whose PMOS columns are the longer

.SUBCKT pmos_fingers A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_hv_nmos w=1.33u l=0.6u ng=1 m=1
MP0 net1 A VDD VDD sg13_hv_pmos w=5.86u l=0.5u ng=2 m=1
MN1 Y net1 VSS VSS sg13_hv_nmos w=2.66u l=0.6u ng=2 m=1
MP1 Y net1 VDD VDD sg13_hv_pmos w=11.72u l=0.5u ng=4 m=1
.ENDS
