/* THADL cells at typ_1p20V_25C: written by thadl/char/library.py from ngspice runs on the
   netlists that signoff extract writes. Units, thresholds and conditions are the kit's. */
library (thadl_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (thadl_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : thadl_typ_1p20V_25C;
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
    cell_leakage_power : 199.29;
    leakage_power () {
      value : 231.872;
      when : "!A1&!A2";
    }
    leakage_power () {
      value : 199.29;
      when : "!A1&A2";
    }
    leakage_power () {
      value : 199.29;
      when : "A1&!A2";
    }
    leakage_power () {
      value : 166.709;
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
            "0.210697, 0.308971, 0.358099, 0.433255, 0.554359, 0.753589, 1.08444", \
            "0.238459, 0.336704, 0.385828, 0.460981, 0.582088, 0.781325, 1.11219", \
            "0.264128, 0.362341, 0.411454, 0.486603, 0.607717, 0.806965, 1.13784", \
            "0.310662, 0.408842, 0.457936, 0.533077, 0.654196, 0.853458, 1.18435", \
            "0.386162, 0.4873, 0.536929, 0.612344, 0.733497, 0.932734, 1.26361", \
            "0.501626, 0.609045, 0.660218, 0.736817, 0.858599, 1.05803, 1.38876", \
            "0.67843, 0.798213, 0.852598, 0.931659, 1.05476, 1.25446, 1.58524" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0491218, 0.136548, 0.194255, 0.291899, 0.459833, 0.744771, 1.22329", \
            "0.0490585, 0.136548, 0.194298, 0.291916, 0.459841, 0.744775, 1.22329", \
            "0.0490628, 0.136576, 0.194309, 0.291942, 0.459845, 0.744777, 1.22329", \
            "0.0496385, 0.136769, 0.194417, 0.292011, 0.459883, 0.744779, 1.22329", \
            "0.0534904, 0.139954, 0.196785, 0.293442, 0.460507, 0.744932, 1.22331", \
            "0.0613249, 0.147748, 0.20359, 0.298575, 0.463787, 0.746521, 1.22389", \
            "0.0777887, 0.164066, 0.217779, 0.309431, 0.470807, 0.750438, 1.22592" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.213392, 0.310285, 0.355112, 0.420421, 0.521019, 0.68185, 0.946142", \
            "0.234773, 0.331657, 0.376485, 0.441799, 0.542404, 0.70324, 0.967537", \
            "0.251848, 0.348701, 0.393531, 0.458855, 0.559471, 0.720317, 0.984619", \
            "0.27999, 0.377139, 0.422006, 0.487365, 0.588008, 0.74887, 1.01318", \
            "0.319244, 0.418793, 0.464362, 0.530352, 0.631393, 0.792346, 1.05664", \
            "0.368811, 0.472377, 0.519223, 0.58644, 0.688511, 0.850158, 1.11481", \
            "0.422394, 0.534238, 0.583657, 0.653363, 0.757464, 0.920228, 1.18509" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05687, 0.128912, 0.172242, 0.243269, 0.364403, 0.571686, 0.923891", \
            "0.0569025, 0.128965, 0.172247, 0.243296, 0.364417, 0.571688, 0.923894", \
            "0.0569099, 0.128984, 0.172292, 0.243328, 0.36442, 0.57169, 0.923892", \
            "0.0580196, 0.129475, 0.172624, 0.243518, 0.364523, 0.571726, 0.923903", \
            "0.0611157, 0.132826, 0.175655, 0.245922, 0.36606, 0.57244, 0.924085", \
            "0.066953, 0.138931, 0.18149, 0.251134, 0.370283, 0.575408, 0.925667", \
            "0.0804716, 0.151915, 0.19366, 0.261845, 0.378643, 0.580901, 0.92892" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00574343, 0.00566542, 0.00572389, 0.00578807, 0.00584603, 0.00589063, 0.00592015", \
            "0.00571591, 0.00563112, 0.00568668, 0.00574986, 0.00580894, 0.00585568, 0.00588735", \
            "0.00577531, 0.00567845, 0.00572934, 0.00579083, 0.00585122, 0.00590106, 0.0059361", \
            "0.0059721, 0.00583164, 0.00587257, 0.0059288, 0.00598998, 0.00604457, 0.00608563", \
            "0.00650717, 0.00625364, 0.00627576, 0.00631912, 0.00637568, 0.00643287, 0.00648064", \
            "0.00776558, 0.00729944, 0.00728738, 0.00730347, 0.00734318, 0.0073946, 0.00744521", \
            "0.0106142, 0.00974039, 0.00966399, 0.0096244, 0.0096216, 0.00964685, 0.00968651" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00931572, 0.00906319, 0.00911832, 0.0091742, 0.00922134, 0.0092556, 0.00927836", \
            "0.00931206, 0.00904842, 0.00910215, 0.00915944, 0.00920845, 0.009245, 0.00926984", \
            "0.00937694, 0.00909536, 0.0091464, 0.00920435, 0.00925606, 0.0092956, 0.00932316", \
            "0.00958881, 0.00925143, 0.0092943, 0.00935001, 0.00940459, 0.00944874, 0.0094808", \
            "0.0101269, 0.00967697, 0.00970266, 0.00975022, 0.00980513, 0.00985407, 0.00989218", \
            "0.0113892, 0.0107368, 0.0107283, 0.0107532, 0.0107981, 0.0108471, 0.01089", \
            "0.0142732, 0.0132206, 0.0131429, 0.0131121, 0.0131194, 0.0131496, 0.0131869" \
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
            "0.210697, 0.308971, 0.358099, 0.433255, 0.554359, 0.753589, 1.08444", \
            "0.238459, 0.336704, 0.385828, 0.460981, 0.582088, 0.781325, 1.11219", \
            "0.264128, 0.362341, 0.411454, 0.486603, 0.607717, 0.806965, 1.13784", \
            "0.310662, 0.408842, 0.457936, 0.533077, 0.654196, 0.853458, 1.18435", \
            "0.386162, 0.4873, 0.536929, 0.612344, 0.733497, 0.932734, 1.26361", \
            "0.501626, 0.609045, 0.660218, 0.736817, 0.858599, 1.05803, 1.38876", \
            "0.67843, 0.798213, 0.852598, 0.931659, 1.05476, 1.25446, 1.58524" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0491218, 0.136548, 0.194255, 0.291899, 0.459833, 0.744771, 1.22329", \
            "0.0490585, 0.136548, 0.194298, 0.291916, 0.459841, 0.744775, 1.22329", \
            "0.0490628, 0.136576, 0.194309, 0.291942, 0.459845, 0.744777, 1.22329", \
            "0.0496385, 0.136769, 0.194417, 0.292011, 0.459883, 0.744779, 1.22329", \
            "0.0534904, 0.139954, 0.196785, 0.293442, 0.460507, 0.744932, 1.22331", \
            "0.0613249, 0.147748, 0.20359, 0.298575, 0.463787, 0.746521, 1.22389", \
            "0.0777887, 0.164066, 0.217779, 0.309431, 0.470807, 0.750438, 1.22592" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.213392, 0.310285, 0.355112, 0.420421, 0.521019, 0.68185, 0.946142", \
            "0.234773, 0.331657, 0.376485, 0.441799, 0.542404, 0.70324, 0.967537", \
            "0.251848, 0.348701, 0.393531, 0.458855, 0.559471, 0.720317, 0.984619", \
            "0.27999, 0.377139, 0.422006, 0.487365, 0.588008, 0.74887, 1.01318", \
            "0.319244, 0.418793, 0.464362, 0.530352, 0.631393, 0.792346, 1.05664", \
            "0.368811, 0.472377, 0.519223, 0.58644, 0.688511, 0.850158, 1.11481", \
            "0.422394, 0.534238, 0.583657, 0.653363, 0.757464, 0.920228, 1.18509" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05687, 0.128912, 0.172242, 0.243269, 0.364403, 0.571686, 0.923891", \
            "0.0569025, 0.128965, 0.172247, 0.243296, 0.364417, 0.571688, 0.923894", \
            "0.0569099, 0.128984, 0.172292, 0.243328, 0.36442, 0.57169, 0.923892", \
            "0.0580196, 0.129475, 0.172624, 0.243518, 0.364523, 0.571726, 0.923903", \
            "0.0611157, 0.132826, 0.175655, 0.245922, 0.36606, 0.57244, 0.924085", \
            "0.066953, 0.138931, 0.18149, 0.251134, 0.370283, 0.575408, 0.925667", \
            "0.0804716, 0.151915, 0.19366, 0.261845, 0.378643, 0.580901, 0.92892" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00574343, 0.00566542, 0.00572389, 0.00578807, 0.00584603, 0.00589063, 0.00592015", \
            "0.00571591, 0.00563112, 0.00568668, 0.00574986, 0.00580894, 0.00585568, 0.00588735", \
            "0.00577531, 0.00567845, 0.00572934, 0.00579083, 0.00585122, 0.00590106, 0.0059361", \
            "0.0059721, 0.00583164, 0.00587257, 0.0059288, 0.00598998, 0.00604457, 0.00608563", \
            "0.00650717, 0.00625364, 0.00627576, 0.00631912, 0.00637568, 0.00643287, 0.00648064", \
            "0.00776558, 0.00729944, 0.00728738, 0.00730347, 0.00734318, 0.0073946, 0.00744521", \
            "0.0106142, 0.00974039, 0.00966399, 0.0096244, 0.0096216, 0.00964685, 0.00968651" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00931572, 0.00906319, 0.00911832, 0.0091742, 0.00922134, 0.0092556, 0.00927836", \
            "0.00931206, 0.00904842, 0.00910215, 0.00915944, 0.00920845, 0.009245, 0.00926984", \
            "0.00937694, 0.00909536, 0.0091464, 0.00920435, 0.00925606, 0.0092956, 0.00932316", \
            "0.00958881, 0.00925143, 0.0092943, 0.00935001, 0.00940459, 0.00944874, 0.0094808", \
            "0.0101269, 0.00967697, 0.00970266, 0.00975022, 0.00980513, 0.00985407, 0.00989218", \
            "0.0113892, 0.0107368, 0.0107283, 0.0107532, 0.0107981, 0.0108471, 0.01089", \
            "0.0142732, 0.0132206, 0.0131429, 0.0131121, 0.0131194, 0.0131496, 0.0131869" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00134744;
      rise_capacitance : 0.00132304;
      fall_capacitance : 0.00137184;
    }
    pin (A2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00134744;
      rise_capacitance : 0.00132304;
      fall_capacitance : 0.00137184;
    }
  }
  cell (thadl_hold_1) {
    area : 39.9168;
    cell_footprint : "thadl_hold";
    cell_leakage_power : 470.923;
    leakage_power () {
      value : 682.786;
      when : "!A";
    }
    leakage_power () {
      value : 259.06;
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
            "1.72965, 1.85877, 1.91018, 1.98408, 2.1036, 2.30155, 2.63108", \
            "1.75604, 1.88516, 1.93658, 2.01048, 2.13001, 2.32795, 2.65748", \
            "1.77258, 1.90168, 1.9531, 2.02699, 2.14652, 2.34446, 2.67399", \
            "1.79471, 1.92383, 1.97525, 2.04914, 2.16867, 2.36661, 2.69615", \
            "1.82193, 1.95104, 2.00245, 2.07634, 2.19587, 2.39381, 2.72335", \
            "1.85134, 1.98047, 2.03189, 2.10578, 2.22531, 2.42325, 2.75278", \
            "1.87482, 2.00395, 2.05537, 2.12926, 2.24879, 2.44673, 2.77627" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0858747, 0.162386, 0.207319, 0.293667, 0.454806, 0.736498, 1.21246", \
            "0.0858995, 0.162381, 0.20732, 0.293676, 0.454815, 0.736499, 1.21246", \
            "0.0859145, 0.162386, 0.207333, 0.293683, 0.454812, 0.736494, 1.21246", \
            "0.0858899, 0.162382, 0.207323, 0.293672, 0.454814, 0.736499, 1.21246", \
            "0.0859093, 0.162381, 0.207331, 0.29368, 0.45481, 0.736495, 1.21246", \
            "0.0858789, 0.162388, 0.207319, 0.29367, 0.454804, 0.736498, 1.21246", \
            "0.0858843, 0.162399, 0.207339, 0.293675, 0.454815, 0.736501, 1.21246" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.78619, 1.87742, 1.91517, 1.97248, 2.06675, 2.22388, 2.48624", \
            "1.81888, 1.9101, 1.94785, 2.00517, 2.09944, 2.25656, 2.51893", \
            "1.84405, 1.93527, 1.97302, 2.03034, 2.12461, 2.28174, 2.5441", \
            "1.88072, 1.97196, 2.0097, 2.06701, 2.16128, 2.31841, 2.58078", \
            "1.93322, 2.02445, 2.0622, 2.11952, 2.21379, 2.37091, 2.63328", \
            "2.01025, 2.10146, 2.13921, 2.19653, 2.29079, 2.44792, 2.71029", \
            "2.12806, 2.21929, 2.25704, 2.31435, 2.40862, 2.56574, 2.82811" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0599069, 0.110449, 0.145867, 0.213048, 0.335373, 0.546301, 0.901092", \
            "0.0599818, 0.110498, 0.145889, 0.213037, 0.335385, 0.546298, 0.901094", \
            "0.0599747, 0.110484, 0.145892, 0.213032, 0.335384, 0.5463, 0.901094", \
            "0.0599117, 0.110474, 0.145855, 0.213047, 0.335372, 0.546301, 0.90109", \
            "0.0599707, 0.110478, 0.145891, 0.213031, 0.335384, 0.546301, 0.901094", \
            "0.0599766, 0.110502, 0.145878, 0.213038, 0.335383, 0.546295, 0.901094", \
            "0.0599704, 0.110496, 0.145891, 0.213037, 0.335386, 0.546299, 0.901094" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033589, 0.0327563, 0.0327204, 0.0327191, 0.0327451, 0.0327865, 0.0328314", \
            "0.0335352, 0.0327025, 0.0326666, 0.0326652, 0.0326913, 0.0327327, 0.0327776", \
            "0.0335584, 0.0327257, 0.0326898, 0.0326884, 0.0327144, 0.0327558, 0.0328008", \
            "0.0336539, 0.0328211, 0.0327852, 0.0327839, 0.03281, 0.0328514, 0.0328963", \
            "0.0339085, 0.0330757, 0.0330398, 0.0330384, 0.0330645, 0.0331059, 0.0331509", \
            "0.0344925, 0.0336596, 0.0336238, 0.0336224, 0.0336484, 0.0336898, 0.0337349", \
            "0.0357511, 0.0349183, 0.0348822, 0.0348809, 0.0349068, 0.0349482, 0.0349933" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228741, 0.0225174, 0.0225491, 0.0225981, 0.0226535, 0.0227043, 0.0227446", \
            "0.0228331, 0.0224763, 0.022508, 0.0225569, 0.0226124, 0.0226632, 0.0227035", \
            "0.0228605, 0.0225037, 0.0225355, 0.0225843, 0.0226398, 0.0226906, 0.0227309", \
            "0.0229557, 0.0225989, 0.0226306, 0.0226795, 0.022735, 0.0227858, 0.0228261", \
            "0.0231961, 0.0228394, 0.0228711, 0.02292, 0.0229755, 0.0230263, 0.0230665", \
            "0.0237459, 0.0233891, 0.0234208, 0.0234697, 0.0235252, 0.023576, 0.0236162", \
            "0.0249488, 0.0245919, 0.0246234, 0.0246722, 0.0247276, 0.0247783, 0.0248185" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.000693405;
      rise_capacitance : 0.000704806;
      fall_capacitance : 0.000682004;
    }
  }
  cell (thadl_tgdly4_1) {
    area : 19.9584;
    cell_footprint : "thadl_tg4";
    cell_leakage_power : 99.6454;
    leakage_power () {
      value : 115.936;
      when : "!A";
    }
    leakage_power () {
      value : 83.3543;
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
            "0.21071, 0.308989, 0.358118, 0.433275, 0.554379, 0.753609, 1.08447", \
            "0.238472, 0.336722, 0.385847, 0.461001, 0.582109, 0.781346, 1.11221", \
            "0.264141, 0.362359, 0.411472, 0.486623, 0.607737, 0.806985, 1.13786", \
            "0.310675, 0.40886, 0.457954, 0.533096, 0.654216, 0.853478, 1.18437", \
            "0.386176, 0.487319, 0.536949, 0.612364, 0.733518, 0.932756, 1.26364", \
            "0.501642, 0.609066, 0.66024, 0.73684, 0.858622, 1.05805, 1.38878", \
            "0.67845, 0.798238, 0.852624, 0.931686, 1.05479, 1.25448, 1.58527" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0491246, 0.136552, 0.194257, 0.291902, 0.459834, 0.744772, 1.22329", \
            "0.0490597, 0.136551, 0.194301, 0.291918, 0.459842, 0.744775, 1.22329", \
            "0.0490663, 0.13658, 0.194311, 0.291945, 0.459846, 0.744778, 1.22329", \
            "0.0496405, 0.136772, 0.19442, 0.292013, 0.459884, 0.744779, 1.22329", \
            "0.0534915, 0.139957, 0.196788, 0.293444, 0.460509, 0.744933, 1.22331", \
            "0.0613266, 0.147752, 0.203593, 0.298577, 0.463788, 0.746522, 1.22389", \
            "0.0777893, 0.16407, 0.217783, 0.309434, 0.470809, 0.750439, 1.22592" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.213407, 0.310305, 0.355133, 0.420445, 0.521043, 0.681876, 0.946167", \
            "0.234787, 0.331677, 0.376506, 0.441823, 0.542428, 0.703266, 0.967562", \
            "0.251862, 0.34872, 0.393553, 0.458878, 0.559495, 0.720342, 0.984644", \
            "0.280004, 0.377159, 0.422028, 0.487388, 0.588032, 0.748895, 1.01321", \
            "0.319259, 0.418813, 0.464383, 0.530376, 0.631418, 0.792372, 1.05667", \
            "0.368828, 0.472399, 0.519246, 0.586465, 0.688537, 0.850185, 1.11484", \
            "0.422413, 0.534262, 0.583683, 0.653391, 0.757493, 0.920258, 1.18513" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0568728, 0.128917, 0.172246, 0.243273, 0.364406, 0.571688, 0.923892", \
            "0.0569048, 0.12897, 0.172251, 0.2433, 0.364421, 0.57169, 0.923894", \
            "0.0569119, 0.128988, 0.172296, 0.243332, 0.364423, 0.571692, 0.923892", \
            "0.0580224, 0.129479, 0.172628, 0.243523, 0.364526, 0.571728, 0.923904", \
            "0.0611172, 0.13283, 0.175659, 0.245926, 0.366063, 0.572442, 0.924085", \
            "0.0669543, 0.138935, 0.181495, 0.251138, 0.370287, 0.57541, 0.925668", \
            "0.080473, 0.151919, 0.193664, 0.261849, 0.378646, 0.580904, 0.928921" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00574167, 0.00566361, 0.00572207, 0.00578625, 0.00584421, 0.00588881, 0.00591834", \
            "0.00571415, 0.00562931, 0.00568486, 0.00574804, 0.00580712, 0.00585386, 0.00588553", \
            "0.00577355, 0.00567664, 0.00572753, 0.00578902, 0.0058494, 0.00589925, 0.00593429", \
            "0.00597033, 0.00582983, 0.00587076, 0.00592698, 0.00598817, 0.00604276, 0.00608382", \
            "0.00650539, 0.00625183, 0.00627395, 0.0063173, 0.00637386, 0.00643105, 0.00647882", \
            "0.00776378, 0.00729762, 0.00728555, 0.00730165, 0.00734135, 0.00739278, 0.00744338", \
            "0.0106124, 0.00973855, 0.00966215, 0.00962255, 0.00961975, 0.009645, 0.00968466" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00931827, 0.00906567, 0.0091208, 0.00917667, 0.00922381, 0.00925808, 0.00928084", \
            "0.00931461, 0.0090509, 0.00910463, 0.00916192, 0.00921093, 0.00924748, 0.00927232", \
            "0.00937949, 0.00909784, 0.00914888, 0.00920683, 0.00925853, 0.00929808, 0.00932564", \
            "0.00959135, 0.00925391, 0.00929678, 0.00935248, 0.00940707, 0.00945121, 0.00948327", \
            "0.0101294, 0.00967946, 0.00970514, 0.00975269, 0.0098076, 0.00985654, 0.00989465", \
            "0.0113917, 0.0107393, 0.0107308, 0.0107557, 0.0108006, 0.0108496, 0.0108925", \
            "0.0142757, 0.0132231, 0.0131454, 0.0131145, 0.0131219, 0.013152, 0.0131893" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00134744;
      rise_capacitance : 0.00132304;
      fall_capacitance : 0.00137184;
    }
  }
}
