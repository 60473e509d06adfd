VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
# versatrack library vtr_hv: Magic's cell LEFs (lef write), assembled by vgen/lef_lib.py;
# SITE unithv is defined here (no installed technology LEF defines it), size from templates/.

SITE unithv
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.480 BY 4.070 ;
END unithv

MACRO vtr_hv__inv_x1
  CLASS CORE ;
  FOREIGN vtr_hv__inv_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.190 1.500 0.360 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.596250 ;
    PORT
      LAYER li1 ;
        RECT 0.970 1.750 1.140 3.790 ;
        RECT 0.635 1.580 1.140 1.750 ;
        RECT 0.970 0.280 1.140 1.580 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 1.070 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 1.440 4.155 ;
        RECT 0.190 2.250 0.360 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 1.630 4.260 ;
    END
  END VPB
END vtr_hv__inv_x1

MACRO vtr_hv__inv_x4
  CLASS CORE ;
  FOREIGN vtr_hv__inv_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.500000 ;
    PORT
      LAYER li1 ;
        RECT 0.190 1.500 0.360 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.260000 ;
    PORT
      LAYER li1 ;
        RECT 0.970 1.750 1.140 3.790 ;
        RECT 0.635 1.580 1.140 1.750 ;
        RECT 0.970 0.280 1.140 1.580 ;
        RECT 2.530 0.280 2.700 3.790 ;
      LAYER met1 ;
        RECT 0.910 2.845 1.200 2.890 ;
        RECT 2.470 2.845 2.760 2.890 ;
        RECT 0.910 2.705 2.760 2.845 ;
        RECT 0.910 2.660 1.200 2.705 ;
        RECT 2.470 2.660 2.760 2.705 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 1.070 ;
        RECT 1.750 0.085 1.920 1.070 ;
        RECT 3.310 0.085 3.480 1.070 ;
        RECT 0.000 -0.085 3.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 3.840 4.155 ;
        RECT 0.190 2.250 0.360 3.985 ;
        RECT 1.750 2.250 1.920 3.985 ;
        RECT 3.310 2.250 3.480 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 3.840 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 4.030 4.260 ;
    END
  END VPB
END vtr_hv__inv_x4

MACRO vtr_hv__buf_x2
  CLASS CORE ;
  FOREIGN vtr_hv__buf_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 1.955 1.750 2.125 1.830 ;
        RECT 1.595 1.580 2.125 1.750 ;
        RECT 1.955 1.500 2.125 1.580 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 0.970 1.750 1.140 3.790 ;
        RECT 0.635 1.580 1.140 1.750 ;
        RECT 0.970 0.280 1.140 1.580 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 1.070 ;
        RECT 1.750 0.085 1.920 1.070 ;
        RECT 0.000 -0.085 3.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 3.360 4.155 ;
        RECT 0.190 2.250 0.360 3.985 ;
        RECT 1.750 2.250 1.920 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 3.550 4.260 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.190 1.500 0.360 1.830 ;
        RECT 2.735 0.280 2.905 3.790 ;
      LAYER met1 ;
        RECT 2.675 2.845 2.965 2.890 ;
        RECT 0.205 2.705 2.965 2.845 ;
        RECT 0.205 1.780 0.345 2.705 ;
        RECT 2.675 2.660 2.965 2.705 ;
        RECT 0.130 1.550 0.420 1.780 ;
  END
END vtr_hv__buf_x2

MACRO vtr_hv__xor2_x1
  CLASS CORE ;
  FOREIGN vtr_hv__xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER li1 ;
        RECT 0.190 1.500 0.360 1.830 ;
        RECT 3.285 1.500 3.455 1.830 ;
      LAYER met1 ;
        RECT 0.130 1.550 0.420 1.780 ;
        RECT 3.225 1.550 3.515 1.780 ;
        RECT 0.205 0.625 0.345 1.550 ;
        RECT 3.300 0.625 3.440 1.550 ;
        RECT 0.205 0.485 3.440 0.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER li1 ;
        RECT 1.750 1.750 1.920 1.830 ;
        RECT 2.300 1.750 2.470 1.830 ;
        RECT 1.595 1.580 2.470 1.750 ;
        RECT 1.750 1.500 1.920 1.580 ;
        RECT 2.300 1.500 2.470 1.580 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.761250 ;
    PORT
      LAYER li1 ;
        RECT 5.050 2.860 5.220 3.790 ;
        RECT 4.955 2.690 5.220 2.860 ;
        RECT 5.050 2.250 5.220 2.690 ;
        RECT 4.065 0.280 4.235 1.070 ;
      LAYER met1 ;
        RECT 4.990 2.905 5.280 3.135 ;
        RECT 4.005 0.625 4.295 0.670 ;
        RECT 5.065 0.625 5.205 2.905 ;
        RECT 4.005 0.485 5.205 0.625 ;
        RECT 4.005 0.440 4.295 0.485 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 1.070 ;
        RECT 1.750 0.085 1.920 1.070 ;
        RECT 2.300 0.085 2.470 1.070 ;
        RECT 5.050 0.085 5.220 1.070 ;
        RECT 0.000 -0.085 5.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 5.760 4.155 ;
        RECT 0.190 2.250 0.360 3.985 ;
        RECT 3.080 2.250 3.250 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 5.760 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.760 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 5.950 4.260 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 1.750 2.860 1.920 3.790 ;
        RECT 0.970 2.690 1.920 2.860 ;
        RECT 0.970 0.280 1.140 2.690 ;
        RECT 1.750 2.250 1.920 2.690 ;
        RECT 2.300 2.250 2.470 3.790 ;
        RECT 4.065 2.250 4.235 3.790 ;
        RECT 4.270 1.500 4.440 1.830 ;
      LAYER met1 ;
        RECT 2.240 3.215 2.530 3.260 ;
        RECT 4.005 3.215 4.295 3.260 ;
        RECT 2.240 3.075 4.295 3.215 ;
        RECT 2.240 3.030 2.530 3.075 ;
        RECT 4.005 3.030 4.295 3.075 ;
        RECT 1.690 2.845 1.980 2.890 ;
        RECT 1.690 2.705 4.425 2.845 ;
        RECT 1.690 2.660 1.980 2.705 ;
        RECT 4.285 1.780 4.425 2.705 ;
        RECT 4.210 1.550 4.500 1.780 ;
  END
END vtr_hv__xor2_x1

