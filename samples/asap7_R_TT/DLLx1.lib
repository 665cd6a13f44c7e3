/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_TT_DLLx1) {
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

  cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.8989, 33.7086, 40.4149, 52.5769, 76.1555, 122.853, 216.279", \
            "31.746, 35.5518, 42.2609, 54.4427, 78.0282, 124.738, 218.124", \
            "35.4352, 39.246, 45.9517, 58.129, 81.7059, 128.436, 221.813", \
            "41.7622, 45.5703, 52.2851, 64.4761, 88.0187, 134.79, 228.175", \
            "50.7857, 54.6305, 61.3772, 73.5996, 97.2036, 143.933, 237.335", \
            "63.2509, 67.1525, 73.9445, 86.2036, 109.789, 156.561, 250.007", \
            "79.9888, 83.9893, 90.8986, 103.229, 126.86, 173.664, 267.042" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6569, 19.0748, 31.7191, 56.7893, 106.816, 208.421, 412.974", \
            "12.6972, 19.0301, 31.6897, 56.362, 106.806, 208.526, 412.972", \
            "12.6709, 19.1376, 31.7222, 56.7118, 106.96, 208.558, 412.988", \
            "12.7609, 19.1313, 31.4689, 56.7197, 106.997, 208.551, 412.994", \
            "13.0123, 19.2985, 31.5752, 56.8457, 106.905, 208.465, 412.95", \
            "13.5345, 19.7673, 32.0936, 56.5936, 106.798, 208.538, 413.001", \
            "14.4359, 20.5642, 32.4407, 57.4168, 107.299, 208.721, 412.983" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "44.3447, 47.9988, 54.0674, 64.7118, 84.7345, 124.07, 202.619", \
            "46.1558, 49.8091, 55.8788, 66.5272, 86.54, 125.901, 204.425", \
            "49.8107, 53.475, 59.5467, 70.1878, 90.1682, 129.548, 208.081", \
            "55.8888, 59.5448, 65.6165, 76.2593, 96.2819, 135.612, 214.165", \
            "64.4904, 68.1541, 74.2365, 84.8736, 104.849, 144.217, 222.774", \
            "76.1474, 79.812, 85.8957, 96.5578, 116.524, 155.863, 234.437", \
            "91.607, 95.2761, 101.362, 112.026, 132.013, 171.363, 249.901" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9643, 16.9783, 26.6061, 45.7205, 84.7994, 163.035, 321.432", \
            "11.9649, 16.9788, 26.5903, 45.7861, 84.7565, 162.954, 321.353", \
            "11.9437, 16.9798, 26.6088, 45.7717, 84.5249, 162.883, 321.432", \
            "11.9605, 16.975, 26.5988, 45.7567, 84.8046, 163.028, 321.325", \
            "11.8946, 16.9448, 26.711, 45.6614, 84.5962, 163.019, 321.369", \
            "11.9527, 16.9354, 26.5436, 45.6159, 84.2014, 162.918, 321.405", \
            "11.9481, 16.9121, 26.6935, 45.7531, 84.496, 162.824, 321.4" \
          );
        }

      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.3154, 26.099, 32.775, 44.9347, 68.5288, 115.303, 208.712", \
            "23.6506, 27.4267, 34.1048, 46.2667, 69.8674, 116.648, 210.057", \
            "26.0844, 29.8623, 36.5435, 48.7175, 72.3393, 119.109, 212.529", \
            "30.3542, 34.2052, 40.9489, 53.1378, 76.7656, 123.543, 217.024", \
            "37.0407, 41.01, 47.8694, 60.1622, 83.8128, 130.715, 224.169", \
            "46.6313, 50.8524, 57.925, 70.3512, 94.0731, 140.973, 234.479", \
            "59.3807, 64.1616, 71.7097, 84.3835, 108.096, 155.061, 248.644" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.7282, 19.0564, 31.5149, 56.164, 106.89, 208.53, 412.955", \
            "12.785, 19.0603, 31.529, 56.2685, 106.709, 208.536, 412.93", \
            "12.7526, 19.0408, 31.3389, 56.223, 106.618, 208.531, 412.91", \
            "13.1595, 19.4723, 31.6133, 56.7442, 106.827, 208.392, 412.975", \
            "14.0586, 20.2603, 32.2142, 56.7532, 107.217, 208.661, 412.975", \
            "15.8265, 21.8803, 33.6207, 57.7813, 107.652, 208.887, 413.155", \
            "19.0604, 24.9264, 36.0206, 59.5323, 108.65, 209.48, 413.44" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.0828, 29.7787, 35.9453, 46.5561, 66.5697, 105.926, 184.399", \
            "27.4058, 31.0957, 37.2622, 47.8719, 67.8523, 107.234, 185.743", \
            "29.9834, 33.6652, 39.8391, 50.4667, 70.485, 109.855, 188.347", \
            "34.7877, 38.521, 44.7285, 55.384, 75.4113, 114.796, 193.309", \
            "42.2325, 46.1685, 52.6068, 63.4098, 83.4978, 122.952, 201.498", \
            "52.9274, 57.2, 63.9819, 75.0378, 95.2971, 134.76, 213.397", \
            "67.9181, 72.7495, 80.1389, 91.6584, 112.064, 151.546, 230.26" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.0158, 17.0966, 26.7726, 46.0473, 84.7899, 162.998, 321.385", \
            "12.0527, 17.0781, 26.7395, 45.9804, 84.5194, 162.896, 321.372", \
            "12.0416, 17.0824, 26.7502, 46.0939, 84.7935, 162.946, 321.423", \
            "12.3972, 17.3509, 26.9751, 46.2082, 84.8353, 163.019, 321.401", \
            "13.5218, 18.5037, 27.7585, 46.5704, 85.0312, 163.068, 321.527", \
            "15.3497, 20.3966, 29.5615, 47.8808, 85.5574, 163.628, 321.721", \
            "18.3707, 23.447, 32.3783, 50.1802, 87.5105, 164.402, 322.115" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.470916;
      rise_capacitance : 0.470916;
      rise_capacitance_range (0.469597, 0.470916);
      fall_capacitance : 0.468931;
      fall_capacitance_range (0.468796, 0.468931);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.4531, 20.9926, 25.532, 34.6627, 48.3846, 67.2662, 92.5026" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.75, 24.125, 26.1209, 32.7377, 43.8704, 60.734, 83.1642" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.537811;
      rise_capacitance : 0.537811;
      rise_capacitance_range (0.49442, 0.537811);
      fall_capacitance : 0.534326;
      fall_capacitance_range (0.432896, 0.534326);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10, 8.87732, 8.0588, 7.75026, 8.3527, 11.6189, 20.5529", \
            "11.385, 10.1726, 9.3541, 8.92827, 9.37689, 12.2741, 20.517", \
            "13.8325, 12.6201, 11.5152, 10.9274, 11.0022, 13.0858, 19.5657", \
            "18.0366, 16.716, 15.2024, 14.0806, 13.4105, 14.0526, 17.9335", \
            "24.424, 23.016, 21.1235, 19.026, 17.3188, 16.2114, 17.199", \
            "33.5571, 32.0138, 29.8059, 27.1469, 23.8061, 21.0277, 19.2352", \
            "45.7485, 44.0801, 41.6222, 38.5431, 34.7476, 30.225, 25.7355" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.1802, 1.56668, -1.61511, -6.98102, -14.531, -24.3766, -36.7618", \
            "4.48674, 2.79276, -0.389028, -5.58537, -13.1354, -23.0317, -35.4583", \
            "7.04487, 5.28034, 2.06739, -3.12896, -10.7307, -20.8215, -33.5574", \
            "12.0869, 10.2542, 6.78622, 1.48075, -6.25659, -16.8601, -30.2659", \
            "19.6605, 17.7853, 14.1164, 8.5135, 0.622554, -10.4714, -24.9198", \
            "30.5102, 28.635, 24.9661, 19.1702, 10.9141, -0.548537, -15.9059", \
            "45.5125, 43.6372, 39.9035, 33.962, 25.7059, 14.0015, -1.92094" \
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
            "-6.63869, -5.71273, -4.5689, -2.91599, -0.571026, 2.67616, 6.8957", \
            "-7.96901, -7.04305, -5.89922, -4.20086, -1.8559, 1.39129, 5.68025", \
            "-10.3623, -9.29547, -8.05065, -6.35229, -4.00732, -0.67026, 3.68926", \
            "-14.0354, -12.8475, -11.3621, -9.54069, -7.09934, -3.84788, 0.442301", \
            "-19.4882, -18.1489, -16.3274, -14.115, -11.3555, -7.91989, -3.62971", \
            "-26.8712, -25.3876, -23.3758, -20.8, -17.526, -13.5432, -8.90253", \
            "-36.2453, -34.7866, -32.662, -29.9214, -26.4185, -21.8976, -16.4196" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.336864, 1.94785, 5.33932, 10.6723, 18.0908, 27.9167, 40.7062", \
            "-0.907258, 0.674773, 3.96081, 9.23781, 16.6564, 26.5705, 39.36", \
            "-3.43351, -1.75739, 1.50164, 6.77864, 14.3313, 24.3781, 37.3037", \
            "-7.9262, -6.17367, -2.84177, 2.4913, 10.2523, 20.7394, 34.0895", \
            "-14.6497, -12.7921, -9.28816, -3.874, 4.01319, 15.0584, 29.3453", \
            "-23.9688, -22.1394, -18.5109, -12.9672, -4.96199, 6.40289, 21.6895", \
            "-36.585, -34.7556, -31.1272, -25.3934, -17.4132, -5.966, 10.0413" \
          );
        }

      }
    }
  }
}
