Bootstrapped drivers
====================

bsdrv_4 is the leakage-free bootstrapped driver of the enhanced bootstrapped
CMOS driver letter (Section 3, Fig. 2), built from the SG13G2 thick-oxide
devices. Its output stage is buf_4's, so that the drivers and their baseline
differ only in how the output gates are driven. It runs from the boot15
supplies, 1.35 V to 1.65 V. Two comparison drivers, bsconv_4 (the letter's
Fig. 1(a)) and bsee_4 (Fig. 1(b)), keep its devices and differ only in their
clamps, and buf_16 is the row's strong plain buffer. This page covers the
three drivers' schematics, bsdrv_4's layout, their sizes, the benches that
judge them, the plain buffers they are held against, bsdrv_4's timing views,
and the answer to the question they were built for. bsdrv_4 is drawn, and
unless a table says otherwise its figures come from its extracted netlist.
bsconv_4, bsee_4 and buf_16 exist as schematics only.

Circuit
-------

When A is low, INB is high, MP2 holds PP at VDD and MN4, whose gate is PP,
holds P at VSS. When A rises, MP2 turns off and MN3 joins PP to P. INB then
falls and pulls P and PP below VSS through C_P. MN4's gate follows its source
down, so MN4 stays off and the boosted node does not leak, which is the
letter's point. MP1 sees a gate below VSS and pulls Y up hard. The N side
mirrors this on the falling edge, with NN precharged to VSS by MN2 and
boosted above VDD through C_N.

=====  ==================  ========================  ============  ====================================
Pin    Direction           Net                       Pocket        Note
=====  ==================  ========================  ============  ====================================
A      input               gates of MP0, MN0, MP2,   none          drives the precharge devices
                           MN3, MN2, MP3                           directly, INB through the inverter
Y      output              drains of MP1, MN1        none          the buf_4 output stage
VDD    supply              1.35 V to 1.65 V          none
VSS    ground                                        none
=====  ==================  ========================  ============  ====================================

======  ============  ==================  ======  =========  ===============================================================
Device  Kind          W (um)              L (um)  Well       Reason
======  ============  ==================  ======  =========  ===============================================================
MN0     sg13_hv_nmos  1.0                 0.6     substrate  slow inverter, so that MN4 and MP4 are on before INB moves (L4)
MP0     sg13_hv_pmos  2.0                 0.5     row NWell  as MN0
MP1     sg13_hv_pmos  8.79 in 3 fingers   0.5     row NWell  buf_4's output stage
MN1     sg13_hv_nmos  3.99 in 3 fingers   0.6     substrate  buf_4's output stage
MP2     sg13_hv_pmos  2.0                 0.5     row NWell  recharges PP ahead of INB's rise
MN3     sg13_hv_nmos  2.0                 0.6     P pocket   joins PP to P
MN4     sg13_hv_nmos  2.0                 0.6     P pocket   clamps P before INB rises
MCP     sg13_hv_nmos  3.32                7.8     P pocket   C_P, gate on INB, the rest on P
MN2     sg13_hv_nmos  1.0                 0.6     substrate  discharges NN
MP3     sg13_hv_pmos  2.0                 0.5     N pocket   joins NN to N
MP4     sg13_hv_pmos  2.0                 0.5     N pocket   clamps N before INB falls
MCN     sg13_hv_pmos  2.22                10.4    N pocket   C_N, gate on INB, the rest on N
======  ============  ==================  ======  =========  ===============================================================

Every gate is at the rated length or longer, 0.6 um on the NMOS and 0.5 um on
the PMOS. The schematic counts 12 transistors and boost capacitors, as Fig. 2
does.

The pockets' junctions are not devices of the schematic. signoff's netlist
reader knows no ``isolbox`` or ``ddnwpsub`` device, and Magic extracts no well
junction, so the schematic lists the transistors and boost capacitors only,
and LVS runs on them. The netlist that boot15 signs off and characterises is
the cell's own, ``build/own/bsdrv_4.spice``, which ``python3 -m
pokick.own_netlist build`` writes in ``make``. It takes signoff's extraction
of the layout and adds two capacitors for the junctions. ``CJP`` runs from P
to VDD, for the isolbox's p-well to its ring, and ``CJN`` from N to VSS, for
the N pocket's NWell to the substrate. P never rises above VDD and N never
falls below VSS, so both junctions stay reverse biased, and for timing each is
a capacitance.

Each value is the charge that the kit's diode model moves over the node's
swing at tt, divided by the swing. The step reads the pockets' outer sizes from
the GDS (the isolbox 14.29 um by 6.66 um, the N pocket 15.25 um by 3.46 um),
runs the driver at tt with the kit's ``isolbox`` and ``ddnwpsub`` elements to
find each node's settled precharged and boosted levels, and sweeps each
junction element alone across them. boot15 names the file as the cell's
``extracted`` netlist, and signoff accepts it because it matches the schematic
and holds more than half of Magic's capacitance. The step blanks that setting
with ``-D own=`` when it calls ``signoff extract``, so that it never reads its
own output. On the present layout ``make`` wrote these values.

=========  ===========  ==============================  ==========
Capacitor  Nodes        Swing at tt                     Value (fF)
=========  ===========  ==============================  ==========
CJP        P to VDD     P from -0.721 V to 0 V          43.6
CJN        N to VSS     N from 1.500 V to 2.421 V       17.1
=========  ===========  ==============================  ==========

``tests/test_own_netlist.py`` holds each value to a hand calculation within
10%, from every capacitive element of its model with that element's own
grading and geometry. The isolbox's model takes its p-well's area as
(w - 2.1 um)(l - 2.1 um), and ddnwpsub adds a corner element of a fixed
14.4 um perimeter, so a hand calculation from the drawn area alone is wrong
by a third (design review, finding K4). The same file runs the driver bench
twice at tt and ss, once on Magic's netlist with the kit's elements and once
on the own netlist with none, and holds the delays within 3% and k within 0.02
on each side. ``python3 -m pokick.own_netlist compare`` on the present layout
gives agreement within 1.2% on delay (the rise at ss) and within 0.01 on k
(the P side at ss).

The capacitors carry no leakage, where the kit's elements carry the junctions'
reverse current, which pulls P and N back towards their rails during a hold.
The droop row therefore reads lower on the own netlist. The same compare run
gives 0.20 mV/us at ss against 1.61 mV/us with the elements. The same test holds the droop with the
elements to the row's 5 mV/us at tt and ss.

The junctions that can be forward biased are the sources and drains of each
pocket's own transistors to the pocket's body, and the transistor models carry
them. The vertical NPN that a forward-biased n+ junction forms with the
isolbox's nBuLay is in no model. The 0.4 V limit on every pocket's forward
bias keeps it off.

The comparison drivers
----------------------

bsconv_4 is the letter's conventional bootstrapped driver, Fig. 1(a). It has
bsdrv_4's twelve devices at bsdrv_4's sizes in the same two pockets, with the
gates of the clamps MN4 and MP4 on INB instead of PP and NN. When A rises and
INB falls, P goes below VSS, and MN4's gate on INB, now at VSS, lies above
its source on P. MN4 conducts and pulls P back towards VSS, so the boost
decays during a hold, and on A's fall INB turns MN4 on only as it pushes P up
through C_P. These are the droop and the forward bias that the comparison
shows (design review, finding D1).

bsee_4 is the letter's enhanced driver, Fig. 1(b). The copy of the letter at
hand holds its text but not its figures, so the circuit was rebuilt from the
description of its four extra devices in Section 2. MN4's gate is on P1 and
MP4's on N1. With A low, MP6 holds P1 at VDD, so MN4 clamps P to VSS, and MP5
joins N1 to N. With A high, MN5 joins P1 to P, so MN4's gate follows its
source below VSS and MN4 stays off, and MN6 holds N1 at VSS, so MP4 clamps N
to VDD. bsee_4 keeps bsdrv_4's output stage, inverter and boost capacitors.
It counts 16 devices and bsconv_4 counts 12, the locked rows
``bsee_4_devices`` and ``bsconv_4_devices``.

======  ============  ======  ======  =========  =========================================
Device  Kind          W (um)  L (um)  Well       In bsee_4
======  ============  ======  ======  =========  =========================================
MN4     sg13_hv_nmos  2.0     0.6     P pocket   P to VSS, gate on P1 (INB in bsconv_4)
MP4     sg13_hv_pmos  2.0     0.5     N pocket   N to VDD, gate on N1 (INB in bsconv_4)
MN5     sg13_hv_nmos  0.3     0.6     P pocket   P1 to P, gate on A
MP5     sg13_hv_pmos  0.3     0.5     N pocket   N1 to N, gate on A
MP6     sg13_hv_pmos  0.3     0.5     row NWell  VDD to P1, gate on A
MN6     sg13_hv_nmos  0.3     0.6     substrate  N1 to VSS, gate on A
======  ============  ======  ======  =========  =========================================

MP6 and MN6 have their boosted terminal on a diffusion whose junction stays
reverse biased in the ordinary wells, so they sit in the row's bands. The
choice of the four extra widths is under "Sizing of the comparison drivers".

buf_16 is the row's strong buffer and the die's second plain-buffer point
beside buf_4. Its output stage is four times buf_4's, 15.96 um of NMOS and
35.16 um of PMOS in 12 fingers each, and its first stage is buf_4's output
stage, 3.99 um and 8.79 um in 3 fingers, which gives 6.79 um2 of gate on A.
It is drawn with the rest of the hv33 core.

