# the file stops inside a pin of the pitch pad
VERSION 5.7 ;

SITE sg13g2_ioSite
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_IOPadInOut16mA
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
  PIN c2p
    PORT
      LAYER Metal2 ;
        RECT 18.330 178.090 18.620 180.000 ;
