Design review findings
======================

The architecture had one design review before any design work. It looked for
failures at limits and mode changes and for budgets that do not close. A second
review looked at ordinary operation (the cases marked O) after the row and its
first cells had landed, and a route probe found the cases marked R. A second
reading of the architecture added the case marked C1, and boot15's first
abutment run found the case marked T1. Drawing bsdrv_4 found the cases marked
T2 to T4. A third review, of start-up and the comparison drivers, found the
cases marked S, Q and D. A fourth review, of the
drawn driver and its signed-off views, found the cases marked J, and a review
of its fixes the cases marked K. K3 concerns the flip-flop and waits for it. A
review of the repository at 6a50fad, with two random draws of one-token changes
(seeds 1223 and 1224), found the cases marked M. Each finding below names
the test or run that covers it, or the row of ``signoff/pending`` that stands
for it until the part it concerns is built.

======  =======================================  ========  ===============================================  ============================================================
Id      Failing case                             Severity  Fix                                              Covered by
======  =======================================  ========  ===============================================  ============================================================
L1      VDD k predicts twice the boost that the  serious   compare the step of P and N with VDD C_b / (C_b  ``tests/test_charge_sharing.py``; rows
        MOS boost capacitor gives                          + C_par), C_b from charge over the swing, and    ``bsdrv_4_p_step_sharing`` to ``bsdrv_4_n_level_sharing`` of
                                                           the level with the precharge formula, within     ``signoff run signoff/boot15.toml``, met on
                                                           0.8 to 1.25                                      the extracted netlist at 0.89 to 1.01
L2      a 20 ns droop window cannot tell MN4's   serious   a 2 us hold measured from 200 ns after the       row ``bsdrv_4_droop``, met on the extracted netlist at 1.9 mV/us at
        gate on INB from Fig. 2                            edge, at most 5 mV/us for bsdrv_4 and at least   most; droop cases in ``tests/test_drivers.py``;
                                                           10 mV/us for bsconv_4                            row ``bsconv_4_droop``, 53 and 76 mV/us at tt and ss on
                                                                                                            bsconv_4's schematic; the fault
                                                                                                            ``mn4_gate_on_inb``, caught by the row
L3      the first edge from the DC point is      moderate  characterise each arc after an opposite edge,    ``pokick/characterise.py`` measures each bsdrv_4 edge after
        8.3% faster than a settled one                     state signoff's start state, compare the         an opposite edge and, since D4, from the DC state too, and
                                                           bench's settled delay with Liberty               keeps the slower; ``signoff run signoff/boot15.toml``, arcs:
                                                                                                            every bsdrv_4 delay and slew item passes against runs from
                                                                                                            the DC state and after an opposite edge, as the drivers'
                                                                                                            page says; ``make driver-tables`` sets the bench's first and
                                                                                                            settled delays beside Liberty; ``pokick/drivers.py``
                                                                                                            measures each settled delay after an opposite edge with Y
                                                                                                            settled (``tests/test_drivers.py``)
L4      the opposite edge lifts P to +0.77 V     moderate  delay the inverter so the clamp is on first,     row ``bsdrv_4_forward_bias``, met on the extracted netlist at
        and forward biases the P pocket                    hold each pocket's forward bias to 0.4 V         0.293 V at ff; ``make driver-sizing`` shows MP4 at 1 um
                                                                                                            reaching 0.48 V
L5      the 3.3 V rating is given at 27 C only   moderate  quote the rating with its condition, use the 27  ``tests/test_row.py`` holds the gate lengths to the rating;
                                                           C value at -40 C and 125 C and give the margin   ``cells/bsdrv_4/datasheet.md`` quotes the rating at 27 C and
                                                                                                            the margin at each corner; the locked peak rows at -40 C and
                                                                                                            125 C
