/* hitmr Liberty, written by hitmr.liberty from ngspice runs of the extracted netlists */
library (hitmr_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (hitmr_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : hitmr_slow_1p08V_125C;
  lu_table_template (hitmr_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (hitmr_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (hitmr_maj3_1) {
    area : 32.6592;
    cell_footprint : "hitmr_maj3_1";
    cell_leakage_power : 803.106;
    leakage_power () {
      value : 556.443;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 694.48;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 694.352;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1064.24;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 680.958;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 942.239;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1192.79;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 599.349;
      when : "A&B&C";
    }
    pin (X) {
      direction : "output";
      function : "A&B | B&C | C&A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.154185, 0.266323, 0.334673, 0.446426, 0.632633, 0.942268, 1.45774", \
            "0.183938, 0.295916, 0.364258, 0.476009, 0.662189, 0.971771, 1.48718", \
            "0.214944, 0.326694, 0.395064, 0.506851, 0.693073, 1.00268, 1.51809", \
            "0.276766, 0.388975, 0.457321, 0.569134, 0.755412, 1.06508, 1.58052", \
            "0.370653, 0.489694, 0.558577, 0.670354, 0.856558, 1.1662, 1.68168", \
            "0.498537, 0.632071, 0.701015, 0.813117, 1.00007, 1.30991, 1.8252", \
            "0.666458, 0.82837, 0.899251, 1.01121, 1.19741, 1.50748, 2.02387" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383894, 0.166618, 0.260309, 0.417066, 0.680549, 1.12001, 1.85254", \
            "0.0383667, 0.166559, 0.260218, 0.416945, 0.680396, 1.11983, 1.85236", \
            "0.0383781, 0.166566, 0.260203, 0.416915, 0.680355, 1.11977, 1.85228", \
            "0.041256, 0.166793, 0.260247, 0.416894, 0.680323, 1.11973, 1.85222", \
            "0.0525794, 0.171073, 0.262726, 0.4181, 0.680561, 1.11979, 1.85224", \
            "0.0719067, 0.179633, 0.267932, 0.421836, 0.683592, 1.12177, 1.85285", \
            "0.100008, 0.201245, 0.281021, 0.428077, 0.687167, 1.12554, 1.8564" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.178907, 0.296213, 0.35751, 0.454153, 0.613291, 0.877502, 1.31744", \
            "0.209039, 0.326174, 0.387485, 0.484142, 0.643287, 0.907499, 1.34744", \
            "0.2367, 0.353589, 0.414924, 0.511611, 0.670784, 0.935015, 1.37497", \
            "0.287854, 0.40578, 0.46723, 0.563995, 0.723227, 0.987497, 1.42747", \
            "0.362247, 0.490139, 0.554021, 0.651829, 0.81117, 1.0754, 1.51535", \
            "0.462396, 0.603962, 0.670785, 0.771366, 0.933307, 1.19949, 1.63914", \
            "0.583177, 0.750927, 0.824417, 0.929537, 1.09289, 1.35923, 1.80165" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0468623, 0.151127, 0.222825, 0.345007, 0.55447, 0.907612, 1.49809", \
            "0.0466843, 0.151103, 0.222807, 0.344997, 0.554467, 0.907612, 1.49809", \
            "0.0464537, 0.151095, 0.222797, 0.34499, 0.554464, 0.907613, 1.49809", \
            "0.0488551, 0.151704, 0.223121, 0.345127, 0.554503, 0.907618, 1.49809", \
            "0.0549587, 0.16126, 0.230342, 0.349387, 0.555948, 0.907831, 1.49811", \
            "0.0700299, 0.175582, 0.243139, 0.3602, 0.564829, 0.913237, 1.50033", \
            "0.0979179, 0.20279, 0.267348, 0.377865, 0.575069, 0.920842, 1.50739" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00510343, 0.00546608, 0.00554095, 0.00558878, 0.00559432, 0.00553406, 0.00537294", \
            "0.00487834, 0.00521971, 0.00529759, 0.00535166, 0.00536305, 0.00530718, 0.00514905", \
            "0.00476276, 0.00506857, 0.00514967, 0.00521211, 0.00523487, 0.00518898, 0.00503816", \
            "0.00469884, 0.00494764, 0.00502885, 0.00510103, 0.00514079, 0.00511438, 0.00497959", \
            "0.00484067, 0.00500631, 0.00508, 0.00515697, 0.00521575, 0.00521876, 0.00511583", \
            "0.00541642, 0.00546508, 0.00552149, 0.00559097, 0.00566231, 0.00570435, 0.00565898", \
            "0.00687045, 0.00674858, 0.00677746, 0.00682568, 0.00688856, 0.0069539, 0.00698158" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010493, 0.0108278, 0.0108744, 0.010903, 0.0109193, 0.0109279, 0.0109319", \
            "0.0102747, 0.0105991, 0.010649, 0.0106801, 0.0106975, 0.0107063, 0.0107101", \
            "0.0101856, 0.0104893, 0.0105437, 0.0105805, 0.0106027, 0.0106146, 0.0106203", \
            "0.0101153, 0.0103807, 0.0104422, 0.0104887, 0.01052, 0.0105387, 0.0105487", \
            "0.0101255, 0.010322, 0.0103877, 0.0104438, 0.0104866, 0.0105152, 0.0105324", \
            "0.0103915, 0.010467, 0.0105263, 0.0105868, 0.0106395, 0.0106794, 0.0107061", \
            "0.0114383, 0.0113236, 0.0113573, 0.0114054, 0.0114585, 0.0115061, 0.0115428" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.151514, 0.263539, 0.331865, 0.44361, 0.629815, 0.939445, 1.45491", \
            "0.183564, 0.295514, 0.363831, 0.475563, 0.661739, 0.971322, 1.48673", \
            "0.213786, 0.325602, 0.393932, 0.505694, 0.691897, 1.0015, 1.51691", \
            "0.271735, 0.383997, 0.452365, 0.564163, 0.75042, 1.06007, 1.57551", \
            "0.363476, 0.481504, 0.550083, 0.661875, 0.848112, 1.15777, 1.67324", \
            "0.493825, 0.624525, 0.693657, 0.805624, 0.991973, 1.30156, 1.81689", \
            "0.670218, 0.826132, 0.897502, 1.00996, 1.19623, 1.50586, 2.02127" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038375, 0.16659, 0.260265, 0.417008, 0.680481, 1.11994, 1.85247", \
            "0.0383622, 0.166551, 0.260203, 0.416922, 0.680362, 1.11979, 1.8523", \
            "0.0383867, 0.166563, 0.260202, 0.416915, 0.680348, 1.11977, 1.85226", \
            "0.0404297, 0.166775, 0.260269, 0.416923, 0.680347, 1.11975, 1.85225", \
            "0.0485878, 0.16992, 0.261861, 0.417574, 0.680534, 1.11983, 1.85227", \
            "0.0642478, 0.177934, 0.266735, 0.420256, 0.682038, 1.1207, 1.85262", \
            "0.089452, 0.196837, 0.278987, 0.42695, 0.685679, 1.12321, 1.8544" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.183707, 0.294409, 0.354742, 0.451023, 0.610295, 0.874792, 1.31502", \
            "0.216199, 0.326879, 0.387219, 0.483507, 0.642782, 0.90728, 1.34751", \
            "0.244622, 0.355238, 0.415603, 0.511911, 0.671203, 0.935712, 1.37595", \
            "0.297656, 0.408627, 0.469056, 0.565422, 0.72476, 0.989304, 1.42956", \
            "0.380381, 0.49844, 0.559763, 0.656477, 0.815888, 1.08045, 1.52074", \
            "0.490524, 0.623425, 0.686948, 0.784937, 0.944977, 1.20981, 1.64997", \
            "0.625342, 0.785554, 0.854066, 0.955004, 1.11593, 1.38083, 1.82131" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0432229, 0.147357, 0.220198, 0.343874, 0.554602, 0.908363, 1.49895", \
            "0.0432265, 0.147363, 0.220201, 0.343875, 0.554602, 0.908364, 1.49895", \
            "0.0432422, 0.147387, 0.220212, 0.343877, 0.554605, 0.908364, 1.49895", \
            "0.0445441, 0.147712, 0.220388, 0.343958, 0.554637, 0.908379, 1.49895", \
            "0.0526263, 0.152859, 0.223778, 0.345751, 0.555301, 0.908584, 1.49904", \
            "0.0682502, 0.165356, 0.233267, 0.352029, 0.558983, 0.910496, 1.49996", \
            "0.0945783, 0.191109, 0.253697, 0.365692, 0.566665, 0.914789, 1.50287" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00447231, 0.00482175, 0.00489488, 0.00494413, 0.00495266, 0.0048955, 0.00473689", \
            "0.00434551, 0.0046825, 0.00475633, 0.00480811, 0.00481984, 0.00476576, 0.00460962", \
            "0.00429903, 0.00461276, 0.004689, 0.00474697, 0.0047671, 0.00472082, 0.00457083", \
            "0.00426542, 0.00453441, 0.00461502, 0.00468298, 0.00471824, 0.00468904, 0.00455358", \
            "0.00432637, 0.00452301, 0.00459979, 0.00467699, 0.00473353, 0.00473379, 0.00462926", \
            "0.00468297, 0.00477305, 0.00483526, 0.00490839, 0.00498153, 0.00502352, 0.0049774", \
            "0.00580762, 0.0057443, 0.00578081, 0.00583481, 0.00590228, 0.00597026, 0.005999" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112801, 0.0116173, 0.0116833, 0.0117354, 0.0117762, 0.0118085, 0.0118346", \
            "0.0112077, 0.0115386, 0.0116052, 0.011658, 0.011699, 0.0117312, 0.0117573", \
            "0.0111775, 0.0114936, 0.0115627, 0.0116184, 0.011662, 0.0116959, 0.0117231", \
            "0.011156, 0.0114356, 0.0115091, 0.0115716, 0.0116219, 0.0116609, 0.0116914", \
            "0.011193, 0.0114006, 0.0114764, 0.0115466, 0.011606, 0.0116529, 0.0116896", \
            "0.0114489, 0.0115354, 0.0116021, 0.0116741, 0.0117424, 0.0117985, 0.0118437", \
            "0.0124287, 0.012327, 0.0123665, 0.0124233, 0.0124892, 0.0125521, 0.0126053" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134701, 0.250522, 0.318545, 0.429752, 0.615371, 0.924415, 1.4393", \
            "0.165037, 0.280675, 0.348748, 0.46001, 0.645669, 0.954735, 1.46963", \
            "0.19643, 0.311974, 0.380088, 0.491417, 0.67714, 0.986258, 1.50118", \
            "0.254453, 0.372315, 0.440442, 0.551803, 0.737589, 1.04676, 1.56173", \
            "0.338313, 0.467173, 0.536052, 0.64748, 0.833112, 1.14223, 1.6572", \
            "0.450217, 0.601078, 0.670799, 0.782508, 0.968688, 1.27795, 1.79263", \
            "0.596144, 0.785041, 0.859128, 0.97171, 1.15721, 1.4663, 1.98173" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0427144, 0.166965, 0.259563, 0.415624, 0.67887, 1.11831, 1.85085", \
            "0.0427373, 0.166998, 0.259572, 0.415625, 0.678871, 1.11832, 1.85085", \
            "0.0430851, 0.167074, 0.259598, 0.415632, 0.678872, 1.11832, 1.85085", \
            "0.049567, 0.167912, 0.259906, 0.415703, 0.678883, 1.11832, 1.85085", \
            "0.0656584, 0.174252, 0.263545, 0.417379, 0.679274, 1.11833, 1.85087", \
            "0.0909821, 0.187637, 0.271489, 0.422013, 0.682266, 1.12018, 1.85141", \
            "0.127167, 0.219058, 0.292153, 0.432405, 0.686919, 1.12361, 1.85435" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.169051, 0.2798, 0.340136, 0.436416, 0.595687, 0.860182, 1.30041", \
            "0.196569, 0.307223, 0.367574, 0.463874, 0.623158, 0.887661, 1.3279", \
            "0.226007, 0.336514, 0.396899, 0.493236, 0.652555, 0.917084, 1.35734", \
            "0.284852, 0.395795, 0.456236, 0.552616, 0.711986, 0.97656, 1.41685", \
            "0.372394, 0.491313, 0.552965, 0.649672, 0.808919, 1.07341, 1.51367", \
            "0.48609, 0.620379, 0.683221, 0.780946, 0.941376, 1.20673, 1.64656", \
            "0.62761, 0.789796, 0.856566, 0.955796, 1.11586, 1.38085, 1.8222" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0432233, 0.14735, 0.220195, 0.343873, 0.554602, 0.908363, 1.49895", \
            "0.0432263, 0.14737, 0.220203, 0.343875, 0.554603, 0.908364, 1.49895", \
            "0.0432668, 0.147423, 0.220227, 0.343884, 0.554604, 0.908365, 1.49895", \
            "0.0457858, 0.14786, 0.220428, 0.343947, 0.554615, 0.908359, 1.49895", \
            "0.0576389, 0.154532, 0.224964, 0.346394, 0.555301, 0.908414, 1.49895", \
            "0.0776638, 0.166938, 0.234025, 0.353194, 0.560656, 0.911713, 1.50024", \
            "0.106981, 0.19362, 0.253465, 0.364711, 0.56671, 0.916588, 1.50507" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0046019, 0.00492916, 0.00497364, 0.00499049, 0.00496568, 0.0048756, 0.00468461", \
            "0.0044493, 0.0047487, 0.00480204, 0.00482966, 0.00481488, 0.00473296, 0.00454802", \
            "0.00438076, 0.00464705, 0.0047073, 0.00474714, 0.004746, 0.00467611, 0.00450035", \
            "0.00438949, 0.00460095, 0.00466447, 0.00471627, 0.00473384, 0.00468397, 0.0045255", \
            "0.00460846, 0.0047354, 0.00479398, 0.0048521, 0.00488997, 0.00487136, 0.004746", \
            "0.00526719, 0.00526364, 0.00530688, 0.00535941, 0.00541066, 0.00543143, 0.00536515", \
            "0.00684565, 0.00663184, 0.0066455, 0.00667691, 0.00672075, 0.00676435, 0.00677017" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00912059, 0.00946188, 0.00952789, 0.00957968, 0.00962023, 0.00965244, 0.00967893", \
            "0.00896062, 0.00928559, 0.00935398, 0.00940857, 0.00945106, 0.00948438, 0.00951145", \
            "0.00890428, 0.00920025, 0.00927282, 0.00933374, 0.00938216, 0.00941987, 0.00944987", \
            "0.00891765, 0.00915654, 0.00923325, 0.00930241, 0.00936078, 0.00940697, 0.00944296", \
            "0.00913078, 0.00927336, 0.00934516, 0.00941802, 0.00948388, 0.00953916, 0.00958294", \
            "0.0097467, 0.00975001, 0.00980432, 0.00987003, 0.00993774, 0.00999915, 0.0100493", \
            "0.0112109, 0.0110126, 0.0110362, 0.0110802, 0.0111374, 0.0111973, 0.0112522" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00373908;
      rise_capacitance : 0.00371557;
      fall_capacitance : 0.0037626;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00390856;
      rise_capacitance : 0.00395356;
      fall_capacitance : 0.00386355;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00173657;
      rise_capacitance : 0.00166912;
      fall_capacitance : 0.00180402;
      max_transition : 2.5074;
    }
  }
  cell (hitmr_nmaj3_1) {
    area : 25.4016;
    cell_footprint : "hitmr_nmaj3_1";
    cell_leakage_power : 523.945;
    leakage_power () {
      value : 103.188;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 272.782;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 274.367;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 934.897;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 257.881;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 812.902;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1064.14;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 471.401;
      when : "A&B&C";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B | B&C | C&A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102595, 0.344136, 0.511549, 0.788421, 1.25202, 2.02444, 3.31109", \
            "0.132618, 0.376323, 0.544311, 0.821627, 1.28554, 2.05818, 3.34496", \
            "0.160962, 0.404157, 0.572431, 0.850039, 1.31419, 2.08701, 3.37392", \
            "0.207185, 0.457879, 0.626321, 0.904254, 1.36876, 2.14187, 3.429", \
            "0.270301, 0.565087, 0.733431, 1.01157, 1.47647, 2.25001, 3.53751", \
            "0.34757, 0.748467, 0.942728, 1.22618, 1.69151, 2.46556, 3.75362", \
            "0.440115, 1.00987, 1.26893, 1.62177, 2.12169, 2.89715, 4.18601" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0997846, 0.431761, 0.662117, 1.04279, 1.67989, 2.7414, 4.51025", \
            "0.0990034, 0.431594, 0.662014, 1.04273, 1.67985, 2.74137, 4.51024", \
            "0.101888, 0.431317, 0.661856, 1.04264, 1.67979, 2.74134, 4.51022", \
            "0.123582, 0.430542, 0.66138, 1.04239, 1.67966, 2.74126, 4.51017", \
            "0.164448, 0.452221, 0.667332, 1.04157, 1.67931, 2.74108, 4.51006", \
            "0.245747, 0.549498, 0.734965, 1.07357, 1.6824, 2.74057, 4.50983", \
            "0.388511, 0.753287, 0.948354, 1.24818, 1.78518, 2.76829, 4.50905" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0757503, 0.231455, 0.337503, 0.512244, 0.80426, 1.29046, 2.10039", \
            "0.105825, 0.262995, 0.369355, 0.544318, 0.83647, 1.32274, 2.13268", \
            "0.136998, 0.294274, 0.400786, 0.575897, 0.868163, 1.35451, 2.16449", \
            "0.185589, 0.357808, 0.464281, 0.639447, 0.931806, 1.41823, 2.22827", \
            "0.252796, 0.48458, 0.593161, 0.767782, 1.05986, 1.54617, 2.35617", \
            "0.340852, 0.676419, 0.828154, 1.0272, 1.318, 1.80317, 2.61249", \
            "0.451446, 0.935251, 1.15714, 1.44618, 1.82236, 2.32223, 3.12834" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646455, 0.265594, 0.405166, 0.635796, 1.0217, 1.66455, 2.7356", \
            "0.0649866, 0.265513, 0.405061, 0.635653, 1.02152, 1.66433, 2.73536", \
            "0.0755302, 0.265506, 0.405046, 0.63564, 1.0215, 1.6643, 2.73531", \
            "0.108172, 0.270925, 0.405082, 0.635626, 1.02148, 1.66428, 2.73528", \
            "0.163907, 0.320263, 0.431908, 0.641058, 1.02147, 1.66426, 2.73526", \
            "0.252692, 0.463509, 0.559608, 0.724548, 1.052, 1.66463, 2.73524", \
            "0.390973, 0.704395, 0.83683, 1.01169, 1.26821, 1.77412, 2.7507" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00757422, 0.0067999, 0.005049, 0.00113134, -0.00653202, -0.020247, -0.0437955", \
            "0.0073276, 0.00684299, 0.00526459, 0.00153083, -0.0059733, -0.0195711, -0.0430412", \
            "0.00724771, 0.00689857, 0.00548859, 0.00195526, -0.00536515, -0.0188236, -0.042199", \
            "0.00719355, 0.00700235, 0.00588735, 0.00275326, -0.00417101, -0.0173161, -0.0404738", \
            "0.00720444, 0.0071451, 0.00645979, 0.00404699, -0.00205201, -0.0144859, -0.0371264", \
            "0.00744857, 0.0073272, 0.00706742, 0.0057062, 0.00117744, -0.00965214, -0.0310094", \
            "0.00848764, 0.00785047, 0.00770027, 0.0072297, 0.00494085, -0.0026819, -0.0208864" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00177079, 0.00186699, 0.00188722, 0.00190735, 0.0019278, 0.00194939, 0.00197271", \
            "0.00153676, 0.00178965, 0.00183947, 0.00188127, 0.0019164, 0.00194734, 0.00197655", \
            "0.00143297, 0.00172558, 0.001794, 0.00185255, 0.00190026, 0.00193957, 0.00197404", \
            "0.00139475, 0.00164564, 0.00172967, 0.00180632, 0.00187127, 0.00192345, 0.00196647", \
            "0.00155392, 0.00162314, 0.00169017, 0.00176685, 0.00184057, 0.00190392, 0.00195616", \
            "0.00213496, 0.00186448, 0.00183996, 0.00184822, 0.00188146, 0.00192542, 0.00196952", \
            "0.00358951, 0.00280824, 0.00258611, 0.00239418, 0.00225411, 0.00216934, 0.00212689" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.113208, 0.35518, 0.522682, 0.799448, 1.26265, 2.03448, 3.32072", \
            "0.145481, 0.388346, 0.556028, 0.832928, 1.29623, 2.06812, 3.3544", \
            "0.173982, 0.417021, 0.584816, 0.86182, 1.3252, 2.09714, 3.38347", \
            "0.223553, 0.471735, 0.639674, 0.916839, 1.38036, 2.15241, 3.43881", \
            "0.294013, 0.579458, 0.747768, 1.02522, 1.489, 2.26127, 3.54782", \
            "0.38359, 0.767497, 0.958969, 1.24073, 1.70519, 2.47789, 3.76475", \
            "0.493512, 1.03682, 1.29126, 1.64044, 2.13633, 2.91069, 4.1983" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0987565, 0.430115, 0.660351, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.0987765, 0.430115, 0.660352, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.101232, 0.430115, 0.660351, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.119372, 0.430207, 0.660351, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.164215, 0.450345, 0.66638, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.248463, 0.543534, 0.73153, 1.07178, 1.68156, 2.73937, 4.50819", \
            "0.389605, 0.748249, 0.942418, 1.24256, 1.78233, 2.76693, 4.50819" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0751674, 0.229931, 0.335881, 0.510562, 0.802544, 1.28873, 2.09865", \
            "0.107079, 0.262248, 0.368242, 0.542932, 0.834894, 1.32104, 2.13091", \
            "0.136872, 0.292704, 0.398775, 0.573523, 0.865521, 1.35168, 2.16155", \
            "0.185525, 0.353516, 0.459773, 0.634662, 0.92676, 1.41298, 2.22289", \
            "0.256059, 0.471838, 0.581578, 0.756908, 1.04929, 1.53569, 2.3457", \
            "0.34992, 0.659198, 0.801971, 0.998991, 1.29359, 1.78059, 2.59093", \
            "0.470744, 0.927597, 1.13169, 1.39986, 1.76208, 2.26902, 3.08076" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0645726, 0.265603, 0.405186, 0.635827, 1.02174, 1.6646, 2.73564", \
            "0.0648982, 0.26551, 0.405061, 0.635658, 1.02153, 1.66435, 2.73539", \
            "0.0715887, 0.265509, 0.405048, 0.635645, 1.02151, 1.66432, 2.73533", \
            "0.0948203, 0.269817, 0.405248, 0.63563, 1.02149, 1.6643, 2.7353", \
            "0.140933, 0.305663, 0.425336, 0.640399, 1.02148, 1.66428, 2.73528", \
            "0.222896, 0.414351, 0.520418, 0.702311, 1.04558, 1.66512, 2.73527", \
            "0.355071, 0.615235, 0.738347, 0.919029, 1.2068, 1.74832, 2.74945" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00868555, 0.0079191, 0.00621342, 0.00232581, -0.00532486, -0.0190368, -0.0425849", \
            "0.00859344, 0.00800804, 0.00645245, 0.00273537, -0.00476384, -0.0183633, -0.041836", \
            "0.00856169, 0.00810542, 0.00670539, 0.00317964, -0.00414237, -0.0176074, -0.0409887", \
            "0.00854103, 0.0082622, 0.00714753, 0.00401179, -0.00292288, -0.0160821, -0.039252", \
            "0.00856327, 0.00845257, 0.00776652, 0.00535154, -0.000762591, -0.01322, -0.0358822", \
            "0.00877978, 0.00866161, 0.00840239, 0.00704922, 0.00251652, -0.00833715, -0.0297263", \
            "0.009721, 0.00919226, 0.00904446, 0.0085825, 0.00630954, -0.00131482, -0.0195467" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0010426, 0.00108402, 0.00109855, 0.00111476, 0.00113263, 0.0011525, 0.00117469", \
            "0.000908132, 0.000985692, 0.00100566, 0.00102536, 0.00104527, 0.00106628, 0.00108927", \
            "0.000862933, 0.00095538, 0.000979704, 0.00100329, 0.00102567, 0.00104798, 0.00107154", \
            "0.000838176, 0.00092598, 0.000953987, 0.000981555, 0.00100764, 0.00103222, 0.00105681", \
            "0.000900109, 0.000929497, 0.000950723, 0.000975295, 0.000999826, 0.0010242, 0.0010484", \
            "0.00124881, 0.0010904, 0.00106687, 0.00105438, 0.00105206, 0.00105657, 0.00106731", \
            "0.00237015, 0.00176467, 0.00160526, 0.00146301, 0.00134726, 0.00126205, 0.00120429" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0982896, 0.341744, 0.509419, 0.786306, 1.24959, 2.02147, 3.30775", \
            "0.125101, 0.370424, 0.538628, 0.815935, 1.27952, 2.05161, 3.33802", \
            "0.154696, 0.399447, 0.567866, 0.845414, 1.30921, 2.08146, 3.36798", \
            "0.206675, 0.459004, 0.62734, 0.905004, 1.36901, 2.14145, 3.42813", \
            "0.276842, 0.581381, 0.748783, 1.02586, 1.48966, 2.26211, 3.54888", \
            "0.367941, 0.798132, 0.994156, 1.27129, 1.73343, 2.50488, 3.79115", \
            "0.485418, 1.08984, 1.37041, 1.73874, 2.22786, 2.9956, 4.2791" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0987482, 0.430115, 0.660351, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.0983876, 0.430115, 0.660352, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.106915, 0.430115, 0.660352, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.140994, 0.430329, 0.660351, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.2018, 0.462419, 0.668847, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.295275, 0.596254, 0.763798, 1.08283, 1.68068, 2.73937, 4.50818", \
            "0.437753, 0.860852, 1.05169, 1.32024, 1.81796, 2.76929, 4.50818" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0573805, 0.209956, 0.315525, 0.490004, 0.782043, 1.26863, 2.07933", \
            "0.0878553, 0.241528, 0.347341, 0.521999, 0.814164, 1.30083, 2.11159", \
            "0.115746, 0.272934, 0.378834, 0.553582, 0.845819, 1.33254, 2.14333", \
            "0.155272, 0.336769, 0.442508, 0.617223, 0.909478, 1.39623, 2.20705", \
            "0.208267, 0.461218, 0.571785, 0.745793, 1.03766, 1.52421, 2.33492", \
            "0.275743, 0.643408, 0.801097, 1.00491, 1.29608, 1.78135, 2.59129", \
            "0.357658, 0.887218, 1.1185, 1.41547, 1.79792, 2.30072, 3.10731" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0652197, 0.264968, 0.404045, 0.634128, 1.01944, 1.66166, 2.73206", \
            "0.0689312, 0.264968, 0.404046, 0.634125, 1.01943, 1.66166, 2.73206", \
            "0.0853637, 0.264964, 0.404046, 0.634128, 1.01943, 1.66165, 2.73206", \
            "0.124187, 0.27349, 0.404534, 0.634129, 1.01944, 1.66165, 2.73205", \
            "0.188023, 0.329381, 0.436379, 0.641518, 1.01944, 1.66167, 2.73207", \
            "0.289008, 0.479319, 0.571751, 0.731125, 1.05363, 1.66239, 2.73208", \
            "0.448446, 0.72851, 0.855491, 1.02572, 1.27704, 1.77713, 2.74912" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00642048, 0.00579096, 0.00415337, 0.000339392, -0.00724749, -0.0209125, -0.044429", \
            "0.00622221, 0.0058434, 0.00438989, 0.000781537, -0.00662404, -0.0201551, -0.043582", \
            "0.00617185, 0.00588787, 0.00459134, 0.00117962, -0.00604234, -0.0194337, -0.0427657", \
            "0.00620091, 0.00598378, 0.00494452, 0.0019026, -0.00494398, -0.0180364, -0.0411611", \
            "0.00640641, 0.00617928, 0.00549482, 0.00309663, -0.00299375, -0.0154295, -0.0380761", \
            "0.0069894, 0.00657627, 0.00622364, 0.00474694, 6.79148e-05, -0.0109202, -0.0324097", \
            "0.00840239, 0.00751359, 0.00723069, 0.00655585, 0.00391726, -0.00418426, -0.0228686" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00115541, 0.00124485, 0.00125151, 0.00125381, 0.00125296, 0.00125071, 0.00124863", \
            "0.000985522, 0.0012032, 0.00123394, 0.00125391, 0.00126506, 0.00127046, 0.00127306", \
            "0.000935731, 0.00115737, 0.00120147, 0.00123339, 0.00125369, 0.00126517, 0.0012716", \
            "0.000966242, 0.00110737, 0.00115845, 0.00120173, 0.00123304, 0.0012532, 0.00126531", \
            "0.00119356, 0.00112566, 0.00115217, 0.00118649, 0.00121866, 0.00124292, 0.00125918", \
            "0.00183816, 0.0014069, 0.00133944, 0.00130092, 0.00128549, 0.00128239, 0.00128326", \
            "0.00337129, 0.00236883, 0.00210674, 0.00187289, 0.00168576, 0.00155122, 0.00145935" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00377925;
      rise_capacitance : 0.00375221;
      fall_capacitance : 0.00380629;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00426768;
      rise_capacitance : 0.00432133;
      fall_capacitance : 0.00421403;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00187296;
      rise_capacitance : 0.00179791;
      fall_capacitance : 0.001948;
      max_transition : 2.5074;
    }
  }
  cell (hitmr_stbuf_1) {
    area : 32.6592;
    cell_footprint : "hitmr_stbuf_1";
    cell_leakage_power : 857.16;
    leakage_power () {
      value : 928.743;
      when : "!A";
    }
    leakage_power () {
      value : 785.577;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192325, 0.304512, 0.372564, 0.484145, 0.670557, 0.98103, 1.49842", \
            "0.22806, 0.340462, 0.408519, 0.520137, 0.706574, 1.01705, 1.53443", \
            "0.269851, 0.382203, 0.450216, 0.561843, 0.748321, 1.05884, 1.57625", \
            "0.359354, 0.471519, 0.53947, 0.651073, 0.837611, 1.14822, 1.6657", \
            "0.537787, 0.650514, 0.718442, 0.829964, 1.01649, 1.32717, 1.84464", \
            "0.857698, 0.977332, 1.04574, 1.15724, 1.34349, 1.65404, 2.17154", \
            "1.43619, 1.56415, 1.63308, 1.74484, 1.93154, 2.24225, 2.75948" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0432202, 0.170494, 0.264621, 0.423002, 0.689737, 1.13458, 1.87585", \
            "0.0435538, 0.170655, 0.26471, 0.423036, 0.689748, 1.13458, 1.87585", \
            "0.0436422, 0.170718, 0.264744, 0.423053, 0.68975, 1.13458, 1.87585", \
            "0.0437377, 0.170796, 0.264782, 0.423062, 0.689758, 1.13458, 1.87585", \
            "0.0465496, 0.171153, 0.264902, 0.423078, 0.68975, 1.13458, 1.87585", \
            "0.0561113, 0.176035, 0.267669, 0.424242, 0.689956, 1.1345, 1.87582", \
            "0.0665268, 0.182585, 0.272285, 0.42748, 0.692334, 1.13601, 1.87632" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22932, 0.341509, 0.40186, 0.497787, 0.656513, 0.920467, 1.36018", \
            "0.261523, 0.373773, 0.434158, 0.530112, 0.688851, 0.952809, 1.39252", \
            "0.300307, 0.412479, 0.472871, 0.568843, 0.727602, 0.991577, 1.4313", \
            "0.386426, 0.498426, 0.558811, 0.654798, 0.813605, 1.07766, 1.51742", \
            "0.562515, 0.674699, 0.735083, 0.831064, 0.989903, 1.25404, 1.69388", \
            "0.884993, 1.00469, 1.0662, 1.16253, 1.32117, 1.58518, 2.02501", \
            "1.48096, 1.60908, 1.67196, 1.76947, 1.92914, 2.19381, 2.63319" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0496192, 0.152316, 0.224409, 0.347441, 0.557904, 0.911801, 1.50264", \
            "0.0498688, 0.152428, 0.224477, 0.347472, 0.557914, 0.911802, 1.50264", \
            "0.0499551, 0.152493, 0.224514, 0.347488, 0.557919, 0.911804, 1.50263", \
            "0.0500477, 0.1526, 0.224577, 0.347513, 0.557926, 0.911806, 1.50264", \
            "0.0516682, 0.152991, 0.224784, 0.347591, 0.55794, 0.911811, 1.50264", \
            "0.0617711, 0.159589, 0.229271, 0.349959, 0.558629, 0.911822, 1.50261", \
            "0.0718503, 0.168165, 0.236566, 0.355867, 0.563239, 0.914489, 1.5037" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00699275, 0.00737439, 0.00746914, 0.00752716, 0.00752566, 0.00743845, 0.00722693", \
            "0.00668393, 0.00705456, 0.00715005, 0.00721543, 0.00722142, 0.00713932, 0.00693061", \
            "0.00700731, 0.00735588, 0.00744566, 0.00751544, 0.00753045, 0.00745773, 0.00725602", \
            "0.00812897, 0.00843399, 0.00851427, 0.00858434, 0.00861382, 0.00855975, 0.00837492", \
            "0.0104734, 0.0107273, 0.0108056, 0.0108728, 0.0109126, 0.0108806, 0.0107128", \
            "0.0149598, 0.0151568, 0.015231, 0.0153041, 0.0153559, 0.0153529, 0.0152262", \
            "0.0234864, 0.023625, 0.0236937, 0.0237682, 0.0238398, 0.0238777, 0.0238236" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01226, 0.012671, 0.0127657, 0.0128417, 0.0129021, 0.0129512, 0.0129932", \
            "0.0118785, 0.0122685, 0.0123657, 0.0124441, 0.0125056, 0.0125546, 0.0125961", \
            "0.0120385, 0.0124029, 0.0124994, 0.0125812, 0.0126462, 0.012698, 0.0127412", \
            "0.0129227, 0.0132402, 0.0133323, 0.0134169, 0.0134904, 0.0135522, 0.0136015", \
            "0.0150139, 0.0152676, 0.0153526, 0.015435, 0.015515, 0.0155879, 0.0156479", \
            "0.0192604, 0.0194394, 0.0195165, 0.0195965, 0.0196715, 0.019746, 0.0198132", \
            "0.0279655, 0.0280751, 0.0281468, 0.0282255, 0.0283039, 0.0283737, 0.0284405" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00443838;
      rise_capacitance : 0.00444198;
      fall_capacitance : 0.00443477;
      max_transition : 2.5074;
    }
  }
}
