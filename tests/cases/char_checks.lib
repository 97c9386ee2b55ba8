/* A flip-flop's constraint groups, with rise and fall unequal both ways round, and a clear and a preset arc.
   The middle entries are 0.32 ns (cell_fall of the clear) and 0.42 ns (cell_rise of the preset). */
library ("checks") {
  cell ("ff_1") {
    pin ("D_T") {
      direction : input;
      timing () {
        related_pin : "CKD";
        timing_type : setup_rising;
        rise_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("0.060000");
        }
        fall_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("0.200000");
        }
      }
      timing () {
        related_pin : "CKD";
        timing_type : hold_rising;
        rise_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("-0.060000");
        }
        fall_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("-0.190000");
        }
      }
    }
    pin ("D_F") {
      direction : input;
      timing () {
        related_pin : "CKD";
        timing_type : setup_rising;
        rise_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("0.210000");
        }
        fall_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("0.050000");
        }
      }
      timing () {
        related_pin : "CKD";
        timing_type : hold_rising;
        rise_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("-0.200000");
        }
        fall_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("-0.040000");
        }
      }
    }
    pin ("CKD") {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CKD";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("0.130000");
        }
        fall_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("0.180000");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      timing () {
        related_pin : "CKD";
        timing_type : recovery_rising;
        rise_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("0.150000");
        }
      }
      timing () {
        related_pin : "CKD";
        timing_type : removal_rising;
        rise_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("-0.050000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint ("constraint_1x1") {
          index_1("0.120000");
          index_2("0.120000");
          values("0.180000");
        }
      }
    }
    pin ("Q_T") {
      direction : output;
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("delay_5x5") {
          index_1("0.01, 0.04, 0.12, 0.35, 1.0");
          index_2("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values( \
            "0.100000, 0.110000, 0.120000, 0.130000, 0.140000", \
            "0.200000, 0.210000, 0.220000, 0.230000, 0.240000", \
            "0.300000, 0.310000, 0.320000, 0.330000, 0.340000", \
            "0.400000, 0.410000, 0.420000, 0.430000, 0.440000", \
            "0.500000, 0.510000, 0.520000, 0.530000, 0.540000");
        }
        fall_transition ("delay_5x5") {
          index_1("0.01, 0.04, 0.12, 0.35, 1.0");
          index_2("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values( \
            "0.050000, 0.060000, 0.070000, 0.080000, 0.090000", \
            "0.150000, 0.160000, 0.170000, 0.180000, 0.190000", \
            "0.250000, 0.260000, 0.270000, 0.280000, 0.290000", \
            "0.350000, 0.360000, 0.370000, 0.380000, 0.390000", \
            "0.450000, 0.460000, 0.470000, 0.480000, 0.490000");
        }
      }
    }
    pin ("Q_F") {
      direction : output;
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise ("delay_5x5") {
          index_1("0.01, 0.04, 0.12, 0.35, 1.0");
          index_2("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values( \
            "0.200000, 0.210000, 0.220000, 0.230000, 0.240000", \
            "0.300000, 0.310000, 0.320000, 0.330000, 0.340000", \
            "0.400000, 0.410000, 0.420000, 0.430000, 0.440000", \
            "0.500000, 0.510000, 0.520000, 0.530000, 0.540000", \
            "0.600000, 0.610000, 0.620000, 0.630000, 0.640000");
        }
        rise_transition ("delay_5x5") {
          index_1("0.01, 0.04, 0.12, 0.35, 1.0");
          index_2("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values( \
            "0.060000, 0.070000, 0.080000, 0.090000, 0.100000", \
            "0.160000, 0.170000, 0.180000, 0.190000, 0.200000", \
            "0.260000, 0.270000, 0.280000, 0.290000, 0.300000", \
            "0.360000, 0.370000, 0.380000, 0.390000, 0.400000", \
            "0.460000, 0.470000, 0.480000, 0.490000, 0.500000");
        }
      }
    }
  }
}
