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
