# datasheet: LEF of case_and2 for characterise/datasheet.py
VERSION 5.7 ;
MACRO case_and2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 4.200 ;
  SITE case_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
END case_and2
END LIBRARY
