VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pal_buf_p1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pal_buf_p1 0 0 ;
  SIZE 12.960 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.050 1.345 5.910 1.555 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 7.050 6.005 11.910 6.215 ;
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
      RECT 1.050 1.555 1.210 3.245 ;
      RECT 1.925 1.750 2.215 1.960 ;
      RECT 1.990 1.960 2.150 3.245 ;
      RECT 2.330 3.035 5.480 3.195 ;
      RECT 3.850 4.525 5.480 4.735 ;
      RECT 4.305 6.030 5.910 6.190 ;
      RECT 4.305 6.190 4.465 6.860 ;
      RECT 4.305 6.860 4.875 7.020 ;
      RECT 4.895 6.395 5.330 6.605 ;
      RECT 5.320 2.985 5.480 3.035 ;
      RECT 5.320 3.195 5.480 3.245 ;
      RECT 5.320 4.180 6.040 4.340 ;
      RECT 5.320 4.340 5.480 4.525 ;
      RECT 5.320 4.735 5.480 5.080 ;
      RECT 5.335 0.515 5.770 0.725 ;
      RECT 5.545 6.810 5.705 7.340 ;
      RECT 5.725 5.560 5.935 5.850 ;
      RECT 5.750 0.930 5.910 1.345 ;
      RECT 5.750 5.850 5.910 6.030 ;
      RECT 5.750 6.190 5.910 6.630 ;
      RECT 6.065 4.550 6.325 4.710 ;
      RECT 6.115 0.490 6.275 1.735 ;
      RECT 6.115 2.800 6.275 3.220 ;
      RECT 6.115 3.220 6.610 3.380 ;
      RECT 6.115 4.710 6.275 7.070 ;
      RECT 6.350 4.180 6.845 4.340 ;
      RECT 6.635 2.850 6.895 3.010 ;
      RECT 6.685 0.490 6.845 2.850 ;
      RECT 6.685 4.340 6.845 4.760 ;
      RECT 6.685 5.825 6.845 7.070 ;
      RECT 6.920 3.220 7.640 3.380 ;
      RECT 7.025 1.710 7.235 2.000 ;
      RECT 7.050 0.930 7.210 1.370 ;
      RECT 7.050 1.370 8.655 1.530 ;
      RECT 7.050 1.530 7.210 1.710 ;
      RECT 7.050 6.215 7.210 6.630 ;
      RECT 7.190 6.835 7.625 7.045 ;
      RECT 7.255 0.220 7.415 0.750 ;
      RECT 7.480 2.480 7.640 2.825 ;
      RECT 7.480 2.825 9.110 3.035 ;
      RECT 7.480 3.035 7.640 3.220 ;
      RECT 7.480 4.315 7.640 4.365 ;
      RECT 7.480 4.365 10.630 4.525 ;
      RECT 7.480 4.525 7.640 4.575 ;
      RECT 7.630 0.955 8.065 1.165 ;
      RECT 8.085 0.540 8.655 0.700 ;
      RECT 8.495 0.700 8.655 1.370 ;
      RECT 10.745 5.600 11.035 5.810 ;
      RECT 10.810 4.315 10.970 5.600 ;
      RECT 11.750 4.315 11.910 6.005 ;
      RECT 12.090 0.220 12.250 1.900 ;
      RECT 12.090 5.660 12.250 7.340 ;
    LAYER Metal2 ;
      RECT 1.925 1.750 7.275 1.960 ;
      RECT 2.070 1.710 7.130 1.750 ;
      RECT 2.070 1.960 7.130 2.000 ;
      RECT 3.850 4.135 4.140 6.795 ;
      RECT 3.850 6.795 7.335 6.835 ;
      RECT 3.850 6.835 7.480 7.045 ;
      RECT 3.850 7.045 7.335 7.085 ;
      RECT 5.040 6.395 5.330 6.795 ;
      RECT 5.480 0.515 9.110 0.725 ;
      RECT 5.625 0.475 9.110 0.515 ;
      RECT 5.625 0.725 9.110 0.765 ;
      RECT 5.685 5.600 11.035 5.810 ;
      RECT 5.830 5.560 10.890 5.600 ;
      RECT 5.830 5.810 10.890 5.850 ;
      RECT 7.630 0.765 7.920 1.165 ;
      RECT 8.820 0.765 9.110 3.425 ;
    LAYER Metal3 ;
      RECT 0.000 3.090 0.240 3.470 ;
      RECT 0.000 4.090 0.240 4.470 ;
      RECT 12.720 3.090 12.960 3.470 ;
      RECT 12.720 4.090 12.960 4.470 ;
  END
END pal_buf_p1

END LIBRARY