The three cells are in ``signoff/boot15.toml`` with ``layout = ""``. signoff
simulates their schematics, and since the driver and start-up benches hold
them, it judges every row of those two benches, bsdrv_4's too, as an item
``ROW/schematic`` on the bench's netlists, where bsdrv_4 is still its own
netlist. The item ``ROW`` stays open until the cells are drawn, and
``signoff/pending`` lists each with its reason. The drawn checks and the
timing views of the three cells stand in ``signoff/pending`` as well.

Layout
------

bsdrv_4 is 90 sites wide, 43.2 um, and 326.6 um2. It keeps the row's rails,
ThickGateOx over the whole cell and the NWell and pSD bands at both sides, so
it abuts every row cell. From left to right it holds these parts.

=================  ===============  ===========================================================
Part               x (um)           Content
=================  ===============  ===========================================================
Logic              0 to 7.17        MP0, MN0, MP2, MN2 and buf_4's output stage, an NWell tie
Substrate tie      7.79 to 8.35     between the row NWell and the N pocket (NW.f1)
N pocket           8.97 to 24.22    NWell at N, 15.25 x 3.46 um, with MP3, MP4, C_N and its tie
P pocket           26.02 to 40.31   the kit's isolbox, 14.29 x 6.66 um, with MN3, MN4, C_P and
                                    a P tie
Right band         40.93 to 43.2    the row NWell, with the tie that holds the isolbox ring
=================  ===============  ===========================================================

Both pockets sit 0.9 um above the VSS edge. Along the VDD edge the cell draws
an NWell strip and an nBuLay strip, each 1.0 um high, across its whole width.
Without them, NWell or the nBuLay that the kit generates inside NWell ends on
the VDD edge inside the cell, and a flipped copy of the cell at some site
offset breaks NW.b or NBL.b against it. signoff's abutment check found both.
``doc/row.rst`` gives the insets that follow. The N pocket keeps 2.2 um to the
nBuLay strip (NBL.d), so its top lies 3.2 um below the VDD edge. The isolbox
ring's top side lies on the VDD edge, inside both strips. The ring is only
1.05 um wide, too narrow for a tie inside ThickGateOx (NW.e1), so the right
band carries the tie, 0.62 um from the ring.

The strips join the isolbox ring, so the kit's rule nmosi.d holds them to the
ring's least width of 0.62 um. Where an end of one copy's strip lies a single
site from an end of another copy's strip in the flipped row across the VDD
edge, the joined strips leave a step or a neck 0.48 um wide, which breaks the
rule. Two copies of the first drawn cell, 84 sites wide, whose ends overlap by
one site break it as well. signoff's abutment check places such a pair at
90 sites and fails on nmosi.d. Moving the strips' ends does not avoid it,
because the distance between two ends steps by 0.48 um from one placement to
the next, so some placement always leaves it under 0.62 um. The failure stands
in ``signoff/pending``. Mending it takes a change to the row, either the same
strips in every row cell, so that the bands never end inside a row, or strips
held off the VDD edge by at least half of NBL.b's 1.5 um, with the isolbox
ring moved down with them.

The pockets' heights set the capacitors' widths, 3.32 um for C_P and 2.22 um
for C_N, so both are drawn longer and narrower than the schematic first had
them. The wires between the logic and the pockets run on Metal2. PP leaves the
logic on a track of its own, 1.26 um above A, because A rises as PP falls and
their coupling takes from the P side's boost. An earlier draft of the cell,
which is not kept, had PP beside A across the whole cell. On it
``signoff run signoff/boot15.toml`` extracted 7.9 fF between A and PP and
gave the P side a k of 0.434 at ss. A copy of that extracted netlist with the
capacitor edited to 1 fF gave 0.529 on the driver bench at ss.

The areas of the project's cells are the ``CELL.area_um2`` figures of
``signoff run signoff/boot15.toml``, and the kit's cell's is the area of its
Liberty. The kit's cell is context only.

=======================  ===========  ===========================================
Cell                     Area (um2)   Note
=======================  ===========  ===========================================
bsdrv_4                  326.6        drawn, 90 sites
buf_4                    36.3         drawn, 10 sites, the same output stage
sg13g2_buf_16 (kit)      45.4         thin-oxide, 3.78 um high, context only
=======================  ===========  ===========================================

bsdrv_4 takes 9.0 times buf_4's area. The pockets take 31.3 um of its
43.2 um, and their junctions are what the boost pays for them. Neither pocket
is close to square, as the design review's fix for B1 asked. The row leaves
the N pocket 3.46 um of height and the isolbox 6.66 um, so both are much
wider than they are high. The junction elements carry the real area and perimeter,
and k still holds on both sides.

Sizing
------

``make driver-sizing`` runs ``python3 -m pokick.driver_sizing``. It changes
one group of sizes of the committed schematic at a time, resizes the pocket
junctions as the layout would draw them, runs ``benches/drivers.sp`` at the
three boot15 corners and measures the waveforms with the driver bench's own
post script. The pockets' heights are the row's, so a capacitor grows only in
length, and its pocket grows by as much. The figures below come from that run
on the schematic.

The boost capacitors are the main choice. A longer capacitor raises the
boost, but the pocket and its junction grow with it, so the boost per unit of
capacitor area peaks and then falls. The table gives the boost at tt and the
least k over the corners, where k is the share of INB's swing that reaches
the boosted node.

=================  ==========  ================  =========  ==========
Capacitor          Area (um2)  Boost at tt (mV)  mV / um2   Least k
=================  ==========  ================  =========  ==========
C_P 3.32 x 4.0     13.3        372               28.0       0.376 (ss)
C_P 3.32 x 5.5     18.3        556               30.4       0.471 (ss)
C_P 3.32 x 6.5     21.6        633               29.3       0.511 (ss)
C_P 3.32 x 7.8     25.9        706               27.3       0.549 (ss)
C_P 3.32 x 9.0     29.9        758               25.4       0.576 (ss)
C_N 2.22 x 4.6     10.2        551               54.0       0.451 (ss)
C_N 2.22 x 6.1     13.5        721               53.2       0.542 (ss)
C_N 2.22 x 7.66    17.0        828               48.7       0.606 (ss)
C_N 2.22 x 9.2     20.4        903               44.2       0.652 (ss)
=================  ==========  ================  =========  ==========

The schematic first had C_P at 21.6 um2 in an isolbox of 11.2 um by 6.3 um.
The drawn isolbox must keep 0.62 um between the ring and every Activ inside
(NW.d1 and NW.f1) and hold MN3, MN4 and the P tie beside C_P, so at that area
its p-well is 10.89 um by 4.56 um, 49.7 um2 against the 38.2 um2 planned, 30%
larger. k at ss then falls to 0.511 on the
schematic, with nothing left for the wiring that extraction adds. At 25.9 um2
k at ss is 0.549. C_N kept its 17.0 um2 here, where k at ss is 0.606, until
the start-up rows with A low lengthened it to 10.4 um, or 23.1 um2 (see
"Attempts at the start-up rows").

The clamps and the inverter set the pocket junctions' forward bias. On A's
fall, INB rises and pushes P up until MN4 conducts, and on A's rise INB falls
and pulls N down until MP4 conducts. With MN4 and MP2 at 1 um, P rises to
0.181 V above VSS at ff and the fall delay at tt grows from 1.19 ns to 1.44 ns.
With MP4 at 1 um, N falls 0.48 V below VDD at ff, past the 0.4 V limit. At
2 um the worst forward bias is 0.299 V, on the N side at ff. The inverter is
kept small, 1.0 um and 2.0 um, so that it lags the clamps.

Sizing of the comparison drivers
--------------------------------

bsconv_4 and bsee_4 exist as schematics only. ``make driver-sizing`` sweeps
them in the same run as bsdrv_4, or one at a time with ``python3 -m
pokick.driver_sizing --cell CELL``. For each driver the run keeps that
driver's lines of ``benches/drivers.sp`` and buf_4's, and uses the bench's own
isolbox and ddnwpsub elements, which stand at bsdrv_4's drawn pocket sizes. A
variant that lengthens a capacitor or adds fingers to a pocket transistor
lengthens its pocket by as much, and the run resizes the elements to match.
Each variant runs at tt, ss and ff and also at -40 C and 125 C. On two cores
the whole run, 110 simulations of the three drivers, took 119 s.

bsee_4 keeps bsdrv_4's output stage, inverter and boost capacitors. Its four
extra devices, MN5 and MP5 in the pockets and MP6 and MN6 in the bands, all
have their gates on A. Every variant in the table meets the driver bench's
rows, so the choice is the least input gate area, which the equal-input
baseline is held to. All four at the kit's least width of 0.3 um give
6.06 um2 of gate on A against 9.2 um2 for the first sizes. They are also the
fastest, because a smaller P1 and N1 bring less charge into C_pre. The
charge-sharing ratios count P1 and N1 in C_pre, and the table gives the worst
value over the three corners.

=====================================  =========  ============  =============  ==============  =======
Variant                                Gate on A  Forward bias  Least k        Sharing         Rise at
                                       (um2)      (V)           (P / N)        ratios          tt (ns)
