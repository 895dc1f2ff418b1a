# hop1 is 5.32 + 2.99 + (13.30 - 13.01) = 8.60 um against 8.59 um for hop0, 0.010 um apart, which is one length.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN three_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 16320 ) ;
ROW ROW_0 beadline16 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 beadline16 0 5440 FS DO 20 BY 1 STEP 460 0 ;
ROW ROW_2 beadline16 0 10880 N DO 20 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - inv0 dly_inv_4 + FIXED ( 2300 0 ) N ;
    - nand1 dly_nand2_1 + FIXED ( 0 5440 ) FS ;
    - inv1 dly_inv_4 + FIXED ( 2300 5440 ) FS ;
    - nand2 dly_nand2_1 + FIXED ( 0 10880 ) N ;
END COMPONENTS
NETS 2 ;
    - hop0 ( inv0 Y ) ( nand1 A ) + USE SIGNAL
      + ROUTED met1 ( 3220 2900 ) M1M2_PR
      NEW met2 ( 3220 2900 ) ( * 6800 )
      NEW met1 ( 3220 6800 ) M1M2_PR
      NEW met1 ( 3220 6800 ) ( 230 * )
      NEW met1 ( 230 6800 ) ( * 8500 )
      NEW met1 ( 230 8500 ) L1M1_PR ;
    - hop1 ( inv1 Y ) ( nand2 A ) + USE SIGNAL
      + ROUTED met1 ( 3220 7980 ) M1M2_PR
      NEW met2 ( 3220 7980 ) ( * 13300 )
      NEW met1 ( 3220 13300 ) M1M2_PR
      NEW met1 ( 3220 13300 ) ( 230 * )
      NEW met1 ( 230 13300 ) ( * 13010 )
      NEW met1 ( 230 13010 ) L1M1_PR ;
END NETS
END DESIGN