MACRO vtr_hv__tiehi
  CLASS CORE ;
  FOREIGN vtr_hv__tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.795000 ;
    PORT
      LAYER li1 ;
        RECT 0.190 2.250 0.360 3.790 ;
        RECT 1.750 2.250 1.920 3.790 ;
      LAYER met1 ;
        RECT 0.130 2.845 0.420 2.890 ;
        RECT 1.690 2.845 1.980 2.890 ;
        RECT 0.130 2.705 1.980 2.845 ;
        RECT 0.130 2.660 0.420 2.705 ;
        RECT 1.690 2.660 1.980 2.705 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 0.805 ;
        RECT 1.750 0.085 1.920 0.805 ;
        RECT 0.000 -0.085 2.400 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 2.400 4.155 ;
        RECT 0.970 2.250 1.140 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 2.590 4.260 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.970 0.280 1.140 1.830 ;
  END
END vtr_hv__tiehi

MACRO vtr_hv__tielo
  CLASS CORE ;
  FOREIGN vtr_hv__tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.198750 ;
    PORT
      LAYER li1 ;
        RECT 0.970 0.640 1.140 1.070 ;
        RECT 0.635 0.470 1.140 0.640 ;
        RECT 0.970 0.280 1.140 0.470 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 1.070 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 1.440 4.155 ;
        RECT 0.190 2.775 0.360 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 1.630 4.260 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.970 1.500 1.140 3.790 ;
  END
END vtr_hv__tielo

MACRO vtr_hv__tap
  CLASS CORE WELLTAP ;
  FOREIGN vtr_hv__tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.800 ;
      LAYER li1 ;
        RECT 0.230 0.085 0.400 0.960 ;
        RECT 0.000 -0.085 0.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 1.150 4.260 ;
      LAYER li1 ;
        RECT 0.000 3.985 0.960 4.155 ;
        RECT 0.230 2.640 0.400 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 0.960 4.310 ;
    END
  END VPWR
END vtr_hv__tap

MACRO vtr_hv__fill1
  CLASS CORE SPACER ;
  FOREIGN vtr_hv__fill1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 0.480 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 0.480 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 0.670 4.260 ;
    END
  END VPB
END vtr_hv__fill1

MACRO vtr_hv__fill2
  CLASS CORE SPACER ;
  FOREIGN vtr_hv__fill2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 0.960 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 0.960 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 1.150 4.260 ;
    END
  END VPB
END vtr_hv__fill2

MACRO vtr_hv__fill4
  CLASS CORE SPACER ;
  FOREIGN vtr_hv__fill4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 1.920 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.920 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 2.110 4.260 ;
    END
  END VPB
END vtr_hv__fill4

MACRO vtr_hv__decap4
  CLASS CORE SPACER ;
  FOREIGN vtr_hv__decap4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 2.200 ;
        RECT 2.470 0.085 2.640 0.805 ;
        RECT 0.000 -0.085 2.880 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 2.880 4.155 ;
        RECT 0.190 2.775 0.360 3.985 ;
        RECT 2.470 1.130 2.640 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 2.880 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.880 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 3.070 4.260 ;
    END
  END VPB
END vtr_hv__decap4

