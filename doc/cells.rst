The Pokick cells
================

Cells
-----

Every cell has the pins VDD and VSS on its rails. A is the input and Y the
output, both on Metal1 over a track between the rails. Gate lengths are 0.60 um
on the NMOS and 0.50 um on the PMOS throughout, the shortest at which the
3.3 V rating of the SG13G2 Process Specification applies.

=========  ======  ========  ==========================================  =====================================
Cell       Sites   Pins      Devices                                     Note
=========  ======  ========  ==========================================  =====================================
tap        4       VDD VSS   an NWell tie and a substrate tie            place one at least every 38 um
fill_1     1       VDD VSS   none                                        rails, wells and ThickGateOx only
fill_2     2       VDD VSS   none
fill_4     4       VDD VSS   none
fill_8     8       VDD VSS   none
inv_1      4       A Y       NMOS 1.0 um, PMOS 2.2 um                    the unit drive
buf_4      10      A Y       input stage NMOS 1.33 um, PMOS 2.93 um;     four fingers in one diffusion each,
                             output stage 3 fingers of each              the first one the input stage
=========  ======  ========  ==========================================  =====================================

Sizing
------

The PMOS of the unit inverter is 2.2 times as wide as the NMOS. The schematic
run ``make sizing`` (``benches/inverter_ratio.sp``, tt, 3.3 V, 25 C) loads each
ratio with a fanout of 4. The mean delay is flat within 3% between ratios 1.6
and 2.6, and 2.2 keeps it within 1% of the least while rise and fall stay
within 13% of each other.

=====  =========  =========  =========
Ratio  Fall (ps)  Rise (ps)  Mean (ps)
=====  =========  =========  =========
1.6    142.2      196.9      169.6
2.0    153.7      184.5      169.1
2.2    159.7      180.5      170.1
2.6    172.1      174.9      173.5
3.0    184.8      171.4      178.1
=====  =========  =========  =========

buf_4 drives four inv_1 loads from an output stage of 3.99 um NMOS and 8.79 um
PMOS in three fingers, fed by an input stage one third of its size. The input
stage shares the output stage's finger height, so that both fit in one
diffusion per device type.

Timing and power views
----------------------

``make lib`` characterises every cell of each configuration at the corners of
its locked limits and writes one Liberty file for each corner.

=============  ===========================================  ======================  ==========================
Configuration  Cells                                        Corners                 Files
=============  ===========================================  ======================  ==========================
hv33           tap, fill cells, inv_1, buf_4                tt 3.3 V 25 C,          ``lib/hv33_tt.lib``,
                                                            ss 3.0 V 125 C          ``lib/hv33_ss.lib``
boot15         tap, fill cells, inv_1, buf_4, bsdrv_4       tt 1.5 V 25 C,          ``lib/boot15_tt.lib``,
                                                            ss 1.35 V 125 C,        ``lib/boot15_ss.lib``,
                                                            ff 1.65 V -40 C         ``lib/boot15_ff.lib``
=============  ===========================================  ======================  ==========================

inv_1 is in boot15 because every other logic cell there is non-inverting, and
the shuttle's driver rings need one inverting stage (design review, finding
O3). The characteriser simulates the netlists that ``signoff extract`` writes
to ``build/extracted/``, the same ones that signoff simulates again, with the
kit's hv MOS models and the corner's resistor and capacitor models. Each
ngspice run has one thread and a folder of its own under
``build/characterise/CONFIGURATION/``, and the runs share as many workers as
the machine has cores. The cell functions and the index grids are in
``cells/hv33.toml`` and ``cells/boot15.toml``. On 8 cores the 32 runs of hv33
take 4 s. On 2 cores ``python3 -m pokick.characterise signoff/boot15.toml``
took 187 s for its 72 runs. The make target prints each time.

The input is a straight ramp, whose 20% to 80% time is the table's slew. The
input starts high and falls once before the measured rise and fall, so that
each measured edge follows an opposite one. This matters for bsdrv_4, whose
boosted nodes carry the last edge's charge into the next (design review,
finding L3). A run whose output is not within 1% of its rail at the end of a
window fails instead of giving a value. Each edge is given 30 ns to settle in
hv33 and 60 ns in boot15.

bsdrv_4's decks set ``.nodeset`` on P, PP, N and NN at their precharge levels
for the input's starting level, as ``cells/boot15.toml`` lists them. Without
it ngspice's first iteration can settle on a false point with P near -7.6 V,
held by junction breakdown, that no power-up reaches (design review, finding
S1).

A cell with a nodeset table, bsdrv_4, is also measured from the DC state,
because after a long hold its boosted node has decayed and its first edge is
slower than one after an opposite edge (design review, finding D4). Its deck
carries two copies of every load instead. One starts high, falls from the DC
state and rises 60 ns later. The other starts low, rises from the DC state and
falls 60 ns later. Each first edge is measured from the DC state and each
second edge after an opposite one. The rise and fall tables and the output
slew tables take the slower of the two states at each point. The energy tables
and the pin capacitance keep the edges after an opposite edge, which is what a
switching circuit draws. The second copy adds no ngspice run, but each of
bsdrv_4's runs takes about 1.8 times as long.

