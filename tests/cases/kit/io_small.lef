# two pads of sg13g2_io cut down to the pins deft_ring.kit reads
VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_IOPadIn
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
END sg13g2_IOPadIn

MACRO sg13g2_IOPadInOut16mA
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN c2p
    PORT
      LAYER Metal2 ;
        RECT 18.330 178.090 18.620 180.000 ;
      LAYER Metal3 ;
        RECT 18.225 179.710 18.725 180.000 ;
    END
  END c2p
  PIN iovdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
  END iovdd
  PIN iovss
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 80.000 134.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
  END iovss
  PIN p2c
    PORT
      LAYER Metal2 ;
        RECT 59.830 157.810 60.120 180.000 ;
      LAYER Metal3 ;
        RECT 59.725 179.710 60.225 180.000 ;
    END
  END p2c
  PIN pad
    PORT
      LAYER Metal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
      LAYER Metal3 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
  END pad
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
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 180.000 ;
  END
END sg13g2_IOPadInOut16mA