MACRO vtr_hv__saffnand_x1
  CLASS CORE ;
  FOREIGN vtr_hv__saffnand_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.320 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.380000 ;
    PORT
      LAYER li1 ;
        RECT 2.690 3.230 2.860 3.310 ;
        RECT 2.555 3.060 2.860 3.230 ;
        RECT 2.690 2.980 2.860 3.060 ;
        RECT 7.940 1.930 8.110 2.260 ;
        RECT 11.265 1.930 11.435 2.260 ;
      LAYER met1 ;
        RECT 2.630 3.215 2.920 3.260 ;
        RECT 2.630 3.075 11.420 3.215 ;
        RECT 2.630 3.030 2.920 3.075 ;
        RECT 11.280 2.210 11.420 3.075 ;
        RECT 7.880 2.165 8.170 2.210 ;
        RECT 11.205 2.165 11.495 2.210 ;
        RECT 7.880 2.025 11.495 2.165 ;
        RECT 7.880 1.980 8.170 2.025 ;
        RECT 11.205 1.980 11.495 2.025 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.102500 ;
    PORT
      LAYER li1 ;
        RECT 0.190 1.500 0.360 2.260 ;
        RECT 4.250 1.930 4.420 2.260 ;
      LAYER met1 ;
        RECT 0.130 2.165 0.420 2.210 ;
        RECT 4.190 2.165 4.480 2.210 ;
        RECT 0.130 2.025 4.480 2.165 ;
        RECT 0.130 1.980 0.420 2.025 ;
        RECT 4.190 1.980 4.480 2.025 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    ANTENNADIFFAREA 0.618750 ;
    PORT
      LAYER li1 ;
        RECT 11.815 0.280 11.985 0.960 ;
        RECT 12.595 0.390 12.765 3.790 ;
        RECT 14.360 1.500 14.530 1.860 ;
      LAYER met1 ;
        RECT 12.535 1.765 12.825 1.810 ;
        RECT 14.300 1.765 14.590 1.810 ;
        RECT 12.535 1.625 14.590 1.765 ;
        RECT 12.535 1.580 12.825 1.625 ;
        RECT 14.300 1.580 14.590 1.625 ;
        RECT 11.755 0.625 12.045 0.670 ;
        RECT 12.535 0.625 12.825 0.670 ;
        RECT 11.755 0.485 12.825 0.625 ;
        RECT 11.755 0.440 12.045 0.485 ;
        RECT 12.535 0.440 12.825 0.485 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    ANTENNADIFFAREA 0.926250 ;
    PORT
      LAYER li1 ;
        RECT 14.360 3.230 14.530 3.790 ;
        RECT 14.075 3.060 14.530 3.230 ;
        RECT 14.360 2.430 14.530 3.060 ;
        RECT 13.375 1.500 13.545 2.260 ;
        RECT 15.345 0.280 15.515 0.960 ;
      LAYER met1 ;
        RECT 14.300 3.215 14.590 3.260 ;
        RECT 14.300 3.075 15.855 3.215 ;
        RECT 14.300 3.030 14.590 3.075 ;
        RECT 13.315 2.165 13.605 2.210 ;
        RECT 14.375 2.165 14.515 3.030 ;
        RECT 13.315 2.025 14.515 2.165 ;
        RECT 13.315 1.980 13.605 2.025 ;
        RECT 15.285 0.625 15.575 0.670 ;
        RECT 15.715 0.625 15.855 3.075 ;
        RECT 15.285 0.485 15.855 0.625 ;
        RECT 15.285 0.440 15.575 0.485 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 0.800 ;
        RECT 3.080 0.085 3.250 0.960 ;
        RECT 13.375 0.085 13.545 0.960 ;
        RECT 0.000 -0.085 16.320 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 16.320 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 16.320 4.155 ;
        RECT 0.190 2.775 0.360 3.985 ;
        RECT 6.955 2.980 7.125 3.985 ;
        RECT 7.400 3.120 7.570 3.985 ;
        RECT 9.500 3.120 9.670 3.985 ;
        RECT 11.265 3.120 11.435 3.985 ;
        RECT 11.815 2.430 11.985 3.985 ;
        RECT 13.375 2.430 13.545 3.985 ;
        RECT 15.345 2.430 15.515 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 16.320 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 16.320 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 16.510 4.260 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.970 0.280 1.140 3.790 ;
        RECT 5.970 2.610 6.140 3.310 ;
        RECT 1.910 1.500 2.080 1.860 ;
        RECT 7.345 1.780 7.515 1.860 ;
        RECT 5.190 1.610 7.515 1.780 ;
        RECT 1.520 0.280 1.690 0.960 ;
        RECT 2.300 0.280 2.470 0.960 ;
        RECT 3.860 0.280 4.030 0.960 ;
        RECT 4.640 0.280 4.810 0.960 ;
        RECT 5.190 0.280 5.360 1.610 ;
        RECT 7.345 1.530 7.515 1.610 ;
        RECT 8.720 1.380 8.890 3.790 ;
        RECT 9.500 2.120 9.670 2.200 ;
        RECT 10.485 2.120 10.655 3.790 ;
        RECT 9.500 1.950 10.655 2.120 ;
        RECT 9.500 1.870 9.670 1.950 ;
        RECT 9.705 1.380 9.875 1.460 ;
        RECT 8.720 1.210 9.875 1.380 ;
        RECT 9.705 1.130 9.875 1.210 ;
        RECT 5.970 0.280 6.140 0.800 ;
        RECT 6.955 0.280 7.125 0.800 ;
        RECT 7.735 0.280 7.905 0.800 ;
        RECT 10.485 0.390 10.655 1.950 ;
        RECT 11.815 1.500 11.985 1.860 ;
        RECT 15.345 1.500 15.515 1.860 ;
      LAYER met1 ;
        RECT 5.910 2.845 6.200 2.890 ;
        RECT 10.425 2.845 10.715 2.890 ;
        RECT 5.910 2.705 10.715 2.845 ;
        RECT 5.910 2.660 6.200 2.705 ;
        RECT 10.425 2.660 10.715 2.705 ;
        RECT 0.910 1.765 1.200 1.810 ;
        RECT 1.850 1.765 2.140 1.810 ;
        RECT 0.910 1.625 2.140 1.765 ;
        RECT 0.910 1.580 1.200 1.625 ;
        RECT 1.850 1.580 2.140 1.625 ;
        RECT 7.285 1.765 7.575 1.810 ;
        RECT 8.660 1.765 8.950 1.810 ;
        RECT 11.755 1.765 12.045 1.810 ;
        RECT 7.285 1.625 12.045 1.765 ;
        RECT 7.285 1.580 7.575 1.625 ;
        RECT 8.660 1.580 8.950 1.625 ;
        RECT 11.755 1.580 12.045 1.625 ;
        RECT 15.285 1.580 15.575 1.810 ;
        RECT 15.360 1.285 15.500 1.580 ;
        RECT 1.535 1.145 7.110 1.285 ;
        RECT 1.535 0.670 1.675 1.145 ;
        RECT 6.970 0.670 7.110 1.145 ;
        RECT 10.500 1.145 15.500 1.285 ;
        RECT 10.500 0.670 10.640 1.145 ;
        RECT 1.460 0.440 1.750 0.670 ;
        RECT 2.240 0.625 2.530 0.670 ;
        RECT 3.800 0.625 4.090 0.670 ;
        RECT 2.240 0.485 4.090 0.625 ;
        RECT 2.240 0.440 2.530 0.485 ;
        RECT 3.800 0.440 4.090 0.485 ;
        RECT 4.580 0.625 4.870 0.670 ;
        RECT 5.910 0.625 6.200 0.670 ;
        RECT 4.580 0.485 6.200 0.625 ;
        RECT 4.580 0.440 4.870 0.485 ;
        RECT 5.910 0.440 6.200 0.485 ;
        RECT 6.895 0.440 7.185 0.670 ;
        RECT 7.675 0.625 7.965 0.670 ;
        RECT 10.425 0.625 10.715 0.670 ;
        RECT 7.675 0.485 10.715 0.625 ;
        RECT 7.675 0.440 7.965 0.485 ;
        RECT 10.425 0.440 10.715 0.485 ;
  END
END vtr_hv__saffnand_x1

