* bsee_4 schematic

.SUBCKT bsee_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 INB A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
MP0 INB A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
MN1 Y NN VSS VSS sg13_hv_nmos w=3.99u l=0.6u ng=3 m=1
MP1 Y PP VDD VDD sg13_hv_pmos w=8.79u l=0.5u ng=3 m=1
MP2 PP A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
MN3 PP A P P sg13_hv_nmos w=2.0u l=0.6u ng=1 m=1
MN4 P P1 VSS P sg13_hv_nmos w=2.0u l=0.6u ng=1 m=1
MN5 P1 A P P sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
MP6 P1 A VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
MCP P INB P P sg13_hv_nmos w=3.32u l=7.8u ng=1 m=1
MN2 NN A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
MP3 NN A N N sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
MP4 N N1 VDD N sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
MP5 N1 A N N sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
MN6 N1 A VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
MCN N INB N N sg13_hv_pmos w=2.22u l=10.4u ng=1 m=1
.ENDS
