* drv in the form of Magic's flat extraction, ports in Magic's order, written for the tests

.subckt drv VSS VDD A Y
X0 INB A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.6u
X1 INB A VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u
X2 P INB P P sg13_hv_nmos ad=1.1288p pd=7.32u as=3.7804p ps=42.74u w=3.32u l=7.8u
X3 N INB N N sg13_hv_pmos ad=0.7548p pd=5.12u as=4.288p ps=43.86u w=2.22u l=7.66u
X4 PP A P P sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.6u
X5 NN A N N sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u
C0 INB N 2.47939f
R1 P VDD 10
C2 Y A 0.08427f
C3 N VSS 0.66108f $ **FLOATING
.ends
