# the file stops inside the site
VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SIZE 1.00 BY 180.00 ;