=====================================  =========  ============  =============  ==============  =======
MN5, MP5, MP6, MN6 at 0.3 um (chosen)  6.06       0.334         0.537 / 0.683  0.957 to 1.050  1.14
First sizes                            9.2        0.326         0.511 / 0.648  0.947 to 0.997  1.31
MN5 at 2.0 um                          7.08       0.330         0.523 / 0.689  0.958 to 1.030  1.31
MP5 at 2.0 um                          6.91       0.332         0.546 / 0.676  0.978 to 1.070  1.18
MP6 at 2.0 um                          6.91       0.333         0.527 / 0.639  0.901 to 1.050  1.16
MN6 at 1.0 um                          6.48       0.333         0.508 / 0.670  0.917 to 1.020  1.14
All four at 0.5 um                     6.5        0.332         0.530 / 0.680  0.958 to 1.040  1.16
=====================================  =========  ============  =============  ==============  =======

With the chosen sizes bsee_4 droops at most 1.67 mV/us (ss), and its peaks
stay at or under 2.88 V at every corner and at -40 C and 125 C.

bsconv_4 keeps bsdrv_4's sizes, so that the comparison stays fair (design
review, finding D1). Its settled edges keep both pockets within 0.36 V, but
after a long hold its clamps are off and leakage has already floated the held
node into forward bias, by up to 0.58 V on N at ss and -40 C. The first edge
from that state adds INB's coupling. Three attempts tried to meet
``bsconv_4_forward_bias``. A slows the inverter 4 times, B widens MN4 and MP4
4 times, and C does both. The table gives the row's value at each corner, its
worst value over all points, the worst on the settled edges, and the least k
over the corners.

=====================  ===================  ================  =========  =============  =========
Variant                tt / ss / ff (V)     Worst (V)         Settled    Least k        Rise at
                                                              (V)        (P / N)        tt (ns)
=====================  ===================  ================  =========  =============  =========
bsdrv_4's sizes        0.678 / 0.534 /      0.905, ss, -40 C  0.356      0.418 / 0.508  1.51
(kept)                 0.859
A                      0.580 / 0.426 /      0.817, ss, -40 C  0.186      0.243 / 0.342  2.62
                       0.731
B                      0.515 / 0.364 /      0.783, ss, -40 C  0.175      0.252 / 0.325  2.06
                       0.682
C                      0.488 / 0.301 /      0.735, ss, -40 C  0.087      0.160 / 0.223  2.74
                       0.626
=====================  ===================  ================  =========  =============  =========

No attempt meets the row at tt or ff, and each breaks k and slows the driver.
``bsconv_4_forward_bias`` therefore stands out of reach with the three
records in ``signoff/attempts``, and its limit stays at 0.4 V. With the kept
sizes the P side's k is already under the row's 0.5, from 0.418 to 0.443 at
the three corners, because MN4 conducts while INB falls (design review,
finding D3).

The load
--------

rcload is the load that every driver meets, on the die and in the bench. It
is a Metal2 serpentine, 0.30 um wide, from A to the top plate of a 25.765 um
square cap_cmim, whose bottom plate is VSS. It is stated as 1 kOhm and 1 pF and
takes 109.84 um by 27.96 um. LVS sees the serpentine as a wire, so the
schematic holds the capacitor alone, and the resistance comes from the rc
extraction that signoff gives the cell. ``benches/rcload.sp`` reads the input
impedance at 1 MHz, and its post script, ``python3 -m pokick.rcload``, sets R
and C against a hand calculation from the drawn geometry and the kit's values
(SG13G2 Process Specification, Sections 2.12 to 2.14). These figures come from
``signoff run signoff/boot15.toml`` at tt.

======  =======  =========  ===========  =====
Figure  Stated   Extracted  Hand         Ratio
======  =======  =========  ===========  =====
R       1 kOhm   998.7 Ohm  1000.2 Ohm   0.999
C       1 pF     1.048 pF   1.044 pF     1.004
======  =======  =========  ===========  =====

The hand R is 11282.6 squares of Metal2 at 88 mOhm per square and 7.3 Ohm of
vias. The hand C is the MIM's 0.9999 pF and 44 fF of serpentine to the
substrate. The rows ``rcload_r`` (at tt) and ``rcload_c`` (at every corner)
hold each ratio within 0.9 to 1.1. Magic's rc extraction gives the wire its
typical resistance at every corner, so at ss the load's R is about 15% below
the kit's worst case, and the ss delays in this page are that much
optimistic on the wire's share.

Driver bench
------------

``benches/drivers.sp`` drives bsdrv_4, bsconv_4, bsee_4, buf_4 and buf_16,
each into its own copy of rcload, from one input. The input has 0.1 ns edges
and runs four cycles at 10 MHz, then rises for a 2 us hold high and falls for
a 2 us hold low. Each bootstrapped driver has a copy on a second input, which
starts high and falls once, for the first fall from the DC state. ``python3 -m
pokick.drivers`` is the bench's post script. It finds the edges from A and
prints these figures for each driver. The plain buffers print the delays,
power, energy and PDP only.

==================================  ==================================================================
Figure                              Definition
==================================  ==================================================================
``CELL_rise_ns``, ``CELL_fall_ns``  A to Y at 50%, on the last periodic edges, each after an opposite
                                    edge, with Y settled within 1% of its rail before the edge
``CELL_cap_rise_ns``,               A to rcload's capacitor at 50%, on the same edges
``CELL_cap_fall_ns``
``CELL_power_uw``                   supply power averaged over the last two periodic cycles
``CELL_energy_pj``                  supply energy per cycle
``CELL_pdp_fj``                     power times the larger delay, as Fig. 3(e) forms it
``CELL_boost_neg_mv``               VSS minus PP, 200 ns after the hold's rising edge
``CELL_boost_pos_mv``               NN minus VDD, 200 ns after the hold's falling edge
``CELL_droop_mv_per_us``            the worst fall of P, PP, N or NN towards its rail, from 200 ns
                                    after the hold's edge to the end of the hold
``CELL_held_p_mv``,                 P below VSS where the hold high ends, and N above VDD where the
``CELL_held_n_mv``                  hold low ends
``bsdrv_4_held_p_ratio``,           bsdrv_4's held level over bsconv_4's, on each side
``bsdrv_4_held_n_ratio``
``CELL_forward_bias_v``             the worst forward bias of either pocket's junctions over the run,
                                    in the copy on A and in the copy on the second input
``CELL_forward_PHASE_POCKET_v``     the same for one pocket, p or n, in the DC state (dc), on the
                                    first edges from it (first) and on the settled edges (settled)
``CELL_nn_peak_v``                  the highest voltage of N or NN above VSS
``CELL_pp_peak_v``                  VDD minus the lowest voltage of P or PP
``CELL_p_k``, ``CELL_n_k``          the share of INB's swing, from 95% to 5% of it, that reaches P or
                                    N
==================================  ==================================================================

The bench adds no junction element to bsdrv_4, because the own netlist's CJP
and CJN already stand for the pocket junctions, and a second element on the
same node would count each junction twice (design review, finding K2).
bsconv_4 and bsee_4 are schematics, which carry no junction, so the bench adds
the kit's isolbox at P and ddnwpsub at N to each of their instances, at
bsdrv_4's drawn pocket sizes of 14.29 um by 6.66 um and 15.25 um by 3.46 um.
The three drivers share those pockets. The elements go once the two cells are
drawn and their own netlists carry CJP and CJN.

rcload's capacitor lies behind the serpentine's resistance, so no port of the
cell reaches it. The post script therefore runs a second simulation of the
run's own rcload netlist, driven by Y's recorded waveform over the last
periodic cycle, and reads the capacitor's plate there. The load is linear, so
this gives the plate's voltage exactly. ``tests/test_driver_bench.py`` holds
it within 1% of ngspice's own measure of the plate in the whole bench run, and
``tests/test_drivers.py`` holds it to a hand calculation of a ramp into
1 kOhm and 1 pF.

A droop below 0.01 mV/us, or a negative one, is no lost prefix, so the bench's
``as_printed`` lists the three droop figures.

The boost is read once the edge is over. If Y lies more than 1% of VDD off
its rail at any time in the 50 ns before the read, or the boosted node moves
away from its rail by more than that, the post script fails. A node that moves
towards its rail is read all the same, because that move is droop and the
droop row judges it from the same moment. A leaking clamp, as in Fig. 1(a),
can move PP by more than 1% of VDD in those 50 ns, and it must reach the droop
row as a figure rather than as a failed run. A droop is signed, so a node that
deepens during the hold prints a negative droop, and signoff fails a row whose
maximum is met only by a negative figure.

Charge sharing
--------------

The post script checks the boost against charge sharing in a second
simulation. It takes the cell's netlist from the run, splits off the boost
capacitance (the MOS capacitor and any wiring between INB and the boosted
pair), and measures each capacitance as charge over the swing that the first
run actually made. CJP and CJN are part of the cell's netlist, so they count
in C_par.

* C_b comes from the boost capacitance alone, its gate swept across the
  voltages that it saw.
* C_par and C_pre come from the cell without its boost capacitance, A held in
  the boosting state and Y following its own swing. Both boosted nets are
  forced together, so that MN3 or MP3 carries no current. C_pre is PP's (or
  NN's) charge from its precharge level to the boosted level, and C_par adds
  P's (or N's) charge over its own swing.
