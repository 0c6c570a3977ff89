# PILAR block LEF, generated from the layout by pilar/views/lef.py: do not edit.
# Use with the kit's technology LEF (sky130_fd_sc_hd__nom.tlef) and lib/pilar.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pilar_regs4x8
  CLASS BLOCK ;
  FOREIGN pilar_regs4x8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 97.060 BY 40.120 ;
  SYMMETRY X Y ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 8.590 0.000 8.890 1.000 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 18.710 0.000 19.010 1.000 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 28.830 0.000 29.130 1.000 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 38.030 0.000 38.330 1.000 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 48.150 0.000 48.450 1.000 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 58.270 0.000 58.570 1.000 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 68.390 0.000 68.690 1.000 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 77.590 0.000 77.890 1.000 ;
    END
  END D7
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 46.310 0.000 46.610 1.000 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 49.990 0.000 50.290 1.000 ;
    END
  END A1
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 35.270 0.000 35.570 1.000 ;
    END
  END WE
  PIN PINJ
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 84.950 0.000 85.250 1.000 ;
    END
  END PINJ
  PIN Q0_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.830 39.120 6.130 40.120 ;
    END
  END Q0_0
  PIN Q0_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 15.950 39.120 16.250 40.120 ;
    END
  END Q0_1
  PIN Q0_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 26.070 39.120 26.370 40.120 ;
    END
  END Q0_2
  PIN Q0_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 34.350 39.120 34.650 40.120 ;
    END
  END Q0_3
  PIN Q0_4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 45.390 39.120 45.690 40.120 ;
    END
  END Q0_4
  PIN Q0_5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 56.430 39.120 56.730 40.120 ;
    END
  END Q0_5
  PIN Q0_6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 67.470 39.120 67.770 40.120 ;
    END
  END Q0_6
  PIN Q0_7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 74.830 39.120 75.130 40.120 ;
    END
  END Q0_7
  PIN Q1_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 7.670 39.120 7.970 40.120 ;
    END
  END Q1_0
  PIN Q1_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 17.790 39.120 18.090 40.120 ;
    END
  END Q1_1
  PIN Q1_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 27.910 39.120 28.210 40.120 ;
    END
  END Q1_2
  PIN Q1_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 36.190 39.120 36.490 40.120 ;
    END
  END Q1_3
  PIN Q1_4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 47.230 39.120 47.530 40.120 ;
    END
  END Q1_4
  PIN Q1_5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 58.270 39.120 58.570 40.120 ;
    END
  END Q1_5
  PIN Q1_6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 69.310 39.120 69.610 40.120 ;
    END
  END Q1_6
  PIN Q1_7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 76.670 39.120 76.970 40.120 ;
    END
  END Q1_7
  PIN Q2_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.510 39.120 9.810 40.120 ;
    END
  END Q2_0
  PIN Q2_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 19.630 39.120 19.930 40.120 ;
    END
  END Q2_1
  PIN Q2_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 29.750 39.120 30.050 40.120 ;
    END
  END Q2_2
  PIN Q2_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 38.030 39.120 38.330 40.120 ;
    END
  END Q2_3
  PIN Q2_4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 49.070 39.120 49.370 40.120 ;
    END
  END Q2_4
  PIN Q2_5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 60.110 39.120 60.410 40.120 ;
    END
  END Q2_5
  PIN Q2_6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 71.150 39.120 71.450 40.120 ;
    END
  END Q2_6
  PIN Q2_7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 78.510 39.120 78.810 40.120 ;
    END
  END Q2_7
  PIN Q3_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 11.350 39.120 11.650 40.120 ;
    END
  END Q3_0
  PIN Q3_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 21.470 39.120 21.770 40.120 ;
    END
  END Q3_1
  PIN Q3_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 31.590 39.120 31.890 40.120 ;
    END
  END Q3_2
  PIN Q3_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 39.870 39.120 40.170 40.120 ;
    END
  END Q3_3
  PIN Q3_4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 50.910 39.120 51.210 40.120 ;
    END
  END Q3_4
  PIN Q3_5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 61.950 39.120 62.250 40.120 ;
    END
  END Q3_5
  PIN Q3_6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 72.990 39.120 73.290 40.120 ;
    END
  END Q3_6
  PIN Q3_7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 80.350 39.120 80.650 40.120 ;
    END
  END Q3_7
  PIN PERR0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 52.750 39.120 53.050 40.120 ;
    END
  END PERR0
  PIN PERR1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 63.790 39.120 64.090 40.120 ;
    END
  END PERR1
  PIN PERR2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 54.590 39.120 54.890 40.120 ;
    END
  END PERR2
  PIN PERR3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 65.630 39.120 65.930 40.120 ;
    END
  END PERR3
  PIN EQ
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 41.710 39.120 42.010 40.120 ;
    END
  END EQ
  PIN GT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 43.550 39.120 43.850 40.120 ;
    END
  END GT
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 2.080 0.000 3.280 40.120 ;
        RECT 93.780 0.000 94.980 40.120 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.200 0.000 1.400 40.120 ;
        RECT 95.660 0.000 96.860 40.120 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 97.060 40.120 ;
    LAYER met1 ;
      RECT 0.000 0.000 97.060 40.120 ;
    LAYER met2 ;
      RECT 0.000 0.000 97.060 40.120 ;
    LAYER met3 ;
      RECT 0.000 0.000 97.060 40.120 ;
    LAYER met4 ;
      RECT 1.400 0.000 2.080 40.120 ;
      RECT 94.980 0.000 95.660 40.120 ;
      RECT 25.135 0.175 25.465 0.505 ;
      RECT 46.610 0.175 48.150 1.000 ;
      RECT 58.570 0.175 59.505 0.855 ;
      RECT 61.015 0.175 61.345 0.505 ;
      RECT 65.615 0.175 65.945 0.505 ;
      RECT 81.255 0.175 81.585 0.505 ;
      RECT 25.150 0.505 25.450 6.295 ;
      RECT 61.015 0.505 61.330 6.295 ;
      RECT 65.630 0.505 65.945 6.295 ;
      RECT 81.270 0.505 81.570 6.295 ;
      RECT 6.735 0.855 7.065 1.185 ;
      RECT 20.535 0.855 20.865 1.185 ;
      RECT 23.295 0.855 23.625 1.185 ;
      RECT 26.975 0.855 27.305 1.185 ;
      RECT 39.855 0.855 40.185 1.185 ;
      RECT 43.535 0.855 43.865 1.185 ;
      RECT 58.570 0.855 61.015 6.295 ;
      RECT 65.945 0.855 66.535 6.625 ;
      RECT 66.535 0.855 66.865 1.185 ;
      RECT 79.415 0.855 79.745 1.185 ;
      RECT 85.250 0.855 86.185 1.185 ;
      RECT 8.590 1.000 8.890 6.295 ;
      RECT 18.710 1.000 19.010 6.295 ;
      RECT 28.830 1.000 29.130 6.295 ;
      RECT 35.270 1.000 35.570 6.295 ;
      RECT 38.030 1.000 38.330 19.215 ;
      RECT 46.310 1.000 48.450 6.295 ;
      RECT 49.990 1.000 50.290 10.375 ;
      RECT 58.270 1.000 58.570 6.295 ;
      RECT 68.390 1.000 68.690 6.295 ;
      RECT 77.590 1.000 77.890 6.295 ;
      RECT 84.950 1.000 85.250 26.695 ;
      RECT 6.750 1.185 7.050 6.295 ;
      RECT 20.550 1.185 20.850 6.975 ;
      RECT 23.310 1.185 23.610 25.335 ;
      RECT 26.990 1.185 27.290 6.295 ;
      RECT 39.870 1.185 40.170 6.975 ;
      RECT 43.550 1.185 43.850 6.295 ;
      RECT 66.535 1.185 66.850 6.975 ;
      RECT 79.430 1.185 79.730 6.975 ;
      RECT 85.250 1.185 86.170 24.655 ;
      RECT 11.115 4.255 11.445 4.585 ;
      RECT 16.155 4.255 16.485 4.585 ;
      RECT 30.895 4.255 31.225 4.585 ;
      RECT 35.570 4.255 36.265 4.585 ;
      RECT 50.290 4.255 51.005 4.585 ;
      RECT 55.715 4.255 56.045 4.585 ;
      RECT 70.455 4.255 70.785 4.585 ;
      RECT 75.495 4.255 75.825 4.585 ;
      RECT 90.235 4.255 90.565 4.585 ;
      RECT 11.130 4.585 11.430 6.295 ;
      RECT 16.170 4.585 16.470 6.295 ;
      RECT 30.910 4.585 31.210 6.295 ;
      RECT 35.570 4.585 36.250 6.295 ;
      RECT 50.290 4.585 50.990 6.295 ;
      RECT 55.730 4.585 56.030 6.295 ;
      RECT 70.470 4.585 70.770 6.295 ;
      RECT 75.510 4.585 75.810 6.295 ;
      RECT 90.250 4.585 90.550 6.295 ;
      RECT 6.735 6.295 7.065 6.625 ;
      RECT 8.575 6.295 8.905 6.625 ;
      RECT 10.415 6.295 11.445 6.625 ;
      RECT 13.175 6.295 13.505 6.625 ;
      RECT 16.155 6.295 16.485 6.625 ;
      RECT 18.695 6.295 19.025 6.625 ;
      RECT 25.135 6.295 25.465 6.625 ;
      RECT 26.975 6.295 27.305 7.305 ;
      RECT 28.815 6.295 29.145 6.625 ;
      RECT 30.895 6.295 31.225 6.625 ;
      RECT 33.415 6.295 36.265 6.625 ;
      RECT 41.695 6.295 42.025 6.625 ;
      RECT 43.550 6.295 44.785 6.625 ;
      RECT 46.310 6.295 48.465 6.625 ;
      RECT 50.290 6.295 51.005 6.625 ;
      RECT 53.655 6.295 53.985 6.625 ;
      RECT 55.715 6.295 56.745 6.625 ;
      RECT 58.255 6.295 61.330 6.625 ;
      RECT 65.615 6.295 65.945 6.625 ;
      RECT 68.375 6.295 70.785 6.625 ;
      RECT 72.055 6.295 72.385 6.625 ;
      RECT 75.495 6.295 77.905 6.625 ;
      RECT 81.255 6.295 81.585 6.625 ;
      RECT 90.235 6.295 90.565 6.625 ;
      RECT 6.750 6.625 7.050 13.095 ;
      RECT 10.430 6.625 10.730 28.735 ;
      RECT 13.190 6.625 13.490 28.735 ;
      RECT 33.430 6.625 35.570 10.375 ;
      RECT 41.710 6.625 42.010 17.855 ;
      RECT 43.550 6.625 44.770 12.415 ;
      RECT 46.310 6.625 46.610 12.415 ;
      RECT 53.670 6.625 53.970 18.535 ;
      RECT 56.430 6.625 56.730 22.615 ;
      RECT 59.190 6.625 61.330 12.415 ;
      RECT 69.310 6.625 69.610 12.745 ;
      RECT 72.070 6.625 72.370 18.535 ;
      RECT 76.670 6.625 76.970 16.495 ;
      RECT 20.535 6.975 20.865 7.305 ;
      RECT 39.855 6.975 40.185 7.305 ;
      RECT 66.535 6.975 66.865 7.305 ;
      RECT 79.415 6.975 79.745 7.305 ;
      RECT 86.170 6.975 86.185 7.305 ;
      RECT 20.550 7.305 20.850 13.095 ;
      RECT 26.990 7.305 27.290 12.415 ;
      RECT 39.870 7.305 40.170 12.415 ;
      RECT 66.550 7.305 66.850 13.095 ;
      RECT 79.430 7.305 79.730 13.095 ;
      RECT 43.535 7.655 43.550 8.665 ;
      RECT 62.855 9.015 63.185 9.345 ;
      RECT 62.870 9.345 63.170 25.335 ;
      RECT 10.730 10.375 11.445 10.705 ;
      RECT 16.155 10.375 16.485 10.705 ;
      RECT 30.895 10.375 31.225 10.705 ;
      RECT 33.430 10.375 36.265 10.705 ;
      RECT 49.990 10.375 51.005 10.705 ;
      RECT 55.715 10.375 56.430 10.705 ;
      RECT 69.610 10.375 70.785 10.705 ;
      RECT 75.495 10.375 76.670 10.705 ;
      RECT 90.235 10.375 90.565 10.705 ;
      RECT 10.730 10.705 11.430 12.415 ;
      RECT 16.170 10.705 16.470 12.415 ;
      RECT 30.910 10.705 31.210 12.415 ;
      RECT 33.430 10.705 36.250 12.415 ;
      RECT 49.990 10.705 50.990 12.415 ;
      RECT 55.730 10.705 56.430 12.415 ;
      RECT 69.610 10.705 70.770 12.415 ;
      RECT 75.510 10.705 76.670 12.415 ;
      RECT 90.250 10.705 90.550 12.415 ;
      RECT 8.575 12.415 8.905 12.745 ;
      RECT 10.730 12.415 11.445 12.745 ;
      RECT 16.155 12.415 17.185 12.745 ;
      RECT 26.990 12.415 28.225 12.745 ;
      RECT 30.895 12.415 31.225 12.745 ;
      RECT 32.495 12.415 36.265 12.745 ;
      RECT 39.870 12.415 41.710 19.215 ;
      RECT 43.550 12.415 44.470 17.175 ;
      RECT 44.470 12.415 46.625 13.425 ;
      RECT 48.135 12.415 48.465 12.745 ;
      RECT 49.990 12.415 52.145 12.745 ;
      RECT 55.715 12.415 56.430 12.745 ;
      RECT 58.255 12.415 61.345 12.745 ;
      RECT 64.695 12.415 65.025 12.745 ;
      RECT 68.375 12.415 69.310 12.745 ;
      RECT 69.610 12.415 70.785 12.745 ;
      RECT 73.895 12.415 74.225 12.745 ;
      RECT 75.495 12.415 76.670 12.745 ;
      RECT 82.175 12.415 82.505 12.745 ;
      RECT 90.235 12.415 91.705 12.745 ;
      RECT 8.590 12.745 8.890 18.535 ;
      RECT 16.870 12.745 17.170 16.495 ;
      RECT 26.990 12.745 27.910 19.215 ;
      RECT 27.910 12.745 28.210 24.655 ;
      RECT 32.510 12.745 35.570 16.495 ;
      RECT 48.150 12.745 48.450 18.535 ;
      RECT 49.990 12.745 50.290 16.495 ;
      RECT 51.830 12.745 52.130 18.535 ;
      RECT 58.270 12.745 60.425 13.425 ;
      RECT 64.710 12.745 65.010 26.695 ;
      RECT 68.390 12.745 68.690 19.215 ;
      RECT 73.910 12.745 74.210 25.335 ;
      RECT 82.190 12.745 82.490 18.535 ;
      RECT 91.390 12.745 91.690 16.495 ;
      RECT 6.735 13.095 7.065 13.425 ;
      RECT 20.535 13.095 20.865 13.425 ;
      RECT 26.975 13.095 26.990 13.425 ;
      RECT 39.855 13.095 39.870 13.425 ;
      RECT 43.535 13.095 43.550 14.105 ;
      RECT 66.535 13.095 66.865 13.425 ;
      RECT 79.415 13.095 79.745 13.425 ;
      RECT 86.170 13.095 86.185 13.425 ;
      RECT 6.750 13.425 7.050 19.215 ;
      RECT 20.550 13.425 20.850 19.215 ;
      RECT 44.470 13.425 46.610 18.535 ;
      RECT 58.270 13.425 60.410 18.535 ;
      RECT 66.550 13.425 66.850 19.215 ;
      RECT 79.430 13.425 79.730 18.535 ;
      RECT 10.730 16.495 11.445 16.825 ;
      RECT 16.155 16.495 17.170 16.825 ;
      RECT 30.895 16.495 31.225 16.825 ;
      RECT 32.510 16.495 36.265 16.825 ;
      RECT 49.990 16.495 51.830 18.535 ;
      RECT 55.715 16.495 56.430 16.825 ;
      RECT 70.455 16.495 70.785 16.825 ;
      RECT 75.495 16.495 76.970 16.825 ;
      RECT 90.235 16.495 91.690 16.825 ;
      RECT 10.730 16.825 11.430 18.535 ;
      RECT 16.170 16.825 17.170 18.535 ;
      RECT 30.910 16.825 31.210 18.535 ;
      RECT 32.510 16.825 36.250 18.535 ;
      RECT 55.730 16.825 56.430 18.535 ;
      RECT 70.470 16.825 70.770 18.535 ;
      RECT 75.510 16.825 76.670 18.535 ;
      RECT 76.670 16.825 76.970 26.015 ;
      RECT 90.250 16.825 91.390 18.535 ;
      RECT 91.390 16.825 91.690 22.615 ;
      RECT 43.535 17.175 44.470 17.505 ;
      RECT 41.710 17.855 42.945 18.185 ;
      RECT 41.710 18.185 42.930 19.215 ;
      RECT 8.590 18.535 9.510 36.895 ;
      RECT 9.510 18.535 10.430 28.735 ;
      RECT 10.730 18.535 11.445 18.865 ;
      RECT 15.015 18.535 17.170 18.865 ;
      RECT 18.695 18.535 19.025 18.865 ;
      RECT 30.895 18.535 31.225 18.865 ;
      RECT 32.510 18.535 36.265 18.865 ;
      RECT 44.455 18.535 46.625 18.865 ;
      RECT 48.150 18.535 53.970 18.865 ;
      RECT 55.715 18.535 56.430 18.865 ;
      RECT 58.270 18.535 61.030 19.545 ;
      RECT 61.030 18.535 61.345 18.865 ;
      RECT 70.455 18.535 72.370 18.865 ;
      RECT 75.495 18.535 76.670 18.865 ;
      RECT 78.495 18.535 79.730 18.865 ;
      RECT 81.255 18.535 82.490 18.865 ;
      RECT 90.235 18.535 91.390 18.865 ;
      RECT 15.030 18.865 15.330 22.615 ;
      RECT 16.870 18.865 17.170 32.135 ;
      RECT 18.710 18.865 19.010 26.695 ;
      RECT 32.510 18.865 35.570 22.615 ;
      RECT 45.390 18.865 45.690 25.335 ;
      RECT 48.150 18.865 50.290 22.615 ;
      RECT 51.830 18.865 53.970 28.055 ;
      RECT 61.030 18.865 61.330 24.655 ;
      RECT 71.150 18.865 72.370 24.655 ;
      RECT 78.510 18.865 78.810 27.365 ;
      RECT 78.810 18.865 79.730 26.695 ;
      RECT 81.270 18.865 82.490 36.215 ;
      RECT 6.735 19.215 7.065 19.545 ;
      RECT 20.535 19.215 20.865 19.545 ;
      RECT 26.975 19.215 27.910 19.545 ;
      RECT 29.735 19.215 30.065 19.545 ;
      RECT 37.095 19.215 38.330 19.545 ;
      RECT 39.855 19.215 43.865 19.545 ;
      RECT 66.535 19.215 66.865 19.545 ;
      RECT 68.390 19.215 69.625 19.545 ;
      RECT 79.730 19.215 79.745 19.545 ;
      RECT 86.170 19.215 86.185 19.545 ;
      RECT 6.750 19.545 7.050 26.015 ;
      RECT 20.550 19.545 20.850 24.655 ;
      RECT 29.750 19.545 30.050 22.615 ;
      RECT 37.110 19.545 38.330 25.335 ;
      RECT 39.870 19.545 43.850 24.655 ;
      RECT 58.270 19.545 59.490 24.655 ;
      RECT 66.550 19.545 66.850 26.695 ;
      RECT 68.390 19.545 69.610 22.615 ;
      RECT 10.730 22.615 11.445 22.945 ;
      RECT 15.030 22.615 16.870 24.985 ;
      RECT 29.750 22.615 31.225 22.945 ;
      RECT 32.510 22.615 37.110 25.335 ;
      RECT 48.150 22.615 51.830 24.655 ;
      RECT 55.715 22.615 56.730 22.945 ;
      RECT 68.390 22.615 71.150 24.655 ;
      RECT 75.495 22.615 76.670 22.945 ;
      RECT 90.235 22.615 91.690 22.945 ;
      RECT 10.730 22.945 11.430 25.335 ;
      RECT 29.750 22.945 31.210 24.655 ;
      RECT 55.730 22.945 56.730 24.655 ;
      RECT 75.510 22.945 76.670 26.015 ;
      RECT 90.250 22.945 91.390 25.335 ;
      RECT 91.390 22.945 91.690 28.735 ;
      RECT 20.550 24.655 21.785 24.985 ;
      RECT 26.975 24.655 31.210 24.985 ;
      RECT 39.870 24.655 43.865 24.985 ;
      RECT 48.135 24.655 51.830 24.985 ;
      RECT 55.715 24.655 59.490 24.985 ;
      RECT 61.030 24.655 62.870 25.665 ;
      RECT 68.390 24.655 73.910 25.335 ;
      RECT 85.250 24.655 86.185 24.985 ;
      RECT 15.030 24.985 15.330 32.135 ;
      RECT 20.550 24.985 21.770 25.335 ;
      RECT 26.990 24.985 31.210 25.335 ;
      RECT 39.870 24.985 42.945 25.665 ;
      RECT 49.070 24.985 51.830 25.665 ;
      RECT 56.430 24.985 59.490 26.695 ;
      RECT 10.730 25.335 11.445 25.665 ;
      RECT 20.535 25.335 21.770 25.665 ;
      RECT 23.295 25.335 23.625 25.665 ;
      RECT 26.990 25.335 31.225 25.665 ;
      RECT 32.510 25.335 39.870 25.665 ;
      RECT 45.375 25.335 45.705 25.665 ;
      RECT 62.870 25.335 63.185 25.665 ;
      RECT 68.390 25.335 75.510 26.015 ;
      RECT 89.535 25.335 91.390 25.665 ;
      RECT 21.470 25.665 21.770 32.135 ;
      RECT 26.990 25.665 30.050 27.025 ;
      RECT 32.510 25.665 39.250 26.345 ;
      RECT 40.775 25.665 41.105 26.345 ;
      RECT 42.630 25.665 42.930 28.055 ;
      RECT 49.070 25.665 50.290 32.135 ;
      RECT 61.030 25.665 62.250 26.695 ;
      RECT 89.550 25.665 89.850 32.815 ;
      RECT 6.735 26.015 7.065 26.345 ;
      RECT 68.390 26.015 78.510 27.365 ;
      RECT 32.510 26.345 34.650 32.135 ;
      RECT 36.190 26.345 39.250 28.385 ;
      RECT 18.695 26.695 19.025 27.025 ;
      RECT 31.575 26.695 32.510 27.025 ;
      RECT 46.295 26.695 46.625 27.025 ;
      RECT 56.430 26.695 62.250 27.025 ;
      RECT 63.775 26.695 65.010 27.025 ;
      RECT 66.535 26.695 66.865 27.025 ;
      RECT 78.810 26.695 79.745 27.025 ;
      RECT 84.935 26.695 85.265 27.025 ;
      RECT 26.990 27.025 27.290 32.135 ;
      RECT 28.830 27.025 30.050 34.175 ;
      RECT 31.590 27.025 32.510 32.135 ;
      RECT 46.310 27.025 46.610 29.415 ;
      RECT 56.430 27.025 60.410 27.705 ;
      RECT 61.950 27.025 62.250 39.120 ;
      RECT 63.790 27.025 65.010 29.745 ;
      RECT 68.390 27.365 71.150 28.385 ;
      RECT 71.150 27.365 72.370 29.415 ;
      RECT 73.910 27.365 77.590 29.065 ;
      RECT 77.590 27.365 78.510 32.135 ;
      RECT 78.510 27.365 78.810 39.120 ;
      RECT 40.775 27.375 41.105 27.705 ;
      RECT 40.790 27.705 41.105 28.055 ;
      RECT 56.430 27.705 57.650 33.825 ;
      RECT 60.110 27.705 60.410 39.120 ;
      RECT 8.575 28.055 8.590 28.385 ;
      RECT 21.770 28.055 22.705 28.385 ;
      RECT 34.650 28.055 34.665 28.385 ;
      RECT 40.790 28.055 42.930 29.415 ;
      RECT 44.455 28.055 44.770 28.385 ;
      RECT 44.770 28.055 45.705 30.765 ;
      RECT 45.705 28.055 46.310 29.745 ;
      RECT 51.815 28.055 53.970 28.385 ;
      RECT 65.010 28.055 65.945 28.385 ;
      RECT 21.770 28.385 22.690 30.095 ;
      RECT 36.190 28.385 37.410 32.135 ;
      RECT 38.950 28.385 39.250 32.465 ;
      RECT 44.470 28.385 44.770 38.345 ;
      RECT 51.830 28.385 52.130 32.135 ;
      RECT 53.670 28.385 53.970 32.815 ;
      RECT 65.010 28.385 65.930 29.745 ;
      RECT 68.390 28.385 69.610 29.415 ;
      RECT 9.510 28.735 11.665 29.065 ;
      RECT 13.175 28.735 15.030 29.065 ;
      RECT 57.650 28.735 58.585 29.065 ;
      RECT 91.375 28.735 91.705 29.065 ;
      RECT 9.510 29.065 11.650 39.120 ;
      RECT 13.190 29.065 15.030 32.135 ;
      RECT 57.650 29.065 58.570 33.825 ;
      RECT 73.910 29.065 75.810 32.135 ;
      RECT 19.615 29.415 19.945 29.745 ;
      RECT 40.775 29.415 42.930 29.745 ;
      RECT 46.310 29.415 46.625 29.745 ;
      RECT 67.455 29.415 72.370 29.745 ;
      RECT 19.630 29.745 19.930 32.135 ;
      RECT 41.710 29.745 42.930 30.095 ;
      RECT 63.790 29.745 64.090 39.120 ;
      RECT 65.630 29.745 65.930 39.120 ;
      RECT 67.470 29.745 67.770 39.120 ;
      RECT 69.310 29.745 72.370 30.095 ;
      RECT 21.770 30.095 22.705 30.425 ;
      RECT 41.710 30.095 42.945 30.425 ;
      RECT 69.310 30.095 72.385 30.425 ;
      RECT 41.710 30.425 42.010 38.255 ;
      RECT 69.310 30.425 71.450 31.455 ;
      RECT 69.295 31.455 71.450 31.785 ;
      RECT 70.230 31.785 71.450 34.175 ;
      RECT 13.175 32.135 17.170 32.465 ;
      RECT 19.615 32.135 19.945 33.145 ;
      RECT 21.470 32.135 22.705 32.465 ;
      RECT 26.055 32.135 26.370 35.535 ;
      RECT 26.370 32.135 27.290 33.495 ;
      RECT 31.590 32.135 38.950 32.465 ;
      RECT 42.010 32.135 42.945 32.465 ;
      RECT 49.070 32.135 53.670 33.495 ;
      RECT 73.910 32.135 78.510 32.465 ;
      RECT 82.490 32.135 82.505 32.465 ;
      RECT 13.190 32.465 17.170 33.145 ;
      RECT 21.470 32.465 21.770 39.120 ;
      RECT 21.770 32.465 22.690 34.175 ;
      RECT 31.590 32.465 32.810 33.835 ;
      RECT 34.350 32.465 39.250 33.145 ;
      RECT 42.010 32.465 42.930 34.175 ;
      RECT 73.910 32.465 76.970 33.495 ;
      RECT 21.455 32.815 21.470 33.145 ;
      RECT 25.135 32.815 26.055 33.145 ;
      RECT 53.670 32.815 54.905 33.145 ;
      RECT 73.895 32.815 73.910 33.145 ;
      RECT 89.535 32.815 89.865 33.145 ;
      RECT 13.190 33.145 14.410 36.215 ;
      RECT 15.950 33.145 17.170 36.215 ;
      RECT 19.630 33.145 19.930 39.120 ;
      RECT 25.150 33.145 26.055 35.535 ;
      RECT 34.350 33.145 36.190 34.505 ;
      RECT 36.190 33.145 36.490 37.575 ;
      RECT 38.030 33.145 39.250 37.575 ;
      RECT 53.670 33.145 54.890 33.825 ;
      RECT 26.370 33.495 27.305 33.825 ;
      RECT 30.050 33.495 30.065 33.825 ;
      RECT 40.775 33.495 41.710 33.825 ;
      RECT 46.295 33.495 46.625 33.825 ;
      RECT 48.135 33.495 53.670 33.825 ;
      RECT 73.910 33.495 76.985 33.825 ;
      RECT 85.855 33.495 86.185 33.825 ;
      RECT 40.790 33.825 41.710 36.895 ;
      RECT 46.310 33.825 46.610 37.575 ;
      RECT 48.150 33.825 52.750 37.225 ;
      RECT 52.750 33.825 54.890 39.120 ;
      RECT 56.430 33.825 56.730 36.215 ;
      RECT 58.270 33.825 58.570 39.120 ;
      RECT 73.910 33.825 75.810 36.215 ;
      RECT 85.870 33.825 86.170 36.895 ;
      RECT 31.590 33.835 34.350 34.505 ;
      RECT 21.770 34.175 22.705 34.505 ;
      RECT 27.895 34.175 30.050 34.505 ;
      RECT 42.010 34.175 42.945 34.505 ;
      RECT 70.230 34.175 72.385 34.505 ;
      RECT 27.910 34.505 29.750 37.225 ;
      RECT 29.750 34.505 30.050 39.120 ;
      RECT 31.590 34.505 34.350 37.225 ;
      RECT 34.350 34.505 34.650 38.255 ;
      RECT 70.230 34.505 72.370 36.215 ;
      RECT 25.150 35.535 27.910 37.225 ;
      RECT 13.175 36.215 18.105 36.545 ;
      RECT 56.430 36.215 58.270 38.255 ;
      RECT 58.570 36.215 58.585 36.545 ;
      RECT 69.295 36.215 75.825 36.545 ;
      RECT 80.335 36.215 82.490 36.545 ;
      RECT 14.110 36.545 15.950 38.495 ;
      RECT 15.950 36.545 16.250 39.120 ;
      RECT 17.790 36.545 18.090 39.120 ;
      RECT 69.310 36.545 75.145 37.225 ;
      RECT 80.350 36.545 82.490 37.575 ;
      RECT 7.655 36.895 9.510 37.225 ;
      RECT 40.775 36.895 41.710 37.225 ;
      RECT 85.855 36.895 86.185 37.225 ;
      RECT 7.670 37.225 7.970 39.120 ;
      RECT 25.150 37.225 27.910 38.495 ;
      RECT 27.910 37.225 28.210 39.120 ;
      RECT 31.590 37.225 31.890 39.120 ;
      RECT 48.150 37.225 51.210 37.575 ;
      RECT 69.310 37.225 73.290 39.120 ;
      RECT 74.830 37.225 75.130 39.120 ;
      RECT 36.175 37.575 36.505 37.905 ;
      RECT 38.030 37.575 40.185 37.905 ;
      RECT 46.295 37.575 51.210 37.905 ;
      RECT 80.350 37.575 82.505 37.905 ;
      RECT 36.190 37.905 36.490 39.120 ;
      RECT 38.030 37.905 38.330 39.120 ;
      RECT 39.870 37.905 40.170 39.120 ;
      RECT 47.230 37.905 50.910 38.585 ;
      RECT 50.910 37.905 51.210 39.120 ;
      RECT 80.350 37.905 81.570 39.120 ;
      RECT 34.335 38.255 34.665 38.585 ;
      RECT 41.695 38.255 42.010 39.120 ;
      RECT 42.010 38.255 42.025 39.265 ;
      RECT 56.415 38.255 58.270 38.495 ;
      RECT 43.535 38.345 44.770 38.675 ;
      RECT 14.110 38.495 14.410 39.615 ;
      RECT 25.150 38.495 26.370 39.120 ;
      RECT 56.415 38.495 56.745 38.585 ;
      RECT 34.350 38.585 34.650 39.120 ;
      RECT 47.230 38.585 49.370 39.120 ;
      RECT 56.430 38.585 56.730 39.120 ;
      RECT 43.550 38.675 44.770 38.935 ;
      RECT 5.815 38.935 6.130 39.120 ;
      RECT 6.130 38.935 6.145 39.265 ;
      RECT 43.550 38.935 45.690 39.120 ;
      RECT 45.690 38.935 45.705 39.265 ;
      RECT 76.655 38.940 76.970 39.120 ;
      RECT 76.970 38.940 76.985 39.270 ;
      RECT 5.815 39.120 5.830 39.265 ;
      RECT 9.810 39.120 11.350 39.945 ;
      RECT 25.150 39.120 26.070 39.615 ;
      RECT 41.695 39.120 41.710 39.265 ;
      RECT 43.850 39.120 45.390 39.265 ;
      RECT 47.530 39.120 49.070 39.945 ;
      RECT 53.050 39.120 54.590 39.945 ;
      RECT 69.610 39.120 71.150 39.945 ;
      RECT 71.450 39.120 72.990 39.945 ;
      RECT 76.655 39.120 76.670 39.270 ;
      RECT 80.650 39.120 81.570 39.615 ;
      RECT 14.095 39.615 14.425 39.945 ;
      RECT 25.135 39.615 26.070 39.945 ;
      RECT 80.650 39.615 81.585 39.945 ;
  END
END pilar_regs4x8

END LIBRARY
