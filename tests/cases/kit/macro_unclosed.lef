# the first pad has no END, so the second would be read as part of it
VERSION 5.7 ;

SITE sg13g2_ioSite
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_IOPadIn
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;

MACRO sg13g2_IOPadInOut16mA
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
END sg13g2_IOPadInOut16mA