* bsee_4's P1 (or N1) starts at the opposite rail and joins P (or N) through
  MN5 (or MP5) when A switches, so it is forced with PP (or NN) and its charge
  counts in C_pre (design review, finding D3). In the schematic run of
  ``tests/test_charge_sharing.py`` at tt, bsee_4's C_pre on the P side is
  24.6 fF with P1 and 21.8 fF without it.
* bsconv_4's clamps are gated by INB and conduct while INB swings, which is the
  leak that the comparison shows. Its formulas are therefore held on a second
  simulation of the cell without MN4 and MP4, one copy rising and one falling
  from the DC state, each held at its precharge levels by ``.ic`` while the
  operating point is found, because nothing else holds the pockets then. Those
  figures print as ``bsconv_4_unclamped_SIDE_step_ratio`` and
  ``_level_ratio``, and its rows judge them. Its own ratios print as usual
  and give the leak's loss.

The step of P across INB's swing, from 95% to 5% of it, is compared with INB's
step times C_b / (C_b + C_par). The level beyond the rail, 200 ns after the
edge, is compared with VDD (C_b - C_pre) / (C_b + C_par). Each ratio must lie
between 0.8 and 1.25. Because C_b drops to about 40% of its inverted value at
the end of the boost, the capacitances are never taken as Cox W L. Over the
whole swing C_P gives 108 fF at tt on the schematic, 0.90 of its Cox W L of
120 fF, which ``tests/test_charge_sharing.py`` holds between 0.6 and 1.0.

Baselines at equal area and equal input
---------------------------------------

buf_4 shares the drivers' output stage, so it is not the baseline that
decides whether a bootstrapped driver is worth its area (design review,
finding Q1). No single cell matches every driver's area and input gate either
(finding D5). ``make baselines`` runs ``python3 -m pokick.baselines``, which
sizes two plain two-stage buffers for each bootstrapped driver and runs them
in a second simulation, labelled as such in every table. The area-matched
buffer has whole fingers of buf_4's 1.33 um NMOS and 2.93 um PMOS, as many as
bring its estimated area nearest the driver's, one in four of them in the
first stage as in buf_4. The input-matched buffer's first stage has the
driver's gate area on A, and its output stage three times that width, as in
buf_4. Each runs on its schematic into ``build/extracted/rcload.spice`` with
the driver bench's input at tt and ss, and the driver bench's post script
measures it. The run took 3 s on two cores.

Areas come from the LEF views where a cell is drawn. A plain buffer that is
not drawn, buf_16 among them, is estimated from its finger columns as
``layout/row.rb`` draws them, a rule that gives inv_1 and buf_4 their drawn
site counts. bsconv_4 has bsdrv_4's devices and pockets, so its estimate is
bsdrv_4's drawn area, and bsee_4 adds a finger column for each of its four
extra devices. The gate area on A is read from each schematic. The driver
table gives every area with the rule that made it.

Results
-------

The tables come from one whole ``signoff run signoff/boot15.toml``, with
bsdrv_4, buf_4 and rcload simulated from their extracted layouts and
bsconv_4, bsee_4 and buf_16 from their schematics, from ``make baselines``,
and from ``signoff sim signoff/boot15.toml drivers --schematic`` for bsdrv_4's
schematic boost. ``make driver-tables`` wrote them. The input capacitance is
that of the boot15 Liberty, where a cell has one. The kit's sg13g2_buf_16 is a
thin-oxide cell, read from the kit's 1.5 V and 1.35 V Liberty at 1 pF and a
0.1 ns input slew. It and the letter's figures are context only and never a
pass mark.

.. include:: driver_figures.rst

The plots show P below VSS over the 2 us hold with A high and N above VDD
over the hold with A low, for the three drivers at tt and at ss. The bench's
post script draws them from the same run, and ``make driver-tables`` copies
them here.

.. image:: drivers_hold_tt.svg
   :alt: P and N of the three bootstrapped drivers over the hold at tt

.. image:: drivers_hold_ss.svg
   :alt: P and N of the three bootstrapped drivers over the hold at ss

The answer
----------

At the boot15 supplies no bootstrapped driver is worth its area against a
plain buffer. The figures here are those of the tables under Results, from
``signoff run signoff/boot15.toml`` and ``make baselines``. At tt, 1.5 V,
bsdrv_4 switches rcload in 1.30 ns rising and
1.23 ns falling at Y, and reaches the capacitor in 2.44 ns and 2.34 ns. A
plain buffer of its area, 326.6 um2, gets there in 0.38 ns and 0.49 ns at Y
and 1.23 ns and 1.32 ns at the capacitor, about twice as fast, for 16% more
energy a cycle. A plain buffer with bsdrv_4's 5.4 um2 of gate on A takes
0.98 ns and 0.80 ns at Y and 2.13 ns and 1.93 ns at the capacitor, still
faster, in 28% of the area and with 9% less energy. At ss, 1.35 V, the
input-matched buffer still reaches the capacitor in 3.58 ns and 3.49 ns
against bsdrv_4's 4.11 ns and 3.89 ns. bsdrv_4 beats only buf_4,
the buffer with its own output stage, by 2.3 times on the rise at tt. buf_16,
at an estimated 119.8 um2, reaches the capacitor in 1.72 ns at tt, ahead of
every bootstrapped driver. Whether the drivers overtake the plain buffer at
a lower supply is for the reduced-supply sweep of the next release to show. On silicon, the buf_4 and buf_16 rings give
the two measured points of the plain buffer's curve.

Among the three drivers Fig. 2 holds its boost and Fig. 1(a) does not. Over the
2 us hold bsconv_4 droops at least 40 mV/us at every corner. bsdrv_4 droops at
most 0.20 mV/us on its own netlist, whose pocket junctions carry no leakage,
and 1.61 mV/us at ss with the kit's junction elements, from ``python3 -m
pokick.own_netlist compare``. At the end of the hold bsdrv_4's P lies 1.70 to
1.85 times deeper and its N 2.28 to 3.00 times higher than bsconv_4's at tt and
ss. bsconv_4 is also 18% slower on the rise at tt, misses the P side's k, and
forward biases its pockets by up to 0.86 V. bsee_4, rebuilt from the letter's
text, holds its boost as bsdrv_4 does, droops at most 1.66 mV/us, and is 10%
faster than bsdrv_4 at tt. Part of that lead is the schematic, which lacks the
wiring capacitance that bsdrv_4's extraction carries, so the comparison of the
two is settled only once bsee_4 is drawn. It costs four more devices and about
6.7% more area.

The kit's thin-oxide sg13g2_buf_16 moves the same load in about 0.2 ns at
tt in 45 um2, because its gates are short and its oxide thin. It shows what
the thick-oxide row gives up for its 3.3 V rating, and is no pass mark. The
letter's Fig. 3(e) was measured at 0.4 V into 2.5 pF and cannot be set beside
these figures beyond its device counts and the order of the three drivers.

The schematic carries no pocket junction, and the own netlist carries them as
CJP and CJN. At ss the P side's k is 0.737 on the schematic and 0.565 on the
own netlist, and the N side's 0.744 and 0.659.

Timing views
------------

bsdrv_4 is in ``lib/boot15_tt.lib``, ``lib/boot15_ss.lib`` and
``lib/boot15_ff.lib`` beside inv_1, buf_4, tap and the fill cells, and its
Verilog model is ``cells/bsdrv_4/bsdrv_4.v``. The characteriser measures each
edge in two states, after an opposite edge and from the DC state, with the
boosted nodes started at their precharge levels for the input's starting
level. After a long hold the held boosted node has decayed, so the first edge
is slower than one after an opposite edge (design review, finding D4). Each
point of the delay and output slew tables takes the slower of the two states.
The energy tables keep the edge after an opposite edge, which is what a
switching circuit draws. The page on the cells gives the method and the grids.

The driver bench measures the same two states into rcload. The last periodic
rise and fall, each 50 ns after an opposite edge, print as ``CELL_rise_ns`` and
``CELL_fall_ns``. A's first rise, at 20 ns from the DC state with A low, prints
as ``CELL_first_rise_ns``. A second input starts high and falls once at 20 ns
into a second copy of bsdrv_4, and that fall prints as
``CELL_first_fall_ns``. Every copy starts from ``.nodeset`` values at the
precharge levels of its input's level. The post script prints P and PP at the
start as ``CELL_start_low_p_v``, ``CELL_start_low_pp_v``,
``CELL_start_high_p_v`` and ``CELL_start_high_pp_v``, and fails if P, PP, N or
NN starts more than 1% of VDD beyond a rail, because a DC state holds no boost
and such a start is the false operating point of finding S1. In ``signoff run
signoff/boot15.toml`` and on the schematic, P starts within 0.13 V of VSS at
every corner, and PP at VDD with A low and at P with A high. The table of first
and settled edges under Results sets both beside Liberty, which is
characterised on the same netlist as the bench.

signoff's arcs item passes a delay or slew table value that lies within 5%
of the range between ngspice's figures from the DC operating point at the
opposite input level and with an opposite edge a few nanoseconds before. Two
runs of ``signoff run signoff/boot15.toml`` on signoff's extraction without
the pocket junctions, before the own netlist existed, showed that range for
the rise at 0.05 ns and 1.2 pF. The run on a Liberty characterised after an
opposite edge alone printed ngspice's figures for both states. The run on a
Liberty characterised in both states printed the figure from the DC state
alone, and it was the same as before.

