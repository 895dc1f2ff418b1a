# The wire starts 0.30 um above the Y bar of drv and reaches it only through its RECT patch,
# which spans y 2.90 to 3.30. The sink is reached through a via generated in VIAS.
# Hop: met2 from 3.30 to 6.80 (3.50) + met1 from 3.22 to 0.23 (2.99) + met1 from 6.80 to 8.50 (1.70)
# = 8.19 um.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN patch ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 10880 ) ;
ROW ROW_0 beadline16 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 beadline16 0 5440 FS DO 20 BY 1 STEP 460 0 ;
VIAS 1 ;
    - li1_met1_gen + VIARULE L1M1_PR + CUTSIZE 170 170 + LAYERS li1 mcon met1 + CUTSPACING 190 190
      + ENCLOSURE 0 0 60 30 + ROWCOL 1 1 ;
END VIAS
COMPONENTS 2 ;
    - drv dly_inv_4 + FIXED ( 2300 0 ) N ;
    - rcv dly_nand2_1 + FIXED ( 0 5440 ) FS ;
END COMPONENTS
NETS 1 ;
    - hop ( drv Y ) ( rcv A ) + USE SIGNAL
      + ROUTED met1 ( 3220 3300 ) RECT ( -50 -400 50 0 )
      NEW met1 ( 3220 3300 ) M1M2_PR
      NEW met2 ( 3220 3300 ) ( * 6800 ) M1M2_PR
      NEW met1 ( 3220 6800 ) ( 230 * )
      NEW met1 ( 230 6800 ) ( * 8500 ) li1_met1_gen ;
END NETS
END DESIGN
