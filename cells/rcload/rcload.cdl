* rcload schematic

* LVS sees the serpentine as a plain wire, so A lands on the top plate here;
* the wire's resistance comes from the rc extraction alone
.SUBCKT rcload A VSS
*.PININFO A:I VSS:B
XC1 A VSS cap_cmim w=25.765u l=25.765u m=1
.ENDS
