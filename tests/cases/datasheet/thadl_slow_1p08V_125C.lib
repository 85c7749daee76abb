/* Datasheet test case: thadl cells at slow_1p08V_125C, tables of round values on a grid of 2 x 3 */
library (thadl_slow_1p08V_125C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (thadl_tgdly4_1) {
    area : 1;
    cell_footprint : "thadl_tg4";
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.3, 0.5, 1.7", \
            "0.4, 0.55, 1.8" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.08, 0.2, 1.9", \
            "0.09, 0.22, 1.9" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.3, 0.5, 1.5", \
            "0.38, 0.53, 1.6" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.09, 0.2, 1.5", \
            "0.1, 0.21, 1.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.01, 0.011, 0.012" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.009, 0.01, 0.011" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0013;
    }
  }
  cell (thadl_hold_1) {
    area : 1;
    cell_footprint : "thadl_hold";
    cell_leakage_power : 890;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "1.9, 2.1, 2.9", \
            "2.0, 2.2, 3.0" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.08, 0.16, 1.6", \
            "0.09, 0.17, 1.7" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "2.4, 2.5, 3.0", \
            "2.5, 2.6, 3.1" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.07, 0.14, 1.4", \
            "0.08, 0.15, 1.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.02, 0.02, 0.02", \
            "0.024, 0.025, 0.026" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.02, 0.02, 0.02", \
            "0.017, 0.018, 0.019" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0007;
    }
  }
  cell (thadl_dlypair_1) {
    area : 2;
    cell_footprint : "thadl_tgpair";
    cell_leakage_power : 200;
    pin (X1) {
      direction : "output";
      function : "A1";
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.3, 0.5, 1.7", \
            "0.4, 0.55, 1.8" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.08, 0.2, 1.9", \
            "0.09, 0.22, 1.9" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.3, 0.5, 1.5", \
            "0.38, 0.53, 1.6" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.09, 0.2, 1.5", \
            "0.1, 0.21, 1.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.01, 0.011, 0.012" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.009, 0.01, 0.011" \
          );
        }
      }
    }
    pin (X2) {
      direction : "output";
      function : "A2";
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.31, 0.51, 1.71", \
            "0.41, 0.56, 1.81" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.09, 0.21, 1.91", \
            "0.1, 0.23, 1.91" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.31, 0.51, 1.51", \
            "0.39, 0.54, 1.61" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.1, 0.21, 1.51", \
            "0.11, 0.22, 1.51" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.02, 0.02, 0.02", \
            "0.02, 0.021, 0.022" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.02, 0.02, 0.02", \
            "0.019, 0.02, 0.021" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0013;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0014;
    }
  }
}
