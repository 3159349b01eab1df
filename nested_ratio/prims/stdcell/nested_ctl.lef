VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE nested_ctl_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 7.320 ;
END nested_ctl_site

MACRO inv_x1
  CLASS CORE ;
  FOREIGN inv_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5525 ;
    PORT
      LAYER met2 ;
        RECT 0.530 1.595 0.850 4.655 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.070 1.190 0.390 5.105 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 1.380 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 1.380 0.205 ;
        RECT 0.385 0.780 0.555 1.470 ;
        RECT 0.825 0.780 0.995 1.470 ;
        RECT 0.525 1.640 0.855 1.810 ;
        RECT 0.515 4.440 0.865 4.610 ;
        RECT 0.285 4.825 0.455 6.165 ;
        RECT 0.925 4.825 1.095 6.165 ;
        RECT 0.000 7.115 1.380 7.525 ;
    LAYER met1 ;
        RECT 0.795 0.240 1.025 1.450 ;
        RECT 0.355 0.800 0.585 1.190 ;
        RECT 0.070 1.190 0.585 1.450 ;
        RECT 0.530 1.595 0.850 1.855 ;
        RECT 0.530 4.395 0.850 4.655 ;
        RECT 0.070 4.845 0.485 5.105 ;
        RECT 0.895 4.845 1.125 7.080 ;
        RECT 0.255 5.105 0.485 6.145 ;
  END
END inv_x1

MACRO inv_x2
  CLASS CORE ;
  FOREIGN inv_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.1050 ;
    PORT
      LAYER met2 ;
        RECT 1.450 0.395 1.770 4.655 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.990 1.190 1.310 5.105 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 2.300 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 2.300 0.205 ;
        RECT 0.745 0.440 1.075 0.610 ;
        RECT 0.585 0.780 0.755 1.470 ;
        RECT 1.065 0.780 1.235 1.470 ;
        RECT 1.545 0.780 1.715 1.470 ;
        RECT 1.225 1.640 1.555 1.810 ;
        RECT 0.655 4.440 1.005 4.610 ;
        RECT 1.295 4.440 1.645 4.610 ;
        RECT 0.425 4.825 0.595 6.165 ;
        RECT 1.065 4.825 1.235 6.165 ;
        RECT 1.705 4.825 1.875 6.165 ;
        RECT 0.000 7.115 2.300 7.525 ;
    LAYER met1 ;
        RECT 1.515 0.240 1.745 1.450 ;
        RECT 0.765 0.395 1.290 0.655 ;
        RECT 0.510 0.800 0.830 1.060 ;
        RECT 1.035 0.800 1.265 1.190 ;
        RECT 0.555 1.060 0.785 1.450 ;
        RECT 0.990 1.190 1.310 1.450 ;
        RECT 1.245 1.595 1.770 1.855 ;
        RECT 1.450 4.395 1.770 4.655 ;
        RECT 0.675 4.410 1.450 4.640 ;
        RECT 0.395 4.845 0.625 7.080 ;
        RECT 0.990 4.845 1.310 5.105 ;
        RECT 1.675 4.845 1.905 7.080 ;
        RECT 1.035 5.105 1.265 6.145 ;
    LAYER met2 ;
        RECT 0.510 -0.130 0.830 1.060 ;
        RECT 0.970 0.395 1.450 0.655 ;
  END
END inv_x2

MACRO nand2_x1
  CLASS CORE ;
  FOREIGN nand2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5810 ;
    PORT
      LAYER met2 ;
        RECT 0.530 1.595 0.850 4.655 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5810 ;
    PORT
      LAYER met2 ;
        RECT 1.910 1.595 2.230 4.655 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.070 1.190 0.390 5.105 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 2.760 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 2.760 0.205 ;
        RECT 0.385 0.590 0.555 1.470 ;
        RECT 0.825 0.590 0.995 1.470 ;
        RECT 1.765 0.590 1.935 1.470 ;
        RECT 2.205 0.590 2.375 1.470 ;
        RECT 0.525 1.640 0.855 1.810 ;
        RECT 1.905 1.640 2.235 1.810 ;
        RECT 0.515 4.440 0.865 4.610 ;
        RECT 1.895 4.440 2.245 4.610 ;
        RECT 0.285 4.825 0.455 6.165 ;
        RECT 0.925 4.825 1.095 6.165 ;
        RECT 1.665 4.825 1.835 6.165 ;
        RECT 2.305 4.825 2.475 6.165 ;
        RECT 0.000 7.115 2.760 7.525 ;
    LAYER met1 ;
        RECT 2.175 0.240 2.405 1.450 ;
        RECT 0.355 0.610 0.585 1.190 ;
        RECT 0.795 0.610 1.025 1.190 ;
        RECT 1.735 0.610 1.965 1.190 ;
        RECT 0.070 1.190 0.585 1.450 ;
        RECT 0.795 1.190 1.310 1.450 ;
        RECT 1.450 1.190 1.965 1.450 ;
        RECT 0.530 1.595 0.850 1.855 ;
        RECT 1.910 1.595 2.230 1.855 ;
        RECT 0.990 1.995 1.770 2.255 ;
        RECT 0.070 2.395 1.770 2.655 ;
        RECT 0.530 4.395 0.850 4.655 ;
        RECT 1.910 4.395 2.230 4.655 ;
        RECT 0.070 4.845 0.485 5.105 ;
        RECT 0.895 4.845 1.125 7.080 ;
        RECT 1.450 4.845 1.865 5.105 ;
        RECT 2.275 4.845 2.505 7.080 ;
        RECT 0.255 5.105 0.485 6.145 ;
        RECT 1.635 5.105 1.865 6.145 ;
    LAYER met2 ;
        RECT 0.990 1.190 1.310 2.255 ;
        RECT 1.450 1.190 1.770 2.255 ;
        RECT 1.450 2.395 1.770 5.105 ;
  END
END nand2_x1