B1      pocket junctions cut k to 0.49 and 0.34  serious   square full-height pockets, the P pocket as the  ``signoff run signoff/boot15.toml`` on the drawn cell: rows
        and are missing from extraction                    kit's isolbox, the N pocket's junction through   ``bsdrv_4_p_boost_ratio`` and ``bsdrv_4_n_boost_ratio`` met on
                                                           ``extracted`` or a 'tool:' row, k of at least    the extracted netlist at 0.559 and 0.583 at ss, with both
                                                           0.5 per side                                     junctions added in ``benches/drivers.sp`` at their drawn
                                                                                                            sizes (``tests/test_pocket_junctions.py``) and the driver
                                                                                                            printed without them as bsdrv_4_bare; the 'tool:' row
                                                                                                            ``tool:pocket_junctions:bsdrv_4``
B2      the boost rule leaves out the precharge  serious   the precharge formula, with C_pre and C_par      rows ``bsdrv_4_p_level_sharing`` and
        of PP and NN                                       from gate charge over the swing                  ``bsdrv_4_n_level_sharing``, with C_pre from the second
                                                                                                            simulation; ``tests/test_charge_sharing.py``
B3      CI cannot close on 2 cores               serious   budgets in core-minutes, characterisation 12,    ``.ci/run`` prints each make target's time; ``bash .ci/run``
                                                           signoff 60, CI 100                               in a clean clone, with both routed blocks, the boot15
                                                                                                            Liberty from both start states, the driver and start-up
                                                                                                            benches over five drivers and five planted faults, took 351
                                                                                                            s on 8 cores at 495dae3 (18.7 core-minutes of user and
                                                                                                            system time) and 648 s on 2 cores at cb83280 (18.8
                                                                                                            core-minutes), in which the boot15 characterisation took 186
                                                                                                            s
B4      the droop window rests on the wrong      moderate  as L2                                            as L2
        physics
B5      a 1.80 V supply passes every peak check  moderate  keep 1.65 V as the stated limit, report the      the locked peak rows, met on the extracted netlist at 2.71 V at
                                                           supply where the worst corner reaches 3.3 V,     most; ``make peak-supply`` finds where each peak reaches 3.3 V
                                                           plant the peak faults just beyond it             (Bootstrapped drivers, "Peak supply"); the faults
                                                                                                            ``nn_peak_supply`` and ``pp_peak_supply`` of ``signoff run
                                                                                                            signoff/boot15.toml``, both caught
C1      full-height N pockets in flipped rows    serious   pocket NWell at least 0.9 um from the VSS edge,  ``signoff run signoff/boot15.toml`` on the drawn cell:
        touch the next row's NWells (NW.b1)                N pocket at least 1.8 um from the VDD edge, row  abutment in both flips and the kit's DRC pass;
                                                           NWell ending on the cell edge                    ``tests/test_pocket_rows.py`` places the built bsdrv_4 in
                                                                                                            flipped rows at every site offset and holds each pocket to
                                                                                                            NW.b1, NBL.c and NBL.d; ``tests/test_row.py``
T1      two taps side by side break NBL.b        serious   NWell tie drawn without nBuLay; the row check    ``signoff run signoff/boot15.toml``, abutment;
                                                           refuses nBuLay in the tap                        ``tests/test_row.py``
T2      NWell, or the nBuLay generated in it,    serious   NWell and nBuLay strips, 1.0 um high, along the  ``signoff run signoff/boot15.toml``, abutment and drc;
        that ends on the VDD edge inside a cell            VDD edge of a cell with pockets, the N pocket    ``tests/test_pocket_rows.py``; ``tests/test_row.py`` holds
        breaks NW.b or NBL.b against a flipped             3.2 um below that edge                           the strips and the inset to NBL.a and NBL.d
        copy at some site offset
T3      PP beside A across the cell cuts the P   serious   PP on a track of its own past the logic, 1.26    ``signoff run signoff/boot15.toml``, row
        side's extracted k at ss to 0.434 on a             um from A                                        ``bsdrv_4_p_boost_ratio``, met at 0.559 at ss
        draft of the cell
