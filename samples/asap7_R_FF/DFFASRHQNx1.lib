/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_FF_DFFASRHQNx1) {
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

  cell (DFFASRHQNx1_ASAP7_75t_R) {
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
      next_state : "!D";
      clear : "!SETN";
      preset : "!RESETN";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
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
            "38.7742, 42.4374, 48.4465, 58.3464, 75.182, 106.409, 167.945", \
            "40.3879, 44.051, 50.0601, 59.9588, 76.7832, 108.014, 169.565", \
            "43.3557, 47.0193, 53.0286, 62.9281, 79.7544, 110.98, 172.531", \
            "47.8206, 51.475, 57.493, 67.3941, 84.2075, 115.496, 177.007", \
            "53.815, 57.4877, 63.5022, 73.3926, 90.1927, 121.495, 182.998", \
            "61.8189, 65.4763, 71.4854, 81.403, 98.1903, 129.444, 191.011", \
            "72.0503, 75.7058, 81.7025, 91.6043, 108.4, 139.651, 201.189" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.6992, 18.8406, 28.0331, 44.9881, 77.2718, 143.89, 279.878", \
            "13.6997, 18.8397, 28.0337, 44.9609, 77.5386, 143.926, 279.865", \
            "13.7011, 18.8415, 28.0365, 44.9937, 77.5136, 143.918, 279.868", \
            "13.7057, 18.843, 28.1622, 44.8498, 77.6835, 144.073, 279.846", \
            "13.6799, 18.8378, 28.0587, 44.9753, 77.6407, 144.05, 279.894", \
            "13.6831, 18.913, 28.0815, 44.7841, 77.3986, 144.052, 279.893", \
            "13.651, 18.8911, 27.9777, 44.8701, 77.6889, 144.149, 279.876" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "38.654, 42.7961, 49.4292, 59.4421, 75.5229, 104.208, 159.355", \
            "40.2732, 44.4175, 51.051, 61.0642, 77.1716, 105.823, 160.983", \
            "43.3046, 47.4509, 54.0859, 64.1019, 80.2117, 108.865, 164.005", \
            "47.9627, 52.0974, 58.7319, 68.7453, 84.8315, 113.515, 168.676", \
            "54.264, 58.424, 65.0455, 75.0746, 91.1931, 119.826, 175.02", \
            "62.8431, 66.9567, 73.5603, 83.5619, 99.6286, 128.226, 183.464", \
            "73.9601, 78.048, 84.6262, 94.6137, 110.686, 139.379, 194.543" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.023, 20.018, 27.9572, 41.991, 69.3737, 123.235, 235.053", \
            "15.0446, 20.0139, 27.9739, 41.9918, 69.2211, 123.132, 235.065", \
            "15.0636, 20.0406, 27.99, 42.0049, 69.2366, 123.123, 235.056", \
            "15.0816, 19.9706, 28.0379, 42.0031, 69.3811, 123.137, 235.065", \
            "15.0922, 19.9547, 27.977, 42.1372, 69.0198, 123.139, 235.064", \
            "15.0644, 19.9238, 27.982, 42.08, 68.679, 123.093, 234.982", \
            "15.1005, 20.03, 27.9284, 41.8681, 69.0228, 123.189, 235.01" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK * !D * SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.0892, 39.1905, 44.3073, 53.0241, 68.9877, 99.981, 161.474", \
            "37.7678, 40.8674, 45.9802, 54.6952, 70.6278, 101.654, 163.157", \
            "40.9236, 44.0178, 49.1198, 57.8531, 73.8167, 104.808, 166.31", \
            "45.7832, 48.8832, 53.9952, 62.7175, 78.6721, 109.65, 171.168", \
            "53.0497, 56.1337, 61.1938, 69.8687, 85.8948, 116.824, 178.387", \
            "63.9932, 67.0873, 72.1661, 80.8459, 96.8227, 127.712, 189.26", \
            "80.7848, 83.8991, 89.028, 97.72, 113.693, 144.63, 206.135" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7344, 16.2356, 24.593, 40.9355, 74.3506, 142.023, 278.938", \
            "11.7367, 16.1581, 24.6076, 41.1054, 74.1234, 142.018, 278.926", \
            "11.731, 16.2193, 24.4971, 40.9919, 74.3644, 142.013, 278.912", \
            "11.756, 16.2455, 24.6099, 40.7027, 74.1792, 141.867, 278.898", \
            "11.7199, 16.0423, 24.2926, 41.0266, 74.3707, 141.795, 278.878", \
            "11.83, 16.1255, 24.554, 40.8849, 74.0294, 141.79, 278.778", \
            "11.9585, 16.4515, 24.7351, 41.1187, 74.1405, 141.857, 278.812" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK * D * SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.0592, 39.1582, 44.2758, 52.9709, 68.9219, 99.9451, 161.447", \
            "37.7404, 40.8388, 45.952, 54.6674, 70.6014, 101.626, 163.13", \
            "40.904, 44.0014, 49.097, 57.8306, 73.7942, 104.788, 166.29", \
            "45.7768, 48.8762, 53.9881, 62.71, 78.6633, 109.642, 171.161", \
            "53.0613, 56.1505, 61.2097, 69.8853, 85.9096, 116.859, 178.416", \
            "64.0197, 67.1218, 72.2088, 80.8934, 96.8678, 127.759, 189.309", \
            "80.8167, 83.9291, 89.0581, 97.7523, 113.728, 144.664, 206.169" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7474, 16.2342, 24.5842, 41.1187, 74.1327, 142.014, 278.935", \
            "11.7378, 16.1688, 24.606, 41.0924, 74.1359, 142.018, 278.922", \
            "11.7312, 16.1151, 24.4716, 41.0099, 74.3539, 142.016, 278.915", \
            "11.756, 16.2436, 24.6066, 40.702, 74.1851, 141.865, 278.901", \
            "11.7334, 16.04, 24.2858, 41.0313, 74.3851, 141.781, 278.848", \
            "11.8214, 16.1075, 24.5533, 40.8904, 74.0405, 141.792, 278.794", \
            "11.9782, 16.4687, 24.7492, 41.1322, 74.1469, 141.858, 278.813" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "CLK * SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.3326, 48.7166, 54.2452, 63.4554, 79.8192, 110.975, 172.499", \
            "46.6686, 50.0449, 55.5804, 64.7915, 81.1966, 112.275, 173.809", \
            "49.0035, 52.3893, 57.9137, 67.1064, 83.4896, 114.687, 176.188", \
            "52.7661, 56.1484, 61.6814, 70.8946, 87.2557, 118.417, 179.942", \
            "58.2383, 61.5652, 67.0104, 76.187, 92.6104, 123.761, 185.33", \
            "65.6423, 69.0275, 74.4631, 83.6783, 100.001, 131.066, 192.589", \
            "74.6412, 78.0807, 83.6395, 92.8836, 109.252, 140.38, 201.823" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0894, 17.8016, 26.4753, 42.9056, 75.9587, 143.149, 279.511", \
            "13.1322, 17.8623, 26.3595, 43.0557, 76.0502, 143.016, 279.576", \
            "13.1342, 17.7834, 26.2848, 43.0743, 75.9392, 143.187, 279.488", \
            "13.1337, 17.8761, 26.514, 43.0038, 75.7339, 143.025, 279.589", \
            "13.0196, 17.6142, 26.2574, 42.9691, 75.9561, 143.053, 279.608", \
            "13.1388, 17.7374, 26.4444, 42.7403, 75.6903, 142.953, 279.427", \
            "13.633, 18.2279, 26.7764, 42.9727, 76.231, 143.142, 279.286" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.3326, 48.7166, 54.2452, 63.4554, 79.8192, 110.975, 172.499", \
            "46.6686, 50.0449, 55.5804, 64.7915, 81.1966, 112.275, 173.809", \
            "49.0035, 52.3893, 57.9137, 67.1064, 83.4896, 114.687, 176.188", \
            "52.7661, 56.1484, 61.6814, 70.8946, 87.2557, 118.417, 179.942", \
            "58.2383, 61.5652, 67.0104, 76.187, 92.6104, 123.761, 185.33", \
            "65.6423, 69.0275, 74.4631, 83.6783, 100.001, 131.066, 192.589", \
            "80.8167, 83.9291, 89.0581, 97.7523, 113.728, 144.664, 206.169" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0894, 17.8016, 26.4753, 42.9056, 75.9587, 143.149, 279.511", \
            "13.1322, 17.8623, 26.3595, 43.0557, 76.0502, 143.016, 279.576", \
            "13.1342, 17.7834, 26.2848, 43.0743, 75.9392, 143.187, 279.488", \
            "13.1337, 17.8761, 26.514, 43.0038, 75.7339, 143.025, 279.589", \
            "13.0196, 17.6142, 26.2574, 42.9691, 75.9561, 143.053, 279.608", \
            "13.1388, 17.7374, 26.4444, 42.7403, 75.6903, 142.953, 279.427", \
            "13.633, 18.2279, 26.7764, 42.9727, 76.231, 143.142, 279.286" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.9125, 29.0132, 34.1009, 42.8324, 58.8019, 89.7842, 151.299", \
            "26.6254, 29.7199, 34.8149, 43.5315, 59.4842, 90.5074, 152.027", \
            "27.942, 31.0347, 36.1297, 44.8556, 60.8241, 91.7838, 153.33", \
            "30.2951, 33.3969, 38.5195, 47.2921, 63.3377, 94.3367, 155.88", \
            "34.222, 37.405, 42.6149, 51.4915, 67.5849, 98.7578, 160.32", \
            "40.3473, 43.7128, 49.0946, 58.0873, 74.2768, 105.418, 167.155", \
            "48.7983, 52.4632, 58.1465, 67.5335, 83.9812, 115.168, 176.843" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7445, 16.1881, 24.4547, 41.088, 74.3483, 141.977, 278.911", \
            "11.7039, 16.2376, 24.5064, 40.9696, 74.0657, 141.954, 278.876", \
            "11.7783, 16.1985, 24.5178, 41.1089, 74.2675, 141.885, 278.926", \
            "11.972, 16.4103, 24.7752, 41.2473, 74.5025, 142.05, 278.977", \
            "12.4809, 16.9148, 25.2811, 41.5846, 74.5695, 142.408, 279.126", \
            "13.7018, 18.0419, 26.4144, 42.7793, 75.2468, 142.635, 279.331", \
            "15.6614, 20.1994, 28.2866, 44.3258, 76.3104, 143.397, 279.844" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.9779, 29.0792, 34.1901, 42.9027, 58.8715, 89.854, 151.376", \
            "26.7094, 29.8095, 34.8994, 43.6265, 59.5743, 90.6011, 152.112", \
            "28.0815, 31.1759, 36.2732, 44.9835, 60.9395, 91.9693, 153.487", \
            "30.5152, 33.615, 38.7371, 47.5428, 63.5377, 94.5847, 156.108", \
            "34.532, 37.7099, 42.9288, 51.797, 67.8877, 99.0533, 160.614", \
            "40.7462, 44.1054, 49.4851, 58.4716, 74.664, 105.801, 167.533", \
            "49.2388, 52.893, 58.6402, 68.0384, 84.4799, 115.679, 177.348" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.752, 16.2244, 24.606, 41.0846, 74.3676, 141.992, 278.936", \
            "11.6814, 16.157, 24.457, 40.9801, 74.2198, 142.019, 278.906", \
            "11.7154, 16.1844, 24.5709, 40.9363, 74.1074, 142.005, 278.882", \
            "11.9408, 16.3466, 24.6923, 41.2733, 74.3729, 142.113, 278.927", \
            "12.4824, 16.9794, 25.2898, 41.547, 74.721, 142.361, 279.129", \
            "13.6535, 17.9756, 26.3815, 42.7441, 75.2446, 142.656, 279.342", \
            "15.6346, 20.1737, 28.3308, 44.2531, 76.4617, 143.371, 279.845" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * !RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.0446, 33.4175, 38.9327, 48.1379, 64.4809, 95.6171, 157.134", \
            "30.9124, 34.2961, 39.8098, 49.0017, 65.3817, 96.4649, 157.987", \
            "32.6912, 36.071, 41.5788, 50.7598, 67.1648, 98.3072, 159.781", \
            "36.0099, 39.4122, 44.9621, 54.1801, 70.5553, 101.747, 163.221", \
            "41.1176, 44.618, 50.2689, 59.5763, 76.1247, 107.416, 168.922", \
            "48.7661, 52.3561, 58.1585, 67.7596, 84.4141, 115.739, 177.46", \
            "59.2658, 63.1931, 69.346, 79.3187, 96.255, 127.692, 189.391" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1149, 17.8516, 26.5531, 42.7878, 75.6502, 143.121, 279.605", \
            "13.1322, 17.7886, 26.4616, 42.8262, 76.0316, 143.064, 279.596", \
            "13.1384, 17.7546, 26.5618, 43.0847, 76.0612, 143.189, 279.513", \
            "13.3408, 18.0951, 26.7182, 43.2115, 75.8399, 143.235, 279.552", \
            "13.9355, 18.449, 27.1622, 43.2784, 76.3655, 143.558, 279.758", \
            "14.7856, 19.5492, 28.118, 44.1975, 77.3228, 143.997, 280.06", \
            "16.7372, 21.5829, 30.3108, 46.3415, 78.546, 145.026, 280.66" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.0446, 33.4175, 38.9327, 48.1379, 64.4809, 95.6171, 157.134", \
            "30.9124, 34.2961, 39.8098, 49.0017, 65.3817, 96.4649, 157.987", \
            "32.6912, 36.071, 41.5788, 50.7598, 67.1648, 98.3072, 159.781", \
            "36.0099, 39.4122, 44.9621, 54.1801, 70.5553, 101.747, 163.221", \
            "41.1176, 44.618, 50.2689, 59.5763, 76.1247, 107.416, 168.922", \
            "48.7661, 52.3561, 58.1585, 67.7596, 84.4141, 115.739, 177.46", \
            "59.2658, 63.1931, 69.346, 79.3187, 96.255, 127.692, 189.391" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1149, 17.8516, 26.5531, 42.7878, 75.6502, 143.121, 279.605", \
            "13.1322, 17.7886, 26.4616, 42.8262, 76.0316, 143.064, 279.596", \
            "13.1384, 17.7546, 26.5618, 43.0847, 76.0612, 143.189, 279.513", \
            "13.3408, 18.0951, 26.7182, 43.2115, 75.8399, 143.235, 279.552", \
            "13.9355, 18.449, 27.1622, 43.2784, 76.3655, 143.558, 279.758", \
            "14.7856, 19.5492, 28.118, 44.1975, 77.3228, 143.997, 280.06", \
            "16.7372, 21.5829, 30.3108, 46.3415, 78.546, 145.026, 280.66" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.9017, 25.6078, 30.0597, 37.7306, 51.8609, 79.5251, 134.437", \
            "24.2568, 26.9631, 31.4171, 39.0998, 53.2699, 80.8975, 135.816", \
            "26.7287, 29.4343, 33.8973, 41.5593, 55.7502, 83.3662, 138.312", \
            "31.0941, 33.8261, 38.3078, 46.0237, 60.2052, 87.8349, 142.812", \
            "37.5966, 40.4678, 45.1466, 52.9938, 67.2656, 95.0319, 149.971", \
            "46.9184, 50.0049, 54.9114, 63.0614, 77.4587, 105.177, 160.24", \
            "60.1243, 63.6029, 68.9987, 77.5628, 92.2876, 120.089, 175.106" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.42923, 12.9987, 19.9883, 33.7449, 61.8119, 118.152, 232.129", \
            "9.42811, 13.0208, 19.9615, 33.6294, 61.7833, 117.955, 232.126", \
            "9.42229, 13.0559, 20.0975, 33.7661, 61.7495, 117.868, 232.109", \
            "9.82698, 13.4092, 20.235, 34.0201, 61.883, 118.102, 232.03", \
            "10.6953, 14.2575, 21.0899, 34.467, 62.2739, 118.405, 232.214", \
            "12.1592, 15.7844, 22.5711, 35.8309, 62.904, 118.776, 232.412", \
            "14.5907, 18.2269, 24.9659, 37.8586, 64.6673, 119.723, 232.83" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.5776, 26.6843, 31.7209, 39.7593, 54.0297, 81.6369, 136.544", \
            "24.939, 28.0449, 33.0842, 41.1285, 55.3824, 82.9963, 137.931", \
            "27.4273, 30.5281, 35.561, 43.6081, 57.8476, 85.4611, 140.428", \
            "31.9157, 35.0687, 40.1121, 48.1536, 62.3954, 90.0084, 144.982", \
            "38.6434, 41.9844, 47.1922, 55.3066, 69.5771, 97.2413, 152.192", \
            "48.3869, 52.0335, 57.4494, 65.6602, 80.0006, 107.62, 162.625", \
            "62.4021, 66.4799, 72.1149, 80.3869, 94.7358, 122.356, 177.323" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5465, 14.554, 21.5181, 35.0663, 62.2868, 118.27, 231.843", \
            "10.5409, 14.5729, 21.6111, 35.0257, 62.1476, 118.259, 231.941", \
            "10.5159, 14.5492, 21.4951, 35.037, 62.4061, 118.05, 231.974", \
            "10.9875, 14.921, 21.7931, 35.1297, 62.3905, 118.052, 231.952", \
            "12.0698, 15.9215, 22.5855, 35.5267, 62.7413, 118.139, 231.994", \
            "13.9796, 17.7109, 24.1837, 36.6235, 62.9758, 118.305, 232.118", \
            "16.7816, 20.2763, 26.2544, 37.978, 63.4859, 118.784, 232.157" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.0834, 25.7842, 30.2336, 37.9046, 52.051, 79.6555, 134.575", \
            "24.474, 27.169, 31.6194, 39.2873, 53.4329, 81.0566, 135.964", \
            "26.9961, 29.6931, 34.1403, 41.814, 55.9562, 83.5607, 138.499", \
            "31.4381, 34.1594, 38.6346, 46.3287, 60.5172, 88.0868, 143.05", \
            "38.0286, 40.8971, 45.5638, 53.3878, 67.6264, 95.3606, 150.264", \
            "47.4235, 50.4811, 55.3818, 63.5094, 77.8655, 105.565, 160.596", \
            "60.7656, 64.2266, 69.578, 78.1285, 92.8667, 120.619, 175.628" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.42057, 13.0167, 19.9315, 33.6702, 61.4722, 117.995, 232.143", \
            "9.40113, 13.0203, 19.9069, 33.8017, 61.7792, 118.158, 232.1", \
            "9.41912, 13.0164, 19.9136, 33.6874, 61.8269, 117.913, 232.126", \
            "9.77496, 13.3164, 20.2632, 33.9108, 61.6651, 118.109, 232.043", \
            "10.6433, 14.199, 21.0321, 34.497, 62.255, 118.434, 232.191", \
            "12.1652, 15.6982, 22.3586, 35.7596, 62.9519, 118.754, 232.424", \
            "14.5198, 18.1947, 24.8204, 37.842, 64.5218, 119.681, 232.801" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.7438, 26.847, 31.8743, 39.9068, 54.1602, 81.7258, 136.701", \
            "25.1346, 28.2384, 33.2616, 41.2959, 55.5503, 83.1701, 138.076", \
            "27.6824, 30.7786, 35.8007, 43.8352, 58.0677, 85.6855, 140.646", \
            "32.2507, 35.3919, 40.4188, 48.448, 62.6912, 90.3284, 145.264", \
            "39.0816, 42.4035, 47.5837, 55.6836, 69.9466, 97.648, 152.571", \
            "48.9231, 52.5464, 57.9229, 66.1068, 80.448, 108.07, 163.072", \
            "63.1026, 67.1291, 72.7086, 80.9519, 95.2929, 122.941, 177.873" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5248, 14.4958, 21.507, 35.074, 62.0996, 118.155, 231.938", \
            "10.5282, 14.5257, 21.518, 35.1321, 62.1014, 118.264, 231.863", \
            "10.4921, 14.4655, 21.5625, 34.9866, 62.3864, 118.009, 231.976", \
            "10.9226, 14.8775, 21.6622, 35.0491, 62.4771, 118.093, 231.981", \
            "11.9712, 15.8416, 22.5245, 35.477, 62.715, 118.391, 231.876", \
            "13.8622, 17.5979, 24.1021, 36.5282, 62.9582, 118.253, 232.122", \
            "16.6722, 20.1201, 26.1226, 37.9423, 63.3251, 118.765, 232.178" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * !RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.7598, 27.742, 32.5923, 40.7067, 55.1764, 82.889, 137.835", \
            "26.4103, 29.3852, 34.2268, 42.3466, 56.7959, 84.5426, 139.489", \
            "29.5989, 32.5678, 37.4184, 45.5499, 60.0285, 87.7716, 142.672", \
            "35.0893, 38.0927, 42.9515, 51.125, 65.6376, 93.3974, 148.306", \
            "42.9896, 46.1155, 51.1052, 59.3743, 74.0027, 101.896, 156.823", \
            "54.0931, 57.4246, 62.6608, 71.2183, 86.0268, 113.942, 169.025", \
            "69.6137, 73.2478, 78.906, 87.8843, 103.037, 131.129, 186.2" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.7483, 14.5072, 21.7351, 35.6222, 63.3264, 118.956, 232.749", \
            "10.7856, 14.5513, 21.7668, 35.524, 63.3551, 118.959, 232.761", \
            "10.8211, 14.6151, 21.7878, 35.6611, 63.1345, 119.279, 232.753", \
            "11.109, 14.8803, 22.0107, 35.7608, 63.3905, 119.227, 232.81", \
            "11.9393, 15.6981, 22.6673, 36.1901, 63.9579, 119.63, 232.941", \
            "13.4176, 17.0746, 24.0568, 37.4781, 64.479, 120.033, 233.161", \
            "15.7707, 19.6108, 26.4024, 39.5533, 65.9075, 120.87, 233.654" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.3292, 29.9076, 35.8826, 45.0546, 60.1513, 88.1151, 143.116", \
            "27.9584, 31.5336, 37.4965, 46.6615, 61.7582, 89.7268, 144.728", \
            "31.1389, 34.7102, 40.6696, 49.8361, 64.9372, 92.9045, 147.915", \
            "36.7585, 40.3565, 46.323, 55.4872, 70.5933, 98.5659, 153.572", \
            "44.9295, 48.6021, 54.5348, 63.6772, 78.7901, 106.738, 161.769", \
            "56.5353, 60.4556, 66.7201, 76.118, 91.3875, 119.375, 174.458", \
            "72.7278, 77.1718, 84.1392, 94.0146, 109.449, 137.52, 192.587" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.4318, 17.0798, 24.8862, 38.5602, 65.7116, 120.319, 233.213", \
            "12.4543, 17.072, 24.8476, 38.6234, 65.8185, 120.32, 233.207", \
            "12.4667, 17.0905, 24.8355, 38.6214, 65.6893, 120.267, 233.196", \
            "12.8547, 17.4385, 25.1047, 38.6815, 65.7026, 120.295, 233.206", \
            "13.6882, 18.0935, 25.3808, 39.0188, 65.5422, 120.513, 233.097", \
            "15.4605, 19.8682, 27.1416, 40.5046, 66.6339, 120.607, 233.392", \
            "18.5332, 23.2435, 30.2878, 42.751, 68.0405, 121.578, 233.631" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.3292, 29.9076, 35.8826, 45.0546, 60.1513, 88.1151, 143.116", \
            "27.9584, 31.5336, 37.4965, 46.6615, 61.7582, 89.7268, 144.728", \
            "31.1389, 34.7102, 40.6696, 49.8361, 64.9372, 92.9045, 147.915", \
            "36.7585, 40.3565, 46.323, 55.4872, 70.5933, 98.5659, 153.572", \
            "44.9295, 48.6021, 54.5348, 63.6772, 78.7901, 106.738, 161.769", \
            "56.5353, 60.4556, 66.7201, 76.118, 91.3875, 119.375, 174.458", \
            "72.7278, 77.1718, 84.1392, 94.0146, 109.449, 137.52, 192.587" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.4318, 17.0798, 24.8862, 38.5602, 65.7116, 120.319, 233.213", \
            "12.4543, 17.072, 24.8476, 38.6234, 65.8185, 120.32, 233.207", \
            "12.4667, 17.0905, 24.8355, 38.6214, 65.6893, 120.267, 233.196", \
            "12.8547, 17.4385, 25.1047, 38.6815, 65.7026, 120.295, 233.206", \
            "13.6882, 18.0935, 25.3808, 39.0188, 65.5422, 120.513, 233.097", \
            "15.4605, 19.8682, 27.1416, 40.5046, 66.6339, 120.607, 233.392", \
            "18.5332, 23.2435, 30.2878, 42.751, 68.0405, 121.578, 233.654" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.50207;
      rise_capacitance : 0.50207;
      rise_capacitance_range (0.498479, 0.50207);
      fall_capacitance : 0.498717;
      fall_capacitance_range (0.497458, 0.498717);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.60883;
      rise_capacitance : 0.60883;
      rise_capacitance_range (0.497408, 0.60883);
      fall_capacitance : 0.604494;
      fall_capacitance_range (0.49819, 0.604494);
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.801701;
      rise_capacitance : 0.799595;
      rise_capacitance_range (0.677555, 0.799595);
      fall_capacitance : 0.801701;
      fall_capacitance_range (0.663181, 0.801701);
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.15931;
      rise_capacitance : 1.15931;
      rise_capacitance_range (0.922965, 1.15931);
      fall_capacitance : 1.15525;
      fall_capacitance_range (0.910979, 1.15525);
      max_transition : 320;
    }
  }
}