MACRO nor2_x1
  CLASS CORE ;
  FOREIGN nor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7975 ;
    PORT
      LAYER met2 ;
        RECT 0.530 1.595 0.850 4.655 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7975 ;
    PORT
      LAYER met2 ;
        RECT 1.910 1.595 2.230 4.655 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.070 1.190 0.390 5.105 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 2.760 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 2.760 0.205 ;
        RECT 0.385 0.780 0.555 1.470 ;
        RECT 0.825 0.780 0.995 1.470 ;
        RECT 1.765 0.780 1.935 1.470 ;
        RECT 2.205 0.780 2.375 1.470 ;
        RECT 0.525 1.640 0.855 1.810 ;
        RECT 1.905 1.640 2.235 1.810 ;
        RECT 0.515 4.440 0.865 4.610 ;
        RECT 1.895 4.440 2.245 4.610 ;
        RECT 0.285 4.825 0.455 6.865 ;
        RECT 0.925 4.825 1.095 6.865 ;
        RECT 1.665 4.825 1.835 6.865 ;
        RECT 2.305 4.825 2.475 6.865 ;
        RECT 0.000 7.115 2.760 7.525 ;
    LAYER met1 ;
        RECT 0.795 0.240 1.025 1.450 ;
        RECT 2.175 0.240 2.405 1.450 ;
        RECT 0.355 0.800 0.585 1.190 ;
        RECT 1.735 0.800 1.965 1.190 ;
        RECT 0.070 1.190 0.585 1.450 ;
        RECT 1.450 1.190 1.965 1.450 ;
        RECT 0.530 1.595 0.850 1.855 ;
        RECT 1.910 1.595 2.230 1.855 ;
        RECT 0.070 1.995 1.770 2.255 ;
        RECT 0.990 2.395 1.770 2.655 ;
        RECT 0.530 4.395 0.850 4.655 ;
        RECT 1.910 4.395 2.230 4.655 ;
        RECT 0.070 4.845 0.485 5.105 ;
        RECT 0.895 4.845 1.310 5.105 ;
        RECT 1.450 4.845 1.865 5.105 ;
        RECT 2.275 4.845 2.505 7.080 ;
        RECT 0.255 5.105 0.485 6.845 ;
        RECT 0.895 5.105 1.125 6.845 ;
        RECT 1.635 5.105 1.865 6.845 ;
    LAYER met2 ;
        RECT 1.450 1.190 1.770 2.255 ;
        RECT 0.990 2.395 1.310 5.105 ;
        RECT 1.450 2.395 1.770 5.105 ;
  END
END nor2_x1

MACRO xor2_x1
  CLASS CORE ;
  FOREIGN xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9380 ;
    PORT
      LAYER met2 ;
        RECT 0.530 1.595 0.850 4.655 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9380 ;
    PORT
      LAYER met2 ;
        RECT 4.670 1.595 4.990 4.655 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.450 1.190 1.770 5.105 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 8.280 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 8.280 0.205 ;
        RECT 1.765 0.590 1.935 1.470 ;
        RECT 2.205 0.590 2.375 1.470 ;
        RECT 3.145 0.590 3.315 1.470 ;
        RECT 3.585 0.590 3.755 1.470 ;
        RECT 4.525 0.590 4.695 1.470 ;
        RECT 4.965 0.590 5.135 1.470 ;
        RECT 5.905 0.590 6.075 1.470 ;
        RECT 6.345 0.590 6.515 1.470 ;
        RECT 0.385 1.010 0.555 1.470 ;
        RECT 0.825 1.010 0.995 1.470 ;
        RECT 7.285 1.010 7.455 1.470 ;
        RECT 7.725 1.010 7.895 1.470 ;
        RECT 0.525 1.640 0.855 1.810 ;
        RECT 1.905 1.640 2.235 1.810 ;
        RECT 3.285 1.640 3.615 1.810 ;
        RECT 4.665 1.640 4.995 1.810 ;
        RECT 6.045 1.640 6.375 1.810 ;
        RECT 7.425 1.640 7.755 1.810 ;
        RECT 0.515 4.440 0.865 4.610 ;
        RECT 1.895 4.440 2.245 4.610 ;
        RECT 3.275 4.440 3.625 4.610 ;
        RECT 4.655 4.440 5.005 4.610 ;
        RECT 6.035 4.440 6.385 4.610 ;
        RECT 7.415 4.440 7.765 4.610 ;
        RECT 0.285 4.825 0.455 5.705 ;
        RECT 0.925 4.825 1.095 5.705 ;
        RECT 1.665 4.825 1.835 6.165 ;
        RECT 2.305 4.825 2.475 6.165 ;
        RECT 3.045 4.825 3.215 6.165 ;
        RECT 3.685 4.825 3.855 6.165 ;
        RECT 4.425 4.825 4.595 6.165 ;
        RECT 5.065 4.825 5.235 6.165 ;
        RECT 5.805 4.825 5.975 6.165 ;
        RECT 6.445 4.825 6.615 6.165 ;
        RECT 7.185 4.825 7.355 5.705 ;
        RECT 7.825 4.825 7.995 5.705 ;
        RECT 0.000 7.115 8.280 7.525 ;
    LAYER met1 ;
        RECT 0.355 0.240 0.585 1.450 ;
        RECT 4.935 0.240 5.165 1.450 ;
        RECT 6.315 0.240 6.545 1.450 ;
        RECT 7.695 0.240 7.925 1.450 ;
        RECT 1.735 0.610 1.965 1.190 ;
        RECT 2.175 0.610 2.405 1.190 ;
        RECT 3.115 0.610 3.345 1.190 ;
        RECT 3.555 0.610 3.785 1.190 ;
        RECT 4.495 0.610 4.725 1.190 ;
        RECT 5.875 0.610 6.105 1.190 ;
        RECT 0.795 1.030 1.025 1.450 ;
        RECT 7.255 1.030 7.485 1.450 ;
        RECT 1.025 1.190 1.310 1.450 ;
        RECT 1.450 1.190 1.965 1.450 ;
        RECT 2.175 1.190 2.690 1.450 ;
        RECT 2.830 1.190 3.345 1.450 ;
        RECT 3.555 1.190 4.070 1.450 ;
        RECT 4.210 1.190 4.725 1.450 ;
        RECT 5.590 1.190 6.105 1.450 ;
        RECT 6.970 1.190 7.255 1.450 ;
        RECT 0.530 1.595 0.850 1.855 ;
        RECT 1.910 1.595 2.230 1.855 ;
        RECT 3.290 1.595 3.610 1.855 ;
        RECT 4.670 1.595 4.990 1.855 ;
        RECT 6.050 1.595 6.370 1.855 ;
        RECT 7.430 1.595 7.750 1.855 ;
        RECT 0.530 1.995 3.610 2.255 ;
        RECT 3.750 1.995 4.530 2.255 ;
        RECT 4.670 1.995 7.750 2.255 ;
        RECT 0.990 2.395 2.230 2.655 ;
        RECT 2.370 2.395 5.910 2.655 ;
        RECT 6.050 2.395 7.290 2.655 ;
        RECT 1.450 2.795 3.150 3.055 ;
        RECT 3.750 2.795 5.910 3.055 ;
        RECT 2.370 3.195 4.530 3.455 ;
        RECT 0.530 4.395 0.850 4.655 ;
        RECT 1.910 4.395 2.230 4.655 ;
        RECT 3.290 4.395 3.610 4.655 ;
        RECT 4.670 4.395 4.990 4.655 ;
        RECT 6.050 4.395 6.370 4.655 ;
        RECT 7.430 4.395 7.750 4.655 ;
        RECT 0.255 4.845 0.485 7.080 ;
        RECT 0.895 4.845 1.310 5.105 ;
        RECT 1.450 4.845 1.865 5.105 ;
        RECT 2.275 4.845 2.690 5.105 ;
        RECT 2.830 4.845 3.245 5.105 ;
        RECT 3.655 4.845 4.070 5.105 ;
        RECT 4.210 4.845 4.625 5.105 ;
        RECT 5.035 4.845 5.265 7.080 ;
        RECT 5.590 4.845 6.005 5.105 ;
        RECT 6.415 4.845 6.645 7.080 ;
        RECT 6.970 4.845 7.385 5.105 ;
        RECT 7.795 4.845 8.025 7.080 ;
        RECT 0.895 5.105 1.125 5.685 ;
        RECT 1.635 5.105 1.865 6.145 ;
        RECT 2.275 5.105 2.505 6.145 ;
        RECT 3.015 5.105 3.245 6.145 ;
        RECT 3.655 5.105 3.885 6.145 ;
        RECT 4.395 5.105 4.625 6.145 ;
        RECT 5.775 5.105 6.005 6.145 ;
        RECT 7.155 5.105 7.385 5.685 ;
    LAYER met2 ;
        RECT 0.990 1.190 1.310 5.105 ;
        RECT 2.370 1.190 2.690 2.655 ;
        RECT 2.830 1.190 3.150 5.105 ;
        RECT 3.750 1.190 4.070 2.255 ;
        RECT 4.210 1.190 4.530 2.255 ;
        RECT 5.590 1.190 5.910 2.655 ;
        RECT 6.970 1.190 7.290 5.105 ;
        RECT 1.910 1.595 2.230 4.655 ;
        RECT 3.290 1.595 3.610 4.655 ;
        RECT 6.050 1.595 6.370 4.655 ;
        RECT 7.430 1.595 7.750 4.655 ;
        RECT 3.750 2.795 4.070 5.105 ;
        RECT 5.590 2.795 5.910 5.105 ;
        RECT 2.370 3.195 2.690 5.105 ;
        RECT 4.210 3.195 4.530 5.105 ;
  END