T4      the drawn isolbox is 30% larger than     serious   C_P from 21.6 um2 to 25.9 um2, drawn 3.32 um by  ``make driver-sizing`` with the drawn pocket rule, held to
        the sizing's estimate, so k at ss falls            7.8 um                                           the layout by ``tests/test_pocket_junctions.py``; row
        to 0.511 on the schematic                                                                           ``bsdrv_4_p_boost_ratio``
O1      the flow deletes every cell whose        serious   every instance and signal net dont_touch before  ``make block``: ``pokick/block.py check`` finds every source
        function is Y = A                                  floorplan, no port buffers, and each cell's      instance in both routed blocks with its cell, bsdrv_4 among
                                                           count in the source and the routed block         them, which the boot15 block keeps as dont_use;
                                                                                                            ``tests/test_block.py``
O2      the platform's 0.44 um follow-pins       serious   the block's own ``pdn.tcl`` with 0.28 um         ``signoff run signoff/hv33.toml`` and
        break M1.b in every cell                           follow-pins, and its own track and tap scripts   ``signoff run signoff/boot15.toml``, routed: the kit's DRC
                                                                                                            finds nothing; ``tests/test_block.py`` holds the follow-pins
                                                                                                            to the rail width
O3      no ring oscillator can be built from     serious   inv_1 in boot15 closes each driver's ring,       ``signoff run signoff/boot15.toml``: logic, liberty and arcs
        the boot15 cells                                   written as keep and dont_touch instances         pass for inv_1 at tt, ss and ff; the rings themselves,
                                                                                                            ``unbuilt:case:boot15_rings``
O4      the pads' core side is 1.2 V (1.5 V)     moderate  a level-down inverter and a level-up stage, or   ``unbuilt:case:pad_core_levels``
        logic, not 3.3 V                                   an analog pad, settled in the top's review
O5      the flow stops in floorplan without      moderate  skip the tie repair with its reason, name        ``make block`` runs through floorplan without tie cells;
        tie cells                                          buf_4 in both buffer settings                    ``tests/test_block.py`` reads the settings and the reason
R1      a row that ends on inv_1 or buf_4        serious   fill_2 at each row end from the tapcell step     ``signoff run signoff/hv33.toml`` and
        breaks NW.c1                                                                                        ``signoff run signoff/boot15.toml``, routed: the kit's DRC
                                                                                                            finds nothing; ``pokick/block.py check`` finds an end cell
                                                                                                            at both ends of every row
R2      the platform's tracks swap the Metal1    moderate  the block's own ``make_tracks.tcl`` at the       ``tests/test_block.py`` holds each layer's tracks to the
        and Metal2 pitches                                 technology LEF's pitches                         technology LEF's pitch
S1      ngspice can start bsdrv_4 from a false   serious   ``.nodeset`` of P, PP, N and NN at their         the driver bench's post script fails a boosted node that
        operating point, P near -7.6 V, held by            precharge levels in every boot15 deck of the     starts more than 1% of VDD beyond a rail
        junction breakdown                                 project's own, and a start-up bench from a       (``tests/test_bench_start.py``); in ``signoff run
                                                           supply ramp with ``uic``                         signoff/boot15.toml`` P starts within 0.24 V of VSS at every
                                                                                                            corner; signoff's own arcs decks start at the true point, P
                                                                                                            at 0.05 to 0.07 V with A high and 0 V with A low in their
                                                                                                            saved node files, so no 'tool:' row is needed;
                                                                                                            ``benches/start_up.sp``
