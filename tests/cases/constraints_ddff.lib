/* ovr_ddff_1 with 3 by 3 setup and hold tables whose entries are base + 0.1 i + 0.01 j (i: CKD slew, j: data slew),
   and least CKD high widths of 0.5, 0.6 and 1.2 ns by the slew of CKD. */
library ("constraints") {
  cell ("ovr_ddff_1") {
    pin ("D_T") {
      direction : input;
      timing () {
        related_pin : "CKD";
        timing_type : setup_rising;
        rise_constraint ("constraint_3x3") {
          index_1("0.010000, 0.120000, 1.000000");
          index_2("0.010000, 0.120000, 1.000000");
          values("0.200000, 0.210000, 0.220000", \
"0.300000, 0.310000, 0.320000", \
"0.400000, 0.410000, 0.420000");
        }
        fall_constraint ("constraint_3x3") {
          index_1("0.010000, 0.120000, 1.000000");
          index_2("0.010000, 0.120000, 1.000000");
          values("0.250000, 0.260000, 0.270000", \
"0.350000, 0.360000, 0.370000", \
"0.450000, 0.460000, 0.470000");
        }
      }
      timing () {
        related_pin : "CKD";
        timing_type : hold_rising;
        rise_constraint ("constraint_3x3") {
          index_1("0.010000, 0.120000, 1.000000");
          index_2("0.010000, 0.120000, 1.000000");
          values("-0.300000, -0.290000, -0.280000", \
"-0.200000, -0.190000, -0.180000", \
"-0.100000, -0.090000, -0.080000");
        }
        fall_constraint ("constraint_3x3") {
          index_1("0.010000, 0.120000, 1.000000");
          index_2("0.010000, 0.120000, 1.000000");
          values("-0.350000, -0.340000, -0.330000", \
"-0.250000, -0.240000, -0.230000", \
"-0.150000, -0.140000, -0.130000");
        }
      }
    }
    pin ("D_F") {
      direction : input;
      timing () {
        related_pin : "CKD";
        timing_type : setup_rising;
        rise_constraint ("constraint_3x3") {
          index_1("0.010000, 0.120000, 1.000000");
          index_2("0.010000, 0.120000, 1.000000");
          values("0.250000, 0.260000, 0.270000", \
"0.350000, 0.360000, 0.370000", \
"0.450000, 0.460000, 0.470000");
        }
        fall_constraint ("constraint_3x3") {
          index_1("0.010000, 0.120000, 1.000000");
          index_2("0.010000, 0.120000, 1.000000");
          values("0.300000, 0.310000, 0.320000", \
"0.400000, 0.410000, 0.420000", \
"0.500000, 0.510000, 0.520000");
        }
      }
      timing () {
        related_pin : "CKD";
        timing_type : hold_rising;
        rise_constraint ("constraint_3x3") {
          index_1("0.010000, 0.120000, 1.000000");
          index_2("0.010000, 0.120000, 1.000000");
          values("-0.350000, -0.340000, -0.330000", \
"-0.250000, -0.240000, -0.230000", \
"-0.150000, -0.140000, -0.130000");
        }
        fall_constraint ("constraint_3x3") {
          index_1("0.010000, 0.120000, 1.000000");
          index_2("0.010000, 0.120000, 1.000000");
          values("-0.400000, -0.390000, -0.380000", \
"-0.300000, -0.290000, -0.280000", \
"-0.200000, -0.190000, -0.180000");
        }
      }
    }
    pin ("CKD") {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CKD";
        timing_type : min_pulse_width;
        rise_constraint ("width_3") {
          index_1("0.010000, 0.120000, 1.000000");
          values("0.500000, 0.600000, 1.200000");
        }
        fall_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("0.340000");
        }
      }
    }
  }
}
