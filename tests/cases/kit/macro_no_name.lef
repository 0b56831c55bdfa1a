# a MACRO line without the name of the macro
VERSION 5.7 ;

SITE sg13g2_ioSite
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
END sg13g2_IOPadInOut16mA
