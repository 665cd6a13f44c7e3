/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_L.sp (extracted) of ASAP7 L, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_L_TT_ASYNC_DFFHx1) {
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

  cell (ASYNC_DFFHx1_ASAP7_75t_L) {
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
            "20.3898, 23.9159, 29.7884, 40.0553, 59.5342, 97.9899, 174.903", \
            "21.522, 25.0486, 30.9241, 41.1662, 60.6279, 99.1423, 176.044", \
            "23.018, 26.5453, 32.4171, 42.6926, 62.111, 100.63, 177.525", \
            "24.9283, 28.4553, 34.3186, 44.5988, 64.0292, 102.536, 179.447", \
            "27.3046, 30.8353, 36.6996, 46.9751, 66.3654, 104.962, 181.826", \
            "29.9886, 33.5399, 39.4216, 49.6354, 69.121, 107.611, 184.514", \
            "32.3265, 35.8507, 41.7351, 51.9719, 71.4866, 109.94, 186.838" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.3731, 15.9851, 26.4522, 47.2309, 88.9424, 173.709, 345.187", \
            "10.3719, 15.994, 26.3862, 46.7957, 89.0008, 173.779, 345.193", \
            "10.3403, 15.9964, 26.4361, 47.2791, 88.9955, 173.743, 345.166", \
            "10.3299, 16.0007, 26.2813, 47.3274, 88.9858, 173.716, 345.19", \
            "10.3915, 15.9985, 26.2903, 46.9911, 88.7174, 173.898, 345.111", \
            "10.3896, 15.8925, 26.2984, 46.9748, 88.8034, 173.777, 345.161", \
            "10.3902, 15.9447, 26.4379, 46.9366, 88.9887, 173.942, 345.182" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.8292, 24.3497, 29.8692, 39.0696, 55.89, 88.613, 153.916", \
            "22.1227, 25.6437, 31.1616, 40.3624, 57.184, 89.9052, 155.21", \
            "23.9316, 27.4426, 32.9608, 42.157, 58.9952, 91.7316, 157.007", \
            "26.2205, 29.7356, 35.2423, 44.4686, 61.2825, 94.0066, 159.312", \
            "29.1495, 32.659, 38.1713, 47.3935, 64.1323, 96.9496, 162.237", \
            "32.6671, 36.1727, 41.7019, 50.8855, 67.7533, 100.45, 165.768", \
            "36.2959, 39.8199, 45.3708, 54.5702, 71.4454, 104.183, 169.478" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.2453, 14.7793, 23.0655, 39.0454, 71.9578, 138.293, 272.881", \
            "10.2487, 14.8182, 23.0787, 39.0501, 71.9523, 138.295, 272.883", \
            "10.2398, 14.8, 23.1038, 39.1178, 71.8228, 138.308, 272.911", \
            "10.2141, 14.7047, 23.1152, 39.0758, 71.9301, 138.305, 272.886", \
            "10.263, 14.7161, 22.9511, 38.9124, 71.6222, 138.149, 272.831", \
            "10.3374, 14.8958, 23.0299, 39.0218, 71.8381, 137.904, 272.876", \
            "10.557, 15.0802, 23.1706, 39.2739, 71.9534, 138.162, 272.952" \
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
            "24.1903, 27.2238, 32.2212, 40.9904, 57.5658, 90.2429, 155.563", \
            "25.2716, 28.2973, 33.3033, 42.071, 58.6364, 91.3317, 156.636", \
            "26.8299, 29.8597, 34.8563, 43.6284, 60.1943, 92.9181, 158.198", \
            "29.1575, 32.1632, 37.1254, 45.9092, 62.4985, 95.2193, 160.466", \
            "32.7188, 35.7339, 40.6936, 49.4476, 65.9603, 98.7096, 164.043", \
            "38.1786, 41.2093, 46.2199, 55.0031, 71.558, 104.252, 169.581", \
            "46.8501, 49.9006, 54.8935, 63.7012, 80.3182, 113.006, 178.294" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.76041, 12.9839, 21.083, 37.5249, 70.545, 137.594, 272.496", \
            "8.7758, 13.0089, 21.1649, 37.6467, 70.4195, 137.572, 272.581", \
            "8.76076, 12.9904, 21.0873, 37.5372, 70.4376, 137.609, 272.581", \
            "8.67002, 12.9041, 21.102, 37.4002, 70.6388, 137.59, 272.593", \
            "8.75068, 12.9449, 21.0741, 37.2307, 70.3763, 137.577, 272.546", \
            "8.83197, 13.054, 21.1932, 37.4647, 70.5148, 137.376, 272.465", \
            "8.97918, 13.1546, 21.2417, 37.6006, 70.3923, 137.497, 272.527" \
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
            "24.1947, 27.2252, 32.2294, 40.9994, 57.5825, 90.2775, 155.576", \
            "25.278, 28.3042, 33.3131, 42.0549, 58.6493, 91.3531, 156.654", \
            "26.8324, 29.8687, 34.8705, 43.6389, 60.2056, 92.937, 158.206", \
            "29.163, 32.1708, 37.131, 45.9134, 62.5138, 95.231, 160.48", \
            "32.7078, 35.7253, 40.6873, 49.4399, 65.9755, 98.743, 164.043", \
            "38.1891, 41.2395, 46.2481, 55.0325, 71.5855, 104.281, 169.584", \
            "46.8665, 49.9179, 54.9102, 63.7194, 80.3329, 113.024, 178.311" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.7506, 13.008, 21.0852, 37.5008, 70.8206, 137.539, 272.47", \
            "8.78053, 13.0092, 21.0943, 37.4293, 70.8886, 137.541, 272.476", \
            "8.76301, 12.9799, 21.0728, 37.5326, 70.4384, 137.595, 272.592", \
            "8.67811, 12.9022, 21.1267, 37.3557, 70.6927, 137.586, 272.588", \
            "8.74994, 12.9762, 21.0752, 37.2526, 70.5694, 137.491, 272.476", \
            "8.83427, 13.0714, 21.2024, 37.4695, 70.5138, 137.375, 272.462", \
            "8.97108, 13.1551, 21.2375, 37.6034, 70.4028, 137.495, 272.526" \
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
            "24.5863, 27.8241, 33.0771, 42.1123, 58.7944, 91.5847, 156.843", \
            "25.2526, 28.486, 33.7361, 42.776, 59.4752, 92.2561, 157.486", \
            "26.1396, 29.3756, 34.6303, 43.6673, 60.3893, 93.1472, 158.378", \
            "27.138, 30.3505, 35.5449, 44.581, 61.344, 94.0583, 159.352", \
            "27.7925, 31.0147, 36.2519, 45.2781, 61.9445, 94.7583, 160.034", \
            "26.9093, 30.1889, 35.5059, 44.6043, 61.3215, 94.0806, 159.34", \
            "21.5563, 24.925, 30.2773, 39.3839, 56.1334, 88.9552, 154.211" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.54571, 13.9175, 22.1299, 38.5123, 71.6711, 137.914, 272.819", \
            "9.53427, 13.9428, 22.2688, 38.5675, 71.6152, 137.991, 272.86", \
            "9.53188, 13.943, 22.2615, 38.6723, 71.3947, 138.077, 272.885", \
            "9.46195, 13.7741, 21.9851, 38.3376, 71.553, 138.136, 272.835", \
            "9.61078, 13.9338, 22.2273, 38.19, 71.374, 138.014, 272.913", \
            "9.96169, 14.316, 22.5055, 38.6014, 71.2652, 137.914, 272.752", \
            "10.4104, 14.7048, 22.8298, 38.7645, 71.4226, 138.162, 272.794" \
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
            "24.5863, 27.8241, 33.0771, 42.1123, 58.7944, 91.5847, 156.843", \
            "25.278, 28.486, 33.7361, 42.776, 59.4752, 92.2561, 157.486", \
            "26.8324, 29.8687, 34.8705, 43.6673, 60.3893, 93.1472, 158.378", \
            "29.163, 32.1708, 37.131, 45.9134, 62.5138, 95.231, 160.48", \
            "32.7188, 35.7339, 40.6936, 49.4476, 65.9755, 98.743, 164.043", \
            "38.1891, 41.2395, 46.2481, 55.0325, 71.5855, 104.281, 169.584", \
            "46.8665, 49.9179, 54.9102, 63.7194, 80.3329, 113.024, 178.311" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.54571, 13.9175, 22.1299, 38.5123, 71.6711, 137.914, 272.819", \
            "9.53427, 13.9428, 22.2688, 38.5675, 71.6152, 137.991, 272.86", \
            "9.53188, 13.943, 22.2615, 38.6723, 71.3947, 138.077, 272.885", \
            "9.46195, 13.7741, 21.9851, 38.3376, 71.553, 138.136, 272.835", \
            "9.61078, 13.9338, 22.2273, 38.19, 71.374, 138.014, 272.913", \
            "9.96169, 14.316, 22.5055, 38.6014, 71.2652, 137.914, 272.752", \
            "10.4104, 14.7048, 22.8298, 38.7645, 71.4226, 138.162, 272.794" \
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
            "13.6292, 16.7024, 21.9195, 31.6914, 51.0434, 89.4917, 166.299", \
            "14.467, 17.5318, 22.7563, 32.5377, 51.8113, 90.2902, 167.166", \
            "15.9885, 19.0507, 24.2666, 34.0187, 53.392, 91.8359, 168.679", \
            "18.2066, 21.2801, 26.4799, 36.2407, 55.6674, 94.079, 170.901", \
            "21.1221, 24.1984, 29.3864, 39.1274, 58.4166, 96.9445, 173.803", \
            "24.3982, 27.4425, 32.5928, 42.2982, 61.5388, 99.9887, 176.901", \
            "27.284, 30.3099, 35.3697, 44.954, 64.1734, 102.509, 179.366" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.83078, 13.9662, 24.2085, 44.6757, 87.4929, 172.98, 344.487", \
            "8.84927, 13.8673, 24.0955, 44.9015, 87.5501, 172.898, 344.537", \
            "9.06199, 14.0987, 24.2191, 44.972, 87.4824, 172.987, 344.5", \
            "9.45954, 14.3381, 24.4334, 45.2091, 87.2829, 172.968, 344.5", \
            "10.2204, 14.8567, 24.8576, 45.0659, 87.4538, 173.022, 344.53", \
            "11.3798, 15.8056, 25.0027, 45.2903, 87.4651, 173.018, 344.508", \
            "12.9559, 16.9145, 25.849, 45.6461, 87.7057, 173.082, 344.615" \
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
            "13.0025, 15.8222, 20.8869, 30.6511, 50.063, 88.4751, 165.313", \
            "13.8257, 16.6475, 21.7205, 31.4776, 50.845, 89.3017, 166.163", \
            "15.2473, 18.0667, 23.1867, 32.9742, 52.3615, 90.7878, 167.629", \
            "17.3458, 20.1967, 25.3201, 35.1063, 54.5273, 93.0095, 169.858", \
            "19.9945, 22.975, 28.1662, 37.9521, 57.3127, 95.8891, 172.767", \
            "22.8878, 26.0716, 31.4239, 41.3744, 60.9027, 99.4118, 176.397", \
            "25.3815, 28.9611, 34.6786, 45.0167, 64.9409, 103.912, 181.013" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.10561, 13.3017, 23.5624, 44.7969, 87.2599, 173.07, 344.629", \
            "8.16543, 13.3005, 23.7284, 44.784, 87.5287, 173.098, 344.647", \
            "8.29927, 13.3803, 23.7222, 45.0613, 87.4336, 173.055, 344.623", \
            "8.69105, 13.7442, 23.9784, 45.0468, 87.5391, 173.175, 344.594", \
            "9.53085, 14.4113, 24.3789, 45.234, 87.7019, 173.266, 344.719", \
            "10.9248, 15.7371, 25.7864, 46.0922, 88.2586, 173.635, 344.887", \
            "13.3617, 18.1914, 27.8934, 48.3774, 90.1262, 175.089, 345.914" \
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
            "13.6829, 16.7546, 21.978, 31.7342, 51.1365, 89.5443, 166.377", \
            "14.4958, 17.5591, 22.7839, 32.5504, 51.8389, 90.3169, 167.195", \
            "16.0024, 19.0635, 24.2779, 34.0348, 53.4118, 91.8519, 168.693", \
            "18.2183, 21.2905, 26.4906, 36.2533, 55.6475, 94.0988, 170.929", \
            "21.1371, 24.2097, 29.3965, 39.1398, 58.432, 96.956, 173.834", \
            "24.4695, 27.518, 32.6598, 42.3725, 61.6827, 100.059, 176.972", \
            "27.3233, 30.3293, 35.3695, 44.9525, 64.1835, 102.517, 179.378" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.82291, 13.9465, 24.0997, 44.7236, 87.2355, 172.978, 344.473", \
            "8.8113, 13.8578, 24.0948, 44.675, 87.5508, 172.894, 344.537", \
            "9.04687, 14.0981, 24.2233, 45.0096, 87.467, 172.991, 344.494", \
            "9.45778, 14.3314, 24.3929, 45.1501, 87.3615, 173.011, 344.445", \
            "10.2188, 14.8551, 24.8543, 45.0632, 87.4914, 172.992, 344.552", \
            "11.3697, 15.8132, 25.0173, 45.2296, 87.4558, 173.021, 344.525", \
            "12.9994, 16.9522, 25.8432, 45.6374, 87.7056, 173.082, 344.615" \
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
            "13.0796, 15.9005, 20.9546, 30.7078, 50.1409, 88.5403, 165.41", \
            "13.8713, 16.6915, 21.7529, 31.5428, 50.8515, 89.314, 166.212", \
            "15.2751, 18.0934, 23.2103, 33.0039, 52.3921, 90.7948, 167.653", \
            "17.3664, 20.2153, 25.3372, 35.1254, 54.5355, 93.0286, 169.878", \
            "20.0156, 22.991, 28.181, 37.9729, 57.3349, 95.9071, 172.801", \
            "22.9386, 26.1084, 31.4463, 41.4383, 60.9439, 99.4659, 176.435", \
            "25.4031, 28.9938, 34.699, 45.0217, 64.9455, 103.928, 181.029" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.14413, 13.1858, 23.6054, 44.8571, 87.2412, 173.025, 344.655", \
            "8.17825, 13.3061, 23.6606, 44.6867, 87.5936, 173, 344.647", \
            "8.25552, 13.3828, 23.7568, 45.0707, 87.4176, 172.981, 344.614", \
            "8.68817, 13.7342, 23.9575, 45.0147, 87.5956, 173.174, 344.594", \
            "9.5258, 14.4015, 24.398, 45.2197, 87.7293, 173.248, 344.734", \
            "10.9198, 15.7735, 25.6477, 46.143, 88.2591, 173.635, 344.898", \
            "13.3912, 18.1822, 27.9184, 48.4217, 90.1237, 175.088, 345.913" \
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
            "14.8529, 18.2761, 23.9741, 34.0543, 53.4522, 91.9778, 168.812", \
            "16.0813, 19.4939, 25.1868, 35.2562, 54.6203, 93.1898, 170.033", \
            "17.9787, 21.3836, 27.0569, 37.1278, 56.5262, 95.0598, 171.907", \
            "20.4932, 23.8133, 29.4088, 39.4458, 58.8262, 97.3624, 174.226", \
            "23.8631, 27.2335, 32.8676, 42.8875, 62.2416, 100.744, 177.666", \
            "27.9203, 31.4922, 37.2354, 47.2664, 66.6221, 105.104, 182.027", \
            "32.2086, 36.1802, 42.1425, 52.1559, 71.4182, 109.88, 186.779" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.65472, 15.1473, 25.3849, 46.3565, 88.3359, 173.449, 344.817", \
            "9.66238, 15.136, 25.5271, 46.2286, 88.0115, 173.47, 344.84", \
            "9.80953, 15.1842, 25.3914, 46.3931, 88.3212, 173.449, 344.762", \
            "9.86568, 15.1366, 25.2533, 46.2816, 88.2154, 173.432, 344.804", \
            "10.4805, 15.6561, 25.6133, 46.236, 88.2176, 173.275, 344.848", \
            "11.8333, 16.9136, 26.5936, 46.7062, 88.3118, 173.296, 344.875", \
            "14.2862, 19.2339, 28.4352, 47.8889, 88.9172, 173.641, 344.893" \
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
            "13.7896, 16.6751, 21.7815, 31.5297, 50.8989, 89.2932, 166.104", \
            "15.0216, 17.9063, 23.0111, 32.7605, 52.0989, 90.4881, 167.347", \
            "16.8405, 19.7289, 24.8496, 34.6368, 54.0039, 92.4001, 169.212", \
            "19.2966, 22.2365, 27.3789, 37.1557, 56.5281, 94.9913, 171.817", \
            "22.445, 25.412, 30.6337, 40.4259, 59.7383, 98.2599, 175.145", \
            "26.0699, 29.1797, 34.5573, 44.4108, 63.8558, 102.311, 179.235", \
            "29.5789, 33.0322, 38.6772, 48.7775, 68.4386, 107.145, 184.113" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.53555, 13.6752, 24.016, 44.7791, 87.4358, 173.27, 344.782", \
            "8.49227, 13.5348, 24.0264, 44.7829, 87.6672, 173.13, 344.839", \
            "8.61797, 13.7187, 23.85, 44.8002, 87.4874, 173.249, 344.768", \
            "8.96655, 13.8884, 24.2919, 45.2484, 87.784, 173.317, 344.79", \
            "9.42494, 14.4984, 24.6209, 45.3672, 87.8664, 173.289, 344.895", \
            "10.6796, 15.5688, 25.4453, 45.7961, 88.1062, 173.511, 345.002", \
            "12.8587, 17.8125, 27.4336, 47.5297, 89.5563, 174.432, 345.517" \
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
            "14.8529, 18.2761, 23.9741, 34.0543, 53.4522, 91.9778, 168.812", \
            "16.0813, 19.4939, 25.1868, 35.2562, 54.6203, 93.1898, 170.033", \
            "17.9787, 21.3836, 27.0569, 37.1278, 56.5262, 95.0598, 171.907", \
            "20.4932, 23.8133, 29.4088, 39.4458, 58.8262, 97.3624, 174.226", \
            "23.8631, 27.2335, 32.8676, 42.8875, 62.2416, 100.744, 177.666", \
            "27.9203, 31.4922, 37.2354, 47.2664, 66.6221, 105.104, 182.027", \
            "32.2086, 36.1802, 42.1425, 52.1559, 71.4182, 109.88, 186.779" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.65472, 15.1473, 25.3849, 46.3565, 88.3359, 173.449, 344.817", \
            "9.66238, 15.136, 25.5271, 46.2286, 88.0115, 173.47, 344.84", \
            "9.80953, 15.1842, 25.3914, 46.3931, 88.3212, 173.449, 344.768", \
            "9.86568, 15.1366, 25.2533, 46.2816, 88.2154, 173.432, 344.804", \
            "10.4805, 15.6561, 25.6133, 46.236, 88.2176, 173.289, 344.895", \
            "11.8333, 16.9136, 26.5936, 46.7062, 88.3118, 173.635, 345.002", \
            "14.2862, 19.2339, 28.4352, 48.4217, 90.1262, 175.089, 345.914" \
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
            "18.7126, 21.7407, 26.7344, 35.5117, 52.1148, 84.8202, 150.132", \
            "19.4019, 22.4201, 27.4165, 36.1955, 52.7628, 85.5502, 150.814", \
            "20.6598, 23.6782, 28.6834, 37.4611, 54.028, 86.7613, 152.106", \
            "22.7106, 25.8285, 30.8971, 39.7631, 56.4232, 89.1625, 154.48", \
            "26.4654, 29.7306, 34.9816, 43.9685, 60.6304, 93.4903, 158.774", \
            "33.1872, 36.6976, 42.2516, 51.5044, 68.4412, 101.266, 166.671", \
            "44.2711, 48.1941, 54.2849, 64.291, 81.9222, 115.204, 180.728" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.76835, 13.002, 21.099, 37.5145, 70.7919, 137.576, 272.562", \
            "8.79177, 12.9538, 21.0941, 37.4954, 70.7291, 137.517, 272.574", \
            "8.86315, 13.1027, 21.1667, 37.6045, 70.9112, 137.603, 272.556", \
            "9.39331, 13.5038, 21.5268, 37.9752, 70.7237, 137.719, 272.617", \
            "10.2245, 14.4104, 22.2988, 38.2814, 71.2501, 137.853, 272.742", \
            "11.7046, 15.9838, 23.9342, 39.5972, 72.2268, 138.091, 272.951", \
            "14.0718, 18.5835, 26.6205, 42.9042, 74.7649, 140.109, 274.056" \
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
            "18.5883, 21.6172, 26.6125, 35.3899, 51.9823, 84.6913, 150.017", \
            "19.273, 22.2923, 27.2921, 36.0713, 52.6572, 85.4113, 150.687", \
            "20.5737, 23.5956, 28.5981, 37.3728, 53.9712, 86.723, 152.002", \
            "22.6807, 25.7965, 30.8619, 39.7044, 56.3676, 89.1202, 154.425", \
            "26.4775, 29.7413, 34.9926, 43.9778, 60.638, 93.4791, 158.786", \
            "33.2743, 36.7841, 42.3396, 51.6125, 68.5297, 101.347, 166.741", \
            "44.4122, 48.3216, 54.4205, 64.4003, 82.0101, 115.329, 180.832" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.77332, 12.9968, 21.0934, 37.527, 70.533, 137.585, 272.464", \
            "8.77967, 13.015, 21.0931, 37.5388, 70.4253, 137.6, 272.595", \
            "8.89246, 13.0657, 21.1442, 37.4715, 70.8678, 137.4, 272.539", \
            "9.36597, 13.5106, 21.4832, 37.7906, 71.0291, 137.6, 272.496", \
            "10.2111, 14.4223, 22.2951, 38.2767, 71.2625, 137.948, 272.739", \
            "11.6676, 15.9981, 23.914, 39.5973, 72.223, 138.104, 272.965", \
            "14.0015, 18.5441, 26.5835, 42.6029, 74.7051, 140.076, 274.066" \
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
            "18.2044, 21.4295, 26.6796, 35.7209, 52.4216, 85.2355, 150.517", \
            "19.0871, 22.3029, 27.5635, 36.5901, 53.3323, 86.0958, 151.406", \
            "20.8134, 24.0492, 29.3183, 38.3556, 55.1125, 87.8878, 153.145", \
            "23.6022, 26.9155, 32.2579, 41.413, 58.2106, 90.9927, 156.247", \
            "28.1027, 31.587, 37.087, 46.4041, 63.243, 96.1194, 161.374", \
            "35.3687, 39.0633, 44.8952, 54.432, 71.5548, 104.419, 169.805", \
            "46.6901, 50.8129, 57.1726, 67.4521, 85.2324, 118.459, 183.894" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.55222, 13.9541, 22.2111, 38.5169, 71.6954, 137.921, 272.848", \
            "9.54045, 13.9362, 22.2514, 38.3489, 71.6772, 138.081, 272.82", \
            "9.73883, 14.0593, 22.3506, 38.5666, 71.4569, 137.992, 272.893", \
            "10.2349, 14.5206, 22.7192, 39.0489, 71.6423, 138.061, 272.871", \
            "11.0973, 15.4079, 23.4633, 39.3464, 72.1522, 138.301, 272.996", \
            "12.513, 16.9571, 24.993, 40.8297, 72.8926, 138.844, 273.178", \
            "14.8761, 19.4126, 27.713, 43.8657, 75.2823, 140.462, 274.058" \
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
            "18.7126, 21.7407, 26.7344, 35.7209, 52.4216, 85.2355, 150.517", \
            "19.4019, 22.4201, 27.5635, 36.5901, 53.3323, 86.0958, 151.406", \
            "20.8134, 24.0492, 29.3183, 38.3556, 55.1125, 87.8878, 153.145", \
            "23.6022, 26.9155, 32.2579, 41.413, 58.2106, 90.9927, 156.247", \
            "28.1027, 31.587, 37.087, 46.4041, 63.243, 96.1194, 161.374", \
            "35.3687, 39.0633, 44.8952, 54.432, 71.5548, 104.419, 169.805", \
            "46.6901, 50.8129, 57.1726, 67.4521, 85.2324, 118.459, 183.894" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.55222, 13.9541, 22.2111, 38.5169, 71.6954, 137.921, 272.848", \
            "9.54045, 13.9362, 22.2514, 38.3489, 71.6772, 138.081, 272.82", \
            "9.73883, 14.0593, 22.3506, 38.5666, 71.4569, 137.992, 272.893", \
            "10.2349, 14.5206, 22.7192, 39.0489, 71.6423, 138.061, 272.871", \
            "11.0973, 15.4079, 23.4633, 39.3464, 72.1522, 138.301, 272.996", \
            "12.513, 16.9571, 24.993, 40.8297, 72.8926, 138.844, 273.178", \
            "14.8761, 19.4126, 27.713, 43.8657, 75.2823, 140.462, 274.066" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.232347;
      rise_capacitance : 0.232347;
      rise_capacitance_range (0.231737, 0.232347);
      fall_capacitance : 0.232264;
      fall_capacitance_range (0.231629, 0.232264);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.337546;
      rise_capacitance : 0.337546;
      rise_capacitance_range (0.273514, 0.337546);
      fall_capacitance : 0.336294;
      fall_capacitance_range (0.272879, 0.336294);
      max_transition : 320;
    }
    pin (RESET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.337894;
      rise_capacitance : 0.336799;
      rise_capacitance_range (0.291871, 0.336799);
      fall_capacitance : 0.337894;
      fall_capacitance_range (0.278941, 0.337894);
      max_transition : 320;
    }
    pin (SET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4509;
      rise_capacitance : 0.450059;
      rise_capacitance_range (0.369476, 0.450059);
      fall_capacitance : 0.4509;
      fall_capacitance_range (0.370699, 0.4509);
      max_transition : 320;
    }
  }
}
