# ======================================================================
# lef_two_sizes.lef         site and macro, each with a SIZE
# ======================================================================

VERSION 5.7 ;
SITE kisma_dh
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
END kisma_dh
MACRO kisma__inv_1
  CLASS CORE ;
  FOREIGN kisma__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SITE kisma_dh ;
END kisma__inv_1
END LIBRARY