D2      bsdrv_4's P pocket passes 0.4 V of       serious   a start-up bench with A low and high at each     ``signoff run signoff/boot15.toml``, rows
        forward bias during power-up                       corner, rows on the forward bias during and      ``bsdrv_4_start_*``: nine pass, and the four of the P
                                                           after the ramp and on P with A high, each miss   pocket are out of reach after three attempts each (J3),
                                                           pending with its values                          with P above VSS up to 0.556 V (A low) and 0.500 V (A high)
                                                                                                            at ss and -40 C; ``tests/test_start_up.py``
D4      Liberty measured after an opposite edge  moderate  characterise each bootstrapped arc from the DC   ``pokick/characterise.py`` (``tests/test_start_states.py``);
        is fast for the first edge after a long            state and after an opposite edge, take the       the rise at tt, 1.2 pF is now 2049 ps against signoff's 2051
        hold                                               slower in Liberty, and set the bench's first     ps from the DC state, and every bsdrv_4 delay and slew item
                                                           edge beside Liberty                              of arcs passes; ``make driver-tables`` sets first, settled
                                                                                                            and Liberty edges side by side
Q1      buf_4 is the wrong baseline: a plain     serious   buf_16 on schematic; for each bootstrapped       ``make baselines`` and ``make driver-tables``: at tt the
        buffer of 4 times its output stage                 driver a buffer of equal area and one of equal   buffer of bsdrv_4's area reaches rcload's capacitor in 1.23
        beats bsdrv_4 in a third of its area               input gate in a second simulation, labelled;     ns against 2.44 ns, and the equal-input one in 2.13 ns;
                                                           delays at Y and at rcload's capacitor            ``tests/test_baselines.py`` (sizing, area rule, delay
                                                                                                            against ngspice); the capacitor delay in
                                                                                                            ``tests/test_driver_bench.py`` against ngspice and in
                                                                                                            ``tests/test_drivers.py`` against a hand calculation
D1      bsconv_4 cannot hold its pockets'        serious   keep bsdrv_4's sizes, bind its forward-bias      ``signoff run signoff/boot15.toml``, row
        forward bias to 0.4 V                              rows, record three sizing attempts and enter     ``bsconv_4_forward_bias`` (0.859 V at ff) and its start-up
                                                           the rows as out of reach; add the first edge     forward rows, out of reach with
                                                           from the DC state and a power-up with A high     ``signoff/attempts/bsconv_4_*.md``; rows
                                                           followed by a fall                               ``CELL_start_high_*_forward_edge``; ``make driver-sizing``
D3      the charge-sharing band cannot hold for  moderate  hold bsee_4 to the band with P1 and N1 in        rows ``bsee_4_*_sharing`` (0.96 to 1.05 on the schematic)
        bsconv_4, whose clamps leak during                 C_pre; hold bsconv_4's formulas on a second      and ``bsconv_4_*_sharing`` on the second simulation (0.94 to
        INB's swing                                        simulation without MN4 and MP4, and print its    1.00), bsconv_4's own level ratio 0.51 to 0.75;
                                                           own ratios as the leak's loss                    ``tests/test_charge_sharing.py``
D5      buf_16 alone is neither an equal-area    moderate  print every cell and baseline with its area,     ``make driver-tables``, the comparison table of
        nor an equal-input baseline                        drawn or estimated with its rule, and its gate   ``doc/drivers.rst``; ``tests/test_baselines.py`` and
                                                           area on A                                        ``tests/test_driver_tables.py``
J1      Liberty leaves out the pockets'          serious   bsdrv_4's own netlist adds CJP (P to VDD) and    ``signoff run signoff/boot15.toml``: lvs, pex, logic and the
        junctions, so timing finds bsdrv_4 30              CJN (N to VSS), each the kit model's charge      delay items of arcs pass on the own netlist, the fall slew
        to 47% fast on the rise                            over the node's swing at tt over the swing;      items at ss and ff stand in ``signoff/pending`` with 'tool:'
                                                           boot15 signs off and characterises it through    rows and ``tests/test_settled_slew.py``;
                                                           extracted                                        ``tests/test_own_netlist.py`` holds the own netlist within
                                                                                                            1.2% on delay and 0.01 on k of Magic's netlist with the
                                                                                                            kit's elements at tt and ss
