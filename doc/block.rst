The routed blocks
=================

Design
------

Each configuration has a routed block that shows its row cells placing and
routing in a real block. The hv33 block holds inv_1 and buf_4, and the boot15
block adds bsdrv_4 to them. Both are chains of cells in lanes. Each lane starts
at an input pin ``a[i]`` and runs through a trunk of 16 stages. Three trunk
stages drive a fanout of 2, 3 and 4, and each extra load starts a branch of 4
stages. Every trunk and branch ends at an output pin, so no cell output is left
open and every net has one driver. The lanes rotate the fanout stages and the
cell pattern, so that inv_1 and buf_4 drive every fanout from 1 to 4 in both
blocks.

===============  ==============  ======================================
Item             hv33 block      boot15 block
===============  ==============  ======================================
Supply           3.3 V           1.5 V
Lanes            8               5
Drivers          none            bsdrv_4 at trunk stages 7 and 12 of
                                 every lane
Instances        320             200
Inputs           ``a[7:0]``      ``a[4:0]``
Outputs          ``y[55:0]``     ``y[34:0]``
===============  ==============  ======================================

In the boot15 block, bsdrv_4 takes the trunk's place at two stages, so it drives
a fanout of 1 in some lanes and starts the branches of a fanout of 3 or 4 in
others. The inputs are driven by a buf_4 in the constraints, each output is
loaded with 20 fF, and VDD and VSS come in through a power ring on TopMetal1 and
TopMetal2.

``pokick/block_netlist.py`` writes both structural netlists,
``block/hv33/hv33_block.v`` and ``block/boot15/boot15_block.v``. Each file is
committed and names its generator in its first line.

Constraints
-----------

Each block's ``constraint.sdc`` times every lane against a virtual clock, with
2 ns input and output delays, so OpenSTA times every chain from its input pin
to each of its output pins. The clock is 10 ns in hv33 and 20 ns in boot15,
whose thick-oxide cells run at 1.5 V. The flow reads the typical Liberty of its
configuration. ``block/common/timing.tcl`` times the routed block again at each
corner of the configuration, tt and ss for hv33 and tt, ss and ff for boot15,
on the parasitics that the flow extracted with its typical rules, and prints
the worst path with its slew and load checks. Each Liberty output pin carries
``max_capacitance`` and each input ``max_transition`` at the top of its table,
so those checks hold the block to the range that was characterised.

Taps and drivers in the boot15 block
------------------------------------

The tapcell step places ``tap`` at a distance of 19 um in a checkerboard, so
that the ties of each well stand at most 38 um apart along a row (LU.a, LU.b).
bsdrv_4 is 43.2 um wide and fits in no gap between two taps. It holds ties of
its own, which ``block/common/ties.toml`` lists from the cell's left side as
drawn.

==========  ====================================  ===========
Well        Tie in bsdrv_4                        Centre
==========  ====================================  ===========
NWell       beside MP1                            6.37 um
NWell       in the NWell band at the right side   41.73 um
Substrate   between the row NWell and the N       8.07 um
            pocket
==========  ====================================  ===========

The pockets' own ties sit on P and N and count for neither well. The cell has
no substrate tie in its right 32 um, so a cell placed right of it would be far
from any substrate tie.

``block/boot15/tapcell.tcl`` therefore runs the shared tapcell step and then
places each driver itself. It takes the drivers in name order and steps through
the rows evenly, one driver to a row, cycling through the middle, the left
sixth and the right sixth of the row, so that the drivers spread over the
block. In each chosen row it finds the tap whose right side lies nearest the
wanted place, removes the taps that the driver and a new tap would cover, and
places the driver FIXED in the row's orientation right after that tap, with a
new tap right after the driver. Every driver thus stands between two taps, and
the placer moves the other cells around it. The table of drivers under Results
gives each driver's place and the largest gap of each well that ends at one of
its ties.

Running the flow
----------------

``make block`` routes both blocks, and ``make block-hv33`` or ``make
block-boot15`` routes one. Each block runs as follows.

1. It copies the flow's ``ihp-sg13g2`` platform from ``$FLOW_HOME`` into
   ``build/block/platform/BLOCK/``, a copy for each block, so that the two
   blocks can run side by side. Nothing under ``$FLOW_HOME`` is edited.
2. It runs OpenROAD-flow-scripts with ``block/BLOCK/config.mk`` from synthesis
   to the final GDS in ``build/block/BLOCK/``, one step at a time, and prints
   the time of each step. The flow's own make runs with one job, because its
   targets race under a job server. OpenROAD takes an equal share of
   ``JOBS`` for each block, because its placer runs several times slower
   when the threads of two blocks outnumber the cores.
3. ``pokick/block.py check`` compares the routed DEF with the source netlist.
   It prints each cell's count in both and fails when a source instance is
   missing, has changed its cell, or when a count differs. It takes each
   cell's width from its LEF view in ``lef/`` and fails when an instance does
   not lie in a row from its origin to its end. It counts the ties
   of each well in every row from ``block/common/ties.toml``, reading a cell
   turned FN or S from its other side, and prints the largest gap of each well
   beside each logic cell that holds ties. It fails when two ties of a well in
   a row stand more than 38 um apart, when a row has no tie of a well, when a
   cell's orientation does not fit its row, when a row does not start and end
   on an end cell, or when detailed routing left a violation.
4. ``block/common/timing.tcl`` runs in ``sta`` at each corner of the block's
   configuration. ``pokick/block.py timing`` prints its figures and fails on a
   negative setup, hold, slew or load slack.

