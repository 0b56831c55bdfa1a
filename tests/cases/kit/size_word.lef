# the pitch pad's SIZE has a word where its height belongs
VERSION 5.7 ;

SITE sg13g2_ioSite
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_IOPadInOut16mA
    CLASS PAD INOUT ;
    SIZE 80.000 BY tall ;
    SITE sg13g2_ioSite ;
END sg13g2_IOPadInOut16mA
