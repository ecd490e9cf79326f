# ======================================================================
# garbled.lef               macro whose SIZE has no BY
# ======================================================================
VERSION 5.7 ;
MACRO kisma__inv_1
  CLASS CORE ;
  SIZE 1.380 5.440 ;
  SITE kisma_dh ;
END kisma__inv_1
END LIBRARY
