# PILAR cell LEF, generated from the layout by pilar/views/lef.py: do not edit.
# Use with the kit's technology LEF (sky130_fd_sc_hd__nom.tlef) from $PDK_ROOT.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE pilar_row
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.720 ;
END pilar_row

SITE pilar_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END pilar_dbl

MACRO pilar__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN pilar__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.145 0.085 0.315 0.620 ;
      RECT 0.145 2.215 0.315 2.635 ;
      RECT 0.000 2.635 0.460 2.805 ;
  END
END pilar__tap_1

MACRO pilar__fill_1
  CLASS CORE SPACER ;
  FOREIGN pilar__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
END pilar__fill_1

MACRO pilar__fill_2
  CLASS CORE SPACER ;
  FOREIGN pilar__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.110 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.375 -0.085 0.545 0.085 ;
    END
  END VNB
END pilar__fill_2

MACRO pilar__fill_4
  CLASS CORE SPACER ;
  FOREIGN pilar__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.835 -0.085 1.005 0.085 ;
    END
  END VNB
END pilar__fill_4

MACRO pilar__fill_8
  CLASS CORE SPACER ;
  FOREIGN pilar__fill_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.755 -0.085 1.925 0.085 ;
    END
  END VNB
END pilar__fill_8

MACRO pilar__decap_4
  CLASS CORE SPACER ;
  FOREIGN pilar__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.835 -0.085 1.005 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.195 0.085 0.365 0.630 ;
      RECT 1.475 0.085 1.645 1.345 ;
      RECT 0.195 1.015 0.365 2.635 ;
      RECT 1.475 1.740 1.645 2.635 ;
      RECT 0.000 2.635 1.840 2.805 ;
  END
END pilar__decap_4

MACRO pilar__conb_1
  CLASS CORE ;
  FOREIGN pilar__conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 1.630 1.205 2.300 ;
        RECT 0.310 1.850 1.035 2.020 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.415 0.775 0.745 ;
        RECT 0.775 0.450 1.500 0.620 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.835 -0.085 1.005 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.175 0.085 0.345 0.895 ;
      RECT 1.465 1.480 1.635 2.635 ;
      RECT 0.000 2.635 1.840 2.805 ;
  END
END pilar__conb_1

MACRO pilar__inv_1
  CLASS CORE ;
  FOREIGN pilar__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.075 0.435 1.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.415 0.775 2.300 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.605 -0.085 0.775 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.175 0.085 0.345 0.895 ;
      RECT 0.175 1.480 0.345 2.635 ;
      RECT 0.000 2.635 1.380 2.805 ;
  END
END pilar__inv_1

MACRO pilar__inv_2
  CLASS CORE ;
  FOREIGN pilar__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.075 0.435 1.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.415 0.775 2.300 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.605 -0.085 0.775 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.175 0.085 0.345 0.895 ;
      RECT 1.035 0.085 1.205 0.895 ;
      RECT 0.175 1.480 0.345 2.635 ;
      RECT 1.035 1.480 1.205 2.635 ;
      RECT 0.000 2.635 1.380 2.805 ;
  END
END pilar__inv_2

MACRO pilar__buf_2
  CLASS CORE ;
  FOREIGN pilar__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.075 0.435 1.245 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.415 1.725 2.300 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.295 -0.085 1.465 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.175 0.085 0.345 0.610 ;
      RECT 1.125 0.085 1.295 0.895 ;
      RECT 1.985 0.085 2.155 0.895 ;
      RECT 0.605 0.300 0.775 2.305 ;
      RECT 0.775 1.075 1.385 1.245 ;
      RECT 1.125 1.480 1.295 2.635 ;
      RECT 1.985 1.480 2.155 2.635 ;
      RECT 0.175 1.825 0.345 2.635 ;
      RECT 0.000 2.635 2.760 2.805 ;
  END
END pilar__buf_2

MACRO pilar__nand2_1
  CLASS CORE ;
  FOREIGN pilar__nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.075 0.435 1.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.945 1.075 1.275 1.245 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.415 0.345 0.745 ;
        RECT 0.345 0.575 0.775 0.745 ;
        RECT 0.605 0.745 0.775 2.300 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.605 -0.085 0.775 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 1.035 0.085 1.205 0.895 ;
      RECT 0.175 1.480 0.345 2.635 ;
      RECT 1.035 1.480 1.205 2.635 ;
      RECT 0.000 2.635 1.380 2.805 ;
  END
END pilar__nand2_1

MACRO pilar__nor2_1
  CLASS CORE ;
  FOREIGN pilar__nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE pilar_row ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.075 0.435 1.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.945 1.075 1.275 1.245 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.415 0.775 1.630 ;
        RECT 0.175 1.630 0.775 1.800 ;
        RECT 0.175 1.800 0.345 2.300 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.605 -0.085 0.775 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.175 0.085 0.345 0.895 ;
      RECT 1.035 0.085 1.205 0.895 ;
      RECT 1.035 1.480 1.205 2.635 ;
      RECT 0.000 2.635 1.380 2.805 ;
  END
END pilar__nor2_1

