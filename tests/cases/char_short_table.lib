/* A delay table of four rows */
library ("small") {
  cell ("small_1") {
    pin ("A_T") {
      direction : input;
    }
    pin ("Y_T") {
      direction : output;
      function : "(A_T)";
      timing () {
        related_pin : "A_T";
        cell_rise ("delay_5x5") {
          index_1("0.01, 0.04, 0.12, 0.35, 1.0");
          index_2("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values( \
            "0.100000, 0.110000, 0.120000, 0.130000, 0.140000", \
            "0.200000, 0.210000, 0.220000, 0.230000, 0.240000", \
            "0.300000, 0.310000, 0.320000, 0.330000, 0.340000", \
            "0.400000, 0.410000, 0.420000, 0.430000, 0.440000");
        }
        rise_transition ("delay_5x5") {
          index_1("0.01, 0.04, 0.12, 0.35, 1.0");
          index_2("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values( \
            "0.050000, 0.060000, 0.070000, 0.080000, 0.090000", \
            "0.150000, 0.160000, 0.170000, 0.180000, 0.190000", \
            "0.250000, 0.260000, 0.270000, 0.280000, 0.290000", \
            "0.350000, 0.360000, 0.370000, 0.380000, 0.390000");
        }
        cell_fall ("delay_5x5") {
          index_1("0.01, 0.04, 0.12, 0.35, 1.0");
          index_2("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values( \
            "0.200000, 0.210000, 0.220000, 0.230000, 0.240000", \
            "0.300000, 0.310000, 0.320000, 0.330000, 0.340000", \
            "0.400000, 0.410000, 0.420000, 0.430000, 0.440000", \
            "0.500000, 0.510000, 0.520000, 0.530000, 0.540000");
        }
        fall_transition ("delay_5x5") {
          index_1("0.01, 0.04, 0.12, 0.35, 1.0");
          index_2("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values( \
            "0.060000, 0.070000, 0.080000, 0.090000, 0.100000", \
            "0.160000, 0.170000, 0.180000, 0.190000, 0.200000", \
            "0.260000, 0.270000, 0.280000, 0.290000, 0.300000", \
            "0.360000, 0.370000, 0.380000, 0.390000, 0.400000");
        }
      }
    }
  }
}
