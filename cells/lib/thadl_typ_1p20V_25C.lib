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
