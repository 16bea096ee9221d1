* load, the test driver's load

.subckt bad_load A VSS
R0 A B 100
C0 B VSS 20f
.ends bad_load