======  =============  ===========================  ======================  =====================
Corner  From DC (ps)   After an opposite edge (ps)  One state only (ps)     Both states (ps)
======  =============  ===========================  ======================  =====================
tt      2051           1846                         1845                    2049
ss      3559           3115                         3113                    3555
======  =============  ===========================  ======================  =====================

The Liberty of one state sat at the fast end of that range and the Liberty of
both states at its slow end. On the own netlist every bsdrv_4 delay item
passes at every corner, and so does every slew item but two falls, which the
end of this section describes.

signoff's own decks start bsdrv_4 at the true operating point, not at the
false one of finding S1. The node files that its arcs deck saves after each
held input in ``build/signoff/boot15/models/bsdrv_4/`` put P at 0.051 V (tt)
to 0.071 V (ss and ff) with A high, and within 0.1 uV of VSS with A low, at
every corner. Its logic and arcs items therefore need no 'tool:' row for S1.

signoff's energy item starts each edge from the DC operating point alone.
There P, PP, N and NN have not been boosted, so the edge moves less charge
than any edge in a running circuit. At tt, 20 ps and 5 fF, Liberty gives
520.1 fJ for a rise and a fall and signoff's deck 266.6 fJ. The items stand in
``signoff/pending`` with a reason that starts with ``tool:``. ``make
cycle-energy`` stands in. ``python3 -m pokick.cycle_energy`` takes bsdrv_4's
energy above buf_4's from Liberty at the bench's edge and 1 pF, and from the
driver bench's energy per cycle, and holds their ratio
within signoff's own factor of 1.35. On the run above it reads 1.103 at tt,
1.060 at ss and 1.175 at ff. The bench's share is the larger because rcload's
series resistance keeps part of the load off Y, which lengthens the short
circuit through the output stage. An energy taken from the DC state would put
the ratio near 2.

Liberty is characterised on the own netlist, so its delays include the pocket
junctions, which the netlist carries as CJP and CJN. Before that netlist
existed, Liberty was characterised on signoff's extraction without them, and
into rcload the bench's driver without the junctions rose in 0.891 ns at tt
against 1.312 ns with them (design review, finding J1).

Two slew items of signoff's arcs check can't judge the settled cell. Its decks
start bsdrv_4's fall a few nanoseconds after a rise, 2.4 ns at ff and 6.1 ns
at ss, before MP4 has recharged N and PP has reached its settled boost, or
from the DC state. Liberty keeps the slower state, with the rise 60 ns before.

======  ===================  ================  ================  ==============  =============
Corner  Point                From DC (ps)      signoff's gap     60 ns gap (ps)  Liberty (ps)
                                               (ps)
======  ===================  ================  ================  ==============  =============
ff      120 ps, 5 fF         58.7              104.2             121.4           121.7
ss      20 ps, 20 fF         250.7             282.2             297.3           297.6
======  ===================  ================  ================  ==============  =============

The items stand in ``signoff/pending`` with a reason that starts with
``tool:``, and ``tests/test_settled_slew.py`` holds Liberty to the fall 10 ns
and 60 ns after a rise within the arcs item's 5%.

Limits and their rows
---------------------

The rows of ``signoff/boot15.toml`` hold bsdrv_4's and bsee_4's droop to
5 mV/us and bsconv_4's to at least 10 mV/us at tt and ss, each pocket's
forward bias to 0.4 V, k to at least 0.5 on each side, and each
charge-sharing ratio to 0.8 to 1.25. bsconv_4's ratios are those of the
second simulation without its clamps. The locked rows hold the peaks to 3.3 V
at every corner and at -40 C and 125 C, and the device counts to 12, 12 and
16. The table gives each row's worst value in ``signoff run
signoff/boot15.toml``, from its ``ROW/schematic`` item, with bsdrv_4 on its own
netlist and bsconv_4 and bsee_4 on their schematics. The start-up rows follow
in their own section.

================================  =========================  ===========  ====================================
Row                               Worst value                Limit        State
================================  =========================  ===========  ====================================
``bsdrv_4_droop``                 0.20 mV/us at ss           5 mV/us      met
``bsconv_4_droop``                53.2 mV/us at tt           10 mV/us     met (at least)
``bsee_4_droop``                  1.66 mV/us at ss           5 mV/us      met
``bsdrv_4_forward_bias``          0.325 V at ff              0.4 V        met
``bsconv_4_forward_bias``         0.859 V at ff              0.4 V        out of reach, three attempts
``bsee_4_forward_bias``           0.334 V at ff              0.4 V        met
``bsdrv_4_p_boost_ratio``         0.565 at ss                0.5          met
``bsconv_4_p_boost_ratio``        0.418 at ff                0.5          missed (design review D3)
``bsee_4_p_boost_ratio``          0.539 at ss                0.5          met
``bsdrv_4_n_boost_ratio``         0.659 at ss                0.5          met
``bsconv_4_n_boost_ratio``        0.508 at ff                0.5          met
``bsee_4_n_boost_ratio``          0.684 at ss                0.5          met
bsdrv_4 charge-sharing ratios     0.939 to 1.005             0.8 to 1.25  met
bsconv_4 ratios without clamps    0.942 to 0.996             0.8 to 1.25  met
bsee_4 charge-sharing ratios      0.957 to 1.049             0.8 to 1.25  met
``bsdrv_4_nn_peak``               2.837 V at ff and 125 C    3.3 V        met
``bsdrv_4_pp_peak``               2.677 V at ff and 125 C    3.3 V        met
``bsconv_4_nn_peak``              2.398 V at ff and -40 C    3.3 V        met
``bsconv_4_pp_peak``              2.346 V at ff and -40 C    3.3 V        met
``bsee_4_nn_peak``                2.886 V at ff and 125 C    3.3 V        met
``bsee_4_pp_peak``                2.659 V at ff and -40 C    3.3 V        met
================================  =========================  ===========  ====================================

The stretch rows ``bsdrv_4_held_p_ratio`` and ``bsdrv_4_held_n_ratio`` print
bsdrv_4's held levels over bsconv_4's, at least 1.70 on the P side and 2.28 on
the N side. They gate nothing.

The draft datasheets, ``cells/bsdrv_4/datasheet.md``,
``cells/bsconv_4/datasheet.md`` and ``cells/bsee_4/datasheet.md``, give the
oxide rating with its 27 C condition and the margin at each corner.

Start-up
--------

On the schematic with the N pocket's junction element, ngspice's first DC
iteration can put bsdrv_4 at a false operating point, with P near -7.6 V, held
there by junction breakdown (design review, finding S1). No power-up reaches
that state, so a deck that starts from a DC operating point may start where
the die never goes. The start-up bench shows what a real power-up leaves
instead.

``benches/start_up.sp`` ramps the supplies of bsdrv_4, bsconv_4, bsee_4,
buf_4 and buf_16 from 0 V to VDD in 1 us and then holds them for 2 us. Each
cell has its own supply and drives its own rcload, all in one deck. The bench
runs twice, once with A held low and once with A following the supply. In the
run with A high, A then falls once in 0.1 ns, 2 us after the ramp (design
review, finding D1), and the run goes on for 300 ns after the fall. Y is
within 1% of VSS 21 ns after the fall and P 11 ns after it at every corner
and temperature. Every node starts at 0 V (``uic``), so ngspice solves no
operating point. In
the run below, Y, P with A low and N with A high settle within 1 mV of their
final level at most 0.21 us after the ramp, so the hold covers them nearly ten
times over. The other boosted node floats until the first edge, because its
clamp is then diode-connected (MN4 with A high, MP4 with A low). It still
moves 4 to 23 mV towards its rail over the last microsecond, so a longer hold
would read it closer to its rail, never farther from it.

The bench is a signoff command bench, ``python3 -m pokick.start_up
benches/start_up.sp --layouts build/gds``, which signoff starts once for each
corner and each temperature that a row's ``at`` names, with the five cells and
rcload in ``$SIGNOFF_NETLIST``. bsdrv_4's own netlist stands for its pocket
junctions with two capacitors, ``CJP`` and ``CJN``, sized for the swing of a
boosted node. At 0 V a junction holds about 1.5 times that capacitance, and
the ramp couples into the pocket through it. The command therefore copies
the netlist to ``junctions.spice`` in the run's folder and replaces, inside the
driver's subcircuit, ``CJP`` with the kit's ``isolbox`` on P, VDD and VSS, and
``CJN`` with a ``ddnwpsub`` on N and VSS. Both take the outer sizes of the
pockets in ``build/gds/CELL.gds``. The command then writes ``run.sp`` from the
bench's title, ``$SIGNOFF_HEADER``, an include of the copy and the rest of the
bench, runs ngspice with one thread in ``$SIGNOFF_DIR`` and measures the two
waveform files of each cell.

The command decides for each cell where its pocket junctions come from.

============================================  =====================================================
Cell in ``$SIGNOFF_NETLIST``                  Pocket junctions
============================================  =====================================================
has P, PP, N and NN, and ``CJP`` and ``CJN``  the kit's elements at the drawn sizes in place of the
                                              capacitors. A well element of the bench on this cell
                                              fails the command, since it would count a junction
                                              twice.
has P, PP, N and NN, and no capacitor         exactly the bench's ``isolbox`` on P, the cell's VDD
                                              and VSS and its ``ddnwpsub`` on N and VSS, each with
                                              its own l and w, or the command fails