END xor2_x1

MACRO mux2_x1
  CLASS CORE ;
  FOREIGN mux2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5525 ;
    PORT
      LAYER met2 ;
        RECT 3.290 1.595 3.610 4.655 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5525 ;
    PORT
      LAYER met2 ;
        RECT 6.050 1.595 6.370 4.655 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9095 ;
    PORT
      LAYER met2 ;
        RECT 0.530 1.595 0.850 4.655 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.970 1.190 7.290 5.105 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 8.280 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 8.280 0.205 ;
        RECT 1.765 0.780 1.935 1.470 ;
        RECT 2.205 0.780 2.375 1.470 ;
        RECT 3.145 0.780 3.315 1.470 ;
        RECT 3.585 0.780 3.755 1.470 ;
        RECT 4.525 0.780 4.695 1.470 ;
        RECT 4.965 0.780 5.135 1.470 ;
        RECT 5.905 0.780 6.075 1.470 ;
        RECT 6.345 0.780 6.515 1.470 ;
        RECT 7.285 0.780 7.455 1.470 ;
        RECT 7.725 0.780 7.895 1.470 ;
        RECT 0.385 1.010 0.555 1.470 ;
        RECT 0.825 1.010 0.995 1.470 ;
        RECT 0.525 1.640 0.855 1.810 ;
        RECT 1.905 1.640 2.235 1.810 ;
        RECT 3.285 1.640 3.615 1.810 ;
        RECT 4.665 1.640 4.995 1.810 ;
        RECT 6.045 1.640 6.375 1.810 ;
        RECT 7.425 1.640 7.755 1.810 ;
        RECT 0.515 4.440 0.865 4.610 ;
        RECT 1.895 4.440 2.245 4.610 ;
        RECT 3.275 4.440 3.625 4.610 ;
        RECT 4.655 4.440 5.005 4.610 ;
        RECT 6.035 4.440 6.385 4.610 ;
        RECT 7.415 4.440 7.765 4.610 ;
        RECT 0.285 4.825 0.455 5.705 ;
        RECT 0.925 4.825 1.095 5.705 ;
        RECT 1.665 4.825 1.835 6.165 ;
        RECT 2.305 4.825 2.475 6.165 ;
        RECT 3.045 4.825 3.215 6.165 ;
        RECT 3.685 4.825 3.855 6.165 ;
        RECT 4.425 4.825 4.595 6.165 ;
        RECT 5.065 4.825 5.235 6.165 ;
        RECT 5.805 4.825 5.975 6.165 ;
        RECT 6.445 4.825 6.615 6.165 ;
        RECT 7.185 4.825 7.355 6.165 ;
        RECT 7.825 4.825 7.995 6.165 ;
        RECT 0.000 7.115 8.280 7.525 ;
    LAYER met1 ;
        RECT 0.355 0.240 0.585 1.450 ;
        RECT 1.735 0.240 1.965 1.450 ;
        RECT 4.495 0.240 4.725 1.450 ;
        RECT 7.695 0.240 7.925 1.450 ;
        RECT 2.175 0.800 2.405 1.190 ;
        RECT 3.115 0.800 3.345 1.190 ;
        RECT 3.555 0.800 3.785 1.190 ;
        RECT 4.935 0.800 5.165 1.190 ;
        RECT 5.875 0.800 6.105 1.190 ;
        RECT 6.315 0.800 6.545 1.190 ;
        RECT 7.255 0.800 7.485 1.190 ;
        RECT 0.795 1.030 1.025 1.450 ;
        RECT 1.025 1.190 1.310 1.450 ;
        RECT 2.175 1.190 2.690 1.450 ;
        RECT 2.830 1.190 3.345 1.450 ;
        RECT 3.555 1.190 4.070 1.450 ;
        RECT 4.935 1.190 5.450 1.450 ;
        RECT 5.590 1.190 6.105 1.450 ;
        RECT 6.315 1.190 6.830 1.450 ;
        RECT 6.970 1.190 7.485 1.450 ;
        RECT 0.530 1.595 0.850 1.855 ;
        RECT 1.910 1.595 2.230 1.855 ;
        RECT 3.290 1.595 3.610 1.855 ;
        RECT 4.670 1.595 4.990 1.855 ;
        RECT 6.050 1.595 6.370 1.855 ;
        RECT 7.430 1.595 7.750 1.855 ;
        RECT 0.530 1.995 4.990 2.255 ;
        RECT 5.130 1.995 5.910 2.255 ;
        RECT 0.990 2.395 2.230 2.655 ;
        RECT 2.370 2.395 3.150 2.655 ;
        RECT 3.750 2.395 7.750 2.655 ;
        RECT 2.370 2.795 5.910 3.055 ;
        RECT 0.530 4.395 0.850 4.655 ;
        RECT 1.910 4.395 2.230 4.655 ;
        RECT 3.290 4.395 3.610 4.655 ;
        RECT 4.670 4.395 4.990 4.655 ;
        RECT 6.050 4.395 6.370 4.655 ;
        RECT 7.430 4.395 7.750 4.655 ;
        RECT 0.255 4.845 0.485 7.080 ;
        RECT 0.895 4.845 1.310 5.105 ;
        RECT 1.635 4.845 1.865 7.080 ;
        RECT 2.275 4.845 2.690 5.105 ;
        RECT 3.015 4.845 3.245 7.080 ;
        RECT 3.655 4.845 4.070 5.105 ;
        RECT 4.210 4.845 4.625 5.105 ;
        RECT 5.035 4.845 5.450 5.105 ;
        RECT 5.590 4.845 6.005 5.105 ;
        RECT 6.415 4.845 6.830 5.105 ;
        RECT 6.970 4.845 7.385 5.105 ;
        RECT 7.795 4.845 8.025 7.080 ;
        RECT 0.895 5.105 1.125 5.685 ;
        RECT 2.275 5.105 2.505 6.145 ;
        RECT 3.655 5.105 3.885 6.145 ;
        RECT 4.395 5.105 4.625 6.145 ;
        RECT 5.035 5.105 5.265 6.145 ;
        RECT 5.775 5.105 6.005 6.145 ;
        RECT 6.415 5.105 6.645 6.145 ;
        RECT 7.155 5.105 7.385 6.145 ;
    LAYER met2 ;
        RECT 0.990 1.190 1.310 5.105 ;
        RECT 2.370 1.190 2.690 2.655 ;
        RECT 2.830 1.190 3.150 2.655 ;
        RECT 3.750 1.190 4.070 2.655 ;
        RECT 5.130 1.190 5.450 2.255 ;
        RECT 5.590 1.190 5.910 2.255 ;
        RECT 6.510 1.190 6.830 5.105 ;
        RECT 1.910 1.595 2.230 4.655 ;
        RECT 4.670 1.595 4.990 4.655 ;
        RECT 7.430 1.595 7.750 4.655 ;
        RECT 4.210 2.395 4.530 5.105 ;
        RECT 2.370 2.795 2.690 5.105 ;
        RECT 3.750 2.795 4.070 5.105 ;
        RECT 5.130 2.795 5.450 5.105 ;
        RECT 5.590 2.795 5.910 5.105 ;
  END
