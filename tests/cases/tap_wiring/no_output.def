VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN delay_line ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
ROW ROW_0 beadline16 0 2720 N DO 40 BY 1 STEP 460 0 ;
ROW ROW_1 beadline16 0 8160 FS DO 40 BY 1 STEP 460 0 ;
ROW ROW_2 beadline16 0 13600 N DO 40 BY 1 STEP 460 0 ;
COMPONENTS 8 ;
    - slice_0__first_u_nand dly_nand2_1 + PLACED ( 500 2720 ) N ;
    - slice_0__u_inv dly_inv_4 + PLACED ( 2000 2720 ) N ;
    - slice_0__u_samp tdc_samp_dff_1 + PLACED ( 8000 2720 ) N ;
    - slice_1__next_u_nand dly_nand2_1 + PLACED ( 2000 8160 ) FS ;
    - slice_1__u_inv dly_inv_4 + PLACED ( 5000 8160 ) FS ;
    - slice_1__u_samp tdc_samp_dff_1 + PLACED ( 8000 8160 ) FS ;
    - trail_nand dly_nand2_1 + PLACED ( 2000 13600 ) N ;
    - trail_load inv_1 + PLACED ( 5000 13600 ) N ;
END COMPONENTS
NETS 3 ;
    - T[0] ( slice_1__next_u_nand A ) ( slice_0__u_samp D ) ( slice_0__u_inv Y ) + USE SIGNAL
      + ROUTED met1 ( 3000 4000 ) ( 9000 * 0 )
      NEW met2 ( 3000 4000 ) ( * 8000 )
      NEW met1 ( 3000 4000 ) M1M2_PR
      NEW li1 ( 3000 8000 ) L1M1_PR_MR
      NEW met1 ( 3000 8000 ) M1M2_PR ;
    - T[1] ( trail_nand A ) ( slice_1__u_samp D ) ( slice_1__u_inv Y ) + USE SIGNAL
      + ROUTED met1 ( 5000 10000 ) ( 10000 * )
      NEW li1 ( 5000 10000 ) L1M1_PR_MR ;
    - slice_0__n ( slice_0__u_inv A ) ( slice_0__first_u_nand Y ) + USE SIGNAL
      + ROUTED met1 ( 1500 4000 ) ( 2500 * ) ;
END NETS
END DESIGN
