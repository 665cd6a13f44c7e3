/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_FF_ASYNC_DFFHx1) {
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
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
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

  cell (ASYNC_DFFHx1_ASAP7_75t_R) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      clear : "RESET";
      preset : "SET";
      clear_preset_var1 : H;
      clear_preset_var2 : H;
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.3278, 22.3105, 27.247, 35.624, 51.2743, 81.891, 143.047", \
            "20.6214, 23.606, 28.5437, 36.9262, 52.5707, 83.206, 144.346", \
            "22.4182, 25.404, 30.3433, 38.7355, 54.3745, 84.993, 146.151", \
            "24.8049, 27.7927, 32.7211, 41.0845, 56.7519, 87.3767, 148.5", \
            "27.9053, 30.8968, 35.835, 44.226, 59.7731, 90.4548, 151.63", \
            "31.7775, 34.7724, 39.7154, 48.1007, 63.7023, 94.3547, 155.495", \
            "36.12, 39.111, 44.0569, 52.4409, 68.0537, 98.6861, 159.842" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.63898, 13.2752, 21.6916, 37.9038, 71.0377, 138.233, 273.858", \
            "8.6416, 13.2, 21.7207, 38.0035, 71.0416, 138.319, 273.74", \
            "8.65, 13.283, 21.6942, 38.1501, 70.897, 138.23, 273.851", \
            "8.66183, 13.2423, 21.6356, 37.9779, 70.9948, 138.316, 273.846", \
            "8.64722, 13.2727, 21.602, 37.9373, 71.1502, 138.226, 273.862", \
            "8.64759, 13.2229, 21.7367, 38.0659, 71.0426, 138.219, 273.854", \
            "8.63636, 13.2592, 21.7495, 38.2116, 71.1655, 138.289, 273.822" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.1849, 23.2042, 27.9224, 35.7444, 49.9502, 77.4695, 132.248", \
            "21.6583, 24.6787, 29.3981, 37.2238, 51.4401, 78.9412, 133.718", \
            "23.8221, 26.8367, 31.5556, 39.379, 53.5909, 81.1134, 135.883", \
            "26.6916, 29.7146, 34.4244, 42.2715, 56.4591, 84.0237, 138.744", \
            "30.5169, 33.5232, 38.2359, 46.0806, 60.22, 87.7388, 142.577", \
            "35.3986, 38.4036, 43.1247, 50.9324, 65.1839, 92.6589, 147.426", \
            "41.3098, 44.3153, 49.0405, 56.8673, 71.1164, 98.5961, 153.385" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.61957, 12.4723, 19.5153, 32.9711, 60.6751, 115.984, 228.701", \
            "8.62089, 12.4282, 19.3901, 32.9236, 60.4512, 115.971, 228.708", \
            "8.60658, 12.4667, 19.4267, 32.9651, 60.636, 116.031, 228.704", \
            "8.58538, 12.4418, 19.4014, 33.0183, 60.4806, 116.165, 228.57", \
            "8.57166, 12.4421, 19.4461, 32.9631, 60.1393, 115.822, 228.709", \
            "8.64293, 12.5112, 19.448, 32.859, 59.9894, 115.731, 228.674", \
            "8.73991, 12.5766, 19.4646, 33.1863, 60.6131, 115.913, 228.667" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        when : "!CLK * !D * !SET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.8436, 25.4536, 29.7265, 37.1598, 51.1198, 78.559, 133.349", \
            "24.1121, 26.7163, 30.9917, 38.4038, 52.3863, 79.8396, 134.609", \
            "25.9388, 28.5478, 32.8256, 40.2408, 54.2191, 81.6729, 136.445", \
            "28.63, 31.2087, 35.4356, 42.8788, 56.8595, 84.3153, 139.101", \
            "32.558, 35.1549, 39.3797, 46.8252, 60.7156, 88.1885, 143.006", \
            "38.2786, 40.8762, 45.1677, 52.5343, 66.5286, 93.9443, 148.739", \
            "46.9334, 49.5467, 53.7954, 61.2585, 75.2406, 102.676, 157.459" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.23731, 10.8206, 17.8229, 31.5009, 59.3255, 115.286, 228.382", \
            "7.20907, 10.823, 17.7999, 31.5487, 59.4816, 115.382, 228.377", \
            "7.2596, 10.8848, 17.8952, 31.4719, 59.4692, 115.375, 228.379", \
            "7.18488, 10.7809, 17.762, 31.5401, 59.1275, 115.315, 228.398", \
            "7.22939, 10.8446, 17.7691, 31.4171, 58.9111, 115.215, 228.355", \
            "7.2585, 10.8629, 17.7155, 31.4648, 58.9653, 115.051, 228.314", \
            "7.32959, 10.9637, 17.8983, 31.4498, 59.3205, 115.439, 228.383" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        when : "!CLK * D * !SET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.8522, 25.4603, 29.7344, 37.1561, 51.1271, 78.5549, 133.361", \
            "24.1098, 26.7197, 31.0024, 38.4161, 52.3937, 79.8499, 134.608", \
            "25.9499, 28.5542, 32.8354, 40.2453, 54.2266, 81.6811, 136.455", \
            "28.6317, 31.2093, 35.4394, 42.8763, 56.8736, 84.3091, 139.109", \
            "32.5815, 35.1805, 39.4082, 46.8563, 60.7438, 88.2274, 143.031", \
            "38.32, 40.9138, 45.1771, 52.5769, 66.5473, 93.9822, 148.754", \
            "46.9481, 49.5574, 53.8044, 61.2734, 75.2621, 102.691, 157.474" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.24573, 10.8395, 17.8268, 31.4869, 59.2829, 115.214, 228.391", \
            "7.25878, 10.8872, 17.8604, 31.4832, 59.4596, 115.389, 228.292", \
            "7.21753, 10.8307, 17.8331, 31.5125, 59.5088, 115.371, 228.385", \
            "7.18576, 10.7836, 17.68, 31.4888, 59.3102, 115.265, 228.395", \
            "7.23062, 10.8477, 17.7721, 31.4228, 59.0422, 115.273, 228.315", \
            "7.25884, 10.8702, 17.7371, 31.4639, 58.9645, 115.114, 228.294", \
            "7.31529, 10.9532, 17.883, 31.465, 59.2713, 115.43, 228.382" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        when : "CLK * !SET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.5259, 26.312, 30.8248, 38.4852, 52.6189, 80.0803, 134.868", \
            "24.3873, 27.184, 31.7002, 39.366, 53.4821, 80.9705, 135.727", \
            "25.6914, 28.4787, 32.9884, 40.6559, 54.7828, 82.287, 137.034", \
            "27.4996, 30.2729, 34.7103, 42.4058, 56.507, 84.0611, 138.785", \
            "29.7132, 32.4953, 36.9669, 44.6397, 58.6862, 86.2235, 140.963", \
            "31.6474, 34.4352, 38.9604, 46.6545, 60.805, 88.2995, 142.983", \
            "31.9103, 34.769, 39.3504, 47.1034, 61.2661, 88.8212, 143.516" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.99785, 11.7266, 18.8121, 32.4171, 60.2263, 115.749, 228.676", \
            "8.0057, 11.733, 18.8192, 32.5745, 60.2856, 115.873, 228.66", \
            "8.01692, 11.7237, 18.7427, 32.3908, 60.2824, 115.946, 228.638", \
            "7.95837, 11.6456, 18.6379, 32.3925, 60.1579, 116.001, 228.532", \
            "8.03087, 11.6864, 18.6959, 32.2302, 59.8933, 115.921, 228.541", \
            "8.17336, 11.8159, 18.8047, 32.3782, 60.1371, 115.781, 228.579", \
            "8.54051, 12.2141, 19.1548, 32.465, 60.024, 115.811, 228.648" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.5259, 26.312, 30.8248, 38.4852, 52.6189, 80.0803, 134.868", \
            "24.3873, 27.184, 31.7002, 39.366, 53.4821, 80.9705, 135.727", \
            "25.9499, 28.5542, 32.9884, 40.6559, 54.7828, 82.287, 137.034", \
            "28.6317, 31.2093, 35.4394, 42.8788, 56.8736, 84.3153, 139.109", \
            "32.5815, 35.1805, 39.4082, 46.8563, 60.7438, 88.2274, 143.031", \
            "38.32, 40.9138, 45.1771, 52.5769, 66.5473, 93.9822, 148.754", \
            "46.9481, 49.5574, 53.8044, 61.2734, 75.2621, 102.691, 157.474" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.99785, 11.7266, 18.8121, 32.4171, 60.2263, 115.749, 228.676", \
            "8.0057, 11.733, 18.8192, 32.5745, 60.2856, 115.873, 228.66", \
            "8.01692, 11.7237, 18.7427, 32.3908, 60.2824, 115.946, 228.638", \
            "7.95837, 11.6456, 18.6379, 32.3925, 60.1579, 116.001, 228.532", \
            "8.03087, 11.6864, 18.6959, 32.2302, 59.8933, 115.921, 228.541", \
            "8.17336, 11.8159, 18.8047, 32.3782, 60.1371, 115.781, 228.579", \
            "8.54051, 12.2141, 19.1548, 32.465, 60.024, 115.811, 228.648" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8936, 15.4902, 19.7813, 27.6407, 43.0503, 73.6274, 134.707", \
            "13.9326, 16.523, 20.817, 28.6801, 44.0947, 74.6856, 135.78", \
            "15.8395, 18.4327, 22.7161, 30.5836, 46.0063, 76.5471, 137.671", \
            "18.7761, 21.3846, 25.6759, 33.5257, 49.0062, 79.6056, 140.698", \
            "22.9338, 25.5575, 29.8673, 37.7055, 53.0976, 83.7894, 144.9", \
            "28.232, 30.8806, 35.1804, 43.0351, 58.4024, 89.0428, 150.212", \
            "34.3318, 36.9651, 41.2549, 49.0819, 64.4534, 95.0462, 156.171" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.36606, 11.5036, 19.5955, 36.1909, 69.5799, 137.344, 273.18", \
            "7.38445, 11.4301, 19.5492, 36.1382, 69.8113, 137.129, 273.19", \
            "7.48998, 11.5817, 19.6575, 36.1325, 69.5411, 137.328, 273.207", \
            "7.82957, 11.8759, 19.7032, 35.9715, 69.5006, 137.236, 273.18", \
            "8.40939, 12.2439, 20.0151, 36.0732, 69.5457, 137.275, 273.16", \
            "9.5081, 12.9397, 20.21, 36.3349, 69.4933, 137.249, 273.205", \
            "10.861, 13.9721, 20.6748, 36.5369, 70.0252, 137.394, 273.267" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.3664, 14.687, 18.8073, 26.6131, 42.0124, 72.6294, 133.735", \
            "13.3888, 15.7182, 19.8337, 27.638, 43.0034, 73.6327, 134.767", \
            "15.2155, 17.5436, 21.6831, 29.4894, 44.9532, 75.5272, 136.665", \
            "18.0462, 20.4152, 24.5732, 32.4104, 47.8219, 78.524, 139.634", \
            "21.9694, 24.4188, 28.6189, 36.4587, 51.882, 82.623, 143.756", \
            "26.8811, 29.5013, 33.8687, 41.7698, 57.1893, 87.8421, 149.074", \
            "32.5874, 35.5179, 40.1618, 48.3016, 63.8257, 94.5769, 155.78" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.69122, 10.7681, 19.0589, 35.9522, 69.7605, 137.234, 273.302", \
            "6.709, 10.7105, 19.0461, 35.7256, 69.7537, 137.35, 273.314", \
            "6.7849, 10.8132, 19.1182, 35.7994, 69.4822, 137.446, 273.317", \
            "7.07669, 11.1379, 19.1823, 35.624, 69.8089, 137.292, 273.3", \
            "7.71593, 11.6349, 19.5855, 36.0608, 69.7132, 137.409, 273.357", \
            "8.80765, 12.7208, 20.3112, 36.5318, 69.7559, 137.522, 273.449", \
            "10.6451, 14.4897, 21.8285, 37.4626, 71.0174, 138.083, 273.784" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.9392, 15.5338, 19.8302, 27.6828, 43.0186, 73.6272, 134.765", \
            "13.9513, 16.5402, 20.8331, 28.6976, 44.1565, 74.7061, 135.794", \
            "15.8432, 18.4351, 22.7208, 30.5885, 46.0193, 76.5583, 137.669", \
            "18.7812, 21.3885, 25.6793, 33.5282, 48.9642, 79.603, 140.699", \
            "22.9483, 25.5707, 29.8793, 37.7177, 53.112, 83.8016, 144.914", \
            "28.2527, 30.9002, 35.1937, 43.049, 58.4045, 89.0588, 150.219", \
            "34.4566, 37.0906, 41.3588, 49.1643, 64.5092, 95.1115, 156.238" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.3645, 11.4867, 19.6032, 36.0434, 69.8003, 137.308, 273.211", \
            "7.36702, 11.457, 19.5621, 36.1495, 69.7284, 137.122, 273.213", \
            "7.49635, 11.572, 19.6362, 36.1552, 69.4822, 137.335, 273.201", \
            "7.80972, 11.8747, 19.6835, 36.1365, 69.6122, 137.329, 273.126", \
            "8.44465, 12.273, 20.0153, 36.0707, 69.4574, 137.298, 273.143", \
            "9.50592, 12.9483, 20.2002, 36.3271, 69.4887, 137.276, 273.192", \
            "10.7893, 13.9062, 20.6736, 36.3027, 70.0221, 137.398, 273.266" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.4343, 14.7569, 18.8654, 26.6747, 42.1138, 72.7015, 133.803", \
            "13.4288, 15.7553, 19.8676, 27.6886, 43.105, 73.7131, 134.805", \
            "15.2333, 17.5567, 21.7062, 29.5287, 44.9559, 75.525, 136.682", \
            "18.0595, 20.425, 24.5816, 32.4184, 47.8447, 78.5397, 139.645", \
            "21.985, 24.4331, 28.6319, 36.4729, 51.8976, 82.6207, 143.764", \
            "26.9205, 29.5257, 33.8867, 41.789, 57.2371, 87.8683, 149.089", \
            "32.7009, 35.6348, 40.265, 48.3291, 63.8476, 94.6022, 155.819" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.65909, 10.7252, 19.0258, 35.9476, 69.5906, 137.203, 273.301", \
            "6.67971, 10.7641, 19.0578, 35.7073, 69.6808, 137.318, 273.242", \
            "6.7355, 10.8667, 19.1409, 35.7325, 69.5934, 137.396, 273.318", \
            "7.07315, 11.1324, 19.1914, 35.7261, 69.7596, 137.347, 273.283", \
            "7.70614, 11.6336, 19.5977, 36.0662, 69.5571, 137.498, 273.299", \
            "8.80047, 12.7197, 20.3161, 36.5973, 69.7594, 137.581, 273.412", \
            "10.5937, 14.4378, 21.7985, 37.5493, 71.0152, 138.087, 273.792" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * !RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.0918, 16.9854, 21.7688, 29.9768, 45.4725, 76.0957, 137.28", \
            "15.5006, 18.3805, 23.1532, 31.3663, 46.846, 77.5113, 138.655", \
            "17.7488, 20.6291, 25.393, 33.6001, 49.093, 79.7883, 140.907", \
            "20.895, 23.688, 28.3631, 36.5155, 51.9939, 82.6462, 143.814", \
            "25.3181, 28.1696, 32.8945, 41.0506, 56.5536, 87.2232, 148.362", \
            "31.0927, 34.138, 39.0114, 47.2136, 62.7445, 93.3738, 154.558", \
            "38.0917, 41.5648, 46.7026, 54.9908, 70.5065, 101.134, 162.324" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.03092, 12.5632, 20.9399, 37.2396, 70.6191, 137.83, 273.489", \
            "8.06741, 12.5592, 20.9206, 37.2348, 70.6554, 137.776, 273.526", \
            "8.15926, 12.5983, 20.8468, 37.4213, 70.6011, 137.619, 273.492", \
            "8.15495, 12.4935, 20.6966, 37.1469, 70.5349, 137.775, 273.514", \
            "8.60757, 12.9042, 20.9167, 37.2036, 70.196, 137.825, 273.485", \
            "9.69305, 13.9051, 21.7634, 37.6181, 70.4873, 137.843, 273.512", \
            "11.7442, 15.779, 23.1742, 38.727, 71.1531, 137.833, 273.596" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1266, 15.508, 19.6633, 27.4621, 42.9135, 73.4464, 134.529", \
            "14.5337, 16.9204, 21.089, 28.8998, 44.2469, 74.8694, 135.955", \
            "16.7113, 19.0948, 23.3012, 31.0996, 46.5115, 77.1151, 138.165", \
            "19.8118, 22.248, 26.4523, 34.2935, 49.7239, 80.3708, 141.451", \
            "24.0407, 26.5155, 30.8015, 38.6386, 54.0514, 84.7357, 145.837", \
            "29.4143, 32.0506, 36.4451, 44.3656, 59.769, 90.482, 151.622", \
            "35.8052, 38.7124, 43.3542, 51.4664, 67.071, 97.6253, 158.808" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.98838, 11.153, 19.3902, 36.1635, 69.9389, 137.381, 273.469", \
            "7.06976, 11.1629, 19.3361, 35.7637, 69.9917, 137.398, 273.474", \
            "7.12264, 11.2369, 19.4132, 36.1165, 70.0132, 137.587, 273.466", \
            "7.33523, 11.4322, 19.4252, 36.2602, 69.9683, 137.56, 273.419", \
            "7.74523, 11.7735, 19.9625, 36.2608, 69.6276, 137.686, 273.495", \
            "8.59956, 12.5282, 20.3906, 36.5954, 69.9973, 137.747, 273.538", \
            "10.1845, 14.1735, 21.8291, 37.6955, 70.7313, 138.12, 273.798" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.0918, 16.9854, 21.7688, 29.9768, 45.4725, 76.0957, 137.28", \
            "15.5006, 18.3805, 23.1532, 31.3663, 46.846, 77.5113, 138.655", \
            "17.7488, 20.6291, 25.393, 33.6001, 49.093, 79.7883, 140.907", \
            "20.895, 23.688, 28.3631, 36.5155, 51.9939, 82.6462, 143.814", \
            "25.3181, 28.1696, 32.8945, 41.0506, 56.5536, 87.2232, 148.362", \
            "31.0927, 34.138, 39.0114, 47.2136, 62.7445, 93.3738, 154.558", \
            "38.0917, 41.5648, 46.7026, 54.9908, 70.5065, 101.134, 162.324" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.03092, 12.5632, 20.9399, 37.2396, 70.6191, 137.83, 273.489", \
            "8.06741, 12.5592, 20.9206, 37.2348, 70.6554, 137.776, 273.526", \
            "8.15926, 12.5983, 20.8468, 37.4213, 70.6011, 137.619, 273.492", \
            "8.15495, 12.4935, 20.6966, 37.1469, 70.5349, 137.775, 273.514", \
            "8.60757, 12.9042, 20.9167, 37.2036, 70.196, 137.825, 273.495", \
            "9.69305, 13.9051, 21.7634, 37.6181, 70.4873, 137.843, 273.538", \
            "11.7442, 15.779, 23.1742, 38.727, 71.1531, 138.12, 273.798" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.5415, 20.1406, 24.4027, 31.8261, 45.8015, 73.271, 128.053", \
            "18.4234, 21.0231, 25.2775, 32.7179, 46.7028, 74.1836, 128.961", \
            "20.064, 22.6631, 26.9434, 34.3811, 48.3106, 75.8697, 130.632", \
            "22.6529, 25.3243, 29.6565, 37.1622, 51.2013, 78.7523, 133.532", \
            "26.7277, 29.5342, 34.0624, 41.6908, 55.7713, 83.3676, 138.174", \
            "33.2269, 36.2481, 41.0122, 48.8979, 63.1089, 90.6689, 145.519", \
            "43.4226, 46.8309, 52.0024, 60.2716, 74.7887, 102.423, 157.314" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.24665, 10.8665, 17.8396, 31.5612, 59.1477, 115.283, 228.33", \
            "7.24401, 10.8885, 17.7924, 31.6516, 59.4159, 115.416, 228.35", \
            "7.3316, 10.9698, 17.9232, 31.6115, 59.4481, 115.508, 228.395", \
            "7.70397, 11.3022, 18.0933, 31.6773, 59.6328, 115.538, 228.405", \
            "8.38008, 12.0076, 18.8792, 32.146, 59.7976, 115.754, 228.408", \
            "9.52174, 13.1673, 19.939, 33.1731, 60.3478, 116.004, 228.578", \
            "11.2856, 14.9755, 21.7678, 34.9296, 61.7629, 116.873, 229.116" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * RESET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3881, 19.9857, 24.2522, 31.6876, 45.6539, 73.107, 127.928", \
            "18.2658, 20.865, 25.1339, 32.5474, 46.5461, 74.0179, 128.813", \
            "19.932, 22.5366, 26.8095, 34.2548, 48.1844, 75.7435, 130.488", \
            "22.5585, 25.2424, 29.5795, 37.0808, 51.154, 78.6186, 133.451", \
            "26.6958, 29.5054, 34.0273, 41.6517, 55.7364, 83.3313, 138.141", \
            "33.2669, 36.2856, 41.0489, 48.9303, 63.1338, 90.7013, 145.537", \
            "43.5801, 46.9736, 52.1484, 60.3852, 74.927, 102.569, 157.461" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.2472, 10.8538, 17.8393, 31.4521, 59.1838, 115.212, 228.395", \
            "7.24281, 10.8769, 17.8326, 31.523, 59.4666, 115.361, 228.388", \
            "7.3303, 10.9155, 17.8078, 31.5262, 59.4439, 115.507, 228.243", \
            "7.70492, 11.3034, 18.0532, 31.8565, 59.3701, 115.32, 228.426", \
            "8.37979, 12, 18.8436, 32.1423, 59.5022, 115.733, 228.537", \
            "9.50423, 13.1659, 19.9308, 33.167, 60.3524, 116.03, 228.586", \
            "11.2544, 14.9643, 21.7458, 34.8667, 61.7573, 116.864, 229.145" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * RESET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3638, 20.142, 24.6367, 32.3185, 46.4152, 73.9747, 128.704", \
            "18.4144, 21.1925, 25.6965, 33.3649, 47.4919, 74.9928, 129.779", \
            "20.406, 23.1994, 27.7352, 35.4049, 49.5555, 77.0549, 131.838", \
            "23.5566, 26.4137, 30.9906, 38.7512, 52.9622, 80.5347, 135.28", \
            "28.3411, 31.3451, 36.1062, 44.0228, 58.2758, 85.9146, 140.685", \
            "35.5662, 38.7991, 43.8106, 51.9399, 66.3874, 94.0364, 148.887", \
            "46.3762, 50.0016, 55.3912, 64.0187, 78.8339, 106.558, 161.421" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.99658, 11.7124, 18.7325, 32.5644, 60.0937, 116, 228.602", \
            "8.01239, 11.7247, 18.7876, 32.34, 59.9553, 115.831, 228.677", \
            "8.17745, 11.8772, 18.8812, 32.5222, 60.1279, 115.841, 228.67", \
            "8.56885, 12.2272, 19.0608, 32.7231, 60.3635, 116.098, 228.599", \
            "9.32642, 12.979, 19.9021, 33.2286, 60.6938, 116.313, 228.695", \
            "10.4353, 14.1407, 21.0013, 34.3251, 61.1369, 116.409, 228.977", \
            "12.3292, 16.19, 22.9178, 36.1339, 62.5448, 117.549, 229.326" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.5415, 20.142, 24.6367, 32.3185, 46.4152, 73.9747, 128.704", \
            "18.4234, 21.1925, 25.6965, 33.3649, 47.4919, 74.9928, 129.779", \
            "20.406, 23.1994, 27.7352, 35.4049, 49.5555, 77.0549, 131.838", \
            "23.5566, 26.4137, 30.9906, 38.7512, 52.9622, 80.5347, 135.28", \
            "28.3411, 31.3451, 36.1062, 44.0228, 58.2758, 85.9146, 140.685", \
            "35.5662, 38.7991, 43.8106, 51.9399, 66.3874, 94.0364, 148.887", \
            "46.3762, 50.0016, 55.3912, 64.0187, 78.8339, 106.558, 161.421" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.99658, 11.7124, 18.7325, 32.5644, 60.0937, 116, 228.602", \
            "8.01239, 11.7247, 18.7876, 32.34, 59.9553, 115.831, 228.677", \
            "8.17745, 11.8772, 18.8812, 32.5222, 60.1279, 115.841, 228.67", \
            "8.56885, 12.2272, 19.0608, 32.7231, 60.3635, 116.098, 228.599", \
            "9.32642, 12.979, 19.9021, 33.2286, 60.6938, 116.313, 228.695", \
            "10.4353, 14.1407, 21.0013, 34.3251, 61.1369, 116.409, 228.977", \
            "12.3292, 16.19, 22.9178, 36.1339, 62.5448, 117.549, 229.326" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.258916;
      rise_capacitance : 0.258901;
      rise_capacitance_range (0.257912, 0.258901);
      fall_capacitance : 0.258916;
      fall_capacitance_range (0.258062, 0.258916);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.370561;
      rise_capacitance : 0.370561;
      rise_capacitance_range (0.304026, 0.370561);
      fall_capacitance : 0.369861;
      fall_capacitance_range (0.304042, 0.369861);
      max_transition : 320;
    }
    pin (RESET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.372458;
      rise_capacitance : 0.371275;
      rise_capacitance_range (0.326016, 0.371275);
      fall_capacitance : 0.372458;
      fall_capacitance_range (0.312619, 0.372458);
      max_transition : 320;
    }
    pin (SET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.498509;
      rise_capacitance : 0.495983;
      rise_capacitance_range (0.414125, 0.495983);
      fall_capacitance : 0.498509;
      fall_capacitance_range (0.413209, 0.498509);
      max_transition : 320;
    }
  }
}
