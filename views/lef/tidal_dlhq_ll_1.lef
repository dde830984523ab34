# written by tclsh tidal.tcl build tidal_dlhq_ll_1
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tidal_dlhq_ll_1
  CLASS CORE ;
  FOREIGN tidal_dlhq_ll_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.235500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.780 1.600 3.140 1.860 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.169800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 1.200 0.900 1.860 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.268600 ;
    PORT
      LAYER Metal1 ;
        RECT 7.300 0.520 7.460 2.710 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
        RECT 1.120 2.570 1.280 3.560 ;
        RECT 2.510 2.780 2.670 3.560 ;
        RECT 5.070 2.930 5.230 3.560 ;
        RECT 5.020 2.770 5.280 2.930 ;
        RECT 1.070 2.410 1.330 2.570 ;
        RECT 6.790 2.360 6.950 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 0.220 1.280 0.780 ;
        RECT 2.510 0.220 2.670 0.780 ;
        RECT 5.020 0.570 5.280 0.730 ;
        RECT 5.070 0.220 5.230 0.570 ;
        RECT 6.790 0.220 6.950 0.780 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.240 2.200 0.400 2.620 ;
        RECT 0.240 2.040 1.770 2.200 ;
        RECT 0.240 0.520 0.400 2.040 ;
        RECT 2.000 1.410 2.160 2.620 ;
        RECT 3.800 2.410 5.620 2.570 ;
        RECT 2.340 2.200 2.500 2.250 ;
        RECT 2.340 2.040 3.690 2.200 ;
        RECT 4.170 2.040 4.430 2.200 ;
        RECT 2.340 1.990 2.500 2.040 ;
        RECT 4.220 1.410 4.380 2.040 ;
        RECT 2.000 1.250 4.380 1.410 ;
        RECT 2.000 0.520 2.160 1.250 ;
        RECT 5.460 1.070 5.620 2.410 ;
        RECT 3.850 0.910 5.620 1.070 ;
        RECT 3.850 0.520 4.010 0.910 ;
        RECT 5.800 0.520 5.960 2.620 ;
  END
END tidal_dlhq_ll_1
END LIBRARY
