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
      RECT 10.415 0.175 10.730 0.505 ;
      RECT 10.730 0.175 11.445 0.505 ;
      RECT 41.695 0.175 42.025 0.505 ;
      RECT 46.610 0.175 46.625 7.305 ;
      RECT 46.625 0.175 48.150 6.625 ;
      RECT 52.735 0.175 53.985 0.505 ;
      RECT 55.715 0.335 56.045 0.665 ;
      RECT 10.430 0.505 10.730 10.375 ;
      RECT 10.730 0.505 11.430 3.915 ;
      RECT 41.710 0.505 42.010 11.735 ;
      RECT 52.750 0.505 53.970 6.295 ;
      RECT 55.730 0.665 56.045 3.915 ;
      RECT 6.735 0.855 7.065 1.185 ;
      RECT 20.535 0.855 20.865 1.185 ;
      RECT 26.975 0.855 27.305 1.185 ;
      RECT 39.855 0.855 40.185 1.185 ;
      RECT 49.975 0.855 49.990 1.000 ;
      RECT 50.290 0.855 50.305 1.185 ;
      RECT 60.095 0.855 60.425 1.185 ;
      RECT 66.535 0.855 66.865 1.185 ;
      RECT 79.415 0.855 79.745 1.185 ;
      RECT 8.590 1.000 8.890 18.535 ;
      RECT 18.710 1.000 19.010 6.295 ;
      RECT 28.830 1.000 29.130 6.295 ;
      RECT 35.270 1.000 35.570 12.745 ;
      RECT 38.030 1.000 38.330 6.295 ;
      RECT 46.310 1.000 46.610 13.095 ;
      RECT 48.150 1.000 48.450 6.295 ;
      RECT 49.975 1.000 50.290 1.185 ;
      RECT 58.270 1.000 58.570 6.295 ;
      RECT 68.390 1.000 68.690 6.295 ;
      RECT 77.590 1.000 77.890 6.295 ;
      RECT 84.950 1.000 85.250 26.695 ;
      RECT 56.045 1.030 56.430 4.245 ;
      RECT 56.430 1.030 56.745 1.360 ;
      RECT 6.750 1.185 7.050 6.975 ;
      RECT 20.550 1.185 20.850 18.535 ;
      RECT 26.990 1.185 27.290 6.975 ;
      RECT 39.870 1.185 40.170 6.975 ;
      RECT 60.110 1.185 60.410 6.295 ;
      RECT 66.550 1.185 66.850 6.975 ;
      RECT 79.430 1.185 79.730 6.295 ;
      RECT 56.430 1.360 56.730 6.295 ;
      RECT 10.730 3.915 11.445 4.245 ;
      RECT 55.715 3.915 56.045 4.245 ;
      RECT 16.155 4.255 16.485 4.585 ;
      RECT 30.895 4.255 31.225 4.585 ;
      RECT 35.570 4.255 36.265 4.585 ;
      RECT 50.675 4.255 51.005 4.585 ;
      RECT 70.455 4.255 70.785 4.585 ;
      RECT 75.495 4.255 75.825 4.585 ;
      RECT 90.235 4.255 90.565 4.585 ;
      RECT 16.170 4.585 16.470 6.295 ;
      RECT 30.910 4.585 31.210 6.295 ;
      RECT 35.570 4.585 36.250 6.295 ;
      RECT 50.690 4.585 50.990 6.295 ;
      RECT 70.470 4.585 70.770 6.295 ;
      RECT 75.510 4.585 75.810 6.295 ;
      RECT 90.250 4.585 90.550 6.295 ;
      RECT 15.015 6.295 16.485 6.625 ;
      RECT 18.710 6.295 20.550 12.415 ;
      RECT 28.815 6.295 29.145 6.625 ;
      RECT 30.895 6.295 31.225 6.625 ;
      RECT 32.495 6.295 33.745 6.625 ;
      RECT 35.570 6.295 36.265 6.625 ;
      RECT 38.015 6.295 38.345 6.625 ;
      RECT 46.295 6.295 46.310 7.305 ;
      RECT 48.150 6.295 48.465 6.625 ;
      RECT 50.675 6.295 53.970 6.625 ;
      RECT 55.715 6.295 58.585 6.625 ;
      RECT 60.095 6.295 60.425 6.625 ;
      RECT 68.375 6.295 68.705 6.625 ;
      RECT 70.455 6.295 70.785 6.625 ;
      RECT 72.055 6.295 73.305 6.625 ;
      RECT 75.495 6.295 75.825 6.625 ;
      RECT 77.575 6.295 77.905 6.625 ;
      RECT 79.415 6.295 79.745 6.625 ;
      RECT 90.235 6.295 90.565 6.625 ;
      RECT 15.030 6.625 15.330 22.615 ;
      RECT 32.510 6.625 33.730 18.535 ;
      RECT 51.830 6.625 53.970 10.375 ;
      RECT 55.730 6.625 57.650 10.035 ;
      RECT 60.110 6.625 60.410 13.095 ;
      RECT 72.070 6.625 73.290 18.535 ;
      RECT 79.430 6.625 79.730 13.095 ;
      RECT 6.735 6.975 7.065 7.305 ;
      RECT 20.850 6.975 20.865 7.305 ;
      RECT 26.975 6.975 27.305 7.305 ;
      RECT 39.855 6.975 40.185 7.305 ;
      RECT 66.535 6.975 66.865 7.305 ;
      RECT 6.750 7.305 7.050 13.095 ;
      RECT 26.990 7.305 27.290 13.095 ;
      RECT 39.870 7.305 40.170 13.095 ;
      RECT 66.550 7.305 66.850 13.095 ;
      RECT 43.535 9.015 43.865 9.345 ;
      RECT 62.855 9.015 63.185 9.345 ;
      RECT 43.550 9.345 43.850 26.015 ;
      RECT 62.870 9.345 63.170 25.335 ;
      RECT 55.715 10.035 57.650 10.365 ;
      RECT 56.430 10.365 57.650 21.935 ;
      RECT 10.430 10.375 11.445 10.705 ;
      RECT 15.330 10.375 16.485 10.705 ;
      RECT 30.895 10.375 31.225 10.705 ;
      RECT 35.570 10.375 36.265 10.705 ;
      RECT 50.675 10.375 53.970 10.705 ;
      RECT 70.455 10.375 70.785 10.705 ;
      RECT 75.495 10.375 75.825 10.705 ;
      RECT 90.235 10.375 90.565 10.705 ;
      RECT 10.430 10.705 11.430 12.415 ;
      RECT 15.330 10.705 16.470 12.415 ;
      RECT 30.910 10.705 31.210 12.415 ;
      RECT 35.570 10.705 36.250 12.745 ;
      RECT 50.690 10.705 53.970 12.415 ;
      RECT 70.470 10.705 70.770 12.415 ;
      RECT 75.510 10.705 75.810 12.415 ;
      RECT 90.250 10.705 90.550 12.415 ;
      RECT 41.710 11.735 42.630 24.655 ;
      RECT 42.630 11.735 43.550 26.015 ;
      RECT 10.430 12.415 12.585 12.745 ;
      RECT 15.330 12.415 16.485 12.745 ;
      RECT 17.775 12.415 20.550 12.745 ;
      RECT 30.895 12.415 31.225 12.745 ;
      RECT 36.250 12.415 37.425 12.745 ;
      RECT 48.135 12.415 48.465 12.745 ;
      RECT 50.675 12.415 53.970 12.745 ;
      RECT 55.035 12.415 55.365 12.745 ;
      RECT 64.695 12.415 65.025 12.745 ;
      RECT 68.375 12.415 68.705 12.745 ;
      RECT 70.455 12.415 70.785 12.745 ;
      RECT 75.495 12.415 75.825 12.745 ;
      RECT 77.575 12.415 77.905 12.745 ;
      RECT 90.235 12.415 91.705 12.745 ;
      RECT 10.430 12.745 10.730 16.495 ;
      RECT 12.270 12.745 12.570 18.535 ;
      RECT 17.790 12.745 20.550 18.865 ;
      RECT 35.270 12.745 35.570 16.495 ;
      RECT 37.110 12.745 37.410 18.535 ;
      RECT 48.150 12.745 48.450 28.735 ;
      RECT 51.830 12.745 53.970 16.495 ;
      RECT 55.050 12.745 55.350 16.495 ;
      RECT 64.710 12.745 65.010 28.055 ;
      RECT 68.390 12.745 68.690 18.535 ;
      RECT 77.590 12.745 77.890 18.535 ;
      RECT 91.390 12.745 91.690 16.495 ;
      RECT 6.735 13.095 7.065 13.425 ;
      RECT 20.850 13.095 20.865 13.425 ;
      RECT 26.975 13.095 27.305 13.425 ;
      RECT 29.735 13.095 30.065 13.425 ;
      RECT 39.855 13.095 40.185 13.425 ;
      RECT 46.295 13.095 46.625 13.425 ;
      RECT 60.095 13.095 60.425 13.425 ;
      RECT 66.535 13.095 66.865 13.425 ;
      RECT 79.415 13.095 79.745 13.425 ;
      RECT 6.750 13.425 7.050 19.215 ;
      RECT 26.990 13.425 27.290 18.535 ;
      RECT 29.750 13.425 30.050 18.535 ;
      RECT 39.870 13.425 40.170 19.215 ;
      RECT 46.310 13.425 46.610 19.215 ;
      RECT 60.110 13.425 60.410 18.535 ;
      RECT 66.550 13.425 66.850 19.215 ;
      RECT 79.430 13.425 79.730 19.215 ;
      RECT 43.850 15.135 44.555 15.465 ;
      RECT 43.850 15.465 44.540 24.655 ;
      RECT 10.430 16.495 12.270 18.535 ;
      RECT 15.330 16.495 16.485 16.825 ;
      RECT 30.050 16.495 31.225 16.825 ;
      RECT 35.270 16.495 37.110 18.535 ;
      RECT 50.675 16.495 53.970 16.825 ;
      RECT 55.050 16.495 56.430 18.535 ;
      RECT 70.455 16.495 70.785 16.825 ;
      RECT 75.495 16.495 75.825 16.825 ;
      RECT 90.235 16.495 91.690 16.825 ;
      RECT 15.330 16.825 16.470 18.535 ;
      RECT 30.050 16.825 31.210 18.535 ;
      RECT 50.690 16.825 53.970 18.535 ;
      RECT 70.470 16.825 70.770 18.535 ;
      RECT 75.510 16.825 75.810 18.535 ;
      RECT 90.250 16.825 91.390 18.535 ;
      RECT 91.390 16.825 91.690 22.615 ;
      RECT 24.215 17.855 24.545 18.185 ;
      RECT 24.215 18.185 24.530 25.665 ;
      RECT 8.575 18.535 13.505 18.865 ;
      RECT 15.330 18.535 16.485 18.865 ;
      RECT 20.550 18.535 21.785 18.865 ;
      RECT 23.295 18.535 24.215 18.865 ;
      RECT 26.975 18.535 31.225 18.865 ;
      RECT 32.510 18.535 37.410 18.865 ;
      RECT 50.675 18.535 53.970 18.865 ;
      RECT 55.035 18.535 56.430 18.865 ;
      RECT 59.175 18.535 60.410 18.865 ;
      RECT 68.390 18.535 74.225 18.865 ;
      RECT 75.495 18.535 77.905 18.865 ;
      RECT 81.255 18.535 81.585 18.865 ;
      RECT 90.235 18.535 91.390 18.865 ;
      RECT 9.510 18.865 10.730 22.615 ;
      RECT 12.270 18.865 13.490 28.735 ;
      RECT 17.790 18.865 19.630 25.665 ;
      RECT 19.630 18.865 19.930 29.415 ;
      RECT 21.470 18.865 21.770 24.655 ;
      RECT 23.310 18.865 24.215 25.335 ;
      RECT 27.910 18.865 30.050 22.615 ;
      RECT 32.510 18.865 35.570 22.615 ;
      RECT 37.110 18.865 37.410 28.735 ;
      RECT 51.830 18.865 53.050 26.695 ;
      RECT 53.050 18.865 53.970 25.335 ;
      RECT 59.190 18.865 60.410 19.215 ;
      RECT 68.390 18.865 69.610 22.615 ;
      RECT 71.150 18.865 72.370 24.655 ;
      RECT 73.910 18.865 74.210 25.335 ;
      RECT 76.670 18.865 77.890 25.665 ;
      RECT 81.270 18.865 81.570 32.135 ;
      RECT 6.735 19.215 7.065 19.545 ;
      RECT 39.855 19.215 40.185 19.545 ;
      RECT 46.295 19.215 46.625 19.545 ;
      RECT 59.190 19.215 60.425 19.545 ;
      RECT 66.535 19.215 66.865 19.545 ;
      RECT 79.415 19.215 79.745 19.545 ;
      RECT 49.975 19.390 50.305 19.720 ;
      RECT 6.750 19.545 7.050 26.015 ;
      RECT 39.870 19.545 40.170 25.335 ;
      RECT 59.190 19.545 59.490 26.015 ;
      RECT 66.550 19.545 66.850 25.335 ;
      RECT 79.430 19.545 79.730 27.375 ;
      RECT 49.990 19.720 50.290 22.615 ;
      RECT 55.495 21.935 57.650 22.265 ;
      RECT 55.510 22.265 57.650 26.015 ;
      RECT 9.510 22.615 12.270 25.665 ;
      RECT 15.030 22.615 16.485 22.945 ;
      RECT 27.910 22.615 31.225 22.945 ;
      RECT 32.510 22.615 37.110 27.705 ;
      RECT 49.990 22.615 51.830 28.735 ;
      RECT 68.390 22.615 71.150 25.335 ;
      RECT 75.495 22.615 76.670 22.945 ;
      RECT 90.235 22.615 91.690 22.945 ;
      RECT 15.030 22.945 16.470 24.655 ;
      RECT 27.910 22.945 31.210 26.695 ;
      RECT 75.510 22.945 76.670 25.335 ;
      RECT 90.250 22.945 91.390 25.335 ;
      RECT 91.390 22.945 91.690 28.735 ;
      RECT 15.030 24.655 16.485 24.985 ;
      RECT 21.455 24.655 21.785 24.985 ;
      RECT 41.695 24.655 42.630 24.985 ;
      RECT 43.850 24.655 44.555 24.985 ;
      RECT 71.150 24.655 72.385 25.335 ;
      RECT 15.030 24.985 15.345 25.665 ;
      RECT 21.470 24.985 21.770 39.120 ;
      RECT 15.015 25.335 15.030 25.665 ;
      RECT 23.295 25.335 24.215 25.665 ;
      RECT 39.855 25.335 40.185 25.665 ;
      RECT 53.050 25.335 53.985 25.665 ;
      RECT 62.855 25.335 63.185 25.665 ;
      RECT 66.535 25.335 66.865 25.665 ;
      RECT 68.390 25.335 76.670 25.665 ;
      RECT 89.535 25.335 91.390 25.665 ;
      RECT 9.510 25.665 10.730 28.735 ;
      RECT 15.030 25.665 15.330 36.895 ;
      RECT 17.790 25.665 18.090 36.895 ;
      RECT 24.230 25.665 24.530 33.835 ;
      RECT 68.390 25.665 68.690 36.215 ;
      RECT 68.690 25.665 69.610 30.775 ;
      RECT 71.150 25.665 75.510 30.425 ;
      RECT 75.510 25.665 77.890 32.135 ;
      RECT 89.550 25.665 89.850 32.815 ;
      RECT 6.735 26.015 7.065 26.345 ;
      RECT 42.615 26.015 43.550 26.345 ;
      RECT 43.550 26.015 43.865 26.345 ;
      RECT 45.375 26.015 45.705 26.345 ;
      RECT 55.510 26.015 59.490 26.345 ;
      RECT 63.775 26.015 64.710 26.345 ;
      RECT 45.390 26.345 45.690 27.375 ;
      RECT 55.510 26.345 56.730 32.815 ;
      RECT 58.270 26.345 59.490 32.135 ;
      RECT 63.790 26.345 64.710 29.745 ;
      RECT 27.895 26.695 31.210 27.025 ;
      RECT 51.830 26.695 53.065 27.025 ;
      RECT 84.935 26.695 85.265 27.025 ;
      RECT 28.830 27.025 30.910 30.425 ;
      RECT 30.910 27.025 31.210 31.455 ;
      RECT 51.830 27.025 52.130 28.055 ;
      RECT 39.855 27.375 41.105 27.705 ;
      RECT 45.375 27.375 45.705 27.705 ;
      RECT 62.855 27.375 63.790 27.705 ;
      RECT 79.415 27.375 79.745 27.705 ;
      RECT 32.510 27.705 33.730 28.055 ;
      RECT 33.730 27.705 34.650 32.815 ;
      RECT 34.650 27.705 35.585 28.385 ;
      RECT 39.870 27.705 41.090 29.415 ;
      RECT 62.870 27.705 63.790 29.745 ;
      RECT 32.495 28.055 33.730 28.385 ;
      RECT 51.830 28.055 53.065 28.385 ;
      RECT 61.015 28.055 61.345 28.385 ;
      RECT 64.710 28.055 65.630 29.745 ;
      RECT 65.630 28.055 65.945 28.385 ;
      RECT 33.415 28.385 33.730 29.065 ;
      RECT 34.650 28.385 35.570 30.095 ;
      RECT 51.830 28.385 53.050 29.065 ;
      RECT 61.030 28.385 61.330 36.895 ;
      RECT 65.630 28.385 65.930 39.120 ;
      RECT 9.510 28.735 13.490 36.215 ;
      RECT 15.330 28.735 16.265 29.065 ;
      RECT 26.975 28.735 27.305 29.065 ;
      RECT 37.110 28.735 38.345 29.065 ;
      RECT 48.150 28.735 51.830 29.065 ;
      RECT 56.730 28.735 56.745 29.065 ;
      RECT 91.375 28.735 91.705 29.065 ;
      RECT 15.330 29.065 16.250 32.135 ;
      RECT 26.990 29.065 27.290 32.135 ;
      RECT 33.430 29.065 33.730 34.515 ;
      RECT 37.110 29.065 38.330 36.215 ;
      RECT 48.150 29.065 49.370 32.815 ;
      RECT 50.690 29.065 53.050 32.815 ;
      RECT 19.615 29.415 19.945 29.745 ;
      RECT 39.870 29.415 41.105 29.745 ;
      RECT 47.215 29.415 48.150 29.745 ;
      RECT 67.455 29.415 67.770 29.745 ;
      RECT 67.770 29.415 68.390 36.545 ;
      RECT 85.855 29.415 86.185 29.745 ;
      RECT 39.870 29.745 40.170 39.120 ;
      RECT 47.230 29.745 48.150 32.815 ;
      RECT 62.870 29.745 64.090 29.755 ;
      RECT 67.470 29.745 67.770 39.120 ;
      RECT 85.870 29.745 86.170 36.895 ;
      RECT 62.855 29.755 64.090 30.085 ;
      RECT 63.790 30.085 64.090 37.905 ;
      RECT 21.770 30.095 22.705 30.425 ;
      RECT 34.650 30.095 35.585 30.425 ;
      RECT 21.770 30.425 22.690 36.215 ;
      RECT 28.830 30.425 29.130 31.455 ;
      RECT 71.150 30.425 74.210 32.135 ;
      RECT 24.530 30.435 25.150 34.165 ;
      RECT 25.150 30.435 25.465 30.765 ;
      RECT 71.135 30.435 71.150 30.765 ;
      RECT 25.150 30.765 25.450 36.895 ;
      RECT 68.690 30.775 69.625 31.105 ;
      RECT 28.815 31.455 30.050 31.785 ;
      RECT 30.050 31.455 31.210 32.135 ;
      RECT 29.750 31.785 30.050 39.120 ;
      RECT 15.330 32.135 16.265 32.465 ;
      RECT 26.975 32.135 27.305 32.465 ;
      RECT 30.050 32.135 31.225 32.465 ;
      RECT 58.270 32.135 61.030 36.895 ;
      RECT 71.150 32.135 77.890 32.815 ;
      RECT 81.255 32.135 81.585 32.465 ;
      RECT 26.990 32.465 27.290 36.895 ;
      RECT 13.490 32.815 13.505 33.145 ;
      RECT 33.730 32.815 34.665 33.145 ;
      RECT 47.230 32.815 51.830 33.145 ;
      RECT 51.830 32.815 53.050 34.175 ;
      RECT 54.575 32.815 56.745 33.145 ;
      RECT 71.150 32.815 78.825 33.145 ;
      RECT 89.535 32.815 89.865 33.145 ;
      RECT 47.230 33.145 50.290 33.495 ;
      RECT 54.590 33.145 56.730 36.215 ;
      RECT 71.150 33.145 73.290 36.215 ;
      RECT 74.830 33.145 75.810 34.175 ;
      RECT 77.590 33.145 78.810 36.895 ;
      RECT 9.495 33.495 9.510 33.825 ;
      RECT 20.535 33.495 21.470 33.825 ;
      RECT 40.170 33.495 41.105 33.825 ;
      RECT 46.295 33.495 50.290 33.825 ;
      RECT 20.550 33.825 21.470 36.215 ;
      RECT 40.170 33.825 41.090 38.255 ;
      RECT 46.310 33.825 50.290 36.215 ;
      RECT 24.215 33.835 24.530 34.165 ;
      RECT 42.615 34.175 42.945 34.505 ;
      RECT 51.830 34.175 54.590 36.215 ;
      RECT 74.815 34.175 75.810 34.505 ;
      RECT 42.630 34.505 42.930 38.255 ;
      RECT 75.510 34.505 75.810 36.895 ;
      RECT 32.495 34.515 33.730 34.845 ;
      RECT 32.510 34.845 33.730 36.215 ;
      RECT 27.290 35.535 27.910 37.225 ;
      RECT 27.910 35.535 28.210 39.120 ;
      RECT 28.210 35.535 28.225 37.905 ;
      RECT 9.510 36.215 13.505 36.545 ;
      RECT 19.615 36.215 21.470 36.545 ;
      RECT 21.770 36.215 22.705 36.545 ;
      RECT 28.225 36.215 28.455 36.545 ;
      RECT 32.495 36.215 34.350 36.545 ;
      RECT 34.350 36.215 34.665 36.545 ;
      RECT 36.175 36.215 38.330 36.545 ;
      RECT 39.855 36.215 39.870 36.545 ;
      RECT 46.295 36.215 54.590 36.545 ;
      RECT 54.590 36.215 56.430 37.225 ;
      RECT 56.430 36.215 56.730 39.120 ;
      RECT 68.390 36.215 68.705 36.545 ;
      RECT 70.445 36.215 75.510 36.545 ;
      RECT 80.335 36.215 80.665 36.545 ;
      RECT 9.510 36.545 9.810 39.120 ;
      RECT 11.350 36.545 11.650 39.120 ;
      RECT 11.650 36.545 12.570 39.615 ;
      RECT 19.630 36.545 19.930 39.120 ;
      RECT 28.225 36.545 28.440 37.575 ;
      RECT 33.415 36.545 34.350 37.225 ;
      RECT 34.350 36.545 34.650 39.120 ;
      RECT 36.190 36.545 36.490 39.120 ;
      RECT 38.030 36.545 38.330 39.120 ;
      RECT 47.215 36.545 49.370 37.225 ;
      RECT 50.910 36.545 52.750 37.905 ;
      RECT 52.750 36.545 53.050 39.120 ;
      RECT 70.460 36.545 75.510 36.895 ;
      RECT 80.350 36.545 80.650 39.120 ;
      RECT 7.655 36.895 7.985 37.225 ;
      RECT 15.015 36.895 16.265 37.225 ;
      RECT 17.775 36.895 18.105 37.225 ;
      RECT 25.150 36.895 27.290 37.225 ;
      RECT 31.575 36.895 31.905 37.225 ;
      RECT 58.270 36.895 63.790 37.905 ;
      RECT 70.460 36.895 78.510 37.225 ;
      RECT 78.510 36.895 78.810 39.120 ;
      RECT 85.855 36.895 86.185 37.225 ;
      RECT 7.670 37.225 7.970 39.120 ;
      RECT 15.950 37.225 16.250 39.120 ;
      RECT 17.790 37.225 18.090 39.120 ;
      RECT 25.150 37.225 26.070 37.575 ;
      RECT 26.070 37.225 26.370 39.120 ;
      RECT 31.590 37.225 31.890 39.120 ;
      RECT 33.430 37.225 34.350 39.615 ;
      RECT 48.150 37.225 49.370 38.935 ;
      RECT 54.590 37.225 54.890 39.120 ;
      RECT 70.460 37.225 75.130 37.575 ;
      RECT 76.670 37.225 76.970 39.120 ;
      RECT 5.815 37.575 6.145 37.905 ;
      RECT 25.135 37.575 26.070 37.905 ;
      RECT 28.225 37.575 28.455 37.905 ;
      RECT 49.370 37.575 49.385 37.905 ;
      RECT 69.295 37.575 75.130 37.905 ;
      RECT 5.830 37.905 6.130 39.120 ;
      RECT 50.910 37.905 51.210 39.120 ;
      RECT 58.270 37.905 58.570 39.120 ;
      RECT 60.110 37.905 64.090 39.120 ;
      RECT 69.310 37.905 69.610 39.120 ;
      RECT 71.150 37.905 71.450 39.120 ;
      RECT 72.990 37.905 75.130 39.120 ;
      RECT 40.170 38.255 41.105 38.585 ;
      RECT 42.630 38.255 43.865 38.585 ;
      RECT 42.630 38.585 43.850 38.935 ;
      RECT 41.695 38.935 43.850 39.120 ;
      RECT 45.375 38.935 45.690 39.120 ;
      RECT 45.690 38.935 45.705 39.265 ;
      RECT 47.215 38.935 49.370 39.120 ;
      RECT 41.695 39.120 41.710 39.265 ;
      RECT 42.010 39.120 43.550 39.945 ;
      RECT 45.375 39.120 45.390 39.265 ;
      RECT 47.215 39.120 47.230 39.265 ;
      RECT 47.530 39.120 49.070 39.265 ;
      RECT 60.410 39.120 61.950 39.265 ;
      RECT 62.250 39.120 63.790 39.945 ;
      RECT 73.290 39.120 74.830 39.945 ;
      RECT 11.650 39.615 12.585 39.945 ;
      RECT 33.415 39.615 34.350 39.945 ;
  END
END pilar_regs4x8

END LIBRARY
