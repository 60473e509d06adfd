VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
# versatrack library vtr_hd: Magic's cell LEFs (lef write), assembled by vgen/lef_lib.py;
# SITE unithd is defined by the kit's technology LEF.

MACRO vtr_hd__inv_x1
  CLASS CORE ;
  FOREIGN vtr_hd__inv_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.995 0.345 1.325 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.255 0.775 2.465 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.825 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.175 1.495 0.345 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
END vtr_hd__inv_x1

MACRO vtr_hd__inv_x4
  CLASS CORE ;
  FOREIGN vtr_hd__inv_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.995 0.345 1.325 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.924000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.255 0.775 2.465 ;
        RECT 1.465 0.255 1.635 2.465 ;
      LAYER met1 ;
        RECT 0.545 1.940 0.835 1.985 ;
        RECT 1.405 1.940 1.695 1.985 ;
        RECT 0.545 1.800 1.695 1.940 ;
        RECT 0.545 1.755 0.835 1.800 ;
        RECT 1.405 1.755 1.695 1.800 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.825 ;
        RECT 1.035 0.085 1.205 0.825 ;
        RECT 1.895 0.085 2.065 0.825 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.175 1.495 0.345 2.635 ;
        RECT 1.035 1.495 1.205 2.635 ;
        RECT 1.895 1.495 2.065 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
END vtr_hd__inv_x4

MACRO vtr_hd__buf_x2
  CLASS CORE ;
  FOREIGN vtr_hd__buf_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.240 1.245 1.410 1.325 ;
        RECT 1.065 1.075 1.410 1.245 ;
        RECT 1.240 0.995 1.410 1.075 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.255 0.775 2.465 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.825 ;
        RECT 1.035 0.085 1.205 0.825 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.175 1.495 0.345 2.635 ;
        RECT 1.035 1.495 1.205 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.175 0.995 0.345 1.325 ;
        RECT 1.670 0.255 1.840 2.465 ;
      LAYER met1 ;
        RECT 1.610 1.940 1.900 1.985 ;
        RECT 0.190 1.800 1.900 1.940 ;
        RECT 0.190 1.275 0.330 1.800 ;
        RECT 1.610 1.755 1.900 1.800 ;
        RECT 0.115 1.045 0.405 1.275 ;
  END
END vtr_hd__buf_x2

MACRO vtr_hd__xor2_x1
  CLASS CORE ;
  FOREIGN vtr_hd__xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.995 0.345 1.325 ;
        RECT 2.190 0.995 2.360 1.325 ;
      LAYER met1 ;
        RECT 0.115 1.045 0.405 1.275 ;
        RECT 2.130 1.045 2.420 1.275 ;
        RECT 0.190 0.580 0.330 1.045 ;
        RECT 2.205 0.580 2.345 1.045 ;
        RECT 0.190 0.440 2.345 0.580 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 1.035 1.245 1.205 1.325 ;
        RECT 1.555 1.245 1.725 1.325 ;
        RECT 1.035 1.075 1.725 1.245 ;
        RECT 1.035 0.995 1.205 1.075 ;
        RECT 1.555 0.995 1.725 1.075 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.580250 ;
    PORT
      LAYER li1 ;
        RECT 3.255 1.955 3.425 2.465 ;
        RECT 3.255 1.785 3.535 1.955 ;
        RECT 3.255 1.495 3.425 1.785 ;
        RECT 2.620 0.255 2.790 0.825 ;
      LAYER met1 ;
        RECT 3.195 1.865 3.485 2.095 ;
        RECT 2.560 0.580 2.850 0.625 ;
        RECT 3.270 0.580 3.410 1.865 ;
        RECT 2.560 0.440 3.410 0.580 ;
        RECT 2.560 0.395 2.850 0.440 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.825 ;
        RECT 1.035 0.085 1.205 0.825 ;
        RECT 1.555 0.085 1.725 0.825 ;
        RECT 3.255 0.085 3.425 0.825 ;
        RECT 0.000 -0.085 3.680 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 0.175 1.495 0.345 2.635 ;
        RECT 1.985 1.495 2.155 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 1.035 1.955 1.205 2.465 ;
        RECT 0.605 1.785 1.205 1.955 ;
        RECT 0.605 0.255 0.775 1.785 ;
        RECT 1.035 1.495 1.205 1.785 ;
        RECT 1.555 1.495 1.725 2.465 ;
        RECT 2.620 1.495 2.790 2.465 ;
        RECT 2.825 0.995 2.995 1.325 ;
      LAYER met1 ;
        RECT 1.495 2.280 1.785 2.325 ;
        RECT 2.560 2.280 2.850 2.325 ;
        RECT 1.495 2.140 2.850 2.280 ;
        RECT 1.495 2.095 1.785 2.140 ;
        RECT 2.560 2.095 2.850 2.140 ;
        RECT 0.975 1.940 1.265 1.985 ;
        RECT 0.975 1.800 2.980 1.940 ;
        RECT 0.975 1.755 1.265 1.800 ;
        RECT 2.840 1.275 2.980 1.800 ;
        RECT 2.765 1.045 3.055 1.275 ;
  END
END vtr_hd__xor2_x1

MACRO vtr_hd__tiehi
  CLASS CORE ;
  FOREIGN vtr_hd__tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.495 0.345 2.465 ;
        RECT 1.035 1.495 1.205 2.465 ;
      LAYER met1 ;
        RECT 0.115 1.940 0.405 1.985 ;
        RECT 0.975 1.940 1.265 1.985 ;
        RECT 0.115 1.800 1.265 1.940 ;
        RECT 0.115 1.755 0.405 1.800 ;
        RECT 0.975 1.755 1.265 1.800 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.675 ;
        RECT 1.035 0.085 1.205 0.675 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.605 1.495 0.775 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.605 0.255 0.775 1.325 ;
  END
END vtr_hd__tiehi

