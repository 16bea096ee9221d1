* buf_4 with a comma in a gate length

.SUBCKT garbled_length A Y VDD VSS
MN0 net1 A VSS VSS sg13_hv_nmos w=1.33u l=0,6u ng=1 m=1
MP0 net1 A VDD VDD sg13_hv_pmos w=2.93u l=0.5u ng=1 m=1
MN1 Y net1 VSS VSS sg13_hv_nmos w=3.99u l=0.6u ng=3 m=1
MP1 Y net1 VDD VDD sg13_hv_pmos w=8.79u l=0.5u ng=3 m=1
.ENDS