END mux2_x1

MACRO dffr_x1
  CLASS CORE ;
  FOREIGN dffr_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.940 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 2.830 1.190 3.150 3.455 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3570 ;
    PORT
      LAYER met2 ;
        RECT 0.530 1.595 0.850 4.655 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 7.430 1.595 7.750 4.655 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.630 1.190 16.950 5.105 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 17.940 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 17.940 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 17.940 0.205 ;
        RECT 16.945 0.780 17.115 1.470 ;
        RECT 17.385 0.780 17.555 1.470 ;
        RECT 0.385 1.010 0.555 1.470 ;
        RECT 0.825 1.010 0.995 1.470 ;
        RECT 1.765 1.010 1.935 1.470 ;
        RECT 2.205 1.010 2.375 1.470 ;
        RECT 3.145 1.010 3.315 1.470 ;
        RECT 3.585 1.010 3.755 1.470 ;
        RECT 4.525 1.010 4.695 1.470 ;
        RECT 4.965 1.010 5.135 1.470 ;
        RECT 5.905 1.010 6.075 1.470 ;
        RECT 6.345 1.010 6.515 1.470 ;
        RECT 7.285 1.010 7.455 1.470 ;
        RECT 7.725 1.010 7.895 1.470 ;
        RECT 8.665 1.010 8.835 1.470 ;
        RECT 9.105 1.010 9.275 1.470 ;
        RECT 10.045 1.010 10.215 1.470 ;
        RECT 10.485 1.010 10.655 1.470 ;
        RECT 11.425 1.010 11.595 1.470 ;
        RECT 11.865 1.010 12.035 1.470 ;
        RECT 12.805 1.010 12.975 1.470 ;
        RECT 13.245 1.010 13.415 1.470 ;
        RECT 14.185 1.010 14.355 1.470 ;
        RECT 14.625 1.010 14.795 1.470 ;
        RECT 15.565 1.010 15.735 1.470 ;
        RECT 16.005 1.010 16.175 1.470 ;
        RECT 0.525 1.640 0.855 1.810 ;
        RECT 1.905 1.640 2.235 1.810 ;
        RECT 3.285 1.640 3.615 1.810 ;
        RECT 4.665 1.640 4.995 1.810 ;
        RECT 6.045 1.640 6.375 1.810 ;
        RECT 7.425 1.640 7.755 1.810 ;
        RECT 8.805 1.640 9.135 1.810 ;
        RECT 10.185 1.640 10.515 1.810 ;
        RECT 11.565 1.640 11.895 1.810 ;
        RECT 12.945 1.640 13.275 1.810 ;
        RECT 14.325 1.640 14.655 1.810 ;
        RECT 15.705 1.640 16.035 1.810 ;
        RECT 17.085 1.640 17.415 1.810 ;
        RECT 0.515 4.440 0.865 4.610 ;
        RECT 1.895 4.440 2.245 4.610 ;
        RECT 3.275 4.440 3.625 4.610 ;
        RECT 4.655 4.440 5.005 4.610 ;
        RECT 6.035 4.440 6.385 4.610 ;
        RECT 7.415 4.440 7.765 4.610 ;
        RECT 8.795 4.440 9.145 4.610 ;
        RECT 10.175 4.440 10.525 4.610 ;
        RECT 11.555 4.440 11.905 4.610 ;
        RECT 12.935 4.440 13.285 4.610 ;
        RECT 14.315 4.440 14.665 4.610 ;
        RECT 15.695 4.440 16.045 4.610 ;
        RECT 17.075 4.440 17.425 4.610 ;
        RECT 0.285 4.825 0.455 5.705 ;
        RECT 0.925 4.825 1.095 5.705 ;
        RECT 1.665 4.825 1.835 5.285 ;
        RECT 2.305 4.825 2.475 5.285 ;
        RECT 3.045 4.825 3.215 5.285 ;
        RECT 3.685 4.825 3.855 5.285 ;
        RECT 4.425 4.825 4.595 5.705 ;
        RECT 5.065 4.825 5.235 5.705 ;
        RECT 5.805 4.825 5.975 5.705 ;
        RECT 6.445 4.825 6.615 5.705 ;
        RECT 7.185 4.825 7.355 5.705 ;
        RECT 7.825 4.825 7.995 5.705 ;
        RECT 8.565 4.825 8.735 5.705 ;
        RECT 9.205 4.825 9.375 5.705 ;
        RECT 9.945 4.825 10.115 5.285 ;
        RECT 10.585 4.825 10.755 5.285 ;
        RECT 11.325 4.825 11.495 5.705 ;
        RECT 11.965 4.825 12.135 5.705 ;
        RECT 12.705 4.825 12.875 5.285 ;
        RECT 13.345 4.825 13.515 5.285 ;
        RECT 14.085 4.825 14.255 5.285 ;
        RECT 14.725 4.825 14.895 5.285 ;
        RECT 15.465 4.825 15.635 5.705 ;
        RECT 16.105 4.825 16.275 5.705 ;
        RECT 16.845 4.825 17.015 6.165 ;
        RECT 17.485 4.825 17.655 6.165 ;
        RECT 0.000 7.115 17.940 7.525 ;
    LAYER met1 ;
        RECT 0.355 0.240 0.585 1.450 ;
        RECT 1.735 0.240 1.965 1.450 ;
        RECT 7.695 0.240 7.925 1.450 ;
        RECT 8.635 0.240 8.865 1.450 ;
        RECT 12.775 0.240 13.005 1.450 ;
        RECT 15.975 0.240 16.205 1.450 ;
        RECT 17.355 0.240 17.585 1.450 ;
        RECT 16.915 0.800 17.145 1.190 ;
        RECT 0.795 1.030 1.025 1.450 ;
        RECT 2.175 1.030 2.405 1.450 ;
        RECT 3.115 1.030 3.345 1.450 ;
        RECT 3.555 1.030 3.785 1.450 ;
        RECT 4.495 1.030 4.725 1.450 ;
        RECT 4.935 1.030 5.165 1.450 ;
        RECT 5.875 1.030 6.105 1.450 ;
        RECT 6.315 1.030 6.545 1.450 ;
        RECT 7.255 1.030 7.485 1.450 ;
        RECT 9.075 1.030 9.305 1.450 ;
        RECT 10.015 1.030 10.245 1.450 ;
        RECT 10.455 1.030 10.685 1.450 ;
        RECT 11.395 1.030 11.625 1.450 ;
        RECT 11.835 1.030 12.065 1.450 ;
        RECT 13.215 1.030 13.445 1.450 ;
        RECT 14.155 1.030 14.385 1.450 ;
        RECT 14.595 1.030 14.825 1.450 ;
        RECT 15.535 1.030 15.765 1.450 ;
        RECT 1.025 1.190 1.310 1.450 ;
        RECT 2.405 1.190 2.690 1.450 ;
        RECT 2.830 1.190 3.115 1.450 ;
        RECT 3.785 1.190 4.070 1.450 ;
        RECT 4.210 1.190 4.495 1.450 ;
        RECT 5.165 1.190 5.450 1.450 ;
        RECT 5.590 1.190 5.875 1.450 ;
        RECT 6.545 1.190 6.830 1.450 ;
        RECT 6.970 1.190 7.255 1.450 ;
        RECT 9.305 1.190 9.590 1.450 ;
        RECT 9.730 1.190 10.015 1.450 ;
        RECT 10.685 1.190 10.970 1.450 ;
        RECT 11.110 1.190 11.395 1.450 ;
        RECT 12.065 1.190 12.350 1.450 ;
        RECT 13.445 1.190 13.730 1.450 ;
        RECT 13.870 1.190 14.155 1.450 ;
        RECT 14.825 1.190 15.110 1.450 ;
        RECT 15.250 1.190 15.535 1.450 ;
        RECT 16.630 1.190 17.145 1.450 ;
        RECT 0.530 1.595 0.850 1.855 ;
        RECT 1.910 1.595 2.230 1.855 ;
        RECT 3.290 1.595 3.610 1.855 ;
        RECT 4.670 1.595 4.990 1.855 ;
        RECT 6.050 1.595 6.370 1.855 ;
        RECT 7.430 1.595 7.750 1.855 ;
        RECT 8.810 1.595 9.130 1.855 ;
        RECT 10.190 1.595 10.510 1.855 ;
        RECT 11.570 1.595 11.890 1.855 ;
        RECT 12.950 1.595 13.270 1.855 ;
        RECT 14.330 1.595 14.650 1.855 ;
        RECT 15.710 1.595 16.030 1.855 ;
        RECT 17.090 1.595 17.410 1.855 ;
        RECT 0.990 1.995 11.890 2.255 ;
        RECT 12.030 1.995 15.110 2.255 ;
        RECT 1.910 2.395 12.350 2.655 ;
        RECT 13.410 2.395 14.190 2.655 ;
        RECT 14.330 2.395 15.570 2.655 ;
        RECT 2.370 2.795 4.530 3.055 ;
        RECT 4.670 2.795 10.510 3.055 ;
        RECT 10.650 2.795 14.190 3.055 ;
        RECT 2.830 3.195 4.530 3.455 ;
        RECT 6.510 3.195 7.290 3.455 ;
        RECT 7.430 3.195 13.270 3.455 ;
        RECT 2.370 3.595 3.150 3.855 ;
        RECT 3.750 3.595 6.370 3.855 ;
        RECT 9.730 3.595 17.410 3.855 ;
        RECT 0.530 4.395 0.850 4.655 ;
        RECT 1.910 4.395 2.230 4.655 ;
        RECT 3.290 4.395 3.610 4.655 ;
        RECT 4.670 4.395 4.990 4.655 ;
        RECT 6.050 4.395 6.370 4.655 ;
        RECT 7.430 4.395 7.750 4.655 ;
        RECT 8.810 4.395 9.130 4.655 ;
        RECT 10.190 4.395 10.510 4.655 ;
        RECT 11.570 4.395 11.890 4.655 ;
        RECT 12.950 4.395 13.270 4.655 ;
        RECT 14.330 4.395 14.650 4.655 ;
        RECT 15.710 4.395 16.030 4.655 ;
        RECT 17.090 4.395 17.410 4.655 ;
        RECT 0.255 4.845 0.485 7.080 ;
        RECT 0.895 4.845 1.310 5.105 ;
        RECT 1.635 4.845 1.865 7.080 ;
        RECT 2.275 4.845 2.505 5.265 ;
        RECT 2.505 4.845 2.690 5.105 ;
        RECT 2.830 4.845 3.015 5.105 ;
        RECT 3.015 4.845 3.245 5.265 ;
        RECT 3.655 4.845 3.885 5.265 ;
        RECT 3.885 4.845 4.070 5.105 ;
        RECT 4.210 4.845 4.625 5.105 ;
        RECT 5.035 4.845 5.450 5.105 ;
        RECT 5.590 4.845 6.005 5.105 ;
        RECT 6.415 4.845 6.645 7.080 ;
        RECT 7.155 4.845 7.385 7.080 ;
        RECT 7.795 4.845 8.210 5.105 ;
        RECT 8.350 4.845 8.765 5.105 ;
        RECT 9.175 4.845 9.405 7.080 ;
        RECT 9.730 4.845 9.915 5.105 ;
        RECT 9.915 4.845 10.145 5.265 ;
        RECT 10.555 4.845 10.785 5.265 ;
        RECT 10.785 4.845 10.970 5.105 ;
        RECT 11.110 4.845 11.525 5.105 ;
        RECT 11.935 4.845 12.350 5.105 ;
        RECT 12.490 4.845 12.675 5.105 ;
        RECT 12.675 4.845 12.905 5.265 ;
        RECT 13.315 4.845 13.545 7.080 ;
        RECT 13.870 4.845 14.055 5.105 ;
        RECT 14.055 4.845 14.285 5.265 ;
        RECT 14.695 4.845 14.925 7.080 ;
        RECT 15.250 4.845 15.665 5.105 ;
        RECT 16.075 4.845 16.305 7.080 ;
        RECT 16.630 4.845 17.045 5.105 ;
        RECT 17.455 4.845 17.685 7.080 ;
        RECT 0.895 5.105 1.125 5.685 ;
        RECT 4.395 5.105 4.625 5.685 ;
        RECT 5.035 5.105 5.265 5.685 ;
        RECT 5.775 5.105 6.005 5.685 ;
        RECT 7.795 5.105 8.025 5.685 ;
        RECT 8.535 5.105 8.765 5.685 ;
        RECT 11.295 5.105 11.525 5.685 ;
        RECT 11.935 5.105 12.165 5.685 ;
        RECT 15.435 5.105 15.665 5.685 ;
        RECT 16.815 5.105 17.045 6.145 ;
    LAYER met2 ;
        RECT 0.990 1.190 1.310 5.105 ;
        RECT 2.370 1.190 2.690 3.055 ;
        RECT 3.750 1.190 4.070 5.105 ;
        RECT 4.210 1.190 4.530 3.055 ;
        RECT 5.130 1.190 5.450 5.105 ;
        RECT 5.590 1.190 5.910 5.105 ;
        RECT 6.510 1.190 6.830 3.455 ;
        RECT 6.970 1.190 7.290 3.455 ;
        RECT 9.270 1.190 9.590 3.055 ;
        RECT 9.730 1.190 10.050 5.105 ;
        RECT 10.650 1.190 10.970 2.655 ;
        RECT 11.110 1.190 11.430 5.105 ;
        RECT 12.030 1.190 12.350 2.255 ;
        RECT 13.410 1.190 13.730 2.655 ;
        RECT 13.870 1.190 14.190 2.655 ;
        RECT 14.790 1.190 15.110 2.255 ;
        RECT 15.250 1.190 15.570 5.105 ;
        RECT 1.910 1.595 2.230 4.655 ;
        RECT 3.290 1.595 3.610 4.655 ;
        RECT 4.670 1.595 4.990 4.655 ;
        RECT 6.050 1.595 6.370 4.655 ;
        RECT 8.810 1.595 9.130 4.655 ;
        RECT 10.190 1.595 10.510 4.655 ;
        RECT 11.570 1.595 11.890 4.655 ;
        RECT 12.950 1.595 13.270 4.655 ;
        RECT 14.330 1.595 14.650 4.655 ;
        RECT 15.710 1.595 16.030 4.655 ;
        RECT 17.090 1.595 17.410 4.655 ;
        RECT 7.890 2.395 8.210 5.105 ;
        RECT 12.030 2.395 12.350 5.105 ;
        RECT 8.350 2.795 8.670 5.105 ;
        RECT 10.650 2.795 10.970 5.105 ;
        RECT 12.490 2.795 12.810 5.105 ;
        RECT 13.870 2.795 14.190 5.105 ;
        RECT 4.210 3.195 4.530 5.105 ;
        RECT 2.370 3.595 2.690 5.105 ;
        RECT 2.830 3.595 3.150 5.105 ;
  END
