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
            "35.6952, 42.5167, 53.6582, 73.5974, 112.153, 188.895, 342.157", \
            "37.6078, 44.4331, 55.5778, 75.5219, 114.074, 190.806, 344.073", \
            "40.934, 47.7604, 58.8977, 78.8315, 117.396, 194.136, 347.397", \
            "45.8299, 52.6574, 63.8018, 83.7451, 122.303, 199.042, 352.305", \
            "52.7815, 59.6182, 70.7321, 90.735, 129.293, 205.982, 359.262", \
            "62.7371, 69.5858, 80.7418, 100.655, 139.212, 215.96, 369.243", \
            "76.6988, 83.5547, 94.711, 114.631, 153.229, 229.964, 383.224" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.2733, 29.8669, 50.3565, 90.3573, 172.149, 338.478, 672.965", \
            "19.384, 29.7481, 50.1269, 90.3487, 172.134, 338.453, 673.001", \
            "19.3091, 29.9887, 50.2, 90.3648, 172.144, 338.468, 672.998", \
            "19.3812, 29.9052, 50.3619, 90.3665, 172.142, 338.473, 672.965", \
            "19.3887, 30.0206, 50.4038, 90.2747, 172.192, 338.535, 672.999", \
            "19.347, 29.8888, 50.2872, 89.9037, 172.012, 338.53, 673.012", \
            "19.4642, 29.8524, 49.7209, 90.3399, 172.225, 338.467, 672.997" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.8024, 46.4123, 56.413, 73.1797, 103.976, 164.385, 284.915", \
            "41.7135, 48.3214, 58.3251, 75.0695, 105.876, 166.299, 286.829", \
            "45.217, 51.8279, 61.8311, 78.5714, 109.406, 169.802, 290.337", \
            "50.5716, 57.1788, 67.1851, 83.9162, 114.765, 175.173, 295.708", \
            "58.2032, 64.8229, 74.8369, 91.6052, 122.409, 182.837, 303.387", \
            "69.2811, 75.8758, 85.908, 102.594, 133.403, 193.896, 314.471", \
            "85.1971, 91.807, 101.825, 118.608, 149.414, 209.87, 330.466" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.2223, 26.9906, 41.6195, 70.4503, 127.764, 246.286, 486.205", \
            "19.1061, 27.015, 41.5677, 70.0253, 127.844, 246.281, 486.215", \
            "19.1617, 27.0702, 41.4973, 69.9691, 127.68, 246.286, 486.203", \
            "19.1517, 27.0789, 41.4642, 70.0667, 127.748, 246.174, 486.265", \
            "19.1972, 27.0517, 41.5187, 70.0152, 127.861, 246.235, 486.253", \
            "19.2599, 27.1269, 41.4109, 69.7531, 127.71, 246.279, 486.25", \
            "19.3626, 27.0912, 41.5496, 70.0668, 127.703, 246.24, 486.253" \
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
            "44.2675, 49.8169, 58.8743, 74.8473, 105.32, 165.729, 286.312", \
            "45.9854, 51.5363, 60.6085, 76.5498, 107.068, 167.456, 288.034", \
            "49.1123, 54.6614, 63.7473, 79.7188, 110.184, 170.568, 291.161", \
            "53.9707, 59.5194, 68.5832, 84.5683, 115.027, 175.432, 296.028", \
            "61.4871, 66.9698, 75.9785, 91.989, 122.53, 182.919, 303.509", \
            "73.1867, 78.6573, 87.7532, 103.651, 134.089, 194.542, 315.169", \
            "91.7341, 97.233, 106.244, 122.282, 152.78, 213.192, 333.802" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5418, 23.1278, 37.7137, 67.0847, 125.685, 244.941, 485.544", \
            "15.5882, 23.124, 37.7841, 66.738, 125.6, 244.935, 485.544", \
            "15.6282, 23.1604, 37.7979, 67.2017, 125.608, 245.016, 485.5", \
            "15.5755, 23.1583, 37.6199, 67.2366, 125.638, 244.997, 485.518", \
            "15.4081, 22.9962, 37.754, 66.8152, 125.505, 245.02, 485.526", \
            "15.513, 23.0591, 37.5055, 66.5472, 125.51, 244.96, 485.509", \
            "15.5806, 23.1511, 37.6331, 66.7594, 125.531, 244.922, 485.517" \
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
            "44.2714, 49.8258, 58.9154, 74.8739, 105.365, 165.749, 286.327", \
            "45.9952, 51.5486, 60.637, 76.6068, 107.073, 167.463, 288.053", \
            "49.1301, 54.6804, 63.7629, 79.7375, 110.212, 170.592, 291.186", \
            "53.993, 59.5435, 68.6064, 84.5942, 115.045, 175.462, 296.055", \
            "61.5102, 66.9918, 76.0084, 92.0172, 122.514, 182.952, 303.541", \
            "73.209, 78.6746, 87.7731, 103.678, 134.118, 194.57, 315.194", \
            "91.7604, 97.2695, 106.276, 122.316, 152.816, 213.228, 333.836" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6473, 23.1409, 37.8802, 67.157, 125.446, 244.995, 485.491", \
            "15.6357, 23.164, 37.8366, 67.1953, 125.6, 245.006, 485.458", \
            "15.623, 23.1672, 37.7759, 67.2099, 125.546, 245.006, 485.457", \
            "15.5655, 23.1324, 37.6396, 67.2395, 125.659, 244.991, 485.499", \
            "15.4082, 22.98, 37.7005, 66.6892, 125.71, 244.904, 485.532", \
            "15.5191, 23.0676, 37.5048, 66.5458, 125.507, 244.947, 485.5", \
            "15.6199, 23.1549, 37.8592, 66.7598, 125.529, 244.912, 485.501" \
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
            "46.968, 52.8895, 62.4392, 78.8557, 109.568, 169.96, 290.485", \
            "48.3319, 54.2604, 63.8095, 80.2262, 110.938, 171.33, 291.855", \
            "50.6806, 56.6073, 66.154, 82.5702, 113.285, 173.674, 294.2", \
            "54.457, 60.3778, 69.9176, 86.334, 117.055, 177.444, 297.974", \
            "60.0138, 65.8441, 75.329, 91.8555, 122.517, 182.916, 303.472", \
            "67.7356, 73.5912, 83.0605, 99.5069, 130.122, 190.591, 311.197", \
            "77.1272, 83.08, 92.731, 109.198, 139.969, 200.341, 320.888" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3095, 25.1212, 39.7321, 68.7302, 127.131, 245.915, 486.226", \
            "17.3283, 25.1207, 39.7324, 68.7241, 127.132, 245.912, 486.224", \
            "17.3433, 25.1253, 39.7279, 68.7563, 127.118, 245.915, 486.215", \
            "17.3036, 25.1224, 39.7302, 68.8086, 127.102, 245.923, 486.21", \
            "17.1544, 24.9613, 39.6975, 69.1446, 127.156, 246.063, 486.171", \
            "17.3393, 24.933, 39.6416, 68.2255, 126.801, 245.92, 486.303", \
            "17.7935, 25.4521, 40.0052, 68.9792, 127.146, 245.954, 486.166" \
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
            "46.968, 52.8895, 62.4392, 78.8557, 109.568, 169.96, 290.485", \
            "48.3319, 54.2604, 63.8095, 80.2262, 110.938, 171.33, 291.855", \
            "50.6806, 56.6073, 66.154, 82.5702, 113.285, 173.674, 294.2", \
            "54.457, 60.3778, 69.9176, 86.334, 117.055, 177.444, 297.974", \
            "61.5102, 66.9918, 76.0084, 92.0172, 122.53, 182.952, 303.541", \
            "73.209, 78.6746, 87.7731, 103.678, 134.118, 194.57, 315.194", \
            "91.7604, 97.2695, 106.276, 122.316, 152.816, 213.228, 333.836" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3095, 25.1212, 39.7321, 68.7302, 127.131, 245.915, 486.226", \
            "17.3283, 25.1207, 39.7324, 68.7241, 127.132, 245.912, 486.224", \
            "17.3433, 25.1253, 39.7279, 68.7563, 127.118, 245.915, 486.215", \
            "17.3036, 25.1224, 39.7302, 68.8086, 127.102, 245.923, 486.21", \
            "17.1544, 24.9613, 39.6975, 69.1446, 127.156, 246.063, 486.171", \
            "17.3393, 24.933, 39.6416, 68.2255, 126.801, 245.92, 486.303", \
            "17.7935, 25.4521, 40.0052, 68.9792, 127.146, 245.954, 486.166" \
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
            "23.9455, 29.8467, 39.9794, 59.3969, 97.7413, 174.369, 327.601", \
            "25.3686, 31.2697, 41.4085, 60.7651, 99.1926, 175.803, 329.037", \
            "28.1333, 34.0278, 44.1677, 63.6046, 101.962, 178.573, 331.81", \
            "33.2937, 39.163, 49.2859, 68.631, 107.078, 183.743, 336.963", \
            "41.4561, 47.378, 57.5252, 76.8594, 115.363, 192.013, 345.247", \
            "53.4898, 59.4429, 69.5787, 89.0274, 127.385, 204.072, 357.325", \
            "70.3121, 76.3001, 86.4056, 105.656, 144.077, 220.792, 374.036" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.3189, 26.1463, 46.5341, 86.766, 169.913, 336.966, 671.613", \
            "16.4242, 26.1445, 46.5242, 87.1497, 169.835, 336.96, 671.615", \
            "16.4135, 26.1111, 46.453, 86.9401, 169.752, 336.955, 671.608", \
            "16.7293, 26.4158, 46.3755, 87.1105, 169.914, 336.99, 671.594", \
            "17.6413, 26.9813, 46.7748, 87.1979, 169.78, 336.987, 671.6", \
            "19.5169, 28.1457, 46.9807, 87.2887, 169.93, 336.982, 671.666", \
            "22.1565, 30.0771, 47.7737, 87.4806, 170.186, 337.047, 671.73" \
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
            "22.7486, 28.1561, 38.0925, 57.5254, 95.8985, 172.599, 325.841", \
            "24.1608, 29.5642, 39.5084, 58.9714, 97.368, 174.02, 327.272", \
            "26.9026, 32.3107, 42.2791, 61.6848, 100.118, 176.79, 330.038", \
            "31.8605, 37.2951, 47.3398, 66.739, 105.183, 181.889, 335.131", \
            "39.698, 45.2719, 55.3024, 74.7728, 113.309, 189.998, 343.266", \
            "51.128, 56.944, 67.129, 86.6387, 125.136, 201.908, 355.175", \
            "67.2224, 73.613, 84.1904, 103.713, 142.345, 219.176, 372.492" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.9668, 25.0893, 45.738, 86.9587, 170.114, 337.239, 671.869", \
            "14.8874, 25.1365, 45.7276, 86.6015, 169.964, 337.208, 671.877", \
            "14.9518, 25.124, 45.582, 86.853, 170.114, 337.276, 671.855", \
            "15.2902, 25.0936, 45.69, 87.0548, 170.167, 337.255, 671.861", \
            "16.4023, 25.8054, 46.315, 86.9687, 170.233, 337.349, 671.899", \
            "18.092, 27.3504, 47.1151, 87.7172, 170.523, 337.509, 672.021", \
            "21.5206, 30.6455, 49.6091, 89.1672, 171.417, 337.967, 672.363" \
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
            "25.4656, 31.366, 41.5046, 60.8595, 99.2896, 175.9, 329.13", \
            "28.1764, 34.0688, 44.1916, 63.6388, 102.007, 178.621, 331.853", \
            "33.3129, 39.185, 49.2953, 68.6477, 107.089, 183.762, 336.974", \
            "41.4712, 47.394, 57.5423, 76.8769, 115.372, 192.032, 345.265", \
            "53.5201, 59.4769, 69.6148, 89.055, 127.412, 204.1, 357.353", \
            "70.3751, 76.3536, 86.4581, 105.713, 144.134, 220.853, 374.097" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.4008, 26.1563, 46.476, 86.9326, 169.797, 336.948, 671.585", \
            "16.4101, 26.1479, 46.5368, 87.1497, 169.757, 336.965, 671.614", \
            "16.4171, 26.1184, 46.1917, 86.7935, 169.758, 336.964, 671.613", \
            "16.7381, 26.3492, 46.0462, 87.1217, 169.915, 336.989, 671.584", \
            "17.6492, 26.9842, 46.6826, 87.2086, 169.834, 336.998, 671.603", \
            "19.5079, 28.1356, 47.079, 87.2924, 169.929, 336.981, 671.666", \
            "22.1473, 30.0592, 47.7632, 87.4908, 170.186, 337.05, 671.73" \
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
            "22.9386, 28.3423, 38.2779, 57.756, 96.129, 172.783, 326.034", \
            "24.3191, 29.7073, 39.6787, 59.1362, 97.5231, 174.16, 327.438", \
            "26.9922, 32.3877, 42.3733, 61.7508, 100.21, 176.887, 330.135", \
            "31.9102, 37.3439, 47.3816, 66.7476, 105.236, 181.941, 335.187", \
            "39.7228, 45.3183, 55.3419, 74.798, 113.335, 190.039, 343.301", \
            "51.1609, 56.9844, 67.1761, 86.6635, 125.173, 201.949, 355.217", \
            "67.2867, 73.6721, 84.2401, 103.761, 142.388, 219.228, 372.545" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.034, 25.1439, 45.7717, 86.8235, 170.034, 337.177, 671.86", \
            "14.866, 25.1416, 45.5123, 86.6847, 169.964, 337.218, 671.889", \
            "15.0002, 25.1535, 45.5563, 86.9245, 170.129, 337.276, 671.862", \
            "15.2788, 25.2498, 45.6955, 87.0428, 170.108, 337.269, 671.85", \
            "16.3736, 25.7959, 46.1123, 87.189, 170.28, 337.352, 671.885", \
            "18.0301, 27.3627, 47.0981, 87.7166, 170.52, 337.505, 672.023", \
            "21.5016, 30.5065, 49.6116, 89.1546, 171.413, 337.965, 672.363" \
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
            "26.0404, 32.6097, 43.5215, 63.3379, 101.886, 178.54, 331.793", \
            "27.8779, 34.4313, 45.3306, 65.1362, 103.68, 180.337, 333.6", \
            "31.2629, 37.7877, 48.676, 68.4794, 107.019, 183.693, 336.951", \
            "36.9423, 43.46, 54.3277, 74.1017, 112.648, 189.365, 342.597", \
            "45.5171, 52.0151, 62.845, 82.6121, 121.154, 197.828, 351.099", \
            "58.3397, 65.0878, 76.0327, 95.8237, 134.306, 211.032, 364.277", \
            "76.9258, 84.2771, 95.5251, 115.313, 153.782, 230.5, 383.751" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.1348, 28.5299, 48.5283, 88.9638, 171.238, 337.838, 672.286", \
            "18.0562, 28.5194, 48.7427, 88.9141, 171.34, 337.815, 672.286", \
            "18.0004, 28.5118, 48.5547, 89.1632, 171.334, 337.771, 672.279", \
            "18.2634, 28.6246, 48.7487, 89.1435, 171.307, 337.816, 672.25", \
            "18.7895, 28.7569, 48.5689, 88.9347, 171.098, 337.732, 672.272", \
            "20.4156, 30.1475, 49.5188, 89.6046, 171.339, 337.79, 672.227", \
            "23.7948, 33.1413, 51.6432, 90.193, 171.741, 337.799, 672.304" \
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
            "25.7617, 31.264, 41.2333, 60.541, 98.9014, 175.535, 328.736", \
            "29.1639, 34.6578, 44.6488, 63.9803, 102.303, 178.954, 332.144", \
            "34.6638, 40.2214, 50.2204, 69.6333, 107.974, 184.56, 337.779", \
            "43.0659, 48.7197, 58.7801, 78.1496, 116.616, 193.239, 346.428", \
            "55.2113, 61.1208, 71.3368, 90.8255, 129.206, 205.864, 359.07", \
            "72.5703, 78.9532, 89.5524, 109.029, 147.502, 224.235, 377.476" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6605, 25.728, 46.3165, 87.365, 170.475, 337.654, 672.346", \
            "15.8317, 25.8228, 46.235, 87.3509, 170.451, 337.635, 672.309", \
            "15.6627, 25.9289, 45.9904, 87.336, 170.423, 337.599, 672.27", \
            "16.0286, 25.8123, 46.3233, 87.3178, 170.25, 337.58, 672.292", \
            "16.6714, 26.4013, 46.1234, 87.6423, 170.406, 337.628, 672.251", \
            "18.175, 27.727, 47.2474, 87.8806, 170.647, 337.774, 672.375", \
            "20.8578, 30.3973, 49.49, 89.5199, 171.439, 338.107, 672.571" \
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
            "26.0404, 32.6097, 43.5215, 63.3379, 101.886, 178.54, 331.793", \
            "27.8779, 34.4313, 45.3306, 65.1362, 103.68, 180.337, 333.6", \
            "31.2629, 37.7877, 48.676, 68.4794, 107.019, 183.693, 336.951", \
            "36.9423, 43.46, 54.3277, 74.1017, 112.648, 189.365, 342.597", \
            "45.5171, 52.0151, 62.845, 82.6121, 121.154, 197.828, 351.099", \
            "58.3397, 65.0878, 76.0327, 95.8237, 134.306, 211.032, 364.277", \
            "76.9258, 84.2771, 95.5251, 115.313, 153.782, 230.5, 383.751" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.1348, 28.5299, 48.5283, 88.9638, 171.238, 337.838, 672.346", \
            "18.0562, 28.5194, 48.7427, 88.9141, 171.34, 337.815, 672.309", \
            "18.0004, 28.5118, 48.5547, 89.1632, 171.334, 337.771, 672.279", \
            "18.2634, 28.6246, 48.7487, 89.1435, 171.307, 337.816, 672.292", \
            "18.7895, 28.7569, 48.5689, 88.9347, 171.098, 337.732, 672.272", \
            "20.4156, 30.1475, 49.5188, 89.6046, 171.339, 337.79, 672.375", \
            "23.7948, 33.1413, 51.6432, 90.193, 171.741, 338.107, 672.571" \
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
            "35.1521, 40.6931, 49.7647, 65.7555, 96.318, 156.803, 277.396", \
            "36.2668, 41.804, 50.888, 66.8711, 97.4609, 157.898, 278.515", \
            "38.2467, 43.7852, 52.8592, 68.8785, 99.4483, 159.919, 280.518", \
            "41.8944, 47.4296, 56.5473, 72.5754, 103.117, 163.622, 284.266", \
            "47.322, 53.0553, 62.3423, 78.5685, 109.29, 169.843, 290.524", \
            "54.7022, 60.8481, 70.6466, 87.1736, 117.985, 178.672, 299.358", \
            "64.7667, 71.4851, 81.8849, 99.0652, 130.121, 190.842, 311.685" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5493, 23.1462, 37.8536, 66.7833, 125.642, 244.9, 485.534", \
            "15.5761, 23.1555, 37.8168, 66.7865, 125.542, 245.014, 485.494", \
            "15.5516, 23.1455, 37.7037, 67.0584, 125.653, 244.865, 485.482", \
            "15.638, 23.2317, 37.9372, 67.2275, 125.673, 245.004, 485.523", \
            "16.8081, 24.2963, 38.4241, 67.4643, 126.163, 245.195, 485.572", \
            "18.8138, 26.1807, 40.4506, 68.7566, 126.984, 245.679, 485.91", \
            "21.6826, 29.215, 43.3509, 71.5455, 128.728, 246.847, 486.457" \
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
            "34.9056, 40.4467, 49.5177, 65.53, 96.0746, 156.517, 277.089", \
            "36.0029, 41.5501, 50.6335, 66.6314, 97.1893, 157.633, 278.216", \
            "37.9691, 43.5139, 52.6009, 68.6179, 99.1537, 159.614, 280.22", \
            "41.6558, 47.1896, 56.3054, 72.2988, 102.875, 163.336, 283.953", \
            "47.1309, 52.8542, 62.1346, 78.3701, 109.06, 169.56, 290.192", \
            "54.5655, 60.7282, 70.5168, 87.0342, 117.821, 178.466, 299.124", \
            "64.8521, 71.5715, 81.9729, 99.1406, 130.204, 190.875, 311.677" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5585, 23.1392, 37.6573, 67.1929, 125.599, 244.948, 485.514", \
            "15.648, 23.1422, 37.7985, 67.1262, 125.433, 244.998, 485.455", \
            "15.6208, 23.1893, 37.7193, 67.2006, 125.595, 244.997, 485.51", \
            "15.6515, 23.2475, 37.9728, 67.0834, 125.538, 245.009, 485.456", \
            "16.8768, 24.308, 38.5416, 67.8437, 126.097, 245.221, 485.541", \
            "18.7823, 26.194, 40.441, 68.8026, 127.027, 245.714, 485.887", \
            "21.648, 29.262, 43.3336, 71.4779, 128.714, 246.838, 486.449" \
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
            "35.7666, 41.6764, 51.2258, 67.6671, 98.4313, 158.872, 279.458", \
            "36.9604, 42.8902, 52.437, 68.8918, 99.6315, 160.069, 280.655", \
            "39.2761, 45.2008, 54.734, 71.2051, 101.94, 162.374, 282.958", \
            "43.6911, 49.6448, 59.2169, 75.7223, 106.434, 166.848, 287.444", \
            "50.242, 56.3569, 66.1131, 82.7985, 113.652, 174.084, 294.666", \
            "59.1634, 65.7062, 75.8819, 92.921, 123.958, 184.537, 305.112", \
            "71.1624, 78.2516, 89.1365, 106.777, 138.273, 198.94, 319.67" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.36, 25.1747, 39.7846, 68.8743, 127.154, 246.015, 486.282", \
            "17.4173, 25.09, 39.9415, 68.9844, 127.118, 246.029, 486.253", \
            "17.4343, 25.1046, 39.8873, 69.1238, 127.032, 246.05, 486.194", \
            "17.5481, 25.2174, 39.9508, 69.3113, 126.976, 246.047, 486.178", \
            "18.7545, 26.2326, 40.607, 69.868, 127.525, 246.15, 486.219", \
            "20.5459, 28.2488, 42.595, 70.7854, 128.625, 246.834, 486.45", \
            "23.5966, 31.3164, 45.3739, 73.5452, 130.575, 247.826, 487.036" \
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
            "35.7666, 41.6764, 51.2258, 67.6671, 98.4313, 158.872, 279.458", \
            "36.9604, 42.8902, 52.437, 68.8918, 99.6315, 160.069, 280.655", \
            "39.2761, 45.2008, 54.734, 71.2051, 101.94, 162.374, 282.958", \
            "43.6911, 49.6448, 59.2169, 75.7223, 106.434, 166.848, 287.444", \
            "50.242, 56.3569, 66.1131, 82.7985, 113.652, 174.084, 294.666", \
            "59.1634, 65.7062, 75.8819, 92.921, 123.958, 184.537, 305.112", \
            "71.1624, 78.2516, 89.1365, 106.777, 138.273, 198.94, 319.67" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.36, 25.1747, 39.7846, 68.8743, 127.154, 246.015, 486.282", \
            "17.4173, 25.09, 39.9415, 68.9844, 127.118, 246.029, 486.253", \
            "17.4343, 25.1046, 39.8873, 69.1238, 127.032, 246.05, 486.194", \
            "17.5481, 25.2174, 39.9508, 69.3113, 126.976, 246.047, 486.178", \
            "18.7545, 26.2326, 40.607, 69.868, 127.525, 246.15, 486.219", \
            "20.5459, 28.2488, 42.595, 70.7854, 128.625, 246.834, 486.45", \
            "23.5966, 31.3164, 45.3739, 73.5452, 130.575, 247.826, 487.036" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.189587;
      rise_capacitance : 0.189587;
      rise_capacitance_range (0.188937, 0.189587);
      fall_capacitance : 0.189502;
      fall_capacitance_range (0.189125, 0.189502);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.271779;
      rise_capacitance : 0.271779;
      rise_capacitance_range (0.213713, 0.271779);
      fall_capacitance : 0.270176;
      fall_capacitance_range (0.212744, 0.270176);
      max_transition : 320;
    }
    pin (RESET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.271616;
      rise_capacitance : 0.2708;
      rise_capacitance_range (0.234649, 0.2708);
      fall_capacitance : 0.271616;
      fall_capacitance_range (0.220329, 0.271616);
      max_transition : 320;
    }
    pin (SET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.363351;
      rise_capacitance : 0.362511;
      rise_capacitance_range (0.288838, 0.362511);
      fall_capacitance : 0.363351;
      fall_capacitance_range (0.290956, 0.363351);
      max_transition : 320;
    }
  }
}
