Design review findings
======================

The architecture had one design review before any design work. It looked for
failures at limits and mode changes and for budgets that do not close, but not
yet at ordinary operation. A second reading of the architecture added the case
marked C1. Each finding below names
the test or run that covers it, or the row of ``signoff/pending`` that stands
for it until the part it concerns is built.

======  =======================================  ========  ===============================================  ============================================
Id      Failing case                             Severity  Fix                                              Covered by
======  =======================================  ========  ===============================================  ============================================
L1      VDD k predicts twice the boost that      serious   compare the step of P and N with                 ``unbuilt:bench:charge_sharing``,
        the MOS boost capacitor gives                      VDD C_b / (C_b + C_par), C_b from charge over    ``unbuilt:row:charge_sharing_ratio``
                                                           the swing, and the level with the precharge
                                                           formula, within 0.8 to 1.25
L2      a 20 ns droop window cannot tell MN4's   serious   a 2 us hold measured from 200 ns after the       ``unbuilt:row:bsdrv_4_droop``,
        gate on INB from Fig. 2                            edge, at most 5 mV/us for bsdrv_4 and at least   ``unbuilt:row:bsconv_4_droop``,
                                                           10 mV/us for bsconv_4                            ``unbuilt:fault:mn4_gate_on_inb``
L3      the first edge from the DC point is      moderate  characterise each arc after an opposite edge,    ``pokick/characterise.py`` lets the input
        8.3% faster than a settled one                     state signoff's start state, compare the         fall once before the measured edges;
                                                           bench's settled delay with Liberty               ``unbuilt:bench:drivers``,
                                                                                                            ``unbuilt:view:liberty``
L4      the opposite edge lifts P to +0.77 V     moderate  delay the inverter so the clamp is on first,     ``unbuilt:row:pocket_forward_bias``
        and forward biases the P pocket                    hold each pocket's forward bias to 0.4 V
L5      the 3.3 V rating is given at 27 C only   moderate  quote the rating with its condition, use the     ``tests/test_row.py`` holds the gate lengths
                                                           27 C value at -40 C and 125 C and give the       to the rating; ``unbuilt:row:*_peak`` and
                                                           margin                                           ``unbuilt:view:datasheet``
B1      pocket junctions cut k to 0.49 and       serious   square full-height pockets, the P pocket as the  ``unbuilt:row:boost_ratio``,
        0.34 and are missing from extraction               kit's isolbox, the N pocket's junction through   ``unbuilt:row:n_pocket_junction``
                                                           ``extracted`` or a 'tool:' row, k of at least
                                                           0.5 per side
B2      the boost rule leaves out the precharge  serious   the precharge formula, with C_pre and C_par      ``unbuilt:bench:charge_sharing``
        of PP and NN                                       from gate charge over the swing
B3      CI cannot close on 2 cores               serious   budgets in core-minutes, characterisation 12,    ``.ci/run`` prints each make target's time;
                                                           signoff 60, CI 100                               ``bash .ci/run`` in a clean clone took 16 s,
                                                                                                            0.8 core-minutes, on 8 cores
B4      the droop window rests on the wrong      moderate  as L2                                            as L2
        physics
B5      a 1.80 V supply passes every peak check  moderate  keep 1.65 V as the stated limit, report the      ``unbuilt:fault:nn_peak_supply``,
                                                           supply where the worst corner reaches 3.3 V,     ``unbuilt:fault:pp_peak_supply``
                                                           plant the peak faults just beyond it
C1      full-height N pockets in flipped rows    serious   pocket NWell at least 0.9 um from the VSS edge,  ``tests/test_pocket_rows.py``: full-height
        touch the next row's NWells (NW.b1)                N pocket at least 1.8 um from the VDD edge,      pockets touch (0 um), inset ones keep
                                                           row NWell ending on the cell edge                1.8 um; ``tests/test_row.py``;
                                                                                                            ``unbuilt:case:n_pocket_rows``
O       ordinary operation has had no review     unrated   the next design review covers it                 not covered yet
======  =======================================  ========  ===============================================  ============================================
