# Four hops, two of each orientation pair, with unequal lengths in both orders:
# R0 to MX is short first (hop0 8.59, hop2 8.71), MX to R0 is long first (hop1 9.81, hop3 7.89).
# Each hop is met2 from the Y bar to a jog row, met1 across from x 3.22 to 0.23 (2.99) and met1
# to the A strip. hop1 overshoots A: 5.92 + 2.99 + 0.90 = 9.81.
# The nets are listed in reverse, so the report must order them by row.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN five_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 27200 ) ;
ROW ROW_0 beadline16 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 beadline16 0 5440 FS DO 20 BY 1 STEP 460 0 ;
ROW ROW_2 beadline16 0 10880 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_3 beadline16 0 16320 FS DO 20 BY 1 STEP 460 0 ;
ROW ROW_4 beadline16 0 21760 N DO 20 BY 1 STEP 460 0 ;
COMPONENTS 10 ;
    - nand0 dly_nand2_1 + FIXED ( 0 0 ) N ;
    - inv0 dly_inv_4 + FIXED ( 2300 0 ) N ;
    - nand1 dly_nand2_1 + FIXED ( 0 5440 ) FS ;
    - inv1 dly_inv_4 + FIXED ( 2300 5440 ) FS ;
    - nand2 dly_nand2_1 + FIXED ( 0 10880 ) N ;
    - inv2 dly_inv_4 + FIXED ( 2300 10880 ) N ;
    - nand3 dly_nand2_1 + FIXED ( 0 16320 ) FS ;
    - inv3 dly_inv_4 + FIXED ( 2300 16320 ) FS ;
    - nand4 dly_nand2_1 + FIXED ( 0 21760 ) N ;
    - inv4 dly_inv_4 + FIXED ( 2300 21760 ) N ;
END COMPONENTS
NETS 4 ;
    - hop3 ( inv3 Y ) ( nand4 A ) + USE SIGNAL
      + ROUTED met1 ( 3220 18860 ) M1M2_PR
      NEW met2 ( 3220 18860 ) ( * 21000 )
      NEW met1 ( 3220 21000 ) M1M2_PR
      NEW met1 ( 3220 21000 ) ( 230 * )
      NEW met1 ( 230 21000 ) ( * 23760 )
      NEW met1 ( 230 23760 ) L1M1_PR ;
    - hop1 ( inv1 Y ) ( nand2 A ) + USE SIGNAL
      + ROUTED met1 ( 3220 7980 ) M1M2_PR
      NEW met2 ( 3220 7980 ) ( * 13900 )
      NEW met1 ( 3220 13900 ) M1M2_PR
      NEW met1 ( 3220 13900 ) ( 230 * )
      NEW met1 ( 230 13900 ) ( * 13000 )
      NEW met1 ( 230 13000 ) L1M1_PR ;
    - hop2 ( inv2 Y ) ( nand3 A ) + USE SIGNAL
      + ROUTED met1 ( 3220 13780 ) M1M2_PR
      NEW met2 ( 3220 13780 ) ( * 16000 )
      NEW met1 ( 3220 16000 ) M1M2_PR
      NEW met1 ( 3220 16000 ) ( 230 * )
      NEW met1 ( 230 16000 ) ( * 19500 )
      NEW met1 ( 230 19500 ) L1M1_PR ;
    - hop0 ( inv0 Y ) ( nand1 A ) + USE SIGNAL
      + ROUTED met1 ( 3220 2900 ) M1M2_PR
      NEW met2 ( 3220 2900 ) ( * 6800 )
      NEW met1 ( 3220 6800 ) M1M2_PR
      NEW met1 ( 3220 6800 ) ( 230 * )
      NEW met1 ( 230 6800 ) ( * 8500 )
      NEW met1 ( 230 8500 ) L1M1_PR ;
END NETS
END DESIGN
