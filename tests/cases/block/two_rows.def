# One hop, from drv Y in row 0 (N) to rcv A in row 1 (FS), worked by hand.
#
# drv is placed at (2.30, 0) N, so its Y bar spans x 2.60 to 3.80 and y 2.80 to 3.00.
# rcv is placed at (0, 5.44) FS, so its A strip spans x 0.15 to 0.32 and
# y 5.44 + (5.44 - 2.70) = 8.18 to 5.44 + (5.44 - 1.80) = 9.08.
#
# The M1M2_PR at (3.22, 2.90) lands on Y and the L1M1_PR at (0.23, 8.50) lands on A.
# Path: met2 up from 2.90 to 6.80 is 3.90, met1 left from 3.22 to 0.23 is 2.99,
# met1 up from 6.80 to 8.50 is 1.70, so the hop is 3.90 + 2.99 + 1.70 = 8.59 um.
# The met3 branch to the block pin at (3.22, 4.08) adds 9.00 - 3.22 = 5.78 to the net alone,
# so the net is 8.59 + 5.78 = 14.37 um.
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
      NEW met1 ( 3220 6800 ) M1M2_PR
      NEW met1 ( 3220 6800 ) ( 230 * )
      NEW met1 ( 230 6800 ) ( * 8500 )
      NEW met1 ( 230 8500 ) L1M1_PR
      NEW met2 ( 3220 4080 ) M2M3_PR
      NEW met3 ( 3220 4080 ) ( 9000 * 0 ) ;
END NETS
END DESIGN