has none of P, PP, N and NN                   none. The command prints Y's figures only, and a
                                              well element of the bench on it fails the command.
============================================  =====================================================

bsconv_4 and bsee_4 exist as schematics only, so the bench adds their
elements at bsdrv_4's drawn pocket sizes, as the driver bench does. A cell
with only some of the four nets fails the command.

The command prints these figures for each driver, where LEVEL is ``low`` or
``high`` and POCKET is ``p`` or ``n``.

========================================  =============================================================
Figure                                    Definition
========================================  =============================================================
``CELL_LEVEL_y_error_pct``                Y's distance from A at the end of the hold, in % of VDD
``CELL_low_p_from_vss_v``                 P's distance from VSS at the end of the hold, with A low
``CELL_high_n_from_vdd_v``                N's distance from VDD at the end of the hold, with A high
``CELL_high_p_level_v``                   P above VSS at the end of the hold, with A high
``CELL_LEVEL_POCKET_forward_ramp_v``      the largest forward bias of the pocket's junctions until VDD
                                          first reaches 99% of its final value
``CELL_LEVEL_POCKET_forward_after_v``     the same from then to the end of the hold
``CELL_high_POCKET_forward_edge_v``       the same from the end of the hold to the end of the run
``CELL_LEVEL_POCKET_forward_PHASE_pa``    that junction's forward current at that point, from the kit's
                                          diode model
========================================  =============================================================

The hold ends with the run when A is low. With A high it ends at the last time
point before A falls through 99% of VDD, because Y and N follow A's edge
through gate capacitance within picoseconds. That point belongs to both the
phase after the ramp and the edge, so the edge's figure starts from the level
that the fall meets, wherever ngspice puts its next point. A plain buffer
prints only ``CELL_LEVEL_y_error_pct``.

The P pocket's junctions are P above VSS and P above PP, the two of the driver
bench's forward-bias figure, and P above VDD, the isolbox's p-well over its
ring. The N pocket's are VDD above N and NN above N, as in the driver bench,
and VSS above N, the pocket's NWell over the substrate. For each worst point
the command also prints a line that names the junction, the moment and the
diode's size.

For each worst point the command runs a second ngspice simulation of the kit's
diode at that voltage and the corner's temperature. The P pocket's device
junctions use ``dantenna`` (n+ in a p-well) and the N pocket's ``dpantenna``
(p+ in an n-well), from the kit's ``diodes.lib``, sized from the area and
perimeter of the diffusions on that junction in the run's netlist, with four
corners to each diffusion. A device line without diffusion sizes gets the
estimate that the kit's device model makes from w and ng. The well junctions
use the kit's ``dpwdnw`` and ``ddnwpsub`` at the sizes of the elements that
ran, in the copy of the netlist for bsdrv_4 and in the bench for the
schematic drivers. ngspice puts a gmin of 1 pA/V across every diode, more than a
junction's own current at -40 C, so the second simulation sets it far lower.
The kit states that these diode models are fitted for the reverse direction,
so a forward current here gives only its order of size.
``tests/test_start_up.py`` holds one such current, P above VSS by 0.5 V across
MN4's drain at -40 C, within 0.8 to 1.25 of the diode equation with the
model's diffusion and recombination terms.

The command exits non-zero if the swap does not find exactly one ``CJP``
between P and VDD and one ``CJN`` between N and VSS in a drawn driver's
subcircuit, if a cell's pocket junctions break the rules above, if the
netlist lacks a cell's subcircuit or its VDD or VSS port, if a setting, the
header, the netlist or the layout is missing, or if ngspice ends with an
error. It does the same if the supply never reaches 99% of VDD, if a node does
not start at 0 V, if A is not at the level that the file names, if the hold
after that point lasts 1 us or less, or if the run goes on for less than
200 ns after A's fall. With A high, A must fall once from VDD and end within
1% of VSS. A missing or garbled waveform file or column, a bootstrapped
driver's file without P, PP, N and NN, and a failed second simulation fail it
too. If Y or the clamped node moves by more than 1% of VDD over the hold's
last microsecond, the command leaves out that figure alone and says why, so
that its row fails as unmeasured at that point while the other cells' figures
still reach signoff. bsconv_4's Y with A high does so at ss and -40 C
(60 mV) and at ss and 25 C (17 mV), where PP at about 0.69 V barely turns
MP1 on. No row of Y is judged at those points. bsdrv_4's own netlist is
needed for its ``CJP`` and ``CJN``, so the bench does not run with
``--schematic``.

These rows of ``signoff/boot15.toml`` judge the figures at every corner, and
the forward-bias rows and P's level with A high at -40 C, 25 C and 125 C as
well.

==============================================  ==========================================  ======
Row                                             Figure                                      Limit
==============================================  ==========================================  ======
``bsdrv_4_start_low_y``, ``_high_y``            ``bsdrv_4_LEVEL_y_error_pct``               5%
``bsdrv_4_start_low_p``                         ``bsdrv_4_low_p_from_vss_v``                0.1 V
``bsdrv_4_start_high_n``                        ``bsdrv_4_high_n_from_vdd_v``               0.1 V
``bsdrv_4_start_high_p_level``                  ``bsdrv_4_high_p_level_v``                  0.4 V
``bsdrv_4_start_LEVEL_POCKET_forward_PHASE``    ``bsdrv_4_LEVEL_POCKET_forward_PHASE_v``    0.4 V
==============================================  ==========================================  ======

The tables come from ``signoff run signoff/boot15.toml --only spec`` with the
command bench on bsdrv_4's own netlist, as the cell was first drawn with C_N
7.66 um long, before the attempts below. The first holds the runs
with A low and the second those with A high. Y is Y's distance from A in % of
VDD, and P (A low) and N (A high) are the clamped node's distance from its
rail. Each pocket column gives the largest forward bias in V and its current
in pA, during the ramp and after it. At every point the worst junction is P
above VSS in the P pocket and VDD above N in the N pocket. The currents come
from models fitted for the reverse direction.

======  =========  =====  ======  ==============  ================  ==============  ===============
Corner  Temp. (C)  Y (%)  P (uV)  P pocket, ramp  P pocket, after   N pocket, ramp  N pocket, after
======  =========  =====  ======  ==============  ================  ==============  ===============
tt      25         7e-06  0.019   0.444 / 4.25    0.0005 / 4.2e-7   0.355 / 0.122   0.355 / 0.122
tt      -40        4e-06  0.013   0.514 / 0.0577  0.0004 / 6.4e-10  0.411 / 1.2e-3  0.412 / 1.2e-3
tt      125        4e-05  0.077   0.317 / 243     0.0008 / 7.5e-4   0.245 / 20.5    0.244 / 20.5
ss      -40        3e-06  0.016   0.557 / 0.353   0.0004 / 7.4e-10  0.352 / 2.5e-4  0.356 / 2.7e-4
ss      25         1e-05  0.022   0.486 / 20.6    0.0006 / 4.9e-7   0.365 / 0.173   0.368 / 0.197
ss      125        4e-05  0.059   0.355 / 707     0.0009 / 8.7e-4   0.274 / 47.9    0.274 / 47.9
ff      -40        3e-06  0.012   0.469 / 0.0114  0.0003 / 5.7e-10  0.381 / 5.3e-4  0.381 / 5.3e-4
ff      25         5e-06  0.017   0.400 / 0.838   0.0005 / 3.8e-7   0.322 / 0.0402  0.322 / 0.04
ff      125        6e-05  0.14    0.278 / 79.8    0.0007 / 6.8e-4   0.213 / 8.42    0.213 / 8.32
======  =========  =====  ======  ==============  ================  ==============  ===============

In the second table, P (V) is P's level above VSS at the end of the run.

======  =========  =====  ======  =====  ==============  ===============  ==============  ================
Corner  Temp. (C)  Y (%)  N (uV)  P (V)  P pocket, ramp  P pocket, after  N pocket, ramp  N pocket, after
======  =========  =====  ======  =====  ==============  ===============  ==============  ================
tt      25         1e-05  0.045   0.307  0.422 / 1.89    0.418 / 1.64     0.288 / 0.0144  0.0009 / 5.0e-7
tt      -40        1e-05  0.038   0.375  0.471 / 0.0124  0.468 / 0.011    0.343 / 2.0e-4  0.0008 / 8.3e-10
tt      125        2e-05  1.5     0.185  0.326 / 312     0.323 / 290      0.187 / 3.94    0.001 / 6.9e-4
ss      -40        3e-05  0.049   0.413  0.502 / 0.0367  0.500 / 0.0332   0.376 / 4.7e-4  0.001 / 1.0e-9
ss      25         3e-05  0.056   0.344  0.452 / 5.81    0.453 / 5.91     0.319 / 0.0374  0.001 / 6.0e-7
ss      125        3e-05  1.6     0.220  0.358 / 752     0.355 / 710      0.215 / 8.8     0.001 / 7.9e-4
ff      -40        7e-06  0.031   0.335  0.434 / 4.0e-3  0.430 / 3.5e-3   0.310 / 8.7e-5  0.0007 / 7.0e-10
ff      25         9e-06  0.039   0.268  0.386 / 0.513   0.382 / 0.442    0.256 / 6.0e-3  0.0008 / 4.4e-7
ff      125        2e-05  1.7     0.148  0.293 / 121     0.290 / 111      0.158 / 1.75    0.0009 / 6.1e-4
======  =========  =====  ======  =====  ==============  ===============  ==============  ================

