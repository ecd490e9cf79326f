# ======================================================================
# nosize.lef                macro without a SIZE line
# ======================================================================
VERSION 5.7 ;
MACRO kisma__inv_1
  CLASS CORE ;
  SITE kisma_dh ;
END kisma__inv_1
END LIBRARY
