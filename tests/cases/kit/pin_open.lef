# the pad pin has no END before its macro closes
VERSION 5.7 ;

SITE sg13g2_ioSite
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_IOPadInOut16mA
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
  PIN pad
    PORT
      LAYER Metal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
END sg13g2_IOPadInOut16mA
