/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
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
            "36.7969, 36.8594, 37.0469, 39.3594, 48.2187, 66.394, 90.7949" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.2628, 28.3837, 29.973, 37.1284, 49.2248, 65.7365, 87.7885" \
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
            "52.4219, 52.6094, 53.5469, 56.2344, 61.9844, 76.3387, 103.378" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "34.0355, 34.0355, 35.3124, 41.5111, 53.7819, 66.6247, 88.2897" \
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
            "17.4722, 15.5549, 12.5368, 9.25018, 5.50721, 0.795072, -5.43614", \
            "18.4975, 16.5802, 13.5371, 10.2504, 6.50748, 1.79534, -4.49089", \
            "20.3115, 18.3942, 15.3243, 12.0127, 8.23271, 3.47685, -2.90965", \
            "23.7265, 21.7842, 18.6278, 15.1013, 11.1257, 6.26041, -0.208738", \
            "28.8977, 26.9554, 23.7522, 19.8582, 15.4379, 10.2707, 3.67129", \
            "37.0402, 35.0978, 31.785, 27.4313, 22.3042, 16.4334, 9.3043", \
            "48.7328, 46.7514, 43.2706, 38.4377, 32.5498, 25.8787, 17.6875" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.7022, 9.64146, 5.43904, -1.57551, -11.6923, -25.1502, -41.8147", \
            "13.3236, 11.2628, 7.02362, 0.0591729, -9.95429, -23.4122, -40.0767", \
            "16.1366, 14.0758, 9.80304, 2.89245, -6.98737, -20.4453, -37.2314", \
            "21.3099, 19.2241, 15.0324, 8.12176, -1.67872, -15.3672, -32.7852", \
            "29.6741, 27.5884, 23.3966, 16.4402, 6.5172, -7.64968, -26.2926", \
            "41.2294, 39.1436, 35.0389, 28.0502, 18.055, 3.62668, -16.2168", \
            "56.7633, 54.7478, 50.7224, 43.8416, 33.7623, 19.1295, -1.39257" \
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
            "28.1308, 25.9629, 21.7839, 14.9657, 5.15072, -8.37275, -25.3506", \
            "29.8826, 27.8071, 23.5848, 16.6413, 6.90315, -6.64532, -23.6232", \
            "33.5212, 31.4458, 27.1985, 20.3642, 10.5289, -3.0196, -19.9975", \
            "39.9597, 37.8044, 33.5821, 26.8053, 16.945, 3.44548, -13.5918", \
            "49.1979, 47.0959, 42.8735, 36.0967, 26.2364, 12.712, -4.27944", \
            "62.233, 60.1311, 55.9087, 49.0781, 39.2762, 25.6428, 8.47899", \
            "79.5342, 77.4322, 73.2099, 66.3531, 56.5251, 42.8916, 25.3868" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.6852, 35.7222, 32.369, 28.4461, 24.3666, 19.6785, 13.6169", \
            "39.4445, 37.4815, 34.1283, 30.2054, 26.1259, 21.4378, 15.3512", \
            "43.0145, 41.0515, 37.6982, 33.8292, 29.7497, 25.0616, 18.9081", \
            "49.7102, 47.7472, 44.394, 40.525, 36.4455, 31.7574, 25.5613", \
            "59.6153, 57.6523, 54.274, 50.405, 46.4374, 41.6918, 35.3943", \
            "73.7803, 71.8173, 68.4391, 64.5204, 60.507, 55.7614, 49.4639", \
            "92.7608, 90.7978, 87.4196, 83.4507, 79.1866, 74.441, 68.0585" \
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
            "17.4722, 15.5549, 12.5368, 9.25018, 5.50721, 0.795072, -5.43614", \
            "18.4975, 16.5802, 13.5371, 10.2504, 6.50748, 1.79534, -4.49089", \
            "20.3115, 18.3942, 15.3243, 12.0127, 8.23271, 3.47685, -2.90965", \
            "23.7265, 21.7842, 18.6278, 15.1013, 11.1257, 6.26041, -0.208738", \
            "28.8977, 26.9554, 23.7522, 19.8582, 15.4379, 10.2707, 3.67129", \
            "37.0402, 35.0978, 31.785, 27.4313, 22.3042, 16.4334, 9.3043", \
            "48.7328, 46.7514, 43.2706, 38.4377, 32.5498, 25.8787, 17.6875" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.7022, 9.64146, 5.43904, -1.57551, -11.6923, -25.1502, -41.8147", \
            "13.3236, 11.2628, 7.02362, 0.0591729, -9.95429, -23.4122, -40.0767", \
            "16.1366, 14.0758, 9.80304, 2.89245, -6.98737, -20.4453, -37.2314", \
            "21.3099, 19.2241, 15.0324, 8.12176, -1.67872, -15.3672, -32.7852", \
            "29.6741, 27.5884, 23.3966, 16.4402, 6.5172, -7.64968, -26.2926", \
            "41.2294, 39.1436, 35.0389, 28.0502, 18.055, 3.62668, -16.2168", \
            "56.7633, 54.7478, 50.7224, 43.8416, 33.7623, 19.1295, -1.39257" \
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
            "-9.01072, -7.72164, -6.01056, -3.78096, -0.791402, 3.26538, 8.66362", \
            "-9.97649, -8.71241, -7.02633, -4.79673, -1.80717, 2.31268, 7.71092", \
            "-11.7159, -10.4519, -8.71519, -6.51396, -3.47372, 0.646127, 6.24586", \
            "-14.5736, -13.182, -11.3955, -9.19426, -6.08805, -1.9682, 3.7024", \
            "-18.9974, -17.6057, -15.5813, -13.0792, -9.81728, -5.51795, 0.127646", \
            "-25.6258, -24.128, -21.9042, -19.0897, -15.4377, -10.8454, -4.89204", \
            "-34.3903, -32.8925, -30.5013, -27.541, -23.6836, -18.6401, -12.1761" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.60642, 9.40529, 13.0315, 18.9027, 26.9187, 37.7374, 51.7664", \
            "5.48172, 7.28059, 10.992, 16.8632, 25.016, 35.9291, 50.0194", \
            "2.72732, 4.46565, 8.05964, 13.9308, 22.0837, 33.1092, 47.2808", \
            "-0.608062, 1.06495, 4.52488, 10.396, 18.63, 29.6305, 43.8021", \
            "-5.0953, -3.49168, -0.164873, 5.7925, 14.2282, 25.5373, 39.9442", \
            "-10.7344, -9.18172, -6.05144, -0.224055, 8.4275, 20.4281, 35.4213", \
            "-16.663, -15.3188, -12.6092, -7.46145, 0.704193, 13.218, 29.2659" \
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
            "-8.28761, -6.49904, -2.7362, 3.21286, 11.3232, 22.2211, 36.1706", \
            "-10.0813, -8.29268, -4.52985, 1.41922, 9.52951, 20.4274, 34.377", \
            "-13.7305, -11.9419, -8.2399, -2.31703, 5.85186, 16.7498, 30.6993", \
            "-20.1482, -18.4366, -14.8108, -8.92084, -0.751951, 10.2644, 24.3214", \
            "-29.4707, -27.7841, -24.2328, -18.4144, -10.2456, 0.71291, 14.8802", \
            "-41.9181, -40.2818, -36.8316, -31.08, -22.946, -11.9875, 2.17976", \
            "-58.215, -56.5786, -53.2159, -47.4893, -39.4817, -28.5233, -14.2644" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-27.5195, -26.0944, -24.2765, -22.189, -19.3524, -15.5174, -10.3425", \
            "-29.2808, -27.8807, -26.0628, -23.9753, -21.1387, -17.3037, -12.0815", \
            "-32.8728, -31.4726, -29.6548, -27.5923, -24.7556, -20.8593, -15.6371", \
            "-39.5475, -38.1473, -36.355, -34.2925, -31.4808, -27.5845, -22.2309", \
            "-49.6497, -48.1762, -46.3839, -44.3214, -41.3971, -37.375, -32.0213", \
            "-63.7019, -62.2549, -60.3844, -58.2468, -55.3963, -51.4722, -46.0371", \
            "-82.4007, -80.9788, -79.1083, -76.8364, -73.9307, -70.0317, -64.6216" \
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
            "-9.01072, -7.72164, -6.01056, -3.78096, -0.791402, 3.26538, 8.66362", \
            "-9.97649, -8.71241, -7.02633, -4.79673, -1.80717, 2.31268, 7.71092", \
            "-11.7159, -10.4519, -8.71519, -6.51396, -3.47372, 0.646127, 6.24586", \
            "-14.5736, -13.182, -11.3955, -9.19426, -6.08805, -1.9682, 3.7024", \
            "-18.9974, -17.6057, -15.5813, -13.0792, -9.81728, -5.51795, 0.127646", \
            "-25.6258, -24.128, -21.9042, -19.0897, -15.4377, -10.8454, -4.89204", \
            "-34.3903, -32.8925, -30.5013, -27.541, -23.6836, -18.6401, -12.1761" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.60642, 9.40529, 13.0315, 18.9027, 26.9187, 37.7374, 51.7664", \
            "5.48172, 7.28059, 10.992, 16.8632, 25.016, 35.9291, 50.0194", \
            "2.72732, 4.46565, 8.05964, 13.9308, 22.0837, 33.1092, 47.2808", \
            "-0.608062, 1.06495, 4.52488, 10.396, 18.63, 29.6305, 43.8021", \
            "-5.0953, -3.49168, -0.164873, 5.7925, 14.2282, 25.5373, 39.9442", \
            "-10.7344, -9.18172, -6.05144, -0.224055, 8.4275, 20.4281, 35.4213", \
            "-16.663, -15.3188, -12.6092, -7.46145, 0.704193, 13.218, 29.2659" \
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
            "22.1331, 20.1636, 16.8495, 13.0805, 9.2578, 4.96715, -0.69609", \
            "23.3539, 21.3844, 18.0703, 14.3013, 10.4786, 6.12816, 0.367416", \
            "25.7648, 23.7953, 20.4812, 16.7122, 12.7793, 8.2786, 2.35837", \
            "30.6191, 28.6496, 25.3905, 21.4012, 17.0505, 12.2011, 6.04229", \
            "38.3944, 36.4249, 33.1408, 28.8246, 23.825, 18.3903, 11.7574", \
            "49.8499, 47.8804, 44.5372, 39.8677, 34.2344, 27.7904, 20.1708", \
            "66.3452, 64.3417, 60.8073, 55.7728, 49.4859, 42.3016, 33.5523" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.4756, 8.50002, 4.56536, -1.79521, -11.1235, -23.7853, -39.9195", \
            "12.0395, 9.98062, 6.04596, -0.26327, -9.46191, -22.1238, -38.2829", \
            "14.8599, 12.8772, 8.91752, 2.60829, -6.59035, -19.2522, -35.4376", \
            "19.8578, 17.8501, 13.8904, 7.55586, -1.64278, -14.4363, -30.944", \
            "27.84, 25.8323, 21.8476, 15.398, 6.1106, -7.08407, -24.4731", \
            "38.6432, 36.6354, 32.7224, 26.1807, 16.8933, 3.39285, -14.9599", \
            "52.363, 50.3552, 46.534, 40.1286, 30.8113, 17.3109, -1.65446" \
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
            "22.1248, 20.1429, 16.8294, 13.0637, 9.22882, 4.83558, -0.918311", \
            "23.4703, 21.4884, 18.1498, 14.3842, 10.5493, 6.12556, 0.319999", \
            "25.9773, 23.9954, 20.6568, 16.8911, 12.9453, 8.42401, 2.50386", \
            "30.8985, 28.9166, 25.6288, 21.6192, 17.3057, 12.4852, 6.34027", \
            "38.7503, 36.7684, 33.4806, 29.1371, 24.1667, 18.7756, 12.1966", \
            "50.3084, 48.3265, 44.9784, 40.2878, 34.6453, 28.2755, 20.7533", \
            "66.7438, 64.7619, 61.2242, 56.2172, 49.9245, 42.7609, 34.0537" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.233, 14.1639, 9.93926, 3.0633, -6.79724, -20.2884, -37.1774", \
            "17.6795, 15.6104, 11.3857, 4.48479, -5.29387, -18.785, -35.6226", \
            "20.1827, 18.1136, 13.889, 6.988, -2.72838, -16.1389, -33.0487", \
            "24.5922, 22.5231, 18.2985, 11.3975, 1.68115, -11.7543, -28.9176", \
            "32.0841, 29.99, 25.7654, 18.8315, 9.04558, -4.70035, -22.6685", \
            "42.5319, 40.4378, 36.3042, 29.3704, 19.5077, 5.39621, -13.5225", \
            "56.384, 54.3583, 50.3233, 43.5389, 33.6384, 19.4552, -0.355251" \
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
            "22.1331, 20.1636, 16.8495, 13.0805, 9.2578, 4.96715, -0.69609", \
            "23.3539, 21.3844, 18.0703, 14.3013, 10.4786, 6.12816, 0.367416", \
            "25.7648, 23.7953, 20.4812, 16.7122, 12.7793, 8.2786, 2.35837", \
            "30.6191, 28.6496, 25.3905, 21.4012, 17.0505, 12.2011, 6.04229", \
            "38.3944, 36.4249, 33.1408, 28.8246, 23.825, 18.3903, 11.7574", \
            "49.8499, 47.8804, 44.5372, 39.8677, 34.2344, 27.7904, 20.1708", \
            "66.3452, 64.3417, 60.8073, 55.7728, 49.4859, 42.3016, 33.5523" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.4756, 8.50002, 4.56536, -1.79521, -11.1235, -23.7853, -39.9195", \
            "12.0395, 9.98062, 6.04596, -0.26327, -9.46191, -22.1238, -38.2829", \
            "14.8599, 12.8772, 8.91752, 2.60829, -6.59035, -19.2522, -35.4376", \
            "19.8578, 17.8501, 13.8904, 7.55586, -1.64278, -14.4363, -30.944", \
            "27.84, 25.8323, 21.8476, 15.398, 6.1106, -7.08407, -24.4731", \
            "38.6432, 36.6354, 32.7224, 26.1807, 16.8933, 3.39285, -14.9599", \
            "52.363, 50.3552, 46.534, 40.1286, 30.8113, 17.3109, -1.65446" \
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
            "-12.1133, -10.7483, -9.05407, -7.13532, -4.60528, -1.01627, 3.76499", \
            "-13.3469, -11.9819, -10.2877, -8.36894, -5.75088, -2.16187, 2.7541", \
            "-15.754, -14.414, -12.7198, -10.6811, -7.94136, -4.18914, 0.85293", \
            "-20.3113, -18.9713, -17.0417, -14.7792, -11.7975, -7.85086, -2.62961", \
            "-27.3145, -25.7927, -23.6403, -20.9643, -17.553, -13.2432, -7.83387", \
            "-37.282, -35.6772, -33.2807, -30.2721, -26.4142, -21.4854, -15.4755", \
            "-50.9518, -49.2779, -46.717, -43.4424, -39.3809, -33.9741, -27.3181" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.77105, 5.64655, 9.42122, 15.3936, 23.5636, 34.5208, 48.6529", \
            "2.23293, 4.03027, 7.71531, 13.6416, 21.8117, 32.7689, 46.9798", \
            "-0.201127, 1.51169, 5.04278, 10.8934, 19.0635, 30.0206, 44.2065", \
            "-3.69901, -2.02269, 1.39414, 7.18017, 15.2706, 26.1627, 40.2787", \
            "-8.38419, -6.73287, -3.41521, 2.32679, 10.5256, 21.515, 35.631", \
            "-13.3736, -11.8333, -8.7307, -3.24869, 4.88202, 16.0981, 30.1697", \
            "-17.6699, -16.2642, -13.486, -8.64962, -1.04145, 10.1457, 24.676" \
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
            "-12.0444, -10.7055, -9.03336, -7.09739, -4.5308, -0.878891, 3.97391", \
            "-13.3735, -12.0346, -10.3625, -8.4265, -5.78721, -2.1353, 2.81377", \
            "-15.8972, -14.5583, -12.8263, -10.8327, -8.10927, -4.35737, 0.700532", \
            "-20.4599, -19.121, -17.2489, -15.0341, -12.0817, -8.1672, -2.96768", \
            "-27.4653, -25.9975, -23.9063, -21.3217, -17.9863, -13.7187, -8.31837", \
            "-37.3824, -35.9146, -33.5902, -30.6936, -26.9131, -22.0955, -16.1156", \
            "-50.7654, -49.2459, -46.9216, -43.8879, -39.9173, -34.6507, -28.0037" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.15499, 4.99574, 8.6668, 14.5441, 22.6276, 33.477, 47.403", \
            "1.77864, 3.5129, 7.07372, 12.8979, 20.9814, 31.8308, 45.8634", \
            "-0.429916, 1.23371, 4.6431, 10.3658, 18.4493, 29.3485, 43.356", \
            "-3.71821, -2.07958, 1.23436, 6.88786, 14.9006, 25.7266, 39.7342", \
            "-8.26479, -6.62617, -3.37011, 2.25506, 10.3746, 21.3215, 35.3291", \
            "-13.3375, -11.7906, -8.72934, -3.30054, 4.77523, 16.0259, 30.1695", \
            "-17.93, -16.5283, -13.8137, -8.88001, -1.26314, 9.98757, 24.7773" \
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
            "-12.1133, -10.7483, -9.05407, -7.13532, -4.60528, -1.01627, 3.76499", \
            "-13.3469, -11.9819, -10.2877, -8.36894, -5.75088, -2.16187, 2.7541", \
            "-15.754, -14.414, -12.7198, -10.6811, -7.94136, -4.18914, 0.85293", \
            "-20.3113, -18.9713, -17.0417, -14.7792, -11.7975, -7.85086, -2.62961", \
            "-27.3145, -25.7927, -23.6403, -20.9643, -17.553, -13.2432, -7.83387", \
            "-37.282, -35.6772, -33.2807, -30.2721, -26.4142, -21.4854, -15.4755", \
            "-50.9518, -49.2779, -46.717, -43.4424, -39.3809, -33.9741, -27.3181" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.77105, 5.64655, 9.42122, 15.3936, 23.5636, 34.5208, 48.6529", \
            "2.23293, 4.03027, 7.71531, 13.6416, 21.8117, 32.7689, 46.9798", \
            "-0.201127, 1.51169, 5.04278, 10.8934, 19.0635, 30.0206, 44.2065", \
            "-3.69901, -2.02269, 1.39414, 7.18017, 15.2706, 26.1627, 40.2787", \
            "-8.38419, -6.73287, -3.41521, 2.32679, 10.5256, 21.515, 35.631", \
            "-13.3736, -11.8333, -8.7307, -3.24869, 4.88202, 16.0981, 30.1697", \
            "-17.6699, -16.2642, -13.486, -8.64962, -1.04145, 10.1457, 24.676" \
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
            "17.0954, 15.1521, 12.0776, 8.77176, 4.93031, 0.143026, -6.26631", \
            "18.2675, 16.3241, 13.2496, 9.94384, 6.10239, 1.24214, -5.28588", \
            "20.5871, 18.6438, 15.5693, 12.2093, 8.24137, 3.24964, -3.45131", \
            "25.21, 23.2667, 20.1505, 16.348, 11.9682, 6.71679, -0.194128", \
            "31.8687, 29.9716, 26.7212, 22.4645, 17.5129, 11.7223, 4.52306", \
            "41.7557, 39.805, 36.3949, 31.7715, 26.0384, 19.4736, 11.4702", \
            "55.7825, 53.7418, 50.1264, 45.0478, 38.7828, 31.298, 22.2374" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8.23986, 6.19728, 2.41705, -4.04244, -13.4273, -26.0429, -42.1535", \
            "9.79506, 7.75248, 3.93173, -2.46133, -11.7734, -24.389, -40.5247", \
            "12.5536, 10.511, 6.66528, 0.364453, -8.88759, -21.5697, -37.7898", \
            "17.6213, 15.6711, 11.8004, 5.47455, -3.81958, -16.8465, -33.571", \
            "25.6297, 23.622, 19.686, 13.2459, 3.84005, -9.61606, -27.4296", \
            "36.4316, 34.4239, 30.4879, 23.967, 14.5611, 0.857663, -18.0413", \
            "50.5751, 48.5674, 44.7197, 38.1987, 28.7608, 15.0202, -4.3932" \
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
            "18.5078, 16.5446, 13.4, 9.99268, 6.16466, 1.42821, -4.88057", \
            "19.8172, 17.854, 14.6844, 11.2771, 7.44906, 2.68656, -3.71111", \
            "22.2348, 20.2715, 17.1019, 13.6547, 9.74868, 4.8793, -1.65049", \
            "26.9467, 24.9834, 21.7888, 17.99, 13.6981, 8.57216, 1.89815", \
            "33.953, 31.9897, 28.7338, 24.5022, 19.6233, 13.9922, 6.95933", \
            "44.2377, 42.2744, 38.8967, 34.2318, 28.5816, 22.1893, 14.358", \
            "58.7069, 56.6928, 53.091, 48.0392, 41.7576, 34.4052, 25.5331" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.9191, 12.9386, 8.67505, 1.81579, -8.07674, -21.5664, -38.4385", \
            "16.3708, 14.3653, 10.1017, 3.30002, -6.59251, -20.0105, -36.8826", \
            "19.1506, 17.1198, 12.8562, 6.01708, -3.75163, -17.1697, -34.1344", \
            "24.2853, 22.2194, 18.0364, 11.1973, 1.50057, -12.0508, -29.565", \
            "33.0418, 30.9758, 26.7929, 19.9254, 10.1297, -3.7893, -22.4301", \
            "45.2548, 43.1889, 39.0829, 32.1452, 22.2551, 8.06632, -11.5942", \
            "61.5718, 59.5732, 55.5702, 48.7684, 38.8213, 24.36, 4.11545" \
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
            "17.0954, 15.1521, 12.0776, 8.77176, 4.93031, 0.143026, -6.26631", \
            "18.2675, 16.3241, 13.2496, 9.94384, 6.10239, 1.24214, -5.28588", \
            "20.5871, 18.6438, 15.5693, 12.2093, 8.24137, 3.24964, -3.45131", \
            "25.21, 23.2667, 20.1505, 16.348, 11.9682, 6.71679, -0.194128", \
            "31.8687, 29.9716, 26.7212, 22.4645, 17.5129, 11.7223, 4.52306", \
            "41.7557, 39.805, 36.3949, 31.7715, 26.0384, 19.4736, 11.4702", \
            "55.7825, 53.7418, 50.1264, 45.0478, 38.7828, 31.298, 22.2374" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8.23986, 6.19728, 2.41705, -4.04244, -13.4273, -26.0429, -42.1535", \
            "9.79506, 7.75248, 3.93173, -2.46133, -11.7734, -24.389, -40.5247", \
            "12.5536, 10.511, 6.66528, 0.364453, -8.88759, -21.5697, -37.7898", \
            "17.6213, 15.6711, 11.8004, 5.47455, -3.81958, -16.8465, -33.571", \
            "25.6297, 23.622, 19.686, 13.2459, 3.84005, -9.61606, -27.4296", \
            "36.4316, 34.4239, 30.4879, 23.967, 14.5611, 0.857663, -18.0413", \
            "50.5751, 48.5674, 44.7197, 38.1987, 28.7608, 15.0202, -4.3932" \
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
            "-8.60442, -7.32825, -5.6168, -3.35003, -0.286255, 3.87332, 9.47164", \
            "-9.76737, -8.4912, -6.81162, -4.54485, -1.40965, 2.86549, 8.55765", \
            "-12.0807, -10.8046, -9.01727, -6.66147, -3.42587, 0.967349, 6.8405", \
            "-15.8845, -14.5024, -12.5361, -10.0259, -6.68921, -2.22001, 3.81481", \
            "-21.5, -19.9708, -17.7095, -14.838, -11.1739, -6.44098, -0.406159", \
            "-29.3766, -27.7495, -25.2622, -22.119, -18.0321, -12.8532, -6.37177", \
            "-40.1623, -38.4843, -35.8442, -32.5129, -28.3044, -22.8136, -15.7925" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.1817, 7.98125, 11.7278, 17.6981, 25.863, 36.8072, 50.9881", \
            "4.35316, 6.15271, 9.87424, 15.8445, 24.0846, 35.0768, 49.2576", \
            "1.84575, 3.58914, 7.22407, 13.1694, 21.4094, 32.4679, 46.7171", \
            "-1.2943, 0.392286, 3.943, 9.95521, 18.1953, 29.2538, 43.5029", \
            "-5.65681, -4.04293, -0.594153, 5.56947, 14.132, 25.4733, 39.8834", \
            "-10.9487, -9.41201, -6.19398, -0.199559, 8.65743, 20.6803, 35.5999", \
            "-16.3159, -14.8983, -12.1696, -7.03497, 1.19886, 13.7725, 29.7733" \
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
            "-9.66941, -8.38739, -6.69418, -4.48699, -1.48843, 2.58245, 8.08905", \
            "-10.9562, -9.67419, -7.98098, -5.79878, -2.80022, 1.3891, 6.8957", \
            "-13.3241, -12.0421, -10.3489, -8.07272, -4.9596, -0.724944, 4.95602", \
            "-17.3608, -16.0158, -14.116, -11.7123, -8.51723, -4.18901, 1.60498", \
            "-23.3052, -21.8293, -19.687, -16.9776, -13.404, -8.83712, -2.95081", \
            "-31.5363, -30.0604, -27.7056, -24.745, -20.8703, -15.7926, -9.48215", \
            "-42.4049, -40.929, -38.5992, -35.5554, -31.5368, -26.2968, -19.3924" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.3402, 6.19473, 9.9143, 15.8175, 23.8794, 34.7157, 48.654", \
            "2.77623, 4.57724, 8.21451, 14.078, 22.1398, 33.0662, 47.0565", \
            "0.34354, 2.01872, 5.5022, 11.321, 19.4648, 30.3911, 44.4833", \
            "-3.09553, -1.45352, 1.89972, 7.71854, 15.9367, 26.9566, 41.0489", \
            "-7.9252, -6.32952, -3.1111, 2.70772, 11.2299, 22.6537, 37.0691", \
            "-13.7106, -12.1885, -9.18609, -3.66555, 4.79586, 16.8226, 31.8387", \
            "-20.1018, -18.711, -16.1317, -11.368, -3.6883, 8.40224, 24.4487" \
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
            "-8.60442, -7.32825, -5.6168, -3.35003, -0.286255, 3.87332, 9.47164", \
            "-9.76737, -8.4912, -6.81162, -4.54485, -1.40965, 2.86549, 8.55765", \
            "-12.0807, -10.8046, -9.01727, -6.66147, -3.42587, 0.967349, 6.8405", \
            "-15.8845, -14.5024, -12.5361, -10.0259, -6.68921, -2.22001, 3.81481", \
            "-21.5, -19.9708, -17.7095, -14.838, -11.1739, -6.44098, -0.406159", \
            "-29.3766, -27.7495, -25.2622, -22.119, -18.0321, -12.8532, -6.37177", \
            "-40.1623, -38.4843, -35.8442, -32.5129, -28.3044, -22.8136, -15.7925" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.1817, 7.98125, 11.7278, 17.6981, 25.863, 36.8072, 50.9881", \
            "4.35316, 6.15271, 9.87424, 15.8445, 24.0846, 35.0768, 49.2576", \
            "1.84575, 3.58914, 7.22407, 13.1694, 21.4094, 32.4679, 46.7171", \
            "-1.2943, 0.392286, 3.943, 9.95521, 18.1953, 29.2538, 43.5029", \
            "-5.65681, -4.04293, -0.594153, 5.56947, 14.132, 25.4733, 39.8834", \
            "-10.9487, -9.41201, -6.19398, -0.199559, 8.65743, 20.6803, 35.5999", \
            "-16.3159, -14.8983, -12.1696, -7.03497, 1.19886, 13.7725, 29.7733" \
          );
        }

      }
    }
  }
}
