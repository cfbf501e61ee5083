# Two macros in one LEF, as a PDK's library LEF holds them
VERSION 5.7 ;
MACRO obm_lv__first
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END obm_lv__first
MACRO obm_lv__second
  CLASS CORE ;
  SIZE 2.76 BY 2.72 ;
END obm_lv__second
END LIBRARY
