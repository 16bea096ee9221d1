Bootstrapped drivers
====================

bsdrv_4 is the leakage-free bootstrapped driver of the enhanced bootstrapped
CMOS driver letter (Section 3, Fig. 2), built from the SG13G2 thick-oxide
devices. Its output stage is buf_4's, so that the drivers and their baseline
differ only in how the output gates are driven. It runs from the boot15
supplies, 1.35 V to 1.65 V. This page covers its schematic, its sizes, the
bench that judges it and the first comparison with buf_4. The cell is not
drawn yet, so every figure here comes from the schematic.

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
MCP     sg13_hv_nmos  3.6                 6.0     P pocket   C_P, gate on INB, the rest on P
MN2     sg13_hv_nmos  1.0                 0.6     substrate  discharges NN
MP3     sg13_hv_pmos  2.0                 0.5     N pocket   joins NN to N
MP4     sg13_hv_pmos  2.0                 0.5     N pocket   clamps N before INB falls
MCN     sg13_hv_pmos  3.4                 5.0     N pocket   C_N, gate on INB, the rest on N
XISO    isolbox       11.2 x 6.3 outside          P pocket   the isolated p-well at P in an NWell ring at VDD
======  ============  ==================  ======  =========  ===============================================================

Every gate is at the rated length or longer, 0.6 um on the NMOS and 0.5 um on
the PMOS. The schematic counts 12 transistors and boost capacitors, as Fig. 2
does. The isolbox is listed as a device so that the P pocket's junction is
part of every simulation. The N pocket is a plain NWell at N, whose junction
to the substrate no extraction carries, so the driver bench adds it as the
kit's ``ddnwpsub`` element of 4.86 um by 9.3 um on N. Both pocket sizes are
estimates from the devices that they hold until the layout is drawn. The P
pocket's outside height stays under the 6.66 um that the row leaves between
its 0.9 um inset from VSS and the VDD edge, and the N pocket's height is the
4.86 um that its insets of 0.9 um and 1.8 um leave.

Sizing
------

``make driver-sizing`` runs ``python3 -m pokick.driver_sizing``. It changes
one group of sizes of the committed schematic at a time, resizes the pockets
to match, runs ``benches/drivers.sp`` at the three boot15 corners and measures
the waveforms with the driver bench's own post script. The figures below come
from that run.

The boost capacitors are the main choice. A longer capacitor raises the
boost, but the pocket and its junction grow with it, so the boost per unit of
capacitor area peaks and then falls. The table gives the boost at tt and the
least k over the corners, where k is the share of INB's swing that reaches
the boosted node.

=============  =================  =====================  =========  ==============
Capacitor      Area (um2)         Boost at tt (mV)       mV / um2   Least k
=============  =================  =====================  =========  ==============
C_P 3.6 x 3    10.8               289                    26.8       0.336 (ss)
C_P 3.6 x 4    14.4               473                    32.8       0.439 (ss)
C_P 3.6 x 5    18.0               597                    33.2       0.503 (ss)
C_P 3.6 x 6    21.6               679                    31.4       0.546 (ss)
C_P 3.6 x 7    25.2               740                    29.4       0.577 (ss)
C_N 3.4 x 3    10.2               559                    54.8       0.450 (ss)
C_N 3.4 x 4    13.6               732                    53.8       0.545 (ss)
C_N 3.4 x 5    17.0               838                    49.3       0.609 (ss)
C_N 3.4 x 6    20.4               915                    44.9       0.656 (ss)
=============  =================  =====================  =========  ==============

C_P peaks at 5 um, but k at ss is then 0.503, with nothing left for the
wiring that extraction adds. At 6 um k keeps 0.046 of margin. C_N peaks at
3 um to 4 um. It is drawn at 5 um, one step longer than the P side's rule
would give, because the N pocket's junction is an estimate that no extraction
checks, and the N side keeps 0.1 of margin for it.

The clamps and the inverter set the pocket junctions' forward bias. On A's
fall, INB rises and pushes P up until MN4 conducts, and on A's rise INB falls
and pulls N down until MP4 conducts. With MN4 and MP2 at 1 um, P rises to
0.241 V above VSS at ff and the fall delay at tt grows from 1.14 ns to 1.36 ns.
With MP4 at 1 um, N falls 0.507 V below VDD at ff, past the 0.4 V limit. At
2 um the worst forward bias is 0.317 V, on the N side at ff. The inverter is
kept small, 1.0 um and 2.0 um, so that it lags the clamps.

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

