VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE vuscel_dh
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END vuscel_dh

MACRO tap
  CLASS CORE WELLTAP ;
  FOREIGN tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 4.135 ;
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.060 0.260 0.400 0.900 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.060 4.540 0.400 5.180 ;
      LAYER met1 ;
        RECT 0.000 5.200 0.460 5.680 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 0.460 5.525 ;
        RECT 0.145 4.710 0.315 5.355 ;
        RECT 0.000 2.635 0.460 2.805 ;
        RECT 0.145 0.085 0.315 0.730 ;
        RECT 0.000 -0.085 0.460 0.085 ;
  END
END tap

MACRO decap
  CLASS CORE ;
  FOREIGN decap ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 2.760 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.000 0.300 1.800 0.900 ;
    END
    PORT
      LAYER pwell ;
        RECT 1.000 4.540 1.800 5.140 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 2.760 5.525 ;
        RECT 0.330 4.695 0.500 5.355 ;
        RECT 0.330 4.140 0.880 4.470 ;
        RECT 0.330 2.805 0.500 4.140 ;
        RECT 2.260 3.750 2.430 5.355 ;
        RECT 1.880 3.420 2.430 3.750 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.330 1.300 0.500 2.635 ;
        RECT 0.330 0.970 0.880 1.300 ;
        RECT 0.330 0.085 0.500 0.745 ;
        RECT 2.260 0.085 2.430 0.745 ;
        RECT 0.000 -0.085 2.760 0.085 ;
  END
END decap

MACRO fill_1
  CLASS CORE SPACER ;
  FOREIGN fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 0.460 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.100 0.400 0.360 0.800 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.100 4.640 0.360 5.040 ;
    END
  END VNB
END fill_1

MACRO fill_2
  CLASS CORE SPACER ;
  FOREIGN fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 0.920 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.110 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.100 0.400 0.820 0.800 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.100 4.640 0.820 5.040 ;
    END
  END VNB
END fill_2

MACRO fill_4
  CLASS CORE SPACER ;
  FOREIGN fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 1.840 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.100 0.400 1.740 0.800 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.100 4.640 1.740 5.040 ;
    END
  END VNB
END fill_4
END LIBRARY
