# ======================================================================
# two_cells.def             tap and inverter for the streamer tests
# ======================================================================
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1840 5440 ) ;
COMPONENTS 2 ;
    - tap0 kisma__tap_1 + PLACED ( 0 0 ) N ;
    - inv0 kisma__inv_1 + PLACED ( 460 0 ) N ;
END COMPONENTS
END DESIGN
