# Y is one met1 bar, 0.20 high, from x 0.30 to 1.50
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dly_inv_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SITE beadline16 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.800 0.780 2.600 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER met1 ;
        RECT 0.300 2.800 1.500 3.000 ;
    END
  END Y
END dly_inv_4
END LIBRARY