Y follows A, P sits at VSS with A low and N at VDD with A high, so those four
rows hold at every corner with a wide margin. The P pocket is forward biased
past 0.4 V during the ramp at -40 C and 25 C, except at ff and 25 C with A
high, and holds at 125 C. With A low, P follows the
supply up until PP is high enough to turn MN4 on, and reaches 0.444 V at tt,
0.557 V at ss and -40 C and 0.4001 V at ff and 25 C. With A high, MN3 joins P
to PP, MN4 is diode-connected and nothing pulls P down until the first edge
(design review, finding D2). P then reaches 0.422 V at tt and 0.502 V at ss
and -40 C, still stands 0.500 V above VSS there just after the ramp, and
2 us later still 0.413 V. On the N side, with A low, MP4 is diode-connected
and N floats below VDD, by 0.412 V at tt and -40 C. Every 125 C point holds.
Where a row misses, the junction carries at most 20.6 pA (P above VSS by
0.486 V at ss and 25 C). The largest current of all, 752 pA, flows at ss and
125 C, where the bias stays within the limit.

The cell as first drawn therefore missed six rows against their 0.4 V limit.
They are ``bsdrv_4_start_low_p_forward_ramp``,
``bsdrv_4_start_low_n_forward_ramp``, ``bsdrv_4_start_low_n_forward_after``,
``bsdrv_4_start_high_p_forward_ramp``, ``bsdrv_4_start_high_p_forward_after``
and ``bsdrv_4_start_high_p_level``. The other seven passed. Attempt E below
brings the two N rows within the limit, and the four P rows stand in
``signoff/pending`` as out of reach.

Attempts at the start-up rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The six missed rows of the first-drawn cell fall into three groups, and each
group got three design attempts (design review, finding J3). One change may
serve more than one group, so seven changes make up the nine attempts. Each
attempt keeps the 12 devices, the rated gate lengths and the 1 us ramp, and no
limit moved.

Each attempt ran on copies of the decks of ``signoff run
signoff/boot15.toml``, with ngspice and the benches' own post scripts. The
start-up bench ran at tt, ss and ff, each at -40 C, 25 C and 125 C. The driver
bench ran at the three corners, and at -40 C and 125 C for the peaks. A device
change edits bsdrv_4's extracted netlist, with the diffusion areas and
perimeters scaled to the new width. A device that grows a pocket lengthens the
bench's junction element by as much as the layout would, 0.98 um for each
NMOS finger in the isolbox and 0.88 um for each PMOS finger in the N pocket.
The ring on VSS moves the isolbox element's NWell terminal to ground. The kept
attempt ran on the extraction of the drawn cell instead, with the N pocket's
element at its drawn 15.25 um.

An attempt keeps the other rows when k stays at 0.5 or more on each side, the
droop at 5 mV/us or less at tt and ss, both peaks at 3.3 V or less, the
pockets' forward bias on the driver bench's edges at 0.4 V or less, the
charge-sharing ratios within 0.8 to 1.25, and the other start-up rows within
their limits. The bench's four delays, the settled and the first rise and
fall, must also stay within 5% of the first drawn cell's at each corner, the band
within which signoff's arcs item holds Liberty to ngspice.

The first table gives the other rows' worst values for each change. k and the
droop are worst at ss, the high-side peak at ff and 125 C, and the low-side
peak and the edges' forward bias at ff and -40 C, for every change. The
charge-sharing ratios stay between 0.850 and 1.084 throughout.

=====  ==========================================  =====  =====  =======  ======  ======  =======  ========================
Label  Change                                      k, P   k, N   Droop    High    Low     Edges    Largest delay change
                                                                 (mV/us)  peak    peak    forward
                                                                          (V)     (V)     (V)
=====  ==========================================  =====  =====  =======  ======  ======  =======  ========================
none   the cell as first drawn                     0.559  0.583  1.85     2.712   2.685   0.293
A      isolbox ring on VSS instead of VDD          0.498  0.584  1.87     2.699   2.608   0.282    rise +7.6% (tt, ff)
B      MN4 at 8 um in four fingers, isolbox        0.464  0.581  1.85     2.693   2.603   0.283    first rise +9.2% (ff)
       2.94 um longer
C      C_P at 10.0 um long, isolbox 2.2 um longer  0.603  0.584  1.85     2.705   2.764   0.277    fall +5.7% (ff)
D      MP2 at 4 um and MP0 at 1.0 um long          0.556  0.597  1.84     2.755   2.680   0.293    first fall +59% (ff)
E      C_N at 10.4 um long, N pocket 2.74 um       0.555  0.660  1.60     2.845   2.683   0.332    first rise +4.6% (tt, ff)
       longer, as drawn
F      MP4 at 6 um in three fingers, N pocket      0.556  0.533  2.42     2.671   2.671   0.262    first fall +8.4% (ff)
       1.76 um longer
G      MP0 at 0.7 um long                          0.560  0.616  1.86     2.737   2.695   0.293    first fall +27% (ff)
=====  ==========================================  =====  =====  =======  ======  ======  =======  ========================

With A high, the isolbox's junction to its ring carries P up with the supply,
and so does INB through C_P early in the ramp, because INB floats up with the
supply until MN0 turns on, near a supply of 0.7 V at -40 C. MN4 is
diode-connected and clamps P only where its current matches that coupling. The attempts therefore take the ring
off the supply (A), give the clamp four times the current (B) or divide the
ring's coupling by a larger C_P (C). The table gives each row's worst value,
all at one condition.

=======  ==============  ===============  =========  ==========  ==========================================
Attempt  P pocket, ramp  P pocket, after  P level    Condition   Other rows
         (V)             (V)              (V)
=======  ==============  ===============  =========  ==========  ==========================================
none     0.502           0.500            0.413      ss, -40 C
A        0.260           0.264            0.263      ff, -40 C   k of the P side and N with A high during
                                                                 the ramp break, the rise slows by 7.6%,
                                                                 and the ring does not fit the row
B        0.511           0.491            0.402      ss, -40 C   k of the P side breaks, the first rise
                                                                 slows by 9.2%
C        0.507           0.500            0.416      ss, -40 C   the fall at ff slows by 5.7%
=======  ==============  ===============  =========  ==========  ==========================================

Ring A meets all three rows in simulation and breaks two others. At the same
size the junction to a ring on VSS sits at a reverse bias of 0 V to 0.7 V over
the boost instead of VDD to VDD + 0.7 V, so it adds 15.8 fF to C_par at tt and
18.8 fF at ss, and the P side's k falls to 0.498 at ss. Early in the ramp INB
floats and follows P, and N follows INB through C_N. With P held down, N lags
the supply further, and with A high VDD stands 0.452 V above N at ss and
-40 C. With A low the N pocket's rows worsen to 0.432 V there. The ring also
does not fit the row. The isolbox draws its
nBuLay 0.4 um inside the ring, and NBL.c asks 3.2 um between that nBuLay, on
VSS, and the nBuLay strip on the VDD edge. The ring's top then lies at most
3.76 um above the VSS edge, and with its bottom 0.9 um above that edge the
isolbox is 2.86 um high instead of 6.66 um. That leaves a p-well 0.76 um
high, less than the 1.24 um that 0.62 um of clearance to the ring on each
side takes before any Activ. Neither C_P, at any length, nor MN3 and MN4 fit.

With A low, the same ring junction carries P up until PP turns MN4 on, near a
supply of 0.65 V at -40 C. The attempts take the ring off the supply (A), let
PP lead INB with a stronger MP2 and a slower inverter (D), or widen MN4 (B).

=======  ==============  ==========  ==================================================
Attempt  P pocket, ramp  Condition   Other rows
         (V)
=======  ==============  ==========  ==================================================
none     0.557           ss, -40 C
A        0.148           ss, -40 C   as with A high
D        0.542           ss, -40 C   the fall slows by 19% at ss and the first fall by
                                     59% at ff
B        0.552           ss, -40 C   as with A high
=======  ==============  ==========  ==================================================

With A low, MP4 is diode-connected and N follows INB through C_N against the N
pocket's junction to the substrate. The attempts lengthen C_N so that INB's
rise carries N further (E), widen MP4 for more current (F), or delay INB's rise
with a longer MP0 (G). D also brings N within the limit, at 0.381 V at ff and
-40 C.

=======  ==============  ===============  ==========  ==========================================
Attempt  N pocket, ramp  N pocket, after  Condition   Other rows
         (V)             (V)
=======  ==============  ===============  ==========  ==========================================
none     0.411           0.412            tt, -40 C
E        0.389           0.393            tt, -40 C   kept
F        0.394           0.395            tt, -40 C   the first fall slows by 8.4% at ff and
                                                      5.6% at tt
G        0.392           0.397            tt, -40 C   the fall slows by 12% to 14% and the first
                                                      fall by up to 27%
=======  ==============  ===============  ==========  ==========================================

E meets both rows of its group and keeps every other row, so the schematic and
the layout now carry it. C_N is 10.4 um long, the N pocket 15.25 um and the
cell 90 sites. The length trades the row's margin against the first rise.
The cell drawn with C_N at 11.0 um left N 0.387 V below VDD and slowed the
first rise by 5.5%, and its netlist edited to 10.0 um left N 0.397 V below VDD
and slowed the first rise by 4.3%. With E the rows of the P pocket read 0.500 V
during the ramp, 0.500 V after it and 0.413 V at the end with A high, and
0.556 V with A low, all at ss and -40 C.