MACRO vtr_hd__tielo
  CLASS CORE ;
  FOREIGN vtr_hd__tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.172250 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.255 0.775 0.825 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.825 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.175 1.815 0.345 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.605 0.995 0.775 2.465 ;
  END
END vtr_hd__tielo

MACRO vtr_hd__tap
  CLASS CORE WELLTAP ;
  FOREIGN vtr_hd__tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.305 ;
      LAYER li1 ;
        RECT 0.145 0.085 0.315 0.765 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 2.910 ;
      LAYER li1 ;
        RECT 0.000 2.635 0.460 2.805 ;
        RECT 0.145 1.955 0.315 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
END vtr_hd__tap

MACRO vtr_hd__fill1
  CLASS CORE SPACER ;
  FOREIGN vtr_hd__fill1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 0.460 2.805 ;
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 2.910 ;
    END
  END VPB
END vtr_hd__fill1

MACRO vtr_hd__fill2
  CLASS CORE SPACER ;
  FOREIGN vtr_hd__fill2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 0.920 2.805 ;
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.110 2.910 ;
    END
  END VPB
END vtr_hd__fill2

MACRO vtr_hd__fill4
  CLASS CORE SPACER ;
  FOREIGN vtr_hd__fill4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 1.840 2.805 ;
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
END vtr_hd__fill4

MACRO vtr_hd__decap4
  CLASS CORE SPACER ;
  FOREIGN vtr_hd__decap4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 1.635 ;
        RECT 1.055 0.085 1.225 0.595 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 1.840 2.805 ;
        RECT 0.175 1.815 0.345 2.635 ;
        RECT 1.055 0.765 1.225 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
END vtr_hd__decap4

MACRO vtr_hd__saffnand_x1
  CLASS CORE ;
  FOREIGN vtr_hd__saffnand_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.321000 ;
    PORT
      LAYER li1 ;
        RECT 1.770 2.295 1.940 2.375 ;
        RECT 1.525 2.125 1.940 2.295 ;
        RECT 1.770 2.045 1.940 2.125 ;
        RECT 5.125 1.365 5.295 1.695 ;
        RECT 7.050 1.365 7.220 1.695 ;
      LAYER met1 ;
        RECT 1.710 2.280 2.000 2.325 ;
        RECT 1.710 2.140 7.205 2.280 ;
        RECT 1.710 2.095 2.000 2.140 ;
        RECT 7.065 1.645 7.205 2.140 ;
        RECT 5.065 1.600 5.355 1.645 ;
        RECT 6.990 1.600 7.280 1.645 ;
        RECT 5.065 1.460 7.280 1.600 ;
        RECT 5.065 1.415 5.355 1.460 ;
        RECT 6.990 1.415 7.280 1.460 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.258000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.995 0.345 1.695 ;
        RECT 2.630 1.365 2.800 1.695 ;
      LAYER met1 ;
        RECT 0.115 1.600 0.405 1.645 ;
        RECT 2.570 1.600 2.860 1.645 ;
        RECT 0.115 1.460 2.860 1.600 ;
        RECT 0.115 1.415 0.405 1.460 ;
        RECT 2.570 1.415 2.860 1.460 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    ANTENNADIFFAREA 0.452250 ;
    PORT
      LAYER li1 ;
        RECT 7.570 0.255 7.740 0.675 ;
        RECT 8.000 0.345 8.170 2.465 ;
        RECT 9.065 0.995 9.235 1.355 ;
      LAYER met1 ;
        RECT 7.940 1.260 8.230 1.305 ;
        RECT 9.005 1.260 9.295 1.305 ;
        RECT 7.940 1.120 9.295 1.260 ;
        RECT 7.940 1.075 8.230 1.120 ;
        RECT 9.005 1.075 9.295 1.120 ;
        RECT 7.510 0.580 7.800 0.625 ;
        RECT 7.940 0.580 8.230 0.625 ;
        RECT 7.510 0.440 8.230 0.580 ;
        RECT 7.510 0.395 7.800 0.440 ;
        RECT 7.940 0.395 8.230 0.440 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    ANTENNADIFFAREA 0.657250 ;
    PORT
      LAYER li1 ;
        RECT 9.065 2.295 9.235 2.465 ;
        RECT 8.885 2.125 9.235 2.295 ;
        RECT 9.065 1.865 9.235 2.125 ;
        RECT 8.430 0.995 8.600 1.695 ;
        RECT 9.700 0.255 9.870 0.675 ;
      LAYER met1 ;
        RECT 9.005 2.280 9.295 2.325 ;
        RECT 9.005 2.140 10.210 2.280 ;
        RECT 9.005 2.095 9.295 2.140 ;
        RECT 8.370 1.600 8.660 1.645 ;
        RECT 9.080 1.600 9.220 2.095 ;
        RECT 8.370 1.460 9.220 1.600 ;
        RECT 8.370 1.415 8.660 1.460 ;
        RECT 9.640 0.580 9.930 0.625 ;
        RECT 10.070 0.580 10.210 2.140 ;
        RECT 9.640 0.440 10.210 0.580 ;
        RECT 9.640 0.395 9.930 0.440 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.595 ;
        RECT 1.985 0.085 2.155 0.595 ;
        RECT 8.430 0.085 8.600 0.595 ;
        RECT 0.000 -0.085 10.580 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 10.580 2.805 ;
        RECT 0.175 1.865 0.345 2.635 ;
        RECT 4.430 2.045 4.600 2.635 ;
        RECT 4.875 2.045 5.045 2.635 ;
        RECT 5.985 2.045 6.155 2.635 ;
        RECT 7.050 2.045 7.220 2.635 ;
        RECT 7.570 1.865 7.740 2.635 ;
        RECT 8.430 1.865 8.600 2.635 ;
        RECT 9.700 1.865 9.870 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 10.580 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.770 2.910 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.605 0.255 0.775 2.465 ;
        RECT 3.795 1.705 3.965 2.375 ;
        RECT 1.340 0.995 1.510 1.355 ;
        RECT 4.645 1.275 4.815 1.355 ;
        RECT 3.365 1.105 4.815 1.275 ;
        RECT 1.125 0.255 1.295 0.675 ;
        RECT 1.555 0.255 1.725 0.675 ;
        RECT 2.415 0.255 2.585 0.675 ;
        RECT 2.845 0.255 3.015 0.675 ;
        RECT 3.365 0.255 3.535 1.105 ;
        RECT 4.645 1.025 4.815 1.105 ;
        RECT 5.555 1.015 5.725 2.465 ;
        RECT 5.985 1.555 6.155 1.635 ;
        RECT 6.620 1.555 6.790 2.465 ;
        RECT 5.985 1.385 6.790 1.555 ;
        RECT 5.985 1.305 6.155 1.385 ;
        RECT 6.190 1.015 6.360 1.095 ;
        RECT 5.555 0.845 6.360 1.015 ;
        RECT 6.190 0.765 6.360 0.845 ;
        RECT 3.795 0.255 3.965 0.675 ;
        RECT 4.430 0.255 4.600 0.675 ;
        RECT 4.860 0.255 5.030 0.675 ;
        RECT 6.620 0.345 6.790 1.385 ;
        RECT 7.570 0.995 7.740 1.355 ;
        RECT 9.700 0.995 9.870 1.355 ;
      LAYER met1 ;
        RECT 3.735 1.940 4.025 1.985 ;
        RECT 6.560 1.940 6.850 1.985 ;
        RECT 3.735 1.800 6.850 1.940 ;
        RECT 3.735 1.755 4.025 1.800 ;
        RECT 6.560 1.755 6.850 1.800 ;
        RECT 0.545 1.260 0.835 1.305 ;
        RECT 1.280 1.260 1.570 1.305 ;
        RECT 0.545 1.120 1.570 1.260 ;
        RECT 0.545 1.075 0.835 1.120 ;
        RECT 1.280 1.075 1.570 1.120 ;
        RECT 4.585 1.260 4.875 1.305 ;
        RECT 5.495 1.260 5.785 1.305 ;
        RECT 7.510 1.260 7.800 1.305 ;
        RECT 4.585 1.120 7.800 1.260 ;
        RECT 4.585 1.075 4.875 1.120 ;
        RECT 5.495 1.075 5.785 1.120 ;
        RECT 7.510 1.075 7.800 1.120 ;
        RECT 9.640 1.075 9.930 1.305 ;
        RECT 9.715 0.920 9.855 1.075 ;
        RECT 1.140 0.780 4.585 0.920 ;
        RECT 1.140 0.625 1.280 0.780 ;
        RECT 4.445 0.625 4.585 0.780 ;
        RECT 6.635 0.780 9.855 0.920 ;
        RECT 6.635 0.625 6.775 0.780 ;
        RECT 1.065 0.395 1.355 0.625 ;
        RECT 1.495 0.580 1.785 0.625 ;
        RECT 2.355 0.580 2.645 0.625 ;
        RECT 1.495 0.440 2.645 0.580 ;
        RECT 1.495 0.395 1.785 0.440 ;
        RECT 2.355 0.395 2.645 0.440 ;
        RECT 2.785 0.580 3.075 0.625 ;
        RECT 3.735 0.580 4.025 0.625 ;
        RECT 2.785 0.440 4.025 0.580 ;
        RECT 2.785 0.395 3.075 0.440 ;
        RECT 3.735 0.395 4.025 0.440 ;
        RECT 4.370 0.395 4.660 0.625 ;
        RECT 4.800 0.580 5.090 0.625 ;
        RECT 6.560 0.580 6.850 0.625 ;
        RECT 4.800 0.440 6.850 0.580 ;
        RECT 4.800 0.395 5.090 0.440 ;
        RECT 6.560 0.395 6.850 0.440 ;
  END
