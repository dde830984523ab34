# written by tclsh tidal.tcl build tidal_dlhq_ll_1
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tidal_dlhq_ll_1
  CLASS CORE ;
  FOREIGN tidal_dlhq_ll_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.172000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 1.000 0.900 1.500 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.091000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.975 1.000 2.255 1.500 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.795000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.310 0.520 8.470 3.270 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
        RECT 0.240 2.360 0.400 3.560 ;
        RECT 2.290 2.570 2.450 3.560 ;
        RECT 2.240 2.410 2.500 2.570 ;
        RECT 3.630 2.510 3.790 3.560 ;
        RECT 5.890 2.930 6.050 3.560 ;
        RECT 5.840 2.770 6.100 2.930 ;
        RECT 7.610 2.360 7.770 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.220 0.400 0.780 ;
        RECT 2.290 0.220 2.450 0.780 ;
        RECT 3.630 0.220 3.790 0.780 ;
        RECT 5.840 0.570 6.100 0.730 ;
        RECT 5.890 0.220 6.050 0.570 ;
        RECT 7.610 0.220 7.770 0.780 ;
        RECT 0.000 -0.220 9.120 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.120 1.835 1.280 2.720 ;
        RECT 1.630 2.200 1.790 2.720 ;
        RECT 1.630 2.040 2.785 2.200 ;
        RECT 1.050 1.625 1.350 1.835 ;
        RECT 1.120 0.520 1.280 1.625 ;
        RECT 1.630 0.520 1.790 2.040 ;
        RECT 3.020 1.410 3.180 2.720 ;
        RECT 4.620 2.410 6.440 2.570 ;
        RECT 3.360 2.200 3.520 2.250 ;
        RECT 3.360 2.040 4.625 2.200 ;
        RECT 4.990 2.040 5.250 2.200 ;
        RECT 3.360 1.990 3.520 2.040 ;
        RECT 3.785 1.600 4.145 1.860 ;
        RECT 5.040 1.410 5.200 2.040 ;
        RECT 3.020 1.250 5.200 1.410 ;
        RECT 3.020 0.520 3.180 1.250 ;
        RECT 6.280 1.070 6.440 2.410 ;
        RECT 4.670 0.910 6.440 1.070 ;
        RECT 6.620 1.810 6.780 2.820 ;
        RECT 6.620 1.650 8.075 1.810 ;
        RECT 4.670 0.520 4.830 0.910 ;
        RECT 6.620 0.520 6.780 1.650 ;
      LAYER Metal2 ;
        RECT 1.050 1.625 4.115 1.835 ;
  END
END tidal_dlhq_ll_1
END LIBRARY
