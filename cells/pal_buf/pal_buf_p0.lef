VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pal_buf_p0
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pal_buf_p0 0 0 ;
  SIZE 7.680 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.905 0.500 2.115 1.100 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 5.565 6.460 5.775 7.060 ;
    END
  END AB
  PIN F
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.030 0.910 3.970 1.200 ;
    END
  END F
  PIN FB
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.710 6.360 4.650 6.650 ;
    END
  END FB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.240 3.090 7.440 3.470 ;
    END
  END PC
  PIN PCB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.240 4.090 7.440 4.470 ;
    END
  END PCB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
        RECT 0.000 7.340 7.680 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.710 0.220 0.870 1.560 ;
      RECT 0.710 6.000 0.870 7.340 ;
      RECT 2.410 4.795 2.570 5.185 ;
      RECT 2.410 5.185 3.545 5.345 ;
      RECT 2.410 5.345 2.570 5.395 ;
      RECT 2.730 2.675 3.920 2.835 ;
      RECT 2.970 6.935 3.585 7.095 ;
      RECT 3.295 6.910 3.585 6.935 ;
      RECT 3.295 7.095 3.585 7.120 ;
      RECT 3.335 5.120 3.545 5.185 ;
      RECT 3.335 5.345 3.545 5.410 ;
      RECT 3.675 3.065 4.005 3.345 ;
      RECT 3.675 4.215 4.005 4.495 ;
      RECT 3.695 3.345 3.985 3.370 ;
      RECT 3.695 4.190 3.985 4.215 ;
      RECT 3.760 1.200 3.920 2.675 ;
      RECT 3.760 2.835 3.920 2.885 ;
      RECT 3.760 4.675 3.920 4.725 ;
      RECT 3.760 4.725 4.950 4.885 ;
      RECT 3.760 4.885 3.920 6.360 ;
      RECT 4.095 0.440 4.385 0.465 ;
      RECT 4.095 0.465 4.710 0.625 ;
      RECT 4.095 0.625 4.385 0.650 ;
      RECT 4.135 2.150 4.345 2.215 ;
      RECT 4.135 2.215 5.270 2.375 ;
      RECT 4.135 2.375 4.345 2.440 ;
      RECT 5.110 2.165 5.270 2.215 ;
      RECT 5.110 2.375 5.270 2.765 ;
      RECT 6.810 0.220 6.970 1.560 ;
      RECT 6.810 6.000 6.970 7.340 ;
    LAYER Metal2 ;
      RECT 3.295 4.135 3.585 4.190 ;
      RECT 3.295 4.190 3.985 4.400 ;
      RECT 3.295 4.400 3.585 7.120 ;
      RECT 3.695 3.160 4.385 3.370 ;
      RECT 4.095 0.440 4.385 3.160 ;
      RECT 4.095 3.370 4.385 3.425 ;
    LAYER Metal3 ;
      RECT 0.000 3.090 0.240 3.470 ;
      RECT 0.000 4.090 0.240 4.470 ;
      RECT 7.440 3.090 7.680 3.470 ;
      RECT 7.440 4.090 7.680 4.470 ;
  END
END pal_buf_p0

END LIBRARY
