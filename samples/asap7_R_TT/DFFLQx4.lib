/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_TT_DFFLQx4) {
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

  cell (DFFLQx4_ASAP7_75t_R) {
    area : 0.3645;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 184.32;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "78.677, 82.4246, 88.7544, 100.753, 124.409, 171.51, 265.577", \
            "80.5293, 84.2711, 90.6131, 102.578, 126.237, 173.345, 267.454", \
            "84.3166, 88.0621, 94.402, 106.369, 130.022, 177.134, 271.243", \
            "91.4565, 95.2015, 101.535, 113.512, 137.17, 184.278, 278.388", \
            "102.549, 106.275, 112.606, 124.588, 148.302, 195.326, 289.417", \
            "117.794, 121.481, 127.819, 139.787, 163.491, 210.537, 304.657", \
            "138.276, 142.012, 148.318, 160.297, 183.98, 231.066, 325.152" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "14.0572, 19.6936, 31.4134, 56.5684, 107.887, 211.911, 420.815", \
            "14.0448, 19.6893, 31.4912, 56.703, 107.994, 212.004, 420.778", \
            "14.032, 19.6903, 31.4085, 56.7031, 107.985, 212.005, 420.78", \
            "14.0679, 19.6895, 31.5156, 56.7234, 107.948, 211.998, 420.756", \
            "14.0504, 19.5778, 31.5027, 56.8164, 107.922, 212.009, 420.812", \
            "13.9545, 19.5575, 31.2931, 56.668, 108.065, 212.033, 420.806", \
            "13.9914, 19.5329, 31.2094, 56.4387, 107.951, 211.989, 420.8" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "70.5688, 73.8891, 79.5103, 89.7306, 109.627, 149.085, 227.978", \
            "72.4336, 75.7563, 81.3694, 91.5921, 111.492, 150.949, 229.831", \
            "76.2275, 79.552, 85.1704, 95.3758, 115.294, 154.773, 233.65", \
            "83.4302, 86.753, 92.3582, 102.584, 122.466, 161.97, 240.826", \
            "94.8432, 98.1699, 103.787, 113.994, 133.909, 173.388, 252.265", \
            "110.905, 114.227, 119.822, 130.059, 149.927, 189.432, 268.325", \
            "132.902, 136.228, 141.841, 152.071, 171.976, 211.431, 290.329" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "11.6358, 16.2591, 25.8264, 45.5435, 85.2791, 166.298, 329.381", \
            "11.6328, 16.2457, 25.7435, 45.5494, 85.2784, 166.335, 329.346", \
            "11.6227, 16.2519, 25.7586, 45.3965, 85.2902, 166.349, 329.438", \
            "11.6068, 16.2533, 25.6616, 45.1621, 85.5264, 166.441, 329.388", \
            "11.6198, 16.2432, 25.7605, 45.406, 85.2817, 166.348, 329.439", \
            "11.6241, 16.2157, 25.5478, 44.9734, 85.3712, 166.259, 329.442", \
            "11.6438, 16.2168, 25.5793, 45.5995, 85.3617, 166.368, 329.448" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.473571;
      rise_capacitance : 0.473571;
      rise_capacitance_range (0.471439, 0.473571);
      fall_capacitance : 0.472076;
      fall_capacitance_range (0.471967, 0.472076);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.4761, 21.6725, 25.5801, 33.6344, 45.3979, 61.4956, 82.615" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "48.0888, 48.0354, 48.0321, 50.5726, 60.2704, 77.8496, 103.374" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.6, 22.0603, 26.2184, 34.5255, 46.6693, 63.0245, 84.4664" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "46.3718, 46.5565, 47.8446, 53.1528, 66.4623, 88.9898, 122.642" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53642;
      rise_capacitance : 0.536049;
      rise_capacitance_range (0.494996, 0.536049);
      fall_capacitance : 0.53642;
      fall_capacitance_range (0.433141, 0.53642);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.68576, -5.69774, -9.71944, -17.0953, -27.9062, -42.1519, -60.6538", \
            "-2.3219, -4.25976, -8.28146, -15.6574, -26.4682, -40.7959, -59.352", \
            "-0.0320637, -1.89544, -5.81083, -13.1867, -24.16, -38.7168, -57.4475", \
            "4.07703, 2.21366, -1.72793, -9.24983, -20.5743, -35.591, -54.7758", \
            "10.4809, 8.51116, 4.56957, -3.03206, -14.9386, -30.842, -50.9613", \
            "19.5579, 17.5502, 13.5266, 6.0249, -6.08341, -23.0993, -44.954", \
            "31.5965, 29.5887, 25.5383, 18.0365, 6.33623, -10.8667, -34.5212" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.01949, 7.70932, 5.67427, 2.33061, -2.5788, -9.31536, -18.4124", \
            "10.2967, 8.96148, 6.92643, 3.63247, -1.30194, -8.1134, -17.2355", \
            "12.7157, 11.3226, 9.15823, 5.86427, 1.01147, -5.94255, -15.3497", \
            "16.6524, 15.116, 12.6372, 9.15426, 4.30146, -2.57069, -12.0895", \
            "22.3288, 20.6433, 17.7594, 13.6952, 8.4502, 1.55021, -7.84969", \
            "30.503, 28.5995, 25.261, 20.5335, 14.4307, 6.92581, -2.47409", \
            "42.1544, 40.0946, 36.3061, 30.9012, 24.027, 15.5849, 5.29416" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.5702, 13.3756, 17.0844, 23.8827, 33.6044, 46.836, 64.4614", \
            "10.0027, 11.8081, 15.5168, 22.4478, 32.2433, 45.5484, 63.2274", \
            "7.83955, 9.64493, 13.4259, 20.4227, 30.3045, 43.732, 61.4953", \
            "5.31416, 7.09454, 10.8163, 17.8131, 27.8867, 41.4757, 59.3537", \
            "1.19739, 2.97776, 6.85171, 14.342, 24.7185, 38.6237, 56.7898", \
            "-5.3177, -3.53733, 0.39514, 8.51009, 20.0422, 34.9721, 53.9402", \
            "-13.24, -11.4967, -7.90737, -0.481831, 11.6059, 28.4837, 49.4633" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.41947, -3.17244, -0.800517, 2.3918, 6.59777, 12.5987, 21.0941", \
            "-5.66027, -4.4713, -2.16391, 1.07923, 5.4252, 11.4261, 20.0078", \
            "-7.87995, -6.61655, -4.39097, -1.18329, 3.16268, 9.41846, 18.1535", \
            "-10.9126, -9.49505, -7.20574, -4.06545, 0.113467, 6.23725, 15.0592", \
            "-15.0521, -13.5034, -10.9233, -7.54077, -3.36185, 2.51233, 11.135", \
            "-20.7405, -19.1192, -16.3252, -12.5983, -8.11931, -2.11241, 6.22219", \
            "-29.2338, -27.5313, -24.5255, -20.7208, -15.9773, -9.65402, -0.936323" \
          );
        }

      }
    }
  }
}
