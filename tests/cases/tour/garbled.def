VERSION 5.8 ;
DESIGN tour ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 1 ;
    - flop_0 sg13g2_dfrbpq_1 + PLACED ( 0 zero ) N ;
END COMPONENTS
END DESIGN