END vtr_hd__saffnand_x1

MACRO vtr_hd__dfftg_x1
  CLASS CORE ;
  FOREIGN vtr_hd__dfftg_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.305 0.775 1.635 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 0.810 1.015 0.980 1.095 ;
        RECT 0.605 0.845 0.980 1.015 ;
        RECT 0.810 0.765 0.980 0.845 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.437250 ;
    PORT
      LAYER li1 ;
        RECT 9.695 1.955 9.865 2.465 ;
        RECT 9.695 1.785 9.975 1.955 ;
        RECT 9.695 0.255 9.865 1.785 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.085 0.775 0.595 ;
        RECT 3.550 0.085 3.720 0.595 ;
        RECT 4.840 0.085 5.010 0.595 ;
        RECT 7.795 0.085 7.965 0.595 ;
        RECT 8.315 0.085 8.485 0.595 ;
        RECT 9.265 0.085 9.435 0.595 ;
        RECT 0.000 -0.085 10.120 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 10.120 2.805 ;
        RECT 0.605 1.865 0.775 2.635 ;
        RECT 3.550 2.045 3.720 2.635 ;
        RECT 4.840 1.865 5.010 2.635 ;
        RECT 7.795 2.045 7.965 2.635 ;
        RECT 8.315 1.865 8.485 2.635 ;
        RECT 9.265 1.865 9.435 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.310 2.910 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.175 0.255 0.345 2.465 ;
        RECT 1.240 2.295 1.410 2.465 ;
        RECT 1.760 2.295 1.930 2.465 ;
        RECT 1.240 2.125 1.930 2.295 ;
        RECT 1.240 0.510 1.410 2.125 ;
        RECT 1.760 2.045 1.930 2.125 ;
        RECT 1.760 1.365 1.930 1.695 ;
        RECT 1.760 0.765 1.930 1.095 ;
        RECT 1.760 0.510 1.930 0.595 ;
        RECT 1.240 0.340 1.930 0.510 ;
        RECT 1.240 0.255 1.410 0.340 ;
        RECT 1.760 0.255 1.930 0.340 ;
        RECT 2.190 0.255 2.360 2.465 ;
        RECT 2.530 1.365 2.700 2.375 ;
        RECT 2.530 0.345 2.700 1.095 ;
        RECT 2.870 0.255 3.040 2.465 ;
        RECT 3.210 1.365 3.380 2.035 ;
        RECT 4.070 0.255 4.240 2.465 ;
        RECT 4.500 0.685 4.670 2.375 ;
        RECT 5.055 1.025 5.225 1.355 ;
        RECT 5.395 0.510 5.565 2.465 ;
        RECT 5.915 0.510 6.085 2.465 ;
        RECT 6.255 1.365 6.425 2.375 ;
        RECT 5.395 0.340 6.085 0.510 ;
        RECT 6.255 0.345 6.425 1.095 ;
        RECT 5.395 0.255 5.565 0.340 ;
        RECT 5.915 0.255 6.085 0.340 ;
        RECT 6.595 0.255 6.765 2.465 ;
        RECT 7.025 1.365 7.195 1.695 ;
        RECT 7.025 0.685 7.195 1.095 ;
        RECT 7.365 0.255 7.535 2.465 ;
        RECT 7.795 1.365 7.965 1.695 ;
        RECT 8.315 1.025 8.485 1.355 ;
        RECT 8.745 1.245 8.915 2.465 ;
        RECT 9.265 1.245 9.435 1.325 ;
        RECT 8.745 1.075 9.435 1.245 ;
        RECT 8.745 0.255 8.915 1.075 ;
        RECT 9.265 0.995 9.435 1.075 ;
      LAYER met1 ;
        RECT 0.115 2.280 0.405 2.325 ;
        RECT 2.470 2.280 2.760 2.325 ;
        RECT 4.440 2.280 4.730 2.325 ;
        RECT 6.195 2.280 6.485 2.325 ;
        RECT 0.115 2.140 6.485 2.280 ;
        RECT 0.115 2.095 0.405 2.140 ;
        RECT 2.470 2.095 2.760 2.140 ;
        RECT 4.440 2.095 4.730 2.140 ;
        RECT 6.195 2.095 6.485 2.140 ;
        RECT 3.150 1.940 3.440 1.985 ;
        RECT 5.335 1.940 5.625 1.985 ;
        RECT 3.150 1.800 5.625 1.940 ;
        RECT 3.150 1.755 3.440 1.800 ;
        RECT 5.335 1.755 5.625 1.800 ;
        RECT 1.700 1.600 1.990 1.645 ;
        RECT 4.010 1.600 4.300 1.645 ;
        RECT 6.965 1.600 7.255 1.645 ;
        RECT 1.700 1.460 7.255 1.600 ;
        RECT 1.700 1.415 1.990 1.460 ;
        RECT 4.010 1.415 4.300 1.460 ;
        RECT 6.965 1.415 7.255 1.460 ;
        RECT 7.735 1.600 8.025 1.645 ;
        RECT 8.685 1.600 8.975 1.645 ;
        RECT 7.735 1.460 8.975 1.600 ;
        RECT 7.735 1.415 8.025 1.460 ;
        RECT 8.685 1.415 8.975 1.460 ;
        RECT 2.130 1.260 2.420 1.305 ;
        RECT 4.995 1.260 5.285 1.305 ;
        RECT 2.130 1.120 5.285 1.260 ;
        RECT 2.130 1.075 2.420 1.120 ;
        RECT 4.995 1.075 5.285 1.120 ;
        RECT 6.535 1.260 6.825 1.305 ;
        RECT 8.255 1.260 8.545 1.305 ;
        RECT 6.535 1.120 8.545 1.260 ;
        RECT 6.535 1.075 6.825 1.120 ;
        RECT 8.255 1.075 8.545 1.120 ;
        RECT 1.700 0.920 1.990 1.045 ;
        RECT 4.440 0.920 4.730 0.965 ;
        RECT 6.965 0.920 7.255 0.965 ;
        RECT 1.700 0.815 7.255 0.920 ;
        RECT 1.775 0.780 7.255 0.815 ;
        RECT 4.440 0.735 4.730 0.780 ;
        RECT 6.965 0.735 7.255 0.780 ;
        RECT 2.470 0.580 2.760 0.625 ;
        RECT 4.010 0.580 4.300 0.625 ;
        RECT 6.195 0.580 6.485 0.625 ;
        RECT 2.470 0.440 6.485 0.580 ;
        RECT 2.470 0.395 2.760 0.440 ;
        RECT 4.010 0.395 4.300 0.440 ;
        RECT 6.195 0.395 6.485 0.440 ;
  END
