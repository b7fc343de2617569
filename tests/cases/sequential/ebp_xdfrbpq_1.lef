VERSION 5.7 ;
MACRO ebp_xdfrbpq_1
  CLASS CORE ;
  FOREIGN ebp_xdfrbpq_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 7.560 ;
  SITE ebp_dh ;
END ebp_xdfrbpq_1
END LIBRARY
