VERSION 5.8 ;
DESIGN tour ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 18240 18900 N DO 126 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 18240 22680 FS DO 126 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 18240 26460 N DO 126 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 18240 30240 FS DO 126 BY 1 STEP 480 0 ;
ROW ROW_16 ebp_dh 18240 18900 N DO 126 BY 1 STEP 480 0 ;
ROW ROW_17 ebp_dh 18240 26460 FS DO 126 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - inverter_0 sg13g2_inv_1 + PLACED ( 35040 18900 ) N ;
    - inverter_1 sg13g2_inv_1 + PLACED ( 35040 22680 ) FS ;
    - ebp_ser2_1_0 ebp_ser2_1 + PLACED ( 36480 18900 ) N ;
    - buffer_0 sg13g2_buf_1 + PLACED ( 38400 26460 ) N ;
    - ebp_ser2_1_1 ebp_ser2_1 + PLACED ( 40320 26460 ) FS ;
    - filler_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 47040 30240 ) FS ;
END COMPONENTS
END DESIGN
