/* hitmr Liberty, written by hitmr.views.liberty from ngspice runs of the extracted netlists */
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
    area : 25.4016;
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
            "0.166924, 0.281476, 0.350092, 0.462007, 0.648329, 0.958047, 1.47359", \
            "0.1969, 0.311329, 0.379947, 0.491866, 0.678169, 0.987843, 1.50332", \
            "0.227898, 0.342114, 0.410735, 0.522683, 0.709028, 1.01873, 1.53422", \
            "0.290888, 0.405133, 0.473743, 0.58573, 0.772129, 1.08189, 1.59743", \
            "0.390116, 0.511305, 0.580289, 0.692183, 0.878545, 1.1883, 1.70386", \
            "0.525877, 0.662344, 0.731765, 0.844056, 1.03107, 1.34087, 1.85629", \
            "0.704671, 0.870822, 0.942614, 1.05496, 1.24129, 1.55134, 2.06776" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0412616, 0.168693, 0.261931, 0.418371, 0.681715, 1.12113, 1.85364", \
            "0.0412441, 0.168656, 0.261869, 0.41828, 0.681592, 1.12098, 1.85347", \
            "0.041243, 0.168673, 0.261865, 0.418263, 0.681567, 1.12094, 1.85342", \
            "0.0431406, 0.168827, 0.261891, 0.418242, 0.68154, 1.12091, 1.85337", \
            "0.054737, 0.172937, 0.264143, 0.4192, 0.681697, 1.12095, 1.85338", \
            "0.0746664, 0.182488, 0.270068, 0.423266, 0.684554, 1.12268, 1.85381", \
            "0.103768, 0.205763, 0.284534, 0.43033, 0.688474, 1.12641, 1.85725" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.203436, 0.318129, 0.379373, 0.476388, 0.636239, 0.901255, 1.342", \
            "0.229916, 0.345857, 0.408023, 0.505267, 0.664675, 0.928982, 1.36897", \
            "0.258612, 0.373583, 0.435768, 0.533038, 0.69247, 0.956793, 1.39679", \
            "0.318527, 0.432853, 0.494138, 0.591213, 0.75111, 1.01613, 1.45681", \
            "0.417136, 0.538559, 0.600589, 0.697867, 0.857765, 1.12278, 1.56348", \
            "0.547693, 0.684251, 0.748063, 0.846705, 1.00795, 1.27356, 1.71403", \
            "0.711774, 0.87576, 0.94358, 1.04385, 1.2048, 1.47057, 1.91278" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0473353, 0.151402, 0.223907, 0.347147, 0.557503, 0.911084, 1.50165", \
            "0.0473155, 0.154827, 0.226136, 0.347629, 0.556364, 0.909043, 1.49937", \
            "0.0473235, 0.154827, 0.226132, 0.347623, 0.556362, 0.909043, 1.49937", \
            "0.0480314, 0.151616, 0.223951, 0.347066, 0.557331, 0.910833, 1.50132", \
            "0.0591408, 0.157103, 0.22747, 0.348759, 0.557839, 0.910957, 1.50135", \
            "0.0790137, 0.170076, 0.237356, 0.356477, 0.563286, 0.914161, 1.50251", \
            "0.108192, 0.196529, 0.256826, 0.368102, 0.569927, 0.91974, 1.50798" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00551365, 0.00588409, 0.00596634, 0.0060398, 0.00609663, 0.00613877, 0.0061682", \
            "0.00530903, 0.00566168, 0.00574647, 0.00581975, 0.00587773, 0.00591918, 0.00594726", \
            "0.00519885, 0.00551765, 0.0056034, 0.00567978, 0.00574475, 0.00579153, 0.00582258", \
            "0.00512806, 0.00538728, 0.00547321, 0.00555291, 0.00562886, 0.00568676, 0.00572579", \
            "0.0052556, 0.00542758, 0.00550455, 0.00558542, 0.00566273, 0.00573173, 0.00578195", \
            "0.00581071, 0.00586043, 0.00591977, 0.00599234, 0.00606703, 0.0061347, 0.00619607", \
            "0.00724104, 0.00711277, 0.00714201, 0.00719178, 0.00725775, 0.00732577, 0.00737312" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0120708, 0.0124701, 0.0125675, 0.0126516, 0.0127251, 0.0127907, 0.0128511", \
            "0.0118575, 0.0116819, 0.0117405, 0.011779, 0.0118019, 0.0118145, 0.0118206", \
            "0.0117696, 0.0115748, 0.0116366, 0.01168, 0.011707, 0.0117223, 0.0117302", \
            "0.0117456, 0.0120271, 0.012123, 0.0122137, 0.0122942, 0.0123623, 0.0124204", \
            "0.0119318, 0.0121071, 0.0121946, 0.0122869, 0.0123747, 0.0124515, 0.0125163", \
            "0.0125247, 0.0125508, 0.0126178, 0.0127, 0.0127873, 0.0128703, 0.0129417", \
            "0.0139443, 0.0137593, 0.0137914, 0.0138482, 0.0139224, 0.0140018, 0.014078" \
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
            "0.169369, 0.283871, 0.352471, 0.464373, 0.650681, 0.960384, 1.47591", \
            "0.200709, 0.315144, 0.383742, 0.495645, 0.681935, 0.9916, 1.50707", \
            "0.230576, 0.344847, 0.413453, 0.525384, 0.711707, 1.0214, 1.53687", \
            "0.289376, 0.403601, 0.472234, 0.584201, 0.770582, 1.08033, 1.59584", \
            "0.384655, 0.504998, 0.573978, 0.685958, 0.872342, 1.1821, 1.69767", \
            "0.522296, 0.655405, 0.725094, 0.83749, 1.02429, 1.33408, 1.8495", \
            "0.709908, 0.868562, 0.940744, 1.05369, 1.24034, 1.55038, 2.06635" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0412504, 0.168672, 0.261901, 0.41833, 0.681663, 1.12107, 1.85358", \
            "0.0412428, 0.168647, 0.261859, 0.418266, 0.681569, 1.12095, 1.85343", \
            "0.0401646, 0.168663, 0.26186, 0.41826, 0.681562, 1.12093, 1.8534", \
            "0.0418177, 0.168818, 0.261906, 0.418264, 0.681553, 1.12092, 1.85339", \
            "0.050836, 0.172281, 0.263775, 0.419044, 0.681727, 1.12099, 1.85342", \
            "0.0665037, 0.180726, 0.269222, 0.422456, 0.683835, 1.12219, 1.85379", \
            "0.0922979, 0.200348, 0.282111, 0.429458, 0.687751, 1.12525, 1.85626" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.206486, 0.321106, 0.382331, 0.479325, 0.639149, 0.904125, 1.34482", \
            "0.237725, 0.35216, 0.413253, 0.50998, 0.669418, 0.933971, 1.37423", \
            "0.265988, 0.380355, 0.441468, 0.538205, 0.697657, 0.962224, 1.40249", \
            "0.319615, 0.434033, 0.495196, 0.59199, 0.751504, 1.01611, 1.4564", \
            "0.406053, 0.527448, 0.58957, 0.686725, 0.846336, 1.11098, 1.55129", \
            "0.52314, 0.659353, 0.723968, 0.822891, 0.983668, 1.24884, 1.68902", \
            "0.674957, 0.832821, 0.901557, 1.00374, 1.16547, 1.43096, 1.87213" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0473203, 0.151369, 0.223857, 0.347074, 0.557403, 0.910957, 1.5015", \
            "0.0465915, 0.150956, 0.223244, 0.346168, 0.556242, 0.909676, 1.50019", \
            "0.0465984, 0.150984, 0.223258, 0.346172, 0.556245, 0.909677, 1.50019", \
            "0.0472876, 0.1512, 0.223376, 0.346224, 0.556266, 0.909686, 1.50019", \
            "0.0553502, 0.156431, 0.226872, 0.348053, 0.5569, 0.909868, 1.50027", \
            "0.0709266, 0.169454, 0.237295, 0.355676, 0.561807, 0.912494, 1.50133", \
            "0.0957161, 0.190869, 0.258704, 0.370137, 0.570226, 0.917813, 1.50542" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00490195, 0.00526765, 0.00534848, 0.00542156, 0.00547853, 0.00552108, 0.00555093", \
            "0.00472042, 0.0050744, 0.00515647, 0.00522749, 0.00528397, 0.00532498, 0.00535286", \
            "0.00420143, 0.00497058, 0.00505418, 0.00512711, 0.00518864, 0.00523324, 0.0052632", \
            "0.00413169, 0.00485308, 0.0049397, 0.00501536, 0.00508668, 0.00513983, 0.00517607", \
            "0.00460529, 0.00481016, 0.00489134, 0.00497326, 0.00504724, 0.00511179, 0.00515858", \
            "0.00493955, 0.00503432, 0.00509934, 0.00517627, 0.00525315, 0.00531975, 0.00537794", \
            "0.00603587, 0.00597149, 0.00600948, 0.00606597, 0.00613661, 0.00620788, 0.00625602" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012624, 0.0130145, 0.0131091, 0.0131907, 0.0132617, 0.0133248, 0.0133828", \
            "0.0125161, 0.0128684, 0.0129435, 0.0130018, 0.0130458, 0.0130791, 0.0131054", \
            "0.0124561, 0.0127917, 0.0128686, 0.0129297, 0.0129762, 0.0130114, 0.0130389", \
            "0.0124056, 0.0126999, 0.0127806, 0.0128489, 0.0129033, 0.0129443, 0.0129757", \
            "0.0124173, 0.0126346, 0.0127163, 0.0127924, 0.0128565, 0.0129067, 0.0129449", \
            "0.0126396, 0.012731, 0.012802, 0.0128791, 0.0129526, 0.0130132, 0.0130607", \
            "0.0138628, 0.0137639, 0.0134976, 0.0135578, 0.0136278, 0.0136954, 0.0137522" \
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
            "0.150693, 0.264219, 0.332449, 0.44395, 0.629858, 0.939164, 1.45429", \
            "0.181292, 0.294694, 0.362949, 0.474487, 0.660421, 0.969743, 1.48487", \
            "0.212699, 0.325887, 0.394156, 0.505747, 0.691739, 1.00111, 1.51627", \
            "0.274298, 0.388133, 0.4564, 0.568015, 0.754068, 1.0635, 1.57872", \
            "0.366781, 0.488306, 0.557127, 0.668653, 0.854579, 1.16396, 1.67918", \
            "0.491377, 0.62952, 0.698728, 0.810583, 0.997103, 1.30653, 1.82148", \
            "0.653295, 0.823484, 0.896304, 1.00939, 1.19503, 1.50419, 2.01969" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0401387, 0.167631, 0.260777, 0.417164, 0.680509, 1.11994, 1.85246", \
            "0.0401444, 0.167647, 0.260782, 0.417164, 0.680509, 1.11994, 1.85246", \
            "0.0401954, 0.167681, 0.260791, 0.417168, 0.68051, 1.11994, 1.85246", \
            "0.0434822, 0.168015, 0.260889, 0.41717, 0.680501, 1.11994, 1.85245", \
            "0.0558252, 0.17284, 0.263591, 0.418355, 0.680649, 1.11992, 1.85245", \
            "0.0766709, 0.183249, 0.269954, 0.42248, 0.683525, 1.12161, 1.85284", \
            "0.10719, 0.209118, 0.295403, 0.434787, 0.688439, 1.12469, 1.85532" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.184459, 0.302456, 0.364726, 0.46201, 0.621427, 0.885739, 1.32573", \
            "0.211722, 0.32941, 0.391707, 0.489014, 0.648448, 0.912769, 1.35277", \
            "0.241002, 0.358646, 0.420984, 0.518336, 0.677809, 0.942159, 1.38218", \
            "0.300696, 0.418002, 0.480438, 0.57787, 0.737414, 1.00182, 1.44188", \
            "0.393405, 0.518235, 0.581987, 0.679835, 0.839373, 1.10372, 1.54375", \
            "0.514437, 0.656087, 0.72242, 0.82227, 0.983331, 1.2484, 1.68804", \
            "0.665435, 0.837626, 0.910114, 1.01327, 1.17483, 1.43984, 1.88103" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0465912, 0.155809, 0.226691, 0.347882, 0.556445, 0.909056, 1.49937", \
            "0.0465923, 0.155848, 0.226705, 0.347887, 0.556446, 0.909057, 1.49937", \
            "0.0466175, 0.155942, 0.226752, 0.347901, 0.55645, 0.909057, 1.49937", \
            "0.0481705, 0.156552, 0.227084, 0.348045, 0.556497, 0.909069, 1.49937", \
            "0.0602035, 0.1645, 0.232374, 0.350836, 0.557379, 0.909216, 1.49939", \
            "0.0808472, 0.18195, 0.245668, 0.360671, 0.564067, 0.912803, 1.50059", \
            "0.111143, 0.2164, 0.272388, 0.377686, 0.573419, 0.919068, 1.50579" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0052699, 0.00561401, 0.00567757, 0.00572517, 0.00575801, 0.00577712, 0.00578418", \
            "0.00514053, 0.00546586, 0.00553444, 0.00558593, 0.00562276, 0.00564402, 0.00565193", \
            "0.00506936, 0.00536028, 0.00543237, 0.0054905, 0.0055361, 0.00556427, 0.00557673", \
            "0.00504771, 0.00528197, 0.00535645, 0.00542088, 0.00547848, 0.00551794, 0.00553924", \
            "0.00521859, 0.00536949, 0.00543744, 0.00550677, 0.0055669, 0.00561799, 0.00565014", \
            "0.00580544, 0.00583722, 0.00588872, 0.00595173, 0.00601489, 0.00606507, 0.00610777", \
            "0.00726713, 0.00712149, 0.00682946, 0.00686366, 0.00691145, 0.00695934, 0.00698033" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101073, 0.0103308, 0.0103863, 0.0104245, 0.0104493, 0.0104644, 0.0104729", \
            "0.00994531, 0.0101333, 0.0101928, 0.0102349, 0.0102624, 0.0102791, 0.0102886", \
            "0.00988424, 0.0100409, 0.0101056, 0.0101556, 0.0101901, 0.0102119, 0.0102248", \
            "0.0098866, 0.00999275, 0.0100624, 0.0101224, 0.0101684, 0.0101998, 0.0102194", \
            "0.0100874, 0.01011, 0.0101746, 0.0102385, 0.0102938, 0.0103352, 0.0103634", \
            "0.0106889, 0.0105936, 0.0106387, 0.0106949, 0.0107516, 0.0108002, 0.0108363", \
            "0.0121316, 0.011875, 0.0118825, 0.0119125, 0.0119567, 0.0120034, 0.012044" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00364571;
      rise_capacitance : 0.0036213;
      fall_capacitance : 0.00367012;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00413517;
      rise_capacitance : 0.00418049;
      fall_capacitance : 0.00408986;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00187331;
      rise_capacitance : 0.00180804;
      fall_capacitance : 0.00193859;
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
            "0.120243, 0.366035, 0.534224, 0.811586, 1.2753, 2.04758, 3.33423", \
            "0.145848, 0.394502, 0.563443, 0.841383, 1.3055, 2.07801, 3.36476", \
            "0.174633, 0.423098, 0.592395, 0.870712, 1.33515, 2.10789, 3.3948", \
            "0.230816, 0.481999, 0.651334, 0.929927, 1.39473, 2.1678, 3.45496", \
            "0.309931, 0.603677, 0.772067, 1.05017, 1.51492, 2.28818, 3.57558", \
            "0.414075, 0.825438, 1.0178, 1.29491, 1.75803, 2.53042, 3.81749", \
            "0.548829, 1.12788, 1.40243, 1.76561, 2.25191, 3.02051, 4.30487" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109589, 0.441983, 0.672594, 1.0536, 1.6911, 2.75307, 4.52243", \
            "0.109471, 0.441819, 0.67239, 1.05334, 1.69078, 2.7527, 4.52202", \
            "0.113733, 0.441795, 0.67236, 1.0533, 1.69073, 2.75263, 4.52194", \
            "0.142868, 0.441796, 0.672338, 1.05328, 1.6907, 2.75258, 4.52187", \
            "0.205141, 0.469344, 0.678861, 1.05325, 1.69067, 2.75254, 4.52183", \
            "0.300545, 0.597454, 0.768581, 1.09141, 1.69266, 2.75251, 4.52179", \
            "0.442718, 0.862464, 1.05276, 1.32291, 1.82499, 2.78034, 4.52174" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0770414, 0.232483, 0.338496, 0.513211, 0.805205, 1.29139, 2.1013", \
            "0.107157, 0.264041, 0.37036, 0.54529, 0.837417, 1.32366, 2.13359", \
            "0.13841, 0.295332, 0.401799, 0.576874, 0.869113, 1.35544, 2.16541", \
            "0.187565, 0.358878, 0.465306, 0.640434, 0.932763, 1.41916, 2.22919", \
            "0.255619, 0.485782, 0.594195, 0.768778, 1.06083, 1.54711, 2.35709", \
            "0.34487, 0.678193, 0.829519, 1.02823, 1.31898, 1.80412, 2.61342", \
            "0.457094, 0.937868, 1.15918, 1.44772, 1.82351, 2.32319, 3.12927" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0664835, 0.267389, 0.40695, 0.637566, 1.02346, 1.66629, 2.73732", \
            "0.0667823, 0.267305, 0.406841, 0.63742, 1.02327, 1.66607, 2.73708", \
            "0.0770618, 0.267297, 0.406827, 0.637405, 1.02325, 1.66604, 2.73704", \
            "0.109847, 0.272622, 0.406858, 0.637393, 1.02324, 1.66602, 2.73701", \
            "0.16625, 0.321705, 0.433503, 0.642762, 1.02322, 1.666, 2.73698", \
            "0.256155, 0.465043, 0.560906, 0.726032, 1.05363, 1.66635, 2.73696", \
            "0.396168, 0.706548, 0.838543, 1.01308, 1.26957, 1.77567, 2.75237" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0093019, 0.00939093, 0.0094006, 0.00940693, 0.00941821, 0.00944972, 0.00948304", \
            "0.00896447, 0.00924707, 0.00930326, 0.00934644, 0.00938784, 0.00943759, 0.00948109", \
            "0.00884542, 0.00914396, 0.00922424, 0.00929196, 0.00935463, 0.00941862, 0.00947128", \
            "0.00881138, 0.00902536, 0.00911654, 0.00920643, 0.00929542, 0.00938099, 0.00944892", \
            "0.0089668, 0.00898321, 0.00904007, 0.00911962, 0.00921921, 0.0093234, 0.00941031", \
            "0.00950085, 0.00921209, 0.00916857, 0.00916173, 0.00920651, 0.00928818, 0.00937421", \
            "0.0108304, 0.0100834, 0.00986284, 0.00966246, 0.0095231, 0.00946037, 0.00945522" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00188619, 0.00194002, 0.0019453, 0.00194923, 0.00195689, 0.00197881, 0.00200595", \
            "0.00163789, 0.00184994, 0.00188567, 0.00191281, 0.00193936, 0.00197309, 0.00200735", \
            "0.00152274, 0.00178051, 0.00183551, 0.00188001, 0.0019205, 0.00196329, 0.00200327", \
            "0.001469, 0.00169318, 0.00176503, 0.0018285, 0.00188755, 0.00194398, 0.00199322", \
            "0.00160923, 0.00166037, 0.00171693, 0.00178145, 0.00185083, 0.00191935, 0.00197881", \
            "0.00216709, 0.00188628, 0.00185409, 0.00185248, 0.0018829, 0.00193285, 0.00198532", \
            "0.00359438, 0.00280877, 0.00258198, 0.00238331, 0.00224291, 0.00216536, 0.00213234" \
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
            "0.117242, 0.361039, 0.52899, 0.806192, 1.26981, 2.04203, 3.32865", \
            "0.148159, 0.391403, 0.559499, 0.836781, 1.30042, 2.07262, 3.35918", \
            "0.176512, 0.419623, 0.587444, 0.864472, 1.32787, 2.1001, 3.38669", \
            "0.226329, 0.474218, 0.642192, 0.919391, 1.38294, 2.15502, 3.44143", \
            "0.29758, 0.581867, 0.750205, 1.0277, 1.49151, 2.26381, 3.55039", \
            "0.391802, 0.770318, 0.961488, 1.24315, 1.70764, 2.48038, 3.76727", \
            "0.51977, 1.0443, 1.296, 1.6434, 2.13878, 2.91315, 4.20079" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109512, 0.441975, 0.672606, 1.05363, 1.69115, 2.75313, 4.5225", \
            "0.102315, 0.44181, 0.672387, 1.05335, 1.6908, 2.75272, 4.52206", \
            "0.10464, 0.433638, 0.663874, 1.04445, 1.68146, 2.75265, 4.52197", \
            "0.122622, 0.433712, 0.663874, 1.04445, 1.68146, 2.7429, 4.51171", \
            "0.167946, 0.453733, 0.669849, 1.04445, 1.68146, 2.7429, 4.51171", \
            "0.263304, 0.546723, 0.734822, 1.0752, 1.68506, 2.7429, 4.51172", \
            "0.397194, 0.761263, 0.955939, 1.25628, 1.78568, 2.7704, 4.51172" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0779057, 0.231625, 0.337538, 0.512184, 0.804134, 1.29029, 2.10019", \
            "0.111786, 0.264897, 0.370467, 0.544777, 0.836569, 1.32269, 2.13254", \
            "0.142254, 0.295983, 0.401627, 0.575996, 0.867665, 1.35355, 2.1632", \
            "0.191473, 0.357104, 0.462921, 0.637427, 0.929198, 1.41515, 2.22483", \
            "0.261641, 0.475534, 0.584813, 0.759756, 1.05182, 1.53796, 2.34776", \
            "0.354556, 0.662303, 0.804955, 1.00174, 1.29606, 1.78284, 2.59301", \
            "0.477099, 0.930757, 1.13427, 1.40198, 1.76416, 2.27106, 3.08273" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0613884, 0.26737, 0.406936, 0.637557, 1.02345, 1.66629, 2.73732", \
            "0.0615451, 0.261873, 0.401239, 0.631608, 1.02327, 1.66607, 2.73708", \
            "0.0672036, 0.261873, 0.401243, 0.631613, 1.01721, 1.65972, 2.73703", \
            "0.0889455, 0.265496, 0.401313, 0.631614, 1.01721, 1.65972, 2.73041", \
            "0.133669, 0.299991, 0.420277, 0.63587, 1.01721, 1.65973, 2.73042", \
            "0.225437, 0.407498, 0.514019, 0.696535, 1.04042, 1.66044, 2.73042", \
            "0.359137, 0.616887, 0.739731, 0.920271, 1.20046, 1.74254, 2.74418" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00943174, 0.00944474, 0.00944521, 0.00944489, 0.00945126, 0.00947919, 0.00950966", \
            "0.00879314, 0.00933661, 0.00934863, 0.00935745, 0.00937375, 0.00940637, 0.00943862", \
            "0.00875358, 0.00884237, 0.0088658, 0.00889152, 0.00891365, 0.00938809, 0.00942179", \
            "0.00872281, 0.00880323, 0.0088325, 0.00886585, 0.00889536, 0.0089162, 0.00892442", \
            "0.00873411, 0.00877549, 0.00880047, 0.00883526, 0.00887043, 0.0088977, 0.00891202", \
            "0.00949698, 0.00884603, 0.00884019, 0.00885014, 0.00886988, 0.00889101, 0.00890438", \
            "0.0105594, 0.00994624, 0.00978764, 0.00964739, 0.00905105, 0.00900322, 0.00897069" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000614759, 0.00132406, 0.0013244, 0.00132488, 0.00133027, 0.00135065, 0.00137685", \
            "0.000530676, 0.000589404, 0.000599932, 0.00061255, 0.00123889, 0.00126306, 0.00129126", \
            "0.000492529, 0.000568784, 0.000584632, 0.000601832, 0.000618186, 0.000633062, 0.00127244", \
            "0.000463608, 0.000541162, 0.000562801, 0.00058585, 0.000607188, 0.00062577, 0.000642453", \
            "0.000494465, 0.000529714, 0.000549234, 0.000573121, 0.000597208, 0.000618802, 0.000637882", \
            "0.00143485, 0.000639753, 0.00062542, 0.000623211, 0.00062846, 0.000638285, 0.000650089", \
            "0.00252291, 0.00191794, 0.0017556, 0.00160874, 0.000871636, 0.00080587, 0.000761545" \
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
            "0.100367, 0.343622, 0.511284, 0.788164, 1.25144, 2.02332, 3.3096", \
            "0.127356, 0.372385, 0.540547, 0.817824, 1.28139, 2.05347, 3.33987", \
            "0.156934, 0.401467, 0.56983, 0.847335, 1.31111, 2.08333, 3.36984", \
            "0.209804, 0.461094, 0.62937, 0.906978, 1.37094, 2.14335, 3.43001", \
            "0.281475, 0.583522, 0.750884, 1.02791, 1.49164, 2.26405, 3.55079", \
            "0.374638, 0.801108, 0.996453, 1.2734, 1.73549, 2.50688, 3.7931", \
            "0.49478, 1.09432, 1.3739, 1.74139, 2.22999, 2.99769, 4.28112" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102296, 0.433637, 0.663874, 1.04445, 1.68146, 2.7429, 4.51171", \
            "0.101926, 0.433638, 0.663875, 1.04445, 1.68146, 2.7429, 4.51171", \
            "0.110008, 0.433638, 0.663874, 1.04445, 1.68146, 2.7429, 4.51171", \
            "0.143743, 0.433825, 0.663874, 1.04445, 1.68146, 2.7429, 4.51171", \
            "0.205433, 0.465499, 0.672208, 1.04445, 1.68146, 2.7429, 4.51171", \
            "0.300397, 0.598721, 0.766646, 1.08605, 1.68415, 2.7429, 4.51172", \
            "0.444924, 0.864193, 1.05443, 1.32287, 1.82101, 2.77266, 4.51172" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0661649, 0.219438, 0.325003, 0.499309, 0.790934, 1.27679, 2.08641", \
            "0.0968697, 0.251084, 0.356864, 0.531332, 0.823072, 1.309, 2.11867", \
            "0.127346, 0.282524, 0.388382, 0.562933, 0.85474, 1.34072, 2.15042", \
            "0.172484, 0.346358, 0.452076, 0.626593, 0.918415, 1.40442, 2.21415", \
            "0.23374, 0.472361, 0.581304, 0.755165, 1.04661, 1.53241, 2.34203", \
            "0.312399, 0.659632, 0.813708, 1.01461, 1.30501, 1.78956, 2.59842", \
            "0.408254, 0.910403, 1.13649, 1.42908, 1.80803, 2.30888, 3.11443" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0613891, 0.261874, 0.401238, 0.631607, 1.01721, 1.65972, 2.73041", \
            "0.0630643, 0.261873, 0.40124, 0.631608, 1.01721, 1.65972, 2.73041", \
            "0.0763495, 0.261871, 0.401243, 0.631614, 1.01721, 1.65972, 2.73041", \
            "0.110735, 0.268856, 0.40146, 0.631613, 1.01721, 1.65972, 2.73041", \
            "0.168004, 0.321692, 0.43103, 0.638085, 1.01721, 1.65972, 2.73042", \
            "0.259208, 0.467607, 0.562902, 0.724995, 1.04979, 1.66028, 2.73042", \
            "0.404043, 0.711041, 0.842214, 1.01586, 1.27009, 1.77281, 2.7468" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00672393, 0.00681631, 0.00683002, 0.00684698, 0.00686265, 0.00687356, 0.00687642", \
            "0.00653232, 0.00673496, 0.00677804, 0.00681807, 0.00685055, 0.00687278, 0.00688295", \
            "0.00647933, 0.00667129, 0.00672774, 0.00678223, 0.00682703, 0.00685827, 0.00687462", \
            "0.00650036, 0.00660576, 0.00666382, 0.00672887, 0.0067877, 0.00683186, 0.00685776", \
            "0.00668974, 0.00661713, 0.00664064, 0.00668851, 0.00674609, 0.00679782, 0.00683363", \
            "0.00724696, 0.00688119, 0.00681327, 0.00677977, 0.00677968, 0.00680106, 0.00682579", \
            "0.0086244, 0.00776206, 0.00752595, 0.00731131, 0.00713753, 0.00701881, 0.00694847" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00165297, 0.00172135, 0.00173066, 0.00174234, 0.00175468, 0.00176704, 0.00177972", \
            "0.0015145, 0.00168601, 0.00171623, 0.00174356, 0.00176677, 0.0017863, 0.00180352", \
            "0.00145936, 0.00164428, 0.00168615, 0.00172411, 0.00175565, 0.00178083, 0.00180175", \
            "0.00146865, 0.0015984, 0.00164637, 0.00169405, 0.00173542, 0.00176848, 0.00179495", \
            "0.00166007, 0.0016162, 0.00164229, 0.00168079, 0.00172135, 0.00175772, 0.00178796", \
            "0.00225615, 0.00188689, 0.00182608, 0.00179502, 0.00178834, 0.00179601, 0.0018103", \
            "0.00374092, 0.00283324, 0.00258585, 0.00236208, 0.00218622, 0.00206315, 0.00198377" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00375371;
      rise_capacitance : 0.00372612;
      fall_capacitance : 0.0037813;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00426362;
      rise_capacitance : 0.00431968;
      fall_capacitance : 0.00420756;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00185033;
      rise_capacitance : 0.00177574;
      fall_capacitance : 0.00192493;
      max_transition : 2.5074;
    }
  }
  cell (hitmr_stbuf_1) {
    area : 25.4016;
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
            "0.184003, 0.295391, 0.363528, 0.475237, 0.661767, 0.972351, 1.48985", \
            "0.219538, 0.330911, 0.399057, 0.510801, 0.697355, 1.00794, 1.52543", \
            "0.261283, 0.37254, 0.440653, 0.552421, 0.739021, 1.04965, 1.56717", \
            "0.350703, 0.461752, 0.529774, 0.641524, 0.828202, 1.13893, 1.65652", \
            "0.527813, 0.639756, 0.70773, 0.819425, 1.0061, 1.31692, 1.83458", \
            "0.844334, 0.962846, 1.03136, 1.1431, 1.3295, 1.64016, 2.15793", \
            "1.41821, 1.54432, 1.61325, 1.72522, 1.91217, 2.22315, 2.74051" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041373, 0.169726, 0.264191, 0.422733, 0.689447, 1.13421, 1.87543", \
            "0.0415262, 0.169772, 0.264212, 0.422737, 0.689446, 1.13421, 1.87543", \
            "0.0415805, 0.169801, 0.264223, 0.42274, 0.689447, 1.13421, 1.87542", \
            "0.0416654, 0.169851, 0.264242, 0.422746, 0.689451, 1.13421, 1.87542", \
            "0.0450274, 0.170272, 0.264377, 0.42276, 0.689444, 1.1342, 1.87543", \
            "0.0539912, 0.175089, 0.267253, 0.424085, 0.689794, 1.13415, 1.8754", \
            "0.0636961, 0.180978, 0.271421, 0.427188, 0.692316, 1.1359, 1.87607" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.229635, 0.340012, 0.40002, 0.49577, 0.65445, 0.918398, 1.35811", \
            "0.261963, 0.372309, 0.432359, 0.528135, 0.686831, 0.950784, 1.3905", \
            "0.302788, 0.413054, 0.473096, 0.568874, 0.727587, 0.991553, 1.43127", \
            "0.392817, 0.502939, 0.562937, 0.658741, 0.817514, 1.08154, 1.52128", \
            "0.575814, 0.685932, 0.745926, 0.841753, 1.00056, 1.26467, 1.70447", \
            "0.912799, 1.02888, 1.08977, 1.18569, 1.34439, 1.60844, 2.04832", \
            "1.51755, 1.64138, 1.70352, 1.80064, 1.96024, 2.22487, 2.66435" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047263, 0.150214, 0.222671, 0.346136, 0.556934, 0.910964, 1.50179", \
            "0.0474608, 0.15029, 0.222714, 0.346154, 0.556938, 0.910964, 1.50179", \
            "0.04753, 0.150336, 0.222739, 0.346161, 0.556942, 0.910964, 1.50179", \
            "0.0476039, 0.150407, 0.222781, 0.346178, 0.556946, 0.910967, 1.50179", \
            "0.0482888, 0.15061, 0.222884, 0.346218, 0.556953, 0.910965, 1.5018", \
            "0.0566663, 0.15563, 0.226143, 0.347808, 0.5573, 0.910951, 1.50177", \
            "0.0662391, 0.16351, 0.232856, 0.353291, 0.56148, 0.913277, 1.50263" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00672945, 0.00710555, 0.00719672, 0.0072717, 0.00732335, 0.00735602, 0.0073731", \
            "0.00640715, 0.00677005, 0.00686176, 0.00694185, 0.00699704, 0.0070303, 0.00704634", \
            "0.00672001, 0.00705925, 0.00714609, 0.00722907, 0.0072913, 0.00733061, 0.0073504", \
            "0.00782089, 0.00811807, 0.00819422, 0.00827278, 0.00834498, 0.00839753, 0.00842822", \
            "0.0101266, 0.0103747, 0.0104471, 0.010517, 0.0105914, 0.0106556, 0.0106977", \
            "0.0145789, 0.014774, 0.0148458, 0.0149148, 0.0149781, 0.0150422, 0.0150987", \
            "0.0230469, 0.0231879, 0.0232548, 0.023327, 0.0233953, 0.0234487, 0.0235027" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124898, 0.0129038, 0.0129948, 0.013066, 0.0131217, 0.0131669, 0.0132061", \
            "0.0120799, 0.0124715, 0.0125659, 0.0126397, 0.0126967, 0.012742, 0.0127806", \
            "0.0123805, 0.0127505, 0.0128438, 0.0129194, 0.0129793, 0.0130266, 0.0130663", \
            "0.0135493, 0.0138825, 0.013969, 0.0140481, 0.0141159, 0.0141703, 0.0142143", \
            "0.0160999, 0.0163829, 0.0164656, 0.0165461, 0.0166204, 0.0166839, 0.0167357", \
            "0.0209015, 0.0211167, 0.0211999, 0.0212785, 0.0213541, 0.0214221, 0.0214838", \
            "0.0297748, 0.0299184, 0.0299946, 0.0300764, 0.0301544, 0.0302253, 0.0302896" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00477501;
      rise_capacitance : 0.00480829;
      fall_capacitance : 0.00474173;
      max_transition : 2.5074;
    }
  }
}
