/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never crosses 50 %); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_TT_SDFHx2) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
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
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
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
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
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

  cell (SDFHx2_ASAP7_75t_R) {
    area : 0.37908;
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
      next_state : "(SE * !SI) + (!SE * !D)";
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "57.5734, 63.4382, 72.6233, 87.3287, 112.608, 160.06, 253.803", \
            "59.3728, 65.2383, 74.4207, 89.1231, 114.421, 161.86, 255.599", \
            "62.945, 68.8265, 78.0131, 92.7201, 118.033, 165.466, 259.198", \
            "69.0358, 74.8968, 84.0819, 98.7968, 124.118, 171.531, 265.258", \
            "77.8329, 83.6923, 92.8843, 107.6, 132.88, 180.364, 274.06", \
            "90.1045, 95.98, 105.164, 119.844, 145.07, 192.572, 286.332", \
            "106.95, 112.829, 122.022, 136.74, 161.957, 209.452, 303.202" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.1969, 29.8683, 43.1144, 67.7957, 116.04, 215.505, 418.471", \
            "22.1871, 29.8681, 43.2055, 67.7922, 116.092, 215.503, 418.423", \
            "22.188, 29.7932, 43.2021, 67.7888, 115.966, 215.472, 418.486", \
            "22.2023, 29.7938, 43.1707, 67.7386, 116.052, 215.522, 418.394", \
            "22.1608, 29.8181, 43.2202, 67.7955, 116.069, 215.381, 418.458", \
            "22.2078, 29.9297, 42.8896, 67.4074, 115.84, 215.443, 418.404", \
            "22.2314, 29.8456, 42.9038, 67.2285, 116.056, 215.355, 418.454" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "61.5063, 67.8147, 77.5508, 91.8448, 115.026, 156.262, 235.647", \
            "63.3344, 69.6397, 79.376, 93.6646, 116.856, 158.101, 237.487", \
            "66.9984, 73.3056, 83.0413, 97.3304, 120.522, 161.754, 241.141", \
            "73.2376, 79.5439, 89.2785, 103.569, 126.759, 167.997, 247.399", \
            "82.2966, 88.5969, 98.3243, 112.616, 135.834, 177.064, 256.459", \
            "94.862, 101.151, 110.858, 125.147, 148.242, 189.595, 268.992", \
            "112.275, 118.564, 128.288, 142.577, 165.698, 206.96, 286.424" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.9771, 31.8254, 42.6058, 62.2592, 100.329, 176.941, 335.446", \
            "24.9575, 31.7726, 42.5987, 62.426, 100.338, 176.95, 335.472", \
            "24.9819, 31.8268, 42.6177, 62.428, 100.342, 176.941, 335.445", \
            "24.9933, 31.8435, 42.6357, 62.4411, 100.336, 176.945, 335.463", \
            "24.8369, 31.7212, 42.6385, 62.4834, 100.062, 176.779, 335.449", \
            "24.9446, 31.7809, 42.6368, 62.0949, 100.233, 176.747, 335.443", \
            "24.8504, 31.8447, 42.6942, 62.0982, 100.242, 176.748, 335.481" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.460093;
      rise_capacitance : 0.460093;
      rise_capacitance_range (0.457784, 0.460093);
      fall_capacitance : 0.458651;
      fall_capacitance_range (0.456997, 0.458651);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(SE * !SI) + (!SE * !D)";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.7969, 36.7969, 37.0469, 39.3594, 48.2116, 66.395, 90.7925" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.2495, 28.3527, 29.9103, 37.1048, 49.2368, 65.6813, 87.7508" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(SE * SI) + (!SE * D)";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "52.4219, 52.6094, 53.5469, 56.2344, 61.9844, 76.3512, 103.387" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "34.0101, 34.0351, 35.2729, 41.5608, 53.7509, 66.6285, 88.3186" \
          );
        }

      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.04073;
      rise_capacitance : 1.04073;
      rise_capacitance_range (0.790799, 1.04073);
      fall_capacitance : 1.03699;
      fall_capacitance_range (0.83417, 1.03699);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!D * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.4727, 15.5133, 12.5538, 9.20479, 5.45654, 0.804831, -5.47796", \
            "18.4727, 16.5383, 13.5058, 10.2307, 6.48242, 1.76416, -4.51863", \
            "20.2765, 18.367, 15.2887, 11.9877, 8.21441, 3.42939, -2.90705", \
            "23.7138, 21.7527, 18.5982, 15.0483, 11.0685, 6.22503, -0.219954", \
            "28.8663, 26.9302, 23.7756, 19.8054, 15.4023, 10.2846, 3.61993", \
            "37.0174, 35.0563, 31.7485, 27.3789, 22.2966, 16.4207, 9.27792", \
            "48.6892, 46.7281, 43.2377, 38.4048, 32.5195, 25.8608, 17.6925" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.6561, 9.62543, 5.40129, -1.60899, -11.735, -25.1933, -41.8527", \
            "13.2749, 11.2442, 6.97709, 0.0152493, -9.99738, -23.4282, -40.1125", \
            "16.1017, 14.0711, 9.75757, 2.84792, -7.02696, -20.4577, -37.2471", \
            "21.2658, 19.2351, 14.9881, 8.10344, -1.72183, -15.4154, -32.8231", \
            "29.645, 27.6144, 23.3673, 16.4006, 6.47853, -7.67282, -26.3458", \
            "41.2127, 39.182, 35.0235, 28.007, 18.0123, 3.59522, -16.2127", \
            "56.7227, 54.717, 50.6991, 43.8267, 33.7204, 19.1336, -1.4205" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "D * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.0786, 26.0847, 21.8039, 14.927, 5.1182, -8.36913, -25.3966", \
            "29.8421, 27.7632, 23.5683, 16.6914, 6.88264, -6.60469, -23.6321", \
            "33.4733, 31.4194, 27.2245, 20.3476, 10.4985, -3.0335, -20.0359", \
            "39.9094, 37.8555, 33.6606, 26.7837, 16.9596, 3.42764, -13.6268", \
            "49.2061, 47.1522, 42.8691, 36.0483, 26.2491, 12.6922, -4.31768", \
            "62.1959, 60.142, 55.8862, 49.0045, 39.2493, 25.6171, 8.46454", \
            "79.5253, 77.4077, 73.2294, 66.3477, 56.4996, 42.8925, 25.3556" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.6382, 35.7299, 32.3754, 28.434, 24.3228, 19.6833, 13.6169", \
            "39.4302, 37.4482, 34.1188, 30.2024, 26.1161, 21.4141, 15.3227", \
            "43.0019, 41.0449, 37.7154, 33.799, 29.7128, 25.0108, 18.8569", \
            "49.6983, 47.7413, 44.4119, 40.4955, 36.4407, 31.7387, 25.5433", \
            "59.5677, 57.6107, 54.241, 50.363, 46.4088, 41.6554, 35.3975", \
            "73.7184, 71.7864, 68.4166, 64.4834, 60.489, 55.7355, 49.4776", \
            "92.7442, 90.8122, 87.4174, 83.4166, 79.2076, 74.4199, 68.0993" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.4727, 15.5133, 12.5538, 9.20479, 5.45654, 0.804831, -5.47796", \
            "18.4727, 16.5383, 13.5058, 10.2307, 6.48242, 1.76416, -4.51863", \
            "20.2765, 18.367, 15.2887, 11.9877, 8.21441, 3.42939, -2.90705", \
            "23.7138, 21.7527, 18.5982, 15.0483, 11.0685, 6.22503, -0.219954", \
            "28.8663, 26.9302, 23.7756, 19.8054, 15.4023, 10.2846, 3.61993", \
            "37.0174, 35.0563, 31.7485, 27.3789, 22.2966, 16.4207, 9.27792", \
            "48.6892, 46.7281, 43.2377, 38.4048, 32.5195, 25.8608, 17.6925" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.6561, 9.62543, 5.40129, -1.60899, -11.735, -25.1933, -41.8527", \
            "13.2749, 11.2442, 6.97709, 0.0152493, -9.99738, -23.4282, -40.1125", \
            "16.1017, 14.0711, 9.75757, 2.84792, -7.02696, -20.4577, -37.2471", \
            "21.2658, 19.2351, 14.9881, 8.10344, -1.72183, -15.4154, -32.8231", \
            "29.645, 27.6144, 23.3673, 16.4006, 6.47853, -7.67282, -26.3458", \
            "41.2127, 39.182, 35.0235, 28.007, 18.0123, 3.59522, -16.2127", \
            "56.7227, 54.717, 50.6991, 43.8267, 33.7204, 19.1336, -1.4205" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!D * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.99137, -7.75719, -6.00345, -3.82334, -0.830533, 3.24704, 8.67452", \
            "-9.99137, -8.73219, -7.04166, -4.83655, -1.81875, 2.28383, 7.7113", \
            "-11.7612, -10.4436, -8.75311, -6.548, -3.50519, 0.635448, 6.21506", \
            "-14.531, -13.2134, -11.4183, -9.21317, -6.12305, -1.98241, 3.66239", \
            "-18.9905, -17.6228, -15.5738, -13.1201, -9.8121, -5.5337, 0.111097", \
            "-25.6651, -24.1491, -21.918, -19.1314, -15.473, -10.8437, -4.89536", \
            "-34.3877, -32.8999, -30.516, -27.5535, -23.6788, -18.6488, -12.2005" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.60597, 9.36483, 12.9981, 18.8572, 26.8876, 37.7328, 51.7252", \
            "5.51745, 7.27631, 10.972, 16.8569, 24.977, 35.8905, 49.994", \
            "2.69832, 4.43218, 8.02958, 13.9395, 22.0846, 33.0758, 47.2482", \
            "-0.639219, 1.02849, 4.49194, 10.3726, 18.608, 29.6242, 43.8216", \
            "-5.1292, -3.46149, -0.196622, 5.75146, 14.2069, 25.5316, 39.9357", \
            "-10.7192, -9.21092, -6.0869, -0.212212, 8.42975, 20.4073, 35.3963", \
            "-16.6779, -15.3107, -12.647, -7.48843, 0.692832, 13.187, 29.2528" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "D * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.30145, -6.52208, -2.73506, 3.17976, 11.3008, 22.2145, 36.1283", \
            "-10.1184, -8.31401, -4.55742, 1.38239, 9.50341, 20.4172, 34.3602", \
            "-13.7459, -11.9415, -8.27179, -2.35697, 5.83584, 16.7246, 30.6926", \
            "-20.1901, -18.4645, -14.7948, -8.9522, -0.784393, 10.2401, 24.2834", \
            "-29.5117, -27.818, -24.275, -18.4575, -10.2647, 0.687447, 14.8754", \
            "-41.9037, -40.3075, -36.8651, -31.1123, -22.9793, -11.9708, 2.1621", \
            "-58.1978, -56.6016, -53.2446, -47.5303, -39.5136, -28.5455, -14.2932" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-27.5, -26.1156, -24.3103, -22.2204, -19.4054, -15.5449, -10.3408", \
            "-29.3133, -27.9039, -26.0986, -24.0087, -21.1687, -17.3082, -12.1041", \
            "-32.9045, -31.4951, -29.6899, -27.6249, -24.785, -20.8994, -15.6442", \
            "-39.5722, -38.1878, -36.3826, -34.3176, -31.4777, -27.5921, -22.2484", \
            "-49.6437, -48.2034, -46.3731, -44.3082, -41.4432, -37.3846, -32.0159", \
            "-63.718, -62.2777, -60.4224, -58.2698, -55.4048, -51.4634, -46.0697", \
            "-82.4402, -80.9999, -79.0998, -76.8517, -73.9618, -70.0621, -64.6426" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.99137, -7.75719, -6.00345, -3.82334, -0.830533, 3.24704, 8.67452", \
            "-9.99137, -8.73219, -7.04166, -4.83655, -1.81875, 2.28383, 7.7113", \
            "-11.7612, -10.4436, -8.75311, -6.548, -3.50519, 0.635448, 6.21506", \
            "-14.531, -13.2134, -11.4183, -9.21317, -6.12305, -1.98241, 3.66239", \
            "-18.9905, -17.6228, -15.5738, -13.1201, -9.8121, -5.5337, 0.111097", \
            "-25.6651, -24.1491, -21.918, -19.1314, -15.473, -10.8437, -4.89536", \
            "-34.3877, -32.8999, -30.516, -27.5535, -23.6788, -18.6488, -12.2005" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.60597, 9.36483, 12.9981, 18.8572, 26.8876, 37.7328, 51.7252", \
            "5.51745, 7.27631, 10.972, 16.8569, 24.977, 35.8905, 49.994", \
            "2.69832, 4.43218, 8.02958, 13.9395, 22.0846, 33.0758, 47.2482", \
            "-0.639219, 1.02849, 4.49194, 10.3726, 18.608, 29.6242, 43.8216", \
            "-5.1292, -3.46149, -0.196622, 5.75146, 14.2069, 25.5316, 39.9357", \
            "-10.7192, -9.21092, -6.0869, -0.212212, 8.42975, 20.4073, 35.3963", \
            "-16.6779, -15.3107, -12.647, -7.48843, 0.692832, 13.187, 29.2528" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.500253;
      rise_capacitance : 0.497659;
      rise_capacitance_range (0.340511, 0.497659);
      fall_capacitance : 0.500253;
      fall_capacitance_range (0.353116, 0.500253);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.171, 20.1691, 16.844, 13.0735, 9.27654, 4.9728, -0.688295", \
            "23.3252, 21.3482, 18.0482, 14.2776, 10.4807, 6.10066, 0.336797", \
            "25.7262, 23.7743, 20.4742, 16.6688, 12.7321, 8.24485, 2.38021", \
            "30.5785, 28.6266, 25.3515, 21.3493, 17.0146, 12.1659, 6.04562", \
            "38.3695, 36.4175, 33.1068, 28.8022, 23.8212, 18.3536, 11.7149", \
            "49.8132, 47.8613, 44.4951, 39.8474, 34.2218, 27.8069, 20.1682", \
            "66.3237, 64.2989, 60.7585, 55.7407, 49.4744, 42.278, 33.5546" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.4832, 8.41813, 4.54489, -1.79482, -11.1089, -23.8191, -39.9129", \
            "12.0455, 10.0054, 6.07614, -0.238567, -9.49708, -22.1214, -38.2825", \
            "14.8587, 12.7936, 8.8894, 2.5747, -6.59688, -19.2687, -35.465", \
            "19.8602, 17.8201, 13.8624, 7.54773, -1.67384, -14.4698, -30.9194", \
            "27.8416, 25.8015, 21.8439, 15.3695, 6.08785, -7.14156, -24.4684", \
            "38.6473, 36.6072, 32.6745, 26.2002, 16.8429, 3.34904, -14.9778", \
            "52.3382, 50.3562, 46.5133, 40.1068, 30.7745, 17.3057, -1.65511" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.1594, 20.1293, 16.8345, 13.0188, 9.20307, 4.80964, -0.911822", \
            "23.454, 21.4894, 18.1191, 14.3564, 10.5157, 6.08907, 0.275245", \
            "25.9484, 23.9838, 20.6413, 16.8457, 12.935, 8.39829, 2.45503", \
            "30.8528, 28.9132, 25.5957, 21.6193, 17.2739, 12.4997, 6.30171", \
            "38.7282, 36.758, 33.4405, 29.0908, 24.1699, 18.7421, 12.1785", \
            "50.2754, 48.3302, 44.9363, 40.2633, 34.6308, 28.2823, 20.7187", \
            "66.7205, 64.7754, 61.1834, 56.1814, 49.9089, 42.721, 34.0977" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.1909, 14.1212, 9.94257, 3.0255, -6.83611, -20.3418, -37.2115", \
            "17.6413, 15.5715, 11.338, 4.45718, -5.3338, -18.7905, -35.6602", \
            "20.1459, 18.0761, 13.8425, 6.96173, -2.76742, -16.164, -33.0793", \
            "24.5528, 22.4831, 18.2745, 11.3937, 1.66453, -11.7944, -28.9188", \
            "32.0288, 29.959, 25.7254, 18.7857, 9.00698, -4.73062, -22.6939", \
            "42.4759, 40.4061, 36.2841, 29.3443, 19.467, 5.41277, -13.5505", \
            "56.3356, 54.335, 50.303, 43.5301, 33.5958, 19.4104, -0.391458" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.171, 20.1691, 16.844, 13.0735, 9.27654, 4.9728, -0.688295", \
            "23.3252, 21.3482, 18.0482, 14.2776, 10.4807, 6.10066, 0.336797", \
            "25.7262, 23.7743, 20.4742, 16.6688, 12.7321, 8.24485, 2.38021", \
            "30.5785, 28.6266, 25.3515, 21.3493, 17.0146, 12.1659, 6.04562", \
            "38.3695, 36.4175, 33.1068, 28.8022, 23.8212, 18.3536, 11.7149", \
            "49.8132, 47.8613, 44.4951, 39.8474, 34.2218, 27.8069, 20.1682", \
            "66.3237, 64.2989, 60.7585, 55.7407, 49.4744, 42.278, 33.5546" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.4832, 8.41813, 4.54489, -1.79482, -11.1089, -23.8191, -39.9129", \
            "12.0455, 10.0054, 6.07614, -0.238567, -9.49708, -22.1214, -38.2825", \
            "14.8587, 12.7936, 8.8894, 2.5747, -6.59688, -19.2687, -35.465", \
            "19.8602, 17.8201, 13.8624, 7.54773, -1.67384, -14.4698, -30.9194", \
            "27.8416, 25.8015, 21.8439, 15.3695, 6.08785, -7.14156, -24.4684", \
            "38.6473, 36.6072, 32.6745, 26.2002, 16.8429, 3.34904, -14.9778", \
            "52.3382, 50.3562, 46.5133, 40.1068, 30.7745, 17.3057, -1.65511" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-12.1369, -10.7768, -9.09034, -7.17126, -4.60184, -1.03242, 3.72183", \
            "-13.3748, -11.9896, -10.3032, -8.3841, -5.78968, -2.16569, 2.71759", \
            "-15.805, -14.4449, -12.706, -10.6843, -7.94142, -4.20615, 0.824748", \
            "-20.3319, -18.9718, -17.0433, -14.8127, -11.839, -7.88255, -2.6415", \
            "-27.3098, -25.8196, -23.6365, -20.9933, -17.5966, -13.2538, -7.81718", \
            "-37.2794, -35.7075, -33.2795, -30.2406, -26.4161, -21.5238, -15.5061", \
            "-50.9458, -49.3145, -46.7337, -43.4409, -39.3963, -33.9188, -27.3602" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.73124, 5.62034, 9.3927, 15.3627, 23.5387, 34.5097, 48.6529", \
            "2.19946, 4.0018, 7.68931, 13.6157, 21.8167, 32.7627, 46.9415", \
            "-0.194958, 1.48721, 5.02877, 10.8666, 19.0304, 30.0014, 44.1801", \
            "-3.69373, -2.05332, 1.36764, 7.14397, 15.2472, 26.112, 40.2612", \
            "-8.32907, -6.75995, -3.44728, 2.29457, 10.493, 21.4936, 35.6036", \
            "-13.392, -11.8662, -8.70981, -3.28068, 4.85956, 16.0781, 30.1327", \
            "-17.6396, -16.2924, -13.5357, -8.66871, -1.05757, 10.1128, 24.6572" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-12.0603, -10.7355, -9.07245, -7.13539, -4.51761, -0.899826, 3.96795", \
            "-13.3971, -12.0472, -10.3842, -8.44712, -5.82934, -2.16327, 2.80008", \
            "-15.9248, -14.5749, -12.8598, -10.8603, -8.10877, -4.37822, 0.691935", \
            "-20.4854, -19.1106, -17.2496, -15.0235, -12.0854, -8.20724, -3.0034", \
            "-27.4352, -26.0353, -23.9017, -21.3521, -18.0105, -13.7395, -8.34109", \
            "-37.3837, -35.9011, -33.6102, -30.6828, -26.9493, -22.1295, -16.1422", \
            "-50.7599, -49.2773, -46.9522, -43.9112, -39.9233, -34.6831, -28.0401" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.16523, 4.96708, 8.6402, 14.52, 22.6098, 33.4496, 47.3866", \
            "1.73774, 3.48282, 7.04457, 12.8674, 20.9572, 31.822, 45.8268", \
            "-0.466212, 1.20018, 4.61473, 10.3439, 18.4087, 29.2985, 43.3283", \
            "-3.72509, -2.10493, 1.21223, 6.86334, 14.8721, 25.6992, 39.704", \
            "-8.21811, -6.64207, -3.40324, 2.22287, 10.3434, 21.2926, 35.3451", \
            "-13.3648, -11.8251, -8.75736, -3.27406, 4.74716, 16.0263, 30.1428", \
            "-17.8972, -16.51, -13.8238, -8.81872, -1.29479, 9.956, 24.781" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-12.1369, -10.7768, -9.09034, -7.17126, -4.60184, -1.03242, 3.72183", \
            "-13.3748, -11.9896, -10.3032, -8.3841, -5.78968, -2.16569, 2.71759", \
            "-15.805, -14.4449, -12.706, -10.6843, -7.94142, -4.20615, 0.824748", \
            "-20.3319, -18.9718, -17.0433, -14.8127, -11.839, -7.88255, -2.6415", \
            "-27.3098, -25.8196, -23.6365, -20.9933, -17.5966, -13.2538, -7.81718", \
            "-37.2794, -35.7075, -33.2795, -30.2406, -26.4161, -21.5238, -15.5061", \
            "-50.9458, -49.3145, -46.7337, -43.4409, -39.3963, -33.9188, -27.3602" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.73124, 5.62034, 9.3927, 15.3627, 23.5387, 34.5097, 48.6529", \
            "2.19946, 4.0018, 7.68931, 13.6157, 21.8167, 32.7627, 46.9415", \
            "-0.194958, 1.48721, 5.02877, 10.8666, 19.0304, 30.0014, 44.1801", \
            "-3.69373, -2.05332, 1.36764, 7.14397, 15.2472, 26.112, 40.2612", \
            "-8.32907, -6.75995, -3.44728, 2.29457, 10.493, 21.4936, 35.6036", \
            "-13.392, -11.8662, -8.70981, -3.28068, 4.85956, 16.0781, 30.1327", \
            "-17.6396, -16.2924, -13.5357, -8.66871, -1.05757, 10.1128, 24.6572" \
          );
        }

      }
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.540804;
      rise_capacitance : 0.540804;
      rise_capacitance_range (0.370581, 0.540804);
      fall_capacitance : 0.534979;
      fall_capacitance_range (0.356987, 0.534979);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE * !D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.0922, 15.1152, 12.0822, 8.77625, 4.90297, 0.113343, -6.26361", \
            "18.2298, 16.2831, 13.2177, 9.91174, 6.06346, 1.20862, -5.32131", \
            "20.5466, 18.6249, 15.5595, 12.1834, 8.18939, 3.21994, -3.49748", \
            "25.1647, 23.243, 20.1094, 16.3126, 12.0016, 6.68013, -0.224511", \
            "31.8314, 29.9347, 26.687, 22.4326, 17.5013, 11.686, 4.51932", \
            "41.7248, 39.7637, 36.3603, 31.7408, 26.0195, 19.4696, 11.4636", \
            "55.7675, 53.7094, 50.0928, 45.0158, 38.7642, 31.3044, 22.2453" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8.19425, 6.22244, 2.3682, -4.05511, -13.4643, -26.0384, -42.1845", \
            "9.76308, 7.72861, 3.89936, -2.49894, -11.8109, -24.4126, -40.5586", \
            "12.5291, 10.5196, 6.65753, 0.329714, -8.933, -21.5906, -37.8035", \
            "17.6714, 15.6619, 11.7999, 5.4287, -3.86674, -16.8255, -33.6054", \
            "25.5979, 23.5884, 19.642, 13.1997, 3.82994, -9.6263, -27.4062", \
            "36.4073, 34.4228, 30.5014, 23.9208, 14.519, 0.853499, -18.0388", \
            "50.5344, 48.5499, 44.6981, 38.1431, 28.713, 14.997, -4.41197" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE * D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.485, 16.5229, 13.4078, 9.94761, 6.11887, 1.39739, -4.87937", \
            "19.772, 17.8349, 14.655, 11.2594, 7.43068, 2.65538, -3.74637", \
            "22.1996, 20.2369, 17.082, 13.6244, 9.74383, 4.84772, -1.67904", \
            "26.9002, 24.9625, 21.7681, 17.989, 13.6584, 8.53727, 1.8385", \
            "33.8974, 31.9847, 28.6976, 24.4484, 19.6259, 13.9479, 6.94356", \
            "44.2165, 42.2446, 38.8535, 34.1853, 28.5638, 22.1921, 14.3488", \
            "58.6789, 56.6557, 53.0579, 48.0175, 41.7384, 34.3666, 25.5234" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.9451, 12.8914, 8.69138, 1.81771, -8.11663, -21.5793, -38.4673", \
            "16.4396, 14.3859, 10.1405, 3.26684, -6.62082, -20.0574, -36.9204", \
            "19.1318, 17.0781, 12.8577, 5.98403, -3.76192, -17.1985, -34.1626", \
            "24.2686, 22.1812, 17.9902, 11.1595, 1.45811, -12.0618, -29.5943", \
            "33.0349, 30.9475, 26.7815, 19.92, 10.1049, -3.85255, -22.4128", \
            "45.2245, 43.1621, 39.0651, 32.1005, 22.2161, 8.01092, -11.5843", \
            "61.5292, 59.5508, 55.5516, 48.7357, 38.8514, 24.3376, 4.10132" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.0922, 15.1152, 12.0822, 8.77625, 4.90297, 0.113343, -6.26361", \
            "18.2298, 16.2831, 13.2177, 9.91174, 6.06346, 1.20862, -5.32131", \
            "20.5466, 18.6249, 15.5595, 12.1834, 8.18939, 3.21994, -3.49748", \
            "25.1647, 23.243, 20.1094, 16.3126, 12.0016, 6.68013, -0.224511", \
            "31.8314, 29.9347, 26.687, 22.4326, 17.5013, 11.686, 4.51932", \
            "41.7248, 39.7637, 36.3603, 31.7408, 26.0195, 19.4696, 11.4636", \
            "55.7675, 53.7094, 50.0928, 45.0158, 38.7642, 31.3044, 22.2453" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8.19425, 6.22244, 2.3682, -4.05511, -13.4643, -26.0384, -42.1845", \
            "9.76308, 7.72861, 3.89936, -2.49894, -11.8109, -24.4126, -40.5586", \
            "12.5291, 10.5196, 6.65753, 0.329714, -8.933, -21.5906, -37.8035", \
            "17.6714, 15.6619, 11.7999, 5.4287, -3.86674, -16.8255, -33.6054", \
            "25.5979, 23.5884, 19.642, 13.1997, 3.82994, -9.6263, -27.4062", \
            "36.4073, 34.4228, 30.5014, 23.9208, 14.519, 0.853499, -18.0388", \
            "50.5344, 48.5499, 44.6981, 38.1431, 28.713, 14.997, -4.41197" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SE * !D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.64582, -7.34965, -5.64922, -3.39506, -0.328295, 3.89553, 9.4814", \
            "-9.8005, -8.50433, -6.8537, -4.57454, -1.43879, 2.83622, 8.51844", \
            "-12.1168, -10.8206, -9.03232, -6.69914, -3.45545, 0.949945, 6.81974", \
            "-15.8968, -14.5364, -12.5246, -10.0518, -6.7014, -2.24147, 3.78131", \
            "-21.5353, -19.9868, -17.711, -14.8764, -11.1996, -6.47422, -0.396091", \
            "-29.4129, -27.7816, -25.2728, -22.1211, -18.0663, -12.8401, -6.41185", \
            "-40.1914, -38.5222, -35.8603, -32.5331, -28.3508, -22.8089, -15.7832" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.16609, 7.943, 11.7039, 17.6542, 25.8291, 36.8137, 50.9451", \
            "4.30354, 6.11812, 9.84602, 15.8214, 24.0503, 35.0349, 49.2753", \
            "1.82517, 3.56141, 7.19336, 13.1437, 21.3977, 32.43, 46.6954", \
            "-1.3161, 0.355778, 3.9103, 9.93878, 18.1927, 29.2501, 43.4796", \
            "-5.64332, -4.08343, -0.62961, 5.5526, 14.0974, 25.4541, 39.8598", \
            "-10.9705, -9.44767, -6.22698, -0.238459, 8.62167, 20.688, 35.567", \
            "-16.2978, -14.8794, -12.1687, -7.05378, 1.19529, 13.7761, 29.7492" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SE * D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-9.69582, -8.41834, -6.72662, -4.52788, -1.53483, 2.59145, 8.10151", \
            "-10.9835, -9.68101, -8.02495, -5.82622, -2.80229, 1.35638, 6.89143", \
            "-13.3268, -12.0774, -10.3354, -8.11123, -4.99607, -0.745202, 4.97535", \
            "-17.3998, -16.0327, -14.1218, -11.7311, -8.55354, -4.22717, 1.60133", \
            "-23.3299, -21.8543, -19.6833, -17.0222, -13.4298, -8.87322, -2.9677", \
            "-31.5683, -30.0627, -27.7197, -24.7462, -20.8688, -15.8284, -9.47498", \
            "-42.4365, -40.9658, -38.6228, -35.598, -31.5683, -26.3066, -19.4532" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.35054, 6.1701, 9.88983, 15.794, 23.8996, 34.7219, 48.6303", \
            "2.7938, 4.53396, 8.1816, 14.0464, 22.1519, 33.0161, 47.0315", \
            "0.300479, 1.98963, 5.47599, 11.2865, 19.4467, 30.3681, 44.4493", \
            "-3.12678, -1.43763, 1.87055, 7.68105, 15.9174, 26.9103, 41.0431", \
            "-7.96148, -6.36414, -3.14834, 2.69361, 11.1966, 22.6288, 37.057", \
            "-13.7448, -12.2227, -9.2127, -3.69792, 4.76044, 16.7961, 31.8294", \
            "-20.1002, -18.6794, -16.1522, -11.4026, -3.73335, 8.36822, 24.4266" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.64582, -7.34965, -5.64922, -3.39506, -0.328295, 3.89553, 9.4814", \
            "-9.8005, -8.50433, -6.8537, -4.57454, -1.43879, 2.83622, 8.51844", \
            "-12.1168, -10.8206, -9.03232, -6.69914, -3.45545, 0.949945, 6.81974", \
            "-15.8968, -14.5364, -12.5246, -10.0518, -6.7014, -2.24147, 3.78131", \
            "-21.5353, -19.9868, -17.711, -14.8764, -11.1996, -6.47422, -0.396091", \
            "-29.4129, -27.7816, -25.2728, -22.1211, -18.0663, -12.8401, -6.41185", \
            "-40.1914, -38.5222, -35.8603, -32.5331, -28.3508, -22.8089, -15.7832" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.16609, 7.943, 11.7039, 17.6542, 25.8291, 36.8137, 50.9451", \
            "4.30354, 6.11812, 9.84602, 15.8214, 24.0503, 35.0349, 49.2753", \
            "1.82517, 3.56141, 7.19336, 13.1437, 21.3977, 32.43, 46.6954", \
            "-1.3161, 0.355778, 3.9103, 9.93878, 18.1927, 29.2501, 43.4796", \
            "-5.64332, -4.08343, -0.62961, 5.5526, 14.0974, 25.4541, 39.8598", \
            "-10.9705, -9.44767, -6.22698, -0.238459, 8.62167, 20.688, 35.567", \
            "-16.2978, -14.8794, -12.1687, -7.05378, 1.19529, 13.7761, 29.7492" \
          );
        }

      }
    }
  }
}