END vtr_hd__dfftg_x1

MACRO vtr_hd__saffsym_x1
  CLASS CORE ;
  FOREIGN vtr_hd__saffsym_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.180 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.321000 ;
    PORT
      LAYER li1 ;
        RECT 1.770 2.295 1.940 2.375 ;
        RECT 1.525 2.125 1.940 2.295 ;
        RECT 1.770 2.045 1.940 2.125 ;
        RECT 5.125 1.365 5.295 1.695 ;
        RECT 7.050 1.365 7.220 1.695 ;
      LAYER met1 ;
        RECT 1.710 2.280 2.000 2.325 ;
        RECT 1.710 2.140 7.205 2.280 ;
        RECT 1.710 2.095 2.000 2.140 ;
        RECT 7.065 1.645 7.205 2.140 ;
        RECT 5.065 1.600 5.355 1.645 ;
        RECT 6.990 1.600 7.280 1.645 ;
        RECT 5.065 1.460 7.280 1.600 ;
        RECT 5.065 1.415 5.355 1.460 ;
        RECT 6.990 1.415 7.280 1.460 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.258000 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.995 0.345 1.695 ;
        RECT 2.630 1.365 2.800 1.695 ;
      LAYER met1 ;
        RECT 0.115 1.600 0.405 1.645 ;
        RECT 2.570 1.600 2.860 1.645 ;
        RECT 0.115 1.460 2.860 1.600 ;
        RECT 0.115 1.415 0.405 1.460 ;
        RECT 2.570 1.415 2.860 1.460 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.865450 ;
    PORT
      LAYER li1 ;
        RECT 10.150 1.615 10.320 2.465 ;
        RECT 10.150 1.445 10.435 1.615 ;
        RECT 10.150 0.255 10.320 1.445 ;
        RECT 11.125 0.255 11.295 2.465 ;
        RECT 12.515 0.995 12.685 1.695 ;
      LAYER met1 ;
        RECT 10.090 1.600 10.380 1.645 ;
        RECT 11.065 1.600 11.355 1.645 ;
        RECT 12.455 1.600 12.745 1.645 ;
        RECT 10.090 1.460 12.745 1.600 ;
        RECT 10.090 1.415 10.380 1.460 ;
        RECT 11.065 1.415 11.355 1.460 ;
        RECT 12.455 1.415 12.745 1.460 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.930450 ;
    PORT
      LAYER li1 ;
        RECT 12.035 0.995 12.205 1.355 ;
        RECT 13.425 0.255 13.595 2.465 ;
        RECT 14.285 1.355 14.455 2.465 ;
        RECT 14.285 1.025 14.545 1.355 ;
        RECT 14.375 0.255 14.545 1.025 ;
      LAYER met1 ;
        RECT 11.975 1.260 12.265 1.305 ;
        RECT 13.365 1.260 13.655 1.305 ;
        RECT 14.225 1.260 14.605 1.305 ;
        RECT 11.975 1.120 14.605 1.260 ;
        RECT 11.975 1.075 12.265 1.120 ;
        RECT 13.365 1.075 13.655 1.120 ;
        RECT 14.225 1.075 14.605 1.120 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.595 ;
        RECT 1.985 0.085 2.155 0.595 ;
        RECT 7.570 0.085 7.740 0.595 ;
        RECT 8.680 0.085 8.850 0.595 ;
        RECT 9.720 0.085 9.890 0.595 ;
        RECT 12.250 0.085 12.420 0.595 ;
        RECT 13.945 0.085 14.115 0.595 ;
        RECT 0.000 -0.085 15.180 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 15.180 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 15.180 2.805 ;
        RECT 0.175 1.865 0.345 2.635 ;
        RECT 4.430 2.045 4.600 2.635 ;
        RECT 4.875 2.045 5.045 2.635 ;
        RECT 5.985 2.045 6.155 2.635 ;
        RECT 7.050 2.045 7.220 2.635 ;
        RECT 7.570 1.865 7.740 2.635 ;
        RECT 8.680 1.865 8.850 2.635 ;
        RECT 10.605 1.865 10.775 2.635 ;
        RECT 12.250 2.045 12.420 2.635 ;
        RECT 14.805 1.865 14.975 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 15.180 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 15.180 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 15.370 2.910 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.605 0.255 0.775 2.465 ;
        RECT 3.795 1.705 3.965 2.375 ;
        RECT 1.340 0.995 1.510 1.355 ;
        RECT 4.645 1.275 4.815 1.355 ;
        RECT 3.365 1.105 4.815 1.275 ;
        RECT 1.125 0.255 1.295 0.675 ;
        RECT 1.555 0.255 1.725 0.675 ;
        RECT 2.415 0.255 2.585 0.675 ;
        RECT 2.845 0.255 3.015 0.675 ;
        RECT 3.365 0.255 3.535 1.105 ;
        RECT 4.645 1.025 4.815 1.105 ;
        RECT 5.555 1.015 5.725 2.465 ;
        RECT 5.985 1.555 6.155 1.635 ;
        RECT 6.620 1.555 6.790 2.465 ;
        RECT 5.985 1.385 6.790 1.555 ;
        RECT 5.985 1.305 6.155 1.385 ;
        RECT 6.190 1.015 6.360 1.095 ;
        RECT 5.555 0.845 6.360 1.015 ;
        RECT 6.190 0.765 6.360 0.845 ;
        RECT 3.795 0.255 3.965 0.675 ;
        RECT 4.430 0.255 4.600 0.675 ;
        RECT 4.860 0.255 5.030 0.675 ;
        RECT 6.620 0.345 6.790 1.385 ;
        RECT 7.570 0.995 7.740 1.355 ;
        RECT 8.000 0.255 8.170 2.465 ;
        RECT 8.340 0.685 8.510 1.695 ;
        RECT 8.770 1.305 8.940 1.695 ;
        RECT 9.200 0.255 9.370 2.465 ;
        RECT 9.720 0.995 9.890 2.035 ;
        RECT 10.605 0.345 10.775 1.355 ;
        RECT 11.555 1.305 11.725 2.035 ;
        RECT 12.995 1.305 13.165 2.375 ;
        RECT 11.555 0.345 11.725 1.095 ;
        RECT 12.995 0.685 13.165 1.095 ;
        RECT 13.945 0.995 14.115 2.375 ;
        RECT 14.805 0.685 14.975 1.325 ;
      LAYER met1 ;
        RECT 7.940 2.280 8.230 2.325 ;
        RECT 12.935 2.280 13.225 2.325 ;
        RECT 13.885 2.280 14.175 2.325 ;
        RECT 7.940 2.140 14.175 2.280 ;
        RECT 7.940 2.095 8.230 2.140 ;
        RECT 12.935 2.095 13.225 2.140 ;
        RECT 13.885 2.095 14.175 2.140 ;
        RECT 3.735 1.940 4.025 1.985 ;
        RECT 6.560 1.940 6.850 1.985 ;
        RECT 3.735 1.800 6.850 1.940 ;
        RECT 3.735 1.755 4.025 1.800 ;
        RECT 6.560 1.755 6.850 1.800 ;
        RECT 9.140 1.940 9.430 1.985 ;
        RECT 9.660 1.940 9.950 1.985 ;
        RECT 11.495 1.940 11.785 1.985 ;
        RECT 9.140 1.800 11.785 1.940 ;
        RECT 9.140 1.755 9.430 1.800 ;
        RECT 9.660 1.755 9.950 1.800 ;
        RECT 11.495 1.755 11.785 1.800 ;
        RECT 8.280 1.600 8.570 1.645 ;
        RECT 8.710 1.600 9.000 1.645 ;
        RECT 8.280 1.460 9.000 1.600 ;
        RECT 8.280 1.415 8.570 1.460 ;
        RECT 8.710 1.415 9.000 1.460 ;
        RECT 0.545 1.260 0.835 1.305 ;
        RECT 1.280 1.260 1.570 1.305 ;
        RECT 0.545 1.120 1.570 1.260 ;
        RECT 0.545 1.075 0.835 1.120 ;
        RECT 1.280 1.075 1.570 1.120 ;
        RECT 4.585 1.260 4.875 1.305 ;
        RECT 5.495 1.260 5.785 1.305 ;
        RECT 7.510 1.260 7.800 1.305 ;
        RECT 10.545 1.260 10.835 1.305 ;
        RECT 4.585 1.120 10.835 1.260 ;
        RECT 4.585 1.075 4.875 1.120 ;
        RECT 5.495 1.075 5.785 1.120 ;
        RECT 7.510 1.075 7.800 1.120 ;
        RECT 10.545 1.075 10.835 1.120 ;
        RECT 8.280 0.920 8.570 0.965 ;
        RECT 12.935 0.920 13.225 0.965 ;
        RECT 14.745 0.920 15.035 0.965 ;
        RECT 1.140 0.780 4.585 0.920 ;
        RECT 1.140 0.625 1.280 0.780 ;
        RECT 4.445 0.625 4.585 0.780 ;
        RECT 6.635 0.780 15.035 0.920 ;
        RECT 6.635 0.625 6.775 0.780 ;
        RECT 8.280 0.735 8.570 0.780 ;
        RECT 12.935 0.735 13.225 0.780 ;
        RECT 14.745 0.735 15.035 0.780 ;
        RECT 1.065 0.395 1.355 0.625 ;
        RECT 1.495 0.580 1.785 0.625 ;
        RECT 2.355 0.580 2.645 0.625 ;
        RECT 1.495 0.440 2.645 0.580 ;
        RECT 1.495 0.395 1.785 0.440 ;
        RECT 2.355 0.395 2.645 0.440 ;
        RECT 2.785 0.580 3.075 0.625 ;
        RECT 3.735 0.580 4.025 0.625 ;
        RECT 2.785 0.440 4.025 0.580 ;
        RECT 2.785 0.395 3.075 0.440 ;
        RECT 3.735 0.395 4.025 0.440 ;
        RECT 4.370 0.395 4.660 0.625 ;
        RECT 4.800 0.580 5.090 0.625 ;
        RECT 6.560 0.580 6.850 0.625 ;
        RECT 4.800 0.440 6.850 0.580 ;
        RECT 4.800 0.395 5.090 0.440 ;
        RECT 6.560 0.395 6.850 0.440 ;
        RECT 10.545 0.580 10.835 0.625 ;
        RECT 11.495 0.580 11.785 0.625 ;
        RECT 10.545 0.440 11.785 0.580 ;
        RECT 10.545 0.395 10.835 0.440 ;
        RECT 11.495 0.395 11.785 0.440 ;
  END
