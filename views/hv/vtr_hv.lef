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

END LIBRARY