END dffr_x1

MACRO dffs_x1
  CLASS CORE ;
  FOREIGN dffs_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.940 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 3.750 1.190 4.070 3.855 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3570 ;
    PORT
      LAYER met2 ;
        RECT 0.530 1.595 0.850 4.655 ;
    END
  END CLK
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5670 ;
    PORT
      LAYER met2 ;
        RECT 8.810 1.595 9.130 4.655 ;
    END
  END SET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.630 1.190 16.950 5.105 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 17.940 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 17.940 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 17.940 0.205 ;
        RECT 16.945 0.780 17.115 1.470 ;
        RECT 17.385 0.780 17.555 1.470 ;
        RECT 0.385 1.010 0.555 1.470 ;
        RECT 0.825 1.010 0.995 1.470 ;
        RECT 1.765 1.010 1.935 1.470 ;
        RECT 2.205 1.010 2.375 1.470 ;
        RECT 3.145 1.010 3.315 1.470 ;
        RECT 3.585 1.010 3.755 1.470 ;
        RECT 4.525 1.010 4.695 1.470 ;
        RECT 4.965 1.010 5.135 1.470 ;
        RECT 5.905 1.010 6.075 1.470 ;
        RECT 6.345 1.010 6.515 1.470 ;
        RECT 7.285 1.010 7.455 1.470 ;
        RECT 7.725 1.010 7.895 1.470 ;
        RECT 8.665 1.010 8.835 1.470 ;
        RECT 9.105 1.010 9.275 1.470 ;
        RECT 10.045 1.010 10.215 1.470 ;
        RECT 10.485 1.010 10.655 1.470 ;
        RECT 11.425 1.010 11.595 1.470 ;
        RECT 11.865 1.010 12.035 1.470 ;
        RECT 12.805 1.010 12.975 1.470 ;
        RECT 13.245 1.010 13.415 1.470 ;
        RECT 14.185 1.010 14.355 1.470 ;
        RECT 14.625 1.010 14.795 1.470 ;
        RECT 15.565 1.010 15.735 1.470 ;
        RECT 16.005 1.010 16.175 1.470 ;
        RECT 0.525 1.640 0.855 1.810 ;
        RECT 1.905 1.640 2.235 1.810 ;
        RECT 3.285 1.640 3.615 1.810 ;
        RECT 4.665 1.640 4.995 1.810 ;
        RECT 6.045 1.640 6.375 1.810 ;
        RECT 7.425 1.640 7.755 1.810 ;
        RECT 8.805 1.640 9.135 1.810 ;
        RECT 10.185 1.640 10.515 1.810 ;
        RECT 11.565 1.640 11.895 1.810 ;
        RECT 12.945 1.640 13.275 1.810 ;
        RECT 14.325 1.640 14.655 1.810 ;
        RECT 15.705 1.640 16.035 1.810 ;
        RECT 17.085 1.640 17.415 1.810 ;
        RECT 0.515 4.440 0.865 4.610 ;
        RECT 1.895 4.440 2.245 4.610 ;
        RECT 3.275 4.440 3.625 4.610 ;
        RECT 4.655 4.440 5.005 4.610 ;
        RECT 6.035 4.440 6.385 4.610 ;
        RECT 7.415 4.440 7.765 4.610 ;
        RECT 8.795 4.440 9.145 4.610 ;
        RECT 10.175 4.440 10.525 4.610 ;
        RECT 11.555 4.440 11.905 4.610 ;
        RECT 12.935 4.440 13.285 4.610 ;
        RECT 14.315 4.440 14.665 4.610 ;
        RECT 15.695 4.440 16.045 4.610 ;
        RECT 17.075 4.440 17.425 4.610 ;
        RECT 0.285 4.825 0.455 5.705 ;
        RECT 0.925 4.825 1.095 5.705 ;
        RECT 1.665 4.825 1.835 5.705 ;
        RECT 2.305 4.825 2.475 5.705 ;
        RECT 3.045 4.825 3.215 5.285 ;
        RECT 3.685 4.825 3.855 5.285 ;
        RECT 4.425 4.825 4.595 5.705 ;
        RECT 5.065 4.825 5.235 5.705 ;
        RECT 5.805 4.825 5.975 5.705 ;
        RECT 6.445 4.825 6.615 5.705 ;
        RECT 7.185 4.825 7.355 5.285 ;
        RECT 7.825 4.825 7.995 5.285 ;
        RECT 8.565 4.825 8.735 5.285 ;
        RECT 9.205 4.825 9.375 5.285 ;
        RECT 9.945 4.825 10.115 5.285 ;
        RECT 10.585 4.825 10.755 5.285 ;
        RECT 11.325 4.825 11.495 5.705 ;
        RECT 11.965 4.825 12.135 5.705 ;
        RECT 12.705 4.825 12.875 5.285 ;
        RECT 13.345 4.825 13.515 5.285 ;
        RECT 14.085 4.825 14.255 5.705 ;
        RECT 14.725 4.825 14.895 5.705 ;
        RECT 15.465 4.825 15.635 5.705 ;
        RECT 16.105 4.825 16.275 5.705 ;
        RECT 16.845 4.825 17.015 6.165 ;
        RECT 17.485 4.825 17.655 6.165 ;
        RECT 0.000 7.115 17.940 7.525 ;
    LAYER met1 ;
        RECT 0.355 0.240 0.585 1.450 ;
        RECT 1.735 0.240 1.965 1.450 ;
        RECT 5.875 0.240 6.105 1.450 ;
        RECT 9.075 0.240 9.305 1.450 ;
        RECT 13.215 0.240 13.445 1.450 ;
        RECT 14.155 0.240 14.385 1.450 ;
        RECT 17.355 0.240 17.585 1.450 ;
        RECT 16.915 0.800 17.145 1.190 ;
        RECT 0.795 1.030 1.025 1.450 ;
        RECT 2.175 1.030 2.405 1.450 ;
        RECT 3.115 1.030 3.345 1.450 ;
        RECT 3.555 1.030 3.785 1.450 ;
        RECT 4.495 1.030 4.725 1.450 ;
        RECT 4.935 1.030 5.165 1.450 ;
        RECT 6.315 1.030 6.545 1.450 ;
        RECT 7.255 1.030 7.485 1.450 ;
        RECT 7.695 1.030 7.925 1.450 ;
        RECT 8.635 1.030 8.865 1.450 ;
        RECT 10.015 1.030 10.245 1.450 ;
        RECT 10.455 1.030 10.685 1.450 ;
        RECT 11.395 1.030 11.625 1.450 ;
        RECT 11.835 1.030 12.065 1.450 ;
        RECT 12.775 1.030 13.005 1.450 ;
        RECT 14.595 1.030 14.825 1.450 ;
        RECT 15.535 1.030 15.765 1.450 ;
        RECT 15.975 1.030 16.205 1.450 ;
        RECT 1.025 1.190 1.310 1.450 ;
        RECT 2.405 1.190 2.690 1.450 ;
        RECT 2.830 1.190 3.115 1.450 ;
        RECT 3.785 1.190 4.070 1.450 ;
        RECT 4.210 1.190 4.495 1.450 ;
        RECT 5.165 1.190 5.450 1.450 ;
        RECT 6.545 1.190 6.830 1.450 ;
        RECT 6.970 1.190 7.255 1.450 ;
        RECT 7.925 1.190 8.210 1.450 ;
        RECT 8.350 1.190 8.635 1.450 ;
        RECT 9.730 1.190 10.015 1.450 ;
        RECT 10.685 1.190 10.970 1.450 ;
        RECT 11.110 1.190 11.395 1.450 ;
        RECT 12.065 1.190 12.350 1.450 ;
        RECT 12.490 1.190 12.775 1.450 ;
        RECT 14.825 1.190 15.110 1.450 ;
        RECT 15.250 1.190 15.535 1.450 ;
        RECT 16.205 1.190 16.490 1.450 ;
        RECT 16.630 1.190 17.145 1.450 ;
        RECT 0.530 1.595 0.850 1.855 ;
        RECT 1.910 1.595 2.230 1.855 ;
        RECT 3.290 1.595 3.610 1.855 ;
        RECT 4.670 1.595 4.990 1.855 ;
        RECT 6.050 1.595 6.370 1.855 ;
        RECT 7.430 1.595 7.750 1.855 ;
        RECT 8.810 1.595 9.130 1.855 ;
        RECT 10.190 1.595 10.510 1.855 ;
        RECT 11.570 1.595 11.890 1.855 ;
        RECT 12.950 1.595 13.270 1.855 ;
        RECT 14.330 1.595 14.650 1.855 ;
        RECT 15.710 1.595 16.030 1.855 ;
        RECT 17.090 1.595 17.410 1.855 ;
        RECT 0.990 1.995 11.890 2.255 ;
        RECT 12.030 1.995 12.810 2.255 ;
        RECT 12.950 1.995 16.490 2.255 ;
        RECT 2.370 2.395 10.510 2.655 ;
        RECT 14.790 2.395 15.570 2.655 ;
        RECT 5.130 2.795 7.290 3.055 ;
        RECT 7.890 2.795 8.670 3.055 ;
        RECT 8.810 2.795 14.650 3.055 ;
        RECT 2.830 3.195 6.370 3.455 ;
        RECT 9.730 3.195 17.410 3.455 ;
        RECT 3.750 3.595 4.530 3.855 ;
        RECT 6.510 3.595 11.430 3.855 ;
        RECT 3.750 3.995 8.670 4.255 ;
        RECT 10.650 3.995 12.810 4.255 ;
        RECT 0.530 4.395 0.850 4.655 ;
        RECT 1.910 4.395 2.230 4.655 ;
        RECT 3.290 4.395 3.610 4.655 ;
        RECT 4.670 4.395 4.990 4.655 ;
        RECT 6.050 4.395 6.370 4.655 ;
        RECT 7.430 4.395 7.750 4.655 ;
        RECT 8.810 4.395 9.130 4.655 ;
        RECT 10.190 4.395 10.510 4.655 ;
        RECT 11.570 4.395 11.890 4.655 ;
        RECT 12.950 4.395 13.270 4.655 ;
        RECT 14.330 4.395 14.650 4.655 ;
        RECT 15.710 4.395 16.030 4.655 ;
        RECT 17.090 4.395 17.410 4.655 ;
        RECT 0.255 4.845 0.485 7.080 ;
        RECT 0.895 4.845 1.310 5.105 ;
        RECT 1.635 4.845 1.865 7.080 ;
        RECT 2.275 4.845 2.690 5.105 ;
        RECT 2.830 4.845 3.015 5.105 ;
        RECT 3.015 4.845 3.245 5.265 ;
        RECT 3.655 4.845 3.885 5.265 ;
        RECT 3.885 4.845 4.070 5.105 ;
        RECT 4.210 4.845 4.625 5.105 ;
        RECT 5.035 4.845 5.450 5.105 ;
        RECT 5.775 4.845 6.005 7.080 ;
        RECT 6.415 4.845 6.830 5.105 ;
        RECT 6.970 4.845 7.155 5.105 ;
        RECT 7.155 4.845 7.385 5.265 ;
        RECT 7.795 4.845 8.025 7.080 ;
        RECT 8.350 4.845 8.535 5.105 ;
        RECT 8.535 4.845 8.765 5.265 ;
        RECT 9.175 4.845 9.405 7.080 ;
        RECT 9.730 4.845 9.915 5.105 ;
        RECT 9.915 4.845 10.145 5.265 ;
        RECT 10.555 4.845 10.785 5.265 ;
        RECT 10.785 4.845 10.970 5.105 ;
        RECT 11.110 4.845 11.525 5.105 ;
        RECT 11.935 4.845 12.350 5.105 ;
        RECT 12.490 4.845 12.675 5.105 ;
        RECT 12.675 4.845 12.905 5.265 ;
        RECT 13.315 4.845 13.545 7.080 ;
        RECT 13.870 4.845 14.285 5.105 ;
        RECT 14.695 4.845 14.925 7.080 ;
        RECT 15.435 4.845 15.665 7.080 ;
        RECT 16.075 4.845 16.490 5.105 ;
        RECT 16.630 4.845 17.045 5.105 ;
        RECT 17.455 4.845 17.685 7.080 ;
        RECT 0.895 5.105 1.125 5.685 ;
        RECT 2.275 5.105 2.505 5.685 ;
        RECT 4.395 5.105 4.625 5.685 ;
        RECT 5.035 5.105 5.265 5.685 ;
        RECT 6.415 5.105 6.645 5.685 ;
        RECT 11.295 5.105 11.525 5.685 ;
        RECT 11.935 5.105 12.165 5.685 ;
        RECT 14.055 5.105 14.285 5.685 ;
        RECT 16.075 5.105 16.305 5.685 ;
        RECT 16.815 5.105 17.045 6.145 ;
    LAYER met2 ;
        RECT 0.990 1.190 1.310 5.105 ;
        RECT 2.370 1.190 2.690 5.105 ;
        RECT 2.830 1.190 3.150 5.105 ;
        RECT 4.210 1.190 4.530 3.455 ;
        RECT 5.130 1.190 5.450 3.055 ;
        RECT 6.510 1.190 6.830 5.105 ;
        RECT 6.970 1.190 7.290 3.055 ;
        RECT 7.890 1.190 8.210 3.055 ;
        RECT 8.350 1.190 8.670 3.055 ;
        RECT 9.730 1.190 10.050 5.105 ;
        RECT 10.650 1.190 10.970 3.855 ;
        RECT 11.110 1.190 11.430 3.455 ;
        RECT 12.030 1.190 12.350 2.255 ;
        RECT 12.490 1.190 12.810 2.255 ;
        RECT 14.790 1.190 15.110 2.655 ;
        RECT 15.250 1.190 15.570 2.655 ;
        RECT 16.170 1.190 16.490 5.105 ;
        RECT 1.910 1.595 2.230 4.655 ;
        RECT 3.290 1.595 3.610 4.655 ;
        RECT 4.670 1.595 4.990 4.655 ;
        RECT 6.050 1.595 6.370 4.655 ;
        RECT 7.430 1.595 7.750 4.655 ;
        RECT 10.190 1.595 10.510 4.655 ;
        RECT 11.570 1.595 11.890 4.655 ;
        RECT 12.950 1.595 13.270 4.655 ;
        RECT 14.330 1.595 14.650 4.655 ;
        RECT 15.710 1.595 16.030 4.655 ;
        RECT 17.090 1.595 17.410 4.655 ;
        RECT 13.870 1.995 14.190 5.105 ;
        RECT 5.130 3.195 5.450 5.105 ;
        RECT 12.030 3.195 12.350 5.105 ;
        RECT 4.210 3.595 4.530 5.105 ;
        RECT 11.110 3.595 11.430 5.105 ;
        RECT 3.750 3.995 4.070 5.105 ;
        RECT 6.970 3.995 7.290 5.105 ;
        RECT 8.350 3.995 8.670 5.105 ;
        RECT 10.650 3.995 10.970 5.105 ;
        RECT 12.490 3.995 12.810 5.105 ;
  END
