MACRO lsup_scl_1
  CLASS CORE ;
  FOREIGN lsup_scl_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.555 1.485 3.235 1.775 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.520 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.350 5.710 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.200 0.300 0.600 0.800 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.200 4.640 0.600 5.140 ;
    END
  END VNB
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 1.460 0.240 3.820 1.080 ;
      LAYER met2 ;
        RECT 1.630 1.170 1.950 1.180 ;
        RECT 2.930 1.170 3.250 1.180 ;
        RECT 0.000 0.870 5.520 1.170 ;
        RECT 1.630 0.860 1.950 0.870 ;
        RECT 2.930 0.860 3.250 0.870 ;
    END
  END VDDL
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER li1 ;
        RECT 1.135 4.175 1.465 4.345 ;
        RECT 1.215 1.215 1.385 4.175 ;
        RECT 1.135 1.045 1.465 1.215 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 4.215 0.255 4.385 3.535 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 5.520 5.525 ;
        RECT 0.200 4.595 0.370 5.355 ;
        RECT 0.800 4.595 0.970 4.925 ;
        RECT 0.200 4.175 0.675 4.345 ;
        RECT 1.750 4.175 1.920 4.925 ;
        RECT 2.550 4.595 2.720 4.925 ;
        RECT 3.350 4.175 3.520 4.925 ;
        RECT 4.150 4.595 4.320 4.925 ;
        RECT 4.715 4.595 4.885 5.355 ;
        RECT 4.085 4.175 4.415 4.345 ;
        RECT 0.200 2.805 0.370 4.175 ;
        RECT 4.775 4.095 4.945 4.425 ;
        RECT 1.900 3.375 2.070 3.710 ;
        RECT 0.000 2.635 0.370 2.805 ;
        RECT 1.900 2.410 2.070 3.020 ;
        RECT 4.685 2.805 4.855 2.905 ;
        RECT 4.685 2.635 4.915 2.805 ;
        RECT 4.685 2.575 4.855 2.635 ;
        RECT 0.535 2.240 0.865 2.410 ;
        RECT 1.685 2.240 2.070 2.410 ;
        RECT 0.615 0.085 0.785 2.240 ;
        RECT 1.765 2.015 1.935 2.240 ;
        RECT 1.705 1.465 1.875 1.795 ;
        RECT 1.705 0.465 1.875 1.105 ;
        RECT 2.355 0.465 2.525 2.165 ;
        RECT 3.185 2.125 3.515 2.295 ;
        RECT 5.155 2.125 5.325 4.925 ;
        RECT 3.005 1.465 3.175 1.795 ;
        RECT 3.005 0.715 3.175 1.105 ;
        RECT 3.005 0.545 3.605 0.715 ;
        RECT 3.005 0.465 3.175 0.545 ;
        RECT 4.655 0.085 4.825 0.925 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 0.740 4.645 4.380 4.875 ;
        RECT 1.720 4.110 1.950 4.405 ;
        RECT 1.675 3.790 2.010 4.110 ;
        RECT 3.320 3.915 3.550 4.405 ;
        RECT 4.090 4.100 4.410 4.420 ;
        RECT 4.745 3.915 4.975 4.405 ;
        RECT 3.320 3.685 4.975 3.915 ;
        RECT 3.320 3.575 3.550 3.685 ;
        RECT 1.840 3.345 3.550 3.575 ;
        RECT 1.690 1.940 2.010 2.260 ;
        RECT 2.240 2.010 2.560 2.330 ;
        RECT 3.205 2.095 5.385 2.325 ;
        RECT 2.325 1.935 2.555 2.010 ;
        RECT 1.630 0.860 1.950 1.180 ;
        RECT 2.930 0.860 3.250 1.180 ;
      LAYER met2 ;
        RECT 2.300 4.900 4.350 5.100 ;
        RECT 1.690 3.790 2.010 4.110 ;
        RECT 1.750 2.260 1.950 3.790 ;
        RECT 2.300 2.330 2.500 4.900 ;
        RECT 4.150 4.420 4.350 4.900 ;
        RECT 4.090 4.100 4.410 4.420 ;
        RECT 1.690 1.940 2.010 2.260 ;
        RECT 2.240 2.010 2.560 2.330 ;
  END
END lsup_scl_1
