/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_XOR2xp5) {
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

  cell (XOR2xp5_ASAP7_75t_R) {
    area : 0.13122;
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
      function : "(A * !B) + (!A * B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.2899, 33.5089, 43.5649, 62.9812, 101.195, 177.334, 329.534", \
            "30.1945, 35.3822, 45.4411, 64.8243, 103.107, 179.279, 331.473", \
            "34.0001, 39.1327, 49.1877, 68.6092, 106.921, 183.172, 335.368", \
            "40.8423, 45.973, 55.898, 75.4654, 113.811, 190.082, 342.327", \
            "51.251, 56.3543, 66.2055, 85.7326, 124.106, 200.47, 352.762", \
            "66.4817, 71.6075, 81.3861, 100.768, 139.137, 215.531, 367.859", \
            "88.6358, 94.0432, 103.85, 123.12, 161.316, 237.64, 389.976" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.819, 34.9485, 55.1956, 96.1619, 177.702, 341.276, 668.621", \
            "24.8222, 34.9349, 55.0551, 95.9642, 177.639, 341.278, 668.634", \
            "24.8473, 35.0081, 55.2601, 95.8835, 177.59, 341.21, 668.635", \
            "25.1006, 35.2048, 55.5491, 96.0818, 177.669, 341.231, 668.633", \
            "26.015, 36.0748, 55.8586, 96.2874, 177.646, 341.287, 668.655", \
            "28.3907, 37.5557, 56.9437, 96.6387, 177.921, 341.462, 668.727", \
            "32.2767, 40.9996, 59.1947, 98.1119, 178.454, 341.658, 668.924" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.3974, 31.1459, 35.8481, 44.1129, 59.6055, 89.9191, 150.18", \
            "29.817, 32.5691, 37.28, 45.5816, 61.1145, 91.4041, 151.667", \
            "32.415, 35.1697, 39.9043, 48.2126, 63.7791, 94.0763, 154.35", \
            "37.1853, 39.9752, 44.7728, 53.1669, 68.7345, 99.0579, 159.361", \
            "43.8104, 46.8102, 51.858, 60.4979, 76.3166, 106.759, 167.076", \
            "52.0834, 55.2957, 60.6944, 69.8538, 85.8982, 116.503, 176.967", \
            "61.6942, 65.2749, 71.1576, 80.8533, 97.3861, 128.123, 188.736" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.5396, 17.4199, 24.9272, 39.4759, 69.3549, 128.543, 249.085", \
            "13.5303, 17.4193, 24.7951, 39.6034, 69.5738, 128.784, 249.086", \
            "13.597, 17.3959, 24.801, 39.5347, 69.5252, 128.821, 249.031", \
            "14.0722, 17.759, 25.106, 39.8218, 69.5699, 128.86, 249.025", \
            "15.5574, 19.2492, 26.4443, 40.9261, 70.3053, 129.248, 249.261", \
            "18.03, 21.7542, 28.8289, 43.0487, 71.6397, 130.331, 249.942", \
            "22.0295, 25.7025, 32.6187, 46.1956, 74.3955, 132.056, 251.01" \
          );
        }

      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1494, 22.048, 31.7113, 50.9036, 88.9856, 165.077, 317.211", \
            "18.5787, 23.4996, 33.1923, 52.4022, 90.508, 166.608, 318.741", \
            "21.1437, 26.0995, 35.8439, 55.0528, 93.2093, 169.339, 321.501", \
            "25.652, 31.0966, 40.9818, 60.3158, 98.53, 174.695, 326.871", \
            "31.7121, 38.4511, 50.2734, 70.6638, 109.07, 185.329, 337.547", \
            "39.5001, 48.2335, 63.1264, 88.1071, 130.036, 206.582, 358.911", \
            "49.3022, 60.6484, 80.1024, 111.915, 163.498, 248.607, 401.602" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.2375, 36.3209, 56.8618, 97.7674, 179.643, 343.415, 670.911", \
            "26.1182, 36.2871, 56.7978, 98.0603, 179.654, 343.367, 670.9", \
            "27.0502, 36.9567, 57.087, 98.0099, 179.724, 343.467, 670.904", \
            "30.3165, 39.8428, 59.5895, 99.234, 179.776, 343.432, 670.91", \
            "38.4396, 48.1258, 66.5725, 104.537, 182.915, 343.914, 670.906", \
            "52.281, 63.2602, 83.4874, 120.233, 195.022, 351.138, 672.306", \
            "73.7074, 87.1964, 111.717, 153.412, 227.955, 376.393, 687.432" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5021, 16.0407, 23.0036, 36.8109, 64.2899, 118.971, 228.295", \
            "13.9728, 17.5207, 24.5221, 38.3346, 65.8206, 120.498, 229.841", \
            "16.8601, 20.4254, 27.4254, 41.2724, 68.7643, 123.489, 232.828", \
            "21.6193, 25.7849, 33.2368, 47.1251, 74.6382, 129.39, 238.747", \
            "28.8543, 34.0903, 43.0638, 58.5522, 86.3844, 141.182, 250.585", \
            "39.2424, 46.2942, 57.9736, 77.1815, 109.008, 164.808, 274.261", \
            "53.7598, 63.4696, 79.6194, 105.079, 145.053, 209.681, 321.55" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.8011, 24.8816, 38.9651, 66.9959, 122.837, 234.433, 457.942", \
            "18.038, 24.953, 38.8953, 67.0694, 122.848, 234.418, 457.896", \
            "19.161, 25.8246, 39.4427, 67.0752, 122.947, 234.478, 457.934", \
            "22.692, 28.7565, 41.6382, 68.6063, 123.43, 234.47, 457.938", \
            "29.6701, 36.3269, 48.9628, 74.114, 127.02, 235.673, 457.95", \
            "42.3573, 49.9376, 63.8766, 89.3378, 138.884, 243.636, 460.799", \
            "63.7744, 73.1553, 89.4511, 118.792, 170.329, 268.742, 476.927" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "29.0397, 33.9187, 43.3473, 62.0229, 99.5494, 175.159, 326.979", \
            "30.7643, 35.6555, 45.1382, 63.8819, 101.472, 177.09, 328.883", \
            "34.0883, 39.025, 48.6485, 67.5877, 105.305, 180.943, 332.734", \
            "40.0282, 45.0153, 54.7539, 73.9116, 111.747, 187.524, 339.317", \
            "49.3324, 54.3053, 63.9159, 83.1562, 121.244, 197.108, 348.955", \
            "63.0478, 68.1607, 77.894, 97.0749, 134.909, 210.986, 362.892", \
            "83.0896, 88.4466, 98.3142, 117.431, 155.538, 231.358, 383.218" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.3641, 36.5265, 57.1869, 98.0515, 179.77, 343.407, 670.861", \
            "26.4271, 36.5086, 57.0026, 98.036, 179.646, 343.41, 670.89", \
            "26.5572, 36.5617, 57.0465, 98.0148, 179.724, 343.44, 670.883", \
            "26.7824, 36.7441, 57.3513, 97.9917, 179.744, 343.365, 670.9", \
            "26.9119, 37.0281, 56.7599, 97.7024, 179.558, 343.464, 670.886", \
            "28.8941, 37.9914, 57.6106, 97.6812, 179.067, 342.879, 670.644", \
            "32.7186, 41.5064, 59.6583, 98.6922, 178.892, 342.624, 670.168" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.8838, 30.5653, 35.1542, 43.3086, 58.6747, 88.868, 149.066", \
            "29.1875, 31.8803, 36.4872, 44.6494, 60.051, 90.2269, 150.427", \
            "32.1394, 34.8415, 39.492, 47.6977, 63.1042, 93.3046, 153.512", \
            "37.919, 40.6765, 45.4123, 53.6906, 69.1056, 99.3949, 159.609", \
            "45.7836, 48.7171, 53.6517, 62.2711, 78.0647, 108.387, 168.596", \
            "55.7327, 58.8644, 64.1277, 73.0109, 88.8988, 119.538, 180.025", \
            "67.5473, 71.0754, 76.7277, 86.0903, 102.226, 132.895, 193.511" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.5812, 17.441, 24.9826, 39.9064, 69.675, 128.763, 249.141", \
            "13.6278, 17.5447, 25.0138, 39.704, 69.6938, 128.886, 249.083", \
            "13.7235, 17.4909, 25.0726, 39.8927, 69.6914, 128.836, 249.127", \
            "14.4201, 18.1756, 25.4635, 39.8666, 69.4714, 128.725, 249.108", \
            "16.026, 19.6426, 26.7654, 41.3105, 70.7478, 129.384, 249.276", \
            "18.8471, 22.3474, 29.166, 43.0939, 71.894, 130.483, 250.226", \
            "23.0863, 26.5075, 33.1446, 46.2682, 74.1133, 132.091, 251.344" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.7115, 21.7753, 31.5013, 50.7816, 88.8782, 164.959, 317.136", \
            "17.9854, 23.0636, 32.9861, 52.2751, 90.3679, 166.544, 318.716", \
            "20.3192, 25.4482, 35.3927, 54.829, 93.0749, 169.281, 321.479", \
            "24.4176, 30.1751, 40.2974, 59.8974, 98.2979, 174.555, 326.814", \
            "29.775, 36.9078, 49.1669, 69.9845, 108.636, 185.073, 337.429", \
            "36.5685, 45.8434, 61.3254, 86.8784, 129.348, 206.143, 358.663", \
            "44.8745, 56.9812, 77.2756, 109.881, 162.19, 247.881, 401.172" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.3519, 34.7244, 55.4219, 96.1419, 177.717, 341.271, 668.597", \
            "24.2664, 34.6867, 55.2037, 96.1374, 177.604, 341.243, 668.642", \
            "25.1313, 35.1119, 55.504, 95.9081, 177.568, 341.256, 668.649", \
            "28.475, 37.6867, 57.3375, 97.0674, 177.769, 341.306, 668.633", \
            "36.8496, 46.6005, 64.5242, 102.325, 180.79, 341.777, 668.668", \
            "50.6419, 61.4689, 81.8524, 118.667, 192.832, 348.857, 670.01", \
            "71.6966, 85.4589, 109.552, 151.762, 226.236, 374.138, 685.056" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7877, 16.3645, 23.3509, 37.1813, 64.6386, 119.318, 228.625", \
            "14.499, 18.0921, 25.1284, 38.9725, 66.4662, 121.13, 230.458", \
            "18.0759, 21.6725, 28.7253, 42.6099, 70.1294, 124.815, 234.156", \
            "24.1425, 28.6024, 36.034, 49.9262, 77.4894, 132.206, 241.565", \
            "32.544, 38.6051, 48.6432, 64.6476, 92.2258, 147.043, 256.422", \
            "44.2569, 52.4856, 66.2071, 88.0077, 121.545, 176.857, 286.214", \
            "60.7625, 71.9823, 90.7149, 120.541, 166.236, 235.122, 346.065" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.7446, 24.8432, 38.9237, 66.9696, 122.983, 234.518, 457.926", \
            "17.8828, 24.826, 38.899, 67.0169, 122.819, 234.472, 457.947", \
            "19.6286, 26.0775, 39.4626, 67.0236, 122.878, 234.473, 457.946", \
            "24.6831, 30.558, 43.0099, 69.0476, 123.285, 234.477, 457.945", \
            "33.7347, 40.815, 53.0115, 77.0512, 128.478, 235.799, 457.922", \
            "48.0152, 56.7309, 71.9347, 97.7257, 145.432, 246.915, 461.057", \
            "70.56, 82.207, 101.849, 133.959, 187.108, 282.613, 484.429" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.893429;
      rise_capacitance : 0.893429;
      rise_capacitance_range (0.830657, 0.893429);
      fall_capacitance : 0.884484;
      fall_capacitance_range (0.832351, 0.884484);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.78414;
      rise_capacitance : 0.78414;
      rise_capacitance_range (0.7689, 0.78414);
      fall_capacitance : 0.769129;
      fall_capacitance_range (0.752586, 0.769129);
      max_transition : 320;
    }
  }
}
