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

MACRO isolo_1
  CLASS CORE ;
  FOREIGN isolo_1 ;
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
        RECT 0.300 0.200 1.500 0.900 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.300 4.540 1.500 5.240 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.055 0.855 1.225 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 0.305 4.215 0.635 4.385 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 0.835 4.385 1.005 5.035 ;
        RECT 0.835 4.215 1.455 4.385 ;
        RECT 1.285 2.935 1.455 4.215 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 1.840 5.525 ;
        RECT 0.385 4.705 0.555 5.355 ;
        RECT 1.285 4.705 1.455 5.355 ;
        RECT 0.385 2.850 0.555 3.945 ;
        RECT 0.385 2.590 0.775 2.850 ;
        RECT 0.605 1.545 0.775 2.590 ;
        RECT 0.980 2.535 1.310 2.705 ;
        RECT 0.605 0.085 0.775 0.735 ;
        RECT 1.055 0.405 1.225 2.535 ;
        RECT 0.000 -0.085 1.840 0.085 ;
  END
END isolo_1

MACRO isohi_1
  CLASS CORE ;
  FOREIGN isohi_1 ;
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
        RECT 0.300 0.200 1.500 0.900 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.300 4.540 1.500 5.240 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 1.205 4.215 1.535 4.385 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 0.305 4.215 0.635 4.385 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.495 0.255 0.665 2.490 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 1.840 5.525 ;
        RECT 0.385 4.705 0.555 5.355 ;
        RECT 0.835 4.705 1.005 5.035 ;
        RECT 1.285 4.705 1.455 5.355 ;
        RECT 0.385 2.850 0.555 3.960 ;
        RECT 0.145 2.805 1.115 2.850 ;
        RECT 0.000 2.675 1.115 2.805 ;
        RECT 0.000 2.635 0.315 2.675 ;
        RECT 0.945 1.480 1.115 2.675 ;
        RECT 1.285 1.345 1.455 3.960 ;
        RECT 1.285 1.095 1.585 1.345 ;
        RECT 1.415 1.015 1.585 1.095 ;
        RECT 0.945 0.085 1.115 0.925 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.805 4.725 1.035 5.015 ;
        RECT 0.850 3.525 0.990 4.725 ;
        RECT 1.255 3.525 1.485 3.600 ;
        RECT 0.850 3.385 1.485 3.525 ;
        RECT 1.255 3.310 1.485 3.385 ;
  END
END isohi_1

MACRO lsdn_1
  CLASS CORE ;
  FOREIGN lsdn_1 ;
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
        RECT -0.190 1.305 0.650 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.300 0.200 1.820 0.900 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.300 4.540 5.220 5.240 ;
    END
  END VNB
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 1.920 0.240 4.030 2.480 ;
      LAYER met2 ;
        RECT 2.815 1.170 3.135 1.180 ;
        RECT 0.000 0.870 5.520 1.170 ;
        RECT 2.815 0.860 3.135 0.870 ;
    END
  END VDDL
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.721000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 0.980 1.145 1.150 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.640500 ;
    PORT
      LAYER li1 ;
        RECT 0.665 3.985 0.835 4.975 ;
        RECT 2.265 3.985 2.435 4.975 ;
        RECT 3.865 3.985 4.035 4.975 ;
        RECT 0.665 3.815 4.035 3.985 ;
        RECT 3.590 1.590 3.760 3.815 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 5.520 5.525 ;
        RECT 1.465 4.645 1.635 5.355 ;
        RECT 3.065 4.645 3.235 5.355 ;
        RECT 1.385 4.220 1.715 4.390 ;
        RECT 3.240 3.385 3.410 3.465 ;
        RECT 2.190 3.215 3.410 3.385 ;
        RECT 2.190 1.490 2.360 3.215 ;
        RECT 3.240 3.135 3.410 3.215 ;
        RECT 1.345 1.320 2.360 1.490 ;
        RECT 0.895 0.085 1.065 0.745 ;
        RECT 1.345 0.415 1.515 1.320 ;
        RECT 2.190 0.515 2.360 1.320 ;
        RECT 2.890 0.740 3.060 2.260 ;
        RECT 3.590 0.740 3.760 0.820 ;
        RECT 2.890 0.570 3.760 0.740 ;
        RECT 3.590 0.490 3.760 0.570 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 2.815 0.860 3.135 1.180 ;
  END
END lsdn_1

