# datasheet: site of the LEF cases for characterise/datasheet.py
VERSION 5.8 ;
SITE case_site
  CLASS CORE ;
  SIZE 0.480 BY 4.200 ;
END case_site
END LIBRARY
