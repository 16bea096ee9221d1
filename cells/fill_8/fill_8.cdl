* fill_8 schematic

.SUBCKT fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
