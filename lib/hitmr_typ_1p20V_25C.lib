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
            "0.113484, 0.185835, 0.223038, 0.281218, 0.376545, 0.534564, 0.797602", \
            "0.140015, 0.212133, 0.249355, 0.307556, 0.4029, 0.56093, 0.823974", \
            "0.163813, 0.236105, 0.273375, 0.331621, 0.426994, 0.585043, 0.848098", \
            "0.198546, 0.276181, 0.31449, 0.373124, 0.468575, 0.626626, 0.889677", \
            "0.246734, 0.3303, 0.370379, 0.430861, 0.528175, 0.686823, 0.949769", \
            "0.30719, 0.40257, 0.445624, 0.508053, 0.605777, 0.765382, 1.03044", \
            "0.383792, 0.499533, 0.547976, 0.615747, 0.7168, 0.877345, 1.14174" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0288148, 0.0925955, 0.135735, 0.209064, 0.33492, 0.547523, 0.90341", \
            "0.0286007, 0.0925804, 0.135722, 0.209055, 0.334917, 0.547523, 0.90341", \
            "0.0293422, 0.0927724, 0.135825, 0.209106, 0.334933, 0.547526, 0.90341", \
            "0.0323439, 0.0974257, 0.139173, 0.210868, 0.335493, 0.547624, 0.903421", \
            "0.0389893, 0.104486, 0.146014, 0.217439, 0.340427, 0.550404, 0.904052", \
            "0.0521665, 0.116759, 0.156853, 0.224987, 0.345573, 0.555316, 0.908461", \
            "0.0719335, 0.139801, 0.178549, 0.243582, 0.358423, 0.561435, 0.912367" \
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
            "0.0131197, 0.0135338, 0.0135957, 0.0136342, 0.0136569, 0.0136698, 0.0136772", \
            "0.0127916, 0.0131746, 0.0132444, 0.0132913, 0.0133202, 0.0133368, 0.0133462", \
            "0.0127052, 0.0130448, 0.0131224, 0.0131804, 0.0132186, 0.013242, 0.0132558", \
            "0.0127105, 0.0129709, 0.0130546, 0.0131243, 0.0131755, 0.0132093, 0.0132302", \
            "0.0130312, 0.0131455, 0.0132251, 0.0133015, 0.013366, 0.0134132, 0.0134451", \
            "0.0143088, 0.0141824, 0.0142353, 0.0143024, 0.0143709, 0.0144294, 0.0144733", \
            "0.0178185, 0.0173278, 0.0173289, 0.0173606, 0.0174117, 0.0174684, 0.0175195" \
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
            "0.122064, 0.193001, 0.23641, 0.307404, 0.425707, 0.622452, 0.950038", \
            "0.149098, 0.220165, 0.263588, 0.334613, 0.45295, 0.649721, 0.977324", \
            "0.192521, 0.266272, 0.309786, 0.38081, 0.49917, 0.695972, 1.02359", \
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
            "0.0238716, 0.106438, 0.166689, 0.26751, 0.43701, 0.71977, 1.19115", \
            "0.0247945, 0.106538, 0.166725, 0.26752, 0.437013, 0.719768, 1.19114", \
            "0.028766, 0.10795, 0.167426, 0.267793, 0.437091, 0.719805, 1.19116", \
            "0.0363886, 0.111572, 0.169595, 0.268998, 0.437783, 0.720185, 1.19128", \
            "0.048778, 0.119931, 0.174736, 0.27168, 0.439267, 0.721243, 1.19208", \
            "0.0663491, 0.138063, 0.187698, 0.279532, 0.443661, 0.724011, 1.19405" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116708, 0.184945, 0.221447, 0.27927, 0.374586, 0.532734, 0.795913", \
            "0.144938, 0.213128, 0.249643, 0.307479, 0.402806, 0.56096, 0.824143", \
            "0.169458, 0.237711, 0.27426, 0.332127, 0.427474, 0.585644, 0.848837", \
            "0.208818, 0.280311, 0.317242, 0.375288, 0.470692, 0.628884, 0.892088", \
            "0.262175, 0.340742, 0.378864, 0.437685, 0.533543, 0.691859, 0.955035", \
            "0.329812, 0.421142, 0.461577, 0.521791, 0.618038, 0.776526, 1.04007", \
            "0.417664, 0.528838, 0.57413, 0.637944, 0.736158, 0.895296, 1.15882" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0267492, 0.0901283, 0.133852, 0.20806, 0.334752, 0.547829, 0.903826", \
            "0.026756, 0.0901444, 0.133862, 0.208063, 0.334753, 0.547829, 0.903827", \
            "0.0271523, 0.0902635, 0.133926, 0.208096, 0.334766, 0.547834, 0.903829", \
            "0.030954, 0.0925587, 0.135424, 0.208865, 0.335055, 0.54793, 0.903865", \
            "0.0383253, 0.0986683, 0.140209, 0.21224, 0.337032, 0.548927, 0.904221", \
            "0.0507945, 0.110596, 0.149638, 0.218514, 0.340691, 0.55118, 0.905815", \
            "0.0688738, 0.132537, 0.168775, 0.233041, 0.350048, 0.556273, 0.908775" \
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
            "0.00502748, 0.00540825, 0.00550231, 0.00558145, 0.00564438, 0.00569283, 0.00573015", \
            "0.00498158, 0.00531187, 0.00540977, 0.00549752, 0.00557022, 0.00562677, 0.00566963", \
            "0.0050391, 0.00528142, 0.00537714, 0.00547196, 0.00555704, 0.00562597, 0.00567859", \
            "0.00544556, 0.00555214, 0.00563196, 0.00572347, 0.00581524, 0.00589748, 0.00596396", \
            "0.00678077, 0.00668666, 0.00673427, 0.00680424, 0.00688822, 0.00697443, 0.00705306", \
            "0.0101147, 0.00971975, 0.0097168, 0.00974541, 0.00980119, 0.0098737, 0.00995164" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141746, 0.0145784, 0.0146591, 0.0147215, 0.0147689, 0.0148054, 0.0148346", \
            "0.0140612, 0.0144464, 0.0145306, 0.014597, 0.0146477, 0.0146863, 0.0147167", \
            "0.0140318, 0.0143791, 0.0144689, 0.014543, 0.0146005, 0.0146442, 0.0146782", \
            "0.0140742, 0.0143383, 0.014432, 0.0145152, 0.0145834, 0.0146361, 0.0146763", \
            "0.0143891, 0.0145075, 0.0145946, 0.0146835, 0.0147624, 0.014827, 0.0148774", \
            "0.0156111, 0.0154953, 0.0155531, 0.0156298, 0.0157114, 0.0157852, 0.0158465", \
            "0.0189624, 0.0184971, 0.0185019, 0.0185398, 0.0186007, 0.0186702, 0.0187368" \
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
            "0.0827771, 0.15611, 0.199366, 0.27008, 0.388098, 0.584581, 0.911928", \
            "0.112844, 0.18598, 0.229294, 0.300079, 0.418159, 0.614685, 0.942059", \
            "0.141074, 0.215051, 0.258375, 0.329191, 0.447309, 0.643872, 0.971272", \
            "0.182713, 0.261765, 0.305409, 0.37618, 0.494262, 0.690822, 1.01823", \
            "0.239063, 0.327914, 0.371874, 0.442934, 0.561436, 0.75786, 1.08519", \
            "0.313363, 0.419498, 0.464881, 0.535941, 0.653945, 0.850674, 1.17838", \
            "0.410345, 0.542805, 0.593665, 0.666962, 0.78537, 0.981888, 1.30923" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263216, 0.106726, 0.166413, 0.266897, 0.436323, 0.719125, 1.19054", \
            "0.0264998, 0.106787, 0.166433, 0.266901, 0.436324, 0.719126, 1.19054", \
            "0.0294567, 0.107128, 0.16656, 0.266934, 0.436329, 0.719128, 1.19054", \
            "0.0372821, 0.110011, 0.168136, 0.267566, 0.4364, 0.719133, 1.19055", \
            "0.0496806, 0.115875, 0.171696, 0.269836, 0.437853, 0.719869, 1.19058", \
            "0.0673368, 0.129489, 0.179908, 0.273602, 0.439764, 0.721517, 1.19212", \
            "0.0927427, 0.158201, 0.201713, 0.286789, 0.446068, 0.72446, 1.19432" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107016, 0.175282, 0.211786, 0.269609, 0.364924, 0.523071, 0.786249", \
            "0.134028, 0.20216, 0.238689, 0.296542, 0.391882, 0.550045, 0.813235", \
            "0.16235, 0.230486, 0.267044, 0.324929, 0.420301, 0.578489, 0.841696", \
            "0.206746, 0.278716, 0.315712, 0.373686, 0.469044, 0.627216, 0.890417", \
            "0.265505, 0.344548, 0.382403, 0.4412, 0.537487, 0.695744, 0.958801", \
            "0.340621, 0.432698, 0.472213, 0.531568, 0.62748, 0.786197, 1.05046", \
            "0.435746, 0.549188, 0.593455, 0.655738, 0.752782, 0.911458, 1.17496" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0267485, 0.0901231, 0.133849, 0.208059, 0.334751, 0.547829, 0.903827", \
            "0.0267642, 0.0901649, 0.13387, 0.208066, 0.334752, 0.547829, 0.903827", \
            "0.0274536, 0.0903184, 0.133942, 0.208093, 0.334759, 0.547828, 0.903826", \
            "0.0332319, 0.0933713, 0.135917, 0.209001, 0.334986, 0.547854, 0.903828", \
            "0.0430208, 0.0995021, 0.140789, 0.213166, 0.337859, 0.549422, 0.90408", \
            "0.0573534, 0.111728, 0.149458, 0.218074, 0.340955, 0.552539, 0.906968", \
            "0.0785686, 0.136367, 0.169875, 0.232434, 0.349297, 0.556343, 0.909813" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0054941, 0.00591471, 0.0059787, 0.00602035, 0.00604556, 0.00605929, 0.00606479", \
            "0.00527101, 0.0056166, 0.00569755, 0.00576079, 0.00580422, 0.00583035, 0.00584348", \
            "0.0052769, 0.00554948, 0.00563391, 0.00570855, 0.00576611, 0.00580453, 0.00582654", \
            "0.00551741, 0.005675, 0.00575314, 0.00583152, 0.00590064, 0.00595299, 0.00598697", \
            "0.00627149, 0.00625238, 0.00630975, 0.00637917, 0.00645027, 0.00651272, 0.00655977", \
            "0.00810432, 0.00780891, 0.00782605, 0.00786733, 0.00792432, 0.00798566, 0.0080405", \
            "0.012192, 0.0114522, 0.0113995, 0.0113835, 0.0114, 0.0114389, 0.0114871" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113226, 0.0117331, 0.011814, 0.011876, 0.0119229, 0.0119588, 0.0119875", \
            "0.0110975, 0.0114625, 0.011551, 0.011623, 0.0116784, 0.0117203, 0.0117529", \
            "0.0111138, 0.0114139, 0.0115078, 0.0115907, 0.0116575, 0.0117085, 0.0117475", \
            "0.0113667, 0.0115505, 0.0116411, 0.01173, 0.011808, 0.0118701, 0.0119177", \
            "0.0121076, 0.012117, 0.0121904, 0.0122741, 0.0123562, 0.0124277, 0.0124853", \
            "0.0138714, 0.0136195, 0.0136574, 0.0137196, 0.0137939, 0.0138672, 0.0139314", \
            "0.0177983, 0.0171434, 0.0171213, 0.0171379, 0.017184, 0.0172449, 0.0173077" \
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
            "0.066729, 0.221089, 0.32757, 0.503519, 0.797953, 1.28829, 2.10503", \
            "0.0936594, 0.248667, 0.355643, 0.532023, 0.826781, 1.31735, 2.13424", \
            "0.115315, 0.273062, 0.380172, 0.556766, 0.851747, 1.34249, 2.15952", \
            "0.144996, 0.3218, 0.42886, 0.605606, 0.900842, 1.39186, 2.20911", \
            "0.182219, 0.410398, 0.526654, 0.703753, 0.999177, 1.49048, 2.30804", \
            "0.228546, 0.538906, 0.686481, 0.893122, 1.19658, 1.68822, 2.50606", \
            "0.292769, 0.715119, 0.913323, 1.1822, 1.55513, 2.08457, 2.9035" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0633975, 0.277082, 0.42542, 0.670595, 1.08096, 1.76473, 2.9042", \
            "0.0642615, 0.276867, 0.425299, 0.670527, 1.08092, 1.76471, 2.90419", \
            "0.0742296, 0.276448, 0.425091, 0.670416, 1.08086, 1.76468, 2.90417", \
            "0.0949474, 0.284104, 0.426073, 0.670083, 1.08071, 1.7646, 2.90413", \
            "0.133549, 0.326399, 0.453052, 0.67964, 1.08026, 1.76439, 2.90403", \
            "0.203042, 0.42645, 0.552312, 0.752175, 1.11695, 1.76939, 2.90375", \
            "0.311199, 0.593429, 0.740748, 0.95761, 1.29178, 1.87503, 2.93426" \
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
            "0.00942892, 0.0095977, 0.00939157, 0.00874313, 0.00722088, 0.0042133, -0.00121035", \
            "0.00909344, 0.00940721, 0.009296, 0.00875681, 0.00734336, 0.0044287, -0.000925005", \
            "0.00902307, 0.00929391, 0.00923375, 0.00878071, 0.00747078, 0.00465235, -0.00062529", \
            "0.0090277, 0.00919064, 0.00917395, 0.00884212, 0.0077115, 0.00508061, -3.89111e-05", \
            "0.00932379, 0.00923593, 0.00921761, 0.009008, 0.00814479, 0.00585416, 0.00105583", \
            "0.0105878, 0.00983638, 0.00969091, 0.0094946, 0.00891297, 0.00715487, 0.00297581", \
            "0.0141016, 0.0120743, 0.0115373, 0.0110236, 0.0104363, 0.00922287, 0.00605493" \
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
            "0.0735818, 0.227363, 0.333711, 0.509419, 0.803484, 1.29349, 2.11008", \
            "0.101758, 0.256079, 0.362593, 0.538436, 0.832604, 1.32267, 2.13931", \
            "0.124993, 0.281144, 0.387743, 0.563678, 0.857925, 1.34806, 2.16474", \
            "0.158378, 0.330407, 0.437157, 0.613235, 0.907616, 1.39786, 2.21462", \
            "0.201699, 0.421131, 0.535564, 0.712127, 1.00675, 1.49717, 2.31406", \
            "0.257021, 0.553648, 0.698874, 0.903518, 1.20494, 1.69579, 2.51283", \
            "0.335134, 0.736765, 0.930986, 1.19657, 1.56694, 2.09313, 2.9112" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062727, 0.276084, 0.424366, 0.66949, 1.07981, 1.76356, 2.90302", \
            "0.0638895, 0.276083, 0.424365, 0.66949, 1.07981, 1.76356, 2.90302", \
            "0.0722251, 0.276087, 0.424365, 0.669492, 1.07981, 1.76356, 2.90302", \
            "0.0944196, 0.283318, 0.425674, 0.669493, 1.07982, 1.76357, 2.90302", \
            "0.135871, 0.323663, 0.45164, 0.678919, 1.0799, 1.76357, 2.90303", \
            "0.20526, 0.424142, 0.548958, 0.749923, 1.11582, 1.76884, 2.90303", \
            "0.308842, 0.591508, 0.738179, 0.954368, 1.28826, 1.87334, 2.93346" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0476836, 0.140871, 0.204607, 0.309695, 0.485364, 0.777901, 1.26526", \
            "0.0764405, 0.170233, 0.234043, 0.339177, 0.51487, 0.80741, 1.29476", \
            "0.0991781, 0.198598, 0.262507, 0.367715, 0.543458, 0.83603, 1.3234", \
            "0.132578, 0.254618, 0.319469, 0.424883, 0.600759, 0.893415, 1.38083", \
            "0.177221, 0.345689, 0.425948, 0.539022, 0.715411, 1.00832, 1.49588", \
            "0.23431, 0.476423, 0.586978, 0.735041, 0.939724, 1.23747, 1.72559", \
            "0.307387, 0.652751, 0.811949, 1.02089, 1.29721, 1.66757, 2.18362" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386281, 0.160368, 0.244947, 0.384737, 0.618691, 1.00847, 1.65795", \
            "0.0424327, 0.160349, 0.244913, 0.384688, 0.618621, 1.00838, 1.65783", \
            "0.053667, 0.162033, 0.244939, 0.384689, 0.618617, 1.00837, 1.65782", \
            "0.0762367, 0.177748, 0.25291, 0.385964, 0.618621, 1.00837, 1.65781", \
            "0.116866, 0.22967, 0.295199, 0.411737, 0.626578, 1.00838, 1.65782", \
            "0.183348, 0.328718, 0.402067, 0.512363, 0.695654, 1.03895, 1.66035", \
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
            "0.0109021, 0.0109065, 0.01071, 0.010087, 0.00859656, 0.00561949, 0.000222515", \
            "0.0107682, 0.010848, 0.0107026, 0.0101529, 0.00874591, 0.00584517, 0.000507939", \
            "0.0107371, 0.0108196, 0.0107112, 0.010229, 0.00890791, 0.00609074, 0.000820879", \
            "0.0107544, 0.0108047, 0.0107406, 0.0103669, 0.00920667, 0.00655906, 0.00143335", \
            "0.0110207, 0.0109102, 0.0108622, 0.0106169, 0.0097175, 0.00739474, 0.00257321", \
            "0.012195, 0.0115378, 0.0113824, 0.0111676, 0.0105605, 0.00877143, 0.00455851", \
            "0.0154981, 0.0137994, 0.0132699, 0.0127474, 0.0121436, 0.0109088, 0.00771244" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000927431, 0.000977368, 0.000992604, 0.00101034, 0.00103009, 0.00105138, 0.00107357", \
            "0.000741111, 0.000850817, 0.000877452, 0.000902803, 0.000927771, 0.000952351, 0.000976799", \
            "0.000698774, 0.000810094, 0.00084237, 0.000873594, 0.000902559, 0.000929768, 0.000955888", \
            "0.0007508, 0.000800031, 0.000827114, 0.000855863, 0.000885642, 0.000913742, 0.000940201", \
            "0.00113496, 0.000958028, 0.000936673, 0.000928011, 0.000928488, 0.000937676, 0.000951551", \
            "0.00244397, 0.00169481, 0.00151351, 0.00135702, 0.00123337, 0.00114336, 0.00108552", \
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
            "0.0368933, 0.129085, 0.192697, 0.29779, 0.473658, 0.766638, 1.25467", \
            "0.0653836, 0.159838, 0.223622, 0.328857, 0.504827, 0.797876, 1.28596", \
            "0.0847434, 0.190697, 0.254454, 0.359704, 0.535706, 0.828782, 1.31688", \
            "0.11115, 0.252517, 0.317014, 0.422045, 0.597932, 0.890958, 1.37904", \
            "0.145375, 0.346723, 0.434193, 0.54834, 0.723538, 1.01612, 1.50392", \
            "0.187541, 0.472752, 0.598958, 0.762166, 0.974198, 1.26817, 1.75475", \
            "0.236041, 0.634721, 0.81532, 1.05131, 1.35756, 1.74949, 2.26071" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0390635, 0.160088, 0.244433, 0.383973, 0.617654, 1.00715, 1.65633", \
            "0.0496533, 0.160089, 0.24444, 0.383973, 0.617654, 1.00715, 1.65633", \
            "0.0686793, 0.163152, 0.244423, 0.383981, 0.617661, 1.00715, 1.65632", \
            "0.100212, 0.187791, 0.256663, 0.385535, 0.617667, 1.00716, 1.65633", \
            "0.150408, 0.261183, 0.317533, 0.422469, 0.627792, 1.00717, 1.65635", \
            "0.230052, 0.386852, 0.460568, 0.561245, 0.723575, 1.04676, 1.658", \
            "0.358484, 0.583917, 0.689093, 0.82785, 1.01361, 1.27727, 1.78173" \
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
            "0.00119068, 0.00135879, 0.00137505, 0.0013857, 0.00139255, 0.00139678, 0.00139937", \
            "0.000971932, 0.00126197, 0.00131633, 0.00135709, 0.00138536, 0.00140387, 0.00141557", \
            "0.000993011, 0.00120384, 0.0012686, 0.00132232, 0.00136298, 0.00139075, 0.00140875", \
            "0.00122831, 0.001204, 0.00124847, 0.00129804, 0.00134216, 0.00137626, 0.00139984", \
            "0.00194082, 0.00146985, 0.00141613, 0.00139487, 0.00139557, 0.00140551, 0.00141647", \
            "0.00368161, 0.00247652, 0.00219401, 0.00195709, 0.00177903, 0.00165773, 0.00157859", \
            "0.00758897, 0.00524809, 0.00454347, 0.00385179, 0.00322243, 0.00270163, 0.00230213" \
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