MACRO pilar__dhbuf_1
  CLASS CORE ;
  FOREIGN pilar__dhbuf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE pilar_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.075 0.435 1.245 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 3.140 0.775 5.025 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
        RECT 0.000 5.200 1.380 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.605 -0.085 0.775 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.175 0.085 0.345 0.895 ;
      RECT 0.605 0.415 0.775 2.300 ;
      RECT 0.175 1.480 0.345 2.635 ;
      RECT 0.000 2.635 1.380 2.805 ;
      RECT 0.175 2.805 0.345 3.960 ;
      RECT 0.105 4.195 0.435 4.365 ;
      RECT 0.175 4.545 0.345 5.355 ;
      RECT 0.000 5.355 1.380 5.525 ;
    LAYER met1 ;
      RECT 0.560 1.840 0.820 1.885 ;
      RECT 0.545 1.885 0.835 2.115 ;
      RECT 0.560 2.115 0.820 2.160 ;
      RECT 0.140 4.120 0.400 4.165 ;
      RECT 0.125 4.165 0.415 4.395 ;
      RECT 0.140 4.395 0.400 4.440 ;
    LAYER met2 ;
      RECT 0.560 1.840 0.820 4.150 ;
      RECT 0.140 4.120 0.400 4.150 ;
      RECT 0.140 4.150 0.400 4.440 ;
      RECT 0.400 4.150 0.820 4.410 ;
  END
END pilar__dhbuf_1

MACRO pilar__isc_1
  CLASS CORE ;
  FOREIGN pilar__isc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE pilar_dbl ;
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 0.815 0.660 1.045 ;
    END
  END C
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.150 1.355 1.520 1.585 ;
    END
  END P
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.150 0.815 1.520 1.045 ;
    END
  END N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.145 0.380 0.375 0.670 ;
        RECT 0.100 0.395 0.145 0.655 ;
        RECT 0.375 0.395 0.420 0.655 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
        RECT 0.000 5.200 1.840 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.835 -0.085 1.005 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 1.465 0.085 1.635 0.610 ;
      RECT 0.175 0.300 0.345 0.630 ;
      RECT 0.310 0.845 0.640 1.015 ;
      RECT 1.170 0.845 1.500 1.015 ;
      RECT 1.170 1.385 1.500 1.555 ;
      RECT 0.175 1.785 0.345 2.455 ;
      RECT 1.465 1.805 1.635 2.635 ;
      RECT 0.000 2.635 1.840 2.805 ;
      RECT 0.000 5.355 1.840 5.525 ;
    LAYER met1 ;
      RECT 0.100 1.340 0.420 1.600 ;
      RECT 0.190 1.600 0.330 1.740 ;
      RECT 0.145 1.740 0.375 2.030 ;
    LAYER met2 ;
      RECT 0.100 0.395 0.420 0.655 ;
      RECT 0.190 0.655 0.330 1.340 ;
      RECT 0.100 1.340 0.420 1.600 ;
  END
END pilar__isc_1

MACRO pilar__iscc_1
  CLASS CORE ;
  FOREIGN pilar__iscc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE pilar_dbl ;
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.150 0.815 1.520 1.045 ;
    END
  END C
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.010 1.355 2.380 1.585 ;
    END
  END P
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.010 0.815 2.380 1.045 ;
    END
  END N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 1.355 0.660 1.585 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 0.815 0.660 1.045 ;
    END
  END CKN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.145 0.380 0.375 0.670 ;
        RECT 0.100 0.395 0.145 0.655 ;
        RECT 0.375 0.395 0.420 0.655 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
        RECT 0.000 5.200 2.760 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.295 -0.085 1.465 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 2.325 0.085 2.495 0.610 ;
      RECT 0.175 0.300 0.345 0.630 ;
      RECT 0.310 0.845 0.640 1.015 ;
      RECT 1.170 0.845 1.500 1.015 ;
      RECT 2.030 0.845 2.360 1.015 ;
      RECT 0.310 1.385 0.640 1.555 ;
      RECT 2.030 1.385 2.360 1.555 ;
      RECT 0.175 1.785 0.345 2.455 ;
      RECT 2.325 1.805 2.495 2.635 ;
      RECT 0.000 2.635 2.760 2.805 ;
      RECT 0.000 5.355 2.760 5.525 ;
    LAYER met1 ;
      RECT 0.145 1.740 0.375 2.030 ;
      RECT 0.100 1.755 0.145 2.015 ;
      RECT 0.375 1.755 0.420 2.015 ;
    LAYER met2 ;
      RECT 0.100 0.395 0.420 0.655 ;
      RECT 0.190 0.655 0.330 1.755 ;
      RECT 0.100 1.755 0.420 2.015 ;
  END
END pilar__iscc_1

MACRO pilar__ce2_1
  CLASS CORE ;
  FOREIGN pilar__ce2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE pilar_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.720 1.355 1.090 1.585 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 0.815 0.660 1.045 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.145 0.380 0.375 0.670 ;
        RECT 0.100 0.395 0.145 0.655 ;
        RECT 0.375 0.395 0.420 0.655 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
        RECT 0.000 5.200 1.380 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.605 -0.085 0.775 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 1.035 0.085 1.205 0.610 ;
      RECT 0.175 0.300 0.345 0.630 ;
      RECT 0.310 0.845 0.640 1.015 ;
      RECT 0.740 1.385 1.070 1.555 ;
      RECT 0.175 1.785 0.345 2.455 ;
      RECT 1.035 1.805 1.205 2.635 ;
      RECT 0.000 2.635 1.380 2.805 ;
      RECT 0.000 5.355 1.380 5.525 ;
    LAYER met1 ;
      RECT 0.100 1.340 0.420 1.600 ;
      RECT 0.190 1.600 0.330 1.740 ;
      RECT 0.145 1.740 0.375 2.030 ;
    LAYER met2 ;
      RECT 0.100 0.395 0.420 0.655 ;
      RECT 0.190 0.655 0.330 1.340 ;
      RECT 0.100 1.340 0.420 1.600 ;
  END