END vtr_hd__saffsym_x1

MACRO vtr_hd__saffscan_x1
  CLASS CORE ;
  FOREIGN vtr_hd__saffscan_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.540 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.321000 ;
    PORT
      LAYER li1 ;
        RECT 6.420 2.295 6.590 2.375 ;
        RECT 6.125 2.125 6.590 2.295 ;
        RECT 6.420 2.045 6.590 2.125 ;
        RECT 10.410 0.685 10.580 2.375 ;
        RECT 10.840 0.685 11.010 1.095 ;
        RECT 12.765 0.685 12.935 1.095 ;
      LAYER met1 ;
        RECT 6.360 2.280 6.650 2.325 ;
        RECT 10.350 2.280 10.640 2.325 ;
        RECT 6.360 2.140 10.640 2.280 ;
        RECT 6.360 2.095 6.650 2.140 ;
        RECT 10.350 2.095 10.640 2.140 ;
        RECT 10.350 0.920 10.640 0.965 ;
        RECT 10.780 0.920 11.070 0.965 ;
        RECT 12.705 0.920 12.995 0.965 ;
        RECT 10.350 0.780 12.995 0.920 ;
        RECT 10.350 0.735 10.640 0.780 ;
        RECT 10.780 0.735 11.070 0.780 ;
        RECT 12.705 0.735 12.995 0.780 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 1.550 1.305 1.720 1.635 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 3.320 1.105 3.490 1.635 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.321000 ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.015 0.685 1.095 ;
        RECT 0.515 0.845 0.775 1.015 ;
        RECT 0.515 0.685 0.685 0.845 ;
        RECT 3.750 0.685 3.920 1.095 ;
      LAYER met1 ;
        RECT 0.455 0.920 0.745 0.965 ;
        RECT 3.690 0.920 3.980 0.965 ;
        RECT 0.455 0.780 3.980 0.920 ;
        RECT 0.455 0.735 0.745 0.780 ;
        RECT 3.690 0.735 3.980 0.780 ;
    END
  END SCE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.579000 ;
    PORT
      LAYER li1 ;
        RECT 2.030 1.305 2.200 1.695 ;
        RECT 9.285 1.365 9.455 1.695 ;
        RECT 13.965 1.555 14.135 1.635 ;
        RECT 14.445 1.555 14.615 1.695 ;
        RECT 13.965 1.385 14.615 1.555 ;
        RECT 13.965 1.305 14.135 1.385 ;
        RECT 14.445 1.305 14.615 1.385 ;
        RECT 21.730 1.305 21.900 1.695 ;
      LAYER met1 ;
        RECT 1.970 1.600 2.260 1.645 ;
        RECT 9.225 1.600 9.515 1.645 ;
        RECT 14.385 1.600 14.675 1.645 ;
        RECT 21.670 1.600 21.960 1.645 ;
        RECT 1.970 1.460 21.960 1.600 ;
        RECT 1.970 1.415 2.260 1.460 ;
        RECT 9.225 1.415 9.515 1.460 ;
        RECT 14.385 1.415 14.675 1.460 ;
        RECT 21.670 1.415 21.960 1.460 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    ANTENNADIFFAREA 0.864650 ;
    PORT
      LAYER li1 ;
        RECT 13.625 0.255 13.795 0.675 ;
        RECT 15.305 0.255 15.475 2.465 ;
        RECT 17.130 0.255 17.300 2.465 ;
        RECT 20.570 1.305 20.740 2.375 ;
      LAYER met1 ;
        RECT 15.245 2.280 15.535 2.325 ;
        RECT 17.070 2.280 17.360 2.325 ;
        RECT 20.510 2.280 20.800 2.325 ;
        RECT 15.245 2.140 20.800 2.280 ;
        RECT 15.245 2.095 15.535 2.140 ;
        RECT 17.070 2.095 17.360 2.140 ;
        RECT 20.510 2.095 20.800 2.140 ;
        RECT 13.565 0.580 13.855 0.625 ;
        RECT 15.245 0.580 15.535 0.625 ;
        RECT 13.565 0.440 15.535 0.580 ;
        RECT 13.565 0.395 13.855 0.440 ;
        RECT 15.245 0.395 15.535 0.440 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    ANTENNADIFFAREA 1.021900 ;
    PORT
      LAYER li1 ;
        RECT 16.370 0.345 16.540 1.095 ;
        RECT 19.495 0.255 19.665 2.465 ;
        RECT 21.390 0.255 21.560 2.465 ;
      LAYER met1 ;
        RECT 16.310 0.580 16.600 0.625 ;
        RECT 19.435 0.580 19.725 0.625 ;
        RECT 21.330 0.580 21.620 0.625 ;
        RECT 16.310 0.440 21.620 0.580 ;
        RECT 16.310 0.395 16.600 0.440 ;
        RECT 19.435 0.395 19.725 0.440 ;
        RECT 21.330 0.395 21.620 0.440 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.855 0.085 1.025 0.595 ;
        RECT 4.180 0.085 4.350 0.595 ;
        RECT 4.700 0.085 4.870 0.595 ;
        RECT 6.635 0.085 6.805 0.595 ;
        RECT 14.180 0.085 14.350 0.595 ;
        RECT 15.735 0.085 15.905 0.595 ;
        RECT 18.330 0.085 18.500 0.595 ;
        RECT 20.570 0.085 20.740 0.595 ;
        RECT 0.000 -0.085 22.540 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 22.540 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 22.540 2.805 ;
        RECT 0.855 1.865 1.025 2.635 ;
        RECT 1.765 1.865 1.935 2.635 ;
        RECT 4.700 1.865 4.870 2.635 ;
        RECT 9.080 2.045 9.250 2.635 ;
        RECT 10.750 2.045 10.920 2.635 ;
        RECT 11.700 2.045 11.870 2.635 ;
        RECT 12.765 2.045 12.935 2.635 ;
        RECT 14.180 1.865 14.350 2.635 ;
        RECT 16.370 1.865 16.540 2.635 ;
        RECT 18.330 1.865 18.500 2.635 ;
        RECT 20.140 1.865 20.310 2.635 ;
        RECT 21.945 1.865 22.115 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 22.540 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 22.540 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 22.730 2.910 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.175 1.555 0.345 2.465 ;
        RECT 1.285 1.865 1.455 2.465 ;
        RECT 1.070 1.555 1.240 1.635 ;
        RECT 0.175 1.385 1.240 1.555 ;
        RECT 0.175 0.255 0.345 1.385 ;
        RECT 1.070 1.305 1.240 1.385 ;
        RECT 1.765 0.255 1.935 0.675 ;
        RECT 2.460 0.255 2.630 2.465 ;
        RECT 2.980 1.705 3.150 2.465 ;
        RECT 3.535 1.865 3.705 2.465 ;
        RECT 4.180 1.025 4.350 2.465 ;
        RECT 4.915 0.765 5.085 1.355 ;
        RECT 2.980 0.255 3.150 0.675 ;
        RECT 5.255 0.255 5.425 2.465 ;
        RECT 7.280 1.705 7.450 2.035 ;
        RECT 8.445 1.705 8.615 2.375 ;
        RECT 5.990 1.025 6.160 1.355 ;
        RECT 5.775 0.255 5.945 0.675 ;
        RECT 6.205 0.255 6.375 0.675 ;
        RECT 7.065 0.255 7.235 0.675 ;
        RECT 7.495 0.255 7.665 0.675 ;
        RECT 8.015 0.255 8.185 1.355 ;
        RECT 9.765 1.025 9.935 1.355 ;
        RECT 11.270 1.015 11.440 2.465 ;
        RECT 11.700 1.555 11.870 1.635 ;
        RECT 12.335 1.555 12.505 2.465 ;
        RECT 11.700 1.385 12.505 1.555 ;
        RECT 11.700 1.305 11.870 1.385 ;
        RECT 11.905 1.015 12.075 1.095 ;
        RECT 11.270 0.845 12.075 1.015 ;
        RECT 11.905 0.765 12.075 0.845 ;
        RECT 8.445 0.255 8.615 0.675 ;
        RECT 9.500 0.255 9.670 0.675 ;
        RECT 9.980 0.255 10.150 0.675 ;
        RECT 12.335 0.345 12.505 1.385 ;
        RECT 13.195 0.685 13.365 2.035 ;
        RECT 13.625 1.025 13.795 2.465 ;
        RECT 13.965 1.015 14.135 1.095 ;
        RECT 14.785 1.015 14.955 2.465 ;
        RECT 15.735 1.305 15.905 2.035 ;
        RECT 16.790 1.025 16.960 1.635 ;
        RECT 13.965 0.845 14.955 1.015 ;
        RECT 13.965 0.765 14.135 0.845 ;
        RECT 14.785 0.255 14.955 0.845 ;
        RECT 17.650 0.255 17.820 2.465 ;
        RECT 17.990 0.685 18.160 1.095 ;
        RECT 18.545 1.025 18.715 1.635 ;
        RECT 18.975 0.255 19.145 2.465 ;
        RECT 19.925 0.685 20.095 1.095 ;
        RECT 21.050 1.025 21.220 1.635 ;
      LAYER met1 ;
        RECT 1.225 2.280 1.515 2.325 ;
        RECT 3.475 2.280 3.765 2.325 ;
        RECT 1.225 2.140 3.765 2.280 ;
        RECT 1.225 2.095 1.515 2.140 ;
        RECT 3.475 2.095 3.765 2.140 ;
        RECT 2.400 1.940 2.690 1.985 ;
        RECT 2.920 1.940 3.210 1.985 ;
        RECT 4.120 1.940 4.410 1.985 ;
        RECT 2.400 1.800 4.410 1.940 ;
        RECT 2.400 1.755 2.690 1.800 ;
        RECT 2.920 1.755 3.210 1.800 ;
        RECT 4.120 1.755 4.410 1.800 ;
        RECT 5.195 1.940 5.485 1.985 ;
        RECT 7.220 1.940 7.510 1.985 ;
        RECT 5.195 1.800 7.510 1.940 ;
        RECT 5.195 1.755 5.485 1.800 ;
        RECT 7.220 1.755 7.510 1.800 ;
        RECT 8.385 1.940 8.675 1.985 ;
        RECT 12.275 1.940 12.565 1.985 ;
        RECT 13.135 1.940 13.425 1.985 ;
        RECT 8.385 1.800 13.425 1.940 ;
        RECT 8.385 1.755 8.675 1.800 ;
        RECT 12.275 1.755 12.565 1.800 ;
        RECT 13.135 1.755 13.425 1.800 ;
        RECT 15.675 1.940 15.965 1.985 ;
        RECT 17.590 1.940 17.880 1.985 ;
        RECT 15.675 1.800 17.880 1.940 ;
        RECT 15.675 1.755 15.965 1.800 ;
        RECT 17.590 1.755 17.880 1.800 ;
        RECT 4.120 1.260 4.410 1.305 ;
        RECT 4.855 1.260 5.145 1.305 ;
        RECT 5.930 1.260 6.220 1.305 ;
        RECT 4.120 1.120 6.220 1.260 ;
        RECT 4.120 1.075 4.410 1.120 ;
        RECT 4.855 1.075 5.145 1.120 ;
        RECT 5.930 1.075 6.220 1.120 ;
        RECT 7.955 1.260 8.245 1.305 ;
        RECT 9.705 1.260 9.995 1.305 ;
        RECT 11.210 1.260 11.500 1.305 ;
        RECT 13.565 1.260 13.855 1.305 ;
        RECT 16.730 1.260 17.020 1.305 ;
        RECT 18.485 1.260 18.775 1.305 ;
        RECT 7.955 1.120 18.775 1.260 ;
        RECT 7.955 1.075 8.245 1.120 ;
        RECT 9.705 1.075 9.995 1.120 ;
        RECT 11.210 1.075 11.500 1.120 ;
        RECT 13.565 1.075 13.855 1.120 ;
        RECT 16.730 1.075 17.020 1.120 ;
        RECT 18.485 1.075 18.775 1.120 ;
        RECT 18.915 1.260 19.205 1.305 ;
        RECT 20.990 1.260 21.280 1.305 ;
        RECT 18.915 1.120 21.280 1.260 ;
        RECT 18.915 1.075 19.205 1.120 ;
        RECT 20.990 1.075 21.280 1.120 ;
        RECT 13.135 0.920 13.425 0.965 ;
        RECT 17.930 0.920 18.220 0.965 ;
        RECT 19.865 0.920 20.155 0.965 ;
        RECT 5.790 0.780 9.655 0.920 ;
        RECT 5.790 0.625 5.930 0.780 ;
        RECT 9.515 0.625 9.655 0.780 ;
        RECT 13.135 0.780 20.155 0.920 ;
        RECT 13.135 0.735 13.425 0.780 ;
        RECT 17.930 0.735 18.220 0.780 ;
        RECT 19.865 0.735 20.155 0.780 ;
        RECT 1.705 0.580 1.995 0.625 ;
        RECT 2.920 0.580 3.210 0.625 ;
        RECT 1.705 0.440 3.210 0.580 ;
        RECT 1.705 0.395 1.995 0.440 ;
        RECT 2.920 0.395 3.210 0.440 ;
        RECT 5.715 0.395 6.005 0.625 ;
        RECT 6.145 0.580 6.435 0.625 ;
        RECT 7.005 0.580 7.295 0.625 ;
        RECT 6.145 0.440 7.295 0.580 ;
        RECT 6.145 0.395 6.435 0.440 ;
        RECT 7.005 0.395 7.295 0.440 ;
        RECT 7.435 0.580 7.725 0.625 ;
        RECT 8.385 0.580 8.675 0.625 ;
        RECT 7.435 0.440 8.675 0.580 ;
        RECT 7.435 0.395 7.725 0.440 ;
        RECT 8.385 0.395 8.675 0.440 ;
        RECT 9.440 0.395 9.730 0.625 ;
        RECT 9.920 0.580 10.210 0.625 ;
        RECT 12.275 0.580 12.565 0.625 ;
        RECT 9.920 0.440 12.565 0.580 ;
        RECT 9.920 0.395 10.210 0.440 ;
        RECT 12.275 0.395 12.565 0.440 ;
  END
END vtr_hd__saffscan_x1

END LIBRARY
