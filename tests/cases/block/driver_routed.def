VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN driver_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 20000 ) ;
ROW ROW_0 HvSite 0 0 N DO 200 BY 1 STEP 480 0 ;
ROW ROW_1 HvSite 0 7560 FS DO 200 BY 1 STEP 480 0 ;
COMPONENTS 14 ;
    - PHY_EDGE_ROW_0_Left_2 fill_2 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - TAP_TAPCELL_ROW_0_4 tap + SOURCE DIST + FIXED ( 960 0 ) N ;
    - drive bsdrv_4 + FIXED ( 2880 0 ) N ;
    - TAP_DRIVER_0 tap + FIXED ( 46080 0 ) N ;
    - first inv_1 + PLACED ( 52000 0 ) N ;
    - TAP_TAPCELL_ROW_0_5 tap + SOURCE DIST + FIXED ( 60000 0 ) N ;
    - PHY_EDGE_ROW_0_Right_0 fill_2 + SOURCE DIST + FIXED ( 95040 0 ) FN ;
    - PHY_EDGE_ROW_1_Left_3 fill_2 + SOURCE DIST + FIXED ( 0 7560 ) FS ;
    - TAP_TAPCELL_ROW_1_6 tap + SOURCE DIST + FIXED ( 960 7560 ) FS ;
    - TAP_TAPCELL_ROW_1_7 tap + SOURCE DIST + FIXED ( 10000 7560 ) FS ;
    - hold bsdrv_4 + FIXED ( 11920 7560 ) S ;
    - TAP_DRIVER_1 tap + FIXED ( 55120 7560 ) FS ;
    - TAP_TAPCELL_ROW_1_8 tap + SOURCE DIST + FIXED ( 80000 7560 ) FS ;
    - PHY_EDGE_ROW_1_Right_1 fill_2 + SOURCE DIST + FIXED ( 95040 7560 ) S ;
END COMPONENTS
END DESIGN
