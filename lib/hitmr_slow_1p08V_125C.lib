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
            "0.18929, 0.30058, 0.361156, 0.457789, 0.617494, 0.882453, 1.32317", \
            "0.21547, 0.326611, 0.387485, 0.484142, 0.643411, 0.908289, 1.34891", \
            "0.244192, 0.355178, 0.41575, 0.512373, 0.672039, 0.93692, 1.37753", \
            "0.303729, 0.414787, 0.475411, 0.57208, 0.731797, 0.996716, 1.43734", \
            "0.397272, 0.515848, 0.577517, 0.674444, 0.834141, 1.09904, 1.53967", \
            "0.520367, 0.653353, 0.716263, 0.814349, 0.975434, 1.24122, 1.68163", \
            "0.67447, 0.833733, 0.900179, 0.999489, 1.16005, 1.42584, 1.86808" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0440414, 0.148037, 0.221088, 0.345023, 0.555952, 0.909808, 1.50043", \
            "0.0440069, 0.147962, 0.222807, 0.344997, 0.555738, 0.90955, 1.50015", \
            "0.0440245, 0.147995, 0.220972, 0.344835, 0.555694, 0.909485, 1.50006", \
            "0.0453445, 0.14827, 0.221096, 0.344866, 0.555677, 0.909447, 1.5", \
            "0.0566325, 0.154327, 0.22514, 0.347, 0.556308, 0.909595, 1.50004", \
            "0.0758687, 0.166099, 0.233946, 0.353984, 0.561874, 0.91316, 1.50151", \
            "0.103946, 0.190854, 0.251754, 0.364319, 0.567584, 0.918394, 1.5071" \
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
            "0.0113748, 0.0117673, 0.0118583, 0.0119374, 0.0120077, 0.0120716, 0.0121314", \
            "0.0111368, 0.0115022, 0.010649, 0.0106801, 0.0117322, 0.0117912, 0.0118467", \
            "0.0110467, 0.0113795, 0.0114685, 0.0115478, 0.0116162, 0.0116761, 0.011731", \
            "0.0110293, 0.0113001, 0.0113908, 0.0114762, 0.0115528, 0.0116184, 0.0116759", \
            "0.0112243, 0.0113948, 0.0114783, 0.0115659, 0.0116488, 0.0117217, 0.0117846", \
            "0.0118311, 0.0118584, 0.0119226, 0.012001, 0.0120844, 0.0121627, 0.0122312", \
            "0.0132674, 0.0130922, 0.0131244, 0.0131794, 0.0132503, 0.0133264, 0.0133986" \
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
            "0.184461, 0.295776, 0.363831, 0.475563, 0.661739, 0.971322, 1.48673", \
            "0.215377, 0.326581, 0.394651, 0.506115, 0.692018, 1.0015, 1.51691", \
            "0.273477, 0.385335, 0.453456, 0.564978, 0.750941, 1.0603, 1.57551", \
            "0.364228, 0.482583, 0.551031, 0.662605, 0.848559, 1.15795, 1.67324", \
            "0.493825, 0.624525, 0.693657, 0.805624, 0.991973, 1.30156, 1.81689", \
            "0.670218, 0.826132, 0.897502, 1.00996, 1.19623, 1.50586, 2.02127" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038375, 0.16659, 0.260265, 0.417008, 0.680481, 1.11994, 1.85247", \
            "0.0375691, 0.165794, 0.260203, 0.416922, 0.680362, 1.11979, 1.8523", \
            "0.037614, 0.165813, 0.259366, 0.416043, 0.679496, 1.11977, 1.85226", \
            "0.0397718, 0.166119, 0.259494, 0.416088, 0.679518, 1.11896, 1.85225", \
            "0.0482449, 0.169652, 0.261348, 0.416883, 0.679776, 1.11906, 1.85227", \
            "0.0642478, 0.177934, 0.266735, 0.420256, 0.682038, 1.1207, 1.85262", \
            "0.089452, 0.196837, 0.278987, 0.42695, 0.685679, 1.12321, 1.8544" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.185638, 0.29678, 0.357326, 0.45393, 0.613596, 0.878506, 1.31916", \
            "0.216199, 0.326879, 0.387336, 0.483926, 0.643565, 0.90843, 1.34903", \
            "0.244622, 0.355238, 0.415603, 0.511911, 0.671203, 0.935712, 1.37598", \
            "0.297656, 0.408627, 0.469056, 0.565422, 0.72476, 0.989304, 1.42956", \
            "0.380381, 0.49844, 0.559763, 0.656477, 0.815888, 1.08045, 1.52074", \
            "0.490986, 0.623425, 0.686948, 0.784937, 0.944977, 1.20981, 1.64997", \
            "0.637175, 0.791684, 0.858833, 0.959028, 1.11995, 1.3852, 1.82603" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0440148, 0.147982, 0.221, 0.344897, 0.55579, 0.909621, 1.50023", \
            "0.0432265, 0.147363, 0.220954, 0.344824, 0.555686, 0.909475, 1.50004", \
            "0.0432422, 0.147387, 0.220212, 0.343877, 0.554605, 0.908364, 1.50002", \
            "0.0445441, 0.147712, 0.220388, 0.343958, 0.554637, 0.908379, 1.49895", \
            "0.0526263, 0.152859, 0.223778, 0.345751, 0.555301, 0.908584, 1.49904", \
            "0.0678885, 0.165356, 0.233267, 0.352029, 0.558983, 0.910496, 1.49996", \
            "0.0924002, 0.186266, 0.249838, 0.363563, 0.566296, 0.91549, 1.50383" \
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
            "0.00380737, 0.00412593, 0.00475633, 0.00480811, 0.00481984, 0.00476576, 0.00460962", \
            "0.00376842, 0.00406722, 0.00413025, 0.0041713, 0.00417215, 0.00472082, 0.00457083", \
            "0.00373282, 0.00399328, 0.00406187, 0.00411485, 0.00413177, 0.00408266, 0.00455358", \
            "0.00376565, 0.00395955, 0.00402925, 0.00409451, 0.00413421, 0.00411621, 0.00462926", \
            "0.00468297, 0.00477305, 0.00483526, 0.00490839, 0.00498153, 0.00502352, 0.0049774", \
            "0.00580762, 0.0057443, 0.00578081, 0.00583481, 0.00590228, 0.00597026, 0.005999" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115494, 0.0119219, 0.0120095, 0.012087, 0.0121563, 0.0122195, 0.0122786", \
            "0.0112077, 0.0115386, 0.0119129, 0.0119866, 0.012051, 0.0121085, 0.012162", \
            "0.0111775, 0.0114936, 0.0115627, 0.0116184, 0.011662, 0.0116959, 0.0121198", \
            "0.011156, 0.0114356, 0.0115091, 0.0115716, 0.0116219, 0.0116609, 0.0116914", \
            "0.011193, 0.0114006, 0.0114764, 0.0115466, 0.011606, 0.0116529, 0.0116896", \
            "0.0118471, 0.0115354, 0.0116021, 0.0116741, 0.0117424, 0.0117985, 0.0118437", \
            "0.0129687, 0.0128733, 0.0129162, 0.0129793, 0.0130557, 0.0131342, 0.0132066" \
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
            "0.139107, 0.250522, 0.318545, 0.429947, 0.615805, 0.925082, 1.44019", \
            "0.169658, 0.280915, 0.348978, 0.460429, 0.646316, 0.955609, 1.47073", \
            "0.20116, 0.312211, 0.380296, 0.491797, 0.677741, 0.987079, 1.50223", \
            "0.261156, 0.373329, 0.441396, 0.552913, 0.738908, 1.04831, 1.5635", \
            "0.349054, 0.468507, 0.537137, 0.648655, 0.834501, 1.14382, 1.65902", \
            "0.466967, 0.602204, 0.670958, 0.782645, 0.969076, 1.27856, 1.79344", \
            "0.619859, 0.785918, 0.859128, 0.97171, 1.15721, 1.4663, 1.98173" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0375684, 0.166965, 0.259563, 0.416038, 0.679495, 1.11894, 1.85146", \
            "0.0375689, 0.165801, 0.259363, 0.416039, 0.679495, 1.11894, 1.85146", \
            "0.0376475, 0.165827, 0.259368, 0.416041, 0.679495, 1.11894, 1.85146", \
            "0.0417291, 0.166246, 0.259475, 0.416036, 0.67948, 1.11894, 1.85146", \
            "0.0537368, 0.170959, 0.262217, 0.417352, 0.679744, 1.11893, 1.85146", \
            "0.0739501, 0.180373, 0.267806, 0.421018, 0.682557, 1.12073, 1.85196", \
            "0.103555, 0.204564, 0.292153, 0.432405, 0.686919, 1.12361, 1.85435" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.169051, 0.283687, 0.345103, 0.441799, 0.600955, 0.865177, 1.30513", \
            "0.196569, 0.310897, 0.372342, 0.469064, 0.62824, 0.892473, 1.33243", \
            "0.226007, 0.340323, 0.401817, 0.498585, 0.657801, 0.922064, 1.36204", \
            "0.284852, 0.398961, 0.460563, 0.557409, 0.716689, 0.980996, 1.421", \
            "0.372394, 0.494445, 0.557522, 0.654864, 0.814105, 1.07833, 1.51829", \
            "0.48609, 0.624839, 0.690155, 0.789135, 0.949677, 1.21475, 1.65431", \
            "0.62761, 0.796613, 0.867807, 0.969774, 1.13062, 1.39533, 1.83629" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0432233, 0.152109, 0.223355, 0.345235, 0.554537, 0.907622, 1.49809", \
            "0.0432263, 0.15215, 0.223371, 0.345239, 0.554537, 0.907622, 1.49809", \
            "0.0432668, 0.152249, 0.223415, 0.345254, 0.554542, 0.907623, 1.49809", \
            "0.0457858, 0.153049, 0.223838, 0.345428, 0.554595, 0.907634, 1.49809", \
            "0.0576389, 0.161482, 0.229542, 0.348536, 0.555594, 0.907786, 1.49811", \
            "0.0776638, 0.178256, 0.241931, 0.357407, 0.561845, 0.911293, 1.49945", \
            "0.106981, 0.211752, 0.267552, 0.373414, 0.570232, 0.916834, 1.50424" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00502406, 0.00492916, 0.00497364, 0.00544155, 0.00542964, 0.00535169, 0.00517206", \
            "0.00489509, 0.00520436, 0.00526668, 0.00530497, 0.00530141, 0.00523058, 0.00505635", \
            "0.00482961, 0.0051058, 0.0051727, 0.00522116, 0.00523002, 0.0051705, 0.00500502", \
            "0.00482253, 0.00504545, 0.00511519, 0.0051744, 0.00520092, 0.00516111, 0.00501283", \
            "0.00501144, 0.00515441, 0.00521845, 0.00528355, 0.00533002, 0.00532044, 0.00520514", \
            "0.00561734, 0.00564647, 0.00569485, 0.00575407, 0.00581339, 0.00584336, 0.00578633", \
            "0.00710215, 0.00696054, 0.0066455, 0.00667691, 0.00672075, 0.00676435, 0.00677017" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00912059, 0.00929403, 0.0093416, 0.00937356, 0.00939384, 0.009406, 0.00941273", \
            "0.00896062, 0.00909734, 0.00914976, 0.00918623, 0.00920971, 0.00922378, 0.0092316", \
            "0.00890428, 0.00901179, 0.00907076, 0.0091156, 0.0091463, 0.00916561, 0.00917691", \
            "0.00891765, 0.00898057, 0.00904453, 0.00909915, 0.0091406, 0.00916861, 0.009186", \
            "0.00913078, 0.00911757, 0.00917721, 0.00923572, 0.00928598, 0.00932328, 0.00934844", \
            "0.0097467, 0.00962561, 0.0096675, 0.009719, 0.00977052, 0.00981426, 0.00984669", \
            "0.0112109, 0.0109418, 0.0109481, 0.0109751, 0.011015, 0.0110569, 0.0110929" \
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
            "0.116945, 0.362844, 0.531017, 0.808356, 1.27205, 2.04431, 3.33094", \
            "0.142436, 0.391257, 0.560201, 0.838134, 1.30223, 2.07473, 3.36147", \
            "0.17127, 0.419822, 0.589129, 0.867446, 1.33187, 2.1046, 3.3915", \
            "0.226629, 0.478696, 0.648036, 0.926636, 1.39144, 2.16451, 3.45166", \
            "0.303864, 0.600373, 0.76875, 1.04685, 1.5116, 2.28486, 3.57226", \
            "0.405359, 0.821098, 1.01432, 1.29157, 1.75469, 2.52708, 3.81415", \
            "0.536674, 1.1215, 1.39731, 1.76159, 2.24855, 3.01714, 4.30151" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.105215, 0.437553, 0.66814, 1.04912, 1.68659, 2.74852, 4.51785", \
            "0.105099, 0.437397, 0.667946, 1.04887, 1.68628, 2.74816, 4.51745", \
            "0.109885, 0.437374, 0.667918, 1.04883, 1.68623, 2.7481, 4.51737", \
            "0.139932, 0.437379, 0.667897, 1.04881, 1.6862, 2.74805, 4.51731", \
            "0.201141, 0.465594, 0.674675, 1.04878, 1.68617, 2.74802, 4.51726", \
            "0.294816, 0.594581, 0.765174, 1.08745, 1.68826, 2.74798, 4.51722", \
            "0.434395, 0.858661, 1.04962, 1.31982, 1.82127, 2.77608, 4.51718" \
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
            "0.00862908, 0.00795133, 0.00623003, 0.0023131, -0.00536761, -0.0191013, -0.0426612", \
            "0.00834596, 0.00800264, 0.00648471, 0.00278108, -0.00471963, -0.0183243, -0.0417999", \
            "0.00826053, 0.00803887, 0.00669343, 0.00319528, -0.00412044, -0.0175878, -0.0409715", \
            "0.00826407, 0.00812153, 0.0070545, 0.00394116, -0.00299562, -0.0161673, -0.0393487", \
            "0.00845808, 0.00830579, 0.007616, 0.00516919, -0.00100317, -0.0135228, -0.0362347", \
            "0.00903249, 0.00870172, 0.00836134, 0.00686546, 0.00212353, -0.00895055, -0.0305184", \
            "0.0104081, 0.00965046, 0.0093878, 0.00872163, 0.00605565, -0.00211791, -0.0208926" \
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
            "0.113634, 0.357361, 0.525274, 0.802435, 1.26601, 2.0382, 3.32478", \
            "0.145481, 0.388346, 0.556028, 0.833208, 1.29681, 2.06898, 3.35551", \
            "0.173982, 0.417021, 0.584816, 0.86182, 1.3252, 2.09714, 3.38347", \
            "0.223553, 0.471735, 0.639674, 0.916839, 1.38036, 2.15241, 3.43881", \
            "0.294013, 0.579458, 0.747768, 1.02522, 1.489, 2.26127, 3.54782", \
            "0.384189, 0.767497, 0.958969, 1.24073, 1.70519, 2.47789, 3.76475", \
            "0.508681, 1.03861, 1.29128, 1.64044, 2.13633, 2.91069, 4.1983" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.105125, 0.437509, 0.668106, 1.04909, 1.68657, 2.74852, 4.51785", \
            "0.0987765, 0.430115, 0.660352, 1.04886, 1.68627, 2.74815, 4.51744", \
            "0.101232, 0.430115, 0.660351, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.119372, 0.430207, 0.660351, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.164215, 0.450345, 0.66638, 1.04092, 1.67793, 2.73937, 4.50818", \
            "0.258406, 0.543534, 0.73153, 1.07178, 1.68156, 2.73937, 4.50819", \
            "0.390686, 0.757416, 0.952356, 1.24256, 1.78233, 2.76693, 4.50819" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.075686, 0.229931, 0.335881, 0.510562, 0.802544, 1.28873, 2.09865", \
            "0.109468, 0.26265, 0.368242, 0.542932, 0.834894, 1.32104, 2.13091", \
            "0.139719, 0.293691, 0.399344, 0.573717, 0.865521, 1.35168, 2.16155", \
            "0.188164, 0.35478, 0.460611, 0.635127, 0.926902, 1.41298, 2.22289", \
            "0.25696, 0.472963, 0.582483, 0.757444, 1.04951, 1.53569, 2.3457", \
            "0.34992, 0.659198, 0.802121, 0.999321, 1.29375, 1.78059, 2.59093", \
            "0.470744, 0.927597, 1.13169, 1.39986, 1.76208, 2.26902, 3.08076" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0591825, 0.265603, 0.405186, 0.635827, 1.02174, 1.6646, 2.73564", \
            "0.0594152, 0.259682, 0.405061, 0.635658, 1.02153, 1.66435, 2.73539", \
            "0.0654396, 0.259682, 0.399055, 0.629428, 1.02151, 1.66432, 2.73533", \
            "0.0872922, 0.263507, 0.39915, 0.629429, 1.01503, 1.6643, 2.7353", \
            "0.131739, 0.298487, 0.418483, 0.633833, 1.01503, 1.66428, 2.73528", \
            "0.222896, 0.414351, 0.512756, 0.694949, 1.03852, 1.66512, 2.73527", \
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
            "0.0089432, 0.00818549, 0.00647918, 0.00258585, -0.0050715, -0.0187871, -0.0423346", \
            "0.00859344, 0.00800804, 0.00645245, 0.00301406, -0.00448142, -0.0180778, -0.0415462", \
            "0.00856169, 0.00810542, 0.00670539, 0.00317964, -0.00414237, -0.0176074, -0.0409887", \
            "0.00854103, 0.0082622, 0.00714753, 0.00401179, -0.00292288, -0.0160821, -0.039252", \
            "0.00856327, 0.00845257, 0.00776652, 0.00535154, -0.000762591, -0.01322, -0.0358822", \
            "0.00918132, 0.00866161, 0.00840239, 0.00704922, 0.00251652, -0.00833715, -0.0297263", \
            "0.0102885, 0.00967203, 0.00948918, 0.0085825, 0.00630954, -0.00131482, -0.0195467" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000400246, 0.00108402, 0.00109855, 0.00111476, 0.00113263, 0.0011525, 0.00117469", \
            "0.000316286, 0.000384344, 0.00100566, 0.00102536, 0.00104527, 0.00106628, 0.00108927", \
            "0.000280337, 0.000364932, 0.000381909, 0.000395347, 0.00102567, 0.00104798, 0.00107154", \
            "0.000256364, 0.000339789, 0.000362538, 0.000381866, 0.000396665, 0.00103222, 0.00105681", \
            "0.000296299, 0.00033419, 0.000353849, 0.000373766, 0.000391217, 0.0010242, 0.0010484", \
            "0.00124881, 0.0010904, 0.000439025, 0.000431785, 0.000429914, 0.00105657, 0.00106731", \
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
            "0.0650696, 0.218484, 0.324062, 0.498377, 0.790007, 1.27587, 2.08549", \
            "0.0956984, 0.250092, 0.355896, 0.530382, 0.822133, 1.30807, 2.11774", \
            "0.125898, 0.281509, 0.387396, 0.561969, 0.853792, 1.33978, 2.14949", \
            "0.170241, 0.345316, 0.451063, 0.625609, 0.917453, 1.40347, 2.21321", \
            "0.230306, 0.471084, 0.580268, 0.754154, 1.04562, 1.53145, 2.34108", \
            "0.307286, 0.657559, 0.812176, 1.01351, 1.304, 1.78857, 2.59745", \
            "0.400857, 0.907148, 1.13402, 1.42727, 1.80675, 2.30787, 3.11344" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0591803, 0.259682, 0.39905, 0.629422, 1.01502, 1.65754, 2.72823", \
            "0.0610186, 0.259682, 0.399053, 0.629423, 1.01502, 1.65754, 2.72823", \
            "0.0746817, 0.259679, 0.399055, 0.629429, 1.01503, 1.65754, 2.72823", \
            "0.108798, 0.266813, 0.399292, 0.629428, 1.01503, 1.65755, 2.72824", \
            "0.165349, 0.32, 0.429102, 0.635992, 1.01503, 1.65755, 2.72824", \
            "0.255368, 0.465836, 0.561393, 0.723197, 1.04777, 1.65812, 2.72825", \
            "0.398435, 0.708624, 0.840253, 1.01423, 1.26843, 1.77088, 2.74469" \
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
            "0.00159032, 0.00167395, 0.00168491, 0.00169301, 0.0016991, 0.00170465, 0.001711", \
            "0.00144441, 0.00163673, 0.00166975, 0.00169446, 0.00171195, 0.00172482, 0.00173568", \
            "0.00138856, 0.00159359, 0.00163895, 0.00167498, 0.00170129, 0.00171998, 0.00173449", \
            "0.00140095, 0.00154612, 0.00159811, 0.00164488, 0.00168177, 0.00170869, 0.00172869", \
            "0.00160082, 0.00156352, 0.00159336, 0.00163163, 0.00166883, 0.00169968, 0.00172352", \
            "0.00221147, 0.00183811, 0.00177853, 0.00174656, 0.00173737, 0.00174056, 0.00174877", \
            "0.00370595, 0.0027863, 0.00253848, 0.00231563, 0.00213761, 0.00201088, 0.00192629" \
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
