VERSION 5.7 ;

MACRO sg13g2_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 3.78 ;
END sg13g2_xor2_1

END LIBRARY
