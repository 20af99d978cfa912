# felt's pins as the macro script writes them, without the obstructions: every direction and use as the README gives them
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO felt
  CLASS BLOCK ;
  FOREIGN felt ;
  ORIGIN 0.000 0.000 ;
  SIZE 575.460 BY 160.480 ;
  PIN VDDA
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 5.000 5.000 570.460 7.500 ;
    END
  END VDDA
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 575.460 2.500 ;
    END
  END VSS
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 85.850 0.000 86.350 1.000 ;
    END
  END VREF
  PIN SNS_DRV
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 232.930 0.000 234.930 1.000 ;
    END
  END SNS_DRV
  PIN SNS_IN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 450.030 0.000 450.830 1.000 ;
    END
  END SNS_IN
  PIN SEL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 470.530 0.000 470.810 1.000 ;
    END
  END SEL
  PIN CMP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 529.570 0.000 529.890 1.000 ;
    END
  END CMP
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 531.130 0.000 531.410 1.000 ;
    END
  END RST
  PIN DLY1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 532.130 0.000 532.410 1.000 ;
    END
  END DLY1
  PIN DLY0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 533.130 0.000 533.410 1.000 ;
    END
  END DLY0
END felt
END LIBRARY
