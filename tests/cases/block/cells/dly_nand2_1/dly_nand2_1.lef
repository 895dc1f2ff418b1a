# A is one li1 strip from y 1.80 to 2.70 at x 0.15 to 0.32
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO dly_nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SITE beadline16 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.150 1.800 0.320 2.700 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER met1 ;
        RECT 0.800 2.800 1.100 3.000 ;
    END
  END Y
END dly_nand2_1
END LIBRARY
