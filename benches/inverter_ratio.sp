* inverter P to N ratio, fanout of 4, tt 3.3 V 25 C

.lib cornerMOShv.lib mos_tt
.param wp=2.2
.temp 25

* Unit inverter at the rated lengths
.subckt unit a y vdd
xn y a 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xp y a vdd vdd sg13_hv_pmos w={wp*1u} l=0.5u ng=1
.ends

* Shaping stage, stage under test, and four loads on each
vdd vdd 0 3.3
vin in 0 pulse(0 3.3 1n 50p 50p 2n 4n)
x1 in a vdd unit
x2 a b vdd unit
x3 b c vdd unit
x4 b c2 vdd unit
x5 b c3 vdd unit
x6 b c4 vdd unit
x7 c d vdd unit
x8 c d2 vdd unit
x9 c d3 vdd unit
x10 c d4 vdd unit

.tran 1p 9n

.control
echo "ratio  fall_ps  rise_ps  mean_ps"
foreach ratio 1.6 2.0 2.2 2.6 3.0
  alterparam wp=$ratio
  reset
  run
  meas tran fall trig v(a) val=1.65 rise=2 targ v(b) val=1.65 fall=2
  meas tran rise trig v(a) val=1.65 fall=2 targ v(b) val=1.65 rise=2
  let fall_ps = fall * 1e12
  let rise_ps = rise * 1e12
  let mean_ps = (fall_ps + rise_ps) / 2
  echo "$ratio  $&fall_ps  $&rise_ps  $&mean_ps"
end
.endc

.end