END pilar__ce2_1

MACRO pilar__cec_1
  CLASS CORE ;
  FOREIGN pilar__cec_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE pilar_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.580 1.355 1.950 1.585 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.150 0.815 1.520 1.045 ;
    END
  END B
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 1.355 0.660 1.585 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 0.815 0.660 1.045 ;
    END
  END CKN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.145 0.380 0.375 0.670 ;
        RECT 0.100 0.395 0.145 0.655 ;
        RECT 0.375 0.395 0.420 0.655 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
        RECT 0.000 5.200 2.300 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.065 -0.085 1.235 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 1.895 0.085 2.065 0.610 ;
      RECT 0.175 0.300 0.345 0.630 ;
      RECT 0.310 0.845 0.640 1.015 ;
      RECT 1.170 0.845 1.500 1.015 ;
      RECT 0.310 1.385 0.640 1.555 ;
      RECT 1.600 1.385 1.930 1.555 ;
      RECT 0.175 1.785 0.345 2.455 ;
      RECT 1.895 1.805 2.065 2.635 ;
      RECT 0.000 2.635 2.300 2.805 ;
      RECT 0.000 5.355 2.300 5.525 ;
    LAYER met1 ;
      RECT 0.145 1.740 0.375 2.030 ;
      RECT 0.100 1.755 0.145 2.015 ;
      RECT 0.375 1.755 0.420 2.015 ;
    LAYER met2 ;
      RECT 0.100 0.395 0.420 0.655 ;
      RECT 0.190 0.655 0.330 1.755 ;
      RECT 0.100 1.755 0.420 2.015 ;
  END
END pilar__cec_1

MACRO pilar__tcec_1
  CLASS CORE ;
  FOREIGN pilar__tcec_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE pilar_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.010 0.815 2.380 1.045 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.580 1.355 1.950 1.585 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.150 0.815 1.520 1.045 ;
    END
  END C
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 1.355 0.660 1.585 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.290 0.815 0.660 1.045 ;
    END
  END CKN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.145 0.380 0.375 0.670 ;
        RECT 0.100 0.395 0.145 0.655 ;
        RECT 0.375 0.395 0.420 0.655 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
        RECT 0.000 5.200 2.760 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.295 -0.085 1.465 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 2.325 0.085 2.495 0.610 ;
      RECT 0.175 0.300 0.345 0.630 ;
      RECT 0.310 0.845 0.640 1.015 ;
      RECT 1.170 0.845 1.500 1.015 ;
      RECT 2.030 0.845 2.360 1.015 ;
      RECT 0.310 1.385 0.640 1.555 ;
      RECT 1.600 1.385 1.930 1.555 ;
      RECT 0.175 1.785 0.345 2.455 ;
      RECT 2.325 1.805 2.495 2.635 ;
      RECT 0.000 2.635 2.760 2.805 ;
      RECT 0.000 5.355 2.760 5.525 ;
    LAYER met1 ;
      RECT 0.145 1.740 0.375 2.030 ;
      RECT 0.100 1.755 0.145 2.015 ;
      RECT 0.375 1.755 0.420 2.015 ;
    LAYER met2 ;
      RECT 0.100 0.395 0.420 0.655 ;
      RECT 0.190 0.655 0.330 1.755 ;
      RECT 0.100 1.755 0.420 2.015 ;
  END
END pilar__tcec_1