J2      the C_N fault's boost half runs on a     moderate  label INB, P, PP, N and NN on their Metal1 so    ``layout/extract.tcl`` names every inner net of the faulty
        stand-in that names nets by position               that a failing extraction keeps their names      layout; the fault bench lost its net renaming;
                                                                                                            ``tests/test_lef.py`` keeps the labels out of the LEF pins
J3      six start-up rows miss 0.4 V, worst      moderate  three recorded design attempts for each group    C_N at 10.4 um meets both rows of the N pocket (0.393 V at
        0.557 V at ss and -40 C                            of rows, each keeping every other row, and       tt and -40 C); the four rows of the P pocket are
                                                           out_of_reach where none meets a row              out_of_reach with the records in ``signoff/attempts/`` and
                                                                                                            stand in ``signoff/pending``; the table of attempts in
                                                                                                            ``doc/drivers.rst``
K1      with extracted set, no faulty netlist    serious   the own netlist step runs signoff extract with   ``signoff run signoff/boot15.toml``, faults: all five
        reaches the benches                                -D own=; faults that patch a matching layout     entries caught, cn_contact_cut_boost by ``make fault-bench``
                                                           rebuild the own netlist; the C_N boost half is   and mn4_gate_on_inb on its rebuilt own netlist;
                                                           a command fault on Magic's extraction with both  ``tests/test_fault_bench.py``
                                                           capacitors
K2      the junctions counted twice once the     serious   the driver bench adds no element; the start-up   ``tests/test_bench_start.py`` finds no junction element in
        netlist carries CJP and CJN                        bench swaps CJP and CJN for the kit's isolbox    the driver bench; ``tests/test_start_up.py`` holds the swap;
                                                           and ddnwpsub at the drawn sizes in a copy of     ``tests/test_own_netlist.py`` also holds the droop with the
                                                           the netlist                                      kit's elements, which carry the reverse leakage that the
                                                                                                            capacitors lack, to the row's 5 mV/us
K4      a hand check of the junction capacitors  moderate  the hand check follows every capacitive element  ``tests/test_own_netlist.py``: CJP 43.6 fF and CJN 17.1 fF
        from the drawn sizes alone is wrong by             of each model with its own grading and geometry  each within 10% of the hand calculation, and the drawn-area
        a third                                                                                             estimate and the one without ddnwpsub's corner element both
                                                                                                            fall outside
M1      22 one-token changes that alter a        moderate  a case for each change that fails on it,         the cases listed under "Survivors of the random draws" below;
        decision or a printed figure survive               with the change put into the module and then     each failed on its change and passed on the code, and none
        every test                                         reverted                                         was a listed miss
M2      ``place_in_rows`` accepts an instance    moderate  check each instance's end with its LEF           ``tests/test_block.py``: fill_2 and buf_4 ending on the row's
        whose width runs past its row's end                macro's width                                    end pass and one site past fail; ``make block`` places both
                                                                                                            blocks
M3      bench modules take the netlist reader,   minor     one ``pokick/spice.py`` with its own error       ``tests/test_spice.py``; ``make all`` after the move left every
        numbers and ngspice runner from each               class, imported by the characteriser and every   committed view and table unchanged
        other                                              bench's post script
M4      one pending row stands for the whole     minor     one ``unbuilt:top:`` row for each part of the    ``signoff/pending``
        die                                                die
======  =======================================  ========  ===============================================  ============================================================

Survivors of the random draws
-----------------------------

