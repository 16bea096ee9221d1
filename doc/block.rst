The routed hv33 block
=====================

Design
------

The hv33 block shows that the row cells place and route in a real block. It
holds chains of inv_1 and buf_4 in eight lanes. Each lane starts at an input
pin ``a[i]`` and runs through a trunk of 16 stages. Three trunk stages drive a
fanout of 2, 3 and 4, and each extra load starts a branch of 4 stages. Every
trunk and branch ends at an output pin, so no cell output is left open and
every net has one driver. The block has 320 instances, 8 inputs and 56
outputs, and the pins lie on all four die edges. The lanes rotate the fanout
stages and the cell pattern, so that both cells drive every fanout from 1 to 4.

``pokick/block_netlist.py`` writes the structural netlist
``block/hv33/hv33_block.v``. The file is committed and names its generator in
its first line.

=================  ==========================================================
Port               Use
=================  ==========================================================
``a[7:0]``         lane inputs, driven by a buf_4 in the constraints
``y[55:0]``        trunk and branch outputs, loaded with 20 fF each
VDD, VSS           the power ring on TopMetal1 and TopMetal2
=================  ==========================================================

Constraints
-----------

``block/hv33/constraint.sdc`` times every lane against a virtual clock of
10 ns, with 2 ns input and output delays. OpenSTA therefore times every chain
from its input pin to each of its output pins. The flow reads the typical
Liberty. ``block/hv33/timing.tcl`` times the routed block again with
``lib/hv33_tt.lib`` and with ``lib/hv33_ss.lib`` on the parasitics that the
flow extracted with its typical rules, and prints the worst path with its slew
and load checks. Each Liberty output pin carries ``max_capacitance`` and each
input ``max_transition`` at the top of its table, so those checks hold the
block to the range that was characterised.

Running the flow
----------------

``make block`` does the whole run.

1. It copies the flow's ``ihp-sg13g2`` platform from ``$FLOW_HOME`` into
   ``build/block/platform/``. Nothing under ``$FLOW_HOME`` is edited.
2. It runs OpenROAD-flow-scripts with ``block/hv33/config.mk`` from synthesis
   to the final GDS in ``build/block/hv33/``, one step at a time, and prints
   the time of each step.
3. ``pokick/block.py check`` compares the routed DEF with the source netlist.
   It prints each cell's count in both and fails when a source instance is
   missing, has changed its cell, or when a count differs. It also fails when a
   row does not start and end on an end cell, when two taps in a row stand more
   than 38 um apart, or when detailed routing left a violation.
4. ``block/hv33/timing.tcl`` runs in ``sta`` at tt and ss. ``pokick/block.py
   timing`` prints its figures and fails on a negative setup, hold, slew or
   load slack.

``make`` builds the block before ``signoff run signoff/hv33.toml``, whose
routed check runs the kit's DRC and LVS on the block's GDS. ``make
block-tables`` writes the tables below from the last run.

Settings that differ from the platform
--------------------------------------

The flow reads the project's LEF, Liberty and GDS instead of the kit's cells.
It takes the committed ``lef/`` and ``lib/`` views and the GDS from
``build/gds/``, so run ``make lef lib`` after you change a cell. Until you do,
signoff's rebuilt check fails.
The block brings its own scripts where the platform's assume the kit's 3.78 um
row. Each setting is tied to the rule or to the finding of
``doc/design_review.rst`` that sets it.

===================================  ==========================================  ==========================
Setting                              Value in the block                          Set by
===================================  ==========================================  ==========================
``PLACE_SITE``                       ``HvSite``                                  the row
``SC_LEF``, ``ADDITIONAL_LEFS``      ``lef/hv_site.lef`` and the cells' LEF      the row
``LIB_FILES``, ``GDS_FILES``         ``lib/hv33_tt.lib``, ``build/gds/``         the project's views
``PDN_TCL``                          follow-pins 0.28 um wide on Metal1          O2, M1.b
``MAKE_TRACKS``                      each layer at its technology LEF pitch      R2
``TAPCELL_TCL``                      tap at a distance of 19 um, fill_2 at       R1, LU.a, LU.b, NW.c1
                                     each row end
``PRE_FLOORPLAN_TCL``                supplies connected, then every instance     O1
                                     and signal net dont_touch
``DONT_BUFFER_PORTS``,               1 and 0, so that no buffer is added at      O1
``SYNTH_INSBUF``                     the ports
``MIN_BUF_CELL_AND_PORTS``           ``buf_4 A Y``                               O5
``ABC_DRIVER_CELL``                  ``buf_4``                                   O5
``SKIP_REPAIR_TIE_FANOUT``           1, the library has no tiehi or tielo yet    O5
``FILL_CELLS``                       fill_8, fill_4, fill_2, fill_1              the row
``DONT_USE_CELLS``                   none                                        the row
``SKIP_ANTENNA_REPAIR``              1, the library has no antenna diode         no cell to insert
``CORE_UTILIZATION``,                40% and 0.60                                room to route
``PLACE_DENSITY``
``OR_SEED``                          1                                           a fixed seed
===================================  ==========================================  ==========================

OpenROAD's ``global_connect`` skips dont_touch instances. The hook therefore
connects VDD and VSS before it marks the instances, and marks the signal nets
before the supply nets exist, because the grid must still give VDD and VSS
their pins.

Results
-------

.. include:: block_figures.rst

The worst arrival includes the 2 ns input delay. The utilisation counts the
logic cells and the taps, and leaves out fill and end cells.
``tests/test_block.py`` recomputes three kinds of figure from the same run.
It looks up each stage of the worst path in the Liberty tables, adds the
Liberty areas of the placed logic cells and taps, and adds up the routed
segments of the DEF. The sums must agree with the tables within 2%, 0.1% and
1%.

Using the library in your own design
------------------------------------

Copy the flow's ``ihp-sg13g2`` platform to a folder of your own, and point
your design's ``config.mk`` at it with ``PLATFORM_DIR``. Then set the variables
of the table above, taking ``block/hv33/config.mk`` as the example. The
platform's ``config.mk`` is read after yours and assigns several of these
variables without ``?=``, so give each one with ``override export``.

Take ``pdn.tcl``, ``make_tracks.tcl``, ``tapcell.tcl`` and ``dont_touch.tcl``
from ``block/hv33/`` as well. Keep ``dont_touch.tcl`` whenever your netlist
instantiates buf_4 or another cell with Y = A, because OpenROAD's
``remove_buffers`` deletes such cells and later repair steps may insert or
swap them. A
synthesised design that should be buffered freely can leave that hook out.
Run ``pokick/block.py check`` on your routed DEF to print each cell's count
and to check the row ends and tap gaps.

Limits
------

The flow and ``timing.tcl`` use the parasitics that the platform's typical
OpenRCX rules give, at ss too. The library has no antenna diode, so antenna
repair is skipped, and neither the flow nor signoff checks antennas on the
block. The tie repair is skipped until tiehi and tielo exist.
