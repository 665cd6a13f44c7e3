/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_ASYNC_DFFHx1) {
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
            "25.2767, 29.6252, 36.6771, 49.0386, 72.5467, 119.102, 212.207", \
            "26.9587, 31.307, 38.3568, 50.7141, 74.2216, 120.779, 213.889", \
            "29.5279, 33.8764, 40.9292, 53.2208, 76.7977, 123.351, 216.462", \
            "33.0962, 37.4457, 44.4958, 56.8593, 80.3477, 126.925, 220.032", \
            "38.0161, 42.3746, 49.4137, 61.7047, 85.3055, 131.881, 224.97", \
            "44.6074, 48.9656, 56.0175, 68.3902, 91.8325, 138.452, 231.581", \
            "53.1836, 57.5512, 64.6254, 76.9889, 100.438, 147.056, 240.166" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.2061, 18.9929, 31.0984, 55.2516, 104.959, 205.446, 408.013", \
            "12.2111, 19.0361, 30.9754, 55.5005, 104.99, 205.467, 408.002", \
            "12.2418, 19.0071, 31.1291, 55.7987, 104.977, 205.466, 407.998", \
            "12.3608, 18.975, 31.0449, 55.473, 105.034, 205.534, 408.045", \
            "12.3785, 18.7708, 30.9252, 55.7821, 104.753, 205.459, 408.01", \
            "12.3941, 19.0441, 31.0012, 55.2719, 104.921, 205.482, 408.045", \
            "12.3474, 19.0159, 31.4506, 55.5122, 105.096, 205.512, 408.08" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.101, 31.3341, 37.8534, 48.8085, 68.8696, 108.149, 186.562", \
            "28.8559, 33.0886, 39.6086, 50.5627, 70.6182, 109.915, 188.315", \
            "31.7138, 35.9504, 42.4695, 53.3833, 73.5236, 112.798, 191.2", \
            "35.7981, 40.0302, 46.5606, 57.4778, 77.6194, 116.899, 195.297", \
            "41.4548, 45.6849, 52.2109, 63.1128, 83.2264, 122.534, 200.965", \
            "49.2181, 53.4452, 59.9768, 70.8967, 91.013, 130.321, 208.758", \
            "59.7194, 63.9442, 70.4855, 81.4383, 101.519, 140.849, 219.301" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.0731, 17.3061, 26.9297, 45.7115, 83.7039, 161.372, 318.571", \
            "12.1211, 17.2904, 26.7328, 45.738, 83.6844, 161.326, 318.581", \
            "12.0716, 17.1518, 26.7593, 45.5388, 83.7331, 161.311, 318.667", \
            "11.9875, 17.2886, 26.8317, 45.5361, 83.7006, 161.176, 318.686", \
            "12.1198, 17.3638, 26.7087, 45.8567, 83.3821, 161.348, 318.613", \
            "12.1647, 17.3307, 26.7365, 45.7691, 83.4358, 161.224, 318.7", \
            "12.1757, 17.4164, 26.9436, 45.627, 83.4507, 161.181, 318.64" \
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
            "30.2139, 33.8355, 39.7431, 50.1771, 70.052, 109.358, 187.8", \
            "31.7698, 35.3762, 41.2953, 51.7528, 71.6381, 110.916, 189.347", \
            "34.2733, 37.8993, 43.8128, 54.2509, 74.0786, 113.395, 191.853", \
            "37.9728, 41.5823, 47.4836, 57.9479, 77.8225, 117.114, 195.573", \
            "43.5418, 47.1457, 52.9972, 63.4173, 83.3463, 122.638, 201.091", \
            "51.7561, 55.3632, 61.27, 71.6828, 91.5461, 130.848, 209.332", \
            "64.1767, 67.7891, 73.7373, 84.1501, 104.074, 143.391, 221.868" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.96028, 14.9448, 24.5882, 43.4614, 82.3202, 160.414, 318.253", \
            "9.96082, 14.8723, 24.3559, 43.9082, 82.169, 160.435, 318.252", \
            "9.83696, 14.9148, 24.5891, 43.9687, 82.2042, 160.542, 318.163", \
            "9.90067, 14.9227, 24.3341, 43.6202, 82.3385, 160.56, 318.221", \
            "9.87702, 14.8, 24.2784, 43.6957, 82.0166, 160.485, 318.175", \
            "9.92988, 14.9325, 24.3776, 43.5918, 82.0024, 160.372, 318.215", \
            "10.0057, 15.0142, 24.5343, 43.4403, 82.1549, 160.33, 318.133" \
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
            "30.2395, 33.8533, 39.7645, 50.1631, 70.0754, 109.338, 187.807", \
            "31.7956, 35.3891, 41.3076, 51.7426, 71.6135, 110.92, 189.356", \
            "34.2993, 37.8875, 43.7984, 54.2625, 74.106, 113.398, 191.867", \
            "37.9946, 41.5919, 47.5137, 57.9576, 77.8383, 117.128, 195.586", \
            "43.5579, 47.1559, 53.0228, 63.4376, 83.3596, 122.655, 201.109", \
            "51.7725, 55.3461, 61.2952, 71.7024, 91.5655, 130.833, 209.35", \
            "64.2114, 67.8157, 73.7477, 84.1954, 104.105, 143.409, 221.891" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.97081, 14.9435, 24.566, 43.333, 82.3523, 160.565, 318.242", \
            "9.95475, 14.9391, 24.5902, 43.4006, 82.3094, 160.433, 318.182", \
            "9.96555, 14.8916, 24.5467, 43.9603, 82.0864, 160.554, 318.247", \
            "9.8827, 14.813, 24.419, 43.5783, 82.3469, 160.556, 318.226", \
            "9.87566, 14.7994, 24.2774, 43.6952, 81.9789, 160.484, 318.19", \
            "9.93261, 14.9336, 24.379, 43.5816, 82.0046, 160.371, 318.214", \
            "10.0337, 15.0207, 24.6305, 43.4652, 82.1568, 160.334, 318.134" \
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
            "31.7117, 35.5828, 41.8453, 52.5662, 72.5418, 111.865, 190.291", \
            "32.8701, 36.7299, 42.9921, 53.6765, 73.7493, 113.039, 191.466", \
            "34.7743, 38.6193, 44.8624, 55.5925, 75.6581, 114.954, 193.383", \
            "37.6309, 41.481, 47.7376, 58.4729, 78.5269, 117.829, 196.261", \
            "41.741, 45.5472, 51.746, 62.4471, 82.4821, 121.83, 200.292", \
            "46.7706, 50.5873, 56.8279, 67.5753, 87.6433, 126.878, 205.34", \
            "51.9847, 55.8535, 62.1737, 72.9977, 93.0722, 132.387, 210.8" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.0596, 16.1078, 25.8104, 45.1551, 83.156, 161.214, 318.566", \
            "11.0842, 16.1083, 25.8569, 44.5411, 83.3793, 161.138, 318.658", \
            "11.0138, 16.0785, 25.759, 44.5971, 83.3799, 161.152, 318.661", \
            "11.0169, 16.0584, 25.8788, 45.1311, 83.1529, 160.966, 318.66", \
            "11.0022, 16.0873, 25.6182, 45.05, 83.1534, 161.154, 318.627", \
            "10.9703, 16.047, 25.7653, 44.7098, 82.9059, 161.044, 318.53", \
            "11.4242, 16.4441, 26.1569, 44.7668, 83.0276, 161.188, 318.465" \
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
            "31.7117, 35.5828, 41.8453, 52.5662, 72.5418, 111.865, 190.291", \
            "32.8701, 36.7299, 42.9921, 53.6765, 73.7493, 113.039, 191.466", \
            "34.7743, 38.6193, 44.8624, 55.5925, 75.6581, 114.954, 193.383", \
            "37.9946, 41.5919, 47.7376, 58.4729, 78.5269, 117.829, 196.261", \
            "43.5579, 47.1559, 53.0228, 63.4376, 83.3596, 122.655, 201.109", \
            "51.7725, 55.3632, 61.2952, 71.7024, 91.5655, 130.848, 209.35", \
            "64.2114, 67.8157, 73.7477, 84.1954, 104.105, 143.409, 221.891" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.0596, 16.1078, 25.8104, 45.1551, 83.156, 161.214, 318.566", \
            "11.0842, 16.1083, 25.8569, 44.5411, 83.3793, 161.138, 318.658", \
            "11.0138, 16.0785, 25.759, 44.5971, 83.3799, 161.152, 318.661", \
            "11.0169, 16.0584, 25.8788, 45.1311, 83.1529, 160.966, 318.66", \
            "11.0022, 16.0873, 25.6182, 45.05, 83.1534, 161.154, 318.627", \
            "10.9703, 16.047, 25.7653, 44.7098, 82.9059, 161.044, 318.53", \
            "11.4242, 16.4441, 26.1569, 44.7668, 83.0276, 161.188, 318.465" \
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
            "16.7821, 20.5168, 26.7986, 38.6667, 62.0091, 108.538, 201.602", \
            "18.0465, 21.7769, 28.0597, 39.9338, 63.234, 109.803, 202.873", \
            "20.5162, 24.2356, 30.5137, 42.35, 65.7523, 112.252, 205.35", \
            "24.638, 28.3768, 34.6562, 46.5074, 69.9273, 116.447, 209.534", \
            "30.8284, 34.5922, 40.9096, 52.714, 76.1255, 122.709, 215.806", \
            "39.4697, 43.2482, 49.5189, 61.42, 84.7323, 131.372, 224.47", \
            "50.7094, 54.4436, 60.7076, 72.4974, 95.8667, 142.486, 235.603" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.333, 16.5435, 28.4434, 53.1802, 103.296, 204.436, 407.17", \
            "10.3776, 16.4725, 28.4969, 53.1214, 103.35, 204.432, 407.17", \
            "10.5189, 16.3456, 28.858, 53.2853, 103.205, 204.346, 407.121", \
            "10.7258, 16.5519, 29.0038, 53.4251, 103.084, 204.281, 407.085", \
            "11.4312, 17.3901, 28.844, 53.2498, 103.385, 204.466, 407.183", \
            "12.8532, 17.8874, 29.3543, 53.6435, 103.527, 204.522, 407.238", \
            "14.4666, 19.0509, 30.0619, 53.6991, 103.377, 204.461, 407.225" \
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
            "16.0048, 19.3705, 25.4584, 37.3494, 60.7013, 107.22, 200.319", \
            "17.2621, 20.6179, 26.749, 38.5869, 61.89, 108.496, 201.568", \
            "19.6619, 23.0495, 29.1384, 41.0513, 64.319, 110.954, 204.016", \
            "23.668, 27.063, 33.2165, 45.0973, 68.5391, 115.052, 208.18", \
            "29.5831, 33.1043, 39.2785, 51.1287, 74.5626, 121.208, 214.32", \
            "37.7671, 41.4609, 47.7512, 59.612, 83.0781, 129.723, 222.857", \
            "48.4962, 52.5522, 59.1161, 71.0256, 94.5187, 141.179, 234.39" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.365, 15.3994, 27.7235, 53.2476, 103.117, 204.479, 407.278", \
            "9.33999, 15.6348, 28.123, 52.6387, 103.432, 204.605, 407.336", \
            "9.51594, 15.6761, 27.7793, 53.262, 103.434, 204.561, 407.33", \
            "9.81282, 15.782, 28.5226, 53.1816, 103.391, 204.575, 407.312", \
            "10.5061, 16.5759, 28.4389, 53.5899, 103.566, 204.713, 407.393", \
            "11.7629, 17.3378, 29.3501, 53.9892, 103.796, 204.816, 407.499", \
            "14.0813, 19.3026, 30.8985, 54.52, 104.085, 205.03, 407.7" \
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
            "16.8543, 20.5874, 26.8711, 38.7363, 62.0427, 108.6, 201.679", \
            "18.0871, 21.8199, 28.1089, 39.9684, 63.2646, 109.861, 202.912", \
            "20.5285, 24.2471, 30.5326, 42.3378, 65.7657, 112.29, 205.364", \
            "24.6422, 28.3785, 34.6586, 46.5126, 69.9331, 116.457, 209.542", \
            "30.8386, 34.6011, 40.9191, 52.7238, 76.1295, 122.699, 215.823", \
            "39.4847, 43.2686, 49.532, 61.4322, 84.7344, 131.383, 224.486", \
            "50.7336, 54.4751, 60.7275, 72.5174, 95.8879, 142.505, 235.637" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.2987, 16.5272, 28.3929, 52.9578, 103.35, 204.424, 407.167", \
            "10.4012, 16.4986, 28.8531, 53.2588, 103.329, 204.426, 407.161", \
            "10.4645, 16.3449, 28.8597, 53.4113, 103.02, 204.302, 407.11", \
            "10.7172, 16.5481, 28.9645, 53.439, 103.059, 204.272, 407.091", \
            "11.4315, 17.3963, 28.8655, 53.4741, 103.308, 204.429, 407.163", \
            "12.8414, 17.8795, 29.2535, 53.6415, 103.526, 204.523, 407.238", \
            "14.4628, 18.9917, 30.0494, 53.6948, 103.382, 204.46, 407.229" \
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
            "16.1185, 19.45, 25.578, 37.3964, 60.7334, 107.349, 200.407", \
            "17.3391, 20.6859, 26.8114, 38.5997, 62.0276, 108.536, 201.659", \
            "19.7015, 23.0861, 29.1751, 41.1038, 64.3577, 110.98, 204.058", \
            "23.6869, 27.0828, 33.2363, 45.1043, 68.5602, 115.077, 208.202", \
            "29.5928, 33.122, 39.2927, 51.1441, 74.5907, 121.238, 214.341", \
            "37.7681, 41.4714, 47.7646, 59.6424, 83.0964, 129.743, 222.878", \
            "48.5025, 52.5702, 59.1374, 71.0416, 94.5432, 141.189, 234.414" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.38721, 15.521, 28.0845, 52.9415, 103.435, 204.6, 407.336", \
            "9.37791, 15.4144, 28.1475, 53.0394, 103.352, 204.557, 407.279", \
            "9.49104, 15.6556, 27.7627, 53.2419, 103.436, 204.606, 407.336", \
            "9.80752, 15.8178, 28.5555, 53.2367, 103.372, 204.556, 407.309", \
            "10.4572, 16.5605, 28.4372, 53.569, 103.615, 204.564, 407.378", \
            "11.8767, 17.3732, 29.3336, 54.0054, 103.808, 204.818, 407.499", \
            "14.0591, 19.2614, 30.9457, 54.5133, 104.084, 205.032, 407.7" \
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
            "18.4431, 22.6271, 29.5048, 41.6961, 65.1955, 111.723, 204.84", \
            "20.114, 24.2764, 31.15, 43.3429, 66.8393, 113.402, 206.48", \
            "22.9897, 27.142, 33.9943, 46.1803, 69.6927, 116.23, 209.341", \
            "27.3861, 31.4865, 38.2962, 50.4768, 73.9322, 120.558, 213.642", \
            "33.8388, 37.966, 44.7774, 56.9163, 80.4105, 127.026, 220.099", \
            "43.0456, 47.4145, 54.3568, 66.5232, 90.049, 136.618, 229.739", \
            "55.525, 60.4007, 67.5948, 79.814, 103.232, 149.837, 242.976" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.3556, 17.8586, 30.1233, 55.0686, 104.336, 205.012, 407.566", \
            "11.4502, 17.8817, 30.275, 55.0116, 104.12, 204.947, 407.584", \
            "11.4928, 17.9094, 30.3424, 55.0083, 104.229, 204.958, 407.567", \
            "11.5122, 17.8824, 30.0549, 54.5282, 104.362, 205.033, 407.54", \
            "11.9722, 18.2363, 30.1909, 54.7431, 104.288, 204.991, 407.578", \
            "13.2874, 19.3481, 30.9615, 54.753, 104.302, 204.945, 407.557", \
            "15.8566, 21.6589, 32.543, 56.2167, 104.687, 205.113, 407.657" \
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
            "17.0481, 20.4835, 26.6317, 38.4878, 61.7488, 108.298, 201.332", \
            "18.7301, 22.1499, 28.327, 40.1078, 63.4625, 109.968, 203.011", \
            "21.5784, 25.0316, 31.1511, 42.998, 66.3428, 112.869, 205.895", \
            "25.8747, 29.3677, 35.5666, 47.4616, 70.7892, 117.338, 210.372", \
            "32.1286, 35.6849, 41.9812, 53.7882, 77.2057, 123.8, 216.841", \
            "40.7806, 44.5493, 50.8584, 62.8175, 86.1665, 132.784, 225.865", \
            "52.3719, 56.3874, 63.004, 75.0053, 98.3752, 145, 238.136" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.9602, 16.1866, 28.1788, 53.2639, 103.622, 204.801, 407.528", \
            "9.99111, 16.1801, 28.5869, 53.2697, 103.622, 204.816, 407.586", \
            "10.019, 16.2241, 28.2573, 53.1255, 103.548, 204.831, 407.584", \
            "10.1131, 16.2623, 28.4931, 53.6293, 103.645, 204.813, 407.569", \
            "10.6301, 16.6955, 28.6486, 53.8335, 103.773, 204.893, 407.606", \
            "11.7586, 17.5198, 29.4773, 53.9194, 104.085, 205.044, 407.727", \
            "13.6833, 19.45, 30.7951, 54.9133, 104.531, 205.151, 407.826" \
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
            "18.4431, 22.6271, 29.5048, 41.6961, 65.1955, 111.723, 204.84", \
            "20.114, 24.2764, 31.15, 43.3429, 66.8393, 113.402, 206.48", \
            "22.9897, 27.142, 33.9943, 46.1803, 69.6927, 116.23, 209.341", \
            "27.3861, 31.4865, 38.2962, 50.4768, 73.9322, 120.558, 213.642", \
            "33.8388, 37.966, 44.7774, 56.9163, 80.4105, 127.026, 220.099", \
            "43.0456, 47.4145, 54.3568, 66.5232, 90.049, 136.618, 229.739", \
            "55.525, 60.4007, 67.5948, 79.814, 103.232, 149.837, 242.976" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.3556, 17.8586, 30.1233, 55.0686, 104.336, 205.012, 407.566", \
            "11.4502, 17.8817, 30.275, 55.0116, 104.12, 204.947, 407.586", \
            "11.4928, 17.9094, 30.3424, 55.0083, 104.229, 204.958, 407.584", \
            "11.5122, 17.8824, 30.0549, 54.5282, 104.362, 205.033, 407.569", \
            "11.9722, 18.2363, 30.1909, 54.7431, 104.288, 204.991, 407.606", \
            "13.2874, 19.3481, 30.9615, 54.753, 104.302, 205.044, 407.727", \
            "15.8566, 21.6589, 32.543, 56.2167, 104.687, 205.151, 407.826" \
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
            "23.6606, 27.2665, 33.1592, 43.5715, 63.484, 102.734, 181.196", \
            "24.7602, 28.3323, 34.2505, 44.6832, 64.5117, 103.828, 182.275", \
            "26.779, 30.3904, 36.2925, 46.7242, 66.6254, 105.903, 184.34", \
            "30.2606, 33.8924, 39.8841, 50.3795, 70.2726, 109.588, 188.054", \
            "35.4922, 39.303, 45.4882, 56.1391, 76.1501, 115.531, 194.016", \
            "43.1544, 47.2494, 53.6934, 64.648, 84.706, 124.132, 202.68", \
            "54.3307, 58.8437, 65.8122, 77.2709, 97.4968, 136.97, 215.493" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.90198, 14.949, 24.6195, 43.5714, 82.389, 160.569, 318.253", \
            "9.96785, 14.8819, 24.3222, 43.7395, 82.1946, 160.542, 318.168", \
            "9.83497, 14.948, 24.6116, 43.9196, 82.2366, 160.358, 318.247", \
            "10.2686, 15.217, 24.8323, 44.0267, 82.0832, 160.592, 318.196", \
            "11.1289, 16.0403, 25.3709, 44.3892, 82.7333, 160.734, 318.354", \
            "12.4427, 17.526, 26.6855, 45.9028, 83.1748, 161.265, 318.545", \
            "14.7126, 19.9398, 28.7966, 47.1352, 84.5337, 161.949, 318.943" \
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
            "23.4845, 27.0627, 32.9674, 43.3931, 63.2889, 102.611, 181.084", \
            "24.5558, 28.1327, 34.0395, 44.5094, 64.3531, 103.694, 182.169", \
            "26.5672, 30.1839, 36.0941, 46.5359, 66.465, 105.766, 184.227", \
            "30.107, 33.7444, 39.7258, 50.2323, 70.1731, 109.488, 187.978", \
            "35.3842, 39.1967, 45.3864, 56.0333, 76.0651, 115.441, 193.927", \
            "43.0838, 47.209, 53.6311, 64.5805, 84.6576, 124.101, 202.639", \
            "54.3829, 58.8994, 65.8762, 77.2627, 97.5301, 137.017, 215.541" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.95871, 14.8932, 24.55, 43.3176, 82.2539, 160.542, 318.147", \
            "9.92494, 14.834, 24.5261, 43.7589, 82.1799, 160.542, 318.179", \
            "9.8338, 14.9634, 24.6088, 43.8309, 82.201, 160.363, 318.243", \
            "10.2919, 15.2381, 24.8022, 43.7402, 82.4632, 160.6, 318.216", \
            "11.1115, 16.1013, 25.3794, 44.561, 82.6042, 160.783, 318.266", \
            "12.5294, 17.5587, 26.779, 45.9192, 83.1737, 161.245, 318.548", \
            "14.7138, 19.8498, 28.9365, 47.1452, 84.5904, 161.884, 318.936" \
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
            "23.9058, 27.7311, 33.949, 44.6863, 64.7497, 104.032, 182.453", \
            "25.1299, 28.9794, 35.1743, 45.9051, 65.9768, 105.268, 183.685", \
            "27.5241, 31.3761, 37.612, 48.3041, 68.3797, 107.657, 186.11", \
            "31.6118, 35.511, 41.8371, 52.6232, 72.6265, 111.96, 190.388", \
            "37.6807, 41.7413, 48.2413, 59.1963, 79.4191, 118.753, 197.167", \
            "46.416, 50.736, 57.513, 68.8091, 89.1549, 128.561, 207.013", \
            "58.7998, 63.6141, 70.904, 82.6703, 103.225, 142.726, 221.261" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.981, 16.0416, 25.614, 45.1328, 83.3734, 161.213, 318.619", \
            "11.0186, 16.1649, 25.7174, 44.9975, 83.3792, 161.124, 318.672", \
            "10.9618, 16.1843, 25.7695, 44.6802, 83.3728, 161.22, 318.643", \
            "11.469, 16.4757, 26.2002, 45.1275, 83.2615, 161.198, 318.622", \
            "12.2507, 17.3387, 26.752, 46.1493, 83.9946, 161.316, 318.732", \
            "13.8331, 18.6795, 28.0351, 46.4119, 84.3737, 161.819, 318.959", \
            "16.0724, 21.1753, 30.5252, 49.1727, 85.9006, 162.562, 319.281" \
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
            "23.9058, 27.7311, 33.949, 44.6863, 64.7497, 104.032, 182.453", \
            "25.1299, 28.9794, 35.1743, 45.9051, 65.9768, 105.268, 183.685", \
            "27.5241, 31.3761, 37.612, 48.3041, 68.3797, 107.657, 186.11", \
            "31.6118, 35.511, 41.8371, 52.6232, 72.6265, 111.96, 190.388", \
            "37.6807, 41.7413, 48.2413, 59.1963, 79.4191, 118.753, 197.167", \
            "46.416, 50.736, 57.513, 68.8091, 89.1549, 128.561, 207.013", \
            "58.7998, 63.6141, 70.904, 82.6703, 103.225, 142.726, 221.261" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.981, 16.0416, 25.614, 45.1328, 83.3734, 161.213, 318.619", \
            "11.0186, 16.1649, 25.7174, 44.9975, 83.3792, 161.124, 318.672", \
            "10.9618, 16.1843, 25.7695, 44.6802, 83.3728, 161.22, 318.643", \
            "11.469, 16.4757, 26.2002, 45.1275, 83.2615, 161.198, 318.622", \
            "12.2507, 17.3387, 26.752, 46.1493, 83.9946, 161.316, 318.732", \
            "13.8331, 18.6795, 28.0351, 46.4119, 84.3737, 161.819, 318.959", \
            "16.0724, 21.1753, 30.5252, 49.1727, 85.9006, 162.562, 319.281" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.217209;
      rise_capacitance : 0.217056;
      rise_capacitance_range (0.216499, 0.217056);
      fall_capacitance : 0.217209;
      fall_capacitance_range (0.216626, 0.217209);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.309039;
      rise_capacitance : 0.309039;
      rise_capacitance_range (0.246406, 0.309039);
      fall_capacitance : 0.308211;
      fall_capacitance_range (0.24627, 0.308211);
      max_transition : 320;
    }
    pin (RESET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.310006;
      rise_capacitance : 0.309167;
      rise_capacitance_range (0.268743, 0.309167);
      fall_capacitance : 0.310006;
      fall_capacitance_range (0.255504, 0.310006);
      max_transition : 320;
    }
    pin (SET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.41555;
      rise_capacitance : 0.413836;
      rise_capacitance_range (0.336279, 0.413836);
      fall_capacitance : 0.41555;
      fall_capacitance_range (0.3371, 0.41555);
      max_transition : 320;
    }
  }
}
