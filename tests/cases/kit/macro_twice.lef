# the pitch pad is defined twice
VERSION 5.7 ;

SITE sg13g2_ioSite
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_IOPadInOut16mA
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
END sg13g2_IOPadInOut16mA

MACRO sg13g2_IOPadInOut16mA  # again
    CLASS PAD INOUT ;
    SIZE 90.000 BY 180.000 ;
END sg13g2_IOPadInOut16mA
