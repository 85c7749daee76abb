/* THADL cells at slow_1p08V_125C: written by thadl/char/library.py from ngspice runs on the
   netlists that signoff extract writes. Units, thresholds and conditions are the kit's. */
library (thadl_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (thadl_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : thadl_slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (thadl_dlypair_1) {
    area : 39.9168;
    cell_footprint : "thadl_tgpair";
    cell_leakage_power : 1310.27;
    leakage_power () {
      value : 1021.34;
      when : "!A1&!A2";
    }
    leakage_power () {
      value : 1310.27;
      when : "!A1&A2";
    }
    leakage_power () {
      value : 1310.27;
      when : "A1&!A2";
    }
    leakage_power () {
      value : 1599.2;
      when : "A1&A2";
    }
    pin (X1) {
      direction : "output";
      function : "A1";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.364817, 0.522969, 0.600617, 0.718835, 0.90882, 1.22108, 1.73956", \
            "0.396209, 0.554352, 0.631998, 0.750216, 0.940205, 1.25246, 1.77095", \
            "0.426979, 0.585098, 0.662734, 0.780948, 0.970939, 1.28321, 1.8017", \
            "0.48589, 0.64395, 0.721564, 0.839769, 1.02977, 1.34205, 1.86057", \
            "0.593704, 0.751739, 0.829328, 0.947512, 1.13751, 1.44982, 1.96836", \
            "0.771042, 0.935404, 1.01416, 1.13302, 1.32311, 1.63533, 2.15382", \
            "1.04642, 1.22434, 1.30655, 1.4281, 1.61968, 1.93226, 2.45049" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0833861, 0.217606, 0.306236, 0.456417, 0.715201, 1.15507, 1.89444", \
            "0.0833704, 0.217626, 0.306274, 0.456442, 0.715211, 1.15507, 1.89444", \
            "0.0833628, 0.217647, 0.306289, 0.456439, 0.715212, 1.15507, 1.89444", \
            "0.0833763, 0.21769, 0.30631, 0.456478, 0.715226, 1.15507, 1.89444", \
            "0.0843297, 0.218018, 0.306516, 0.456575, 0.715263, 1.15508, 1.89444", \
            "0.0924726, 0.224719, 0.311711, 0.459801, 0.716746, 1.15547, 1.89448", \
            "0.108985, 0.241556, 0.326679, 0.471508, 0.724357, 1.15929, 1.89592" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.351833, 0.507894, 0.580644, 0.687533, 0.853736, 1.12147, 1.56299", \
            "0.377584, 0.533628, 0.606377, 0.71327, 0.879477, 1.14721, 1.58874", \
            "0.398866, 0.554895, 0.627646, 0.734545, 0.900759, 1.1685, 1.61004", \
            "0.435955, 0.591928, 0.664678, 0.771588, 0.937822, 1.20559, 1.64714", \
            "0.495686, 0.652727, 0.725588, 0.83258, 0.998865, 1.26666, 1.70823", \
            "0.576563, 0.738749, 0.813115, 0.92144, 1.08866, 1.35668, 1.79817", \
            "0.671521, 0.843016, 0.92015, 1.03106, 1.20019, 1.46931, 1.91129" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0906891, 0.20743, 0.278686, 0.396526, 0.598328, 0.943756, 1.52952", \
            "0.0907015, 0.207447, 0.278723, 0.396543, 0.598331, 0.943758, 1.52952", \
            "0.0906909, 0.207482, 0.278737, 0.396564, 0.598336, 0.94376, 1.52952", \
            "0.0907518, 0.207571, 0.278794, 0.396585, 0.598353, 0.943763, 1.52952", \
            "0.0932213, 0.208817, 0.279607, 0.397079, 0.598587, 0.94385, 1.52954", \
            "0.0994467, 0.215791, 0.286114, 0.402442, 0.6021, 0.94557, 1.53", \
            "0.111902, 0.229002, 0.298672, 0.413375, 0.610602, 0.951267, 1.53315" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00470262, 0.0046849, 0.00473199, 0.00478363, 0.00483012, 0.00486599, 0.00488776", \
            "0.00463854, 0.00461922, 0.00466559, 0.00471691, 0.00476374, 0.00480019, 0.00482261", \
            "0.0046383, 0.00461536, 0.00465966, 0.00471024, 0.00475768, 0.00479534, 0.00481911", \
            "0.00467124, 0.00463756, 0.00467742, 0.00472591, 0.00477413, 0.00481455, 0.00484164", \
            "0.00480029, 0.00473062, 0.00476147, 0.00480461, 0.00485275, 0.004897, 0.00492979", \
            "0.00516722, 0.00500774, 0.00502312, 0.00505438, 0.00509704, 0.00514226, 0.00518072", \
            "0.00604301, 0.00571448, 0.00570148, 0.00570894, 0.00573516, 0.00577291, 0.00581229" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0073414, 0.00726664, 0.00731521, 0.00736337, 0.00740304, 0.00743176, 0.00745108", \
            "0.00730376, 0.00722577, 0.00727385, 0.00732201, 0.00736243, 0.00739199, 0.00741226", \
            "0.00730713, 0.00722288, 0.00726972, 0.0073184, 0.00735997, 0.00739096, 0.00741263", \
            "0.00734141, 0.00724083, 0.0072845, 0.00733352, 0.00737781, 0.00741189, 0.00743655", \
            "0.00747554, 0.00732978, 0.0073656, 0.00741231, 0.00745875, 0.00749732, 0.00752674", \
            "0.00783069, 0.00759993, 0.00762137, 0.00765954, 0.00770494, 0.00774747, 0.00778242", \
            "0.00868354, 0.00829748, 0.00829133, 0.00830883, 0.0083434, 0.00838417, 0.00842221" \
          );
        }
      }
    }
    pin (X2) {
      direction : "output";
      function : "A2";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.364817, 0.522969, 0.600617, 0.718835, 0.90882, 1.22108, 1.73956", \
            "0.396209, 0.554352, 0.631998, 0.750216, 0.940205, 1.25246, 1.77095", \
            "0.426979, 0.585098, 0.662734, 0.780948, 0.970939, 1.28321, 1.8017", \
            "0.48589, 0.64395, 0.721564, 0.839769, 1.02977, 1.34205, 1.86057", \
            "0.593704, 0.751739, 0.829328, 0.947512, 1.13751, 1.44982, 1.96836", \
            "0.771042, 0.935404, 1.01416, 1.13302, 1.32311, 1.63533, 2.15382", \
            "1.04642, 1.22434, 1.30655, 1.4281, 1.61968, 1.93226, 2.45049" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0833861, 0.217606, 0.306236, 0.456417, 0.715201, 1.15507, 1.89444", \
            "0.0833704, 0.217626, 0.306274, 0.456442, 0.715211, 1.15507, 1.89444", \
            "0.0833628, 0.217647, 0.306289, 0.456439, 0.715212, 1.15507, 1.89444", \
            "0.0833763, 0.21769, 0.30631, 0.456478, 0.715226, 1.15507, 1.89444", \
            "0.0843297, 0.218018, 0.306516, 0.456575, 0.715263, 1.15508, 1.89444", \
            "0.0924726, 0.224719, 0.311711, 0.459801, 0.716746, 1.15547, 1.89448", \
            "0.108985, 0.241556, 0.326679, 0.471508, 0.724357, 1.15929, 1.89592" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.351833, 0.507894, 0.580644, 0.687533, 0.853736, 1.12147, 1.56299", \
            "0.377584, 0.533628, 0.606377, 0.71327, 0.879477, 1.14721, 1.58874", \
            "0.398866, 0.554895, 0.627646, 0.734545, 0.900759, 1.1685, 1.61004", \
            "0.435955, 0.591928, 0.664678, 0.771588, 0.937822, 1.20559, 1.64714", \
            "0.495686, 0.652727, 0.725588, 0.83258, 0.998865, 1.26666, 1.70823", \
            "0.576563, 0.738749, 0.813115, 0.92144, 1.08866, 1.35668, 1.79817", \
            "0.671521, 0.843016, 0.92015, 1.03106, 1.20019, 1.46931, 1.91129" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0906891, 0.20743, 0.278686, 0.396526, 0.598328, 0.943756, 1.52952", \
            "0.0907015, 0.207447, 0.278723, 0.396543, 0.598331, 0.943758, 1.52952", \
            "0.0906909, 0.207482, 0.278737, 0.396564, 0.598336, 0.94376, 1.52952", \
            "0.0907518, 0.207571, 0.278794, 0.396585, 0.598353, 0.943763, 1.52952", \
            "0.0932213, 0.208817, 0.279607, 0.397079, 0.598587, 0.94385, 1.52954", \
            "0.0994467, 0.215791, 0.286114, 0.402442, 0.6021, 0.94557, 1.53", \
            "0.111902, 0.229002, 0.298672, 0.413375, 0.610602, 0.951267, 1.53315" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00470262, 0.0046849, 0.00473199, 0.00478363, 0.00483012, 0.00486599, 0.00488776", \
            "0.00463854, 0.00461922, 0.00466559, 0.00471691, 0.00476374, 0.00480019, 0.00482261", \
            "0.0046383, 0.00461536, 0.00465966, 0.00471024, 0.00475768, 0.00479534, 0.00481911", \
            "0.00467124, 0.00463756, 0.00467742, 0.00472591, 0.00477413, 0.00481455, 0.00484164", \
            "0.00480029, 0.00473062, 0.00476147, 0.00480461, 0.00485275, 0.004897, 0.00492979", \
            "0.00516722, 0.00500774, 0.00502312, 0.00505438, 0.00509704, 0.00514226, 0.00518072", \
            "0.00604301, 0.00571448, 0.00570148, 0.00570894, 0.00573516, 0.00577291, 0.00581229" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0073414, 0.00726664, 0.00731521, 0.00736337, 0.00740304, 0.00743176, 0.00745108", \
            "0.00730376, 0.00722577, 0.00727385, 0.00732201, 0.00736243, 0.00739199, 0.00741226", \
            "0.00730713, 0.00722288, 0.00726972, 0.0073184, 0.00735997, 0.00739096, 0.00741263", \
            "0.00734141, 0.00724083, 0.0072845, 0.00733352, 0.00737781, 0.00741189, 0.00743655", \
            "0.00747554, 0.00732978, 0.0073656, 0.00741231, 0.00745875, 0.00749732, 0.00752674", \
            "0.00783069, 0.00759993, 0.00762137, 0.00765954, 0.00770494, 0.00774747, 0.00778242", \
            "0.00868354, 0.00829748, 0.00829133, 0.00830883, 0.0083434, 0.00838417, 0.00842221" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00124078;
      rise_capacitance : 0.0012284;
      fall_capacitance : 0.00125316;
    }
    pin (A2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00124078;
      rise_capacitance : 0.0012284;
      fall_capacitance : 0.00125316;
    }
  }
  cell (thadl_hold_1) {
    area : 39.9168;
    cell_footprint : "thadl_hold";
    cell_leakage_power : 886.161;
    leakage_power () {
      value : 1220.54;
      when : "!A";
    }
    leakage_power () {
      value : 551.782;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.79714, 3.00047, 3.07883, 3.19258, 3.37827, 3.68749, 4.20352", \
            "2.83111, 3.03445, 3.11281, 3.22656, 3.41225, 3.72147, 4.2375", \
            "2.85899, 3.06233, 3.14069, 3.25444, 3.44013, 3.74935, 4.26538", \
            "2.90021, 3.10356, 3.18192, 3.29567, 3.48136, 3.79058, 4.30661", \
            "2.95735, 3.16069, 3.23904, 3.3528, 3.53848, 3.8477, 4.36374", \
            "3.03055, 3.2339, 3.31225, 3.426, 3.61169, 3.92091, 4.43694", \
            "3.11533, 3.31868, 3.39704, 3.5108, 3.69648, 4.0057, 4.52174" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.137234, 0.248112, 0.316383, 0.450011, 0.700309, 1.13725, 1.87417", \
            "0.137236, 0.248109, 0.316379, 0.450003, 0.700307, 1.13725, 1.87417", \
            "0.137237, 0.248106, 0.316372, 0.450007, 0.700314, 1.13725, 1.87417", \
            "0.137243, 0.248112, 0.316382, 0.450005, 0.700306, 1.13725, 1.87417", \
            "0.137228, 0.248108, 0.316369, 0.450012, 0.700315, 1.13725, 1.87417", \
            "0.137236, 0.24811, 0.316376, 0.450015, 0.700315, 1.13725, 1.87417", \
            "0.137252, 0.248124, 0.316391, 0.450011, 0.700308, 1.13725, 1.87417" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.08568, 3.24147, 3.30446, 3.39987, 3.55719, 3.81978, 4.25841", \
            "3.12218, 3.27795, 3.34094, 3.43635, 3.59367, 3.85626, 4.29489", \
            "3.15856, 3.31432, 3.37732, 3.47273, 3.63005, 3.89263, 4.33126", \
            "3.21972, 3.3755, 3.4385, 3.53391, 3.69123, 3.95382, 4.39245", \
            "3.31022, 3.46599, 3.52898, 3.62439, 3.78172, 4.0443, 4.48293", \
            "3.43964, 3.59541, 3.6584, 3.75381, 3.91114, 4.17372, 4.61235", \
            "3.6248, 3.78059, 3.84359, 3.939, 4.09632, 4.3589, 4.79753" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.106094, 0.186681, 0.243952, 0.354298, 0.556774, 0.906509, 1.49483", \
            "0.106062, 0.18666, 0.243948, 0.354292, 0.556771, 0.90651, 1.49484", \
            "0.106093, 0.186673, 0.243932, 0.354284, 0.556771, 0.906506, 1.49484", \
            "0.106093, 0.186681, 0.243952, 0.354298, 0.556774, 0.906509, 1.49483", \
            "0.10607, 0.186666, 0.243952, 0.354296, 0.556773, 0.90651, 1.49483", \
            "0.10607, 0.186666, 0.243942, 0.354286, 0.556769, 0.906509, 1.49484", \
            "0.106092, 0.18668, 0.243953, 0.354298, 0.556774, 0.906509, 1.49483" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239987, 0.0235769, 0.0235736, 0.0235906, 0.0236222, 0.0236604, 0.0236971", \
            "0.023942, 0.0235202, 0.0235168, 0.0235338, 0.0235654, 0.0236036, 0.0236403", \
            "0.0239262, 0.0235045, 0.0235011, 0.0235181, 0.0235497, 0.023588, 0.0236247", \
            "0.0239252, 0.0235035, 0.0235001, 0.0235171, 0.0235487, 0.023587, 0.0236238", \
            "0.0239636, 0.0235419, 0.0235385, 0.0235555, 0.0235871, 0.0236254, 0.0236623", \
            "0.0240817, 0.02366, 0.0236566, 0.0236736, 0.0237052, 0.0237434, 0.0237806", \
            "0.0243651, 0.0239433, 0.02394, 0.023957, 0.0239886, 0.0240268, 0.0240642" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0174738, 0.01724, 0.0172625, 0.017299, 0.0173417, 0.0173819, 0.0174153", \
            "0.0174222, 0.0171882, 0.0172108, 0.0172472, 0.01729, 0.0173302, 0.0173635", \
            "0.0174096, 0.0171758, 0.0171983, 0.0172347, 0.0172775, 0.0173176, 0.0173509", \
            "0.0174131, 0.0171793, 0.0172018, 0.0172383, 0.017281, 0.0173212, 0.0173544", \
            "0.0174512, 0.0172172, 0.0172397, 0.0172762, 0.017319, 0.0173591, 0.0173922", \
            "0.0175622, 0.0173284, 0.0173509, 0.0173873, 0.0174301, 0.0174702, 0.0175031", \
            "0.0178253, 0.0175915, 0.0176141, 0.0176505, 0.0176933, 0.0177334, 0.0177662" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.000648335;
      rise_capacitance : 0.000654074;
      fall_capacitance : 0.000642597;
    }
  }
  cell (thadl_tgdly4_1) {
    area : 19.9584;
    cell_footprint : "thadl_tg4";
    cell_leakage_power : 655.134;
    leakage_power () {
      value : 510.67;
      when : "!A";
    }
    leakage_power () {
      value : 799.597;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.364841, 0.523002, 0.600651, 0.718871, 0.908857, 1.22112, 1.7396", \
            "0.396233, 0.554385, 0.632032, 0.750252, 0.940241, 1.2525, 1.77098", \
            "0.427002, 0.58513, 0.662768, 0.780984, 0.970975, 1.28324, 1.80174", \
            "0.485913, 0.643981, 0.721598, 0.839804, 1.02981, 1.34209, 1.8606", \
            "0.593727, 0.751771, 0.829362, 0.947547, 1.13755, 1.44986, 1.9684", \
            "0.771067, 0.935438, 1.0142, 1.13306, 1.32315, 1.63537, 2.15386", \
            "1.04645, 1.22437, 1.30659, 1.42814, 1.61972, 1.93231, 2.45054" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0833906, 0.217612, 0.306242, 0.456421, 0.715204, 1.15507, 1.89444", \
            "0.083374, 0.217632, 0.306279, 0.456446, 0.715214, 1.15507, 1.89444", \
            "0.0833671, 0.217653, 0.306294, 0.456443, 0.715214, 1.15507, 1.89444", \
            "0.0833808, 0.217696, 0.306315, 0.456482, 0.715228, 1.15508, 1.89444", \
            "0.0843336, 0.218029, 0.306523, 0.45658, 0.715265, 1.15508, 1.89444", \
            "0.0924758, 0.224723, 0.311716, 0.459804, 0.716748, 1.15547, 1.89448", \
            "0.108987, 0.241562, 0.326684, 0.471512, 0.724359, 1.15929, 1.89592" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.351858, 0.507929, 0.580681, 0.687572, 0.853777, 1.12151, 1.56304", \
            "0.377609, 0.533662, 0.606414, 0.713309, 0.879518, 1.14726, 1.58878", \
            "0.39889, 0.554929, 0.627682, 0.734583, 0.900799, 1.16855, 1.61008", \
            "0.435979, 0.591961, 0.664713, 0.771627, 0.937862, 1.20563, 1.64718", \
            "0.495711, 0.652761, 0.725624, 0.832618, 0.998905, 1.2667, 1.70827", \
            "0.576589, 0.738784, 0.813153, 0.92148, 1.0887, 1.35673, 1.79821", \
            "0.67155, 0.843054, 0.920192, 1.03111, 1.20023, 1.46936, 1.91133" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0906938, 0.207437, 0.278693, 0.396532, 0.598332, 0.943758, 1.52952", \
            "0.0907058, 0.207454, 0.278729, 0.396549, 0.598335, 0.94376, 1.52952", \
            "0.0906945, 0.207489, 0.278744, 0.39657, 0.59834, 0.943762, 1.52952", \
            "0.0907564, 0.207579, 0.278801, 0.396591, 0.598357, 0.943766, 1.52952", \
            "0.093225, 0.208823, 0.279613, 0.397086, 0.598592, 0.943853, 1.52954", \
            "0.0994498, 0.215797, 0.286121, 0.402448, 0.602104, 0.945572, 1.53001", \
            "0.111905, 0.229009, 0.298678, 0.413381, 0.610607, 0.951269, 1.53315" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00470118, 0.00468343, 0.00473052, 0.00478215, 0.00482864, 0.00486451, 0.00488629", \
            "0.0046371, 0.00461775, 0.00466412, 0.00471543, 0.00476226, 0.00479872, 0.00482114", \
            "0.00463686, 0.00461389, 0.00465819, 0.00470877, 0.00475621, 0.00479387, 0.00481764", \
            "0.0046698, 0.00463609, 0.00467595, 0.00472444, 0.00477266, 0.00481308, 0.00484017", \
            "0.00479885, 0.00472919, 0.00476001, 0.00480313, 0.00485128, 0.00489553, 0.00492832", \
            "0.00516578, 0.00500627, 0.00502165, 0.0050529, 0.00509556, 0.00514079, 0.00517924", \
            "0.00604155, 0.00571301, 0.0057, 0.00570746, 0.00573368, 0.00577143, 0.00581081" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00734345, 0.00726865, 0.00731721, 0.00736537, 0.00740504, 0.00743376, 0.00745309", \
            "0.00730581, 0.00722778, 0.00727586, 0.00732402, 0.00736444, 0.007394, 0.00741426", \
            "0.00730918, 0.00722489, 0.00727172, 0.0073204, 0.00736198, 0.00739296, 0.00741464", \
            "0.00734346, 0.00724285, 0.00728651, 0.00733552, 0.00737982, 0.0074139, 0.00743855", \
            "0.00747758, 0.00733179, 0.00736761, 0.00741431, 0.00746075, 0.00749933, 0.00752874", \
            "0.00783273, 0.00760194, 0.00762338, 0.00766155, 0.00770694, 0.00774947, 0.00778443", \
            "0.00868556, 0.00829949, 0.00829333, 0.00831083, 0.00834539, 0.00838617, 0.0084242" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00124078;
      rise_capacitance : 0.0012284;
      fall_capacitance : 0.00125316;
    }
  }
}