MACRO lsdn_2
  CLASS CORE ;
  FOREIGN lsdn_2 ;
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
        RECT -0.190 1.305 0.650 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.300 0.200 1.820 0.900 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.300 4.540 5.220 5.240 ;
    END
  END VNB
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 1.920 0.240 4.030 2.480 ;
      LAYER met2 ;
        RECT 2.815 1.170 3.135 1.180 ;
        RECT 0.000 0.870 5.520 1.170 ;
        RECT 2.815 0.860 3.135 0.870 ;
    END
  END VDDL
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.721000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 0.980 1.145 1.150 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.910000 ;
    PORT
      LAYER li1 ;
        RECT 0.275 3.985 0.445 4.975 ;
        RECT 1.875 3.985 2.045 4.975 ;
        RECT 3.475 3.985 3.645 4.975 ;
        RECT 5.075 3.985 5.245 4.975 ;
        RECT 0.275 3.815 5.245 3.985 ;
        RECT 3.590 1.215 3.760 3.815 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 5.520 5.525 ;
        RECT 1.075 4.645 1.245 5.355 ;
        RECT 2.675 4.645 2.845 5.355 ;
        RECT 4.275 4.645 4.445 5.355 ;
        RECT 0.995 4.220 1.325 4.390 ;
        RECT 3.240 3.385 3.410 3.465 ;
        RECT 2.190 3.215 3.410 3.385 ;
        RECT 2.190 1.490 2.360 3.215 ;
        RECT 3.240 3.135 3.410 3.215 ;
        RECT 1.345 1.320 2.360 1.490 ;
        RECT 0.895 0.085 1.065 0.745 ;
        RECT 1.345 0.415 1.515 1.320 ;
        RECT 2.190 0.515 2.360 1.320 ;
        RECT 2.890 0.740 3.060 2.225 ;
        RECT 3.590 0.740 3.760 0.820 ;
        RECT 2.890 0.570 3.760 0.740 ;
        RECT 3.590 0.490 3.760 0.570 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 2.815 0.860 3.135 1.180 ;
  END
END lsdn_2

MACRO scldly_1
  CLASS CORE ;
  FOREIGN scldly_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 2.900 0.400 3.400 0.800 ;
    END
    PORT
      LAYER pwell ;
        RECT 2.900 4.640 3.400 5.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.150000 ;
    PORT
      LAYER li1 ;
        RECT 0.525 4.130 0.855 4.300 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.150000 ;
    PORT
      LAYER li1 ;
        RECT 2.825 4.130 3.155 4.300 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.276000 ;
    PORT
      LAYER li1 ;
        RECT 1.965 3.955 2.135 4.925 ;
        RECT 1.965 3.785 3.455 3.955 ;
        RECT 3.285 3.365 3.455 3.785 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.276000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 3.955 1.235 4.925 ;
        RECT 0.685 3.785 1.235 3.955 ;
        RECT 0.685 3.365 0.855 3.785 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 3.680 5.525 ;
        RECT 0.145 3.110 0.315 5.355 ;
        RECT 0.615 4.595 0.785 4.925 ;
        RECT 1.515 4.595 1.685 4.925 ;
        RECT 2.415 4.595 2.585 4.925 ;
        RECT 1.905 3.445 2.235 3.615 ;
        RECT 0.145 2.940 0.515 3.110 ;
        RECT 1.065 2.635 1.385 2.805 ;
        RECT 1.985 2.635 2.155 3.445 ;
        RECT 1.215 2.095 1.385 2.635 ;
        RECT 0.145 1.670 0.515 1.840 ;
        RECT 0.145 0.085 0.315 1.670 ;
        RECT 2.515 1.345 2.685 2.425 ;
        RECT 0.935 1.175 1.265 1.345 ;
        RECT 2.035 1.175 2.685 1.345 ;
        RECT 0.615 0.590 0.785 0.920 ;
        RECT 1.415 0.085 1.585 0.920 ;
        RECT 2.515 0.550 2.685 1.175 ;
        RECT 0.000 -0.085 3.680 0.085 ;
      LAYER met1 ;
        RECT 0.540 4.905 0.860 4.920 ;
        RECT 0.540 4.615 2.615 4.905 ;
        RECT 0.540 4.600 0.860 4.615 ;
        RECT 0.540 0.595 0.860 0.915 ;
      LAYER met2 ;
        RECT 0.540 4.600 0.860 4.920 ;
        RECT 0.630 0.915 0.770 4.600 ;
        RECT 0.540 0.595 0.860 0.915 ;
  END
END scldly_1
END LIBRARY
