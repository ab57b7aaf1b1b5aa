VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pal_buf_p1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pal_buf_p1 0 0 ;
  SIZE 7.680 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.805 0.500 2.015 1.100 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 5.665 6.460 5.875 7.060 ;
    END
  END AB
  PIN F
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.030 0.975 3.970 1.135 ;
    END
  END F
  PIN FB
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.710 6.425 4.650 6.585 ;
    END
  END FB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.190 7.680 3.570 ;
    END
  END PC
  PIN PCB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.990 7.680 4.370 ;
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
      RECT 2.385 2.150 2.595 2.440 ;
      RECT 2.385 5.120 2.595 5.410 ;
      RECT 2.410 2.440 2.570 2.765 ;
      RECT 2.410 4.795 2.570 5.120 ;
      RECT 2.755 2.610 2.965 2.675 ;
      RECT 2.755 2.675 3.920 2.835 ;
      RECT 2.755 2.835 2.965 2.900 ;
      RECT 2.755 4.335 2.965 4.770 ;
      RECT 3.070 6.935 3.685 7.095 ;
      RECT 3.395 6.910 3.685 6.935 ;
      RECT 3.395 7.095 3.685 7.120 ;
      RECT 3.675 3.065 4.005 3.345 ;
      RECT 3.675 4.215 4.005 4.495 ;
      RECT 3.695 3.345 3.985 3.370 ;
      RECT 3.695 4.190 3.985 4.215 ;
      RECT 3.760 1.135 3.920 2.675 ;
      RECT 3.760 2.835 3.920 2.885 ;
      RECT 3.760 4.675 3.920 4.725 ;
      RECT 3.760 4.725 4.925 4.885 ;
      RECT 3.760 4.885 3.920 6.425 ;
      RECT 3.995 0.440 4.285 0.465 ;
      RECT 3.995 0.465 4.610 0.625 ;
      RECT 3.995 0.625 4.285 0.650 ;
      RECT 4.715 2.790 4.925 3.225 ;
      RECT 4.715 4.660 4.925 4.725 ;
      RECT 4.715 4.885 4.925 4.950 ;
      RECT 5.085 2.150 5.295 2.440 ;
      RECT 5.085 5.120 5.295 5.410 ;
      RECT 5.110 2.440 5.270 2.765 ;
      RECT 5.110 4.795 5.270 5.120 ;
      RECT 6.810 0.220 6.970 1.560 ;
      RECT 6.810 6.000 6.970 7.340 ;
    LAYER Metal2 ;
      RECT 2.345 2.190 2.635 2.195 ;
      RECT 2.345 2.195 5.335 2.395 ;
      RECT 2.345 2.395 2.635 2.400 ;
      RECT 2.345 5.160 2.635 5.165 ;
      RECT 2.345 5.165 5.335 5.365 ;
      RECT 2.345 5.365 2.635 5.370 ;
      RECT 2.755 2.610 2.965 2.900 ;
      RECT 2.755 4.405 2.965 4.695 ;
      RECT 2.760 2.900 2.960 4.405 ;
      RECT 3.395 4.190 3.985 4.400 ;
      RECT 3.395 4.400 3.685 5.165 ;
      RECT 3.395 5.365 3.685 7.120 ;
      RECT 3.695 3.160 4.285 3.370 ;
      RECT 3.695 3.370 3.985 4.190 ;
      RECT 3.995 0.440 4.285 2.195 ;
      RECT 3.995 2.395 4.285 3.160 ;
      RECT 4.715 2.865 4.925 3.155 ;
      RECT 4.715 4.660 4.925 4.950 ;
      RECT 4.720 3.155 4.920 4.660 ;
      RECT 5.045 2.190 5.335 2.195 ;
      RECT 5.045 2.395 5.335 2.400 ;
      RECT 5.045 5.160 5.335 5.165 ;
      RECT 5.045 5.365 5.335 5.370 ;
  END
END pal_buf_p1

END LIBRARY
