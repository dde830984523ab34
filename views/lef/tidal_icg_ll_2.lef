# written by tclsh tidal.tcl build tidal_icg_ll_2
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tidal_icg_ll_2
  CLASS CORE ;
  FOREIGN tidal_icg_ll_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.298000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.190 1.810 3.470 2.200 ;
        RECT 1.945 1.650 3.470 1.810 ;
        RECT 3.190 1.250 3.470 1.650 ;
    END
  END CLK
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.071500 ;
    PORT
      LAYER Metal1 ;
        RECT 4.980 1.250 5.260 1.860 ;
    END
  END E
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.848000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.520 0.400 3.280 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.640 4.000 ;
        RECT 0.940 2.930 1.100 3.560 ;
        RECT 0.890 2.770 1.150 2.930 ;
        RECT 2.250 2.830 2.410 3.560 ;
        RECT 2.200 2.670 2.460 2.830 ;
        RECT 3.590 2.570 3.750 3.560 ;
        RECT 4.670 2.570 4.830 3.560 ;
        RECT 7.190 2.570 7.350 3.560 ;
        RECT 3.540 2.410 3.800 2.570 ;
        RECT 4.620 2.410 4.880 2.570 ;
        RECT 7.140 2.410 7.400 2.570 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 0.570 1.150 0.730 ;
        RECT 3.540 0.570 3.800 0.730 ;
        RECT 4.620 0.570 4.880 0.730 ;
        RECT 7.140 0.570 7.400 0.730 ;
        RECT 0.940 0.220 1.100 0.570 ;
        RECT 3.590 0.220 3.750 0.570 ;
        RECT 4.670 0.220 4.830 0.570 ;
        RECT 7.190 0.220 7.350 0.570 ;
        RECT 0.000 -0.220 8.640 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.760 2.615 2.920 2.620 ;
        RECT 0.940 2.410 1.950 2.570 ;
        RECT 0.940 1.810 1.100 2.410 ;
        RECT 2.690 2.405 2.990 2.615 ;
        RECT 1.300 1.975 1.600 2.185 ;
        RECT 2.760 2.040 2.920 2.405 ;
        RECT 4.160 2.245 4.320 2.620 ;
        RECT 8.070 2.615 8.230 2.620 ;
        RECT 6.270 2.570 6.570 2.615 ;
        RECT 5.880 2.410 6.570 2.570 ;
        RECT 6.270 2.405 6.570 2.410 ;
        RECT 8.000 2.405 8.300 2.615 ;
        RECT 4.090 2.200 4.390 2.245 ;
        RECT 8.070 2.200 8.230 2.405 ;
        RECT 4.090 2.040 5.730 2.200 ;
        RECT 5.930 2.040 6.550 2.200 ;
        RECT 6.770 2.040 8.230 2.200 ;
        RECT 4.090 2.035 4.390 2.040 ;
        RECT 0.635 1.650 1.100 1.810 ;
        RECT 1.320 1.700 1.580 1.975 ;
        RECT 0.940 1.070 1.100 1.650 ;
        RECT 5.930 1.410 6.090 2.040 ;
        RECT 3.825 1.250 4.085 1.410 ;
        RECT 5.470 1.250 6.090 1.410 ;
        RECT 7.580 1.250 7.840 1.410 ;
        RECT 2.690 1.070 2.990 1.090 ;
        RECT 3.875 1.070 4.035 1.250 ;
        RECT 5.520 1.070 5.680 1.250 ;
        RECT 6.270 1.070 6.570 1.095 ;
        RECT 7.630 1.070 7.790 1.250 ;
        RECT 0.940 0.910 2.410 1.070 ;
        RECT 2.250 0.520 2.410 0.910 ;
        RECT 2.690 0.910 5.680 1.070 ;
        RECT 5.930 0.910 7.790 1.070 ;
        RECT 2.690 0.880 2.990 0.910 ;
        RECT 2.760 0.520 2.920 0.880 ;
        RECT 4.090 0.400 4.390 0.730 ;
        RECT 5.930 0.520 6.090 0.910 ;
        RECT 6.270 0.885 6.570 0.910 ;
        RECT 8.070 0.520 8.230 2.040 ;
      LAYER Metal2 ;
        RECT 1.300 2.830 8.300 3.040 ;
        RECT 1.300 1.975 1.600 2.830 ;
        RECT 2.690 0.880 2.990 2.615 ;
        RECT 4.090 0.520 4.390 2.245 ;
        RECT 6.270 0.885 6.570 2.615 ;
        RECT 8.000 2.405 8.300 2.830 ;
  END
END tidal_icg_ll_2
END LIBRARY
