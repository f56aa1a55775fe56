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
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 2.300 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 4.135 ;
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
        RECT 0.000 5.355 2.300 5.525 ;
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
        RECT 0.000 -0.085 2.300 0.085 ;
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
        RECT 1.920 0.635 4.030 2.875 ;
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
        RECT 0.815 1.025 1.145 1.195 ;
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
        RECT 3.590 1.985 3.760 3.815 ;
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
        RECT 2.190 1.535 2.360 3.215 ;
        RECT 3.240 3.135 3.410 3.215 ;
        RECT 1.345 1.365 2.360 1.535 ;
        RECT 0.895 0.085 1.065 0.790 ;
        RECT 1.345 0.460 1.515 1.365 ;
        RECT 2.190 0.910 2.360 1.365 ;
        RECT 2.890 1.105 3.060 2.655 ;
        RECT 3.590 1.105 3.760 1.230 ;
        RECT 2.890 0.935 3.760 1.105 ;
        RECT 3.590 0.815 3.760 0.935 ;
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
        RECT 1.920 0.635 4.030 2.875 ;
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
        RECT 0.815 1.025 1.145 1.195 ;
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
        RECT 3.590 1.610 3.760 3.815 ;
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
        RECT 2.190 1.535 2.360 3.215 ;
        RECT 3.240 3.135 3.410 3.215 ;
        RECT 1.345 1.365 2.360 1.535 ;
        RECT 0.895 0.085 1.065 0.790 ;
        RECT 1.345 0.460 1.515 1.365 ;
        RECT 2.190 0.910 2.360 1.365 ;
        RECT 2.890 1.105 3.060 2.620 ;
        RECT 3.590 1.105 3.760 1.230 ;
        RECT 2.890 0.935 3.760 1.105 ;
        RECT 3.590 0.815 3.760 0.935 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 2.815 0.860 3.135 1.180 ;
  END
END lsdn_2

MACRO lsup_mir_1
  CLASS CORE ;
  FOREIGN lsup_mir_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.740 2.960 ;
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
        RECT -0.190 1.305 4.050 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 7.640 0.300 8.440 0.900 ;
    END
    PORT
      LAYER pwell ;
        RECT 3.840 4.540 8.440 5.140 ;
    END
  END VNB
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 5.320 0.635 7.280 2.480 ;
      LAYER met2 ;
        RECT 6.140 1.170 6.460 1.180 ;
        RECT 0.000 0.870 8.740 1.170 ;
        RECT 6.140 0.860 6.460 0.870 ;
    END
  END VDDL
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER li1 ;
        RECT 4.665 0.990 4.995 1.160 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.345000 ;
    PORT
      LAYER li1 ;
        RECT 2.735 3.445 2.905 5.135 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 8.740 5.525 ;
        RECT 1.250 4.265 1.420 5.035 ;
        RECT 1.710 4.705 1.880 5.355 ;
        RECT 3.185 4.465 3.355 5.355 ;
        RECT 1.250 4.095 2.455 4.265 ;
        RECT 1.250 3.485 1.420 4.095 ;
        RECT 1.045 3.035 1.505 3.205 ;
        RECT 0.245 0.085 0.415 0.735 ;
        RECT 1.045 0.405 1.215 3.035 ;
        RECT 1.710 2.805 1.880 3.815 ;
        RECT 2.285 2.805 2.455 3.775 ;
        RECT 1.710 2.635 2.455 2.805 ;
        RECT 3.185 2.805 3.355 3.775 ;
        RECT 1.495 1.925 1.665 2.255 ;
        RECT 2.285 1.925 2.455 2.635 ;
        RECT 2.655 2.535 2.985 2.705 ;
        RECT 3.185 2.635 3.535 2.805 ;
        RECT 2.735 1.925 2.905 2.535 ;
        RECT 3.185 1.925 3.355 2.635 ;
        RECT 3.635 1.645 3.805 2.255 ;
        RECT 5.565 1.925 5.735 2.255 ;
        RECT 1.680 1.475 4.115 1.645 ;
        RECT 1.540 0.990 2.665 1.160 ;
        RECT 1.845 0.085 2.015 0.735 ;
        RECT 2.495 0.405 2.665 0.990 ;
        RECT 3.145 0.085 3.315 0.735 ;
        RECT 3.945 0.405 4.115 1.475 ;
        RECT 6.215 0.770 6.385 2.255 ;
        RECT 6.865 1.925 7.035 2.255 ;
        RECT 4.745 0.085 4.915 0.735 ;
        RECT 0.000 -0.085 8.740 0.085 ;
      LAYER met1 ;
        RECT 1.465 1.945 2.935 2.235 ;
        RECT 5.420 1.945 7.065 2.235 ;
        RECT 5.420 1.800 5.560 1.945 ;
        RECT 2.070 1.660 5.560 1.800 ;
        RECT 2.070 1.220 2.210 1.660 ;
        RECT 2.025 0.930 2.255 1.220 ;
        RECT 6.140 0.860 6.460 1.180 ;
  END
