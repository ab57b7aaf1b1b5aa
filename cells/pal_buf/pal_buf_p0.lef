VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pal_buf_p0
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pal_buf_p0 0 0 ;
  SIZE 12.960 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.990 1.775 5.910 1.985 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 7.050 5.575 10.970 5.785 ;
    END
  END AB
  PIN F
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 6.090 1.735 6.300 2.800 ;
    END
  END F
  PIN FB
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 6.660 4.760 6.870 5.825 ;
    END
  END FB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.240 3.090 12.720 3.470 ;
    END
  END PC
  PIN PCB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.240 4.090 12.720 4.470 ;
    END
  END PCB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.960 0.220 ;
        RECT 0.000 7.340 12.960 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.710 0.220 0.870 1.900 ;
      RECT 0.710 5.660 0.870 7.340 ;
      RECT 1.050 1.345 2.460 1.555 ;
      RECT 1.050 1.555 1.210 3.245 ;
      RECT 1.220 0.490 1.380 1.345 ;
      RECT 1.595 0.955 2.030 1.165 ;
      RECT 1.990 1.985 2.150 3.245 ;
      RECT 2.100 0.220 2.260 0.750 ;
      RECT 2.300 0.930 2.460 1.345 ;
      RECT 2.330 3.035 5.480 3.195 ;
      RECT 2.645 1.305 2.855 1.595 ;
      RECT 2.670 0.490 2.830 1.305 ;
      RECT 5.255 4.525 5.545 4.735 ;
      RECT 5.320 2.985 5.480 3.035 ;
      RECT 5.320 3.195 5.480 3.245 ;
      RECT 5.320 4.180 6.040 4.340 ;
      RECT 5.320 4.340 5.480 4.525 ;
      RECT 5.320 4.735 5.480 5.080 ;
      RECT 5.335 0.515 5.770 0.725 ;
      RECT 5.750 0.930 5.910 1.775 ;
      RECT 6.065 4.550 6.325 4.710 ;
      RECT 6.090 5.965 6.300 6.255 ;
      RECT 6.115 0.490 6.275 1.735 ;
      RECT 6.115 2.800 6.275 3.220 ;
      RECT 6.115 3.220 6.610 3.380 ;
      RECT 6.115 4.710 6.275 5.965 ;
      RECT 6.350 4.180 6.845 4.340 ;
      RECT 6.635 2.850 6.895 3.010 ;
      RECT 6.660 1.305 6.870 1.595 ;
      RECT 6.685 1.595 6.845 2.850 ;
      RECT 6.685 4.340 6.845 4.760 ;
      RECT 6.685 5.825 6.845 7.070 ;
      RECT 6.920 3.220 7.640 3.380 ;
      RECT 7.050 5.785 7.210 6.630 ;
      RECT 7.190 6.835 7.625 7.045 ;
      RECT 7.415 2.825 7.705 3.035 ;
      RECT 7.480 2.480 7.640 2.825 ;
      RECT 7.480 3.035 7.640 3.220 ;
      RECT 7.480 4.315 7.640 4.365 ;
      RECT 7.480 4.365 10.630 4.525 ;
      RECT 7.480 4.525 7.640 4.575 ;
      RECT 10.105 5.965 10.315 6.255 ;
      RECT 10.130 6.255 10.290 7.070 ;
      RECT 10.500 6.005 11.910 6.215 ;
      RECT 10.500 6.215 10.660 6.630 ;
      RECT 10.700 6.810 10.860 7.340 ;
      RECT 10.810 4.315 10.970 5.575 ;
      RECT 10.930 6.395 11.365 6.605 ;
      RECT 11.580 6.215 11.740 7.070 ;
      RECT 11.750 4.315 11.910 6.005 ;
      RECT 12.090 0.220 12.250 1.900 ;
      RECT 12.090 5.660 12.250 7.340 ;
    LAYER Metal2 ;
      RECT 1.595 0.475 7.705 0.765 ;
      RECT 1.595 0.765 1.885 1.165 ;
      RECT 2.605 1.345 6.910 1.555 ;
      RECT 2.750 1.305 6.765 1.345 ;
      RECT 2.750 1.555 6.765 1.595 ;
      RECT 5.255 4.135 5.545 6.795 ;
      RECT 5.255 6.795 11.365 7.085 ;
      RECT 6.050 6.005 10.355 6.215 ;
      RECT 6.195 5.965 10.210 6.005 ;
      RECT 6.195 6.215 10.210 6.255 ;
      RECT 7.415 0.765 7.705 3.425 ;
      RECT 11.075 6.395 11.365 6.795 ;
    LAYER Metal3 ;
      RECT 0.000 3.090 0.240 3.470 ;
      RECT 0.000 4.090 0.240 4.470 ;
      RECT 12.720 3.090 12.960 3.470 ;
      RECT 12.720 4.090 12.960 4.470 ;
  END
END pal_buf_p0

END LIBRARY