MACRO pilar__dnul_1
  CLASS CORE ;
  FOREIGN pilar__dnul_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 5.440 ;
  SYMMETRY X Y ;
  SITE pilar_dbl ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.015 0.380 4.245 0.670 ;
        RECT 3.970 0.395 4.015 0.655 ;
        RECT 4.245 0.395 4.290 0.655 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.330 0.815 0.620 1.045 ;
        RECT 0.405 1.045 0.545 1.340 ;
        RECT 0.315 1.340 0.635 1.600 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.735 4.770 5.965 5.060 ;
        RECT 5.690 4.785 5.735 5.045 ;
        RECT 5.965 4.785 6.010 5.045 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.580 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
        RECT 0.000 5.200 10.580 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.770 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 5.205 -0.085 5.375 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 10.580 0.085 ;
      RECT 0.605 0.085 0.775 0.610 ;
      RECT 7.485 0.085 7.655 0.610 ;
      RECT 0.175 0.300 0.345 0.630 ;
      RECT 3.185 0.300 3.355 0.630 ;
      RECT 4.045 0.300 4.215 0.630 ;
      RECT 4.905 0.300 5.075 0.630 ;
      RECT 9.205 0.300 9.375 0.630 ;
      RECT 0.310 0.845 0.640 1.015 ;
      RECT 1.170 0.845 1.500 1.015 ;
      RECT 2.030 0.845 2.360 1.015 ;
      RECT 2.890 0.845 3.220 1.015 ;
      RECT 3.750 0.845 4.080 1.015 ;
      RECT 4.610 0.845 4.940 1.015 ;
      RECT 5.470 0.845 5.800 1.015 ;
      RECT 6.330 0.845 6.660 1.015 ;
      RECT 7.190 0.845 7.520 1.015 ;
      RECT 8.050 0.845 8.380 1.015 ;
      RECT 8.910 0.845 9.240 1.015 ;
      RECT 1.170 1.385 1.500 1.555 ;
      RECT 2.890 1.385 3.220 1.555 ;
      RECT 3.750 1.385 4.080 1.555 ;
      RECT 4.610 1.385 4.940 1.555 ;
      RECT 5.470 1.385 5.800 1.555 ;
      RECT 7.190 1.385 7.520 1.555 ;
      RECT 8.050 1.385 8.380 1.555 ;
      RECT 0.175 1.785 0.345 2.455 ;
      RECT 3.185 1.785 3.355 2.455 ;
      RECT 4.045 1.785 4.215 2.455 ;
      RECT 4.905 1.785 5.075 2.455 ;
      RECT 9.205 1.785 9.375 2.455 ;
      RECT 0.605 1.805 0.775 2.635 ;
      RECT 7.485 1.805 7.655 2.635 ;
      RECT 0.000 2.635 10.580 2.805 ;
      RECT 1.465 2.805 1.635 3.635 ;
      RECT 8.345 2.805 8.515 3.635 ;
      RECT 0.175 2.985 0.345 3.655 ;
      RECT 4.045 2.985 4.215 3.655 ;
      RECT 4.905 2.985 5.075 3.655 ;
      RECT 5.765 2.985 5.935 3.655 ;
      RECT 10.065 2.985 10.235 3.655 ;
      RECT 1.170 3.885 1.500 4.055 ;
      RECT 2.030 3.885 2.360 4.055 ;
      RECT 3.750 3.885 4.080 4.055 ;
      RECT 4.610 3.885 4.940 4.055 ;
      RECT 5.470 3.885 5.800 4.055 ;
      RECT 6.330 3.885 6.660 4.055 ;
      RECT 7.620 3.885 7.950 4.055 ;
      RECT 8.910 3.885 9.240 4.055 ;
      RECT 0.310 4.425 0.640 4.595 ;
      RECT 1.170 4.425 1.500 4.595 ;
      RECT 2.030 4.425 2.360 4.595 ;
      RECT 2.890 4.425 3.220 4.595 ;
      RECT 3.750 4.425 4.080 4.595 ;
      RECT 4.610 4.425 4.940 4.595 ;
      RECT 5.470 4.425 5.800 4.595 ;
      RECT 6.330 4.425 6.660 4.595 ;
      RECT 7.190 4.425 7.520 4.595 ;
      RECT 8.050 4.425 8.380 4.595 ;
      RECT 8.910 4.425 9.240 4.595 ;
      RECT 9.770 4.425 10.100 4.595 ;
      RECT 0.175 4.810 0.345 5.140 ;
      RECT 4.045 4.810 4.215 5.140 ;
      RECT 4.905 4.810 5.075 5.140 ;
      RECT 5.765 4.810 5.935 5.140 ;
      RECT 10.065 4.810 10.235 5.140 ;
      RECT 1.465 4.830 1.635 5.355 ;
      RECT 8.345 4.830 8.515 5.355 ;
      RECT 0.000 5.355 10.580 5.525 ;
    LAYER met1 ;
      RECT 0.145 0.380 0.375 0.395 ;
      RECT 3.155 0.380 3.385 0.670 ;
      RECT 4.875 0.380 5.105 0.455 ;
      RECT 9.175 0.380 9.405 0.670 ;
      RECT 0.100 0.395 0.850 0.595 ;
      RECT 3.110 0.395 3.155 0.655 ;
      RECT 3.385 0.395 3.430 0.655 ;
      RECT 6.550 0.395 6.870 0.655 ;
      RECT 0.850 0.455 2.770 0.595 ;
      RECT 2.770 0.455 2.910 0.800 ;
      RECT 4.875 0.455 6.550 0.595 ;
      RECT 7.715 0.455 8.715 0.595 ;
      RECT 9.405 0.455 9.575 0.670 ;
      RECT 0.100 0.595 0.850 0.655 ;
      RECT 4.875 0.595 5.105 0.670 ;
      RECT 5.995 0.595 6.135 1.815 ;
      RECT 7.715 0.595 7.855 0.860 ;
      RECT 8.575 0.595 8.715 1.755 ;
      RECT 0.145 0.655 0.375 0.670 ;
      RECT 9.435 0.670 9.575 1.740 ;
      RECT 2.680 0.800 3.000 1.060 ;
      RECT 4.400 0.800 4.720 1.060 ;
      RECT 7.195 0.800 7.515 0.860 ;
      RECT 8.055 0.800 8.375 1.060 ;
      RECT 1.190 0.815 1.480 1.045 ;
      RECT 2.050 0.815 2.340 1.045 ;
      RECT 3.000 0.815 3.200 1.045 ;
      RECT 3.770 0.815 4.060 0.860 ;
      RECT 4.720 0.815 4.920 1.045 ;
      RECT 5.490 0.815 5.780 1.045 ;
      RECT 6.350 0.815 6.640 1.045 ;
      RECT 8.930 0.815 9.220 1.045 ;
      RECT 0.835 0.860 1.190 1.000 ;
      RECT 1.910 0.860 2.050 1.755 ;
      RECT 3.415 0.860 4.400 1.000 ;
      RECT 5.135 0.860 5.490 1.000 ;
      RECT 7.195 0.860 7.515 1.060 ;
      RECT 7.515 0.860 7.855 1.000 ;
      RECT 0.835 1.000 0.975 1.755 ;
      RECT 3.415 1.000 3.555 1.540 ;
      RECT 3.770 1.000 4.060 1.045 ;
      RECT 5.135 1.000 5.150 1.600 ;
      RECT 5.150 1.000 5.275 1.540 ;
      RECT 6.425 1.045 6.565 1.755 ;
      RECT 9.005 1.045 9.145 1.340 ;
      RECT 1.175 1.340 1.495 1.600 ;
      RECT 2.250 1.340 2.570 1.400 ;
      RECT 4.830 1.340 5.135 1.600 ;
      RECT 5.475 1.340 5.795 1.600 ;
      RECT 8.915 1.340 9.235 1.600 ;
      RECT 2.910 1.355 3.200 1.400 ;
      RECT 3.770 1.355 4.060 1.400 ;
      RECT 4.630 1.355 4.830 1.585 ;
      RECT 7.210 1.355 7.500 1.585 ;
      RECT 8.070 1.355 8.360 1.585 ;
      RECT 2.250 1.400 3.415 1.540 ;
      RECT 3.770 1.400 4.630 1.540 ;
      RECT 7.930 1.400 8.070 1.755 ;
      RECT 2.250 1.540 2.570 1.600 ;
      RECT 2.910 1.540 3.200 1.585 ;
      RECT 3.770 1.540 4.060 1.585 ;
      RECT 7.285 1.585 7.425 1.755 ;
      RECT 0.145 1.740 0.375 2.030 ;
      RECT 3.155 1.740 3.385 2.030 ;
      RECT 4.015 1.740 4.245 2.030 ;
      RECT 4.875 1.740 5.105 1.815 ;
      RECT 9.175 1.740 9.450 2.015 ;
      RECT 9.450 1.740 9.575 1.955 ;
      RECT 0.100 1.755 0.145 2.015 ;
      RECT 0.375 1.755 0.420 2.015 ;
      RECT 0.745 1.755 1.065 2.015 ;
      RECT 1.820 1.755 2.140 2.015 ;
      RECT 3.110 1.755 3.155 2.015 ;
      RECT 3.385 1.755 3.430 2.015 ;
      RECT 3.755 1.755 4.015 2.015 ;
      RECT 4.615 1.755 4.875 1.815 ;
      RECT 6.335 1.755 6.655 2.015 ;
      RECT 7.195 1.755 7.515 2.015 ;
      RECT 7.840 1.755 8.160 2.015 ;
      RECT 8.485 1.755 8.805 2.015 ;
      RECT 9.130 1.755 9.175 2.015 ;
      RECT 4.615 1.815 4.875 2.015 ;
      RECT 4.875 1.815 5.105 2.030 ;
      RECT 5.105 1.815 6.135 1.955 ;
      RECT 9.175 2.015 9.405 2.030 ;
      RECT 0.145 3.410 0.375 3.700 ;
      RECT 4.015 3.410 4.245 3.700 ;
      RECT 4.875 3.410 5.105 3.700 ;
      RECT 5.735 3.410 5.965 3.700 ;
      RECT 10.035 3.410 10.265 3.700 ;
      RECT 0.100 3.425 0.145 3.685 ;
      RECT 0.375 3.425 0.420 3.685 ;
      RECT 1.175 3.425 1.495 3.485 ;
      RECT 2.035 3.425 2.355 3.685 ;
      RECT 5.105 3.425 5.275 3.700 ;
      RECT 5.275 3.425 5.365 3.685 ;
      RECT 5.690 3.425 5.735 3.685 ;
      RECT 5.965 3.425 6.010 3.685 ;
      RECT 6.335 3.425 6.655 3.485 ;
      RECT 7.625 3.425 7.945 3.685 ;
      RECT 9.990 3.425 10.035 3.685 ;
      RECT 10.265 3.425 10.310 3.685 ;
      RECT 1.175 3.485 2.035 3.625 ;
      RECT 2.555 3.485 4.015 3.625 ;
      RECT 6.210 3.485 6.350 3.900 ;
      RECT 6.350 3.485 6.655 3.685 ;
      RECT 1.175 3.625 1.495 3.685 ;
      RECT 2.555 3.625 2.695 4.785 ;
      RECT 2.125 3.685 2.265 3.855 ;
      RECT 6.350 3.685 6.565 3.855 ;
      RECT 7.715 3.685 7.855 3.855 ;
      RECT 5.135 3.700 5.275 4.770 ;
      RECT 1.390 3.840 1.710 4.100 ;
      RECT 3.110 3.840 3.430 4.100 ;
      RECT 3.755 3.840 4.075 4.040 ;
      RECT 4.615 3.840 4.935 4.100 ;
      RECT 5.475 3.840 5.795 4.100 ;
      RECT 8.270 3.840 8.590 4.100 ;
      RECT 8.915 3.840 9.235 4.100 ;
      RECT 9.775 3.840 10.095 4.100 ;
      RECT 1.190 3.855 1.390 4.085 ;
      RECT 2.050 3.855 2.340 4.085 ;
      RECT 6.350 3.855 6.640 4.085 ;
      RECT 7.640 3.855 7.930 4.085 ;
      RECT 4.075 3.900 4.415 4.040 ;
      RECT 5.995 3.900 6.350 4.040 ;
      RECT 8.145 3.900 8.270 4.100 ;
      RECT 3.755 4.040 4.075 4.100 ;
      RECT 4.275 4.040 4.415 4.440 ;
      RECT 5.995 4.040 6.135 4.440 ;
      RECT 3.200 4.100 3.340 4.580 ;
      RECT 8.145 4.100 8.285 4.395 ;
      RECT 9.865 4.100 10.005 4.395 ;
      RECT 1.175 4.380 1.495 4.640 ;
      RECT 2.035 4.380 2.355 4.640 ;
      RECT 3.540 4.380 3.860 4.640 ;
      RECT 6.335 4.380 6.655 4.640 ;
      RECT 7.195 4.380 7.515 4.640 ;
      RECT 0.330 4.395 0.620 4.580 ;
      RECT 2.910 4.395 3.200 4.625 ;
      RECT 3.860 4.395 4.060 4.625 ;
      RECT 4.630 4.395 4.920 4.625 ;
      RECT 5.490 4.395 5.780 4.440 ;
      RECT 8.070 4.395 8.360 4.625 ;
      RECT 8.930 4.395 9.220 4.625 ;
      RECT 9.790 4.395 10.080 4.625 ;
      RECT 0.620 4.440 0.975 4.580 ;
      RECT 4.275 4.440 4.630 4.580 ;
      RECT 5.490 4.440 5.780 4.625 ;
      RECT 5.780 4.440 6.135 4.580 ;
      RECT 8.575 4.440 8.930 4.580 ;
      RECT 0.330 4.580 0.620 4.625 ;
      RECT 0.835 4.580 0.975 4.845 ;
      RECT 8.575 4.580 8.715 4.785 ;
      RECT 0.145 4.770 0.375 5.060 ;
      RECT 4.015 4.770 4.245 5.060 ;
      RECT 4.875 4.770 5.275 4.985 ;
      RECT 10.035 4.770 10.265 5.060 ;
      RECT 0.100 4.785 0.145 5.045 ;
      RECT 0.375 4.785 0.420 5.045 ;
      RECT 2.555 4.785 2.680 4.985 ;
      RECT 2.680 4.785 3.000 5.045 ;
      RECT 3.970 4.785 4.015 5.045 ;
      RECT 4.245 4.785 4.290 5.045 ;
      RECT 8.485 4.785 8.805 5.045 ;
      RECT 9.990 4.785 10.035 5.045 ;
      RECT 10.265 4.785 10.310 5.045 ;
      RECT 0.835 4.845 2.555 4.985 ;
      RECT 4.875 4.985 5.105 5.060 ;
    LAYER met2 ;
      RECT 3.630 0.115 7.600 0.255 ;
      RECT 7.600 0.115 7.855 0.385 ;
      RECT 3.630 0.255 3.770 0.595 ;
      RECT 0.290 0.385 0.660 0.665 ;
      RECT 2.225 0.385 2.595 0.455 ;
      RECT 7.600 0.385 7.970 0.665 ;
      RECT 0.100 0.395 0.290 0.655 ;
      RECT 0.660 0.395 0.850 0.655 ;
      RECT 3.110 0.395 3.430 0.455 ;
      RECT 3.970 0.395 4.290 0.595 ;
      RECT 6.550 0.395 6.870 0.655 ;
      RECT 2.225 0.455 3.630 0.595 ;
      RECT 4.290 0.455 6.135 0.595 ;
      RECT 2.225 0.595 2.595 0.665 ;
      RECT 3.110 0.595 3.430 0.655 ;
      RECT 3.970 0.595 4.290 0.655 ;
      RECT 5.995 0.595 6.135 3.145 ;
      RECT 3.200 0.655 3.340 1.755 ;
      RECT 4.060 0.655 4.200 1.000 ;
      RECT 6.640 0.655 6.780 1.400 ;
      RECT 6.955 0.790 7.325 1.070 ;
      RECT 9.750 0.790 10.120 1.070 ;
      RECT 2.680 0.800 3.000 1.060 ;
      RECT 4.400 0.800 4.720 1.000 ;
      RECT 7.325 0.800 7.515 1.060 ;
      RECT 8.055 0.800 8.375 0.860 ;
      RECT 0.835 0.860 2.125 1.000 ;
      RECT 2.125 0.860 2.265 1.340 ;
      RECT 3.845 0.860 4.060 1.000 ;
      RECT 4.720 0.860 5.565 1.000 ;
      RECT 5.565 0.860 5.705 1.340 ;
      RECT 8.055 0.860 9.750 1.000 ;
      RECT 0.835 1.000 0.975 1.400 ;
      RECT 3.845 1.000 3.985 1.755 ;
      RECT 4.400 1.000 4.720 1.060 ;
      RECT 8.055 1.000 8.375 1.060 ;
      RECT 2.770 1.060 2.910 1.745 ;
      RECT 4.490 1.060 4.630 1.330 ;
      RECT 8.145 1.060 8.285 1.540 ;
      RECT 4.160 1.330 4.630 1.540 ;
      RECT 8.460 1.330 8.830 1.610 ;
      RECT 0.315 1.340 0.635 1.400 ;
      RECT 1.175 1.340 1.495 1.600 ;
      RECT 2.125 1.340 2.250 1.540 ;
      RECT 2.250 1.340 2.570 1.600 ;
      RECT 4.830 1.340 5.150 1.600 ;
      RECT 5.475 1.340 5.795 1.600 ;
      RECT 8.830 1.340 9.235 1.600 ;
      RECT 0.315 1.400 0.635 1.600 ;
      RECT 0.635 1.400 0.975 1.540 ;
      RECT 5.150 1.400 5.275 1.600 ;
      RECT 6.640 1.400 8.145 1.540 ;
      RECT 4.160 1.540 4.530 1.610 ;
      RECT 1.265 1.600 1.405 2.650 ;
      RECT 5.135 1.600 5.275 2.155 ;
      RECT 5.565 1.600 5.705 2.580 ;
      RECT 2.440 1.745 2.910 1.955 ;
      RECT 6.310 1.745 6.680 2.025 ;
      RECT 7.170 1.745 7.540 2.025 ;
      RECT 7.815 1.745 8.185 2.025 ;
      RECT 9.105 1.745 9.475 2.025 ;
      RECT 0.100 1.755 0.420 2.015 ;
      RECT 0.745 1.755 1.065 2.015 ;
      RECT 1.820 1.755 2.050 2.085 ;
      RECT 2.050 1.755 2.140 2.015 ;
      RECT 3.110 1.755 3.430 2.015 ;
      RECT 3.755 1.755 4.075 2.015 ;
      RECT 4.615 1.755 4.935 2.015 ;
      RECT 8.485 1.755 8.805 2.015 ;
      RECT 4.275 1.815 4.615 1.955 ;
      RECT 2.440 1.955 2.810 2.025 ;
      RECT 4.275 1.955 4.415 2.295 ;
      RECT 0.190 2.015 0.330 2.580 ;
      RECT 0.835 2.015 0.975 3.485 ;
      RECT 8.575 2.015 8.715 2.650 ;
      RECT 1.580 2.085 2.050 2.295 ;
      RECT 3.415 2.155 3.555 3.285 ;
      RECT 3.555 2.155 4.275 2.295 ;
      RECT 4.920 2.155 5.060 2.650 ;
      RECT 5.060 2.155 5.275 2.295 ;
      RECT 1.580 2.295 1.950 2.365 ;
      RECT 0.190 2.580 0.660 2.790 ;
      RECT 2.870 2.580 3.240 2.860 ;
      RECT 4.160 2.580 4.530 2.860 ;
      RECT 5.450 2.580 5.820 2.860 ;
      RECT 6.525 2.580 6.895 2.790 ;
      RECT 1.265 2.650 2.870 2.790 ;
      RECT 4.705 2.650 5.060 2.790 ;
      RECT 6.895 2.650 7.210 2.790 ;
      RECT 7.715 2.650 9.435 2.790 ;
      RECT 9.435 2.650 9.575 3.485 ;
      RECT 0.290 2.790 0.660 2.860 ;
      RECT 4.705 2.790 4.845 3.840 ;
      RECT 6.525 2.790 6.895 2.860 ;
      RECT 7.070 2.790 7.210 3.285 ;
      RECT 7.715 2.790 7.855 3.425 ;
      RECT 4.275 2.860 4.415 3.900 ;
      RECT 1.695 3.145 1.835 3.840 ;
      RECT 1.835 3.145 3.415 3.285 ;
      RECT 5.135 3.145 5.275 3.425 ;
      RECT 5.275 3.145 6.135 3.285 ;
      RECT 7.210 3.145 7.425 3.285 ;
      RECT 7.285 3.285 7.425 3.900 ;
      RECT 3.730 3.415 4.100 3.695 ;
      RECT 6.310 3.415 6.680 3.695 ;
      RECT 8.460 3.415 8.830 3.485 ;
      RECT 0.100 3.425 0.420 3.685 ;
      RECT 1.175 3.425 1.495 3.685 ;
      RECT 2.035 3.425 2.355 3.485 ;
      RECT 5.045 3.425 5.365 3.685 ;
      RECT 5.690 3.425 6.010 3.685 ;
      RECT 7.625 3.425 7.945 3.685 ;
      RECT 9.990 3.425 10.310 3.685 ;
      RECT 0.835 3.485 1.175 3.625 ;
      RECT 2.035 3.485 3.730 3.625 ;
      RECT 6.010 3.485 6.135 3.685 ;
      RECT 8.460 3.485 8.790 3.695 ;
      RECT 8.790 3.485 8.930 3.840 ;
      RECT 9.435 3.485 9.990 3.625 ;
      RECT 2.035 3.625 2.355 3.685 ;
      RECT 9.435 3.625 9.575 4.440 ;
      RECT 0.190 3.685 0.330 4.785 ;
      RECT 5.995 3.685 6.135 4.040 ;
      RECT 2.440 3.830 2.810 4.110 ;
      RECT 3.085 3.830 3.455 4.110 ;
      RECT 9.750 3.830 10.120 4.110 ;
      RECT 1.390 3.840 1.710 4.100 ;
      RECT 1.710 3.840 1.835 4.040 ;
      RECT 3.755 3.840 4.075 3.900 ;
      RECT 4.615 3.840 4.935 3.900 ;
      RECT 5.475 3.840 5.795 4.100 ;
      RECT 8.270 3.840 8.590 4.100 ;
      RECT 8.790 3.840 8.915 4.040 ;
      RECT 8.915 3.840 9.235 4.100 ;
      RECT 3.755 3.900 4.075 4.100 ;
      RECT 4.075 3.900 4.415 4.040 ;
      RECT 4.615 3.900 5.475 4.040 ;
      RECT 6.135 3.900 6.995 4.040 ;
      RECT 7.285 3.900 7.715 4.040 ;
      RECT 7.715 3.900 7.855 4.440 ;
      RECT 4.615 4.040 4.935 4.100 ;
      RECT 6.855 4.040 6.995 4.985 ;
      RECT 4.705 4.100 4.845 4.580 ;
      RECT 5.565 4.100 5.705 4.440 ;
      RECT 8.360 4.100 8.500 4.440 ;
      RECT 2.555 4.110 2.695 4.440 ;
      RECT 0.935 4.370 1.305 4.650 ;
      RECT 7.170 4.370 7.540 4.650 ;
      RECT 8.890 4.370 9.260 4.650 ;
      RECT 1.305 4.380 1.495 4.640 ;
      RECT 2.035 4.380 2.355 4.775 ;
      RECT 3.540 4.380 3.860 4.440 ;
      RECT 6.335 4.380 6.655 4.640 ;
      RECT 2.555 4.440 4.705 4.580 ;
      RECT 5.565 4.440 6.335 4.580 ;
      RECT 7.715 4.440 8.890 4.580 ;
      RECT 9.435 4.440 9.865 4.580 ;
      RECT 9.865 4.440 10.005 4.785 ;
      RECT 3.540 4.580 3.860 4.640 ;
      RECT 1.580 4.775 2.380 5.055 ;
      RECT 7.815 4.775 8.185 4.845 ;
      RECT 0.100 4.785 0.420 5.045 ;
      RECT 2.680 4.785 3.000 5.045 ;
      RECT 3.970 4.785 4.290 4.845 ;
      RECT 5.690 4.785 6.010 4.845 ;
      RECT 8.485 4.785 8.805 5.045 ;
      RECT 9.865 4.785 9.990 4.985 ;
      RECT 9.990 4.785 10.310 5.045 ;
      RECT 1.050 4.845 1.580 4.985 ;
      RECT 3.000 4.845 3.125 5.045 ;
      RECT 3.845 4.845 5.350 4.985 ;
      RECT 5.350 4.845 5.490 5.185 ;
      RECT 5.690 4.845 6.010 5.045 ;
      RECT 6.010 4.845 6.855 4.985 ;
      RECT 7.815 4.845 8.485 4.985 ;
      RECT 1.050 4.985 1.190 5.325 ;
      RECT 3.845 4.985 4.290 5.045 ;
      RECT 7.815 4.985 8.185 5.055 ;
      RECT 0.190 5.045 0.330 5.185 ;
      RECT 2.985 5.045 3.125 5.185 ;
      RECT 3.845 5.045 3.985 5.325 ;
      RECT 7.815 5.055 8.070 5.325 ;
      RECT 0.190 5.185 1.050 5.325 ;
      RECT 2.985 5.185 3.845 5.325 ;
      RECT 5.350 5.185 7.815 5.325 ;
    LAYER met3 ;
      RECT 0.310 0.360 0.640 2.885 ;
      RECT 0.955 0.360 2.575 0.690 ;
      RECT 3.535 0.360 4.825 0.690 ;
      RECT 4.825 0.360 5.155 1.095 ;
      RECT 7.620 0.360 7.950 1.095 ;
      RECT 0.955 0.690 1.285 4.675 ;
      RECT 3.535 0.690 3.865 1.095 ;
      RECT 3.320 0.765 3.535 2.555 ;
      RECT 5.155 0.765 7.305 1.095 ;
      RECT 7.950 0.765 8.810 1.095 ;
      RECT 9.770 0.765 10.100 4.135 ;
      RECT 3.535 1.095 3.650 2.555 ;
      RECT 8.480 1.095 8.810 3.720 ;
      RECT 4.180 1.305 4.510 2.885 ;
      RECT 2.245 1.720 2.790 2.050 ;
      RECT 4.825 1.720 6.545 2.050 ;
      RECT 6.545 1.720 6.875 2.885 ;
      RECT 7.190 1.720 7.305 4.345 ;
      RECT 7.305 1.720 7.520 3.720 ;
      RECT 7.835 1.720 8.165 5.080 ;
      RECT 9.125 1.720 9.455 4.345 ;
      RECT 2.245 2.050 2.575 3.805 ;
      RECT 4.825 2.050 5.155 3.390 ;
      RECT 1.600 2.060 1.930 4.750 ;
      RECT 2.890 2.555 3.650 2.885 ;
      RECT 5.470 2.555 5.800 3.720 ;
      RECT 3.105 2.885 3.435 4.135 ;
      RECT 3.750 3.390 5.155 3.720 ;
      RECT 5.800 3.390 6.660 3.720 ;
      RECT 6.975 3.390 7.190 4.675 ;
      RECT 2.245 3.805 2.790 4.135 ;
      RECT 3.750 4.345 4.080 5.080 ;
      RECT 4.080 4.345 6.975 4.675 ;
      RECT 7.190 4.345 7.520 4.675 ;
      RECT 8.910 4.345 9.455 4.675 ;
      RECT 1.600 4.750 3.750 5.080 ;
  END
END pilar__dnul_1

END LIBRARY
