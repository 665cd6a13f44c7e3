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
            "19.3278, 22.3105, 27.247, 35.624, 51.2743, 81.8911, 143.047", \
            "20.6214, 23.606, 28.5437, 36.9262, 52.5707, 83.206, 144.346", \
            "22.4182, 25.404, 30.3433, 38.7354, 54.3745, 84.993, 146.151", \
            "24.8049, 27.7927, 32.7211, 41.0845, 56.752, 87.3767, 148.5", \
            "27.9051, 30.8967, 35.8348, 44.2259, 59.773, 90.4546, 151.63", \
            "31.7671, 34.7724, 39.7154, 48.1007, 63.7093, 94.3548, 155.495", \
            "36.12, 39.111, 44.057, 52.441, 68.0537, 98.6861, 159.842" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.63902, 13.275, 21.6915, 37.9037, 71.0376, 138.233, 273.858", \
            "8.64164, 13.1999, 21.7203, 38.0033, 71.0416, 138.319, 273.74", \
            "8.65005, 13.2831, 21.6942, 38.15, 70.897, 138.23, 273.851", \
            "8.66179, 13.2423, 21.6356, 37.9771, 70.9948, 138.316, 273.846", \
            "8.64748, 13.2728, 21.6028, 37.9373, 71.1502, 138.226, 273.862", \
            "8.64928, 13.223, 21.7367, 38.07, 71.0447, 138.219, 273.854", \
            "8.63636, 13.2592, 21.7496, 38.2116, 71.1655, 138.289, 273.822" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.1849, 23.2042, 27.9224, 35.7446, 49.9498, 77.4694, 132.248", \
            "21.6583, 24.6787, 29.3983, 37.224, 51.4401, 78.9408, 133.718", \
            "23.8221, 26.8367, 31.5556, 39.379, 53.5909, 81.1134, 135.883", \
            "26.6916, 29.7146, 34.4243, 42.2716, 56.4591, 84.0237, 138.744", \
            "30.5167, 33.5235, 38.2368, 46.0792, 60.2214, 87.7387, 142.578", \
            "35.3986, 38.4036, 43.1247, 50.9324, 65.184, 92.6589, 147.427", \
            "41.3099, 44.3153, 49.0407, 56.8681, 71.1166, 98.5968, 153.386" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.61959, 12.4724, 19.5153, 32.9695, 60.6765, 115.984, 228.701", \
            "8.62089, 12.4283, 19.3909, 32.9233, 60.4558, 115.969, 228.708", \
            "8.60658, 12.4668, 19.4268, 32.9652, 60.6358, 116.03, 228.704", \
            "8.58537, 12.4418, 19.4015, 33.0183, 60.4807, 116.165, 228.57", \
            "8.58778, 12.4388, 19.3782, 32.9641, 60.1458, 115.823, 228.711", \
            "8.64297, 12.5112, 19.448, 32.859, 59.9895, 115.731, 228.675", \
            "8.73983, 12.5783, 19.4643, 33.1737, 60.6123, 115.913, 228.668" \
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
            "22.8436, 25.4537, 29.7265, 37.1598, 51.1198, 78.559, 133.349", \
            "24.1121, 26.7163, 30.9918, 38.4039, 52.3863, 79.8391, 134.609", \
            "25.9388, 28.5478, 32.8256, 40.2408, 54.2191, 81.6729, 136.445", \
            "28.6338, 31.2007, 35.4373, 42.8781, 56.8593, 84.3154, 139.102", \
            "32.5585, 35.1554, 39.3804, 46.8257, 60.7162, 88.188, 143.007", \
            "38.3043, 40.9021, 45.1419, 52.5242, 66.5092, 93.9401, 148.718", \
            "46.9342, 49.5469, 53.796, 61.2596, 75.2409, 102.677, 157.459" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.2378, 10.8207, 17.8232, 31.5014, 59.3255, 115.286, 228.382", \
            "7.20921, 10.8229, 17.7995, 31.5502, 59.483, 115.38, 228.376", \
            "7.25965, 10.8848, 17.895, 31.4726, 59.4713, 115.375, 228.379", \
            "7.20399, 10.7815, 17.7618, 31.5402, 59.1277, 115.315, 228.398", \
            "7.22944, 10.8446, 17.7688, 31.4176, 58.9119, 115.21, 228.351", \
            "7.25814, 10.8639, 17.7113, 31.4654, 58.9595, 115.052, 228.32", \
            "7.32156, 10.9642, 17.8501, 31.4505, 59.3205, 115.441, 228.384" \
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
            "22.8522, 25.4609, 29.7342, 37.1693, 51.1267, 78.5543, 133.361", \
            "24.1098, 26.7197, 31.0023, 38.4166, 52.3937, 79.8499, 134.612", \
            "25.9498, 28.5552, 32.8342, 40.2454, 54.2283, 81.6825, 136.458", \
            "28.6317, 31.2093, 35.4394, 42.8763, 56.8736, 84.3091, 139.109", \
            "32.582, 35.1807, 39.4082, 46.8562, 60.7444, 88.2292, 143.027", \
            "38.3193, 40.9141, 45.1621, 52.5725, 66.5473, 93.9822, 148.759", \
            "46.9481, 49.5574, 53.8044, 61.2742, 75.2621, 102.692, 157.474" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.24577, 10.8407, 17.8262, 31.5787, 59.274, 115.211, 228.391", \
            "7.25878, 10.887, 17.8608, 31.4798, 59.4617, 115.389, 228.317", \
            "7.21733, 10.8328, 17.8493, 31.5124, 59.3725, 115.366, 228.387", \
            "7.18576, 10.7836, 17.68, 31.49, 59.3126, 115.265, 228.395", \
            "7.23059, 10.8476, 17.7721, 31.4228, 59.0422, 115.278, 228.284", \
            "7.25897, 10.8703, 17.7203, 31.4653, 58.9646, 115.114, 228.302", \
            "7.31565, 10.9532, 17.884, 31.4656, 59.2819, 115.433, 228.383" \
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
            "23.5259, 26.312, 30.825, 38.4852, 52.619, 80.0803, 134.868", \
            "24.3872, 27.184, 31.7002, 39.3664, 53.4822, 80.9705, 135.727", \
            "25.6914, 28.4787, 32.9884, 40.6559, 54.7827, 82.287, 137.034", \
            "27.5005, 30.2737, 34.7104, 42.4059, 56.5057, 84.0613, 138.785", \
            "29.7129, 32.4949, 36.9669, 44.6398, 58.6854, 86.224, 140.98", \
            "31.6474, 34.4349, 38.9601, 46.6546, 60.8051, 88.2997, 142.984", \
            "31.9103, 34.769, 39.3504, 47.1034, 61.2661, 88.8212, 143.516" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.99786, 11.7266, 18.8123, 32.4175, 60.2276, 115.749, 228.676", \
            "8.0049, 11.733, 18.8191, 32.5764, 60.2855, 115.873, 228.66", \
            "8.01689, 11.7237, 18.7427, 32.3909, 60.2827, 115.946, 228.638", \
            "7.95811, 11.6456, 18.6393, 32.3938, 60.1578, 116.001, 228.531", \
            "8.03147, 11.6865, 18.6959, 32.2305, 59.8933, 115.921, 228.524", \
            "8.17346, 11.8162, 18.8044, 32.3782, 60.1371, 115.781, 228.58", \
            "8.54063, 12.2137, 19.1543, 32.4598, 60.0243, 115.811, 228.648" \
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
            "23.5259, 26.312, 30.825, 38.4852, 52.619, 80.0803, 134.868", \
            "24.3872, 27.184, 31.7002, 39.3664, 53.4822, 80.9705, 135.727", \
            "25.9498, 28.5552, 32.9884, 40.6559, 54.7827, 82.287, 137.034", \
            "28.6338, 31.2093, 35.4394, 42.8781, 56.8736, 84.3154, 139.109", \
            "32.582, 35.1807, 39.4082, 46.8562, 60.7444, 88.2292, 143.027", \
            "38.3193, 40.9141, 45.1621, 52.5725, 66.5473, 93.9822, 148.759", \
            "46.9481, 49.5574, 53.8044, 61.2742, 75.2621, 102.692, 157.474" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.99786, 11.7266, 18.8123, 32.4175, 60.2276, 115.749, 228.676", \
            "8.0049, 11.733, 18.8191, 32.5764, 60.2855, 115.873, 228.66", \
            "8.01689, 11.7237, 18.7427, 32.3909, 60.2827, 115.946, 228.638", \
            "7.95811, 11.6456, 18.6393, 32.3938, 60.1578, 116.001, 228.531", \
            "8.03147, 11.6865, 18.6959, 32.2305, 59.8933, 115.921, 228.524", \
            "8.17346, 11.8162, 18.8044, 32.3782, 60.1371, 115.781, 228.58", \
            "8.54063, 12.2137, 19.1543, 32.4598, 60.0243, 115.811, 228.648" \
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
            "12.8936, 15.4902, 19.7813, 27.6407, 43.0503, 73.639, 134.707", \
            "13.9326, 16.5228, 20.8213, 28.6801, 44.093, 74.6856, 135.78", \
            "15.8395, 18.4327, 22.7161, 30.5836, 46.0063, 76.5471, 137.671", \
            "18.7761, 21.3846, 25.6759, 33.5257, 49.0062, 79.6056, 140.698", \
            "22.9338, 25.5575, 29.8673, 37.7055, 53.0976, 83.7895, 144.903", \
            "28.2319, 30.8809, 35.1798, 43.024, 58.4035, 89.0483, 150.207", \
            "34.3323, 36.965, 41.2548, 49.0824, 64.4539, 95.0465, 156.17" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.36617, 11.5038, 19.5957, 36.1908, 69.5799, 137.337, 273.18", \
            "7.38459, 11.4329, 19.5813, 36.1669, 69.8122, 137.129, 273.19", \
            "7.48998, 11.5817, 19.6577, 36.1325, 69.5412, 137.328, 273.207", \
            "7.82964, 11.8759, 19.7032, 35.9715, 69.5006, 137.236, 273.179", \
            "8.40932, 12.2439, 20.0151, 36.0732, 69.5457, 137.275, 273.161", \
            "9.50806, 12.9447, 20.1991, 36.3404, 69.4939, 137.25, 273.206", \
            "10.861, 13.9721, 20.6748, 36.537, 70.0251, 137.394, 273.267" \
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
            "12.3664, 14.687, 18.8073, 26.613, 42.0141, 72.6294, 133.735", \
            "13.3888, 15.7183, 19.8337, 27.638, 43.0068, 73.6327, 134.767", \
            "15.2155, 17.5435, 21.6832, 29.4894, 44.9532, 75.5272, 136.665", \
            "18.0462, 20.4152, 24.5732, 32.408, 47.822, 78.524, 139.637", \
            "21.9694, 24.4188, 28.6189, 36.4589, 51.8817, 82.623, 143.756", \
            "26.8812, 29.5011, 33.8683, 41.7704, 57.1992, 87.8417, 149.073", \
            "32.5878, 35.5182, 40.1618, 48.3014, 63.8271, 94.5782, 155.779" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.69126, 10.768, 19.0589, 35.9524, 69.757, 137.234, 273.301", \
            "6.70906, 10.7107, 19.0462, 35.7256, 69.7674, 137.35, 273.314", \
            "6.78491, 10.8193, 19.1178, 35.7994, 69.4825, 137.446, 273.317", \
            "7.07731, 11.138, 19.1822, 35.6219, 69.8089, 137.292, 273.3", \
            "7.71626, 11.6357, 19.5855, 36.0609, 69.7133, 137.409, 273.357", \
            "8.80854, 12.7223, 20.3128, 36.5328, 69.7558, 137.522, 273.449", \
            "10.6449, 14.49, 21.8285, 37.4626, 71.0178, 138.084, 273.784" \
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
            "12.9392, 15.5338, 19.8302, 27.6828, 43.0235, 73.6272, 134.765", \
            "13.9513, 16.5402, 20.8331, 28.6976, 44.155, 74.7061, 135.794", \
            "15.8432, 18.4351, 22.7208, 30.5885, 46.0193, 76.5583, 137.669", \
            "18.7795, 21.3886, 25.6794, 33.5282, 48.9644, 79.6041, 140.7", \
            "22.9484, 25.5696, 29.8794, 37.7176, 53.112, 83.8016, 144.914", \
            "28.2527, 30.9003, 35.1938, 43.0489, 58.4045, 89.0588, 150.219", \
            "34.4564, 37.0904, 41.3588, 49.1643, 64.509, 95.1115, 156.238" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.36463, 11.4866, 19.6032, 36.0434, 69.8028, 137.308, 273.211", \
            "7.36713, 11.4572, 19.5623, 36.1502, 69.7373, 137.122, 273.213", \
            "7.49635, 11.572, 19.6364, 36.1552, 69.4823, 137.335, 273.201", \
            "7.80546, 11.8747, 19.6836, 36.1389, 69.6118, 137.328, 273.126", \
            "8.40804, 12.2458, 20.0151, 36.0707, 69.4574, 137.298, 273.143", \
            "9.50609, 12.9492, 20.2002, 36.3271, 69.4887, 137.276, 273.192", \
            "10.7899, 13.9066, 20.6737, 36.3115, 70.0221, 137.398, 273.266" \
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
            "13.4289, 15.7553, 19.8676, 27.6885, 43.105, 73.7132, 134.805", \
            "15.2333, 17.5567, 21.7062, 29.5287, 44.9559, 75.525, 136.682", \
            "18.0593, 20.425, 24.5816, 32.4184, 47.8447, 78.5397, 139.645", \
            "21.985, 24.4331, 28.6319, 36.4724, 51.8979, 82.6208, 143.764", \
            "26.9205, 29.5257, 33.8867, 41.789, 57.2242, 87.8586, 149.089", \
            "32.7007, 35.6347, 40.2651, 48.329, 63.8473, 94.6023, 155.819" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.65906, 10.7252, 19.0258, 35.9476, 69.5906, 137.203, 273.301", \
            "6.6797, 10.7641, 19.0582, 35.7075, 69.6808, 137.318, 273.242", \
            "6.7355, 10.8667, 19.1409, 35.7343, 69.5934, 137.396, 273.318", \
            "7.07312, 11.1324, 19.1914, 35.7261, 69.7596, 137.347, 273.283", \
            "7.70634, 11.6336, 19.5977, 36.0663, 69.557, 137.497, 273.299", \
            "8.80048, 12.7212, 20.3163, 36.5973, 69.7567, 137.582, 273.412", \
            "10.5938, 14.4378, 21.7992, 37.5459, 71.0152, 138.087, 273.793" \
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
            "14.0918, 16.9854, 21.7688, 29.9767, 45.4725, 76.0962, 137.28", \
            "15.5006, 18.3805, 23.1532, 31.3663, 46.846, 77.5114, 138.655", \
            "17.7488, 20.6291, 25.393, 33.6009, 49.093, 79.7883, 140.907", \
            "20.8965, 23.688, 28.3649, 36.5165, 51.995, 82.6458, 143.814", \
            "25.3181, 28.1696, 32.8945, 41.0506, 56.5536, 87.2351, 148.362", \
            "31.0927, 34.1382, 39.0105, 47.2135, 62.7446, 93.3737, 154.558", \
            "38.0917, 41.5648, 46.7026, 54.9908, 70.5075, 101.135, 162.324" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.03099, 12.5632, 20.94, 37.2421, 70.6184, 137.829, 273.488", \
            "8.06749, 12.5593, 20.9206, 37.2347, 70.6555, 137.776, 273.525", \
            "8.15923, 12.5981, 20.8457, 37.3868, 70.6011, 137.619, 273.492", \
            "8.15507, 12.4935, 20.6994, 37.1481, 70.541, 137.776, 273.514", \
            "8.60757, 12.9044, 20.9151, 37.2037, 70.195, 137.829, 273.485", \
            "9.69296, 13.905, 21.7642, 37.6182, 70.4873, 137.843, 273.512", \
            "11.7441, 15.779, 23.1742, 38.7268, 71.1579, 137.832, 273.596" \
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
            "13.1266, 15.508, 19.6632, 27.462, 42.9137, 73.4464, 134.529", \
            "14.5337, 16.9205, 21.089, 28.8998, 44.2468, 74.8695, 135.955", \
            "16.7113, 19.0948, 23.3012, 31.0998, 46.4954, 77.1151, 138.165", \
            "19.8118, 22.248, 26.4524, 34.2935, 49.7215, 80.3708, 141.451", \
            "24.0407, 26.5155, 30.8015, 38.6384, 54.0514, 84.7357, 145.837", \
            "29.4142, 32.0506, 36.4441, 44.3657, 59.769, 90.482, 151.622", \
            "35.8037, 38.7107, 43.3542, 51.4665, 67.0711, 97.6253, 158.809" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.98856, 11.1529, 19.3902, 36.1631, 69.9385, 137.381, 273.469", \
            "7.06975, 11.1627, 19.3361, 35.7638, 69.9917, 137.398, 273.474", \
            "7.12289, 11.237, 19.4134, 36.1169, 70.0144, 137.587, 273.466", \
            "7.33607, 11.4322, 19.4266, 36.2602, 69.9773, 137.56, 273.419", \
            "7.74552, 11.7733, 19.9625, 36.2608, 69.6276, 137.686, 273.495", \
            "8.59976, 12.5286, 20.3908, 36.5969, 69.9973, 137.747, 273.538", \
            "10.1851, 14.1854, 21.8293, 37.6954, 70.7312, 138.12, 273.798" \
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
            "14.0918, 16.9854, 21.7688, 29.9767, 45.4725, 76.0962, 137.28", \
            "15.5006, 18.3805, 23.1532, 31.3663, 46.846, 77.5114, 138.655", \
            "17.7488, 20.6291, 25.393, 33.6009, 49.093, 79.7883, 140.907", \
            "20.8965, 23.688, 28.3649, 36.5165, 51.995, 82.6458, 143.814", \
            "25.3181, 28.1696, 32.8945, 41.0506, 56.5536, 87.2351, 148.362", \
            "31.0927, 34.1382, 39.0105, 47.2135, 62.7446, 93.3737, 154.558", \
            "38.0917, 41.5648, 46.7026, 54.9908, 70.5075, 101.135, 162.324" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.03099, 12.5632, 20.94, 37.2421, 70.6184, 137.829, 273.488", \
            "8.06749, 12.5593, 20.9206, 37.2347, 70.6555, 137.776, 273.525", \
            "8.15923, 12.5981, 20.8457, 37.3868, 70.6011, 137.619, 273.492", \
            "8.15507, 12.4935, 20.6994, 37.1481, 70.541, 137.776, 273.514", \
            "8.60757, 12.9044, 20.9151, 37.2037, 70.195, 137.829, 273.495", \
            "9.69296, 13.905, 21.7642, 37.6182, 70.4873, 137.843, 273.538", \
            "11.7441, 15.779, 23.1742, 38.7268, 71.1579, 138.12, 273.798" \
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
            "17.5415, 20.1406, 24.4028, 31.8397, 45.8015, 73.2706, 128.052", \
            "18.4234, 21.0232, 25.2766, 32.7181, 46.7028, 74.1836, 128.961", \
            "20.0641, 22.6631, 26.9435, 34.3811, 48.3106, 75.8697, 130.632", \
            "22.6529, 25.3243, 29.6565, 37.163, 51.2013, 78.7524, 133.532", \
            "26.7278, 29.5343, 34.0625, 41.6909, 55.7713, 83.3676, 138.174", \
            "33.2269, 36.248, 41.0121, 48.8979, 63.1088, 90.669, 145.52", \
            "43.422, 46.8303, 51.9994, 60.2715, 74.7884, 102.423, 157.314" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.24669, 10.8664, 17.84, 31.5535, 59.1477, 115.281, 228.324", \
            "7.24403, 10.8884, 17.7916, 31.6519, 59.418, 115.416, 228.35", \
            "7.33162, 10.9698, 17.9235, 31.612, 59.449, 115.508, 228.395", \
            "7.70407, 11.3021, 18.0933, 31.6781, 59.6339, 115.538, 228.405", \
            "8.38022, 12.0076, 18.8797, 32.146, 59.8003, 115.754, 228.408", \
            "9.52183, 13.1673, 19.9389, 33.1737, 60.3478, 116.005, 228.578", \
            "11.2858, 14.9756, 21.7676, 34.9303, 61.7632, 116.874, 229.117" \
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
            "17.3881, 19.9863, 24.2522, 31.6876, 45.654, 73.1069, 127.929", \
            "18.2658, 20.865, 25.1339, 32.5474, 46.5461, 74.0179, 128.813", \
            "19.932, 22.5366, 26.8095, 34.2548, 48.1844, 75.7435, 130.488", \
            "22.5586, 25.2425, 29.5741, 37.0808, 51.154, 78.6187, 133.451", \
            "26.6958, 29.5055, 34.0274, 41.6518, 55.7364, 83.3315, 138.141", \
            "33.2669, 36.2863, 41.0489, 48.9303, 63.1338, 90.7019, 145.538", \
            "43.5801, 46.9735, 52.1484, 60.3852, 74.927, 102.569, 157.464" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.2472, 10.8549, 17.8396, 31.4527, 59.1838, 115.212, 228.395", \
            "7.24281, 10.8769, 17.8326, 31.5233, 59.4687, 115.361, 228.388", \
            "7.3303, 10.9155, 17.8072, 31.5268, 59.445, 115.507, 228.243", \
            "7.70492, 11.3034, 18.0496, 31.857, 59.3703, 115.32, 228.426", \
            "8.38033, 11.9999, 18.844, 32.1423, 59.5025, 115.733, 228.537", \
            "9.50428, 13.1677, 19.9307, 33.1676, 60.3524, 116.031, 228.586", \
            "11.2548, 14.9643, 21.7455, 34.8668, 61.7574, 116.867, 229.146" \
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
            "17.3631, 20.1376, 24.6381, 32.3177, 46.4159, 73.9749, 128.706", \
            "18.4145, 21.1925, 25.6965, 33.3649, 47.492, 74.9933, 129.78", \
            "20.406, 23.1994, 27.7353, 35.4049, 49.5555, 77.0549, 131.838", \
            "23.5566, 26.4142, 30.9906, 38.7512, 52.9614, 80.5292, 135.28", \
            "28.3413, 31.3451, 36.1063, 44.0229, 58.2759, 85.9148, 140.685", \
            "35.5662, 38.7991, 43.8106, 51.9384, 66.3911, 94.0365, 148.893", \
            "46.3759, 50.0014, 55.3912, 64.02, 78.8339, 106.56, 161.422" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.00438, 11.6998, 18.7142, 32.5704, 60.0891, 116.001, 228.603", \
            "8.01253, 11.7247, 18.7873, 32.3401, 59.956, 115.833, 228.677", \
            "8.17742, 11.8773, 18.881, 32.5225, 60.128, 115.841, 228.671", \
            "8.56892, 12.2271, 19.0607, 32.7237, 60.3733, 116.072, 228.6", \
            "9.32602, 12.979, 19.9017, 33.2286, 60.6938, 116.313, 228.695", \
            "10.4356, 14.1406, 21.0013, 34.3259, 61.132, 116.409, 228.985", \
            "12.3304, 16.19, 22.9178, 36.1415, 62.5448, 117.549, 229.327" \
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
            "17.5415, 20.1406, 24.6381, 32.3177, 46.4159, 73.9749, 128.706", \
            "18.4234, 21.1925, 25.6965, 33.3649, 47.492, 74.9933, 129.78", \
            "20.406, 23.1994, 27.7353, 35.4049, 49.5555, 77.0549, 131.838", \
            "23.5566, 26.4142, 30.9906, 38.7512, 52.9614, 80.5292, 135.28", \
            "28.3413, 31.3451, 36.1063, 44.0229, 58.2759, 85.9148, 140.685", \
            "35.5662, 38.7991, 43.8106, 51.9384, 66.3911, 94.0365, 148.893", \
            "46.3759, 50.0014, 55.3912, 64.02, 78.8339, 106.56, 161.422" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.00438, 11.6998, 18.7142, 32.5704, 60.0891, 116.001, 228.603", \
            "8.01253, 11.7247, 18.7873, 32.3401, 59.956, 115.833, 228.677", \
            "8.17742, 11.8773, 18.881, 32.5225, 60.128, 115.841, 228.671", \
            "8.56892, 12.2271, 19.0607, 32.7237, 60.3733, 116.072, 228.6", \
            "9.32602, 12.979, 19.9017, 33.2286, 60.6938, 116.313, 228.695", \
            "10.4356, 14.1406, 21.0013, 34.3259, 61.132, 116.409, 228.985", \
            "12.3304, 16.19, 22.9178, 36.1415, 62.5448, 117.549, 229.327" \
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
      fall_capacitance_range (0.25804, 0.258916);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.37056;
      rise_capacitance : 0.37056;
      rise_capacitance_range (0.304014, 0.37056);
      fall_capacitance : 0.369858;
      fall_capacitance_range (0.304053, 0.369858);
      max_transition : 320;
    }
    pin (RESET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.372461;
      rise_capacitance : 0.371275;
      rise_capacitance_range (0.326013, 0.371275);
      fall_capacitance : 0.372461;
      fall_capacitance_range (0.312622, 0.372461);
      max_transition : 320;
    }
    pin (SET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49851;
      rise_capacitance : 0.495983;
      rise_capacitance_range (0.414105, 0.495983);
      fall_capacitance : 0.49851;
      fall_capacitance_range (0.413156, 0.49851);
      max_transition : 320;
    }
  }
}
