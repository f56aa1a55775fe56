MACRO lsup_cc_1
  CLASS CORE ;
  FOREIGN lsup_cc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.185 2.960 0.415 3.615 ;
        RECT 3.280 2.960 3.510 3.615 ;
        RECT 0.000 2.480 8.740 2.960 ;
        RECT 0.985 1.590 1.215 2.480 ;
        RECT 2.030 1.620 2.260 2.480 ;
        RECT 2.930 1.620 3.160 2.480 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 8.740 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.725 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.400 0.100 4.595 0.200 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.400 5.240 8.340 5.340 ;
    END
  END VNB
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 4.995 1.320 7.035 2.780 ;
      LAYER met2 ;
        RECT 0.710 1.170 1.030 1.180 ;
        RECT 5.165 1.170 5.485 1.180 ;
        RECT 6.465 1.170 6.785 1.180 ;
        RECT 0.000 0.870 8.740 1.170 ;
        RECT 0.710 0.860 1.030 0.870 ;
        RECT 5.165 0.860 5.485 0.870 ;
        RECT 6.465 0.860 6.785 0.870 ;
    END
  END VDDL
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER li1 ;
        RECT 4.380 4.405 5.375 4.575 ;
        RECT 5.205 2.325 5.375 4.405 ;
        RECT 5.160 2.155 5.490 2.325 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.345000 ;
    PORT
      LAYER li1 ;
        RECT 2.510 1.785 2.680 1.930 ;
        RECT 2.445 1.615 2.680 1.785 ;
        RECT 2.510 0.260 2.680 1.615 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 8.740 5.525 ;
        RECT 1.260 4.795 1.430 5.160 ;
        RECT 1.180 4.405 1.510 4.575 ;
        RECT 2.060 4.085 2.230 5.160 ;
        RECT 2.860 4.795 3.030 5.160 ;
        RECT 1.185 3.915 2.230 4.085 ;
        RECT 3.660 4.065 3.830 5.160 ;
        RECT 4.460 4.795 4.630 5.160 ;
        RECT 0.215 3.305 0.385 3.635 ;
        RECT 1.025 3.305 1.195 3.635 ;
        RECT 1.490 3.070 1.660 3.635 ;
        RECT 2.060 3.305 2.230 3.915 ;
        RECT 2.510 3.305 2.680 3.635 ;
        RECT 3.310 3.305 3.480 3.635 ;
        RECT 1.490 3.025 2.370 3.070 ;
        RECT 1.490 2.900 2.535 3.025 ;
        RECT 2.205 2.855 2.535 2.900 ;
        RECT 0.215 2.685 1.550 2.730 ;
        RECT 0.215 2.560 3.160 2.685 ;
        RECT 0.215 0.315 0.385 2.560 ;
        RECT 1.350 2.515 3.160 2.560 ;
        RECT 3.785 2.635 3.995 2.805 ;
        RECT 1.015 1.570 1.185 1.900 ;
        RECT 1.490 1.280 1.660 1.860 ;
        RECT 2.060 1.600 2.230 1.930 ;
        RECT 2.960 1.600 3.130 1.930 ;
        RECT 1.490 1.110 2.340 1.280 ;
        RECT 0.705 0.900 1.035 1.105 ;
        RECT 1.015 0.085 1.185 0.645 ;
        RECT 1.365 0.085 1.535 0.645 ;
        RECT 1.815 0.315 1.985 1.110 ;
        RECT 3.785 1.070 3.955 2.635 ;
        RECT 6.540 2.310 6.870 2.480 ;
        RECT 2.960 0.085 3.130 0.930 ;
        RECT 3.705 0.900 4.035 1.070 ;
        RECT 5.240 0.935 5.410 1.875 ;
        RECT 3.560 0.085 3.730 0.645 ;
        RECT 4.010 0.315 4.180 0.645 ;
        RECT 5.240 0.085 5.410 0.645 ;
        RECT 5.890 0.315 6.060 1.875 ;
        RECT 6.540 0.935 6.710 2.310 ;
        RECT 6.540 0.085 6.710 0.645 ;
        RECT 0.000 -0.085 8.740 0.085 ;
      LAYER met1 ;
        RECT 1.200 4.950 1.490 4.995 ;
        RECT 2.785 4.950 3.105 5.040 ;
        RECT 4.400 4.950 4.690 4.995 ;
        RECT 1.200 4.810 4.690 4.950 ;
        RECT 1.200 4.765 1.490 4.810 ;
        RECT 2.785 4.720 3.105 4.810 ;
        RECT 4.400 4.765 4.690 4.810 ;
        RECT 1.200 4.560 1.490 4.605 ;
        RECT 5.815 4.560 6.135 4.650 ;
        RECT 1.200 4.420 6.135 4.560 ;
        RECT 1.200 4.375 1.490 4.420 ;
        RECT 5.815 4.330 6.135 4.420 ;
        RECT 3.600 4.220 3.890 4.265 ;
        RECT 1.505 4.080 3.890 4.220 ;
        RECT 1.505 3.615 1.645 4.080 ;
        RECT 3.600 4.035 3.890 4.080 ;
        RECT 1.460 3.325 1.690 3.615 ;
        RECT 3.935 1.840 4.255 2.160 ;
        RECT 0.710 0.860 1.030 1.180 ;
        RECT 4.025 0.615 4.165 1.840 ;
        RECT 5.815 1.550 6.135 1.870 ;
        RECT 5.165 0.860 5.485 1.180 ;
        RECT 6.465 0.860 6.785 1.180 ;
        RECT 3.950 0.385 4.240 0.615 ;
      LAYER met2 ;
        RECT 2.785 4.720 3.105 5.040 ;
        RECT 2.875 2.070 3.015 4.720 ;
        RECT 5.815 4.330 6.135 4.650 ;
        RECT 3.935 2.070 4.255 2.160 ;
        RECT 2.875 1.930 4.255 2.070 ;
        RECT 3.935 1.840 4.255 1.930 ;
        RECT 5.905 1.870 6.045 4.330 ;
        RECT 5.815 1.550 6.135 1.870 ;
  END
END lsup_cc_1
