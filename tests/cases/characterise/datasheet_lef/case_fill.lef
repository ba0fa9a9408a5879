# datasheet: LEF of case_fill for characterise/datasheet.py
VERSION 5.7 ;
MACRO case_fill
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 4.200 ;
  SITE case_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
END case_fill
END LIBRARY
