* drv, a test driver: the kit's inverter to INB, ideal boost capacitors and an ideal output stage

.subckt drv A Y VDD VSS
XMN0 INB A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMP0 INB A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1

* P side, precharged to VSS through 1 GOhm
CCP INB P 100f
CPAR_P P VSS 30f
RP P VSS 1g
RPP P PP 1

* N side, precharged to VDD through 1 GOhm, C_N's gate cut off INB and held at VSS
CCN GATE N 100f
RGATE GATE VSS 1g
CPAR_N N VSS 30f
RN N VDD 1g
RNN N NN 1

* Output stage, Y following A
EY YD VSS A VSS 1
RY YD Y 100

CJP P VDD 40f
CJN N VSS 15f
.ends drv
