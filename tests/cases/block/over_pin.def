# The met1 wire starts inside the Y bar of drv (x 2.60 to 3.80) at x 3.60 and runs left past its
# edge to x 2.00, so the hop is measured from the edge: (2.60 - 2.00) + met2 from 2.90 to 8.50
# (5.60) + met1 from 2.00 to 0.23 (1.77) = 7.97 um. The net is 1.60 + 5.60 + 1.77 = 8.97 um.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN over_pin ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 10880 ) ;
ROW ROW_0 beadline16 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 beadline16 0 5440 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - drv dly_inv_4 + FIXED ( 2300 0 ) N ;
    - rcv dly_nand2_1 + FIXED ( 0 5440 ) FS ;
END COMPONENTS
NETS 1 ;
    - hop ( drv Y ) ( rcv A ) + USE SIGNAL
      + ROUTED met1 ( 3600 2900 ) ( 2000 * ) M1M2_PR
      NEW met2 ( 2000 2900 ) ( * 8500 ) M1M2_PR
      NEW met1 ( 2000 8500 ) ( 230 * ) L1M1_PR ;
END NETS
END DESIGN
