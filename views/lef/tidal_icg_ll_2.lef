# written by tclsh tidal.tcl build tidal_icg_ll_2
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tidal_icg_ll_2
  CLASS CORE ;
  FOREIGN tidal_icg_ll_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.330500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.670 2.040 2.130 2.200 ;
        RECT 0.670 1.250 0.950 2.040 ;
        RECT 3.590 1.650 5.445 1.810 ;
        RECT 2.740 1.590 2.900 1.640 ;
        RECT 3.590 1.590 3.750 1.650 ;
        RECT 2.740 1.430 3.750 1.590 ;
        RECT 2.740 1.380 2.900 1.430 ;
    END
  END CLK
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.071500 ;
    PORT
      LAYER Metal1 ;
        RECT 1.380 1.250 1.660 1.860 ;
    END
  END E
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.848000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.990 0.520 7.150 3.280 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
        RECT 1.070 2.570 1.230 3.560 ;
        RECT 3.590 2.570 3.750 3.560 ;
        RECT 4.980 2.830 5.140 3.560 ;
        RECT 6.290 2.930 6.450 3.560 ;
        RECT 4.930 2.670 5.190 2.830 ;
        RECT 6.240 2.770 6.500 2.930 ;
        RECT 1.020 2.410 1.280 2.570 ;
        RECT 3.540 2.410 3.800 2.570 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 0.570 1.280 0.730 ;
        RECT 3.540 0.570 3.800 0.730 ;
        RECT 6.240 0.570 6.500 0.730 ;
        RECT 1.070 0.220 1.230 0.570 ;
        RECT 3.590 0.220 3.750 0.570 ;
        RECT 6.290 0.220 6.450 0.570 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.240 1.070 0.400 2.620 ;
        RECT 2.670 2.570 2.970 2.615 ;
        RECT 2.280 2.410 2.970 2.570 ;
        RECT 2.670 2.405 2.970 2.410 ;
        RECT 4.470 2.225 4.630 2.620 ;
        RECT 5.440 2.410 6.450 2.570 ;
        RECT 4.400 2.200 4.700 2.225 ;
        RECT 2.330 2.040 2.950 2.200 ;
        RECT 3.170 2.040 6.070 2.200 ;
        RECT 2.330 1.410 2.490 2.040 ;
        RECT 4.400 2.015 4.700 2.040 ;
        RECT 5.810 1.980 6.070 2.040 ;
        RECT 6.290 1.810 6.450 2.410 ;
        RECT 6.290 1.650 6.755 1.810 ;
        RECT 1.870 1.250 2.490 1.410 ;
        RECT 3.980 1.250 4.240 1.410 ;
        RECT 1.920 1.070 2.080 1.250 ;
        RECT 2.670 1.070 2.970 1.095 ;
        RECT 4.030 1.070 4.190 1.250 ;
        RECT 6.290 1.070 6.450 1.650 ;
        RECT 0.240 0.910 2.080 1.070 ;
        RECT 2.330 0.910 4.190 1.070 ;
        RECT 0.240 0.520 0.400 0.910 ;
        RECT 2.330 0.520 2.490 0.910 ;
        RECT 2.670 0.885 2.970 0.910 ;
        RECT 4.400 0.775 4.700 0.985 ;
        RECT 4.980 0.910 6.450 1.070 ;
        RECT 4.470 0.520 4.630 0.775 ;
        RECT 4.980 0.520 5.140 0.910 ;
      LAYER Metal2 ;
        RECT 2.670 0.885 2.970 2.615 ;
        RECT 4.400 0.775 4.700 2.225 ;
  END
END tidal_icg_ll_2
END LIBRARY
