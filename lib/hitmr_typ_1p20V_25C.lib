/* hitmr Liberty, written by hitmr.liberty from ngspice runs of the extracted netlists */
library (hitmr_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (hitmr_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : hitmr_typ_1p20V_25C;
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
    cell_leakage_power : 190.097;
    leakage_power () {
      value : 171.127;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 177.899;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 202.319;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 197.002;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 180.871;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 219.825;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 205.104;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 166.632;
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
            "0.0945793, 0.165711, 0.209122, 0.280103, 0.398398, 0.595148, 0.922757", \
            "0.124111, 0.19502, 0.238444, 0.309455, 0.427767, 0.624511, 0.952093", \
            "0.15409, 0.225012, 0.268432, 0.339469, 0.457825, 0.654607, 0.982213", \
            "0.200726, 0.27489, 0.318453, 0.38945, 0.507806, 0.704614, 1.03224", \
            "0.264916, 0.345454, 0.389147, 0.460465, 0.579265, 0.776016, 1.10363", \
            "0.350032, 0.443417, 0.487553, 0.558544, 0.676982, 0.874194, 1.20231", \
            "0.462531, 0.577246, 0.624243, 0.695853, 0.814179, 1.01116, 1.33914" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238708, 0.106454, 0.166731, 0.267577, 0.4371, 0.719881, 1.19128", \
            "0.0238605, 0.10644, 0.166687, 0.26751, 0.437014, 0.719775, 1.19115", \
            "0.0249962, 0.106527, 0.166707, 0.267509, 0.437002, 0.719762, 1.19113", \
            "0.0305568, 0.108455, 0.167767, 0.2679, 0.437071, 0.719792, 1.19114", \
            "0.0400835, 0.112264, 0.170262, 0.269867, 0.438532, 0.720588, 1.19127", \
            "0.0538646, 0.12137, 0.175289, 0.272165, 0.440206, 0.722462, 1.19304", \
            "0.0732529, 0.14178, 0.189333, 0.279938, 0.443995, 0.724817, 1.19546" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119978, 0.188559, 0.225184, 0.283186, 0.378727, 0.537109, 0.800524", \
            "0.145792, 0.214215, 0.250843, 0.308848, 0.404375, 0.562725, 0.82609", \
            "0.174109, 0.242447, 0.279099, 0.337137, 0.432696, 0.591068, 0.854445", \
            "0.221496, 0.293303, 0.330265, 0.388399, 0.483985, 0.642374, 0.905761", \
            "0.285052, 0.363586, 0.401508, 0.460537, 0.557162, 0.715636, 0.978974", \
            "0.366791, 0.457653, 0.497055, 0.556517, 0.652763, 0.811944, 1.07671", \
            "0.471312, 0.581325, 0.624766, 0.686484, 0.783381, 0.942346, 1.20644" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0272731, 0.0904938, 0.134312, 0.208652, 0.335445, 0.548556, 0.90455", \
            "0.0272657, 0.0904896, 0.134273, 0.208577, 0.335336, 0.548415, 0.904376", \
            "0.0275513, 0.0905914, 0.134321, 0.208595, 0.335335, 0.548404, 0.904357", \
            "0.0328351, 0.0932139, 0.135959, 0.209314, 0.335568, 0.548465, 0.904379", \
            "0.0422643, 0.0992199, 0.140887, 0.21361, 0.338528, 0.550153, 0.904739", \
            "0.0560716, 0.110645, 0.14888, 0.218135, 0.341626, 0.553579, 0.908074", \
            "0.07538, 0.13245, 0.166567, 0.230185, 0.348369, 0.556665, 0.911024" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00603668, 0.00647327, 0.00656634, 0.00663765, 0.00669165, 0.00673332, 0.00676641", \
            "0.00565937, 0.00603441, 0.00613363, 0.00621796, 0.00628329, 0.00633145, 0.00636726", \
            "0.00556501, 0.00586969, 0.00596955, 0.0060636, 0.00614258, 0.00620276, 0.00624664", \
            "0.00568816, 0.00588672, 0.00597897, 0.00607492, 0.00616501, 0.00623944, 0.00629554", \
            "0.00631246, 0.0063603, 0.00643211, 0.00651911, 0.00661007, 0.00669472, 0.00676457", \
            "0.00797541, 0.00780267, 0.00783892, 0.00790044, 0.00797928, 0.00806307, 0.00814153", \
            "0.0117725, 0.0112561, 0.0112358, 0.0112498, 0.0112951, 0.0113611, 0.0114354" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142181, 0.0146678, 0.0147719, 0.0148587, 0.0149323, 0.0149967, 0.0150556", \
            "0.0138509, 0.0142449, 0.0143488, 0.0144371, 0.0145102, 0.0145717, 0.0146265", \
            "0.0138178, 0.0141467, 0.0142542, 0.0143519, 0.0144345, 0.0145024, 0.0145599", \
            "0.0140379, 0.0142474, 0.0143499, 0.0144524, 0.0145457, 0.0146238, 0.0146881", \
            "0.0147596, 0.0147931, 0.0148765, 0.014973, 0.0150704, 0.0151576, 0.0152314", \
            "0.0164997, 0.0162757, 0.0163221, 0.0163959, 0.0164845, 0.0165737, 0.0166542", \
            "0.0203185, 0.0197071, 0.0196946, 0.0197217, 0.0197807, 0.0198568, 0.0199362" \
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
            "0.0930363, 0.164092, 0.207484, 0.278457, 0.396749, 0.593495, 0.921094", \
            "0.123107, 0.193663, 0.236922, 0.307758, 0.425912, 0.62252, 0.950038", \
            "0.150296, 0.221072, 0.264355, 0.335229, 0.453417, 0.650053, 0.97753", \
            "0.193313, 0.267121, 0.310552, 0.381451, 0.499673, 0.69634, 1.02384", \
            "0.254747, 0.334355, 0.378109, 0.449221, 0.56766, 0.764428, 1.09205", \
            "0.339076, 0.430401, 0.474954, 0.546162, 0.664498, 0.861311, 1.18898", \
            "0.452834, 0.5639, 0.611284, 0.683626, 0.802355, 0.999354, 1.32705" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238622, 0.106437, 0.166702, 0.267535, 0.437049, 0.719824, 1.19122", \
            "0.0233666, 0.106003, 0.166231, 0.267062, 0.436601, 0.7194, 1.19115", \
            "0.0243405, 0.106139, 0.166289, 0.267081, 0.43661, 0.719405, 1.1908", \
            "0.028455, 0.107729, 0.16711, 0.267414, 0.43671, 0.719447, 1.19083", \
            "0.0363886, 0.111572, 0.169595, 0.268998, 0.437783, 0.720185, 1.19128", \
            "0.048778, 0.119931, 0.174736, 0.27168, 0.439267, 0.721243, 1.19208", \
            "0.0663491, 0.138063, 0.187698, 0.279532, 0.443661, 0.724011, 1.19405" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117944, 0.186438, 0.223046, 0.281035, 0.376557, 0.53491, 0.798288", \
            "0.144938, 0.213128, 0.249643, 0.307479, 0.402806, 0.56096, 0.824201", \
            "0.169458, 0.237711, 0.27426, 0.332127, 0.427474, 0.585644, 0.848837", \
            "0.208818, 0.280311, 0.317242, 0.375288, 0.470692, 0.628884, 0.892088", \
            "0.262421, 0.340742, 0.378864, 0.437685, 0.533543, 0.691859, 0.955035", \
            "0.3359, 0.424579, 0.464408, 0.52431, 0.620572, 0.77922, 1.04294", \
            "0.431096, 0.537362, 0.581136, 0.643876, 0.741702, 0.900993, 1.16478" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0272612, 0.0904716, 0.134271, 0.208588, 0.335357, 0.548446, 0.904422", \
            "0.026756, 0.0901444, 0.133862, 0.208063, 0.334753, 0.547829, 0.904362", \
            "0.0271523, 0.0902635, 0.133926, 0.208096, 0.334766, 0.547834, 0.903829", \
            "0.030954, 0.0925587, 0.135424, 0.208865, 0.335055, 0.54793, 0.903865", \
            "0.0382816, 0.0986683, 0.140209, 0.21224, 0.337032, 0.548927, 0.904221", \
            "0.0498534, 0.108468, 0.14798, 0.217645, 0.340604, 0.551537, 0.906301", \
            "0.0668139, 0.12758, 0.164289, 0.229919, 0.348672, 0.556266, 0.90936" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00520584, 0.00562436, 0.00571422, 0.00578677, 0.00584436, 0.00588989, 0.00592611", \
            "0.00436973, 0.00474683, 0.00482832, 0.00489144, 0.00493663, 0.00496691, 0.00573015", \
            "0.00432764, 0.00465817, 0.00474558, 0.00481853, 0.00487394, 0.00491236, 0.004937", \
            "0.00435876, 0.00460639, 0.00469577, 0.00477868, 0.00484776, 0.0048989, 0.00493324", \
            "0.00544556, 0.00555214, 0.00563196, 0.00572347, 0.00581524, 0.00589748, 0.00596396", \
            "0.00678077, 0.00668666, 0.00673427, 0.00680424, 0.00688822, 0.00697443, 0.00705306", \
            "0.0101147, 0.00971975, 0.0097168, 0.00974541, 0.00980119, 0.0098737, 0.00995164" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145048, 0.0149294, 0.0150291, 0.0151139, 0.0151866, 0.0152504, 0.0153086", \
            "0.0140612, 0.0144464, 0.0145306, 0.014597, 0.0146477, 0.0146863, 0.0151522", \
            "0.0140318, 0.0143791, 0.0144689, 0.014543, 0.0146005, 0.0146442, 0.0146782", \
            "0.0140742, 0.0143383, 0.014432, 0.0145152, 0.0145834, 0.0146361, 0.0146763", \
            "0.0148635, 0.0145075, 0.0145946, 0.0146835, 0.0147624, 0.014827, 0.0148774", \
            "0.0162499, 0.0161411, 0.016203, 0.0162873, 0.0163803, 0.0164703, 0.0165508", \
            "0.0196577, 0.0192178, 0.019228, 0.0192734, 0.0193446, 0.0194271, 0.0195092" \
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
            "0.0855077, 0.156181, 0.199419, 0.270226, 0.388355, 0.584944, 0.912391", \
            "0.115728, 0.186186, 0.229458, 0.300321, 0.418501, 0.615126, 0.942595", \
            "0.144949, 0.215725, 0.258993, 0.329881, 0.448098, 0.644761, 0.972257", \
            "0.188582, 0.262782, 0.306275, 0.377088, 0.495272, 0.691936, 1.01944", \
            "0.24772, 0.328879, 0.372424, 0.443496, 0.562093, 0.758624, 1.08607", \
            "0.325029, 0.42014, 0.464881, 0.535941, 0.653945, 0.850674, 1.17838", \
            "0.424239, 0.543366, 0.593665, 0.666962, 0.78537, 0.981888, 1.30923" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233382, 0.105987, 0.166226, 0.26706, 0.4366, 0.7194, 1.1908", \
            "0.0233748, 0.106012, 0.166234, 0.267061, 0.436601, 0.7194, 1.1908", \
            "0.0251777, 0.106172, 0.166278, 0.267062, 0.436599, 0.719398, 1.1908", \
            "0.0310283, 0.108325, 0.167461, 0.267538, 0.436629, 0.719395, 1.1908", \
            "0.0409416, 0.112425, 0.170029, 0.269415, 0.437994, 0.720106, 1.19082", \
            "0.0554351, 0.122616, 0.179908, 0.273602, 0.439764, 0.721517, 1.19212", \
            "0.0768027, 0.146428, 0.201713, 0.286789, 0.446068, 0.72446, 1.19432" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107016, 0.177349, 0.214636, 0.272856, 0.368199, 0.526226, 0.78927", \
            "0.134028, 0.204257, 0.241581, 0.29984, 0.395213, 0.553261, 0.816319", \
            "0.16235, 0.232329, 0.269712, 0.328019, 0.423428, 0.581499, 0.844573", \
            "0.206746, 0.280266, 0.318199, 0.37669, 0.472112, 0.630167, 0.893229", \
            "0.265505, 0.346708, 0.385968, 0.445546, 0.541992, 0.700149, 0.963065", \
            "0.340621, 0.436154, 0.47795, 0.538772, 0.635156, 0.793781, 1.05787", \
            "0.435746, 0.554465, 0.602411, 0.667458, 0.765735, 0.924456, 1.18773" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0267485, 0.0932248, 0.136088, 0.209225, 0.334972, 0.547533, 0.90341", \
            "0.0267642, 0.0932975, 0.136121, 0.209237, 0.334974, 0.547534, 0.90341", \
            "0.0274536, 0.093606, 0.136289, 0.209313, 0.334999, 0.547537, 0.903411", \
            "0.0332319, 0.0973979, 0.138755, 0.210516, 0.335384, 0.547612, 0.903415", \
            "0.0430208, 0.105535, 0.145153, 0.215623, 0.338698, 0.549312, 0.903715", \
            "0.0573534, 0.120993, 0.156687, 0.222623, 0.342899, 0.552758, 0.906614", \
            "0.0785686, 0.14965, 0.181413, 0.240701, 0.353531, 0.557464, 0.909535" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00597339, 0.00638725, 0.00646309, 0.00651757, 0.00655505, 0.00657994, 0.00659557", \
            "0.00577078, 0.00612068, 0.00620754, 0.00627875, 0.00633122, 0.00636657, 0.00638869", \
            "0.00575637, 0.00603812, 0.00612744, 0.00620906, 0.00627519, 0.0063227, 0.00635375", \
            "0.00595258, 0.00613017, 0.00621329, 0.00629827, 0.00637556, 0.00643689, 0.00647999", \
            "0.00662755, 0.00665506, 0.006719, 0.00679595, 0.00687521, 0.00694691, 0.00700338", \
            "0.00832684, 0.00813187, 0.00782605, 0.00786733, 0.00792432, 0.00798566, 0.0080405", \
            "0.0122146, 0.01166, 0.0113995, 0.0113835, 0.0114, 0.0114389, 0.0114871" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113226, 0.0115641, 0.0116271, 0.0116699, 0.0116975, 0.0117146, 0.011725", \
            "0.0110975, 0.0112815, 0.0113565, 0.0114127, 0.0114512, 0.0114759, 0.0114913", \
            "0.0111138, 0.0112505, 0.0113321, 0.0114001, 0.0114503, 0.0114841, 0.0115058", \
            "0.0113667, 0.0114179, 0.0114957, 0.0115697, 0.0116307, 0.0116751, 0.0117049", \
            "0.0121076, 0.012032, 0.0120902, 0.0121572, 0.0122216, 0.0122744, 0.0123134", \
            "0.0138714, 0.0136097, 0.0136251, 0.0136655, 0.0137185, 0.013771, 0.0138152", \
            "0.0177983, 0.0172435, 0.0171833, 0.0171653, 0.0171804, 0.0172139, 0.0172526" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00387762;
      rise_capacitance : 0.00385219;
      fall_capacitance : 0.00390304;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00408956;
      rise_capacitance : 0.00413381;
      fall_capacitance : 0.00404531;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.0017851;
      rise_capacitance : 0.00171376;
      fall_capacitance : 0.00185645;
      max_transition : 2.5074;
    }
  }
  cell (hitmr_nmaj3_1) {
    area : 25.4016;
    cell_footprint : "hitmr_nmaj3_1";
    cell_leakage_power : 141.114;
    leakage_power () {
      value : 86.8429;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 98.2035;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 131.002;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 173.732;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 105.063;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 196.554;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 185.94;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 151.575;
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
            "0.0755811, 0.232409, 0.339245, 0.515339, 0.809704, 1.29994, 2.11671", \
            "0.101155, 0.259159, 0.366643, 0.543309, 0.838114, 1.32864, 2.1456", \
            "0.128359, 0.286725, 0.394282, 0.571153, 0.866199, 1.35694, 2.17405", \
            "0.167511, 0.344107, 0.451186, 0.627874, 0.922979, 1.41389, 2.23118", \
            "0.219965, 0.455963, 0.568421, 0.743992, 1.03832, 1.52888, 2.34608", \
            "0.289858, 0.613439, 0.769361, 0.977663, 1.27303, 1.76162, 2.57753", \
            "0.384536, 0.819865, 1.03588, 1.32754, 1.71726, 2.23451, 3.04625" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0668311, 0.280751, 0.429207, 0.674526, 1.08506, 1.76905, 2.90875", \
            "0.068836, 0.280698, 0.429145, 0.674444, 1.08496, 1.76891, 2.90858", \
            "0.0827684, 0.280693, 0.429138, 0.674441, 1.08495, 1.76889, 2.90855", \
            "0.114209, 0.290124, 0.430019, 0.674435, 1.08494, 1.76888, 2.90854", \
            "0.16131, 0.347133, 0.465717, 0.684773, 1.08494, 1.76888, 2.90854", \
            "0.230842, 0.481952, 0.599893, 0.782911, 1.12918, 1.77192, 2.90852", \
            "0.336888, 0.684519, 0.846238, 1.06225, 1.36616, 1.91072, 2.93852" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0479461, 0.141957, 0.20579, 0.310942, 0.486652, 0.779211, 1.26658", \
            "0.0778911, 0.172599, 0.236682, 0.342034, 0.517885, 0.810532, 1.29795", \
            "0.101816, 0.2033, 0.267415, 0.372835, 0.548757, 0.841458, 1.32891", \
            "0.135391, 0.265639, 0.32977, 0.435047, 0.61092, 0.903618, 1.39108", \
            "0.179955, 0.364668, 0.449058, 0.561087, 0.736368, 1.02869, 1.51594", \
            "0.236829, 0.498208, 0.619558, 0.778681, 0.987503, 1.28058, 1.76667", \
            "0.30701, 0.671766, 0.844987, 1.0745, 1.37547, 1.76342, 2.27248" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386745, 0.160369, 0.244942, 0.384727, 0.618674, 1.00845, 1.65792", \
            "0.0442222, 0.160346, 0.244911, 0.384686, 0.618618, 1.00837, 1.65782", \
            "0.0603014, 0.162056, 0.244921, 0.384686, 0.618615, 1.00837, 1.65781", \
            "0.0879974, 0.183373, 0.25467, 0.385609, 0.618617, 1.00837, 1.65781", \
            "0.132183, 0.253097, 0.31161, 0.419435, 0.627288, 1.00836, 1.65781", \
            "0.201038, 0.374693, 0.451065, 0.554005, 0.719417, 1.04556, 1.65912", \
            "0.309794, 0.563949, 0.673905, 0.816449, 1.0052, 1.27183, 1.77969" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107376, 0.0109551, 0.0107923, 0.010195, 0.0087239, 0.00576384, 0.000384517", \
            "0.0103376, 0.0107374, 0.0106833, 0.01021, 0.00886034, 0.00600075, 0.000694577", \
            "0.0103279, 0.0106226, 0.0106104, 0.0102191, 0.00897073, 0.0062062, 0.00097438", \
            "0.0105421, 0.0105896, 0.0105828, 0.0102812, 0.00919001, 0.00659671, 0.00151104", \
            "0.0112166, 0.0108771, 0.0107956, 0.0105404, 0.00964664, 0.00733628, 0.00252837", \
            "0.0128633, 0.011946, 0.0116751, 0.0113375, 0.0106043, 0.00869643, 0.00438804", \
            "0.0165407, 0.0147797, 0.0141514, 0.0134748, 0.0126504, 0.0111209, 0.00759696" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00187482, 0.00203178, 0.00205932, 0.00208542, 0.00211075, 0.00213564, 0.00216022", \
            "0.00149833, 0.00186752, 0.00194756, 0.00201429, 0.00206882, 0.00211305, 0.00215", \
            "0.00142465, 0.00176875, 0.00186949, 0.00195949, 0.00203344, 0.00209202, 0.00213875", \
            "0.00155769, 0.00170849, 0.0018016, 0.00189975, 0.00198954, 0.00206348, 0.00212193", \
            "0.0021718, 0.00190713, 0.00190854, 0.00194502, 0.00200341, 0.00206615, 0.00212249", \
            "0.00380773, 0.00287178, 0.00263918, 0.00245661, 0.00233802, 0.00227733, 0.00225515", \
            "0.00755569, 0.0056724, 0.00501548, 0.00435668, 0.00376309, 0.00328852, 0.00294296" \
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
            "0.0738374, 0.228615, 0.335177, 0.511077, 0.805313, 1.29546, 2.11219", \
            "0.101758, 0.256079, 0.362593, 0.538436, 0.832604, 1.32267, 2.13931", \
            "0.124993, 0.281144, 0.387743, 0.563678, 0.857925, 1.34806, 2.16474", \
            "0.158378, 0.330407, 0.437157, 0.613235, 0.907616, 1.39786, 2.21462", \
            "0.201854, 0.421131, 0.535564, 0.712127, 1.00675, 1.49717, 2.31406", \
            "0.264696, 0.554487, 0.698874, 0.903518, 1.20494, 1.69579, 2.51283", \
            "0.350685, 0.742586, 0.93457, 1.19836, 1.5675, 2.09313, 2.9112" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0667873, 0.280728, 0.429189, 0.674511, 1.08505, 1.76904, 2.90875", \
            "0.0638895, 0.276083, 0.424365, 0.66949, 1.07981, 1.76356, 2.90302", \
            "0.0722251, 0.276087, 0.424365, 0.669492, 1.07981, 1.76356, 2.90302", \
            "0.0944196, 0.283318, 0.425674, 0.669493, 1.07982, 1.76357, 2.90302", \
            "0.141547, 0.323663, 0.45164, 0.678919, 1.0799, 1.76357, 2.90303", \
            "0.206439, 0.42959, 0.548958, 0.749923, 1.11582, 1.76884, 2.90303", \
            "0.303836, 0.594159, 0.742289, 0.959561, 1.29409, 1.87334, 2.93346" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0481417, 0.140871, 0.204607, 0.309695, 0.485364, 0.777901, 1.26526", \
            "0.0782494, 0.170887, 0.234456, 0.339383, 0.514901, 0.80741, 1.29476", \
            "0.100972, 0.199443, 0.263104, 0.368101, 0.543673, 0.836106, 1.3234", \
            "0.133605, 0.255453, 0.320118, 0.425327, 0.601035, 0.893561, 1.38088", \
            "0.177221, 0.345885, 0.426287, 0.539399, 0.715645, 1.00845, 1.49592", \
            "0.23431, 0.476423, 0.586978, 0.735041, 0.939724, 1.23747, 1.72559", \
            "0.307387, 0.652751, 0.811949, 1.02089, 1.29721, 1.66757, 2.18362" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0353086, 0.160368, 0.244947, 0.384737, 0.618691, 1.00847, 1.65795", \
            "0.0386637, 0.156822, 0.241314, 0.380994, 0.614814, 1.00838, 1.65783", \
            "0.0491746, 0.158263, 0.241321, 0.380995, 0.614818, 1.00445, 1.65782", \
            "0.0707838, 0.173491, 0.248869, 0.382114, 0.614821, 1.00445, 1.65376", \
            "0.116866, 0.224864, 0.290684, 0.407432, 0.622492, 1.00445, 1.65377", \
            "0.183348, 0.328718, 0.402067, 0.512363, 0.695654, 1.03462, 1.66035", \
            "0.285219, 0.4948, 0.58918, 0.719633, 0.911066, 1.20853, 1.75356" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112059, 0.0112221, 0.0110363, 0.0104273, 0.0089529, 0.00599376, 0.000616707", \
            "0.0107682, 0.010848, 0.0107026, 0.0101529, 0.00874591, 0.00584517, 0.000507939", \
            "0.0107371, 0.0108196, 0.0107112, 0.010229, 0.00890791, 0.00609074, 0.000820879", \
            "0.0107544, 0.0108047, 0.0107406, 0.0103669, 0.00920667, 0.00655906, 0.00143335", \
            "0.0114939, 0.0109102, 0.0108622, 0.0106169, 0.0097175, 0.00739474, 0.00257321", \
            "0.0128619, 0.0120935, 0.0113824, 0.0111676, 0.0105605, 0.00877143, 0.00455851", \
            "0.0162255, 0.014532, 0.0139655, 0.0133896, 0.0127274, 0.0109088, 0.00771244" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000147146, 0.000977368, 0.000992604, 0.00101034, 0.00103009, 0.00105138, 0.00107357", \
            "2.17234e-05, 0.000126758, 0.000146951, 0.000163989, 0.000177878, 0.000952351, 0.000976799", \
            "-1.29762e-05, 9.6303e-05, 0.000123286, 0.000146535, 0.000166273, 0.000181547, 0.000955888", \
            "1.85363e-05, 7.96294e-05, 0.000106035, 0.00013205, 0.000154726, 0.000174045, 0.000189069", \
            "0.00113496, 0.000196976, 0.000186264, 0.000183719, 0.000187733, 0.000194129, 0.0002018", \
            "0.00244397, 0.00169481, 0.00151351, 0.00135702, 0.00123337, 0.000374655, 0.00108552", \
            "0.00575717, 0.00402653, 0.00346627, 0.00291745, 0.00242144, 0.00200964, 0.00168957" \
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
            "0.0635957, 0.218726, 0.325251, 0.501082, 0.795231, 1.28529, 2.10191", \
            "0.0903836, 0.245977, 0.352914, 0.529119, 0.823563, 1.31383, 2.13059", \
            "0.116183, 0.27398, 0.380906, 0.557205, 0.851783, 1.34217, 2.15903", \
            "0.151786, 0.331859, 0.438304, 0.614348, 0.908866, 1.3993, 2.21624", \
            "0.198962, 0.442418, 0.555975, 0.730975, 1.02468, 1.51465, 2.33138", \
            "0.261612, 0.595451, 0.753846, 0.964207, 1.25985, 1.74788, 2.56323", \
            "0.345211, 0.794657, 1.0144, 1.30957, 1.7022, 2.22109, 3.0324" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0627185, 0.276084, 0.424366, 0.66949, 1.07981, 1.76356, 2.90302", \
            "0.0666225, 0.276084, 0.424365, 0.66949, 1.07981, 1.76356, 2.90302", \
            "0.0827879, 0.276069, 0.424365, 0.669491, 1.07981, 1.76356, 2.90302", \
            "0.11384, 0.287345, 0.42578, 0.669491, 1.07982, 1.76357, 2.90302", \
            "0.160577, 0.3469, 0.463822, 0.681126, 1.07982, 1.76357, 2.90302", \
            "0.231542, 0.482398, 0.600402, 0.781925, 1.12619, 1.76708, 2.90303", \
            "0.344981, 0.685952, 0.847348, 1.06318, 1.36614, 1.90848, 2.93415" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0414744, 0.134038, 0.1976, 0.302516, 0.478025, 0.770418, 1.25765", \
            "0.0712391, 0.164814, 0.228537, 0.333588, 0.509197, 0.801659, 1.28894", \
            "0.0930323, 0.195666, 0.259369, 0.364434, 0.540076, 0.832565, 1.31986", \
            "0.12301, 0.257874, 0.321905, 0.426769, 0.602299, 0.89474, 1.38202", \
            "0.161936, 0.354215, 0.440065, 0.553012, 0.727888, 1.01989, 1.5069", \
            "0.20979, 0.483042, 0.606964, 0.768235, 0.978716, 1.27192, 1.75772", \
            "0.263883, 0.64795, 0.825651, 1.05909, 1.36322, 1.7535, 2.26364" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0353027, 0.156822, 0.241312, 0.380992, 0.614813, 1.00444, 1.65376", \
            "0.0433932, 0.15682, 0.241315, 0.380995, 0.614814, 1.00444, 1.65376", \
            "0.0602157, 0.159276, 0.241305, 0.380997, 0.614818, 1.00445, 1.65376", \
            "0.0881872, 0.182557, 0.252516, 0.382278, 0.614821, 1.00445, 1.65376", \
            "0.132855, 0.253938, 0.311822, 0.418001, 0.624369, 1.00446, 1.65377", \
            "0.204149, 0.376385, 0.452441, 0.555, 0.718774, 1.04314, 1.65529", \
            "0.320035, 0.568595, 0.677274, 0.818833, 1.00679, 1.27209, 1.77786" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0079065, 0.00805946, 0.00788958, 0.0072933, 0.00582795, 0.00287173, -0.00250979", \
            "0.00765703, 0.00790089, 0.00781176, 0.00731704, 0.00595853, 0.00309574, -0.0022144", \
            "0.00768811, 0.00783079, 0.00777283, 0.00734643, 0.0060773, 0.00330149, -0.00193879", \
            "0.00792873, 0.00784815, 0.00779242, 0.00744492, 0.00631847, 0.00370166, -0.00140058", \
            "0.00862055, 0.00816944, 0.0080479, 0.00774727, 0.00680972, 0.00446345, -0.000372348", \
            "0.0102973, 0.00924184, 0.00894144, 0.00857009, 0.00779909, 0.00585214, 0.00150808", \
            "0.0141047, 0.0120376, 0.0113843, 0.0106876, 0.00984168, 0.00828787, 0.00473461" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00168579, 0.00183083, 0.00185035, 0.00186571, 0.00187825, 0.001889, 0.00189861", \
            "0.00147676, 0.00174007, 0.00179478, 0.00183869, 0.00187194, 0.00189654, 0.00191504", \
            "0.00147494, 0.00168384, 0.00174863, 0.00180488, 0.00185033, 0.00188378, 0.00190848", \
            "0.0016731, 0.0016822, 0.00172885, 0.00178154, 0.00183001, 0.00187006, 0.00190001", \
            "0.00233486, 0.00193751, 0.00189238, 0.00187742, 0.00188363, 0.00189942, 0.0019171", \
            "0.00401893, 0.00292181, 0.00265706, 0.00243322, 0.00226506, 0.00215111, 0.00207905", \
            "0.00787379, 0.00565622, 0.00498046, 0.00431205, 0.00369985, 0.00319174, 0.00280121" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00392546;
      rise_capacitance : 0.00389638;
      fall_capacitance : 0.00395455;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00446202;
      rise_capacitance : 0.00451491;
      fall_capacitance : 0.00440913;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00192241;
      rise_capacitance : 0.00184325;
      fall_capacitance : 0.00200158;
      max_transition : 2.5074;
    }
  }
  cell (hitmr_stbuf_1) {
    area : 32.6592;
    cell_footprint : "hitmr_stbuf_1";
    cell_leakage_power : 134.009;
    leakage_power () {
      value : 156.972;
      when : "!A";
    }
    leakage_power () {
      value : 111.046;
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
            "0.118043, 0.189599, 0.233079, 0.304343, 0.423357, 0.621539, 0.951758", \
            "0.155979, 0.227569, 0.271043, 0.342332, 0.461383, 0.659591, 0.989824", \
            "0.199504, 0.270978, 0.314407, 0.385708, 0.504795, 0.703051, 1.03332", \
            "0.287416, 0.358912, 0.402289, 0.473557, 0.592659, 0.790959, 1.12129", \
            "0.447482, 0.522307, 0.565867, 0.63702, 0.756048, 0.954301, 1.2845", \
            "0.736923, 0.815878, 0.859742, 0.931157, 1.05049, 1.24869, 1.57865", \
            "1.25452, 1.33844, 1.38266, 1.45404, 1.57318, 1.77172, 2.10249" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268402, 0.109515, 0.170492, 0.273007, 0.4456, 0.733415, 1.21302", \
            "0.0270288, 0.109615, 0.170543, 0.273028, 0.445606, 0.733416, 1.21302", \
            "0.0270755, 0.109657, 0.170564, 0.273036, 0.445609, 0.733418, 1.21302", \
            "0.0280096, 0.10978, 0.170606, 0.273041, 0.445608, 0.733417, 1.21302", \
            "0.0329503, 0.111914, 0.171712, 0.273414, 0.445587, 0.733387, 1.21302", \
            "0.0383215, 0.115169, 0.174045, 0.275124, 0.446703, 0.733954, 1.213", \
            "0.0441478, 0.119291, 0.176714, 0.276578, 0.447907, 0.735372, 1.21433" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145968, 0.215589, 0.25224, 0.309949, 0.404978, 0.562831, 0.825742", \
            "0.179326, 0.248891, 0.285558, 0.343288, 0.438334, 0.596198, 0.859115", \
            "0.22071, 0.290168, 0.326818, 0.384575, 0.479646, 0.637534, 0.900469", \
            "0.307549, 0.376948, 0.413582, 0.471332, 0.566464, 0.724411, 0.987382", \
            "0.47274, 0.545439, 0.582419, 0.640227, 0.735312, 0.893255, 1.15618", \
            "0.780453, 0.857518, 0.895512, 0.954167, 1.04992, 1.20786, 1.47076", \
            "1.33474, 1.4165, 1.45536, 1.51455, 1.61034, 1.76879, 2.03254" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0307941, 0.093492, 0.136738, 0.210467, 0.336898, 0.55002, 0.906203", \
            "0.0309528, 0.0935852, 0.136794, 0.210493, 0.336908, 0.550023, 0.906203", \
            "0.0310051, 0.093648, 0.136829, 0.210506, 0.336911, 0.550024, 0.906205", \
            "0.0313007, 0.0937783, 0.136908, 0.210541, 0.336922, 0.550026, 0.906208", \
            "0.0360864, 0.0964066, 0.138561, 0.211278, 0.33711, 0.550043, 0.906197", \
            "0.0411925, 0.101125, 0.142746, 0.214847, 0.339407, 0.55114, 0.906366", \
            "0.0466019, 0.106221, 0.146902, 0.217705, 0.341674, 0.553527, 0.908565" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00850807, 0.00897163, 0.00909609, 0.00919418, 0.00926423, 0.00931124, 0.00934151", \
            "0.00862681, 0.00905287, 0.0091743, 0.00927944, 0.00935987, 0.00941434, 0.00944836", \
            "0.00986536, 0.0102435, 0.0103524, 0.010459, 0.0105502, 0.0106187, 0.0106645", \
            "0.0125501, 0.0128618, 0.0129576, 0.0130569, 0.013152, 0.013234, 0.0132979", \
            "0.0177937, 0.0180324, 0.0181237, 0.0182178, 0.0183124, 0.0183938, 0.0184442", \
            "0.0278986, 0.0280607, 0.0281502, 0.0282442, 0.0283394, 0.0284312, 0.0284763", \
            "0.0451926, 0.0452662, 0.0453425, 0.0454335, 0.04553, 0.0456251, 0.0457094" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0153296, 0.0157877, 0.0158979, 0.0159841, 0.0160499, 0.0161011, 0.0161433", \
            "0.0150537, 0.0154717, 0.0155844, 0.0156764, 0.0157477, 0.0158024, 0.0158463", \
            "0.0159303, 0.0163027, 0.0164108, 0.0165104, 0.016591, 0.0166539, 0.0167039", \
            "0.0182154, 0.0185221, 0.0186213, 0.0187213, 0.0188165, 0.018894, 0.0189562", \
            "0.0231202, 0.0233393, 0.0234335, 0.0235277, 0.0236203, 0.0237051, 0.02377", \
            "0.0334107, 0.0335487, 0.0336437, 0.033741, 0.0338342, 0.033917, 0.033996", \
            "0.0514254, 0.0514631, 0.0515473, 0.0516451, 0.0517454, 0.0518388, 0.0519196" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00462808;
      rise_capacitance : 0.00462578;
      fall_capacitance : 0.00463038;
      max_transition : 2.5074;
    }
  }
}
