/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_SS_ASYNC_DFFHx1) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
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
    vih : 0.63;
    vimin : 0;
    vimax : 0.63;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.63;
    vomin : 0;
    vomax : 0.63;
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
            "35.6952, 42.5168, 53.6583, 73.5974, 112.153, 188.895, 342.157", \
            "37.6077, 44.4331, 55.5777, 75.5218, 114.074, 190.806, 344.073", \
            "40.9339, 47.7604, 58.8975, 78.8316, 117.396, 194.137, 347.397", \
            "45.8299, 52.6574, 63.8018, 83.7451, 122.303, 199.042, 352.305", \
            "52.7814, 59.6181, 70.7321, 90.735, 129.293, 205.982, 359.262", \
            "62.7369, 69.5856, 80.7416, 100.648, 139.212, 215.961, 369.243", \
            "76.6988, 83.5547, 94.711, 114.631, 153.23, 229.965, 383.224" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.2735, 29.868, 50.3576, 90.3573, 172.149, 338.478, 672.971", \
            "19.3841, 29.7483, 50.128, 90.3488, 172.134, 338.453, 673.008", \
            "19.3089, 29.9888, 50.2008, 90.3648, 172.144, 338.468, 673.005", \
            "19.3812, 29.9061, 50.3619, 90.3665, 172.142, 338.473, 672.971", \
            "19.3886, 30.0211, 50.4039, 90.2748, 172.192, 338.535, 673.005", \
            "19.3471, 29.8888, 50.2872, 89.9047, 172.013, 338.531, 673.019", \
            "19.4645, 29.8524, 49.7209, 90.367, 172.225, 338.468, 673.004" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.8024, 46.4127, 56.413, 73.1797, 103.976, 164.385, 284.93", \
            "41.7136, 48.3218, 58.3251, 75.0695, 105.876, 166.299, 286.843", \
            "45.217, 51.8279, 61.8311, 78.5713, 109.406, 169.802, 290.352", \
            "50.5716, 57.1788, 67.1841, 83.9162, 114.765, 175.173, 295.723", \
            "58.2041, 64.8228, 74.8346, 91.6053, 122.412, 182.837, 303.399", \
            "69.2679, 75.8746, 85.901, 102.593, 133.403, 193.897, 314.478", \
            "85.1965, 91.8064, 101.825, 118.607, 149.413, 209.869, 330.468" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.2227, 26.9949, 41.6194, 70.4502, 127.764, 246.286, 486.219", \
            "19.1064, 27.0171, 41.5709, 70.0243, 127.844, 246.281, 486.229", \
            "19.1617, 27.0704, 41.4972, 69.9669, 127.68, 246.286, 486.217", \
            "19.1517, 27.0793, 41.4647, 70.053, 127.746, 246.175, 486.28", \
            "19.1973, 27.0519, 41.5192, 70.0148, 127.861, 246.235, 486.266", \
            "19.2589, 27.1267, 41.4169, 69.7533, 127.71, 246.28, 486.262", \
            "19.3653, 27.0911, 41.5493, 70.0669, 127.703, 246.241, 486.255" \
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
            "44.2676, 49.817, 58.8744, 74.8474, 105.32, 165.729, 286.319", \
            "45.9855, 51.5373, 60.6086, 76.5498, 107.068, 167.456, 288.042", \
            "49.1123, 54.6615, 63.7474, 79.7189, 110.184, 170.568, 291.168", \
            "53.9708, 59.5195, 68.5832, 84.5683, 115.028, 175.433, 296.035", \
            "61.4874, 66.9701, 75.9789, 91.989, 122.53, 182.919, 303.517", \
            "73.1863, 78.657, 87.753, 103.651, 134.089, 194.543, 315.176", \
            "91.7343, 97.2328, 106.239, 122.285, 152.78, 213.193, 333.804" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5418, 23.1278, 37.7136, 67.0842, 125.685, 244.941, 485.551", \
            "15.5883, 23.1263, 37.7849, 66.7368, 125.6, 244.935, 485.552", \
            "15.628, 23.1603, 37.7979, 67.2017, 125.608, 245.016, 485.507", \
            "15.5754, 23.1583, 37.6289, 67.2366, 125.638, 244.997, 485.525", \
            "15.4081, 22.9965, 37.761, 66.8197, 125.502, 245.021, 485.533", \
            "15.5132, 23.0593, 37.5097, 66.5472, 125.51, 244.959, 485.516", \
            "15.5795, 23.1509, 37.7022, 66.7615, 125.531, 244.923, 485.519" \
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
            "44.2712, 49.8258, 58.9154, 74.8739, 105.365, 165.749, 286.334", \
            "45.995, 51.5486, 60.637, 76.6068, 107.073, 167.463, 288.06", \
            "49.1299, 54.6804, 63.7629, 79.7375, 110.212, 170.592, 291.193", \
            "53.993, 59.5433, 68.602, 84.5941, 115.044, 175.462, 296.064", \
            "61.5088, 66.9918, 76.0087, 92.0199, 122.531, 182.951, 303.547", \
            "73.209, 78.671, 87.773, 103.683, 134.118, 194.572, 315.201", \
            "91.7602, 97.2692, 106.275, 122.316, 152.816, 213.229, 333.838" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6479, 23.1409, 37.8807, 67.157, 125.446, 244.995, 485.498", \
            "15.6355, 23.164, 37.8363, 67.1953, 125.6, 245.006, 485.465", \
            "15.6228, 23.1677, 37.7759, 67.2099, 125.546, 245.006, 485.464", \
            "15.5657, 23.131, 37.6968, 67.2395, 125.662, 244.989, 485.511", \
            "15.4084, 22.98, 37.7011, 66.6846, 125.633, 244.967, 485.538", \
            "15.5194, 23.0683, 37.5096, 66.5457, 125.507, 244.949, 485.507", \
            "15.6197, 23.1552, 37.8681, 66.7598, 125.53, 244.913, 485.502" \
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
            "46.968, 52.8894, 62.4415, 78.8556, 109.568, 169.96, 290.5", \
            "48.332, 54.2605, 63.8117, 80.2262, 110.938, 171.33, 291.87", \
            "50.6807, 56.6073, 66.1562, 82.5702, 113.285, 173.674, 294.215", \
            "54.4562, 60.3795, 69.9197, 86.3342, 117.055, 177.444, 297.989", \
            "60.014, 65.8432, 75.3276, 91.8559, 122.518, 182.916, 303.489", \
            "67.7394, 73.5914, 83.0615, 99.5104, 130.121, 190.592, 311.211", \
            "77.1279, 83.0804, 92.7285, 109.192, 139.97, 200.342, 320.892" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3098, 25.1211, 39.7409, 68.7299, 127.131, 245.915, 486.243", \
            "17.3275, 25.1213, 39.7412, 68.724, 127.132, 245.912, 486.241", \
            "17.3436, 25.1257, 39.7383, 68.7563, 127.118, 245.915, 486.232", \
            "17.3063, 25.1228, 39.7415, 68.8079, 127.102, 245.923, 486.228", \
            "17.1542, 24.9618, 39.6986, 69.1452, 127.156, 246.063, 486.188", \
            "17.34, 24.9325, 39.6456, 68.2307, 126.829, 245.921, 486.319", \
            "17.795, 25.4533, 39.9484, 69.0063, 127.147, 245.956, 486.168" \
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
            "46.968, 52.8894, 62.4415, 78.8556, 109.568, 169.96, 290.5", \
            "48.332, 54.2605, 63.8117, 80.2262, 110.938, 171.33, 291.87", \
            "50.6807, 56.6073, 66.1562, 82.5702, 113.285, 173.674, 294.215", \
            "54.4562, 60.3795, 69.9197, 86.3342, 117.055, 177.444, 297.989", \
            "61.5088, 66.9918, 76.0087, 92.0199, 122.531, 182.951, 303.547", \
            "73.209, 78.671, 87.773, 103.683, 134.118, 194.572, 315.201", \
            "91.7602, 97.2692, 106.275, 122.316, 152.816, 213.229, 333.838" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3098, 25.1211, 39.7409, 68.7299, 127.131, 245.915, 486.243", \
            "17.3275, 25.1213, 39.7412, 68.724, 127.132, 245.912, 486.241", \
            "17.3436, 25.1257, 39.7383, 68.7563, 127.118, 245.915, 486.232", \
            "17.3063, 25.1228, 39.7415, 68.8079, 127.102, 245.923, 486.228", \
            "17.1542, 24.9618, 39.6986, 69.1452, 127.156, 246.063, 486.188", \
            "17.34, 24.9325, 39.6456, 68.2307, 126.829, 245.921, 486.319", \
            "17.795, 25.4533, 39.9484, 69.0063, 127.147, 245.956, 486.168" \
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
            "23.9455, 29.8467, 39.9795, 59.3969, 97.7418, 174.371, 327.601", \
            "25.3686, 31.2697, 41.4085, 60.7651, 99.1926, 175.803, 329.037", \
            "28.1334, 34.0282, 44.1677, 63.6047, 101.962, 178.573, 331.81", \
            "33.2937, 39.163, 49.286, 68.631, 107.078, 183.742, 336.963", \
            "41.4562, 47.3781, 57.5253, 76.8609, 115.363, 192.013, 345.246", \
            "53.4898, 59.4429, 69.5787, 89.0277, 127.385, 204.072, 357.325", \
            "70.3118, 76.2998, 86.4052, 105.656, 144.077, 220.792, 374.036" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.3184, 26.1462, 46.5343, 86.766, 169.913, 336.966, 671.613", \
            "16.4242, 26.1444, 46.5242, 87.1497, 169.835, 336.96, 671.615", \
            "16.4135, 26.1105, 46.4527, 86.9404, 169.751, 336.955, 671.608", \
            "16.7292, 26.4158, 46.3778, 87.1105, 169.914, 336.99, 671.594", \
            "17.6409, 26.9813, 46.7747, 87.198, 169.78, 336.987, 671.6", \
            "19.5168, 28.1456, 46.9807, 87.2887, 169.93, 336.982, 671.666", \
            "22.1565, 30.0771, 47.7736, 87.4806, 170.187, 337.047, 671.73" \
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
            "22.7486, 28.1561, 38.0925, 57.5256, 95.8987, 172.599, 325.841", \
            "24.1609, 29.5642, 39.5085, 58.9713, 97.3679, 174.02, 327.272", \
            "26.9027, 32.3108, 42.2793, 61.685, 100.118, 176.79, 330.038", \
            "31.8606, 37.2951, 47.3397, 66.7394, 105.183, 181.888, 335.145", \
            "39.698, 45.2719, 55.3024, 74.773, 113.309, 189.998, 343.265", \
            "51.1312, 56.9442, 67.1269, 86.6389, 125.137, 201.909, 355.175", \
            "67.2224, 73.6131, 84.1904, 103.713, 142.345, 219.176, 372.493" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.9667, 25.0894, 45.7383, 86.9585, 170.114, 337.239, 671.869", \
            "14.8869, 25.1368, 45.7273, 86.6018, 169.964, 337.208, 671.877", \
            "14.9518, 25.1239, 45.5818, 86.8528, 170.114, 337.276, 671.855", \
            "15.2902, 25.0934, 45.6758, 87.0547, 170.167, 337.261, 671.891", \
            "16.4023, 25.8054, 46.315, 86.9746, 170.233, 337.349, 671.899", \
            "18.0597, 27.3506, 47.1204, 87.7176, 170.523, 337.509, 672.021", \
            "21.5206, 30.6458, 49.6091, 89.1678, 171.419, 337.967, 672.364" \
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
            "24.0776, 29.9785, 40.1168, 59.5439, 97.8845, 174.511, 327.715", \
            "25.4656, 31.366, 41.5047, 60.8595, 99.2896, 175.9, 329.13", \
            "28.1764, 34.0689, 44.1916, 63.6388, 102.007, 178.621, 331.853", \
            "33.3129, 39.185, 49.2953, 68.6478, 107.089, 183.762, 336.974", \
            "41.4714, 47.394, 57.5422, 76.8769, 115.372, 192.032, 345.265", \
            "53.5201, 59.4769, 69.6156, 89.0567, 127.411, 204.1, 357.35", \
            "70.3751, 76.3536, 86.4579, 105.713, 144.134, 220.853, 374.097" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.4008, 26.1563, 46.476, 86.9323, 169.797, 336.948, 671.585", \
            "16.4101, 26.1479, 46.5368, 87.1497, 169.757, 336.965, 671.614", \
            "16.4171, 26.1184, 46.1919, 86.7935, 169.758, 336.964, 671.613", \
            "16.7355, 26.3488, 46.0473, 87.1217, 169.915, 336.989, 671.584", \
            "17.6492, 26.9842, 46.6823, 87.2086, 169.835, 336.998, 671.603", \
            "19.5079, 28.1356, 47.0801, 87.2926, 169.929, 336.981, 671.666", \
            "22.1474, 30.0592, 47.7631, 87.4896, 170.187, 337.05, 671.731" \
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
            "22.9387, 28.3423, 38.278, 57.756, 96.1288, 172.784, 326.034", \
            "24.3191, 29.7072, 39.6787, 59.1362, 97.5232, 174.16, 327.438", \
            "26.9923, 32.3877, 42.3733, 61.7508, 100.21, 176.887, 330.135", \
            "31.9102, 37.344, 47.3817, 66.7476, 105.236, 181.941, 335.187", \
            "39.7228, 45.3187, 55.3419, 74.798, 113.335, 190.039, 343.301", \
            "51.1609, 56.9844, 67.1761, 86.6633, 125.173, 201.949, 355.218", \
            "67.2867, 73.6722, 84.2401, 103.761, 142.388, 219.228, 372.545" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.034, 25.1439, 45.7715, 86.8234, 170.035, 337.177, 671.86", \
            "14.866, 25.1416, 45.5126, 86.6846, 169.964, 337.218, 671.889", \
            "15.0002, 25.1534, 45.5561, 86.9246, 170.129, 337.276, 671.862", \
            "15.2788, 25.2498, 45.6955, 87.0428, 170.108, 337.269, 671.85", \
            "16.3736, 25.7959, 46.1123, 87.189, 170.28, 337.352, 671.885", \
            "18.0312, 27.3628, 47.0981, 87.717, 170.52, 337.505, 672.023", \
            "21.5038, 30.5073, 49.6116, 89.1549, 171.415, 337.966, 672.363" \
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
            "26.0404, 32.6098, 43.5215, 63.3379, 101.886, 178.54, 331.793", \
            "27.8779, 34.4313, 45.3306, 65.1362, 103.68, 180.337, 333.6", \
            "31.2629, 37.7877, 48.676, 68.4796, 107.019, 183.693, 336.951", \
            "36.9422, 43.4599, 54.3277, 74.1017, 112.648, 189.365, 342.597", \
            "45.5171, 52.0151, 62.845, 82.6121, 121.154, 197.828, 351.099", \
            "58.338, 65.0832, 76.0346, 95.7975, 134.305, 211.033, 364.279", \
            "76.9254, 84.2768, 95.5248, 115.312, 153.782, 230.5, 383.751" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.1349, 28.5299, 48.529, 88.9636, 171.238, 337.838, 672.287", \
            "18.0563, 28.5195, 48.7438, 88.914, 171.34, 337.815, 672.286", \
            "18.0005, 28.5112, 48.5531, 89.1624, 171.334, 337.77, 672.28", \
            "18.2627, 28.6249, 48.7483, 89.1438, 171.307, 337.816, 672.252", \
            "18.7898, 28.7584, 48.5688, 88.9347, 171.098, 337.732, 672.274", \
            "20.4152, 30.149, 49.5182, 89.6073, 171.339, 337.791, 672.243", \
            "23.7944, 33.1414, 51.643, 90.193, 171.741, 337.799, 672.307" \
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
            "23.9036, 29.4159, 39.3419, 58.6488, 97.0443, 173.684, 326.893", \
            "25.7617, 31.264, 41.2332, 60.5411, 98.9014, 175.535, 328.736", \
            "29.1639, 34.6578, 44.6488, 63.9804, 102.303, 178.953, 332.144", \
            "34.6638, 40.2215, 50.2202, 69.6314, 107.974, 184.56, 337.779", \
            "43.0656, 48.7194, 58.7812, 78.1519, 116.595, 193.239, 346.428", \
            "55.2112, 61.1208, 71.3604, 90.809, 129.206, 205.866, 359.07", \
            "72.5692, 78.9524, 89.5516, 109.046, 147.501, 224.235, 377.475" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6603, 25.728, 46.3165, 87.365, 170.475, 337.654, 672.346", \
            "15.8317, 25.8228, 46.2355, 87.3508, 170.451, 337.635, 672.309", \
            "15.6627, 25.9289, 45.9912, 87.3359, 170.423, 337.599, 672.27", \
            "16.0286, 25.8123, 46.3233, 87.3211, 170.25, 337.58, 672.292", \
            "16.6695, 26.4013, 46.1282, 87.6422, 170.5, 337.628, 672.251", \
            "18.1752, 27.7263, 47.2686, 87.8785, 170.648, 337.772, 672.375", \
            "20.8573, 30.3973, 49.4903, 89.5211, 171.441, 338.108, 672.571" \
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
            "26.0404, 32.6098, 43.5215, 63.3379, 101.886, 178.54, 331.793", \
            "27.8779, 34.4313, 45.3306, 65.1362, 103.68, 180.337, 333.6", \
            "31.2629, 37.7877, 48.676, 68.4796, 107.019, 183.693, 336.951", \
            "36.9422, 43.4599, 54.3277, 74.1017, 112.648, 189.365, 342.597", \
            "45.5171, 52.0151, 62.845, 82.6121, 121.154, 197.828, 351.099", \
            "58.338, 65.0832, 76.0346, 95.7975, 134.305, 211.033, 364.279", \
            "76.9254, 84.2768, 95.5248, 115.312, 153.782, 230.5, 383.751" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.1349, 28.5299, 48.529, 88.9636, 171.238, 337.838, 672.346", \
            "18.0563, 28.5195, 48.7438, 88.914, 171.34, 337.815, 672.309", \
            "18.0005, 28.5112, 48.5531, 89.1624, 171.334, 337.77, 672.28", \
            "18.2627, 28.6249, 48.7483, 89.1438, 171.307, 337.816, 672.292", \
            "18.7898, 28.7584, 48.5688, 88.9347, 171.098, 337.732, 672.274", \
            "20.4152, 30.149, 49.5182, 89.6073, 171.339, 337.791, 672.375", \
            "23.7944, 33.1414, 51.643, 90.193, 171.741, 338.108, 672.571" \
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
            "35.1522, 40.6932, 49.7648, 65.7554, 96.3181, 156.803, 277.402", \
            "36.267, 41.8041, 50.8881, 66.8711, 97.4609, 157.898, 278.523", \
            "38.2469, 43.7853, 52.8594, 68.8785, 99.4503, 159.919, 280.525", \
            "41.8946, 47.4297, 56.5474, 72.5754, 103.118, 163.622, 284.273", \
            "47.3218, 53.0552, 62.3425, 78.5688, 109.29, 169.842, 290.529", \
            "54.6928, 60.8694, 70.6466, 87.1753, 118.032, 178.673, 299.358", \
            "64.7662, 71.4847, 81.8848, 99.0666, 130.12, 190.842, 311.685" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5493, 23.1462, 37.8537, 66.7855, 125.642, 244.9, 485.539", \
            "15.5758, 23.1557, 37.8177, 66.7865, 125.542, 245.014, 485.502", \
            "15.5516, 23.1455, 37.7043, 67.059, 125.637, 244.873, 485.489", \
            "15.6382, 23.2317, 37.9372, 67.2275, 125.673, 245.004, 485.53", \
            "16.8084, 24.2963, 38.4245, 67.4648, 126.163, 245.196, 485.585", \
            "18.7529, 26.2646, 40.4503, 68.7586, 127.014, 245.679, 485.91", \
            "21.6842, 29.2149, 43.3514, 71.5484, 128.728, 246.848, 486.458" \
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
            "34.9057, 40.4468, 49.5178, 65.5313, 96.0747, 156.517, 277.097", \
            "36.0029, 41.5501, 50.6333, 66.6315, 97.1894, 157.633, 278.223", \
            "37.9691, 43.514, 52.601, 68.6181, 99.1535, 159.614, 280.229", \
            "41.6559, 47.1897, 56.3056, 72.2989, 102.875, 163.336, 283.961", \
            "47.1311, 52.8544, 62.1348, 78.3703, 109.06, 169.555, 290.198", \
            "54.5664, 60.7284, 70.5172, 87.0356, 117.822, 178.467, 299.133", \
            "64.8528, 71.5714, 81.9731, 99.1427, 130.204, 190.876, 311.678" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5585, 23.1392, 37.6576, 67.2126, 125.599, 244.948, 485.521", \
            "15.6484, 23.1421, 37.7948, 67.1263, 125.434, 244.998, 485.462", \
            "15.6208, 23.19, 37.7199, 67.2008, 125.597, 244.997, 485.519", \
            "15.6515, 23.2474, 37.9728, 67.0835, 125.539, 245.009, 485.464", \
            "16.8769, 24.3079, 38.5416, 67.8441, 126.097, 245.224, 485.547", \
            "18.7819, 26.1934, 40.4412, 68.8054, 127.027, 245.715, 485.887", \
            "21.6492, 29.262, 43.334, 71.5484, 128.714, 246.838, 486.45" \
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
            "35.7704, 41.6766, 51.2282, 67.6672, 98.4315, 158.872, 279.473", \
            "36.9601, 42.8908, 52.4549, 68.8917, 99.6319, 160.069, 280.67", \
            "39.276, 45.2008, 54.734, 71.2049, 101.94, 162.369, 282.975", \
            "43.6911, 49.6448, 59.2158, 75.7225, 106.414, 166.85, 287.461", \
            "50.2421, 56.357, 66.1147, 82.8018, 113.655, 174.089, 294.692", \
            "59.1636, 65.7072, 75.8827, 92.9216, 123.96, 184.539, 305.128", \
            "71.1629, 78.2525, 89.1369, 106.778, 138.273, 198.94, 319.673" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3106, 25.1745, 39.7962, 68.874, 127.154, 246.015, 486.3", \
            "17.4171, 25.0914, 39.8875, 68.9769, 127.118, 246.028, 486.268", \
            "17.4342, 25.1037, 39.8884, 69.122, 127.031, 246.057, 486.21", \
            "17.5479, 25.2169, 39.9165, 69.3113, 127.152, 246.035, 486.196", \
            "18.7522, 26.2331, 40.6614, 69.8676, 127.463, 246.134, 486.27", \
            "20.5464, 28.2481, 42.5954, 70.7859, 128.626, 246.841, 486.465", \
            "23.5963, 31.3153, 45.3734, 73.5487, 130.575, 247.827, 487.039" \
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
            "35.7704, 41.6766, 51.2282, 67.6672, 98.4315, 158.872, 279.473", \
            "36.9601, 42.8908, 52.4549, 68.8917, 99.6319, 160.069, 280.67", \
            "39.276, 45.2008, 54.734, 71.2049, 101.94, 162.369, 282.975", \
            "43.6911, 49.6448, 59.2158, 75.7225, 106.414, 166.85, 287.461", \
            "50.2421, 56.357, 66.1147, 82.8018, 113.655, 174.089, 294.692", \
            "59.1636, 65.7072, 75.8827, 92.9216, 123.96, 184.539, 305.128", \
            "71.1629, 78.2525, 89.1369, 106.778, 138.273, 198.94, 319.673" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3106, 25.1745, 39.7962, 68.874, 127.154, 246.015, 486.3", \
            "17.4171, 25.0914, 39.8875, 68.9769, 127.118, 246.028, 486.268", \
            "17.4342, 25.1037, 39.8884, 69.122, 127.031, 246.057, 486.21", \
            "17.5479, 25.2169, 39.9165, 69.3113, 127.152, 246.035, 486.196", \
            "18.7522, 26.2331, 40.6614, 69.8676, 127.463, 246.134, 486.27", \
            "20.5464, 28.2481, 42.5954, 70.7859, 128.626, 246.841, 486.465", \
            "23.5963, 31.3153, 45.3734, 73.5487, 130.575, 247.827, 487.039" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.189797;
      rise_capacitance : 0.189589;
      rise_capacitance_range (0.189022, 0.189589);
      fall_capacitance : 0.189797;
      fall_capacitance_range (0.189114, 0.189797);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.271781;
      rise_capacitance : 0.271781;
      rise_capacitance_range (0.213257, 0.271781);
      fall_capacitance : 0.270649;
      fall_capacitance_range (0.212744, 0.270649);
      max_transition : 320;
    }
    pin (RESET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.271613;
      rise_capacitance : 0.270811;
      rise_capacitance_range (0.234644, 0.270811);
      fall_capacitance : 0.271613;
      fall_capacitance_range (0.220332, 0.271613);
      max_transition : 320;
    }
    pin (SET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.362662;
      rise_capacitance : 0.361827;
      rise_capacitance_range (0.289395, 0.361827);
      fall_capacitance : 0.362662;
      fall_capacitance_range (0.29167, 0.362662);
      max_transition : 320;
    }
  }
}
