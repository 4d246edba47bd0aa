MACRO fostr__schmitt_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.150 BY 2.720 ;
  SITE unithd ;
END fostr__schmitt_inv_1
