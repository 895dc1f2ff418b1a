# the M1M2_PR at (3.22, 6.80) is missing, so the met2 and met1 wires never meet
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
    - hop ( PIN T ) ( drv Y ) ( rcv A ) + USE SIGNAL
      + ROUTED met1 ( 3220 2900 ) M1M2_PR
      NEW met2 ( 3220 2900 ) ( * 6800 )
      NEW met1 ( 3220 6800 ) ( 230 * )
      NEW met1 ( 230 6800 ) ( * 8500 )
      NEW met1 ( 230 8500 ) L1M1_PR
      NEW met2 ( 3220 4080 ) M2M3_PR
      NEW met3 ( 3220 4080 ) ( 9000 * 0 ) ;
END NETS
END DESIGN
