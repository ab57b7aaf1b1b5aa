VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pal_buf_p0
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pal_buf_p0 0 0 ;
  SIZE 6.720 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.865 0.465 2.075 1.065 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 4.645 6.495 4.855 7.095 ;
    END
  END AB
  PIN F
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 0.940 3.535 1.100 ;
    END
  END F
  PIN FB
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.185 6.460 4.465 6.620 ;
    END
  END FB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.990 6.720 3.370 ;
    END
  END PC
  PIN PCB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.190 6.720 4.570 ;
    END
  END PCB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 0.000 7.340 6.720 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.710 0.220 0.870 1.560 ;
      RECT 0.710 6.000 0.870 7.340 ;
      RECT 2.255 0.430 3.535 0.590 ;
      RECT 2.385 2.115 2.595 2.405 ;
      RECT 2.385 5.155 2.595 5.445 ;
      RECT 2.410 2.405 2.570 3.070 ;
      RECT 2.410 4.490 2.570 5.155 ;
      RECT 2.755 2.575 2.965 2.640 ;
      RECT 2.755 2.640 3.440 2.800 ;
      RECT 2.755 2.800 2.965 2.865 ;
      RECT 2.755 4.370 2.965 4.800 ;
      RECT 3.185 6.970 4.465 7.130 ;
      RECT 3.195 3.030 3.525 3.310 ;
      RECT 3.195 4.250 3.525 4.530 ;
      RECT 3.215 0.405 3.505 0.430 ;
      RECT 3.215 0.590 3.505 0.615 ;
      RECT 3.215 3.310 3.505 3.335 ;
      RECT 3.215 4.225 3.505 4.250 ;
      RECT 3.215 6.945 3.505 6.970 ;
      RECT 3.215 7.130 3.505 7.155 ;
      RECT 3.280 1.100 3.440 2.640 ;
      RECT 3.280 2.800 3.440 2.850 ;
      RECT 3.280 4.710 3.440 4.760 ;
      RECT 3.280 4.760 3.965 4.920 ;
      RECT 3.280 4.920 3.440 6.460 ;
      RECT 3.755 2.760 3.965 3.190 ;
      RECT 3.755 4.695 3.965 4.760 ;
      RECT 3.755 4.920 3.965 4.985 ;
      RECT 4.125 2.115 4.335 2.405 ;
      RECT 4.125 5.155 4.335 5.445 ;
      RECT 4.150 2.405 4.310 3.070 ;
      RECT 4.150 4.490 4.310 5.155 ;
      RECT 5.850 0.220 6.010 1.560 ;
      RECT 5.850 6.000 6.010 7.340 ;
    LAYER Metal2 ;
      RECT 2.345 2.155 2.635 2.160 ;
      RECT 2.345 2.160 4.375 2.360 ;
      RECT 2.345 2.360 2.635 2.365 ;
      RECT 2.345 5.195 2.635 5.200 ;
      RECT 2.345 5.200 4.375 5.400 ;
      RECT 2.345 5.400 2.635 5.405 ;
      RECT 2.755 2.575 2.965 2.865 ;
      RECT 2.755 4.440 2.965 4.730 ;
      RECT 2.760 2.865 2.960 4.440 ;
      RECT 3.215 0.405 3.505 2.160 ;
      RECT 3.215 2.360 3.505 5.200 ;
      RECT 3.215 5.400 3.505 7.155 ;
      RECT 3.755 2.830 3.965 3.120 ;
      RECT 3.755 4.695 3.965 4.985 ;
      RECT 3.760 3.120 3.960 4.695 ;
      RECT 4.085 2.155 4.375 2.160 ;
      RECT 4.085 2.360 4.375 2.365 ;
      RECT 4.085 5.195 4.375 5.200 ;
      RECT 4.085 5.400 4.375 5.405 ;
  END
END pal_buf_p0

END LIBRARY
