# datasheet: LEF of case_inv for characterise/datasheet.py
VERSION 5.7 ;
MACRO case_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 4.200 ;
  SITE case_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
END case_inv
END LIBRARY
