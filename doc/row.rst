The thick-oxide row
===================

Design
------

Every Pokick cell sits on one row template, drawn by ``layout/row.rb``. The
row has its own site, ``HvSite``, 0.48 um wide and 7.56 um high. The height is
18 Metal1 tracks of 0.42 um, or exactly two rows of the kit's ``CoreSite``, so
that an HV row can take the place of a pair of kit rows without moving the
track grid. Cells have no ties of their own. The ``tap`` cell ties the NWell to
VDD and the substrate to VSS, and rows are flipped in turn so that neighbouring
rows share a rail.

Each number below is set by the rule named beside it, from the SG13G2 Layout
Rules unless the SG13G2 Process Specification is named. Heights are measured
from the VSS edge of the cell, at y = 0.

Rows and rails
--------------

============================  ==========================  =====================================================
Item                          Value                       Set by
============================  ==========================  =====================================================
Site                          ``HvSite``, 0.48 x 7.56 um  18 tracks of the Metal1 pitch, 2 kit rows of 3.78 um
Symmetry                      Y                           cells flip on alternate rows and share rails
Rails                         Metal1, 0.28 um wide        M1.b: a 0.16 um wire on track 1 or 17 keeps 0.20 um
                                                          to the rail; under 0.30 um, so M1.e does not apply
VSS rail                      y = -0.14 to 0.14           centred on the lower cell edge, full cell width
VDD rail                      y = 7.42 to 7.70            centred on the upper cell edge, full cell width
Metal1 pin tracks             y = 0.42 k, k = 1 to 17     the Metal1 pitch of the kit's technology LEF
ThickGateOx                   the whole cell outline      TGO.e and TGO.f: abutted cells form one region
============================  ==========================  =====================================================

Wells and device bands
----------------------

============================  ==========================  =====================================================
Item                          Value                       Set by
============================  ==========================  =====================================================
NMOS Activ, lowest edge       y = 0.34                    TGO.c: a gate 0.34 um inside the ThickGateOx edge
NMOS Activ, highest edge      y = 2.02                    NW.d1: 0.62 um below the NWell
NWell band                    y = 2.64 to 7.56            one band in every cell, ending on the cell edge
pSD band                      y = 2.64 to 7.56            pSD.i1 and pSD.j1, 0.40 um, fit inside the 0.62 um
PMOS Activ, lowest edge       y = 3.26                    NW.c1: 0.62 um inside the NWell
PMOS Activ, highest edge      y = 6.94                    NW.c1: 0.62 um below the NWell's upper edge
Activ to a side edge          at least 0.11 um            Act.b: 0.21 um across a junction of two cells
Largest finger                NMOS 1.68 um, PMOS 3.68 um  the two bands above
Gate length                   NMOS 0.60 um, PMOS 0.50 um  the 3.3 V rating, SG13G2 Process Specification,
                                                          Sections 2.4 and 2.5
============================  ==========================  =====================================================

The NWell stops on the cell edge, so a flipped row above meets it edge to
edge. A cell with well pockets of its own, such as bsdrv_4, needs more care,
because its NWell band can't run along the whole VDD edge. Any NWell that ends
on the VDD edge inside the cell leaves a gap or notch against a flipped copy of
the cell at some site offset. The same holds for the nBuLay that the kit
generates 1.0 um inside NWell. Such a gap breaks NW.b, 0.62 um, or NBL.b,
1.5 um, the spaces between shapes of the same net.

A cell with pockets therefore draws two strips along its whole VDD edge, one of
NWell and one of nBuLay, each 1.0 um high. The NWell strip is as high as the
inset of the generated nBuLay, so the generated nBuLay of the flipped row's band
reaches the VDD edge and meets the drawn nBuLay strip there. nBuLay then runs
unbroken along the edge, and the drawn strip is as wide as NBL.a asks. Where
the cell's own band stops short of a side, you bring it back at that side at
least 2.0 um wide. Its generated nBuLay then meets the strip over the 1.0 um of
NBL.a.

The strips leave one hazard open. Where two cells with pockets face each other
across the VDD edge in flipped rows and their strips overlap by less than
0.62 um, the joined NWell and nBuLay form a neck that breaks nmosi.d, the
least width of NWell over nBuLay. signoff's abutment check finds it for two
bsdrv_4, and it stands in ``signoff/pending`` until the row's VDD edge changes.

You keep each pocket's NWell at least 0.9 um from the VSS edge. Two pockets that
face each other across a VSS rail then stay 1.8 um apart, as NW.b1 asks of
NWell on different nets. You keep an N pocket at least 3.2 um from the VDD
edge. That leaves 2.2 um to the nBuLay strip, as NBL.d asks of nBuLay and an
NWell on another net, and more than the 1.8 um of NW.b1 to the NWell strip. A P
pocket is the kit's ``isolbox``, an isolated p-well in an NWell ring at VDD.
The ring is on the strips' net, so its upper side may lie on the VDD edge
inside them.

Tap
---

============================  ==========================  =====================================================
Item                          Value                       Set by
============================  ==========================  =====================================================
Tap width                     1.92 um (4 sites)           the NWell tie below and NW.e1 on both sides
Substrate tie                 Activ 1.0 x 1.0 um at       TGO.a; NW.f1, 0.62 um from the NWell
                              (0.46, 0.34)
NWell tie                     Activ 0.52 x 1.5 um at      NW.e1: 0.62 um inside the NWell, 0.70 um from
                              (0.70, 4.84), no nBuLay     each side of the tap
pSD around the NWell tie      opened 0.03 um around it    pSD.d1
Largest tap spacing           38 um                       LU.a and LU.b, 20 um, allow 40.52 um between the
                                                          NWell ties' centres; at 38 um the farthest Activ is
                                                          18.74 um from an NWell tie
