/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_AOI21xp5) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  in_place_swap_mode : match_footprint;
  default_max_transition : 320;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000, 2000, 3000, 4000, 5000, 6000");
    index_2 ("0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  power_lut_template (passive_power_template_7x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.77;
    vimin : 0;
    vimax : 0.77;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.77;
    vomin : 0;
    vomax : 0.77;
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "PreDriver20.5:rise";
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "PreDriver20.5:fall";
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }

  cell (AOI21xp5_ASAP7_75t_R) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      function : "(!A2 * !B) + (!A1 * !B)";
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56555, 9.4711, 13.2353, 20.707, 35.6167, 65.3674, 124.719", \
            "8.80498, 10.7254, 14.5079, 22.0032, 36.9212, 66.6922, 126.063", \
            "10.6951, 12.9317, 16.9854, 24.5148, 39.4707, 69.258, 128.651", \
            "13.4647, 16.1812, 20.9769, 29.3746, 44.4858, 74.349, 133.781", \
            "17.3843, 20.8694, 26.8528, 36.943, 54.0972, 84.455, 143.987", \
            "23.1674, 27.6224, 35.3023, 48.031, 68.8266, 103.537, 164.366", \
            "31.8757, 37.6941, 47.5859, 63.8839, 90.2891, 132.552, 202.303" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.71172, 13.7618, 21.9541, 38.3849, 71.2369, 136.583, 267.299", \
            "10.3197, 14.2359, 22.2559, 38.4639, 71.2298, 136.572, 267.384", \
            "12.0379, 15.7131, 23.4191, 39.0612, 71.4975, 136.551, 267.393", \
            "15.2214, 19.151, 26.8103, 41.8605, 73.3202, 137.222, 267.379", \
            "20.4963, 24.97, 33.5239, 48.9169, 78.9734, 141.012, 268.916", \
            "28.8633, 34.3526, 44.1599, 61.4847, 93.035, 152.749, 276.937", \
            "42.005, 48.9544, 61.0791, 81.7508, 117.551, 181.189, 300.925" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.20635, 7.74693, 10.777, 16.7736, 28.7161, 52.5668, 100.108", \
            "7.1974, 8.82329, 11.8677, 17.8807, 29.8359, 53.7062, 101.237", \
            "8.71312, 10.5707, 13.941, 20.084, 32.0581, 55.9519, 103.46", \
            "10.8876, 13.1773, 17.1688, 24.1028, 36.4817, 60.3833, 107.996", \
            "13.655, 16.6551, 21.773, 30.1889, 44.3758, 69.2659, 116.985", \
            "16.9052, 20.9203, 27.6776, 38.6387, 56.1003, 84.8456, 134.811", \
            "20.4541, 25.797, 34.8335, 49.3632, 72.2752, 107.933, 165.758" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.93516, 11.069, 17.3823, 30.1025, 55.7397, 107.215, 209.655", \
            "8.50501, 11.5626, 17.7642, 30.2774, 55.752, 107.148, 209.679", \
            "10.0938, 13.0769, 18.9428, 31.1282, 56.1477, 107.282, 209.667", \
            "12.8021, 15.9761, 22.1362, 33.9505, 57.9742, 108.172, 209.735", \
            "17.7465, 21.2686, 27.9034, 40.2095, 63.9701, 112.074, 211.739", \
            "26.1155, 30.4223, 37.9948, 51.6109, 76.7213, 123.948, 219.869", \
            "39.6078, 45.2106, 54.7444, 70.956, 98.7946, 148.836, 243.41" \
          );
        }

      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.95601, 8.96754, 12.8638, 20.4164, 35.4585, 65.1382, 124.47", \
            "8.04996, 10.102, 14.0373, 21.6677, 36.7435, 66.4453, 125.789", \
            "9.59771, 12.0499, 16.3388, 24.054, 39.1805, 68.9762, 128.322", \
            "11.9396, 14.9076, 19.989, 28.6733, 44.0388, 73.9622, 133.447", \
            "15.2024, 19.0468, 25.4326, 35.9105, 53.377, 84.0016, 143.587", \
            "19.9093, 24.9128, 33.1473, 46.4669, 67.7557, 102.804, 163.853", \
            "26.5781, 33.2448, 44.0867, 61.3119, 88.5216, 131.347, 201.539" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.4799, 12.4649, 20.8827, 37.192, 70.2419, 135.183, 266.062", \
            "9.14283, 12.9642, 21.1327, 37.3662, 70.0901, 135.177, 266.017", \
            "11.0996, 14.621, 22.2133, 38.2698, 70.4227, 135.179, 266.027", \
            "14.1454, 18.1316, 25.8125, 40.8887, 71.8621, 136.033, 266.078", \
            "19.2481, 23.8627, 32.5828, 47.9764, 77.71, 139.752, 267.524", \
            "27.5667, 33.1056, 43.0457, 60.5701, 92.1855, 151.699, 275.523", \
            "40.7284, 47.6911, 60.0615, 80.9189, 116.952, 180.194, 299.774" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.47791, 8.0431, 11.0943, 17.1012, 29.0531, 52.9144, 100.428", \
            "7.97719, 9.58906, 12.6576, 18.6913, 30.6574, 54.5317, 102.047", \
            "10.087, 12.2193, 15.7872, 21.8999, 33.8981, 57.775, 105.318", \
            "12.8615, 15.6641, 20.376, 27.9915, 40.3961, 64.2939, 111.872", \
            "16.4067, 20.1021, 26.3432, 36.4498, 52.2627, 77.3303, 124.954", \
            "20.9701, 25.7925, 33.9742, 47.386, 68.3959, 100.753, 151.269", \
            "26.623, 32.961, 43.6846, 61.2416, 89.2306, 132.275, 197.683" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.93904, 11.0319, 17.3037, 30.1409, 55.7951, 107.198, 209.584", \
            "8.88495, 11.7902, 17.8476, 30.2905, 55.8753, 107.199, 209.609", \
            "11.3559, 14.1819, 19.8325, 31.6411, 56.3577, 107.201, 209.556", \
            "14.6268, 18.2501, 24.7053, 36.0851, 59.4729, 108.566, 209.664", \
            "19.9588, 24.3819, 32.0405, 45.2741, 68.6081, 115.163, 212.719", \
            "28.6759, 34.1488, 43.5713, 59.5643, 86.518, 133.449, 226.36", \
            "42.7286, 49.8905, 62.313, 81.9782, 114.398, 169.002, 263.071" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.69408, 9.66173, 13.4928, 21.0226, 35.9637, 65.7265, 125.1", \
            "9.21966, 11.1912, 15.0467, 22.6004, 37.5892, 67.3711, 126.733", \
            "11.7085, 14.1512, 18.2503, 25.83, 40.8356, 70.6829, 130.082", \
            "15.0329, 18.2439, 23.6261, 32.3639, 47.4332, 77.2892, 136.741", \
            "19.4708, 23.721, 30.8507, 42.3598, 60.445, 90.6488, 150.125", \
            "25.4956, 30.9935, 40.4331, 55.7313, 79.7055, 116.571, 177.004", \
            "33.8186, 41.0194, 53.3004, 73.4421, 105.312, 154.284, 228.771" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.66078, 13.7243, 21.972, 38.2991, 71.175, 136.56, 267.387", \
            "10.5282, 14.3445, 22.2051, 38.3838, 71.195, 136.579, 267.305", \
            "13.2034, 16.6052, 24.0087, 39.4539, 71.4183, 136.557, 267.337", \
            "17.1269, 21.6344, 29.0704, 43.4978, 73.994, 137.214, 267.309", \
            "22.7911, 28.2387, 37.6437, 53.5266, 82.5603, 142.728, 268.947", \
            "31.4973, 38.5046, 50.2394, 69.9111, 102.368, 160.329, 280.677", \
            "45.3031, 54.2445, 69.3754, 94.0112, 134.074, 199.684, 316.187" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.3491, 6.76231, 9.47091, 14.7364, 25.1009, 45.7125, 86.8534", \
            "6.74265, 8.36938, 11.1001, 16.4017, 26.7937, 47.4209, 88.5775", \
            "8.59463, 10.7523, 14.2173, 19.7555, 30.1817, 50.8369, 92.0237", \
            "11.0842, 13.9607, 18.6024, 25.7951, 36.974, 57.6761, 98.8848", \
            "14.3951, 18.2128, 24.4398, 34.0993, 48.7885, 71.3491, 112.64", \
            "18.69, 23.7654, 32.0481, 45.0939, 64.9137, 94.6949, 140.095", \
            "23.8789, 30.6776, 41.8114, 59.3462, 86.2738, 126.56, 186.547" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.49509, 9.03514, 14.342, 25.1298, 46.6764, 89.7475, 175.344", \
            "7.58954, 9.94839, 14.9469, 25.2928, 46.6711, 89.7152, 175.438", \
            "10.1039, 12.454, 16.9714, 26.8043, 47.2879, 89.7537, 175.47", \
            "13.8052, 16.7631, 21.9397, 31.2245, 50.6926, 91.3876, 175.531", \
            "19.6668, 23.2777, 29.7951, 40.8843, 59.889, 98.4115, 179.145", \
            "28.8147, 33.7583, 41.9236, 55.9458, 78.5585, 117.196, 193.524", \
            "43.3769, 50.0647, 60.8076, 78.8477, 107.5, 153.714, 231.107" \
          );
        }

      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.549684;
      rise_capacitance : 0.549684;
      rise_capacitance_range (0.491131, 0.549684);
      fall_capacitance : 0.549386;
      fall_capacitance_range (0.491269, 0.549386);
      max_transition : 320;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.593144;
      rise_capacitance : 0.591758;
      rise_capacitance_range (0.376021, 0.591758);
      fall_capacitance : 0.593144;
      fall_capacitance_range (0.385292, 0.593144);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.594405;
      rise_capacitance : 0.594405;
      rise_capacitance_range (0.351996, 0.594405);
      fall_capacitance : 0.593835;
      fall_capacitance_range (0.351826, 0.593835);
      max_transition : 320;
    }
  }
}
