# the hop has its connections and no wiring
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 10880 ) ;
ROW ROW_0 beadline16 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 beadline16 0 5440 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - drv dly_inv_4 + FIXED ( 2300 0 ) N ;
    - rcv dly_nand2_1 + FIXED ( 0 5440 ) FS ;
END COMPONENTS
PINS 1 ;
    - T + NET hop + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -280 -150 ) ( 280 150 )
        + FIXED ( 9000 4080 ) N ;
END PINS
NETS 1 ;
    - hop ( PIN T ) ( drv Y ) ( rcv A ) + USE SIGNAL ;
END NETS
END DESIGN