============================  ==========================  =====================================================

The NWell tie is the kit's ``ntap1`` PCell without its nBuLay, which an NWell
tie does not need. The PCell's nBuLay is 1.00 um wide and would sit 0.46 um
from each side of the tap, so two taps placed side by side would leave their
nBuLay 0.92 um apart and break NBL.b, which asks for 1.5 um. A block's tapcell
step can place taps that way, so the tap carries no nBuLay at all.

Checks
------

``python3 -m pokick.row build/gds/CELL.gds ...``, given the row cells,
holds the template's numbers to these rules and each built cell to the
template: its outline on the site, both rails, and the NWell, pSD and
ThickGateOx bands along both cell sides. It also refuses any nBuLay in the
tap. rcload is no row cell, so you leave it out. ``tests/test_row.py`` moves
each number just past its limit and expects the named rule to fail, and draws
nBuLay into a tap, which must fail too. Two cases there are listed misses,
marked as expected failures. pSD.i1 at the top of the row can't break alone,
because it measures the same span as NW.c1 at the top, whose 0.62 um limit
breaks first. NW.b1 to the NWell strip can't break alone either, because it
measures the same span as NBL.d, which breaks first.

``tests/test_pocket_rows.py`` reads the built
bsdrv_4, finds its pockets in the drawn NWell and nBuLay, and checks their
insets and both strips. It then places a flipped copy of the cell below and
above at every site offset, plain and mirrored, and once with full NWell bands
in their place. It holds each pocket to NW.b1, NBL.c and NBL.d against the
NWell and nBuLay of other nets, and a pocket moved just past a limit must fail.

The row deck, ``decks/hvrow.drc``, reads the drawn layers of one row cell and
counts what breaks each of its three rules. ``python3 -m pokick.hvrow
signoff/hv33.toml`` runs it on every row cell of a configuration, rcload and
other cells with ``row = false`` left out, and prints each count summed over
the cells as ``hvrow_RULE``. The ``hvrow`` bench of the configuration holds
each count to 0.

============  ==============================================================
Rule          What it holds
============  ==============================================================
thickgateox   every gate, GatPoly over Activ, wholly under ThickGateOx
thin_oxide    every Activ piece wholly under ThickGateOx, so no thin-oxide
              device or tie
pocket        every boost capacitor wholly inside its pocket
============  ==============================================================

A boost capacitor is a gate with no width under 1.0 um, and the deck counts
each Activ piece that holds one as one capacitor. An NMOS capacitor, whose gate
has no pSD over it, must lie in an isolated p-well, which is a hole in the
NWell wholly over nBuLay. A PMOS capacitor must lie in an NWell island that
reaches neither cell side and holds no nBuLay. The driver also counts the
capacitors of the cell's schematic, each a MOS device whose drain, source and
body are one net, and fails when the two counts differ. Under signoff it
counts them in signoff's netlist of the cell too, with the fingers of each
capacitor joined, and that count must agree as well. It fails when
it can't run the deck on a cell, so a missing or unreadable GDS never reads as
a count of 0. ``tests/test_hvrow.py`` draws probe cells just inside and just
past the edge of each rule.

Area
----

The areas are signoff's ``CELL.area_um2`` from ``signoff run
signoff/hv33.toml``. The kit's cells are the thin-oxide cells of the same
function from ``sg13g2_stdcell``, 3.78 um high, from the kit's LEF. The kit has
no tap cell, because its cells carry their own ties under the rails.

========  ===========  ==============  ==================  ==================  =====
Cell      Width (um)   Area (um2)      Kit cell            Kit area (um2)      Ratio
========  ===========  ==============  ==================  ==================  =====
tap       1.92         14.515          none                none                
fill_1    0.48         3.629           ``sg13g2_fill_1``   1.814               2.0
fill_2    0.96         7.258           ``sg13g2_fill_2``   3.629               2.0
fill_4    1.92         14.515          ``sg13g2_fill_4``   7.258               2.0
fill_8    3.84         29.030          ``sg13g2_fill_8``   14.515              2.0
inv_1     1.92         14.515          ``sg13g2_inv_1``    5.443               2.67
buf_4     4.80         36.288          ``sg13g2_buf_4``    14.515              2.5
========  ===========  ==============  ==================  ==================  =====

Layout cost
-----------

``make fanout`` runs inv_1 with a fanout of 4 (``benches/fanout4.sp``, tt,
3.3 V, 25 C) on three netlists. The extracted one is what ``signoff extract``
writes. The schematic is the CDL as the kit simulates a schematic, with
``pre_layout = 1``. The bare schematic is the same CDL with ``pre_layout = 0``,
as the kit simulates an extracted device, so that it differs from the extracted
netlist only by the wiring that Magic finds. Each stage under test drives four
inv_1 that each drive four more, so every load carries its own wiring. The
stage under test is driven by an inv_1 that drives nothing else, so its input
edge is sharper than in a chain of fanout-of-4 stages, and these delays lie
below such a chain's.

==================  =========  =========  =========
Netlist             Fall (ps)  Rise (ps)  Mean (ps)
==================  =========  =========  =========
extracted           148.9      159.8      154.4
schematic           157.9      174.8      166.3
bare schematic      122.2      131.6      126.9
==================  =========  =========  =========

Against the schematic as the kit simulates it, the layout costs nothing. The
extracted inverter is 7% faster, because the kit's schematic models carry an
allowance for layout that is larger than this layout's wiring. Against the bare
schematic the wiring costs 22%, more than the 15% that was expected of it. Most
of it is inv_1's own wiring on A, 1.1 fF beside about 6.4 fF of gate, which
every load of the stage brings. A denser inv_1, with a shorter poly run between
the two devices and a smaller A pad, is the way to win it back.
