* fill_1 schematic

.SUBCKT fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