END dffs_x1

MACRO tiehi
  CLASS CORE TIEHIGH ;
  FOREIGN tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.070 1.995 0.390 5.105 ;
    END
  END HI
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 1.380 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 1.380 0.205 ;
        RECT 0.385 1.010 0.555 1.470 ;
        RECT 0.825 1.010 0.995 1.470 ;
        RECT 0.525 1.640 0.855 1.810 ;
        RECT 0.515 4.440 0.865 4.610 ;
        RECT 0.285 4.825 0.455 5.705 ;
        RECT 0.925 4.825 1.095 5.705 ;
        RECT 0.000 7.115 1.380 7.525 ;
    LAYER met1 ;
        RECT 0.355 0.240 0.585 1.450 ;
        RECT 0.795 1.030 1.025 1.450 ;
        RECT 1.025 1.190 1.310 1.450 ;
        RECT 0.530 1.595 0.850 1.855 ;
        RECT 0.070 1.995 0.850 2.255 ;
        RECT 0.530 2.395 1.310 2.655 ;
        RECT 0.530 4.395 0.850 4.655 ;
        RECT 0.070 4.845 0.485 5.105 ;
        RECT 0.895 4.845 1.125 7.080 ;
        RECT 0.255 5.105 0.485 5.685 ;
    LAYER met2 ;
        RECT 0.990 1.190 1.310 2.655 ;
        RECT 0.530 1.595 0.850 2.255 ;
        RECT 0.530 2.395 0.850 4.655 ;
  END
