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
            "20.3899, 23.9165, 29.7884, 40.0553, 59.5363, 97.9899, 174.903", \
            "21.522, 25.0486, 30.9241, 41.1661, 60.6145, 99.1434, 176.044", \
            "23.0178, 26.5461, 32.4171, 42.6926, 62.1109, 100.628, 177.525", \
            "24.9283, 28.4583, 34.3186, 44.5988, 64.0335, 102.534, 179.447", \
            "27.2987, 30.8303, 36.6996, 46.9751, 66.3672, 104.959, 181.824", \
            "30.009, 33.5401, 39.4208, 49.6354, 69.1208, 107.61, 184.514", \
            "32.3265, 35.8507, 41.735, 51.9719, 71.4865, 109.94, 186.838" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.373, 15.9853, 26.4519, 47.2313, 88.929, 173.709, 345.187", \
            "10.3722, 15.994, 26.386, 46.7971, 89.0009, 173.783, 345.193", \
            "10.34, 15.9964, 26.4351, 47.2799, 88.9956, 173.741, 345.166", \
            "10.3298, 16.0024, 26.279, 47.3274, 88.9851, 173.714, 345.19", \
            "10.3907, 15.8876, 26.2873, 46.9911, 88.716, 173.898, 345.111", \
            "10.3989, 15.8921, 26.2983, 46.9721, 88.8033, 173.777, 345.161", \
            "10.3902, 15.9447, 26.4379, 46.9374, 88.9887, 173.942, 345.182" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.8294, 24.3498, 29.8692, 39.0694, 55.8906, 88.6122, 153.892", \
            "22.1226, 25.6437, 31.1616, 40.3624, 57.1846, 89.9044, 155.185", \
            "23.9316, 27.4426, 32.9608, 42.1569, 58.9952, 91.7316, 156.983", \
            "26.2206, 29.7356, 35.2424, 44.4687, 61.2826, 94.0067, 159.288", \
            "29.1495, 32.659, 38.1713, 47.3935, 64.132, 96.9413, 162.219", \
            "32.6671, 36.1727, 41.7019, 50.8854, 67.7533, 100.45, 165.764", \
            "36.2959, 39.8199, 45.3708, 54.5702, 71.4446, 104.183, 169.478" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.2446, 14.7783, 23.0591, 39.0489, 71.9544, 138.294, 272.857", \
            "10.2487, 14.8182, 23.0766, 39.0529, 71.9491, 138.296, 272.859", \
            "10.2397, 14.8, 23.104, 39.1175, 71.8229, 138.308, 272.887", \
            "10.2141, 14.7047, 23.1153, 39.0757, 71.9301, 138.305, 272.861", \
            "10.263, 14.7161, 22.9511, 38.9124, 71.622, 138.14, 272.815", \
            "10.3376, 14.8958, 23.0299, 39.0217, 71.8381, 137.904, 272.873", \
            "10.5568, 15.0802, 23.1706, 39.2739, 71.9521, 138.161, 272.952" \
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
            "24.1902, 27.2238, 32.2212, 40.9904, 57.5658, 90.2428, 155.563", \
            "25.2718, 28.2973, 33.3055, 42.0676, 58.6368, 91.3272, 156.638", \
            "26.8298, 29.8597, 34.8563, 43.6283, 60.1942, 92.9181, 158.198", \
            "29.1574, 32.1632, 37.1254, 45.9092, 62.4985, 95.2193, 160.466", \
            "32.7191, 35.7331, 40.6937, 49.4468, 65.9601, 98.7093, 164.045", \
            "38.1873, 41.2096, 46.2201, 55.0033, 71.5582, 104.252, 169.58", \
            "46.8502, 49.9008, 54.8936, 63.7013, 80.3185, 113.006, 178.295" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.76041, 12.9845, 21.083, 37.5245, 70.5449, 137.594, 272.496", \
            "8.77678, 13.0088, 21.1841, 37.4953, 70.4217, 137.582, 272.567", \
            "8.76076, 12.991, 21.0873, 37.5368, 70.4376, 137.609, 272.581", \
            "8.67003, 12.9038, 21.102, 37.3997, 70.6388, 137.59, 272.593", \
            "8.7507, 12.9893, 21.0741, 37.2272, 70.3759, 137.577, 272.547", \
            "8.83205, 13.054, 21.1932, 37.4647, 70.5148, 137.376, 272.461", \
            "8.97923, 13.1545, 21.2426, 37.6005, 70.3915, 137.497, 272.527" \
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
            "24.196, 27.2254, 32.2294, 40.9994, 57.5828, 90.2763, 155.576", \
            "25.278, 28.3042, 33.3131, 42.0586, 58.6448, 91.3536, 156.654", \
            "26.8324, 29.8687, 34.8705, 43.6389, 60.2055, 92.937, 158.206", \
            "29.1631, 32.1708, 37.131, 45.9133, 62.5138, 95.231, 160.48", \
            "32.7078, 35.7253, 40.6878, 49.4398, 65.9574, 98.7428, 164.059", \
            "38.1916, 41.2396, 46.2449, 55.0323, 71.5861, 104.271, 169.592", \
            "46.8667, 49.9181, 54.9104, 63.7196, 80.3331, 113.024, 178.311" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.7381, 13.0076, 21.085, 37.5009, 70.8154, 137.544, 272.466", \
            "8.78043, 13.0095, 21.0949, 37.4063, 70.4925, 137.54, 272.478", \
            "8.76281, 12.9805, 21.073, 37.5328, 70.4389, 137.595, 272.592", \
            "8.67812, 12.9019, 21.1268, 37.3552, 70.6927, 137.586, 272.588", \
            "8.74991, 12.976, 21.0752, 37.2526, 70.5712, 137.491, 272.474", \
            "8.8342, 13.0715, 21.2015, 37.4694, 70.5137, 137.374, 272.459", \
            "8.97118, 13.1551, 21.2375, 37.6035, 70.4029, 137.495, 272.526" \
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
            "24.5863, 27.824, 33.0771, 42.1122, 58.7942, 91.5846, 156.813", \
            "25.2527, 28.486, 33.736, 42.776, 59.4756, 92.2562, 157.464", \
            "26.1395, 29.3755, 34.6303, 43.6673, 60.3893, 93.1472, 158.355", \
            "27.1379, 30.3503, 35.5448, 44.5809, 61.3441, 94.0587, 159.336", \
            "27.7924, 31.0146, 36.2518, 45.2779, 61.9438, 94.758, 160.034", \
            "26.9092, 30.1889, 35.5059, 44.6042, 61.3217, 94.0916, 159.339", \
            "21.5556, 24.9243, 30.2766, 39.3828, 56.1326, 88.9544, 154.21" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.54561, 13.9184, 22.1309, 38.5122, 71.6711, 137.914, 272.79", \
            "9.53524, 13.9429, 22.2686, 38.5684, 71.6136, 137.992, 272.839", \
            "9.53177, 13.9432, 22.2615, 38.6724, 71.3945, 138.077, 272.862", \
            "9.46193, 13.7742, 21.9852, 38.3374, 71.5546, 138.135, 272.817", \
            "9.61075, 13.9338, 22.2273, 38.1898, 71.3733, 138.014, 272.913", \
            "9.96167, 14.3162, 22.5056, 38.6007, 71.2652, 137.916, 272.751", \
            "10.4104, 14.7047, 22.8298, 38.7637, 71.4224, 138.162, 272.794" \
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
            "24.5863, 27.824, 33.0771, 42.1122, 58.7942, 91.5846, 156.813", \
            "25.278, 28.486, 33.736, 42.776, 59.4756, 92.2562, 157.464", \
            "26.8324, 29.8687, 34.8705, 43.6673, 60.3893, 93.1472, 158.355", \
            "29.1631, 32.1708, 37.131, 45.9133, 62.5138, 95.231, 160.48", \
            "32.7191, 35.7331, 40.6937, 49.4468, 65.9601, 98.7428, 164.059", \
            "38.1916, 41.2396, 46.2449, 55.0323, 71.5861, 104.271, 169.592", \
            "46.8667, 49.9181, 54.9104, 63.7196, 80.3331, 113.024, 178.311" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.54561, 13.9184, 22.1309, 38.5122, 71.6711, 137.914, 272.79", \
            "9.53524, 13.9429, 22.2686, 38.5684, 71.6136, 137.992, 272.839", \
            "9.53177, 13.9432, 22.2615, 38.6724, 71.3945, 138.077, 272.862", \
            "9.46193, 13.7742, 21.9852, 38.3374, 71.5546, 138.135, 272.817", \
            "9.61075, 13.9338, 22.2273, 38.1898, 71.3733, 138.014, 272.913", \
            "9.96167, 14.3162, 22.5056, 38.6007, 71.2652, 137.916, 272.751", \
            "10.4104, 14.7047, 22.8298, 38.7637, 71.4224, 138.162, 272.794" \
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
            "13.6294, 16.7025, 21.9195, 31.6914, 51.0439, 89.4917, 166.299", \
            "14.4669, 17.5318, 22.7563, 32.5377, 51.811, 90.2819, 167.166", \
            "15.9884, 19.0507, 24.2666, 34.0187, 53.392, 91.8359, 168.679", \
            "18.2066, 21.2801, 26.4797, 36.2406, 55.6674, 94.0791, 170.901", \
            "21.1221, 24.1984, 29.3866, 39.1275, 58.4167, 96.9445, 173.803", \
            "24.3981, 27.458, 32.5786, 42.2982, 61.5386, 99.9884, 176.901", \
            "27.2841, 30.3102, 35.3699, 44.9545, 64.1733, 102.509, 179.366" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.83079, 13.9661, 24.2085, 44.6758, 87.4913, 172.98, 344.487", \
            "8.84938, 13.8675, 24.0954, 44.9014, 87.5502, 172.874, 344.537", \
            "9.06197, 14.0987, 24.2191, 44.972, 87.4824, 172.987, 344.5", \
            "9.45952, 14.3381, 24.4327, 45.2092, 87.2829, 172.968, 344.502", \
            "10.2204, 14.8567, 24.8576, 45.0659, 87.4538, 173.022, 344.529", \
            "11.3798, 15.8091, 24.9998, 45.2885, 87.4651, 173.018, 344.508", \
            "12.9559, 16.9145, 25.849, 45.6459, 87.7057, 173.082, 344.615" \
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
            "13.0025, 15.8222, 20.8868, 30.6511, 50.063, 88.4751, 165.313", \
            "13.8257, 16.6475, 21.7205, 31.4775, 50.845, 89.3018, 166.163", \
            "15.2473, 18.0667, 23.1868, 32.9742, 52.3615, 90.7878, 167.629", \
            "17.3454, 20.1973, 25.3201, 35.1067, 54.5279, 93.0092, 169.857", \
            "19.9946, 22.9751, 28.1662, 37.9523, 57.3128, 95.8893, 172.767", \
            "22.8876, 26.0717, 31.4237, 41.4037, 60.9028, 99.413, 176.397", \
            "25.3825, 28.9618, 34.6793, 45.0174, 64.9414, 103.913, 181.014" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.10518, 13.3017, 23.5625, 44.7968, 87.2595, 173.07, 344.629", \
            "8.16484, 13.3005, 23.7284, 44.7843, 87.5285, 173.098, 344.647", \
            "8.29927, 13.3798, 23.7223, 45.0612, 87.4336, 173.055, 344.623", \
            "8.69288, 13.7441, 23.9784, 45.0467, 87.5323, 173.175, 344.592", \
            "9.53085, 14.4113, 24.3789, 45.2339, 87.7019, 173.266, 344.719", \
            "10.925, 15.7372, 25.7871, 46.1132, 88.2586, 173.635, 344.887", \
            "13.3606, 18.1912, 27.8923, 48.3783, 90.1261, 175.089, 345.914" \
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
            "13.6829, 16.7546, 21.978, 31.7342, 51.1366, 89.5443, 166.377", \
            "14.4958, 17.5591, 22.784, 32.5504, 51.8387, 90.3169, 167.195", \
            "16.0024, 19.0635, 24.2779, 34.0348, 53.4118, 91.8519, 168.693", \
            "18.2183, 21.2906, 26.4906, 36.2533, 55.6474, 94.0988, 170.929", \
            "21.1371, 24.2097, 29.3965, 39.1398, 58.432, 96.956, 173.834", \
            "24.4695, 27.5181, 32.6598, 42.3723, 61.6751, 100.059, 176.972", \
            "27.3234, 30.3293, 35.3694, 44.9478, 64.1834, 102.523, 179.378" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.82296, 13.9464, 24.1005, 44.7238, 87.2349, 172.978, 344.473", \
            "8.81129, 13.8579, 24.0949, 44.6751, 87.5508, 172.894, 344.537", \
            "9.04687, 14.0981, 24.2233, 45.0096, 87.467, 172.991, 344.494", \
            "9.45777, 14.3313, 24.3929, 45.1501, 87.3619, 173.011, 344.445", \
            "10.2188, 14.8552, 24.8543, 45.0632, 87.4914, 172.992, 344.552", \
            "11.3697, 15.8132, 25.0173, 45.2287, 87.456, 173.021, 344.524", \
            "12.9994, 16.9522, 25.8432, 45.6338, 87.7056, 173.08, 344.615" \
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
            "13.0796, 15.9005, 20.9546, 30.7077, 50.1409, 88.5403, 165.41", \
            "13.8713, 16.6915, 21.7529, 31.5428, 50.8516, 89.314, 166.212", \
            "15.2751, 18.0934, 23.2103, 33.0039, 52.3921, 90.7948, 167.653", \
            "17.3664, 20.2155, 25.3368, 35.1254, 54.5366, 93.029, 169.878", \
            "20.0156, 22.9911, 28.1827, 37.9729, 57.3349, 95.9074, 172.801", \
            "22.9386, 26.1084, 31.4463, 41.4379, 60.9436, 99.4659, 176.435", \
            "25.4031, 28.9938, 34.699, 45.0037, 64.9455, 103.928, 181.029" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.14429, 13.1859, 23.605, 44.8574, 87.2409, 173.025, 344.655", \
            "8.17808, 13.3061, 23.6606, 44.6869, 87.5936, 173, 344.647", \
            "8.25552, 13.3828, 23.7567, 45.0707, 87.4176, 172.981, 344.614", \
            "8.68799, 13.7342, 23.9575, 45.0147, 87.5958, 173.174, 344.594", \
            "9.52556, 14.4015, 24.3962, 45.2197, 87.7293, 173.248, 344.734", \
            "10.9189, 15.7735, 25.6476, 46.1431, 88.259, 173.635, 344.898", \
            "13.3913, 18.182, 27.9184, 48.4513, 90.1237, 175.088, 345.913" \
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
            "14.853, 18.2761, 23.9741, 34.0544, 53.4521, 91.9779, 168.812", \
            "16.0813, 19.494, 25.1868, 35.2562, 54.6201, 93.1899, 170.048", \
            "17.9787, 21.3837, 27.0582, 37.1269, 56.5203, 95.061, 171.908", \
            "20.4932, 23.8133, 29.4087, 39.4458, 58.8262, 97.3624, 174.226", \
            "23.8632, 27.2336, 32.8677, 42.8875, 62.2416, 100.744, 177.666", \
            "27.9213, 31.4922, 37.2353, 47.2664, 66.6221, 105.104, 182.027", \
            "32.2086, 36.1801, 42.1425, 52.156, 71.4183, 109.88, 186.779" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.65514, 15.1475, 25.3858, 46.3583, 88.3345, 173.45, 344.817", \
            "9.66263, 15.1363, 25.5269, 46.2285, 88.0137, 173.47, 344.844", \
            "9.80924, 15.1847, 25.3979, 46.3662, 88.2332, 173.456, 344.771", \
            "9.86556, 15.1366, 25.2535, 46.2815, 88.2155, 173.432, 344.804", \
            "10.4805, 15.656, 25.6134, 46.236, 88.2176, 173.275, 344.848", \
            "11.8304, 16.9136, 26.5936, 46.7062, 88.3118, 173.296, 344.875", \
            "14.2867, 19.2339, 28.435, 47.8887, 88.9172, 173.641, 344.893" \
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
            "13.7896, 16.6751, 21.782, 31.5297, 50.8989, 89.2932, 166.104", \
            "15.0216, 17.9063, 23.0108, 32.7606, 52.0986, 90.488, 167.347", \
            "16.8406, 19.7289, 24.8502, 34.6368, 54.0039, 92.4001, 169.212", \
            "19.2966, 22.2365, 27.3789, 37.1557, 56.5281, 94.9848, 171.817", \
            "22.4465, 25.4121, 30.6341, 40.4261, 59.7383, 98.2598, 175.145", \
            "26.0772, 29.1797, 34.5448, 44.4108, 63.8171, 102.311, 179.235", \
            "29.5807, 33.0341, 38.6779, 48.7776, 68.4387, 107.145, 184.113" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.53491, 13.6748, 24.0159, 44.779, 87.436, 173.27, 344.782", \
            "8.4917, 13.5348, 24.0263, 44.7824, 87.6679, 173.129, 344.839", \
            "8.61797, 13.7187, 23.8555, 44.8004, 87.4875, 173.249, 344.769", \
            "8.96583, 13.8884, 24.2904, 45.2484, 87.784, 173.306, 344.79", \
            "9.42436, 14.4989, 24.6208, 45.3673, 87.8664, 173.289, 344.895", \
            "10.6669, 15.5682, 25.45, 45.7961, 88.1008, 173.511, 345.001", \
            "12.8582, 17.8112, 27.4336, 47.5301, 89.5564, 174.432, 345.517" \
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
            "14.853, 18.2761, 23.9741, 34.0544, 53.4521, 91.9779, 168.812", \
            "16.0813, 19.494, 25.1868, 35.2562, 54.6201, 93.1899, 170.048", \
            "17.9787, 21.3837, 27.0582, 37.1269, 56.5203, 95.061, 171.908", \
            "20.4932, 23.8133, 29.4087, 39.4458, 58.8262, 97.3624, 174.226", \
            "23.8632, 27.2336, 32.8677, 42.8875, 62.2416, 100.744, 177.666", \
            "27.9213, 31.4922, 37.2353, 47.2664, 66.6221, 105.104, 182.027", \
            "32.2086, 36.1801, 42.1425, 52.156, 71.4183, 109.88, 186.779" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.65514, 15.1475, 25.3858, 46.3583, 88.3345, 173.45, 344.817", \
            "9.66263, 15.1363, 25.5269, 46.2285, 88.0137, 173.47, 344.844", \
            "9.80924, 15.1847, 25.3979, 46.3662, 88.2332, 173.456, 344.771", \
            "9.86556, 15.1366, 25.2535, 46.2815, 88.2155, 173.432, 344.804", \
            "10.4805, 15.656, 25.6134, 46.236, 88.2176, 173.289, 344.895", \
            "11.8304, 16.9136, 26.5936, 46.7062, 88.3118, 173.635, 345.001", \
            "14.2867, 19.2339, 28.435, 48.4513, 90.1261, 175.089, 345.914" \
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
            "18.7125, 21.7407, 26.7343, 35.5117, 52.1148, 84.8202, 150.132", \
            "19.4019, 22.4201, 27.4165, 36.1954, 52.7628, 85.5503, 150.814", \
            "20.6585, 23.6782, 28.6834, 37.4611, 54.0279, 86.7612, 152.106", \
            "22.7105, 25.8282, 30.8962, 39.7608, 56.4232, 89.1625, 154.48", \
            "26.4654, 29.7306, 34.9815, 43.9684, 60.6304, 93.49, 158.774", \
            "33.1875, 36.6974, 42.2359, 51.5046, 68.4401, 101.266, 166.671", \
            "44.2828, 48.194, 54.2848, 64.2909, 81.9222, 115.212, 180.713" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.76835, 13.0027, 21.099, 37.5142, 70.7919, 137.576, 272.562", \
            "8.79177, 12.9533, 21.094, 37.495, 70.7291, 137.517, 272.574", \
            "8.86333, 13.1027, 21.1667, 37.604, 70.9111, 137.603, 272.556", \
            "9.39346, 13.5027, 21.5267, 37.9225, 70.7237, 137.719, 272.617", \
            "10.2246, 14.4105, 22.2988, 38.2814, 71.2501, 137.853, 272.742", \
            "11.7038, 15.9838, 23.9356, 39.5972, 72.2253, 138.091, 272.95", \
            "14.0652, 18.5836, 26.6207, 42.9042, 74.7649, 140.108, 274.057" \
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
            "18.5883, 21.6172, 26.6125, 35.3897, 51.9823, 84.6913, 150.017", \
            "19.273, 22.2923, 27.292, 36.0712, 52.6572, 85.4113, 150.687", \
            "20.5737, 23.5956, 28.5981, 37.3728, 53.9725, 86.723, 152.002", \
            "22.6807, 25.7966, 30.8618, 39.7203, 56.3677, 89.12, 154.425", \
            "26.4775, 29.7413, 34.9926, 43.9777, 60.6379, 93.479, 158.786", \
            "33.2743, 36.7841, 42.3396, 51.6126, 68.5289, 101.347, 166.741", \
            "44.4122, 48.3217, 54.4206, 64.4004, 82.0101, 115.329, 180.832" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.77332, 12.9972, 21.0934, 37.5267, 70.5328, 137.585, 272.464", \
            "8.77967, 13.0149, 21.0931, 37.5385, 70.4254, 137.6, 272.595", \
            "8.89247, 13.0662, 21.1442, 37.4712, 70.8579, 137.4, 272.539", \
            "9.36596, 13.5105, 21.4832, 37.8185, 71.0288, 137.6, 272.496", \
            "10.2113, 14.4226, 22.2951, 38.2767, 71.2626, 137.948, 272.739", \
            "11.6675, 15.9989, 23.9139, 39.5973, 72.2222, 138.104, 272.964", \
            "14.0015, 18.5442, 26.5814, 42.6037, 74.7049, 140.076, 274.066" \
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
            "19.0871, 22.3029, 27.5634, 36.59, 53.3323, 86.0958, 151.397", \
            "20.8134, 24.0492, 29.3183, 38.3556, 55.1118, 87.8878, 153.113", \
            "23.6021, 26.9154, 32.2579, 41.4131, 58.2106, 90.9868, 156.224", \
            "28.1027, 31.5871, 37.087, 46.404, 63.2437, 96.1173, 161.351", \
            "35.3686, 39.0631, 44.8949, 54.4319, 71.5548, 104.419, 169.802", \
            "46.69, 50.8126, 57.1729, 67.4526, 85.2324, 118.46, 183.894" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.55223, 13.9542, 22.211, 38.5169, 71.6954, 137.922, 272.848", \
            "9.5403, 13.9362, 22.2514, 38.3489, 71.676, 138.081, 272.811", \
            "9.73884, 14.0596, 22.3506, 38.5666, 71.4653, 137.992, 272.862", \
            "10.2346, 14.5206, 22.7191, 39.0487, 71.6418, 138.068, 272.85", \
            "11.0973, 15.408, 23.4632, 39.3464, 72.1529, 138.299, 272.973", \
            "12.5122, 16.9567, 24.9885, 40.8295, 72.8926, 138.844, 273.174", \
            "14.8753, 19.4108, 27.7137, 43.8657, 75.283, 140.463, 274.058" \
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
            "18.7125, 21.7407, 26.7343, 35.7209, 52.4216, 85.2355, 150.517", \
            "19.4019, 22.4201, 27.5634, 36.59, 53.3323, 86.0958, 151.397", \
            "20.8134, 24.0492, 29.3183, 38.3556, 55.1118, 87.8878, 153.113", \
            "23.6021, 26.9154, 32.2579, 41.4131, 58.2106, 90.9868, 156.224", \
            "28.1027, 31.5871, 37.087, 46.404, 63.2437, 96.1173, 161.351", \
            "35.3686, 39.0631, 44.8949, 54.4319, 71.5548, 104.419, 169.802", \
            "46.69, 50.8126, 57.1729, 67.4526, 85.2324, 118.46, 183.894" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.55223, 13.9542, 22.211, 38.5169, 71.6954, 137.922, 272.848", \
            "9.5403, 13.9362, 22.2514, 38.3489, 71.676, 138.081, 272.811", \
            "9.73884, 14.0596, 22.3506, 38.5666, 71.4653, 137.992, 272.862", \
            "10.2346, 14.5206, 22.7191, 39.0487, 71.6418, 138.068, 272.85", \
            "11.0973, 15.408, 23.4632, 39.3464, 72.1529, 138.299, 272.973", \
            "12.5122, 16.9567, 24.9885, 40.8295, 72.8926, 138.844, 273.174", \
            "14.8753, 19.4108, 27.7137, 43.8657, 75.283, 140.463, 274.066" \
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
      fall_capacitance_range (0.23163, 0.232264);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.337547;
      rise_capacitance : 0.337547;
      rise_capacitance_range (0.273497, 0.337547);
      fall_capacitance : 0.336294;
      fall_capacitance_range (0.272874, 0.336294);
      max_transition : 320;
    }
    pin (RESET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.337881;
      rise_capacitance : 0.336799;
      rise_capacitance_range (0.291871, 0.336799);
      fall_capacitance : 0.337881;
      fall_capacitance_range (0.278954, 0.337881);
      max_transition : 320;
    }
    pin (SET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4509;
      rise_capacitance : 0.450059;
      rise_capacitance_range (0.369527, 0.450059);
      fall_capacitance : 0.4509;
      fall_capacitance_range (0.370696, 0.4509);
      max_transition : 320;
    }
  }
}
