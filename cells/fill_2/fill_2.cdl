* fill_2 schematic

.SUBCKT fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
