# The macro has no SIZE line
VERSION 5.7 ;
MACRO obm_lv__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END obm_lv__inv_1
END LIBRARY
