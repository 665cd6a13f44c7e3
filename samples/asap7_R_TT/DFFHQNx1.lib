/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never crosses 50 %); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_TT_DFFHQNx1) {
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

  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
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
            "49.3707, 54.4114, 62.627, 76.3394, 100.701, 147.587, 240.903", \
            "51.1649, 56.2085, 64.4205, 78.1346, 102.504, 149.407, 242.7", \
            "54.7321, 59.7635, 67.9833, 81.6816, 106.054, 152.961, 246.267", \
            "60.712, 65.7427, 73.9613, 87.6665, 112.035, 158.943, 252.229", \
            "69.2675, 74.3279, 82.5562, 96.2656, 120.59, 167.53, 260.835", \
            "81.2916, 86.3424, 94.5624, 108.249, 132.525, 179.52, 272.82", \
            "97.7027, 102.769, 110.995, 124.726, 149.024, 195.963, 289.291" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.5591, 25.6586, 38.5902, 62.942, 111.435, 210.726, 413.014", \
            "18.5571, 25.6895, 38.3415, 62.5125, 111.19, 210.843, 413.023", \
            "18.5216, 25.6953, 38.2982, 62.7888, 111.132, 210.84, 413.087", \
            "18.5601, 25.6139, 38.586, 62.8934, 111.438, 210.846, 413.028", \
            "18.5272, 25.6093, 38.5584, 62.6945, 111.394, 210.836, 413.035", \
            "18.5484, 25.6418, 38.4132, 62.622, 111.32, 210.815, 413.087", \
            "18.5924, 25.7464, 38.5204, 62.9371, 111.306, 210.828, 413.089" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.5794, 54.1035, 62.8237, 75.8546, 97.5904, 137.633, 216.357", \
            "50.3958, 55.9196, 64.6406, 77.6713, 99.4022, 139.467, 218.17", \
            "54.0145, 59.5383, 68.2611, 81.2887, 103.028, 143.072, 221.799", \
            "60.1424, 65.6647, 74.3877, 87.4229, 109.161, 149.207, 227.937", \
            "68.9843, 74.5149, 83.2397, 96.27, 118.02, 158.096, 236.809", \
            "81.3266, 86.8355, 95.5528, 108.571, 130.255, 170.37, 249.127", \
            "98.5341, 104.029, 112.737, 125.782, 147.475, 187.577, 266.334" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.9252, 26.4044, 36.7908, 55.7088, 92.9905, 169.241, 326.568", \
            "19.9582, 26.4336, 36.8475, 55.7415, 93.2451, 169.267, 326.569", \
            "19.9675, 26.4245, 36.8315, 56.0745, 92.9495, 169.239, 326.567", \
            "19.9657, 26.3816, 36.8322, 56.017, 92.9545, 169.24, 326.568", \
            "19.8726, 26.4333, 36.8149, 56.0223, 93.2784, 169.359, 326.484", \
            "19.974, 26.4361, 36.8375, 55.5934, 92.8747, 169.307, 326.481", \
            "20.0689, 26.6088, 36.9522, 55.7928, 92.786, 169.335, 326.479" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.469674;
      rise_capacitance : 0.469674;
      rise_capacitance_range (0.468923, 0.469674);
      fall_capacitance : 0.468494;
      fall_capacitance_range (0.46752, 0.468494);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.1968, 27.5718, 28.9468, 34.5733, 46.8539, 64.393, 87.9327" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "25.987, 26.3382, 28.6894, 36.2302, 48.271, 64.3118, 86.1651" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.1719, 36.4219, 37.7344, 42.2338, 52.6019, 72.5144, 99.4516" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.3022, 20.5565, 25.1497, 33.7679, 46.1987, 62.6919, 84.6227" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.541777;
      rise_capacitance : 0.541777;
      rise_capacitance_range (0.499807, 0.541777);
      fall_capacitance : 0.539724;
      fall_capacitance_range (0.439596, 0.539724);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.1022, 8.25357, 5.84661, 2.77529, -1.04199, -6.04144, -12.6303", \
            "11.3848, 9.56117, 7.12921, 4.08289, 0.240616, -4.84608, -11.5404", \
            "13.7744, 11.9103, 9.37116, 6.2479, 2.36909, -2.74619, -9.64492", \
            "17.658, 15.7434, 12.8967, 9.51662, 5.47275, 0.287776, -6.67611", \
            "23.142, 21.1846, 18.0441, 14.1305, 9.73046, 4.38628, -2.63681", \
            "30.9356, 28.9158, 25.487, 20.9673, 15.7954, 9.85074, 2.50616", \
            "41.424, 39.4042, 35.6857, 30.6994, 24.8234, 17.9584, 9.68063" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.3199, 0.482478, -3.33246, -9.98768, -19.1946, -31.4854, -47.287", \
            "3.57472, 1.7123, -1.98968, -8.54256, -17.7495, -30.0665, -45.9264", \
            "6.06777, 4.16296, 0.506133, -5.95626, -15.2343, -27.6937, -43.7335", \
            "10.8965, 8.92695, 5.15571, -1.27823, -10.7784, -23.7733, -40.4887", \
            "18.0275, 16.0579, 12.0617, 5.6278, -3.95921, -17.6797, -35.5978", \
            "28.1566, 26.1056, 22.1094, 15.4282, 5.89411, -8.18017, -27.4872", \
            "42.1055, 40.0545, 35.9635, 29.1059, 19.389, 5.3147, -14.8743" \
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
            "-3.94427, -2.81808, -1.02348, 1.36867, 4.64114, 9.08915, 14.9579", \
            "-5.22239, -4.12636, -2.33175, 0.0853945, 3.43562, 7.9595, 13.8533", \
            "-7.25357, -6.13255, -4.4031, -1.98595, 1.39619, 6.01242, 12.0279", \
            "-10.2188, -8.93664, -7.12977, -4.68762, -1.34384, 3.1413, 9.21552", \
            "-14.3542, -12.9734, -10.9212, -8.34134, -4.89949, -0.355042, 5.56928", \
            "-19.9704, -18.4575, -16.2183, -13.3525, -9.66232, -4.92583, 0.960387", \
            "-27.1934, -25.6555, -23.354, -20.5356, -16.6357, -11.5853, -5.19912" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.7718, 13.4739, 16.9763, 22.647, 30.5798, 41.2822, 55.4003", \
            "10.1413, 11.9077, 15.41, 21.1919, 29.1779, 40.0546, 54.2445", \
            "8.08322, 9.78838, 13.3823, 19.2087, 27.2937, 38.2368, 52.5303", \
            "5.76595, 7.43938, 11.0333, 16.997, 25.1573, 36.1483, 50.4918", \
            "2.73344, 4.34838, 7.96732, 14.3027, 22.8635, 34.2186, 48.5871", \
            "-1.80126, -0.330381, 3.28856, 10.052, 19.6129, 31.9679, 47.0889", \
            "-7.73918, -6.53697, -3.50149, 3.05498, 13.4528, 27.4997, 44.2864" \
          );
        }

      }
    }
  }
}