Each draw made 90 one-token changes in ``pokick/`` and ran each against the test
files that reach the changed module. Seed 1223 drew on ``start_up.py``,
``fault_bench.py``, ``peak_supply.py``, ``cycle_energy.py``, ``config.py`` and
``hvrow.py``, and 62 changes were caught. Seed 1224 drew on ``block.py``,
``characterise.py``, ``liberty.py``, ``verilog.py``, ``devices.py``,
``rcload.py`` and ``driver_table.py``, and 68 were caught. The table gives each
survivor that alters a decision or a printed figure, with its line at 6a50fad
and the case in ``tests/`` that now fails on it. Each change was put into the
current module, its case was run and failed, and the module was restored.
Every case passed on the code, so none is a listed miss. The other survivors
change only a message, an argparse default or a column's width.

Two cases differ from the change's plain reading. A wrdata line that writes one
vector has three words, so only a bare ``wrdata`` line tells ``>`` from ``>=``.
``fault_bench.py``'s flags have changed since 6a50fad, and the case leaves out
each of the nine flags that it requires now.

The letter's figures in ``driver_table.py`` are typed from the letter, and no
test reads them. The table's source names the row of the letter's Fig. 3(e)
that each one copies.

==================  ==================================  ===============================================================================================
File and line       Change that survived                Case
==================  ==================================  ===============================================================================================
start_up.py 389     forward current scaled by 1e-12     test_start_up.py, test_printed_forward_current
start_up.py 116     ``<`` to ``<=`` on the ramp's peak  test_start_up.py, test_ramp_that_peaks_at_the_limit
start_up.py 139     ``>`` to ``>=`` on a moving level   test_start_up.py, test_level_that_moves_by_the_limit
start_up.py 237     ``or`` to ``and``, four terminals   test_start_up.py, test_junction_skips_other_elements
start_up.py 264     element match with ``or``           test_start_up.py, test_well_element_among_others
start_up.py 264     ``>=`` to ``>`` on the word count   test_start_up.py, test_well_element_of_one_node
start_up.py 346     ``>`` to ``>=`` on wrdata's words   test_start_up.py, test_deck_whose_wrdata_names_no_file
peak_supply.py 75   ``or`` to ``and``, temperatures     test_peak_supply.py, test_row_without_readable_temperatures_fails
peak_supply.py 249  ``high + 1`` to ``high - 1``        test_peak_supply.py, test_fine_sweep_holds_the_top_of_the_window
peak_supply.py 351  ``==`` to ``!=``, corner lookup     test_peak_supply.py, test_corner_document_of_two_included_files
peak_supply.py 199  ``exist_ok`` to ``False``           test_peak_supply.py, test_second_sweep_into_the_same_folder
cycle_energy.py 42  ``<=`` to ``<`` on the energy       test_cycle_energy.py, test_energy_equal_to_the_baseline_fails
fault_bench.py 348  required flags made optional        test_fault_bench.py, test_each_flag_is_required
driver_table.py 26  ``FREQUENCY_MHZ`` 10 to 11.01       test_driver_tables.py, test_kit_power_is_its_liberty_energy_and_the_load_at_the_bench_frequency
driver_table.py 23  ``LOAD_PF`` 1.0 to 1.11             test_driver_tables.py, test_liberty_rise_at_the_bench_edge_and_load
rcload.py 15        slow Metal2 sheet 0.103 to 0.123    test_rcload.py, test_slow_corner_resistance_by_hand
rcload.py 126       ``<`` to ``<=`` in the turn count   test_rcload.py, test_serpentine_with_a_collinear_vertex
rcload.py 138       ``area <= 0`` to ``area < 0``       test_rcload.py, test_wire_of_zero_area
block.py 161        ``offset <= width`` to ``<``        test_block.py, test_tie_on_the_side_of_its_cell
devices.py 133      the accepted multiplier ``1.0``     test_devices.py, test_multiplier
verilog.py 74       ``exist_ok`` to ``False``           test_liberty.py, test_verilog_written_twice_into_one_folder
block.py 455        required flags made optional        test_block.py, test_each_required_flag_left_out_fails
==================  ==================================  ===============================================================================================
