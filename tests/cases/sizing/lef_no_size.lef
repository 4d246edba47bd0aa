MACRO fostr__schmitt_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE unithd ;
END fostr__schmitt_inv_1
