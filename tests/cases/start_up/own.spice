* A small bootstrapped driver and load in the form of bsdrv_4's own netlist
* bsdrv_4, extracted by the project
.subckt bsdrv_4 A Y VDD VSS
X0 inb A VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u
X1 inb A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u
X2 Y inb VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u
X3 Y inb VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u
X4 VSS pp p p sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.6u
X5 pp VSS p p sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.6u
X6 n nn VDD n sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u
X7 nn VDD n n sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.5u
R0 pp VDD 100k
R1 nn VSS 100k
C0 inb p 20f
C1 inb n 20f
CJP p VDD 4.4e-14
CJN n VSS 1.5e-14
.ends bsdrv_4

* rcload, extracted by Magic
.subckt rcload A VSS
R0 A c 1k
C0 c VSS 1p
.ends rcload
