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
  cell (hitmr_stbuf_1) {
    area : 39.9168;
    cell_footprint : "hitmr_stbuf_1";
    cell_leakage_power : 838.008;
    leakage_power () {
      value : 919.709;
      when : "!A";
    }
    leakage_power () {
      value : 756.307;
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
            "0.197723, 0.311717, 0.379685, 0.490829, 0.676343, 0.985243, 1.49996", \
            "0.234113, 0.348094, 0.416081, 0.527265, 0.712805, 1.02171, 1.53642", \
            "0.277723, 0.391628, 0.459591, 0.570796, 0.756375, 1.06531, 1.58004", \
            "0.36959, 0.483325, 0.551246, 0.662452, 0.848088, 1.15709, 1.67187", \
            "0.552334, 0.666299, 0.734197, 0.845413, 1.03111, 1.34021, 1.85501", \
            "0.882291, 1.00314, 1.07159, 1.18273, 1.36827, 1.67734, 2.19223", \
            "1.47243, 1.60204, 1.67109, 1.78273, 1.96887, 2.27814, 2.7928" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0430535, 0.169184, 0.262069, 0.418416, 0.681894, 1.12147, 1.85407", \
            "0.043208, 0.169235, 0.262092, 0.418426, 0.681895, 1.12147, 1.85407", \
            "0.0432691, 0.169267, 0.262107, 0.418431, 0.681897, 1.12147, 1.85406", \
            "0.0433493, 0.169321, 0.26213, 0.418435, 0.681901, 1.12147, 1.85407", \
            "0.0451946, 0.169555, 0.262215, 0.418451, 0.681899, 1.12147, 1.85407", \
            "0.0546514, 0.174126, 0.264788, 0.419532, 0.68202, 1.12143, 1.85405", \
            "0.0652698, 0.180902, 0.26974, 0.423209, 0.684798, 1.12311, 1.85458" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.258981, 0.378212, 0.44183, 0.542641, 0.709106, 0.985697, 1.44635", \
            "0.289406, 0.408572, 0.472227, 0.573062, 0.739541, 1.01614, 1.47679", \
            "0.330068, 0.449165, 0.512754, 0.61359, 0.780083, 1.05669, 1.51735", \
            "0.420459, 0.539444, 0.603008, 0.703847, 0.870383, 1.14704, 1.60772", \
            "0.605697, 0.724544, 0.788122, 0.888981, 1.05556, 1.33231, 1.79308", \
            "0.95383, 1.07777, 1.14178, 1.24269, 1.40924, 1.686, 2.14682", \
            "1.57493, 1.70756, 1.77337, 1.87571, 2.04336, 2.32034, 2.78083" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0520175, 0.161951, 0.238431, 0.368719, 0.591501, 0.966227, 1.59206", \
            "0.052197, 0.162032, 0.23848, 0.368742, 0.591508, 0.966227, 1.59206", \
            "0.0522642, 0.16208, 0.238509, 0.368755, 0.591513, 0.966229, 1.59206", \
            "0.0523355, 0.162155, 0.238554, 0.368775, 0.591519, 0.966232, 1.59206", \
            "0.0525699, 0.162295, 0.238635, 0.368805, 0.591524, 0.966237, 1.59207", \
            "0.0602097, 0.166188, 0.240976, 0.369756, 0.591737, 0.966233, 1.59205", \
            "0.0707503, 0.175461, 0.249016, 0.376458, 0.596125, 0.968451, 1.59256" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00691576, 0.00732765, 0.00741459, 0.00746285, 0.0074577, 0.00738067, 0.0072009", \
            "0.00668302, 0.00708115, 0.00717245, 0.00722875, 0.00723067, 0.00715775, 0.00697976", \
            "0.00716287, 0.00754229, 0.00763045, 0.00769214, 0.00770217, 0.00763656, 0.00746346", \
            "0.00848884, 0.00883189, 0.00891429, 0.00897931, 0.00900146, 0.00895079, 0.00879013", \
            "0.0111068, 0.0114026, 0.0114839, 0.0115546, 0.0115926, 0.0115638, 0.0114196", \
            "0.0159503, 0.0161911, 0.0162719, 0.0163495, 0.0164057, 0.0164068, 0.0163004", \
            "0.0247857, 0.0249683, 0.0250445, 0.0251242, 0.0251998, 0.0252435, 0.0252034" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0134931, 0.0139395, 0.0140414, 0.0141198, 0.0141773, 0.0142202, 0.0142544", \
            "0.0130303, 0.0134472, 0.013552, 0.0136326, 0.0136914, 0.0137342, 0.0137676", \
            "0.0133466, 0.0137426, 0.0138416, 0.0139238, 0.0139852, 0.0140301, 0.0140646", \
            "0.0145683, 0.0149317, 0.0150244, 0.0151075, 0.0151756, 0.0152266, 0.0152654", \
            "0.0172665, 0.0175808, 0.017671, 0.0177549, 0.0178296, 0.0178916, 0.0179393", \
            "0.0222984, 0.0225453, 0.0226347, 0.0227205, 0.0227992, 0.0228679, 0.0229241", \
            "0.0314822, 0.0316575, 0.031741, 0.0318292, 0.0319125, 0.0319867, 0.0320501" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00517821;
      rise_capacitance : 0.00518798;
      fall_capacitance : 0.00516843;
      max_transition : 2.5074;
    }
  }
}