``make`` builds each block before the signoff run of its configuration, whose
routed check runs the kit's DRC and LVS on the block's GDS. ``make
block-tables`` writes the tables below from the last runs.

Settings that differ from the platform
--------------------------------------

The flow reads the project's LEF, Liberty and GDS instead of the kit's cells.
It takes the committed ``lef/`` and ``lib/`` views and the GDS from
``build/gds/``, so run ``make lef lib`` after you change a cell. Until you do,
signoff's rebuilt check fails. The block brings its own scripts where the
platform's assume the kit's 3.78 um row. The settings that both blocks share
are in ``block/common/config.mk``, and each block's ``config.mk`` names its
cells, its Liberty, its tap script and its dont_use cells before it includes
them. Each setting is tied to the rule or to the finding of
``doc/design_review.rst`` that sets it.

===================================  ==========================================  ==========================
Setting                              Value in the blocks                         Set by
===================================  ==========================================  ==========================
``PLACE_SITE``                       ``HvSite``                                  the row
``SC_LEF``, ``ADDITIONAL_LEFS``      ``lef/hv_site.lef`` and the cells' LEF      the row
``LIB_FILES``, ``GDS_FILES``         ``lib/hv33_tt.lib`` or                      the project's views
                                     ``lib/boot15_tt.lib``, ``build/gds/``
``PDN_TCL``                          follow-pins 0.28 um wide on Metal1          O2, M1.b
``MAKE_TRACKS``                      each layer at its technology LEF pitch      R2
``TAPCELL_TCL``                      tap at a distance of 19 um, fill_2 at       R1, LU.a, LU.b, NW.c1
                                     each row end, and in boot15 each driver
                                     fixed between two taps
``PRE_FLOORPLAN_TCL``                supplies connected, then every instance     O1
                                     and signal net dont_touch
``DONT_BUFFER_PORTS``,               1 and 0, so that no buffer is added at      O1
``SYNTH_INSBUF``                     the ports
``MIN_BUF_CELL_AND_PORTS``           ``buf_4 A Y``                               O5
``ABC_DRIVER_CELL``                  ``buf_4``                                   O5
``SKIP_REPAIR_TIE_FANOUT``           1, the library has no tiehi or tielo yet    O5
``FILL_CELLS``                       fill_8, fill_4, fill_2, fill_1              the row
``DONT_USE_CELLS``                   none in hv33, bsdrv_4 in boot15             O1
``SKIP_ANTENNA_REPAIR``              1, the library has no antenna diode         no cell to insert
``CORE_UTILIZATION``,                40% and 0.60                                room to route
``PLACE_DENSITY``
``OR_SEED``                          1                                           a fixed seed
===================================  ==========================================  ==========================

OpenROAD's ``global_connect`` skips dont_touch instances. The hook therefore
connects VDD and VSS before it marks the instances, and marks the signal nets
before the supply nets exist, because the grid must still give VDD and VSS
their pins. bsdrv_4 is dont_use in boot15, so that the flow's own buffering
never inserts a driver or swaps one in for buf_4.

Results
-------

The worst arrival includes the 2 ns input delay. The utilisation counts the
logic cells and the taps, and leaves out fill and end cells. The tie counts
include the ties inside bsdrv_4. ``tests/test_block.py`` recomputes three kinds
of figure from the same runs. It looks up each stage of the worst path in the
Liberty tables, adds the Liberty areas of the placed logic cells and taps, and
adds up the routed segments of the DEF. The sums must agree with the tables
within 2%, 0.1% and 1%. It also holds ``block/common/ties.toml`` to the ties
that it finds in the built GDS of every row cell.

hv33 block
~~~~~~~~~~

.. include:: block_hv33_figures.rst

boot15 block
~~~~~~~~~~~~

.. include:: block_boot15_figures.rst

Using the library in your own design
------------------------------------

Copy the flow's ``ihp-sg13g2`` platform to a folder of your own, and point
your design's ``config.mk`` at it with ``PLATFORM_DIR``. Then set the variables
of the table above, taking ``block/common/config.mk`` and a block's
``config.mk`` as the example. The platform's ``config.mk`` is read after yours
and assigns several of these variables without ``?=``, so give each one with
``override export``.

Take ``pdn.tcl``, ``make_tracks.tcl``, ``tapcell.tcl`` and ``dont_touch.tcl``
from ``block/common/`` as well. Keep ``dont_touch.tcl`` whenever your netlist
instantiates buf_4 or another cell with Y = A, because OpenROAD's
``remove_buffers`` deletes such cells and later repair steps may insert or swap
them. A synthesised design that should be buffered freely can leave that hook
out. If your design holds bsdrv_4, take ``block/boot15/tapcell.tcl`` instead of
the shared tap script and keep bsdrv_4 in ``DONT_USE_CELLS``. Run
``pokick/block.py check`` with ``--ties block/common/ties.toml`` and ``--lef``
with the cells' LEF views on your routed DEF to print each cell's count and to
check the placement in the rows, the row ends and the tie gaps of each well.

Limits
------

The flow and ``timing.tcl`` use the parasitics that the platform's typical
OpenRCX rules give, at every corner. The library has no antenna diode, so
antenna repair is skipped, and neither the flow nor signoff checks antennas on
the block. The tie repair is skipped until tiehi and tielo exist.

The block check holds the gaps between ties along a row. It does not hold the
distance from a row's end to its first tie, which the checkerboard leaves to
the ties of the neighbouring rows. The kit's DRC in signoff's routed check
judges LU.a and LU.b over the whole block.
