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
  cell (hitmr_stbuf_1) {
    area : 39.9168;
    cell_footprint : "hitmr_stbuf_1";
    cell_leakage_power : 132.008;
    leakage_power () {
      value : 158.318;
      when : "!A";
    }
    leakage_power () {
      value : 105.698;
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
            "0.120955, 0.193328, 0.236585, 0.307295, 0.425284, 0.621713, 0.948991", \
            "0.160591, 0.232896, 0.276155, 0.346894, 0.464918, 0.661367, 0.988651", \
            "0.205419, 0.277627, 0.32085, 0.391617, 0.509674, 0.70616, 1.03347", \
            "0.295489, 0.367644, 0.410866, 0.481638, 0.599741, 0.796286, 1.12364", \
            "0.460869, 0.536226, 0.579576, 0.650294, 0.768388, 0.964939, 1.29215", \
            "0.756355, 0.836067, 0.879814, 0.950873, 1.06937, 1.26586, 1.59302", \
            "1.27749, 1.36266, 1.40684, 1.47787, 1.59618, 1.79313, 2.12125" \
          );
        }
        rise_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0266422, 0.108082, 0.167916, 0.268566, 0.438134, 0.721018, 1.19247", \
            "0.0267447, 0.108121, 0.167932, 0.268571, 0.438135, 0.721019, 1.19247", \
            "0.0267812, 0.108147, 0.167945, 0.268576, 0.438135, 0.72102, 1.19247", \
            "0.0272941, 0.108234, 0.167976, 0.268581, 0.438141, 0.721023, 1.19248", \
            "0.0320882, 0.110156, 0.168961, 0.268874, 0.438138, 0.721008, 1.19247", \
            "0.0375527, 0.113585, 0.171509, 0.270824, 0.439371, 0.721619, 1.19246", \
            "0.0437396, 0.118021, 0.174415, 0.272482, 0.4408, 0.723308, 1.19403" \
          );
        }
        cell_fall (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.163029, 0.236214, 0.274352, 0.334158, 0.432369, 0.595321, 0.866634", \
            "0.196671, 0.269733, 0.307871, 0.367689, 0.465915, 0.628876, 0.900193", \
            "0.240309, 0.313311, 0.351426, 0.411246, 0.509489, 0.672465, 0.943793", \
            "0.331812, 0.404731, 0.442838, 0.50267, 0.600953, 0.763972, 1.03533", \
            "0.509392, 0.583929, 0.622147, 0.682025, 0.780336, 0.9434, 1.2147", \
            "0.828235, 0.907634, 0.946921, 1.00766, 1.10656, 1.26953, 1.54076", \
            "1.38529, 1.4701, 1.51037, 1.57168, 1.67078, 1.83453, 2.10692" \
          );
        }
        fall_transition (hitmr_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322266, 0.0981776, 0.143233, 0.219939, 0.351468, 0.573316, 0.94429", \
            "0.0323467, 0.0982475, 0.143275, 0.219959, 0.351475, 0.573318, 0.94429", \
            "0.032389, 0.0982909, 0.143304, 0.219973, 0.35148, 0.573319, 0.944292", \
            "0.0324526, 0.0983598, 0.143347, 0.219989, 0.351486, 0.57332, 0.944295", \
            "0.0355319, 0.0994909, 0.143947, 0.220244, 0.351556, 0.573334, 0.944303", \
            "0.0410161, 0.104735, 0.148523, 0.223738, 0.353532, 0.574117, 0.944294", \
            "0.0474107, 0.110618, 0.153304, 0.227302, 0.356583, 0.577237, 0.94675" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00840705, 0.0089015, 0.0090166, 0.00909976, 0.00915433, 0.00918906, 0.00921159", \
            "0.00884746, 0.00930764, 0.00942339, 0.00951523, 0.00957985, 0.0096203, 0.00964444", \
            "0.0103236, 0.0107462, 0.0108525, 0.0109492, 0.0110234, 0.0110746, 0.0111069", \
            "0.0133325, 0.0136951, 0.0138003, 0.0138992, 0.0139835, 0.01405, 0.0140959", \
            "0.0190008, 0.0192899, 0.019393, 0.0194948, 0.0195886, 0.0196626, 0.0196913", \
            "0.0294697, 0.0296814, 0.0297779, 0.0298813, 0.029982, 0.0300736, 0.0301219", \
            "0.0467369, 0.0468552, 0.0469405, 0.0470383, 0.0471399, 0.0472373, 0.0473323" \
          );
        }
        fall_power (hitmr_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167772, 0.0172608, 0.0173819, 0.0174733, 0.0175384, 0.0175848, 0.0176201", \
            "0.0166032, 0.017048, 0.0171687, 0.0172642, 0.0173337, 0.0173827, 0.017419", \
            "0.0178289, 0.0182456, 0.0183602, 0.0184582, 0.0185335, 0.0185882, 0.0186285", \
            "0.0207783, 0.0211505, 0.0212596, 0.0213598, 0.021445, 0.021511, 0.0215602", \
            "0.0265699, 0.0268624, 0.026972, 0.0270773, 0.0271708, 0.0272466, 0.0272947", \
            "0.037284, 0.0374841, 0.0375904, 0.0376997, 0.0378019, 0.0378901, 0.0379503", \
            "0.0548387, 0.0549219, 0.0550152, 0.0551207, 0.0552272, 0.0553249, 0.0554069" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00536165;
      rise_capacitance : 0.0053661;
      fall_capacitance : 0.0053572;
      max_transition : 2.5074;
    }
  }
}