END lsup_mir_1

MACRO lsupiso_1
  CLASS CORE ;
  FOREIGN lsupiso_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vuscel_dh ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.200 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 9.200 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.510 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.300 0.300 1.250 0.900 ;
    END
    PORT
      LAYER pwell ;
        RECT 4.800 4.540 5.700 5.140 ;
    END
  END VNB
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 5.780 0.635 7.740 2.480 ;
      LAYER met2 ;
        RECT 6.600 1.170 6.920 1.180 ;
        RECT 0.000 0.870 9.200 1.170 ;
        RECT 6.600 0.860 6.920 0.870 ;
    END
  END VDDL
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER li1 ;
        RECT 7.675 3.565 8.005 3.735 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 3.565 4.115 3.895 4.285 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.345000 ;
    PORT
      LAYER li1 ;
        RECT 1.135 3.445 1.305 5.135 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 9.200 5.525 ;
        RECT 1.585 4.465 1.755 5.355 ;
        RECT 2.160 4.705 2.330 5.355 ;
        RECT 2.620 4.265 2.790 5.035 ;
        RECT 1.585 4.095 2.790 4.265 ;
        RECT 0.685 2.805 0.855 3.775 ;
        RECT 1.585 2.805 1.755 3.775 ;
        RECT 0.605 2.635 0.855 2.805 ;
        RECT 1.525 2.635 1.755 2.805 ;
        RECT 2.160 2.805 2.330 3.895 ;
        RECT 2.620 3.565 2.790 4.095 ;
        RECT 2.805 3.285 2.975 3.385 ;
        RECT 3.195 3.285 3.365 5.035 ;
        RECT 3.645 4.705 3.815 5.355 ;
        RECT 2.500 3.115 3.365 3.285 ;
        RECT 3.645 2.805 3.815 3.815 ;
        RECT 4.095 3.485 4.265 5.035 ;
        RECT 6.025 3.185 6.195 5.035 ;
        RECT 6.675 4.705 6.845 5.355 ;
        RECT 7.325 3.185 7.495 5.035 ;
        RECT 6.025 3.015 7.495 3.185 ;
        RECT 2.160 2.635 2.615 2.805 ;
        RECT 3.365 2.635 3.815 2.805 ;
        RECT 4.015 2.655 4.345 2.825 ;
        RECT 0.595 1.665 0.765 2.255 ;
        RECT 2.345 1.925 2.515 2.635 ;
        RECT 1.280 1.475 1.610 1.645 ;
        RECT 1.360 0.085 1.530 1.475 ;
        RECT 1.925 0.990 2.255 1.160 ;
        RECT 2.005 0.405 2.175 0.735 ;
        RECT 2.805 0.405 2.975 1.835 ;
        RECT 4.095 1.735 4.265 2.655 ;
        RECT 6.025 1.925 6.195 3.015 ;
        RECT 4.095 1.565 4.575 1.735 ;
        RECT 3.605 0.405 3.775 0.735 ;
        RECT 4.405 0.405 4.575 1.565 ;
        RECT 6.675 0.770 6.845 2.255 ;
        RECT 7.325 1.925 7.495 3.015 ;
        RECT 8.550 1.160 8.720 4.335 ;
        RECT 8.470 0.990 8.800 1.160 ;
        RECT 5.205 0.405 5.375 0.735 ;
        RECT 8.325 0.405 8.495 0.735 ;
        RECT 8.775 0.085 8.945 0.735 ;
        RECT 0.000 -0.085 9.200 0.085 ;
      LAYER met1 ;
        RECT 4.065 4.320 4.295 4.395 ;
        RECT 8.520 4.320 8.750 4.395 ;
        RECT 4.065 4.180 8.750 4.320 ;
        RECT 4.065 4.105 4.295 4.180 ;
        RECT 8.520 4.105 8.750 4.180 ;
        RECT 2.730 3.140 3.050 3.460 ;
        RECT 5.995 2.160 6.225 2.235 ;
        RECT 5.510 2.020 6.225 2.160 ;
        RECT 0.520 1.590 0.840 1.910 ;
        RECT 2.730 1.590 3.050 1.910 ;
        RECT 5.510 1.370 5.650 2.020 ;
        RECT 5.995 1.945 6.225 2.020 ;
        RECT 1.975 1.230 5.650 1.370 ;
        RECT 1.975 0.930 2.205 1.230 ;
        RECT 6.600 0.860 6.920 1.180 ;
        RECT 1.975 0.425 8.525 0.715 ;
      LAYER met2 ;
        RECT 2.730 3.140 3.050 3.460 ;
        RECT 2.820 1.910 2.960 3.140 ;
        RECT 0.520 1.820 0.840 1.910 ;
        RECT 2.730 1.820 3.050 1.910 ;
        RECT 0.520 1.680 3.050 1.820 ;
        RECT 0.520 1.590 0.840 1.680 ;
        RECT 2.730 1.590 3.050 1.680 ;
  END
END lsupiso_1
END LIBRARY
