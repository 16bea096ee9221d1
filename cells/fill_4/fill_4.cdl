* fill_4 schematic

.SUBCKT fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