MACRO vtr_hv__dfftg_x1
  CLASS CORE ;
  FOREIGN vtr_hv__dfftg_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.727500 ;
    PORT
      LAYER li1 ;
        RECT 0.970 2.120 1.140 2.200 ;
        RECT 0.635 1.950 1.140 2.120 ;
        RECT 0.970 1.870 1.140 1.950 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.727500 ;
    PORT
      LAYER li1 ;
        RECT 1.175 1.130 1.345 1.460 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.596250 ;
    PORT
      LAYER li1 ;
        RECT 12.505 2.860 12.675 3.790 ;
        RECT 12.155 2.690 12.675 2.860 ;
        RECT 12.505 0.280 12.675 2.690 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.970 0.085 1.140 0.800 ;
        RECT 4.845 0.085 5.015 0.800 ;
        RECT 6.175 0.085 6.345 0.800 ;
        RECT 9.845 0.085 10.015 0.800 ;
        RECT 10.395 0.085 10.565 0.800 ;
        RECT 11.725 0.085 11.895 0.960 ;
        RECT 0.000 -0.085 12.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 12.960 4.155 ;
        RECT 0.970 2.775 1.140 3.985 ;
        RECT 4.845 3.120 5.015 3.985 ;
        RECT 6.175 2.775 6.345 3.985 ;
        RECT 9.845 3.120 10.015 3.985 ;
        RECT 10.395 2.775 10.565 3.985 ;
        RECT 11.725 2.430 11.895 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 12.960 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.960 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 13.150 4.260 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.190 0.280 0.360 3.790 ;
        RECT 1.955 3.230 2.125 3.790 ;
        RECT 2.505 3.230 2.675 3.790 ;
        RECT 1.955 3.060 2.675 3.230 ;
        RECT 1.955 0.625 2.125 3.060 ;
        RECT 2.505 1.930 2.675 2.260 ;
        RECT 2.505 1.130 2.675 1.460 ;
        RECT 2.505 0.625 2.675 0.800 ;
        RECT 1.955 0.455 2.675 0.625 ;
        RECT 1.955 0.280 2.125 0.455 ;
        RECT 2.505 0.280 2.675 0.455 ;
        RECT 3.285 0.280 3.455 3.790 ;
        RECT 3.675 1.930 3.845 3.310 ;
        RECT 3.675 0.390 3.845 1.460 ;
        RECT 4.065 0.280 4.235 3.790 ;
        RECT 4.455 1.930 4.625 2.940 ;
        RECT 5.395 0.280 5.565 3.790 ;
        RECT 5.785 1.050 5.955 3.310 ;
        RECT 6.565 1.530 6.735 1.860 ;
        RECT 6.955 0.625 7.125 3.790 ;
        RECT 7.505 0.625 7.675 3.790 ;
        RECT 7.895 1.930 8.065 3.310 ;
        RECT 6.955 0.455 7.675 0.625 ;
        RECT 6.955 0.280 7.125 0.455 ;
        RECT 7.505 0.280 7.675 0.455 ;
        RECT 7.895 0.390 8.065 1.460 ;
        RECT 8.285 0.280 8.455 3.790 ;
        RECT 8.675 1.930 8.845 2.260 ;
        RECT 8.675 1.050 8.845 1.460 ;
        RECT 9.065 0.280 9.235 3.790 ;
        RECT 9.845 1.930 10.015 2.260 ;
        RECT 10.395 1.530 10.565 1.860 ;
        RECT 11.175 1.750 11.345 3.790 ;
        RECT 11.725 1.750 11.895 1.830 ;
        RECT 11.175 1.580 11.895 1.750 ;
        RECT 11.175 0.280 11.345 1.580 ;
        RECT 11.725 1.500 11.895 1.580 ;
      LAYER met1 ;
        RECT 0.130 3.215 0.420 3.260 ;
        RECT 3.615 3.215 3.905 3.260 ;
        RECT 5.725 3.215 6.015 3.260 ;
        RECT 7.835 3.215 8.125 3.260 ;
        RECT 0.130 3.075 8.125 3.215 ;
        RECT 0.130 3.030 0.420 3.075 ;
        RECT 3.615 3.030 3.905 3.075 ;
        RECT 5.725 3.030 6.015 3.075 ;
        RECT 7.835 3.030 8.125 3.075 ;
        RECT 4.395 2.845 4.685 2.890 ;
        RECT 6.895 2.845 7.185 2.890 ;
        RECT 4.395 2.705 7.185 2.845 ;
        RECT 4.395 2.660 4.685 2.705 ;
        RECT 6.895 2.660 7.185 2.705 ;
        RECT 2.445 2.165 2.735 2.210 ;
        RECT 5.335 2.165 5.625 2.210 ;
        RECT 8.615 2.165 8.905 2.210 ;
        RECT 2.445 2.025 8.905 2.165 ;
        RECT 2.445 1.980 2.735 2.025 ;
        RECT 5.335 1.980 5.625 2.025 ;
        RECT 8.615 1.980 8.905 2.025 ;
        RECT 9.785 2.165 10.075 2.210 ;
        RECT 11.115 2.165 11.405 2.210 ;
        RECT 9.785 2.025 11.405 2.165 ;
        RECT 9.785 1.980 10.075 2.025 ;
        RECT 11.115 1.980 11.405 2.025 ;
        RECT 3.225 1.765 3.515 1.810 ;
        RECT 6.505 1.765 6.795 1.810 ;
        RECT 3.225 1.625 6.795 1.765 ;
        RECT 3.225 1.580 3.515 1.625 ;
        RECT 6.505 1.580 6.795 1.625 ;
        RECT 8.225 1.765 8.515 1.810 ;
        RECT 10.335 1.765 10.625 1.810 ;
        RECT 8.225 1.625 10.625 1.765 ;
        RECT 8.225 1.580 8.515 1.625 ;
        RECT 10.335 1.580 10.625 1.625 ;
        RECT 2.445 1.285 2.735 1.410 ;
        RECT 5.725 1.285 6.015 1.330 ;
        RECT 8.615 1.285 8.905 1.330 ;
        RECT 2.445 1.180 8.905 1.285 ;
        RECT 2.520 1.145 8.905 1.180 ;
        RECT 5.725 1.100 6.015 1.145 ;
        RECT 8.615 1.100 8.905 1.145 ;
        RECT 3.615 0.625 3.905 0.670 ;
        RECT 5.335 0.625 5.625 0.670 ;
        RECT 7.835 0.625 8.125 0.670 ;
        RECT 3.615 0.485 8.125 0.625 ;
        RECT 3.615 0.440 3.905 0.485 ;
        RECT 5.335 0.440 5.625 0.485 ;
        RECT 7.835 0.440 8.125 0.485 ;
  END
END vtr_hv__dfftg_x1