==========================  ==========================================================
Figure                      How it is taken
==========================  ==========================================================
Delay                       50% of the input to 50% of the output
Output slew                 20% to 80% of the supply
Input slews, hv33           0.02, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.6 ns
Input slews, boot15         0.02, 0.05, 0.12, 0.3, 0.8, 2.0 and 4.5 ns
Loads, inv_1                0.001 to 0.16 pF in 7 steps
Loads, buf_4                0.002 to 0.32 pF in 7 steps in hv33, 0.005 to 1.2 pF in
                            boot15, where it drives rcload's 1 pF on the die
Loads, bsdrv_4              0.005 to 1.2 pF in 7 steps, buf_4's grid
Pin capacitance             input charge over the swing, rise and fall; the larger is
                            ``capacitance``, taken at the middle of the grid
Internal energy             supply energy over the edge's window, less the leakage of
                            the state it leaves and, on a rising output, the load's
                            C V^2, in pJ for each output edge
Leakage                     a DC point in each input state, in pW; the cell's figure
                            is their mean
==========================  ==========================================================

The largest input slew of each grid is about inv_1's output slew into its
largest load at ss, 4.5 ns at 1.35 V, so that no table is read beyond its last
slew in a block.

``make verilog`` writes ``cells/CELL/CELL.v`` from the typical Liberty file,
hv33's for the row cells and boot15's for bsdrv_4. The ``specify`` delay of
each arc is the middle entry of its ``cell_rise`` and ``cell_fall`` tables, the
fourth slew and the fourth load, and a comment above it names the entry.
inv_1 and buf_4 keep one model for both configurations. Its delay lies inside
the range of every boot15 table, which signoff's liberty check asks. The tap and fill cells are physical cells with no
pins but VDD and VSS in Liberty, and with no ports in Verilog.

Checks of the characteriser
---------------------------

Signoff simulates every table again at chosen points, and the pin capacitance,
leakage and energy as well. Two hand calculations in
``tests/test_hand_checks.py`` check inv_1's figures in a second way. signoff's
energy item for bsdrv_4 starts each edge from the DC state, so it stands open
in ``signoff/pending`` with a reason that starts with ``tool:``, and ``make
cycle-energy`` stands in. The page on the bootstrapped drivers gives both, under Timing views.

===================================  ==============  ==============  =====
Figure at tt                         Hand            Liberty         Ratio
===================================  ==============  ==============  =====
Pin capacitance of A                 9.36 fF         7.53 fF         0.80
Fall delay, 0.02 ns and 0.16 pF      0.629 ns        0.658 ns        1.05
Rise delay, 0.02 ns and 0.16 pF      0.657 ns        0.698 ns        1.06
===================================  ==============  ==============  =====

The hand pin capacitance is C_ox W L of both gates plus the overlaps, the drain
side counted twice for the opposite output swing, from the kit's oxide
thickness and overlap length. Below threshold the channel is not formed, so the
charge over the swing is expected to fall short of it. The hand delay is
ln 2 R C with R = 3/4 VDD / I_on, from the on currents of both devices in a DC
run, 436 uA for the NMOS and 418 uA for the PMOS. The test also holds the ratio
of rise to fall delay to the ratio of the two resistances within 5%, which a
swapped edge would break.

Beside the kit's cells
----------------------

``make compare`` reads both typical Liberty files at 0.1 ns of input slew and a
load of four times each cell's own input capacitance. The kit's cells are the
thin-oxide cells of ``sg13g2_stdcell`` at 1.2 V and 25 C. Energy is the sum of
``rise_power`` and ``fall_power``, one full cycle of the output.

============  ==========  ======  =========  =========  =========  ===========  ============
Cell          Area (um2)  A (fF)  Load (fF)  Rise (ps)  Fall (ps)  Energy (fJ)  Leakage (pW)
============  ==========  ======  =========  =========  =========  ===========  ============
inv_1         14.515      7.53    30.1       181.9      169.5      46.1         0.4
sg13g2_inv_1  5.443       2.87    11.5       81.7       77.2       3.2          63.0
buf_4         36.288      9.75    39.0       224.3      235.9      518.0        2.0
sg13g2_buf_4  14.515      3.70    14.8       125.3      110.7      35.8         337.4
============  ==========  ======  =========  =========  =========  ===========  ============

The thick-oxide cells are 1.8 to 2.2 times slower at their own fanout of 4 and
spend 14 times the energy a cycle, most of it from the 3.3 V swing, which
costs 7.6 times as much as 1.2 V for the same capacitance. They leak two orders
of magnitude less.
