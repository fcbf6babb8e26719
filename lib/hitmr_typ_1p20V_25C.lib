/* hitmr Liberty, written by hitmr.views.liberty from ngspice runs of the extracted netlists */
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
    area : 25.4016;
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
            "0.102151, 0.174783, 0.218365, 0.289448, 0.407812, 0.604609, 0.93225", \
            "0.131769, 0.204215, 0.247802, 0.318916, 0.437304, 0.634105, 0.961728", \
            "0.162183, 0.234503, 0.278093, 0.349229, 0.467662, 0.664503, 0.992157", \
            "0.21159, 0.287055, 0.330686, 0.401793, 0.520226, 0.717095, 1.04478", \
            "0.279861, 0.362139, 0.406076, 0.477487, 0.59626, 0.793059, 1.12073", \
            "0.370454, 0.466307, 0.510902, 0.58206, 0.700541, 0.897783, 1.22583", \
            "0.490148, 0.608089, 0.65598, 0.727986, 0.846317, 1.04324, 1.3712" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256456, 0.107743, 0.167733, 0.268372, 0.437799, 0.720549, 1.19193", \
            "0.0256386, 0.107744, 0.167712, 0.268332, 0.437745, 0.720474, 1.19183", \
            "0.0262542, 0.107806, 0.167727, 0.268329, 0.437739, 0.720465, 1.19182", \
            "0.0319055, 0.109584, 0.168633, 0.268599, 0.437792, 0.720488, 1.19183", \
            "0.0417102, 0.113921, 0.171494, 0.27064, 0.439115, 0.721146, 1.19193", \
            "0.0559885, 0.123877, 0.177182, 0.273363, 0.440947, 0.722998, 1.19357", \
            "0.0759633, 0.145589, 0.192422, 0.281868, 0.444922, 0.725351, 1.19597" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.128818, 0.199619, 0.236729, 0.295038, 0.390708, 0.549137, 0.812571", \
            "0.154734, 0.225403, 0.262521, 0.321108, 0.416668, 0.574932, 0.838337", \
            "0.183083, 0.253632, 0.290768, 0.349122, 0.444826, 0.603269, 0.866691", \
            "0.232878, 0.306377, 0.343741, 0.402182, 0.497915, 0.65638, 0.91982", \
            "0.300305, 0.381029, 0.419518, 0.478918, 0.575562, 0.734053, 0.99743", \
            "0.387041, 0.480713, 0.520937, 0.580981, 0.677468, 0.83669, 1.10135", \
            "0.497961, 0.611386, 0.656005, 0.718669, 0.815956, 0.974931, 1.23897" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293032, 0.0927153, 0.136228, 0.210121, 0.336498, 0.549373, 0.905299", \
            "0.0292976, 0.092731, 0.136218, 0.21085, 0.336214, 0.549293, 0.905188", \
            "0.0294483, 0.0928172, 0.136262, 0.210103, 0.336443, 0.549289, 0.90518", \
            "0.03437, 0.095, 0.137531, 0.210673, 0.336644, 0.549347, 0.905195", \
            "0.0440903, 0.10164, 0.143013, 0.215069, 0.339454, 0.550787, 0.905483", \
            "0.0584322, 0.113939, 0.151853, 0.220411, 0.343072, 0.554325, 0.908642", \
            "0.0783932, 0.136894, 0.170774, 0.233504, 0.350438, 0.55773, 0.911645" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00655324, 0.00699557, 0.00709886, 0.00717968, 0.00724088, 0.00728728, 0.00732302", \
            "0.00620096, 0.00658907, 0.00669549, 0.00678715, 0.0068584, 0.00691056, 0.0069485", \
            "0.00609951, 0.00641608, 0.0065232, 0.0066234, 0.00670873, 0.00677379, 0.00682063", \
            "0.00620592, 0.00641059, 0.00650769, 0.0066104, 0.00670672, 0.00678656, 0.0068469", \
            "0.00680647, 0.0068522, 0.00692655, 0.00701804, 0.00711528, 0.00720538, 0.0072802", \
            "0.00843612, 0.00825353, 0.00828955, 0.00835273, 0.00843528, 0.00852435, 0.00860781", \
            "0.0121958, 0.0116587, 0.0116353, 0.0116474, 0.0116931, 0.0117619, 0.0118404" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150942, 0.0155434, 0.0156555, 0.0157491, 0.0158274, 0.0158944, 0.0159545", \
            "0.0147515, 0.0151533, 0.0152651, 0.0146623, 0.0146975, 0.0155013, 0.0155557", \
            "0.0147079, 0.0150482, 0.0151622, 0.0152665, 0.0153544, 0.0154257, 0.0154845", \
            "0.0149144, 0.0151292, 0.0152374, 0.0153469, 0.0154458, 0.0155289, 0.0155963", \
            "0.0156219, 0.0156507, 0.0157369, 0.0158388, 0.0159426, 0.0160353, 0.0161129", \
            "0.017341, 0.0171022, 0.0171493, 0.0172248, 0.0173178, 0.0174124, 0.017498", \
            "0.0211368, 0.0204981, 0.0204819, 0.0205079, 0.0205676, 0.0206471, 0.0207308" \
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
            "0.103536, 0.176137, 0.219706, 0.290781, 0.409137, 0.605925, 0.933553", \
            "0.132126, 0.204505, 0.248089, 0.319189, 0.437565, 0.63436, 0.961981", \
            "0.159594, 0.231782, 0.275376, 0.346506, 0.464918, 0.661744, 0.989387", \
            "0.204444, 0.2797, 0.323403, 0.394545, 0.512981, 0.709844, 1.03751", \
            "0.270146, 0.351301, 0.395393, 0.466776, 0.585454, 0.78228, 1.10996", \
            "0.359917, 0.452948, 0.497936, 0.569438, 0.688, 0.885098, 1.21297", \
            "0.48093, 0.594085, 0.642124, 0.714849, 0.833712, 1.03084, 1.35875" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256383, 0.107732, 0.167716, 0.268347, 0.437766, 0.720507, 1.19188", \
            "0.0249383, 0.107741, 0.167711, 0.268332, 0.437743, 0.72047, 1.19183", \
            "0.0256378, 0.107816, 0.167737, 0.268338, 0.437745, 0.720469, 1.19183", \
            "0.0302216, 0.109373, 0.168548, 0.268621, 0.437816, 0.720503, 1.19184", \
            "0.0378006, 0.11329, 0.171112, 0.270263, 0.438797, 0.721014, 1.19195", \
            "0.050417, 0.122023, 0.17654, 0.273133, 0.440516, 0.722421, 1.19311", \
            "0.0685097, 0.140833, 0.190125, 0.281311, 0.444853, 0.725034, 1.19527" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.130743, 0.201503, 0.238602, 0.296904, 0.392563, 0.550974, 0.814383", \
            "0.158215, 0.22883, 0.265885, 0.32407, 0.41954, 0.577743, 0.84095", \
            "0.182898, 0.253471, 0.290553, 0.348767, 0.444262, 0.602482, 0.8657", \
            "0.223935, 0.29762, 0.335046, 0.393433, 0.488989, 0.647241, 0.910474", \
            "0.280421, 0.361214, 0.400064, 0.459525, 0.555888, 0.714271, 0.97748", \
            "0.356131, 0.446981, 0.487564, 0.548507, 0.64532, 0.804212, 1.06825", \
            "0.457393, 0.566008, 0.610662, 0.674191, 0.772536, 0.932078, 1.19614" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0292955, 0.0927049, 0.13621, 0.210092, 0.336454, 0.549312, 0.905218", \
            "0.0288203, 0.0925088, 0.135921, 0.209648, 0.335872, 0.548676, 0.904598", \
            "0.0289927, 0.0925883, 0.135964, 0.209667, 0.33588, 0.548679, 0.904599", \
            "0.0327124, 0.0948072, 0.137388, 0.210367, 0.336147, 0.548761, 0.90463", \
            "0.0400271, 0.101322, 0.142837, 0.214598, 0.338748, 0.550072, 0.904973", \
            "0.0517948, 0.111324, 0.150803, 0.221283, 0.34297, 0.553143, 0.907326", \
            "0.0692206, 0.130938, 0.167637, 0.232845, 0.350904, 0.55797, 0.911042" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0057266, 0.0061615, 0.00626231, 0.00634235, 0.00640392, 0.00645103, 0.00648744", \
            "0.00491204, 0.00585395, 0.00595819, 0.00604552, 0.00611333, 0.00616374, 0.00620108", \
            "0.00482974, 0.00571205, 0.00581829, 0.00591407, 0.00599287, 0.00605278, 0.00609665", \
            "0.00539082, 0.00564141, 0.00574315, 0.00584525, 0.00593642, 0.0060102, 0.00606544", \
            "0.00576786, 0.00587753, 0.005961, 0.00605782, 0.00615584, 0.00624327, 0.00631383", \
            "0.00706389, 0.00696662, 0.00701586, 0.00708892, 0.00717752, 0.00726915, 0.00735214", \
            "0.0103498, 0.00994286, 0.0099384, 0.00996712, 0.0100249, 0.0101011, 0.0101835" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0158222, 0.0162589, 0.0163672, 0.0164576, 0.0165326, 0.0165963, 0.0166533", \
            "0.015654, 0.0160557, 0.0161495, 0.0162228, 0.0162775, 0.016318, 0.0163492", \
            "0.0155869, 0.015948, 0.016047, 0.0161286, 0.016191, 0.0162374, 0.0162726", \
            "0.0155963, 0.0158695, 0.015971, 0.0160617, 0.0161357, 0.0161918, 0.0162341", \
            "0.0158676, 0.0159896, 0.0160823, 0.0161778, 0.0162627, 0.0163323, 0.0163858", \
            "0.017355, 0.0172394, 0.0173033, 0.0170348, 0.0171224, 0.0172014, 0.0172669", \
            "0.0207276, 0.0202711, 0.0202799, 0.020326, 0.0204005, 0.0204874, 0.0205737" \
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
            "0.0923545, 0.164345, 0.20771, 0.278578, 0.39674, 0.59335, 0.920809", \
            "0.122538, 0.194323, 0.237721, 0.30864, 0.426851, 0.623496, 0.950976", \
            "0.152479, 0.224351, 0.267748, 0.338694, 0.456949, 0.653636, 0.981147", \
            "0.198456, 0.27392, 0.317464, 0.388349, 0.506571, 0.70327, 1.0308", \
            "0.26101, 0.343875, 0.387658, 0.458828, 0.577423, 0.77397, 1.10143", \
            "0.342877, 0.440348, 0.484978, 0.556245, 0.674326, 0.871112, 1.19884", \
            "0.448175, 0.570276, 0.620279, 0.69404, 0.812484, 1.00894, 1.33629" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02493, 0.107128, 0.167104, 0.267755, 0.437225, 0.720013, 1.19141", \
            "0.0249468, 0.107156, 0.167115, 0.267758, 0.437225, 0.720013, 1.19141", \
            "0.0262817, 0.107291, 0.167155, 0.267763, 0.437224, 0.720011, 1.19141", \
            "0.0323044, 0.109426, 0.168283, 0.268144, 0.437249, 0.72001, 1.19141", \
            "0.0425271, 0.114063, 0.171246, 0.270198, 0.43857, 0.72065, 1.19142", \
            "0.0574519, 0.125101, 0.177667, 0.274896, 0.440617, 0.722143, 1.19295", \
            "0.079307, 0.150138, 0.204375, 0.288678, 0.44708, 0.725044, 1.1949" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116504, 0.189026, 0.226905, 0.285567, 0.381126, 0.539228, 0.802306", \
            "0.143303, 0.215687, 0.253598, 0.312295, 0.407884, 0.566006, 0.829096", \
            "0.171803, 0.243979, 0.281938, 0.340685, 0.436312, 0.594462, 0.857571", \
            "0.218782, 0.294082, 0.332468, 0.391383, 0.487046, 0.645191, 0.908299", \
            "0.281286, 0.364375, 0.404298, 0.464447, 0.56119, 0.719378, 0.982349", \
            "0.361131, 0.458682, 0.501295, 0.562866, 0.659719, 0.818569, 1.08279", \
            "0.46236, 0.583021, 0.631942, 0.697948, 0.796826, 0.955712, 1.21907" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0288145, 0.0956236, 0.138307, 0.211031, 0.336277, 0.548473, 0.904211", \
            "0.0288251, 0.0956932, 0.13834, 0.211042, 0.336279, 0.548474, 0.904211", \
            "0.0291721, 0.0959317, 0.138473, 0.211101, 0.336299, 0.548479, 0.904213", \
            "0.0347999, 0.0993168, 0.140615, 0.212111, 0.336647, 0.548556, 0.904221", \
            "0.0448748, 0.107891, 0.147541, 0.217624, 0.340089, 0.550218, 0.904471", \
            "0.0596706, 0.123859, 0.159651, 0.22527, 0.3449, 0.554117, 0.907547", \
            "0.0813635, 0.153069, 0.185054, 0.244002, 0.355959, 0.558982, 0.910628" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00628129, 0.00671023, 0.00679547, 0.00685754, 0.00690034, 0.00692858, 0.00694617", \
            "0.00606967, 0.00643763, 0.0065317, 0.00660929, 0.00666648, 0.00670482, 0.00672864", \
            "0.00603896, 0.00633492, 0.00643106, 0.00651926, 0.00659102, 0.0066425, 0.00667599", \
            "0.00621407, 0.00640034, 0.0064888, 0.00658026, 0.0066635, 0.00672991, 0.0067766", \
            "0.00686569, 0.0068949, 0.00696219, 0.0070442, 0.00712967, 0.00720668, 0.00726765", \
            "0.00853418, 0.00833244, 0.00836285, 0.0080988, 0.00816086, 0.00822798, 0.00863789", \
            "0.0123788, 0.0118087, 0.0115663, 0.0115523, 0.0115724, 0.0116157, 0.0116695" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125493, 0.0128455, 0.0129185, 0.0129694, 0.0130026, 0.0130235, 0.0130363", \
            "0.0123122, 0.0125512, 0.0126338, 0.0126965, 0.01274, 0.0127679, 0.0127854", \
            "0.0123121, 0.0125001, 0.0125888, 0.0126638, 0.0127198, 0.0127577, 0.012782", \
            "0.0125501, 0.012643, 0.0127267, 0.0128075, 0.0128751, 0.0129247, 0.0129581", \
            "0.0132744, 0.0132271, 0.0132897, 0.0133625, 0.0134336, 0.0134922, 0.0135356", \
            "0.015013, 0.0147643, 0.0147816, 0.0148263, 0.0148846, 0.0149432, 0.0149926", \
            "0.0188998, 0.01834, 0.0182795, 0.0182636, 0.0182825, 0.0183211, 0.0183649" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00378447;
      rise_capacitance : 0.0037581;
      fall_capacitance : 0.00381084;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00431624;
      rise_capacitance : 0.00436078;
      fall_capacitance : 0.00427171;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00192234;
      rise_capacitance : 0.00185309;
      fall_capacitance : 0.00199159;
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
            "0.0777355, 0.23446, 0.341301, 0.517405, 0.81178, 1.30202, 2.1188", \
            "0.103322, 0.261257, 0.368732, 0.545396, 0.840202, 1.33074, 2.1477", \
            "0.130866, 0.288841, 0.39639, 0.573255, 0.868298, 1.35904, 2.17615", \
            "0.171009, 0.346225, 0.453309, 0.629994, 0.925095, 1.416, 2.23328", \
            "0.224842, 0.458463, 0.570544, 0.746124, 1.04045, 1.53101, 2.3482", \
            "0.29648, 0.61703, 0.772266, 0.979971, 1.27517, 1.76377, 2.57967", \
            "0.39342, 0.824898, 1.04003, 1.33087, 1.71987, 2.23666, 3.04841" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.069668, 0.283621, 0.432092, 0.677426, 1.08798, 1.77198, 2.91171", \
            "0.0713946, 0.283565, 0.432024, 0.677339, 1.08787, 1.77184, 2.91152", \
            "0.0848325, 0.28356, 0.432018, 0.677335, 1.08786, 1.77182, 2.9115", \
            "0.11671, 0.29269, 0.432827, 0.677329, 1.08785, 1.77181, 2.91148", \
            "0.164755, 0.349196, 0.468102, 0.687465, 1.08785, 1.7718, 2.91148", \
            "0.235644, 0.484308, 0.601874, 0.785122, 1.13175, 1.77478, 2.91147", \
            "0.343477, 0.687823, 0.848919, 1.06443, 1.36822, 1.91316, 2.94129" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0487382, 0.142572, 0.206384, 0.311519, 0.487216, 0.779765, 1.26713", \
            "0.0787303, 0.173229, 0.237286, 0.342617, 0.518452, 0.811087, 1.29849", \
            "0.102951, 0.203938, 0.268026, 0.373423, 0.549327, 0.842016, 1.32946", \
            "0.13697, 0.26631, 0.330387, 0.435642, 0.611494, 0.904179, 1.39163", \
            "0.182151, 0.365643, 0.44981, 0.561687, 0.736949, 1.02926, 1.51649", \
            "0.239861, 0.499628, 0.620666, 0.779524, 0.988134, 1.28115, 1.76723", \
            "0.311182, 0.673797, 0.8466, 1.07575, 1.37641, 1.76412, 2.27305" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0397749, 0.161445, 0.246013, 0.385791, 0.619733, 1.0095, 1.65896", \
            "0.0451521, 0.16142, 0.245982, 0.385749, 0.619674, 1.00942, 1.65886", \
            "0.0612754, 0.163091, 0.245989, 0.385751, 0.619671, 1.00942, 1.65885", \
            "0.0893133, 0.18428, 0.255653, 0.386656, 0.619669, 1.00942, 1.65885", \
            "0.134067, 0.25398, 0.312439, 0.420363, 0.628299, 1.00942, 1.65886", \
            "0.203785, 0.375894, 0.452038, 0.55481, 0.720289, 1.04652, 1.66015", \
            "0.313839, 0.565669, 0.675264, 0.817522, 1.00607, 1.27264, 1.78062" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113795, 0.0115831, 0.0116096, 0.0116308, 0.0116656, 0.0117067, 0.0117429", \
            "0.0109105, 0.0113126, 0.0114176, 0.0115099, 0.011598, 0.011672, 0.0117281", \
            "0.0108783, 0.0111765, 0.0112964, 0.0114171, 0.0115346, 0.0116324, 0.0117053", \
            "0.0110691, 0.0111164, 0.0112002, 0.0113141, 0.0114476, 0.0115692, 0.0116643", \
            "0.0117176, 0.0113733, 0.0113329, 0.0113471, 0.0114224, 0.0115252, 0.0116245", \
            "0.0133308, 0.0124115, 0.0121458, 0.011918, 0.0117705, 0.0117097, 0.0117112", \
            "0.0169657, 0.015212, 0.0145808, 0.0139197, 0.0132982, 0.0127777, 0.0123996" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00191325, 0.00202826, 0.00204154, 0.00205258, 0.0020716, 0.00209535, 0.00211949", \
            "0.00152279, 0.00185577, 0.00192277, 0.00197768, 0.00202887, 0.00207266, 0.00210942", \
            "0.00144219, 0.0017554, 0.00184361, 0.0019223, 0.00199335, 0.0020516, 0.00209814", \
            "0.00156545, 0.00169285, 0.00177432, 0.00186252, 0.00194968, 0.00202286, 0.0020812", \
            "0.00216562, 0.00188575, 0.00187765, 0.00191, 0.00196557, 0.00202554, 0.00208135", \
            "0.00378268, 0.00283979, 0.00260659, 0.00242289, 0.00230221, 0.00223876, 0.00221372", \
            "0.00750704, 0.00563518, 0.00498021, 0.00432221, 0.00372808, 0.00325174, 0.00290354" \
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
            "0.0761141, 0.230937, 0.33752, 0.513443, 0.807699, 1.29787, 2.11461", \
            "0.103356, 0.257724, 0.364255, 0.540113, 0.834303, 1.32451, 2.14126", \
            "0.126681, 0.282716, 0.389336, 0.565292, 0.859557, 1.3497, 2.16639", \
            "0.160431, 0.331929, 0.438698, 0.6148, 0.909203, 1.39947, 2.21624", \
            "0.206072, 0.422806, 0.537099, 0.713663, 1.00831, 1.49875, 2.31565", \
            "0.27061, 0.557712, 0.701546, 0.90528, 1.20649, 1.69735, 2.51441", \
            "0.358783, 0.747027, 0.938266, 1.20142, 1.57008, 2.09518, 2.91293" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0696283, 0.283611, 0.432091, 0.677435, 1.088, 1.77201, 2.91175", \
            "0.066093, 0.278349, 0.426629, 0.671755, 1.08787, 1.77184, 2.91154", \
            "0.0743522, 0.278351, 0.426629, 0.671757, 1.08208, 1.76583, 2.90529", \
            "0.096764, 0.285533, 0.427918, 0.671757, 1.08209, 1.76583, 2.90529", \
            "0.144543, 0.325763, 0.453818, 0.681152, 1.08216, 1.76584, 2.9053", \
            "0.210225, 0.432076, 0.557174, 0.758448, 1.11802, 1.77109, 2.90529", \
            "0.308992, 0.597094, 0.74491, 0.961977, 1.29645, 1.88205, 2.94221" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0494887, 0.141901, 0.205617, 0.310686, 0.48634, 0.778862, 1.26621", \
            "0.0797793, 0.172275, 0.235839, 0.340763, 0.516278, 0.808676, 1.29591", \
            "0.102887, 0.200849, 0.264504, 0.369495, 0.545065, 0.837496, 1.32475", \
            "0.136207, 0.256956, 0.321528, 0.426729, 0.602433, 0.894958, 1.38227", \
            "0.179726, 0.34779, 0.427912, 0.540811, 0.717043, 1.00985, 1.49732", \
            "0.237675, 0.478137, 0.588402, 0.73643, 0.941165, 1.23886, 1.72694", \
            "0.311901, 0.655062, 0.813842, 1.02243, 1.29849, 1.66865, 2.18478" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0366472, 0.161435, 0.246006, 0.385786, 0.619729, 1.0095, 1.65896", \
            "0.0397598, 0.158152, 0.242644, 0.382323, 0.616139, 1.00577, 1.65508", \
            "0.0502018, 0.159499, 0.242649, 0.382324, 0.616145, 1.00577, 1.65508", \
            "0.071939, 0.174485, 0.250015, 0.383386, 0.616147, 1.00578, 1.65509", \
            "0.118255, 0.225705, 0.291536, 0.408472, 0.623698, 1.00578, 1.6551", \
            "0.185458, 0.329677, 0.402902, 0.508505, 0.692094, 1.03576, 1.65748", \
            "0.288549, 0.49616, 0.590257, 0.720522, 0.911854, 1.20931, 1.75007" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116119, 0.0116527, 0.0116573, 0.0116628, 0.0116866, 0.0117209, 0.0117532", \
            "0.0109531, 0.011074, 0.0111077, 0.0111396, 0.0116073, 0.0116464, 0.0116803", \
            "0.0109148, 0.0110275, 0.0110687, 0.01111, 0.0111448, 0.0111697, 0.0111823", \
            "0.0109261, 0.0109894, 0.0110279, 0.0110729, 0.0111154, 0.0111485, 0.0111681", \
            "0.0117935, 0.0110745, 0.011074, 0.0110892, 0.0111149, 0.0111415, 0.0111609", \
            "0.0131296, 0.0123542, 0.012156, 0.0119873, 0.0113398, 0.011282, 0.0112448", \
            "0.0164495, 0.0147631, 0.0141918, 0.013622, 0.0131109, 0.0126862, 0.0123598" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000387604, 0.00117981, 0.00118201, 0.0011855, 0.00119942, 0.0012198, 0.00124181", \
            "0.000261335, 0.000362312, 0.00038264, 0.000399809, 0.000413956, 0.000426221, 0.000437427", \
            "0.00022271, 0.000331097, 0.000358526, 0.000382148, 0.00040215, 0.000417962, 0.00043177", \
            "0.00024583, 0.000312535, 0.000339415, 0.000366445, 0.000389875, 0.000409758, 0.000426052", \
            "0.0013139, 0.000422617, 0.000414617, 0.000414477, 0.000420375, 0.00042827, 0.000437251", \
            "0.00259729, 0.00184855, 0.00166976, 0.000778082, 0.000678094, 0.000604879, 0.000554244", \
            "0.00588196, 0.00416858, 0.00361309, 0.00306867, 0.0025766, 0.00216808, 0.00111194" \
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
            "0.0649716, 0.219934, 0.326446, 0.502269, 0.796414, 1.28647, 2.10309", \
            "0.09183, 0.247266, 0.354166, 0.530344, 0.824768, 1.31502, 2.13178", \
            "0.118034, 0.275311, 0.382197, 0.558461, 0.85301, 1.34338, 2.16022", \
            "0.154432, 0.333224, 0.439639, 0.615646, 0.910128, 1.40053, 2.21745", \
            "0.202681, 0.444115, 0.557343, 0.732318, 1.02599, 1.51592, 2.33261", \
            "0.266693, 0.597958, 0.755816, 0.965716, 1.2612, 1.7492, 2.56452", \
            "0.352102, 0.798235, 1.01729, 1.31182, 1.70391, 2.22245, 3.03373" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0649988, 0.278349, 0.426631, 0.671756, 1.08208, 1.76583, 2.90529", \
            "0.068653, 0.278349, 0.426629, 0.671755, 1.08208, 1.76583, 2.90529", \
            "0.0844501, 0.278337, 0.426629, 0.671756, 1.08208, 1.76583, 2.90529", \
            "0.116052, 0.289407, 0.427995, 0.671755, 1.08208, 1.76584, 2.90529", \
            "0.163596, 0.348611, 0.465758, 0.683262, 1.08208, 1.76584, 2.9053", \
            "0.235618, 0.484408, 0.602073, 0.78374, 1.12824, 1.76931, 2.90529", \
            "0.35045, 0.688733, 0.849604, 1.06501, 1.36785, 1.91044, 2.93633" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0421523, 0.134614, 0.198166, 0.303076, 0.478581, 0.770972, 1.2582", \
            "0.0720893, 0.165418, 0.229123, 0.334162, 0.509762, 0.802218, 1.28949", \
            "0.0943022, 0.196286, 0.259969, 0.365019, 0.540648, 0.833129, 1.32042", \
            "0.124906, 0.258569, 0.322521, 0.427368, 0.602883, 0.895312, 1.38258", \
            "0.164709, 0.355336, 0.44089, 0.553626, 0.728488, 1.02048, 1.50747", \
            "0.213754, 0.484792, 0.608292, 0.769204, 0.979398, 1.27252, 1.75831", \
            "0.269465, 0.650567, 0.827697, 1.06064, 1.36434, 1.75429, 2.26424" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0366459, 0.158153, 0.242641, 0.38232, 0.61614, 1.00577, 1.65508", \
            "0.0444286, 0.158151, 0.242643, 0.382323, 0.616139, 1.00577, 1.65508", \
            "0.0613661, 0.160541, 0.242633, 0.382325, 0.616144, 1.00577, 1.65508", \
            "0.0897113, 0.183642, 0.253722, 0.383575, 0.616145, 1.00578, 1.65509", \
            "0.134987, 0.254977, 0.312812, 0.419147, 0.625631, 1.00578, 1.6551", \
            "0.207176, 0.377762, 0.453578, 0.55596, 0.719851, 1.04435, 1.65661", \
            "0.324378, 0.570522, 0.678824, 0.820081, 1.00781, 1.2731, 1.77903" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00822916, 0.00840999, 0.00844034, 0.00846736, 0.00848891, 0.00850342, 0.00850885", \
            "0.0079866, 0.00824424, 0.00832052, 0.0083887, 0.0084424, 0.00847958, 0.00850005", \
            "0.00801332, 0.00816669, 0.00824664, 0.00832849, 0.00839871, 0.00845051, 0.00848181", \
            "0.00824351, 0.00817123, 0.00821258, 0.00827801, 0.00835007, 0.00841204, 0.00845497", \
            "0.00891671, 0.0084759, 0.00840404, 0.00837359, 0.00838204, 0.00841336, 0.00844588", \
            "0.0105649, 0.00952888, 0.0092461, 0.00899025, 0.00878881, 0.00865721, 0.00858333", \
            "0.014354, 0.0123158, 0.0116657, 0.0109888, 0.0103377, 0.00977018, 0.00932836" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00174219, 0.00187146, 0.00189015, 0.00190506, 0.00191739, 0.0019287, 0.00193912", \
            "0.00154233, 0.00178625, 0.00183825, 0.00188022, 0.00191228, 0.00193654, 0.00195552", \
            "0.0015396, 0.00173381, 0.00179517, 0.00184865, 0.00189209, 0.00192447, 0.00194937", \
            "0.00173326, 0.00173671, 0.00177971, 0.00182887, 0.00187443, 0.00191235, 0.00194172", \
            "0.00238877, 0.00199535, 0.00194776, 0.00192948, 0.00193201, 0.00194473, 0.00196043", \
            "0.00406112, 0.00297967, 0.00271498, 0.00248947, 0.00231824, 0.0022007, 0.00212543", \
            "0.00789959, 0.00570948, 0.00503702, 0.00436986, 0.00375686, 0.00324618, 0.00285219" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00389998;
      rise_capacitance : 0.00387028;
      fall_capacitance : 0.00392968;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00445787;
      rise_capacitance : 0.00451312;
      fall_capacitance : 0.00440262;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00189996;
      rise_capacitance : 0.00182116;
      fall_capacitance : 0.00197877;
      max_transition : 2.5074;
    }
  }
  cell (hitmr_stbuf_1) {
    area : 25.4016;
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
            "0.113247, 0.184289, 0.227809, 0.299135, 0.418202, 0.616431, 0.946698", \
            "0.151029, 0.221985, 0.265499, 0.336853, 0.455958, 0.654213, 0.984491", \
            "0.194512, 0.265325, 0.308798, 0.380174, 0.499321, 0.697625, 1.02794", \
            "0.281912, 0.352842, 0.39628, 0.46763, 0.586809, 0.78515, 1.11552", \
            "0.440227, 0.514453, 0.558104, 0.629355, 0.74844, 0.946806, 1.27704", \
            "0.727398, 0.805372, 0.849257, 0.920783, 1.04025, 1.23855, 1.56881", \
            "1.23985, 1.32237, 1.36655, 1.43803, 1.55731, 1.75596, 2.08696" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025695, 0.109014, 0.170191, 0.272797, 0.44537, 0.733133, 1.2127", \
            "0.0257877, 0.109046, 0.170206, 0.272802, 0.445372, 0.733132, 1.2127", \
            "0.025825, 0.109074, 0.170216, 0.272805, 0.445374, 0.733135, 1.2127", \
            "0.0270564, 0.109213, 0.17026, 0.272809, 0.445372, 0.733136, 1.2127", \
            "0.031722, 0.1114, 0.171444, 0.273267, 0.445382, 0.733114, 1.21269", \
            "0.0367194, 0.114294, 0.173569, 0.274959, 0.446611, 0.733792, 1.21274", \
            "0.0421961, 0.118014, 0.17596, 0.276248, 0.447782, 0.73528, 1.21419" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.146421, 0.21487, 0.251268, 0.308828, 0.403811, 0.561657, 0.824567", \
            "0.18097, 0.249307, 0.285716, 0.343293, 0.438291, 0.596147, 0.859063", \
            "0.224468, 0.292731, 0.329126, 0.386728, 0.481746, 0.639619, 0.902547", \
            "0.315048, 0.38323, 0.41963, 0.477233, 0.572313, 0.730224, 0.993178", \
            "0.487717, 0.558315, 0.594896, 0.652541, 0.747616, 0.905571, 1.16839", \
            "0.798559, 0.873306, 0.910852, 0.96926, 1.06498, 1.22288, 1.48556", \
            "1.34305, 1.42257, 1.46095, 1.51983, 1.61552, 1.774, 2.03781" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293415, 0.0921115, 0.135564, 0.209572, 0.336252, 0.549495, 0.905687", \
            "0.0294671, 0.0921762, 0.135602, 0.209588, 0.336258, 0.549495, 0.905686", \
            "0.0295069, 0.0922183, 0.135623, 0.2096, 0.33626, 0.549497, 0.905687", \
            "0.0296317, 0.0922911, 0.135667, 0.209617, 0.336266, 0.549499, 0.905691", \
            "0.0333086, 0.0940882, 0.136709, 0.210028, 0.33636, 0.549503, 0.90569", \
            "0.0382345, 0.0985488, 0.140644, 0.213308, 0.338353, 0.550409, 0.905736", \
            "0.0439519, 0.103634, 0.144715, 0.216086, 0.340628, 0.552867, 0.907978" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00817656, 0.00863535, 0.0087506, 0.00883841, 0.0088992, 0.00893924, 0.00896465", \
            "0.00826386, 0.0086837, 0.00879769, 0.00889386, 0.00896568, 0.00901306, 0.00904186", \
            "0.00948012, 0.00985061, 0.00995416, 0.0100551, 0.0101384, 0.0102004, 0.0102405", \
            "0.0121169, 0.0124229, 0.0125173, 0.012613, 0.0127026, 0.0127775, 0.0128348", \
            "0.017325, 0.017563, 0.0176495, 0.0177403, 0.0178284, 0.0179119, 0.0179554", \
            "0.0273734, 0.0275404, 0.0276279, 0.0277179, 0.0278087, 0.0278938, 0.0279605", \
            "0.0443933, 0.0444766, 0.0445521, 0.0446404, 0.0447326, 0.0448229, 0.0449097" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015582, 0.016051, 0.0161568, 0.0162371, 0.0162971, 0.0163435, 0.0163822", \
            "0.0154398, 0.0158691, 0.0159772, 0.0160628, 0.0161277, 0.016177, 0.016217", \
            "0.0166167, 0.0170126, 0.0171172, 0.0172093, 0.0172811, 0.0173364, 0.0173806", \
            "0.0194227, 0.0197686, 0.0198705, 0.0199646, 0.0200473, 0.0201139, 0.0201669", \
            "0.0249674, 0.0252353, 0.0253353, 0.025432, 0.0255199, 0.0255973, 0.0256406", \
            "0.035346, 0.0355288, 0.0356279, 0.0357287, 0.0358242, 0.0359065, 0.0359551", \
            "0.0523706, 0.0524422, 0.0525294, 0.0526278, 0.0527272, 0.0528186, 0.0528982" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00496715;
      rise_capacitance : 0.00499209;
      fall_capacitance : 0.0049422;
      max_transition : 2.5074;
    }
  }
}
