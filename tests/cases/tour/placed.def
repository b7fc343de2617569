VERSION 5.8 ;
DESIGN tour ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 5 ;
    - flop_0 sg13g2_dfrbpq_1 + PLACED ( 0 0 ) N ;
    - ebp_xor2_1_0 ebp_xor2_1 + PLACED ( 12960 0 ) N ;
    - filler_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 16800 0 ) N ;
    - ebp_xor2_1_1 ebp_xor2_1 + PLACED ( 0 3780 ) FS ;
    - buffer_0 sg13g2_buf_1 + PLACED ( 3840 3780 ) FS ;
END COMPONENTS
END DESIGN
