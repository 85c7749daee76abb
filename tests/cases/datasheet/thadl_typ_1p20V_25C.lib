/* Datasheet test case: thadl cells at typ_1p20V_25C, tables of round values on a grid of 2 x 3 */
library (thadl_typ_1p20V_25C) {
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
            "0.2, 0.3, 1.0", \
            "0.24, 0.34, 1.1" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.05, 0.13, 1.2", \
            "0.05, 0.14, 1.2" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.2, 0.3, 0.9", \
            "0.23, 0.33, 0.95" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.05, 0.12, 0.9", \
            "0.06, 0.13, 0.9" \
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
            "0.012, 0.013, 0.014" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.011, 0.012, 0.013" \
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
    cell_leakage_power : 470;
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
            "1.0, 1.1, 1.9", \
            "1.2, 1.3, 2.1" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.05, 0.1, 1.0", \
            "0.06, 0.11, 1.1" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "1.0, 1.1, 1.9", \
            "1.25, 1.28, 2.0" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.04, 0.08, 0.8", \
            "0.05, 0.09, 0.9" \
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
            "0.03, 0.031, 0.032" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.02, 0.02, 0.02", \
            "0.021, 0.022, 0.023" \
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
            "0.2, 0.3, 1", \
            "0.24, 0.34, 1.1" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.05, 0.13, 1.2", \
            "0.05, 0.14, 1.2" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.2, 0.3, 0.9", \
            "0.23, 0.33, 0.95" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.05, 0.12, 0.9", \
            "0.06, 0.13, 0.9" \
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
            "0.012, 0.013, 0.014" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.01, 0.01, 0.01", \
            "0.011, 0.012, 0.013" \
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
            "0.21, 0.31, 1.01", \
            "0.25, 0.35, 1.11" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.06, 0.14, 1.21", \
            "0.06, 0.15, 1.21" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.21, 0.31, 0.91", \
            "0.24, 0.34, 0.96" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.06, 0.13, 0.91", \
            "0.07, 0.14, 0.91" \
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
            "0.022, 0.023, 0.024" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.02, 0.02, 0.02", \
            "0.021, 0.022, 0.023" \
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
