VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pal_mux2_p1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pal_mux2_p1 0 0 ;
  SIZE 17.280 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.765 2.215 2.975 2.885 ;
      LAYER Metal2 ;
        RECT 2.725 2.215 8.040 2.425 ;
        RECT 7.830 2.175 8.040 2.215 ;
        RECT 7.830 2.425 8.040 2.465 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 8.400 5.785 8.610 6.220 ;
        RECT 12.960 4.930 13.170 5.930 ;
      LAYER Metal2 ;
        RECT 8.400 5.785 8.610 5.825 ;
        RECT 8.400 5.825 13.210 6.035 ;
        RECT 8.400 6.035 8.610 6.075 ;
    END
  END AB
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 4.110 1.630 4.320 2.630 ;
        RECT 8.670 1.340 8.880 1.775 ;
      LAYER Metal2 ;
        RECT 4.070 1.525 8.880 1.735 ;
        RECT 8.670 1.485 8.880 1.525 ;
        RECT 8.670 1.735 8.880 1.775 ;
    END
  END B
  PIN BB
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 14.305 4.675 14.515 5.345 ;
      LAYER Metal2 ;
        RECT 9.240 5.095 9.450 5.135 ;
        RECT 9.240 5.135 14.555 5.345 ;
        RECT 9.240 5.345 9.450 5.385 ;
    END
  END BB
  PIN S
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 6.125 2.080 6.335 3.055 ;
        RECT 6.125 5.490 6.335 6.650 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 10.945 0.910 11.155 2.070 ;
        RECT 10.945 4.505 11.155 5.480 ;
    END
  END SB
  PIN F
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 8.250 2.090 8.460 2.800 ;
    END
  END F
  PIN FB
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 8.820 4.760 9.030 5.470 ;
    END
  END FB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.240 3.090 17.040 3.470 ;
    END
  END PC
  PIN PCB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.240 4.090 17.040 4.470 ;
    END
  END PCB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 17.280 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 17.280 0.220 ;
        RECT 0.000 7.340 17.280 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.710 0.220 0.870 1.900 ;
      RECT 0.710 5.660 0.870 7.340 ;
      RECT 0.885 2.825 1.095 3.260 ;
      RECT 1.220 0.490 1.380 1.345 ;
      RECT 1.220 1.345 2.460 1.555 ;
      RECT 1.280 1.555 1.440 3.245 ;
      RECT 1.595 0.955 2.030 1.165 ;
      RECT 2.100 0.220 2.260 0.750 ;
      RECT 2.195 2.825 2.405 3.260 ;
      RECT 2.300 0.930 2.460 1.345 ;
      RECT 2.645 1.270 2.855 1.560 ;
      RECT 2.670 0.490 2.830 1.270 ;
      RECT 2.725 2.215 2.765 2.425 ;
      RECT 2.790 2.885 2.950 3.245 ;
      RECT 2.975 2.215 3.015 2.425 ;
      RECT 3.170 0.915 3.380 1.205 ;
      RECT 3.195 1.205 3.355 3.245 ;
      RECT 3.540 2.825 3.750 3.260 ;
      RECT 4.110 1.485 4.320 1.630 ;
      RECT 4.135 2.630 4.295 3.245 ;
      RECT 4.480 2.810 4.690 3.245 ;
      RECT 6.125 3.055 6.335 3.200 ;
      RECT 6.150 5.180 6.310 5.490 ;
      RECT 6.335 6.490 8.270 6.650 ;
      RECT 6.995 5.300 8.435 5.460 ;
      RECT 6.995 5.460 7.205 6.290 ;
      RECT 7.330 0.400 7.620 0.725 ;
      RECT 7.415 4.525 7.705 4.735 ;
      RECT 7.440 0.910 7.700 1.070 ;
      RECT 7.465 2.910 7.675 3.200 ;
      RECT 7.480 4.180 8.200 4.340 ;
      RECT 7.480 4.340 7.640 4.525 ;
      RECT 7.480 4.735 7.640 5.080 ;
      RECT 7.490 1.070 7.650 2.910 ;
      RECT 7.830 2.175 8.040 2.465 ;
      RECT 7.855 1.340 8.015 2.175 ;
      RECT 7.900 6.835 8.190 7.160 ;
      RECT 8.035 6.355 8.245 6.490 ;
      RECT 8.225 4.550 8.485 4.710 ;
      RECT 8.275 0.490 8.435 2.090 ;
      RECT 8.275 2.800 8.435 3.220 ;
      RECT 8.275 3.220 8.770 3.380 ;
      RECT 8.275 4.710 8.435 5.300 ;
      RECT 8.510 4.180 9.005 4.340 ;
      RECT 8.795 2.850 9.055 3.010 ;
      RECT 8.845 2.100 10.285 2.260 ;
      RECT 8.845 2.260 9.005 2.850 ;
      RECT 8.845 4.340 9.005 4.760 ;
      RECT 8.845 5.470 9.005 7.070 ;
      RECT 9.010 0.910 10.945 1.070 ;
      RECT 9.035 1.070 9.245 1.205 ;
      RECT 9.080 3.220 9.800 3.380 ;
      RECT 9.090 0.400 9.380 0.725 ;
      RECT 9.240 5.095 9.450 5.385 ;
      RECT 9.265 5.385 9.425 6.220 ;
      RECT 9.575 2.825 9.865 3.035 ;
      RECT 9.580 6.490 9.840 6.650 ;
      RECT 9.605 4.360 9.815 4.650 ;
      RECT 9.630 4.650 9.790 6.490 ;
      RECT 9.640 2.480 9.800 2.825 ;
      RECT 9.640 3.035 9.800 3.220 ;
      RECT 9.660 6.835 9.950 7.160 ;
      RECT 10.075 1.270 10.285 2.100 ;
      RECT 10.945 4.360 11.155 4.505 ;
      RECT 10.970 2.070 11.130 2.380 ;
      RECT 12.590 4.315 12.800 4.750 ;
      RECT 12.960 5.930 13.170 6.075 ;
      RECT 12.985 4.315 13.145 4.930 ;
      RECT 13.530 4.300 13.740 4.735 ;
      RECT 13.900 6.355 14.110 6.645 ;
      RECT 13.925 4.315 14.085 6.355 ;
      RECT 14.265 5.135 14.305 5.345 ;
      RECT 14.330 4.315 14.490 4.675 ;
      RECT 14.425 6.000 14.635 6.290 ;
      RECT 14.450 6.290 14.610 7.070 ;
      RECT 14.515 5.135 14.555 5.345 ;
      RECT 14.820 6.005 16.060 6.215 ;
      RECT 14.820 6.215 14.980 6.630 ;
      RECT 14.875 4.300 15.085 4.735 ;
      RECT 15.020 6.810 15.180 7.340 ;
      RECT 15.250 6.395 15.685 6.605 ;
      RECT 15.840 4.315 16.000 6.005 ;
      RECT 15.900 6.215 16.060 7.070 ;
      RECT 16.185 4.300 16.395 4.735 ;
      RECT 16.410 0.220 16.570 1.900 ;
      RECT 16.410 5.660 16.570 7.340 ;
    LAYER Metal2 ;
      RECT 0.885 0.515 9.865 0.725 ;
      RECT 0.885 0.725 1.095 3.260 ;
      RECT 1.595 0.955 1.885 1.165 ;
      RECT 1.635 0.725 1.845 0.955 ;
      RECT 2.195 2.970 2.405 3.010 ;
      RECT 2.195 3.010 3.750 3.220 ;
      RECT 2.195 3.220 2.405 3.260 ;
      RECT 2.395 1.270 2.895 1.560 ;
      RECT 3.130 0.955 9.285 1.165 ;
      RECT 3.540 2.970 3.750 3.010 ;
      RECT 3.540 3.220 3.750 3.260 ;
      RECT 4.440 2.950 7.715 3.160 ;
      RECT 6.995 5.600 7.205 6.290 ;
      RECT 7.415 4.135 7.705 6.835 ;
      RECT 7.415 6.835 16.395 7.045 ;
      RECT 7.995 6.395 14.150 6.605 ;
      RECT 9.565 4.400 12.840 4.610 ;
      RECT 9.575 0.725 9.865 3.425 ;
      RECT 10.075 1.270 10.285 1.960 ;
      RECT 13.530 4.300 13.740 4.340 ;
      RECT 13.530 4.340 15.085 4.550 ;
      RECT 13.530 4.550 13.740 4.590 ;
      RECT 14.385 6.000 14.885 6.290 ;
      RECT 14.875 4.300 15.085 4.340 ;
      RECT 14.875 4.550 15.085 4.590 ;
      RECT 15.395 6.395 15.685 6.605 ;
      RECT 15.435 6.605 15.645 6.835 ;
      RECT 16.185 4.300 16.395 6.835 ;
    LAYER Metal3 ;
      RECT 0.000 3.090 0.240 3.470 ;
      RECT 0.000 4.090 0.240 4.470 ;
      RECT 2.605 1.310 10.325 1.520 ;
      RECT 6.955 6.040 14.675 6.250 ;
      RECT 17.040 3.090 17.280 3.470 ;
      RECT 17.040 4.090 17.280 4.470 ;
  END
END pal_mux2_p1

END LIBRARY
