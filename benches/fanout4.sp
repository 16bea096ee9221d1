* inv_1 fanout-of-4 delay

* Shaping stage, stage under test, four loads each with four loads of their own
vin in 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)
x1 in a VDD VSS inv_1
x2 a b VDD VSS inv_1
x3 b c1 VDD VSS inv_1
x4 b c2 VDD VSS inv_1
x5 b c3 VDD VSS inv_1
x6 b c4 VDD VSS inv_1
x7 c1 d1 VDD VSS inv_1
x8 c1 d2 VDD VSS inv_1
x9 c1 d3 VDD VSS inv_1
x10 c1 d4 VDD VSS inv_1
x11 c2 e1 VDD VSS inv_1
x12 c2 e2 VDD VSS inv_1
x13 c2 e3 VDD VSS inv_1
x14 c2 e4 VDD VSS inv_1
x15 c3 f1 VDD VSS inv_1
x16 c3 f2 VDD VSS inv_1
x17 c3 f3 VDD VSS inv_1
x18 c3 f4 VDD VSS inv_1
x19 c4 g1 VDD VSS inv_1
x20 c4 g2 VDD VSS inv_1
x21 c4 g3 VDD VSS inv_1
x22 c4 g4 VDD VSS inv_1
vdd VDD 0 {vdd}
vss VSS 0 0

.tran 1p 18n
.end
