* A driver whose input reaches only a source and a drain

.SUBCKT no_gate_on_a A Y VDD VSS
MN0 Y INB VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
MP0 Y INB VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
MN2 INB VDD A VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
MP2 A VSS INB VDD sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
.ENDS
