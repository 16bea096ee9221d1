* inv_1 schematic

.SUBCKT inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.5u ng=1 m=1
.ENDS