``benches/drivers.sp`` drives each driver into its own copy of rcload from
one input. The input has 0.1 ns edges and runs four cycles at 10 MHz, then
rises for a 2 us hold high and falls for a 2 us hold low. ``python3 -m
pokick.drivers`` is the bench's post script. It finds the edges from A and
prints these figures for each driver.

==================================  ==================================================================
Figure                              Definition
==================================  ==================================================================
``CELL_rise_ns``, ``CELL_fall_ns``  A to Y at 50%, on the last periodic edges, each after an opposite
                                    edge, with Y settled within 1% of its rail before the edge
``CELL_power_uw``                   supply power averaged over the last two periodic cycles
``CELL_energy_pj``                  supply energy per cycle
``CELL_pdp_fj``                     power times the larger delay, as Fig. 3(e) forms it
``CELL_boost_neg_mv``               VSS minus PP, 200 ns after the hold's rising edge
``CELL_boost_pos_mv``               NN minus VDD, 200 ns after the hold's falling edge
``CELL_droop_mv_per_us``            the worst fall of P, PP, N or NN towards its rail, from 200 ns
                                    after the hold's edge to the end of the hold
``CELL_forward_bias_v``             the worst forward bias of either pocket's junctions over the run
``CELL_nn_peak_v``                  the highest voltage of N or NN above VSS
``CELL_pp_peak_v``                  VDD minus the lowest voltage of P or PP
``CELL_p_k``, ``CELL_n_k``          the share of INB's swing, from 95% to 5% of it, that reaches P or
                                    N
==================================  ==================================================================

The boost must have settled by the time it is read. If it moved by more than
1% of VDD over the 50 ns before, the post script fails. A droop is signed, so
a node that deepens during the hold prints a negative droop, and signoff fails
a row whose maximum is met only by a negative figure.

Charge sharing
--------------

The post script checks the boost against charge sharing in a second
simulation. It takes the cell's netlist from the run, splits off the boost
capacitance (the MOS capacitor and any wiring between INB and the boosted
pair), and measures each capacitance as charge over the swing that the first
run actually made.

* C_b comes from the boost capacitance alone, its gate swept across the
  voltages that it saw.
* C_par and C_pre come from the cell without its boost capacitance, A held in
  the boosting state and Y following its own swing. Both boosted nets are
  forced together, so that MN3 or MP3 carries no current. C_pre is PP's (or
  NN's) charge from its precharge level to the boosted level, and C_par adds
  P's (or N's) charge over its own swing.

The step of P across INB's swing, from 95% to 5% of it, is compared with INB's
step times C_b / (C_b + C_par). The level beyond the rail, 200 ns after the
edge, is compared with VDD (C_b - C_pre) / (C_b + C_par). Each ratio must lie
between 0.8 and 1.25. Because C_b drops to about 40% of its inverted value at
the end of the boost, the capacitances are never taken as Cox W L. Over the
whole swing C_P gives 90 fF at tt, 0.90 of its Cox W L of 100 fF, which
``tests/test_charge_sharing.py`` holds between 0.6 and 1.0.

Results
-------

The tables come from one whole ``signoff run signoff/boot15.toml``, with
bsdrv_4 simulated from its schematic and buf_4 and rcload from their
extracted layouts, and ``make driver-tables`` wrote them. The kit's
sg13g2_buf_16 is a thin-oxide cell, read from the kit's 1.5 V and 1.35 V
Liberty at 1 pF and a 0.1 ns input slew. It and the letter's figures are
context only and never a pass mark.

.. include:: driver_figures.rst

At tt, bsdrv_4 switches rcload 2.5 times faster than buf_4 on the rise and
1.9 times faster on the fall, for 14% more energy per cycle, so its
power-delay product is 46% of buf_4's. Most of the energy is the load's
C V squared of 2.36 pJ. The bench drives both cells from an ideal source,
which hides one cost. bsdrv_4's A carries 5.4 um2 of gate against buf_4's
2.3 um2, and the boot15 Liberty will give each cell's input capacitance.

Limits and their rows
---------------------

The rows of ``signoff/boot15.toml`` hold bsdrv_4's droop to 5 mV/us at tt and
ss, each pocket's forward bias to 0.4 V, k to at least 0.5 on each side, and
each charge-sharing ratio to 0.8 to 1.25. The locked rows hold the peaks to
3.3 V at every corner and at -40 C and 125 C, and the device count to 12.
Until the cell is drawn, each row stands in ``signoff/pending`` and its
ROW/schematic item holds the schematic to it. The draft datasheet,
``cells/bsdrv_4/datasheet.md``, gives the oxide rating with its 27 C
condition and the margin at each corner.