MACRO vtr_hv__saffsym_x1
  CLASS CORE ;
  FOREIGN vtr_hv__saffsym_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.560 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.380000 ;
    PORT
      LAYER li1 ;
        RECT 2.690 3.230 2.860 3.310 ;
        RECT 2.555 3.060 2.860 3.230 ;
        RECT 2.690 2.980 2.860 3.060 ;
        RECT 7.940 1.930 8.110 2.260 ;
        RECT 11.265 1.930 11.435 2.260 ;
      LAYER met1 ;
        RECT 2.630 3.215 2.920 3.260 ;
        RECT 2.630 3.075 11.420 3.215 ;
        RECT 2.630 3.030 2.920 3.075 ;
        RECT 11.280 2.210 11.420 3.075 ;
        RECT 7.880 2.165 8.170 2.210 ;
        RECT 11.205 2.165 11.495 2.210 ;
        RECT 7.880 2.025 11.495 2.165 ;
        RECT 7.880 1.980 8.170 2.025 ;
        RECT 11.205 1.980 11.495 2.025 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.102500 ;
    PORT
      LAYER li1 ;
        RECT 0.190 1.500 0.360 2.260 ;
        RECT 4.250 1.930 4.420 2.260 ;
      LAYER met1 ;
        RECT 0.130 2.165 0.420 2.210 ;
        RECT 4.190 2.165 4.480 2.210 ;
        RECT 0.130 2.025 4.480 2.165 ;
        RECT 0.130 1.980 0.420 2.025 ;
        RECT 4.190 1.980 4.480 2.025 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.555000 ;
    ANTENNADIFFAREA 1.445400 ;
    PORT
      LAYER li1 ;
        RECT 15.035 1.930 15.205 3.790 ;
        RECT 15.475 0.280 15.645 2.260 ;
        RECT 16.735 0.280 16.905 3.790 ;
        RECT 18.615 1.500 18.785 2.260 ;
      LAYER met1 ;
        RECT 14.975 2.165 15.265 2.210 ;
        RECT 15.415 2.165 15.705 2.210 ;
        RECT 16.675 2.165 16.965 2.210 ;
        RECT 18.555 2.165 18.845 2.210 ;
        RECT 14.975 2.025 18.845 2.165 ;
        RECT 14.975 1.980 15.265 2.025 ;
        RECT 15.415 1.980 15.705 2.025 ;
        RECT 16.675 1.980 16.965 2.025 ;
        RECT 18.555 1.980 18.845 2.025 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.555000 ;
    ANTENNADIFFAREA 1.445400 ;
    PORT
      LAYER li1 ;
        RECT 17.835 1.500 18.005 1.860 ;
        RECT 19.715 0.280 19.885 3.790 ;
        RECT 20.605 1.530 20.775 3.790 ;
        RECT 21.045 0.705 21.215 1.860 ;
        RECT 20.795 0.535 21.215 0.705 ;
        RECT 21.045 0.280 21.215 0.535 ;
      LAYER met1 ;
        RECT 17.775 1.765 18.065 1.810 ;
        RECT 19.655 1.765 19.945 1.810 ;
        RECT 20.545 1.765 20.835 1.810 ;
        RECT 20.985 1.765 21.275 1.810 ;
        RECT 17.775 1.625 21.275 1.765 ;
        RECT 17.775 1.580 18.065 1.625 ;
        RECT 19.655 1.580 19.945 1.625 ;
        RECT 20.545 1.580 20.835 1.625 ;
        RECT 20.985 1.580 21.275 1.625 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.190 0.085 0.360 0.800 ;
        RECT 3.080 0.085 3.250 0.960 ;
        RECT 11.815 0.085 11.985 0.800 ;
        RECT 13.145 0.085 13.315 0.800 ;
        RECT 14.695 0.085 14.865 0.960 ;
        RECT 18.225 0.085 18.395 0.800 ;
        RECT 20.265 0.085 20.435 0.960 ;
        RECT 0.000 -0.085 22.560 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 22.560 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 22.560 4.155 ;
        RECT 0.190 2.775 0.360 3.985 ;
        RECT 6.955 2.980 7.125 3.985 ;
        RECT 7.400 3.120 7.570 3.985 ;
        RECT 9.500 3.120 9.670 3.985 ;
        RECT 11.265 3.120 11.435 3.985 ;
        RECT 11.815 2.775 11.985 3.985 ;
        RECT 13.145 2.775 13.315 3.985 ;
        RECT 16.185 2.430 16.355 3.985 ;
        RECT 18.225 3.120 18.395 3.985 ;
        RECT 21.755 2.430 21.925 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 22.560 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 22.560 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 22.750 4.260 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.970 0.280 1.140 3.790 ;
        RECT 5.970 2.610 6.140 3.310 ;
        RECT 1.910 1.500 2.080 1.860 ;
        RECT 7.345 1.780 7.515 1.860 ;
        RECT 5.190 1.610 7.515 1.780 ;
        RECT 1.520 0.280 1.690 0.960 ;
        RECT 2.300 0.280 2.470 0.960 ;
        RECT 3.860 0.280 4.030 0.960 ;
        RECT 4.640 0.280 4.810 0.960 ;
        RECT 5.190 0.280 5.360 1.610 ;
        RECT 7.345 1.530 7.515 1.610 ;
        RECT 8.720 1.380 8.890 3.790 ;
        RECT 9.500 2.120 9.670 2.200 ;
        RECT 10.485 2.120 10.655 3.790 ;
        RECT 9.500 1.950 10.655 2.120 ;
        RECT 9.500 1.870 9.670 1.950 ;
        RECT 9.705 1.380 9.875 1.460 ;
        RECT 8.720 1.210 9.875 1.380 ;
        RECT 9.705 1.130 9.875 1.210 ;
        RECT 5.970 0.280 6.140 0.800 ;
        RECT 6.955 0.280 7.125 0.800 ;
        RECT 7.735 0.280 7.905 0.800 ;
        RECT 10.485 0.390 10.655 1.950 ;
        RECT 11.815 1.500 11.985 1.860 ;
        RECT 12.595 0.280 12.765 3.790 ;
        RECT 12.935 1.050 13.105 2.260 ;
        RECT 13.365 1.870 13.535 2.260 ;
        RECT 14.145 0.280 14.315 3.790 ;
        RECT 14.695 1.500 14.865 2.940 ;
        RECT 17.125 1.870 17.295 2.940 ;
        RECT 19.325 1.870 19.495 3.310 ;
        RECT 16.185 0.390 16.355 1.860 ;
        RECT 20.265 1.500 20.435 3.310 ;
        RECT 17.125 0.390 17.295 1.460 ;
        RECT 19.325 1.050 19.495 1.460 ;
        RECT 21.755 1.050 21.925 1.830 ;
      LAYER met1 ;
        RECT 12.535 3.215 12.825 3.260 ;
        RECT 19.265 3.215 19.555 3.260 ;
        RECT 20.205 3.215 20.495 3.260 ;
        RECT 12.535 3.075 20.495 3.215 ;
        RECT 12.535 3.030 12.825 3.075 ;
        RECT 19.265 3.030 19.555 3.075 ;
        RECT 20.205 3.030 20.495 3.075 ;
        RECT 5.910 2.845 6.200 2.890 ;
        RECT 10.425 2.845 10.715 2.890 ;
        RECT 5.910 2.705 10.715 2.845 ;
        RECT 5.910 2.660 6.200 2.705 ;
        RECT 10.425 2.660 10.715 2.705 ;
        RECT 14.085 2.845 14.375 2.890 ;
        RECT 14.635 2.845 14.925 2.890 ;
        RECT 17.065 2.845 17.355 2.890 ;
        RECT 14.085 2.705 17.355 2.845 ;
        RECT 14.085 2.660 14.375 2.705 ;
        RECT 14.635 2.660 14.925 2.705 ;
        RECT 17.065 2.660 17.355 2.705 ;
        RECT 12.875 2.165 13.165 2.210 ;
        RECT 13.305 2.165 13.595 2.210 ;
        RECT 12.875 2.025 13.595 2.165 ;
        RECT 12.875 1.980 13.165 2.025 ;
        RECT 13.305 1.980 13.595 2.025 ;
        RECT 0.910 1.765 1.200 1.810 ;
        RECT 1.850 1.765 2.140 1.810 ;
        RECT 0.910 1.625 2.140 1.765 ;
        RECT 0.910 1.580 1.200 1.625 ;
        RECT 1.850 1.580 2.140 1.625 ;
        RECT 7.285 1.765 7.575 1.810 ;
        RECT 8.660 1.765 8.950 1.810 ;
        RECT 11.755 1.765 12.045 1.810 ;
        RECT 16.125 1.765 16.415 1.810 ;
        RECT 7.285 1.625 16.415 1.765 ;
        RECT 7.285 1.580 7.575 1.625 ;
        RECT 8.660 1.580 8.950 1.625 ;
        RECT 11.755 1.580 12.045 1.625 ;
        RECT 16.125 1.580 16.415 1.625 ;
        RECT 12.875 1.285 13.165 1.330 ;
        RECT 19.265 1.285 19.555 1.330 ;
        RECT 21.695 1.285 21.985 1.330 ;
        RECT 1.535 1.145 7.110 1.285 ;
        RECT 1.535 0.670 1.675 1.145 ;
        RECT 6.970 0.670 7.110 1.145 ;
        RECT 10.500 1.145 21.985 1.285 ;
        RECT 10.500 0.670 10.640 1.145 ;
        RECT 12.875 1.100 13.165 1.145 ;
        RECT 19.265 1.100 19.555 1.145 ;
        RECT 21.695 1.100 21.985 1.145 ;
        RECT 1.460 0.440 1.750 0.670 ;
        RECT 2.240 0.625 2.530 0.670 ;
        RECT 3.800 0.625 4.090 0.670 ;
        RECT 2.240 0.485 4.090 0.625 ;
        RECT 2.240 0.440 2.530 0.485 ;
        RECT 3.800 0.440 4.090 0.485 ;
        RECT 4.580 0.625 4.870 0.670 ;
        RECT 5.910 0.625 6.200 0.670 ;
        RECT 4.580 0.485 6.200 0.625 ;
        RECT 4.580 0.440 4.870 0.485 ;
        RECT 5.910 0.440 6.200 0.485 ;
        RECT 6.895 0.440 7.185 0.670 ;
        RECT 7.675 0.625 7.965 0.670 ;
        RECT 10.425 0.625 10.715 0.670 ;
        RECT 7.675 0.485 10.715 0.625 ;
        RECT 7.675 0.440 7.965 0.485 ;
        RECT 10.425 0.440 10.715 0.485 ;
        RECT 16.125 0.625 16.415 0.670 ;
        RECT 17.065 0.625 17.355 0.670 ;
        RECT 16.125 0.485 17.355 0.625 ;
        RECT 16.125 0.440 16.415 0.485 ;
        RECT 17.065 0.440 17.355 0.485 ;
  END