END tiehi

MACRO tielo
  CLASS CORE TIELOW ;
  FOREIGN tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.530 2.395 0.850 4.655 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 1.380 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 1.380 0.205 ;
        RECT 0.385 1.010 0.555 1.470 ;
        RECT 0.825 1.010 0.995 1.470 ;
        RECT 0.525 1.640 0.855 1.810 ;
        RECT 0.515 4.440 0.865 4.610 ;
        RECT 0.285 4.825 0.455 5.705 ;
        RECT 0.925 4.825 1.095 5.705 ;
        RECT 0.000 7.115 1.380 7.525 ;
    LAYER met1 ;
        RECT 0.355 0.240 0.585 1.450 ;
        RECT 0.795 1.030 1.025 1.450 ;
        RECT 1.025 1.190 1.310 1.450 ;
        RECT 0.530 1.595 0.850 1.855 ;
        RECT 0.070 1.995 0.850 2.255 ;
        RECT 0.530 2.395 1.310 2.655 ;
        RECT 0.530 4.395 0.850 4.655 ;
        RECT 0.070 4.845 0.485 5.105 ;
        RECT 0.895 4.845 1.125 7.080 ;
        RECT 0.255 5.105 0.485 5.685 ;
    LAYER met2 ;
        RECT 0.990 1.190 1.310 2.655 ;
        RECT 0.530 1.595 0.850 2.255 ;
        RECT 0.070 1.995 0.390 5.105 ;
  END
END tielo

MACRO fill_x1
  CLASS CORE SPACER ;
  FOREIGN fill_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 7.320 ;
  SYMMETRY X Y ;
  SITE nested_ctl_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.080 0.460 7.560 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
        RECT 0.000 -0.205 0.460 0.205 ;
        RECT 0.000 7.115 0.460 7.525 ;
  END
END fill_x1

END LIBRARY
