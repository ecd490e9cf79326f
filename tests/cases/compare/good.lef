# ======================================================================
# good.lef                  site and two macros for the SIZE reader
# ======================================================================
VERSION 5.7 ;
SITE kisma_dh
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.460 BY 5.440 ;
END kisma_dh

MACRO kisma__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SITE kisma_dh ;
  PIN A
    DIRECTION INPUT ;
  END A
END kisma__inv_1

MACRO kisma__nand3_1
  CLASS CORE ;
  SIZE 2.300 BY 5.440 ;
  SITE kisma_dh ;
END kisma__nand3_1
END LIBRARY
