# One macro of 1.38 by 2.72 um
VERSION 5.7 ;
MACRO obm_lv__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END obm_lv__inv_1
END LIBRARY
