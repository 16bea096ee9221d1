* buf_4 cut off before its .ENDS

.SUBCKT garbled_unended A Y VDD VSS
MN0 net1 A VSS VSS sg13_hv_nmos w=1.33u l=0.6u ng=1 m=1
MP0 net1 A VDD VDD sg13_hv_pmos w=2.93u l=0.5u ng=1 m=1
