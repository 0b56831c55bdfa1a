# three macros of sg13g2_io cut down to their size and one band of each rail
VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

SITE sg13g2_cornerSite
    CLASS PAD ;
    SIZE 180.00 BY 180.00 ;
END sg13g2_cornerSite

MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    SIZE 1.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 1.000 91.500 ;
    END
  END iovdd
  PIN iovss
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 1.000 32.500 ;
    END
  END iovss
  PIN vdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 1.000 178.000 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 1.000 158.000 ;
    END
  END vss
END sg13g2_Filler200

MACRO sg13g2_IOPadVss
    CLASS PAD POWER ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
  END iovdd
  PIN iovss
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
  END iovss
  PIN vdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 80.000 178.000 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 80.000 158.000 ;
    END
  END vss
END sg13g2_IOPadVss

MACRO sg13g2_Corner
    CLASS PAD SPACER ;
    SIZE 180.000 BY 180.000 ;
    SITE sg13g2_cornerSite ;
  PIN iovdd
    PORT
      LAYER Metal3 ;
        RECT 178.000 66.000 180.000 91.500 ;
    END
  END iovdd
  PIN iovss
    PORT
      LAYER Metal3 ;
        RECT 178.000 7.000 180.000 32.500 ;
    END
  END iovss
  PIN vdd
    PORT
      LAYER Metal3 ;
        RECT 178.000 160.000 180.000 178.000 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER Metal3 ;
        RECT 178.000 140.000 180.000 158.000 ;
    END
  END vss
END sg13g2_Corner

END LIBRARY
