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
            "38.7742, 42.4374, 48.4465, 58.3465, 75.182, 106.409, 167.933", \
            "40.3879, 44.051, 50.0601, 59.9588, 76.7835, 108.014, 169.553", \
            "43.3557, 47.0193, 53.0286, 62.9281, 79.7546, 110.98, 172.519", \
            "47.8118, 51.475, 57.4862, 67.3936, 84.2078, 115.502, 177", \
            "53.811, 57.4847, 63.5, 73.3936, 90.1885, 121.495, 182.985", \
            "61.8189, 65.4763, 71.4854, 81.3834, 98.1902, 129.444, 191.01", \
            "72.0503, 75.7058, 81.7025, 91.6043, 108.4, 139.65, 201.188" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.6992, 18.8407, 28.0335, 44.9882, 77.273, 143.89, 279.865", \
            "13.6997, 18.8397, 28.0338, 44.959, 77.5373, 143.926, 279.853", \
            "13.7011, 18.8416, 28.0366, 44.9937, 77.5118, 143.917, 279.856", \
            "13.6962, 18.843, 28.1872, 44.8676, 77.6832, 144.091, 279.819", \
            "13.6888, 18.8378, 28.058, 44.9749, 77.6411, 144.05, 279.882", \
            "13.6831, 18.913, 28.0815, 44.7842, 77.3986, 144.052, 279.892", \
            "13.651, 18.8911, 27.9776, 44.8701, 77.6888, 144.149, 279.875" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "38.654, 42.7961, 49.4292, 59.4422, 75.5229, 104.208, 159.355", \
            "40.2736, 44.4175, 51.0507, 61.0638, 77.1713, 105.823, 160.983", \
            "43.3047, 47.4509, 54.0859, 64.102, 80.2118, 108.865, 164.027", \
            "47.9627, 52.0974, 58.7319, 68.7457, 84.8315, 113.515, 168.675", \
            "54.2657, 58.426, 65.0455, 75.0578, 91.1931, 119.826, 175.02", \
            "62.837, 66.9462, 73.5603, 83.5619, 99.6286, 128.225, 183.457", \
            "73.9601, 78.048, 84.6262, 94.6134, 110.685, 139.379, 194.543" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.023, 20.018, 27.9572, 41.991, 69.3737, 123.235, 235.053", \
            "15.0451, 20.0139, 27.974, 41.9918, 69.2194, 123.132, 235.065", \
            "15.0636, 20.0406, 27.99, 42.0049, 69.2363, 123.123, 235.066", \
            "15.0816, 19.9706, 28.038, 42.0237, 69.3812, 123.137, 235.065", \
            "15.0919, 19.956, 27.9772, 42.1375, 69.0198, 123.139, 235.064", \
            "15.0641, 19.8841, 27.982, 42.08, 68.6783, 123.092, 234.98", \
            "15.1006, 20.03, 27.9283, 41.8659, 69.0221, 123.189, 235.01" \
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
            "37.7678, 40.8674, 45.9802, 54.6953, 70.6278, 101.654, 163.157", \
            "40.9237, 44.0178, 49.1198, 57.8531, 73.8167, 104.808, 166.31", \
            "45.7832, 48.8832, 53.9952, 62.7175, 78.6721, 109.65, 171.168", \
            "53.0497, 56.1337, 61.1938, 69.8712, 85.8948, 116.824, 178.386", \
            "63.9989, 67.0979, 72.1662, 80.846, 96.8218, 127.724, 189.26", \
            "80.7849, 83.8992, 89.0279, 97.72, 113.693, 144.631, 206.134" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7345, 16.2356, 24.593, 40.9346, 74.3505, 142.023, 278.938", \
            "11.7367, 16.158, 24.6076, 41.1052, 74.1232, 142.018, 278.926", \
            "11.7311, 16.2191, 24.4973, 40.9917, 74.3645, 142.013, 278.912", \
            "11.756, 16.2455, 24.61, 40.7036, 74.1795, 141.866, 278.898", \
            "11.7195, 16.0423, 24.2926, 41.0253, 74.3707, 141.795, 278.878", \
            "11.8244, 16.114, 24.554, 40.8849, 74.1464, 141.775, 278.778", \
            "11.9581, 16.45, 24.7352, 41.1184, 74.1405, 141.858, 278.811" \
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
            "36.0592, 39.1582, 44.2758, 52.9709, 68.9218, 99.9451, 161.447", \
            "37.7404, 40.8388, 45.952, 54.6674, 70.6014, 101.626, 163.13", \
            "40.904, 44.0014, 49.097, 57.8306, 73.7943, 104.788, 166.29", \
            "45.7767, 48.8761, 53.988, 62.7099, 78.6658, 109.642, 171.161", \
            "53.0614, 56.1504, 61.2097, 69.8853, 85.9106, 116.861, 178.414", \
            "64.0195, 67.122, 72.209, 80.8936, 96.8667, 127.759, 189.308", \
            "80.8167, 83.9291, 89.0581, 97.7523, 113.728, 144.664, 206.169" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7467, 16.2342, 24.584, 41.1188, 74.1325, 142.014, 278.935", \
            "11.7379, 16.1687, 24.6061, 41.0923, 74.1357, 142.018, 278.922", \
            "11.7314, 16.115, 24.4719, 41.0097, 74.354, 142.016, 278.915", \
            "11.7552, 16.2436, 24.6067, 40.7025, 74.1811, 141.865, 278.901", \
            "11.7329, 16.04, 24.2858, 41.0313, 74.3853, 141.781, 278.848", \
            "11.8241, 16.1075, 24.5533, 40.8903, 74.0829, 141.792, 278.799", \
            "11.9775, 16.4683, 24.7491, 41.1322, 74.1469, 141.858, 278.813" \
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
            "45.3326, 48.7166, 54.2452, 63.4554, 79.8192, 110.975, 172.49", \
            "46.6686, 50.0449, 55.5803, 64.7914, 81.1966, 112.275, 173.803", \
            "49.0052, 52.389, 57.9136, 67.1087, 83.4894, 114.631, 176.179", \
            "52.7661, 56.1484, 61.6796, 70.8948, 87.2519, 118.418, 179.937", \
            "58.2384, 61.5652, 67.0103, 76.1884, 92.6104, 123.761, 185.324", \
            "65.6418, 69.0208, 74.4632, 83.6772, 100.001, 131.066, 192.599", \
            "74.6407, 78.0808, 83.6394, 92.8834, 109.252, 140.38, 201.823" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1339, 17.8015, 26.4751, 42.9051, 75.9584, 143.149, 279.502", \
            "13.1315, 17.8623, 26.3643, 43.0559, 76.0503, 143.016, 279.571", \
            "13.1337, 17.7878, 26.2866, 43.0765, 75.9382, 142.991, 279.478", \
            "13.1338, 17.875, 26.3166, 42.9997, 75.7776, 143.025, 279.584", \
            "13.0201, 17.6142, 26.2574, 42.9692, 75.9562, 143.053, 279.602", \
            "13.1391, 17.728, 26.4446, 42.7407, 75.6902, 142.952, 279.43", \
            "13.6312, 18.227, 26.7746, 42.9727, 76.2309, 143.141, 279.285" \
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
            "45.3326, 48.7166, 54.2452, 63.4554, 79.8192, 110.975, 172.49", \
            "46.6686, 50.0449, 55.5803, 64.7914, 81.1966, 112.275, 173.803", \
            "49.0052, 52.389, 57.9136, 67.1087, 83.4894, 114.631, 176.179", \
            "52.7661, 56.1484, 61.6796, 70.8948, 87.2519, 118.418, 179.937", \
            "58.2384, 61.5652, 67.0103, 76.1884, 92.6104, 123.761, 185.324", \
            "65.6418, 69.0208, 74.4632, 83.6772, 100.001, 131.066, 192.599", \
            "80.8167, 83.9291, 89.0581, 97.7523, 113.728, 144.664, 206.169" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1339, 17.8015, 26.4751, 42.9051, 75.9584, 143.149, 279.502", \
            "13.1315, 17.8623, 26.3643, 43.0559, 76.0503, 143.016, 279.571", \
            "13.1337, 17.7878, 26.2866, 43.0765, 75.9382, 142.991, 279.478", \
            "13.1338, 17.875, 26.3166, 42.9997, 75.7776, 143.025, 279.584", \
            "13.0201, 17.6142, 26.2574, 42.9692, 75.9562, 143.053, 279.602", \
            "13.1391, 17.728, 26.4446, 42.7407, 75.6902, 142.952, 279.43", \
            "13.6312, 18.227, 26.7746, 42.9727, 76.2309, 143.141, 279.285" \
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
            "25.9125, 29.0132, 34.1009, 42.8324, 58.8019, 89.7826, 151.299", \
            "26.6254, 29.7199, 34.8148, 43.5314, 59.4843, 90.5074, 152.027", \
            "27.942, 31.0346, 36.1297, 44.8556, 60.8241, 91.7838, 153.33", \
            "30.2951, 33.4003, 38.5223, 47.2904, 63.3378, 94.3364, 155.88", \
            "34.2216, 37.405, 42.6149, 51.4913, 67.5848, 98.7574, 160.32", \
            "40.3473, 43.7128, 49.0946, 58.0873, 74.2768, 105.418, 167.155", \
            "48.7982, 52.4632, 58.1465, 67.5335, 83.9811, 115.168, 176.843" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7444, 16.1881, 24.4547, 41.0879, 74.3484, 141.973, 278.911", \
            "11.7039, 16.2376, 24.5064, 40.9721, 74.0662, 141.954, 278.876", \
            "11.7782, 16.1986, 24.5178, 41.1089, 74.2675, 141.886, 278.926", \
            "11.9721, 16.4578, 24.8291, 41.2581, 74.5037, 142.049, 278.977", \
            "12.4808, 16.9148, 25.2815, 41.5845, 74.5694, 142.413, 279.126", \
            "13.7018, 18.0419, 26.4144, 42.7792, 75.2468, 142.634, 279.331", \
            "15.6613, 20.1994, 28.2852, 44.3254, 76.3102, 143.397, 279.843" \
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
            "25.9779, 29.0792, 34.1901, 42.9027, 58.8716, 89.854, 151.376", \
            "26.7094, 29.8093, 34.8994, 43.6265, 59.5746, 90.6011, 152.112", \
            "28.0817, 31.1751, 36.2738, 44.9842, 60.9399, 91.9696, 153.487", \
            "30.5139, 33.6192, 38.7369, 47.543, 63.5377, 94.5846, 156.108", \
            "34.532, 37.7091, 42.9292, 51.7984, 67.8878, 99.0532, 160.614", \
            "40.7462, 44.1054, 49.4851, 58.4716, 74.664, 105.801, 167.533", \
            "49.2382, 52.8935, 58.6402, 68.0415, 84.4837, 115.679, 177.348" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7514, 16.2244, 24.6059, 41.0845, 74.3688, 141.992, 278.936", \
            "11.6814, 16.156, 24.4571, 40.9797, 74.2213, 142.019, 278.905", \
            "11.7152, 16.1839, 24.5709, 40.9358, 74.1074, 142.005, 278.882", \
            "11.9488, 16.3446, 24.6872, 41.2733, 74.3739, 142.112, 278.927", \
            "12.4815, 16.9793, 25.2898, 41.416, 74.721, 142.361, 279.128", \
            "13.6535, 17.9756, 26.3815, 42.7442, 75.2446, 142.656, 279.342", \
            "15.6322, 20.1729, 28.3308, 44.2197, 76.4593, 143.371, 279.845" \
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
            "30.0444, 33.4174, 38.9324, 48.1379, 64.4804, 95.6172, 157.129", \
            "30.912, 34.2963, 39.8098, 49.001, 65.3817, 96.465, 157.981", \
            "32.6912, 36.071, 41.5788, 50.7597, 67.1649, 98.3072, 159.775", \
            "36.0099, 39.4087, 44.9622, 54.1797, 70.5556, 101.745, 163.215", \
            "41.1177, 44.6154, 50.269, 59.5763, 76.1246, 107.416, 168.916", \
            "48.7662, 52.356, 58.1586, 67.7692, 84.4134, 115.739, 177.46", \
            "59.2658, 63.1926, 69.3459, 79.3187, 96.2551, 127.692, 189.391" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1145, 17.8516, 26.5518, 42.7873, 75.6504, 143.121, 279.599", \
            "13.1226, 17.7863, 26.4613, 42.8545, 76.0319, 143.064, 279.591", \
            "13.1378, 17.7547, 26.5617, 43.0846, 76.0615, 143.189, 279.507", \
            "13.3408, 17.9745, 26.718, 43.2135, 75.8402, 143.232, 279.547", \
            "13.9355, 18.4486, 27.1616, 43.2784, 76.3653, 143.559, 279.752", \
            "14.7848, 19.5537, 28.1148, 44.2287, 77.3212, 143.997, 280.06", \
            "16.7372, 21.5576, 30.3108, 46.3415, 78.546, 145.026, 280.659" \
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
            "30.0444, 33.4174, 38.9324, 48.1379, 64.4804, 95.6172, 157.129", \
            "30.912, 34.2963, 39.8098, 49.001, 65.3817, 96.465, 157.981", \
            "32.6912, 36.071, 41.5788, 50.7597, 67.1649, 98.3072, 159.775", \
            "36.0099, 39.4087, 44.9622, 54.1797, 70.5556, 101.745, 163.215", \
            "41.1177, 44.6154, 50.269, 59.5763, 76.1246, 107.416, 168.916", \
            "48.7662, 52.356, 58.1586, 67.7692, 84.4134, 115.739, 177.46", \
            "59.2658, 63.1926, 69.3459, 79.3187, 96.2551, 127.692, 189.391" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1145, 17.8516, 26.5518, 42.7873, 75.6504, 143.121, 279.599", \
            "13.1226, 17.7863, 26.4613, 42.8545, 76.0319, 143.064, 279.591", \
            "13.1378, 17.7547, 26.5617, 43.0846, 76.0615, 143.189, 279.507", \
            "13.3408, 17.9745, 26.718, 43.2135, 75.8402, 143.232, 279.547", \
            "13.9355, 18.4486, 27.1616, 43.2784, 76.3653, 143.559, 279.752", \
            "14.7848, 19.5537, 28.1148, 44.2287, 77.3212, 143.997, 280.06", \
            "16.7372, 21.5576, 30.3108, 46.3415, 78.546, 145.026, 280.659" \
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
            "22.9017, 25.6078, 30.0597, 37.7306, 51.8612, 79.5251, 134.437", \
            "24.2568, 26.9631, 31.4169, 39.1, 53.2701, 80.8978, 135.816", \
            "26.7287, 29.4339, 33.8973, 41.5593, 55.7502, 83.3662, 138.312", \
            "31.0941, 33.8261, 38.3077, 46.0237, 60.2052, 87.8349, 142.812", \
            "37.5966, 40.4679, 45.1466, 52.9939, 67.2656, 95.0323, 149.977", \
            "46.9187, 50.0048, 54.9118, 63.0613, 77.4576, 105.177, 160.238", \
            "60.1243, 63.6029, 68.9986, 77.5631, 92.2876, 120.089, 175.105" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.42925, 12.9979, 19.9882, 33.7446, 61.8122, 118.152, 232.129", \
            "9.42811, 13.0219, 19.963, 33.6246, 61.7814, 117.958, 232.126", \
            "9.42231, 13.0574, 20.0975, 33.7661, 61.7495, 117.868, 232.109", \
            "9.82698, 13.4092, 20.2349, 34.02, 61.883, 118.102, 232.03", \
            "10.6953, 14.2571, 21.0899, 34.4672, 62.2739, 118.405, 232.225", \
            "12.1593, 15.7844, 22.5704, 35.8309, 62.8318, 118.774, 232.41", \
            "14.5906, 18.2271, 24.9663, 37.8585, 64.6673, 119.723, 232.828" \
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
            "23.5776, 26.6843, 31.7209, 39.7594, 54.0297, 81.6369, 136.544", \
            "24.9389, 28.0449, 33.0842, 41.1284, 55.3823, 82.996, 137.931", \
            "27.4273, 30.5281, 35.5611, 43.6081, 57.8474, 85.4613, 140.428", \
            "31.9157, 35.0686, 40.1121, 48.1536, 62.3954, 90.0083, 144.982", \
            "38.6433, 41.9844, 47.1922, 55.3066, 69.5771, 97.2413, 152.192", \
            "48.3868, 52.0335, 57.4491, 65.6602, 80.0005, 107.619, 162.623", \
            "62.4024, 66.4802, 72.1152, 80.3872, 94.7357, 122.356, 177.321" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5465, 14.5541, 21.5176, 35.0673, 62.2866, 118.27, 231.843", \
            "10.5417, 14.5729, 21.6097, 35.0256, 62.1449, 118.259, 231.941", \
            "10.5159, 14.5493, 21.4962, 35.0366, 62.4072, 118.049, 231.974", \
            "10.9876, 14.9211, 21.7928, 35.1297, 62.3905, 118.052, 231.952", \
            "12.0699, 15.9216, 22.5855, 35.5267, 62.7409, 118.139, 231.994", \
            "13.9796, 17.711, 24.1836, 36.6234, 62.9757, 118.305, 232.116", \
            "16.7815, 20.2763, 26.2544, 37.978, 63.4863, 118.784, 232.155" \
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
            "24.474, 27.1692, 31.6194, 39.2873, 53.4329, 81.0566, 135.964", \
            "26.9961, 29.6931, 34.1403, 41.814, 55.9562, 83.5607, 138.499", \
            "31.4381, 34.1594, 38.6346, 46.3287, 60.5172, 88.0867, 143.05", \
            "38.0286, 40.8961, 45.5638, 53.3878, 67.6264, 95.3605, 150.264", \
            "47.4238, 50.4813, 55.3818, 63.5093, 77.8647, 105.564, 160.595", \
            "60.7656, 64.2265, 69.578, 78.1285, 92.8667, 120.619, 175.626" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.42059, 13.016, 19.9315, 33.6702, 61.4717, 117.995, 232.143", \
            "9.40125, 13.0197, 19.9069, 33.8017, 61.7785, 118.156, 232.098", \
            "9.41914, 13.0175, 19.9136, 33.6874, 61.8268, 117.913, 232.126", \
            "9.77495, 13.3164, 20.2632, 33.9108, 61.6652, 118.109, 232.043", \
            "10.6433, 14.1924, 21.0321, 34.497, 62.2554, 118.433, 232.191", \
            "12.1648, 15.6972, 22.3594, 35.7595, 62.9455, 118.753, 232.422", \
            "14.5196, 18.1951, 24.8204, 37.8403, 64.5218, 119.681, 232.8" \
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
            "23.7438, 26.847, 31.8743, 39.9067, 54.1602, 81.7258, 136.701", \
            "25.1346, 28.2384, 33.2616, 41.2962, 55.5502, 83.1699, 138.076", \
            "27.6823, 30.7786, 35.8007, 43.8351, 58.0677, 85.6855, 140.646", \
            "32.2507, 35.3918, 40.4188, 48.4479, 62.6912, 90.3284, 145.264", \
            "39.0816, 42.4034, 47.5836, 55.6834, 69.9465, 97.6479, 152.571", \
            "48.9254, 52.5465, 57.923, 66.1084, 80.448, 108.069, 163.07", \
            "63.1029, 67.1294, 72.7087, 80.9519, 95.2929, 122.944, 177.871" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5248, 14.4958, 21.507, 35.0742, 62.0976, 118.155, 231.938", \
            "10.5282, 14.5263, 21.518, 35.0697, 62.0999, 118.264, 231.862", \
            "10.4921, 14.4654, 21.5625, 34.986, 62.3864, 118.009, 231.976", \
            "10.9226, 14.8775, 21.6622, 35.0488, 62.4771, 118.093, 231.981", \
            "11.9712, 15.8415, 22.5259, 35.4785, 62.715, 118.39, 231.874", \
            "13.8634, 17.5979, 24.1022, 36.5262, 62.9582, 118.252, 232.12", \
            "16.672, 20.1198, 26.1222, 37.9423, 63.3248, 118.768, 232.176" \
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
            "26.4142, 29.3815, 34.227, 42.3385, 56.7985, 84.5426, 139.489", \
            "29.5989, 32.5732, 37.4184, 45.55, 60.0285, 87.7717, 142.672", \
            "35.0893, 38.0939, 42.9531, 51.1248, 65.6386, 93.3975, 148.307", \
            "42.9898, 46.1161, 51.1059, 59.3715, 74.0027, 101.896, 156.823", \
            "54.093, 57.4243, 62.6608, 71.2183, 86.0339, 113.941, 169.025", \
            "69.6135, 73.248, 78.906, 87.8844, 103.035, 131.129, 186.199" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.7492, 14.5088, 21.7356, 35.6222, 63.3263, 118.956, 232.749", \
            "10.78, 14.5677, 21.7669, 35.6311, 63.2789, 118.959, 232.761", \
            "10.8211, 14.5884, 21.7881, 35.6611, 63.1346, 119.279, 232.753", \
            "11.1092, 14.894, 22.0106, 35.7608, 63.3893, 119.228, 232.81", \
            "11.9391, 15.6978, 22.6673, 36.1906, 63.9579, 119.63, 232.94", \
            "13.4176, 17.0746, 24.057, 37.4766, 64.4746, 120.032, 233.161", \
            "15.77, 19.6109, 26.402, 39.5532, 65.8935, 120.869, 233.653" \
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
            "26.3292, 29.9076, 35.8826, 45.0546, 60.1514, 88.1153, 143.116", \
            "27.9584, 31.5336, 37.4965, 46.6615, 61.7584, 89.7269, 144.728", \
            "31.1389, 34.7102, 40.6696, 49.8361, 64.9374, 92.9047, 147.915", \
            "36.7585, 40.3565, 46.323, 55.4872, 70.5934, 98.566, 153.572", \
            "44.9296, 48.6022, 54.5349, 63.6772, 78.7901, 106.738, 161.769", \
            "56.5354, 60.4557, 66.7202, 76.1181, 91.3876, 119.374, 174.457", \
            "72.7278, 77.1718, 84.1392, 94.0146, 109.449, 137.52, 192.587" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.4312, 17.0797, 24.8863, 38.5617, 65.7115, 120.322, 233.213", \
            "12.4542, 17.0719, 24.8476, 38.6223, 65.8202, 120.322, 233.207", \
            "12.4663, 17.0904, 24.8346, 38.6242, 65.689, 120.27, 233.196", \
            "12.8547, 17.4385, 25.1048, 38.6812, 65.7025, 120.296, 233.206", \
            "13.6882, 18.0935, 25.3808, 39.0117, 65.542, 120.513, 233.097", \
            "15.4605, 19.8682, 27.1416, 40.5046, 66.6339, 120.606, 233.391", \
            "18.5332, 23.2435, 30.2878, 42.7507, 68.0405, 121.578, 233.63" \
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
            "26.3292, 29.9076, 35.8826, 45.0546, 60.1514, 88.1153, 143.116", \
            "27.9584, 31.5336, 37.4965, 46.6615, 61.7584, 89.7269, 144.728", \
            "31.1389, 34.7102, 40.6696, 49.8361, 64.9374, 92.9047, 147.915", \
            "36.7585, 40.3565, 46.323, 55.4872, 70.5934, 98.566, 153.572", \
            "44.9296, 48.6022, 54.5349, 63.6772, 78.7901, 106.738, 161.769", \
            "56.5354, 60.4557, 66.7202, 76.1181, 91.3876, 119.374, 174.457", \
            "72.7278, 77.1718, 84.1392, 94.0146, 109.449, 137.52, 192.587" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.4312, 17.0797, 24.8863, 38.5617, 65.7115, 120.322, 233.213", \
            "12.4542, 17.0719, 24.8476, 38.6223, 65.8202, 120.322, 233.207", \
            "12.4663, 17.0904, 24.8346, 38.6242, 65.689, 120.27, 233.196", \
            "12.8547, 17.4385, 25.1048, 38.6812, 65.7025, 120.296, 233.206", \
            "13.6882, 18.0935, 25.3808, 39.0117, 65.542, 120.513, 233.097", \
            "15.4605, 19.8682, 27.1416, 40.5046, 66.6339, 120.606, 233.391", \
            "18.5332, 23.2435, 30.2878, 42.7507, 68.0405, 121.578, 233.653" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.501139;
      rise_capacitance : 0.501139;
      rise_capacitance_range (0.498248, 0.501139);
      fall_capacitance : 0.499062;
      fall_capacitance_range (0.497736, 0.499062);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.608013;
      rise_capacitance : 0.608013;
      rise_capacitance_range (0.49739, 0.608013);
      fall_capacitance : 0.604627;
      fall_capacitance_range (0.498186, 0.604627);
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.801713;
      rise_capacitance : 0.801065;
      rise_capacitance_range (0.678595, 0.801065);
      fall_capacitance : 0.801713;
      fall_capacitance_range (0.661739, 0.801713);
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.1577;
      rise_capacitance : 1.1577;
      rise_capacitance_range (0.924539, 1.1577);
      fall_capacitance : 1.15525;
      fall_capacitance_range (0.909501, 1.15525);
      max_transition : 320;
    }
  }
}
