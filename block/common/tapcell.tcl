# Taps and end cells for HvSite rows

# Place tap every 19 um in a checkerboard, so that ties stand at most 38 um apart
# along each row (LU.a, LU.b), and fill_2 at each row end, so that no PMOS Activ
# ends a row closer than NW.c1's 0.62 um to the NWell edge
tapcell -distance 19 -tapcell_master tap -endcap_master fill_2
