* buf_16 schematic

.SUBCKT buf_16 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_hv_nmos w=3.99u l=0.6u ng=3 m=1
MP0 net1 A VDD VDD sg13_hv_pmos w=8.79u l=0.5u ng=3 m=1
MN1 Y net1 VSS VSS sg13_hv_nmos w=15.96u l=0.6u ng=12 m=1
MP1 Y net1 VDD VDD sg13_hv_pmos w=35.16u l=0.5u ng=12 m=1
.ENDS
