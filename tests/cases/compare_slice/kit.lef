VERSION 5.7 ;

MACRO sg13g2_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 3.78 ;
END sg13g2_mux2_1

MACRO sg13g2_dfrbpq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 12.96 BY 3.78 ;
END sg13g2_dfrbpq_1

MACRO sg13g2_sdfrbpq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 16.8 BY 3.78 ;
END sg13g2_sdfrbpq_1

END LIBRARY