END vtr_hv__saffsym_x1

MACRO vtr_hv__saffscan_x1
  CLASS CORE ;
  FOREIGN vtr_hv__saffscan_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.720 BY 4.070 ;
  SYMMETRY X Y ;
  SITE unithv ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.380000 ;
    PORT
      LAYER li1 ;
        RECT 8.470 3.230 8.640 3.310 ;
        RECT 8.315 3.060 8.640 3.230 ;
        RECT 8.470 2.980 8.640 3.060 ;
        RECT 14.175 1.050 14.345 3.310 ;
        RECT 15.305 1.050 15.475 1.460 ;
        RECT 18.630 1.050 18.800 1.460 ;
      LAYER met1 ;
        RECT 8.410 3.215 8.700 3.260 ;
        RECT 14.115 3.215 14.405 3.260 ;
        RECT 8.410 3.075 14.405 3.215 ;
        RECT 8.410 3.030 8.700 3.075 ;
        RECT 14.115 3.030 14.405 3.075 ;
        RECT 14.115 1.285 14.405 1.330 ;
        RECT 15.245 1.285 15.535 1.330 ;
        RECT 18.570 1.285 18.860 1.330 ;
        RECT 14.115 1.145 18.860 1.285 ;
        RECT 14.115 1.100 14.405 1.145 ;
        RECT 15.245 1.100 15.535 1.145 ;
        RECT 18.570 1.100 18.860 1.145 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.727500 ;
    PORT
      LAYER li1 ;
        RECT 2.140 1.870 2.310 2.200 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.727500 ;
    PORT
      LAYER li1 ;
        RECT 4.250 2.120 4.420 2.200 ;
        RECT 3.995 1.950 4.420 2.120 ;
        RECT 4.250 1.610 4.420 1.950 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.455000 ;
    PORT
      LAYER li1 ;
        RECT 0.580 1.050 0.750 1.460 ;
        RECT 5.030 1.050 5.200 1.460 ;
      LAYER met1 ;
        RECT 0.520 1.285 0.810 1.330 ;
        RECT 4.970 1.285 5.260 1.330 ;
        RECT 0.520 1.145 5.260 1.285 ;
        RECT 0.520 1.100 0.810 1.145 ;
        RECT 4.970 1.100 5.260 1.145 ;
    END
  END SCE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.670000 ;
    PORT
      LAYER li1 ;
        RECT 2.920 2.120 3.090 2.260 ;
        RECT 2.555 1.950 3.090 2.120 ;
        RECT 2.920 1.870 3.090 1.950 ;
        RECT 13.055 1.930 13.225 2.260 ;
        RECT 19.790 2.120 19.960 2.200 ;
        RECT 20.570 2.120 20.740 2.260 ;
        RECT 19.790 1.950 20.740 2.120 ;
        RECT 19.790 1.870 19.960 1.950 ;
        RECT 20.570 1.870 20.740 1.950 ;
        RECT 29.895 1.870 30.065 2.260 ;
      LAYER met1 ;
        RECT 2.860 2.165 3.150 2.210 ;
        RECT 12.995 2.165 13.285 2.210 ;
        RECT 20.510 2.165 20.800 2.210 ;
        RECT 29.835 2.165 30.125 2.210 ;
        RECT 2.860 2.025 30.125 2.165 ;
        RECT 2.860 1.980 3.150 2.025 ;
        RECT 12.995 1.980 13.285 2.025 ;
        RECT 20.510 1.980 20.800 2.025 ;
        RECT 29.835 1.980 30.125 2.025 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.727500 ;
    ANTENNADIFFAREA 0.898350 ;
    PORT
      LAYER li1 ;
        RECT 21.510 3.535 21.680 3.790 ;
        RECT 21.510 3.365 21.925 3.535 ;
        RECT 19.400 0.280 19.570 0.800 ;
        RECT 21.510 0.280 21.680 3.365 ;
        RECT 24.260 0.280 24.430 3.790 ;
        RECT 28.520 1.870 28.690 3.310 ;
      LAYER met1 ;
        RECT 21.450 3.215 21.740 3.260 ;
        RECT 24.200 3.215 24.490 3.260 ;
        RECT 28.460 3.215 28.750 3.260 ;
        RECT 21.450 3.075 28.750 3.215 ;
        RECT 21.450 3.030 21.740 3.075 ;
        RECT 24.200 3.030 24.490 3.075 ;
        RECT 28.460 3.030 28.750 3.075 ;
        RECT 19.340 0.625 19.630 0.670 ;
        RECT 21.450 0.625 21.740 0.670 ;
        RECT 19.340 0.485 21.740 0.625 ;
        RECT 19.340 0.440 19.630 0.485 ;
        RECT 21.450 0.440 21.740 0.485 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.727500 ;
    ANTENNADIFFAREA 0.785775 ;
    PORT
      LAYER li1 ;
        RECT 23.275 0.390 23.445 1.460 ;
        RECT 26.960 0.280 27.130 3.790 ;
        RECT 29.505 0.280 29.675 3.790 ;
      LAYER met1 ;
        RECT 23.215 0.625 23.505 0.670 ;
        RECT 26.900 0.625 27.190 0.670 ;
        RECT 29.445 0.625 29.735 0.670 ;
        RECT 23.215 0.485 29.735 0.625 ;
        RECT 23.215 0.440 23.505 0.485 ;
        RECT 26.900 0.440 27.190 0.485 ;
        RECT 29.445 0.440 29.735 0.485 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 30.720 1.800 ;
      LAYER li1 ;
        RECT 0.970 0.085 1.140 0.800 ;
        RECT 5.420 0.085 5.590 0.800 ;
        RECT 5.970 0.085 6.140 0.800 ;
        RECT 8.860 0.085 9.030 0.960 ;
        RECT 14.815 0.085 14.985 0.960 ;
        RECT 20.180 0.085 20.350 0.800 ;
        RECT 22.290 0.085 22.460 0.800 ;
        RECT 25.590 0.085 25.760 0.800 ;
        RECT 28.520 0.085 28.690 0.800 ;
        RECT 0.000 -0.085 30.720 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 30.720 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.800 30.910 4.260 ;
      LAYER li1 ;
        RECT 0.000 3.985 30.720 4.155 ;
        RECT 0.970 3.110 1.140 3.985 ;
        RECT 2.530 3.110 2.700 3.985 ;
        RECT 5.970 3.110 6.140 3.985 ;
        RECT 12.735 2.980 12.905 3.985 ;
        RECT 14.815 2.640 14.985 3.985 ;
        RECT 15.305 3.120 15.475 3.985 ;
        RECT 16.865 3.120 17.035 3.985 ;
        RECT 18.630 3.120 18.800 3.985 ;
        RECT 20.180 3.110 20.350 3.985 ;
        RECT 23.275 3.110 23.445 3.985 ;
        RECT 25.590 3.110 25.760 3.985 ;
        RECT 27.740 3.110 27.910 3.985 ;
        RECT 30.285 3.110 30.455 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 30.720 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.190 2.120 0.360 3.790 ;
        RECT 1.750 2.980 1.920 3.790 ;
        RECT 1.360 2.120 1.530 2.200 ;
        RECT 0.190 1.950 1.530 2.120 ;
        RECT 0.190 0.280 0.360 1.950 ;
        RECT 1.360 1.870 1.530 1.950 ;
        RECT 2.530 0.280 2.700 0.800 ;
        RECT 3.310 0.280 3.480 3.790 ;
        RECT 3.860 2.610 4.030 3.790 ;
        RECT 4.640 2.980 4.810 3.790 ;
        RECT 5.420 1.530 5.590 3.790 ;
        RECT 6.360 1.130 6.530 1.860 ;
        RECT 3.860 0.280 4.030 0.800 ;
        RECT 6.750 0.280 6.920 3.790 ;
        RECT 10.030 2.610 10.200 2.940 ;
        RECT 11.750 2.610 11.920 3.310 ;
        RECT 7.690 1.530 7.860 1.860 ;
        RECT 7.300 0.280 7.470 0.960 ;
        RECT 8.080 0.280 8.250 0.960 ;
        RECT 9.640 0.280 9.810 0.960 ;
        RECT 10.420 0.280 10.590 0.960 ;
        RECT 10.970 0.280 11.140 1.860 ;
        RECT 13.835 1.530 14.005 1.860 ;
        RECT 16.085 1.380 16.255 3.790 ;
        RECT 16.865 2.120 17.035 2.200 ;
        RECT 17.850 2.120 18.020 3.790 ;
        RECT 16.865 1.950 18.020 2.120 ;
        RECT 16.865 1.870 17.035 1.950 ;
        RECT 17.070 1.380 17.240 1.460 ;
        RECT 16.085 1.210 17.240 1.380 ;
        RECT 17.070 1.130 17.240 1.210 ;
        RECT 11.750 0.280 11.920 0.800 ;
        RECT 13.445 0.280 13.615 0.800 ;
        RECT 14.225 0.280 14.395 0.800 ;
        RECT 17.850 0.390 18.020 1.950 ;
        RECT 19.060 1.050 19.230 2.940 ;
        RECT 19.400 1.530 19.570 3.790 ;
        RECT 19.790 1.380 19.960 1.460 ;
        RECT 20.960 1.380 21.130 3.790 ;
        RECT 22.290 1.870 22.460 2.940 ;
        RECT 23.870 1.530 24.040 2.200 ;
        RECT 19.790 1.210 21.130 1.380 ;
        RECT 19.790 1.130 19.960 1.210 ;
        RECT 20.960 0.280 21.130 1.210 ;
        RECT 24.810 0.280 24.980 3.790 ;
        RECT 25.980 1.530 26.150 2.200 ;
        RECT 25.200 1.050 25.370 1.460 ;
        RECT 26.410 0.280 26.580 3.790 ;
        RECT 29.115 1.530 29.285 2.200 ;
        RECT 27.350 1.050 27.520 1.460 ;
      LAYER met1 ;
        RECT 1.690 3.215 1.980 3.260 ;
        RECT 4.580 3.215 4.870 3.260 ;
        RECT 1.690 3.075 4.870 3.215 ;
        RECT 1.690 3.030 1.980 3.075 ;
        RECT 4.580 3.030 4.870 3.075 ;
        RECT 3.250 2.845 3.540 2.890 ;
        RECT 3.800 2.845 4.090 2.890 ;
        RECT 5.360 2.845 5.650 2.890 ;
        RECT 3.250 2.705 5.650 2.845 ;
        RECT 3.250 2.660 3.540 2.705 ;
        RECT 3.800 2.660 4.090 2.705 ;
        RECT 5.360 2.660 5.650 2.705 ;
        RECT 6.690 2.845 6.980 2.890 ;
        RECT 9.970 2.845 10.260 2.890 ;
        RECT 6.690 2.705 10.260 2.845 ;
        RECT 6.690 2.660 6.980 2.705 ;
        RECT 9.970 2.660 10.260 2.705 ;
        RECT 11.690 2.845 11.980 2.890 ;
        RECT 17.790 2.845 18.080 2.890 ;
        RECT 19.000 2.845 19.290 2.890 ;
        RECT 11.690 2.705 19.290 2.845 ;
        RECT 11.690 2.660 11.980 2.705 ;
        RECT 17.790 2.660 18.080 2.705 ;
        RECT 19.000 2.660 19.290 2.705 ;
        RECT 22.230 2.845 22.520 2.890 ;
        RECT 24.750 2.845 25.040 2.890 ;
        RECT 22.230 2.705 25.040 2.845 ;
        RECT 22.230 2.660 22.520 2.705 ;
        RECT 24.750 2.660 25.040 2.705 ;
        RECT 5.360 1.765 5.650 1.810 ;
        RECT 6.300 1.765 6.590 1.810 ;
        RECT 7.630 1.765 7.920 1.810 ;
        RECT 5.360 1.625 7.920 1.765 ;
        RECT 5.360 1.580 5.650 1.625 ;
        RECT 6.300 1.580 6.590 1.625 ;
        RECT 7.630 1.580 7.920 1.625 ;
        RECT 10.910 1.765 11.200 1.810 ;
        RECT 13.775 1.765 14.065 1.810 ;
        RECT 16.025 1.765 16.315 1.810 ;
        RECT 19.340 1.765 19.630 1.810 ;
        RECT 23.810 1.765 24.100 1.810 ;
        RECT 25.920 1.765 26.210 1.810 ;
        RECT 10.910 1.625 26.210 1.765 ;
        RECT 10.910 1.580 11.200 1.625 ;
        RECT 13.775 1.580 14.065 1.625 ;
        RECT 16.025 1.580 16.315 1.625 ;
        RECT 19.340 1.580 19.630 1.625 ;
        RECT 23.810 1.580 24.100 1.625 ;
        RECT 25.920 1.580 26.210 1.625 ;
        RECT 26.350 1.765 26.640 1.810 ;
        RECT 29.055 1.765 29.345 1.810 ;
        RECT 26.350 1.625 29.345 1.765 ;
        RECT 26.350 1.580 26.640 1.625 ;
        RECT 29.055 1.580 29.345 1.625 ;
        RECT 19.000 1.285 19.290 1.330 ;
        RECT 25.140 1.285 25.430 1.330 ;
        RECT 27.290 1.285 27.580 1.330 ;
        RECT 7.315 1.145 13.600 1.285 ;
        RECT 7.315 0.670 7.455 1.145 ;
        RECT 13.460 0.670 13.600 1.145 ;
        RECT 19.000 1.145 27.580 1.285 ;
        RECT 19.000 1.100 19.290 1.145 ;
        RECT 25.140 1.100 25.430 1.145 ;
        RECT 27.290 1.100 27.580 1.145 ;
        RECT 2.470 0.625 2.760 0.670 ;
        RECT 3.800 0.625 4.090 0.670 ;
        RECT 2.470 0.485 4.090 0.625 ;
        RECT 2.470 0.440 2.760 0.485 ;
        RECT 3.800 0.440 4.090 0.485 ;
        RECT 7.240 0.440 7.530 0.670 ;
        RECT 8.020 0.625 8.310 0.670 ;
        RECT 9.580 0.625 9.870 0.670 ;
        RECT 8.020 0.485 9.870 0.625 ;
        RECT 8.020 0.440 8.310 0.485 ;
        RECT 9.580 0.440 9.870 0.485 ;
        RECT 10.360 0.625 10.650 0.670 ;
        RECT 11.690 0.625 11.980 0.670 ;
        RECT 10.360 0.485 11.980 0.625 ;
        RECT 10.360 0.440 10.650 0.485 ;
        RECT 11.690 0.440 11.980 0.485 ;
        RECT 13.385 0.440 13.675 0.670 ;
        RECT 14.165 0.625 14.455 0.670 ;
        RECT 17.790 0.625 18.080 0.670 ;
        RECT 14.165 0.485 18.080 0.625 ;
        RECT 14.165 0.440 14.455 0.485 ;
        RECT 17.790 0.440 18.080 0.485 ;
  END
END vtr_hv__saffscan_x1

END LIBRARY