No attempt meets the P pocket's four rows and keeps the others, so
``bsdrv_4_start_high_p_forward_ramp``, ``bsdrv_4_start_high_p_forward_after``,
``bsdrv_4_start_high_p_level`` and ``bsdrv_4_start_low_p_forward_ramp`` keep
their limit of 0.4 V. Each goes out of reach with the three attempts of its
group as its records.

Start-up of the comparison drivers
----------------------------------

The same bench runs bsconv_4 and bsee_4 on their schematics with the bench's
junction elements, and A's fall after the hold with A high gives every driver
the two rows ``CELL_start_high_p_forward_edge`` and
``CELL_start_high_n_forward_edge``. The table gives each row's worst value over
the nine points of ``signoff run signoff/boot15.toml``. Y's error and the
clamped node's distance from its rail hold with a wide margin for both
drivers, and so does each pocket after the ramp where its clamp conducts.

==========================  ===================  ====================  ==================
Row                         bsdrv_4              bsconv_4              bsee_4
==========================  ===================  ====================  ==================
``low_p_forward_ramp``      0.556 V, ss, -40 C   0.590 V, ss, -40 C    0.552 V, ss, -40 C
``low_n_forward_ramp``      met                  0.634 V, ff, -40 C    0.505 V, ss, -40 C
``low_n_forward_after``     met                  0.641 V, ff, -40 C    0.445 V, ss, -40 C
``high_p_forward_ramp``     0.500 V, ss, -40 C   0.816 V, ff, -40 C    0.567 V, ss, -40 C
``high_p_forward_after``    0.500 V, ss, -40 C   0.817 V, ff, -40 C    0.503 V, ss, -40 C
``high_n_forward_ramp``     met                  0.523 V, ss, -40 C    0.451 V, ss, -40 C
``high_p_level``            0.413 V, ss, -40 C   0.697 V, tt, -40 C    0.413 V, ss, -40 C
``high_p_forward_edge``     0.413 V, ss, -40 C   0.908 V, ff, -40 C    0.413 V, ss, -40 C
``high_n_forward_edge``     met, 0.164 V         met, 0.150 V          met, 0.183 V
==========================  ===================  ====================  ==================

Every miss lies at -40 C, where the leakage and the clamps' subthreshold
currents that would pull a floating pocket back are smallest. bsdrv_4's and
bsee_4's P edge on A's fall equals P's held level at the end of the hold, so
the fall itself lifts P no further, and the row misses only because the level
before it does. bsconv_4's fall lifts P above its held level, to 0.908 V at
ff and -40 C, because its clamp turns on only as INB rises (design review,
finding D1). bsconv_4's eight
missed rows stand out of reach with the three attempts of
``signoff/attempts/bsconv_4_*.md``, which ran the start-up bench too and met
none of them. bsee_4's eight missed rows stand in ``signoff/pending`` with
their values. It shares bsdrv_4's P pocket and misses its P rows by as much,
and on the N side its MP4 is diode-connected through MP5 with A low, as
bsdrv_4's is through MP3. bsee_4 has had none of the start-up attempts that
brought bsdrv_4's N pocket within the limit, and the limit stays at 0.4 V.

Peak supply
-----------

A boosted node moves at most one supply beyond its rail, so the drivers are
specified only up to 1.65 V, half the 3.3 V oxide rating, whatever their boost.
The real boost is smaller, and the peaks at 1.65 V stay well under 3.3 V. This
section gives the supply at which each peak would reach 3.3 V, so that you can
see how far the stated limit lies from the rating.

``make peak-supply`` runs ``python3 -m pokick.peak_supply run``. For each
corner's process and passives, at -40 C and 125 C, the temperatures at which
the peak rows are judged, it runs ``signoff sim signoff/boot15.toml drivers``
on the extracted netlist. A coarse sweep covers 1.65 V to 2.45 V in 100 mV
steps. A fine sweep then runs in 10 mV steps within 20 mV of the crossing
that the coarse sweep suggests. The crossing is interpolated between the two
sweep points, 10 mV apart, on either side of 3.3 V. The script fails if a
sweep never passes 3.3 V, starts above it, or leaves more than 10 mV between
those two points. ``make peak-supply`` took 86 s on eight cores.

.. include:: peak_supply_figures.rst

The process and the temperature move each side's crossing by 16 mV at most.
The high side reaches 3.3 V first at every corner, because the longer C_N of
the start-up attempts gives N the larger boost. The lowest crossing lies
279 mV above the stated 1.65 V, so a supply of 1.80 V would still pass every
peak row, as the design review's finding B5 expects. The stated limit
stays at 1.65 V, because it holds for any boost ratio.

Each peak fault raises the ff corner's supply 10 mV past the lower of that
side's two ff crossings, rounded up to a whole mV. The ff corner is defined
in the locked limits, so each fault patches ``signoff/boot15.limits.toml``.
signoff applies the patch to the copy of the project that it makes for the
fault, and the locked file itself stays as it is. ``make peak-supply`` writes
both patches from the crossings that it finds.

Faults
------

Five planted faults test the drawn cells and the peak rows. ``tests/faults/thickgateox_removed.patch``
cuts ThickGateOx from a gate of inv_1, which fails lvs and the row deck's
``hvrow_thickgateox`` row in ``signoff run signoff/hv33.toml``.
``tests/faults/cn_contact_cut.patch`` leaves out the contact cut on C_N's gate
poly, so C_N no longer joins INB. It fails lvs in ``signoff run
signoff/boot15.toml``. Its second half, the N side's k, never reaches
signoff's benches, because signoff signs bsdrv_4 off on the own netlist, which
must match the schematic, and ``signoff extract`` refuses the faulty layout.
The faults check therefore runs ``make fault-bench`` as a command fault and
looks for the line ``fault_bench: [[spec]] bsdrv_4_n_boost_ratio is broken``.
``layout/extract.tcl`` extracts the layout flat with Magic, and INB, P, PP, N
and NN keep the names of their labels even where LVS fails.
``python3 -m pokick.fault_netlist`` puts the ports in the schematic's order
and adds ``CJP`` and ``CJN`` at the own netlist's values, after checking that
its pocket sizes are the drawn ones. ``python3 -m pokick.fault_bench`` then
runs ``benches/drivers.sp`` on that netlist at every corner of
``bsdrv_4_n_boost_ratio`` and holds k to the row's limit. A run that fails
prints an error and never that line, so signoff counts no crash as a catch.
The step gives every kit transistor ``pre_layout=0``, as signoff's extraction
does, because the models otherwise add an estimate of the overlap and fringe
capacitance that the extraction already holds. On the clean layout the fault
bench then gives the N side the same k as ``signoff run signoff/boot15.toml``
gives the own netlist. ``make fault-bench`` gave these figures, on the clean
layout and in a copy with the patch applied.

======  ===============  ======================
Corner  k, clean layout  k, C_N's contact cut
======  ===============  ======================
tt      0.667            -0.173
ss      0.658            -0.153
ff      0.672            -0.170
======  ===============  ======================

In the fault's copy ``make`` takes the own netlist as the clean layout left
it, so the two capacitors keep their clean values. C_N's
floating gate gives ngspice no DC path, so ngspice's transient operating point
sets the gate's start voltage, and nothing is added to the netlist to give it
one.

``tests/faults/mn4_gate_on_inb.patch`` puts MN4's gate on INB, as in
Fig. 1(a), in the schematic and the layout alike. In the layout, MN4's gate
strip runs on over the gate to a via on INB's Metal2 wire, which is drawn on
to MN4, and PP's wire in the pocket ends at MN3's drain. In a copy of the
project with the patch applied, ``signoff run signoff/boot15.toml --only
drc,lvs`` passes. bsdrv_4 is clean in the kit's DRC and matches the faulty
schematic in LVS with 12 devices and 4 ports, while the faulty layout against
the good schematic fails LVS. ``signoff sim signoff/boot15.toml drivers`` in
that copy simulates the faulty extracted netlist. The table sets its droop of P
beside the good driver's from ``signoff run signoff/boot15.toml``. P is the
faulty driver's worst node at both corners, and the good driver's worst node
is NN, in the table of rows above.

======  ===============  =========================
Corner  P, good (mV/us)  P, with the fault (mV/us)
======  ===============  =========================
tt      -0.92            44.8
ss      -0.60            61.2
======  ===============  =========================

The same run also misses the P side's k, 0.477 at tt and 0.478 at ss, and its
level ratio, because MN4 now conducts while INB swings. In ``signoff run
signoff/boot15.toml`` the faults check plants the patch, runs ``make cells
own``, so that the own netlist follows the patched cell, and judges
``bsdrv_4_droop`` alone. The row fails at tt and ss, with 61.2 mV/us at ss,
so the fault is caught.

Two more faults test the peak rows, at the ff supplies of the table in "Peak
supply". ``tests/faults/nn_peak_supply.patch`` raises the ff corner's supply
past the high side's crossing and fails ``bsdrv_4_nn_peak`` in ``signoff run
signoff/boot15.toml``, with 3.318 V at ff and 125 C.
``tests/faults/pp_peak_supply.patch`` does the same for the low side and
fails ``bsdrv_4_pp_peak``, with 3.317 V at ff and 125 C.
