/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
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
            "27.2131, 27.5256, 28.9335, 34.6253, 46.7752, 64.4437, 87.9775" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.0359, 26.3812, 28.6961, 36.2305, 48.2345, 64.333, 86.1511" \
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
            "36.1719, 36.4219, 37.7344, 42.2403, 52.6191, 72.5039, 99.3999" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.3242, 20.5856, 25.1869, 33.8032, 46.1843, 62.7054, 84.6162" \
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
            "10.1306, 8.29625, 5.87855, 2.80768, -1.00304, -6.0046, -12.64", \
            "11.4247, 9.59034, 7.17264, 4.10178, 0.266056, -4.81171, -11.53", \
            "13.7991, 11.9397, 9.40601, 6.27887, 2.39885, -2.74931, -9.58997", \
            "17.6809, 15.7915, 12.9328, 9.54883, 5.51924, 0.322764, -6.64067", \
            "23.1591, 21.2271, 18.0821, 14.1744, 9.75563, 4.37086, -2.61757", \
            "30.9557, 28.951, 25.5206, 21.0024, 15.8235, 9.88224, 2.54367", \
            "41.4275, 39.3915, 35.718, 30.737, 24.8638, 18.0042, 9.71735" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.3333, 0.514957, -3.30624, -9.95585, -19.1732, -31.4538, -47.2534", \
            "3.60406, 1.75563, -1.95279, -8.50668, -17.724, -30.0296, -45.9071", \
            "6.11342, 4.20355, 0.548083, -5.91858, -15.2041, -27.6694, -43.7415", \
            "10.9268, 8.97174, 5.19151, -1.27515, -10.7357, -23.7642, -40.4479", \
            "18.0443, 16.0559, 12.1021, 5.63546, -3.9255, -17.6605, -35.5497", \
            "28.1909, 26.1492, 22.1045, 15.4623, 5.90133, -8.16074, -27.4643", \
            "42.1383, 40.0596, 35.9468, 29.0983, 19.4251, 5.25621, -14.8515" \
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
            "-3.91488, -2.79873, -0.984068, 1.40522, 4.68341, 9.1115, 14.9868", \
            "-5.17964, -4.0899, -2.30081, 0.0884783, 3.48853, 7.98279, 13.8581", \
            "-7.2486, -6.10555, -4.36977, -1.98049, 1.41957, 6.02941, 12.0553", \
            "-10.1882, -8.91705, -7.09159, -4.65419, -1.31632, 3.18397, 9.20988", \
            "-14.3627, -12.9432, -10.9087, -8.32117, -4.8717, -0.371404, 5.60769", \
            "-19.9536, -18.4283, -16.2045, -13.3419, -9.64309, -4.90603, 1.00056", \
            "-27.1742, -25.6489, -23.3134, -20.4982, -16.6105, -11.5463, -5.19531" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.7606, 13.5238, 17.0204, 22.6656, 30.6175, 41.3137, 55.3948", \
            "10.1844, 11.9226, 15.4192, 21.2182, 29.2184, 40.0889, 54.2818", \
            "8.06408, 9.8023, 13.4079, 19.207, 27.3331, 38.2852, 52.5663", \
            "5.76105, 7.47428, 11.0549, 17.0208, 25.2017, 36.1537, 50.5083", \
            "2.76285, 4.38267, 7.9633, 14.3185, 22.9035, 34.2366, 48.5911", \
            "-1.76019, -0.309372, 3.2341, 10.0721, 19.5919, 31.9038, 47.1198", \
            "-7.75442, -6.50904, -3.48308, 3.09628, 13.4689, 27.4972, 44.2854" \
          );
        }

      }
    }
  }
}
