VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pal_buf_p1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pal_buf_p1 0 0 ;
  SIZE 4.800 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.465 1.105 1.065 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 6.495 3.905 7.095 ;
    END
  END AB
  PIN F
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.285 0.940 2.565 1.100 ;
    END
  END F
  PIN FB
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.235 6.460 3.515 6.620 ;
    END
  END FB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.990 4.800 3.370 ;
    END
  END PC
  PIN PCB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.190 4.800 4.570 ;
    END
  END PCB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.000 7.340 4.800 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.550 0.220 0.710 1.560 ;
      RECT 0.550 6.000 0.710 7.340 ;
      RECT 1.145 2.115 1.355 2.405 ;
      RECT 1.145 5.155 1.355 5.445 ;
      RECT 1.170 2.405 1.330 3.070 ;
      RECT 1.170 4.490 1.330 5.155 ;
      RECT 1.285 0.430 2.565 0.590 ;
      RECT 1.655 2.615 1.945 2.640 ;
      RECT 1.655 2.640 2.480 2.800 ;
      RECT 1.655 2.800 1.945 2.825 ;
      RECT 1.695 4.370 1.905 4.800 ;
      RECT 2.235 3.030 2.565 3.310 ;
      RECT 2.235 4.250 2.565 4.530 ;
      RECT 2.235 6.970 3.515 7.130 ;
      RECT 2.255 0.405 2.545 0.430 ;
      RECT 2.255 0.590 2.545 0.615 ;
      RECT 2.255 3.310 2.545 3.335 ;
      RECT 2.255 4.225 2.545 4.250 ;
      RECT 2.255 6.945 2.545 6.970 ;
      RECT 2.255 7.130 2.545 7.155 ;
      RECT 2.320 1.100 2.480 2.640 ;
      RECT 2.320 2.800 2.480 2.850 ;
      RECT 2.320 4.710 2.480 4.760 ;
      RECT 2.320 4.760 3.145 4.920 ;
      RECT 2.320 4.920 2.480 6.460 ;
      RECT 2.855 4.735 3.145 4.760 ;
      RECT 2.855 4.920 3.145 4.945 ;
      RECT 2.895 2.760 3.105 3.190 ;
      RECT 3.445 2.115 3.655 2.405 ;
      RECT 3.445 5.155 3.655 5.445 ;
      RECT 3.470 2.405 3.630 3.070 ;
      RECT 3.470 4.490 3.630 5.155 ;
      RECT 4.090 0.220 4.250 1.560 ;
      RECT 4.090 6.000 4.250 7.340 ;
    LAYER Metal2 ;
      RECT 1.105 2.155 1.395 2.160 ;
      RECT 1.105 2.160 3.695 2.360 ;
      RECT 1.105 2.360 1.395 2.365 ;
      RECT 1.105 5.195 1.395 5.200 ;
      RECT 1.105 5.200 3.695 5.400 ;
      RECT 1.105 5.400 1.395 5.405 ;
      RECT 1.695 2.575 1.905 2.865 ;
      RECT 1.695 4.440 1.905 4.730 ;
      RECT 1.700 2.865 1.900 4.440 ;
      RECT 2.210 4.190 2.590 4.570 ;
      RECT 2.255 0.405 2.545 2.160 ;
      RECT 2.255 2.360 2.545 4.190 ;
      RECT 2.255 4.570 2.545 5.200 ;
      RECT 2.255 5.400 2.545 7.155 ;
      RECT 2.895 2.830 3.105 3.120 ;
      RECT 2.895 4.695 3.105 4.985 ;
      RECT 2.900 3.120 3.100 4.695 ;
      RECT 3.405 2.155 3.695 2.160 ;
      RECT 3.405 2.360 3.695 2.365 ;
      RECT 3.405 5.195 3.695 5.200 ;
      RECT 3.405 5.400 3.695 5.405 ;
  END
END pal_buf_p1

END LIBRARY
