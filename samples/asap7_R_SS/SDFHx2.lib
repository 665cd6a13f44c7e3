/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_SDFHx2) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  in_place_swap_mode : match_footprint;
  default_max_transition : 320;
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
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
    vih : 0.63;
    vimin : 0;
    vimax : 0.63;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.63;
    vomin : 0;
    vomax : 0.63;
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

  cell (SDFHx2_ASAP7_75t_R) {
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
      next_state : "(SE * !SI) + (!SE * !D)";
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "85.3363, 94.687, 109.373, 132.994, 173.95, 251.664, 405.617", \
            "87.2631, 96.6091, 111.3, 134.931, 175.839, 253.579, 407.542", \
            "91.1585, 100.505, 115.195, 138.824, 179.746, 257.472, 411.432", \
            "98.6283, 107.974, 122.664, 146.297, 187.208, 264.944, 418.904", \
            "110.779, 120.124, 134.81, 158.458, 199.375, 277.096, 431.068", \
            "128.306, 137.711, 152.418, 176.072, 217.002, 294.719, 448.685", \
            "153.55, 162.958, 177.669, 201.289, 242.178, 319.967, 473.935" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "35.1963, 47.5973, 68.6269, 108.366, 188.285, 352.281, 686.331", \
            "35.2222, 47.5755, 68.6842, 108.434, 188.305, 352.272, 686.331", \
            "35.2209, 47.61, 68.584, 108.417, 188.214, 352.203, 686.323", \
            "35.2231, 47.5725, 68.5579, 108.443, 188.31, 352.271, 686.328", \
            "35.1417, 47.4284, 69.0465, 108.437, 188.198, 352.271, 686.338", \
            "35.2192, 47.3903, 68.8056, 108.526, 188.341, 352.199, 686.349", \
            "35.1877, 47.4569, 68.7855, 108.252, 188.267, 352.273, 686.369" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "96.3425, 106.524, 122.155, 144.672, 180.614, 244.19, 366.217", \
            "98.2913, 108.472, 124.103, 146.62, 182.556, 246.129, 368.171", \
            "102.234, 112.414, 128.045, 150.581, 186.506, 250.066, 372.12", \
            "109.799, 119.977, 135.608, 158.124, 194.072, 257.65, 379.687", \
            "121.963, 132.133, 147.762, 170.28, 206.232, 269.811, 391.858", \
            "139.684, 149.914, 165.536, 188.08, 224.012, 287.601, 409.675", \
            "165.137, 175.304, 190.92, 213.414, 249.332, 312.966, 435.088" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "41.6669, 52.5252, 69.1275, 98.8187, 154.826, 270.425, 509.535", \
            "41.6983, 52.501, 69.1309, 98.8162, 154.622, 270.471, 509.583", \
            "41.7212, 52.489, 69.1366, 98.4957, 154.734, 270.471, 509.574", \
            "41.7138, 52.5904, 69.1316, 98.8321, 154.819, 270.43, 509.536", \
            "41.6863, 52.617, 69.143, 98.8397, 154.822, 270.433, 509.538", \
            "41.7221, 52.2848, 68.9427, 98.4981, 154.768, 270.463, 509.576", \
            "41.8066, 52.3647, 69.0372, 98.2652, 154.603, 270.469, 509.622" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.427622;
      rise_capacitance : 0.427622;
      rise_capacitance_range (0.425403, 0.427622);
      fall_capacitance : 0.419083;
      fall_capacitance_range (0.417832, 0.419083);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(SE * !SI) + (!SE * !D)";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "52.9207, 53.0625, 53.6875, 55.9832, 81.9375, 161.937, 321.937" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "54.0957, 53.7042, 52.8261, 53.3505, 80.0526, 160.043, 320.041" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(SE * SI) + (!SE * D)";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "82.1875, 82.375, 83.1875, 86.125, 93.125, 161.969, 321.969" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "55.3076, 54.9843, 54.929, 58.0251, 80.0479, 160.06, 320.061" \
          );
        }

      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.982508;
      rise_capacitance : 0.982508;
      rise_capacitance_range (0.75323, 0.982508);
      fall_capacitance : 0.965365;
      fall_capacitance_range (0.849824, 0.965365);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!D * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.1013, 26.9888, 23.0486, 17.5031, 11.271, 3.73879, -6.75001", \
            "30.3862, 28.2736, 24.3335, 18.788, 12.5559, 5.02368, -5.49012", \
            "32.5719, 30.4593, 26.5192, 20.9317, 14.7481, 7.14821, -3.44869", \
            "36.6301, 34.5175, 30.5773, 24.8923, 18.5766, 10.8398, 0.101286", \
            "43.9699, 41.8574, 37.8636, 31.9079, 25.0506, 16.9143, 5.87878", \
            "55.304, 53.1664, 49.1727, 42.9915, 35.3514, 26.2445, 14.6381", \
            "73.2392, 71.0766, 67.0457, 60.5337, 51.9162, 41.5007, 28.3497" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.9801, 17.8174, 13.3308, 4.78719, -9.12905, -28.6179, -54.3383", \
            "21.6388, 19.476, 14.9894, 6.40676, -7.40821, -26.8132, -52.5335", \
            "24.6126, 22.5066, 17.9873, 9.32689, -4.34262, -23.6429, -49.3633", \
            "29.7716, 27.6095, 23.0901, 14.4047, 0.853929, -18.3722, -44.3368", \
            "39.0432, 36.831, 32.3116, 23.7119, 10.1611, -9.41651, -36.4996", \
            "51.5493, 49.337, 44.8823, 36.2826, 22.6896, 2.79744, -25.6613", \
            "67.6202, 65.4808, 61.087, 52.6354, 38.9842, 19.0323, -10.5178" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "D * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "44.4314, 42.2667, 37.7292, 29.1761, 15.692, -3.46913, -29.4367", \
            "46.2957, 44.131, 39.5936, 31.0404, 17.5563, -1.6048, -27.5724", \
            "50.2058, 48.0162, 43.4787, 34.9256, 21.4, 2.23883, -23.7287", \
            "57.9872, 55.7975, 51.26, 42.6767, 29.1511, 9.98994, -16.0026", \
            "70.6229, 68.4333, 63.8958, 55.3125, 41.7869, 22.581, -3.41159", \
            "88.8137, 86.624, 82.0865, 73.4765, 60.0291, 40.7404, 14.6295", \
            "114.597, 112.383, 107.845, 99.3052, 85.821, 66.497, 40.001" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "60.7447, 58.612, 54.5537, 48.1373, 41.129, 33.1507, 22.726", \
            "62.4873, 60.3547, 56.2964, 49.8799, 42.8716, 34.8933, 24.4436", \
            "66.0285, 63.8958, 59.8376, 53.4211, 46.4887, 38.4659, 27.9781", \
            "73.1959, 71.0633, 67.005, 60.5885, 53.6562, 45.6333, 35.1455", \
            "85.3282, 83.1955, 79.1372, 72.7207, 65.7884, 57.8169, 47.189", \
            "102.095, 99.9103, 95.852, 89.4355, 82.4502, 74.4538, 63.6818", \
            "124.012, 121.827, 117.769, 111.484, 104.273, 96.0966, 85.4186" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "44.4314, 42.2667, 37.7292, 29.1761, 15.692, 3.73879, -6.75001", \
            "46.2957, 44.131, 39.5936, 31.0404, 17.5563, 5.02368, -5.49012", \
            "50.2058, 48.0162, 43.4787, 34.9256, 21.4, 7.14821, -3.44869", \
            "57.9872, 55.7975, 51.26, 42.6767, 29.1511, 10.8398, 0.101286", \
            "70.6229, 68.4333, 63.8958, 55.3125, 41.7869, 22.581, 5.87878", \
            "88.8137, 86.624, 82.0865, 73.4765, 60.0291, 40.7404, 14.6381", \
            "114.597, 112.383, 107.845, 99.3052, 85.821, 66.497, 40.001" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "60.7447, 58.612, 54.5537, 48.1373, 41.129, 33.1507, 22.726", \
            "62.4873, 60.3547, 56.2964, 49.8799, 42.8716, 34.8933, 24.4436", \
            "66.0285, 63.8958, 59.8376, 53.4211, 46.4887, 38.4659, 27.9781", \
            "73.1959, 71.0633, 67.005, 60.5885, 53.6562, 45.6333, 35.1455", \
            "85.3282, 83.1955, 79.1372, 72.7207, 65.7884, 57.8169, 47.189", \
            "102.095, 99.9103, 95.852, 89.4355, 82.4502, 74.4538, 63.6818", \
            "124.012, 121.827, 117.769, 111.484, 104.273, 96.0966, 85.4186" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!D * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-13.3659, -11.7882, -9.36137, -5.9101, -1.45935, 4.9277, 14.3323", \
            "-14.6284, -13.0507, -10.6239, -7.20142, -2.75067, 3.63639, 13.1202", \
            "-16.7456, -15.1679, -12.7411, -9.34356, -4.84716, 1.62223, 11.1061", \
            "-20.5844, -18.9548, -16.4407, -13.0682, -8.48188, -1.92844, 7.77746", \
            "-26.5816, -24.8909, -22.2551, -18.6296, -13.8958, -7.27226, 2.39963", \
            "-36.0333, -34.3425, -31.4811, -27.4311, -22.2806, -15.1254, -5.17235", \
            "-49.932, -48.2412, -45.1784, -40.8148, -35.2591, -27.7314, -17.0315" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.2174, 14.0406, 17.783, 25.1867, 36.1795, 51.5839, 72.8764", \
            "9.73271, 11.556, 15.4572, 22.997, 34.1335, 49.6902, 71.1236", \
            "6.13012, 7.95337, 11.8546, 19.3944, 30.6772, 46.3557, 67.9241", \
            "2.14189, 3.9184, 7.65989, 14.9867, 26.2073, 41.8607, 63.4291", \
            "-2.3116, -0.560091, 3.01202, 10.298, 21.6051, 37.2586, 58.827", \
            "-7.12132, -5.39482, -1.94823, 5.13145, 16.7783, 33.1184, 54.9936", \
            "-10.2956, -8.76842, -5.65407, 1.08168, 12.5293, 29.57, 52.753" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "D * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-11.3858, -9.55276, -5.53587, 2.1463, 13.2871, 28.7174, 49.8599", \
            "-13.3426, -11.5095, -7.49261, 0.189562, 11.3876, 26.8179, 48.0195", \
            "-17.3179, -15.5098, -11.518, -3.75669, 7.44135, 22.9515, 44.1531", \
            "-25.2264, -23.4183, -19.5104, -11.8336, -0.635596, 14.9802, 36.2703", \
            "-37.7847, -36.039, -32.2658, -24.8036, -13.5322, 2.18812, 23.623", \
            "-55.7817, -54.036, -50.3455, -43.0442, -31.8599, -16.0317, 5.34122", \
            "-80.2594, -78.5423, -74.9618, -67.81, -56.749, -40.9208, -19.2831" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-42.0115, -40.2997, -37.6409, -34.3149, -29.9824, -23.8152, -14.7213", \
            "-43.756, -42.0693, -39.4104, -36.0844, -31.7519, -25.5847, -16.4909", \
            "-47.3392, -45.6524, -42.9936, -39.6675, -35.335, -29.114, -19.9393", \
            "-54.5152, -52.8284, -50.1696, -46.8685, -42.5818, -36.313, -27.0761", \
            "-66.6075, -64.9208, -62.287, -58.9859, -54.6992, -48.3393, -39.0295", \
            "-83.489, -81.8023, -79.1685, -75.71, -71.4233, -65.0634, -55.4668", \
            "-105.16, -103.473, -100.74, -97.1977, -92.911, -86.4867, -77.0425" \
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
            "-11.3858, -9.55276, -5.53587, 2.1463, 13.2871, 28.7174, 49.8599", \
            "-13.3426, -11.5095, -7.49261, 0.189562, 11.3876, 26.8179, 48.0195", \
            "-16.7456, -15.1679, -11.518, -3.75669, 7.44135, 22.9515, 44.1531", \
            "-20.5844, -18.9548, -16.4407, -11.8336, -0.635596, 14.9802, 36.2703", \
            "-26.5816, -24.8909, -22.2551, -18.6296, -13.5322, 2.18812, 23.623", \
            "-36.0333, -34.3425, -31.4811, -27.4311, -22.2806, -15.1254, 5.34122", \
            "-49.932, -48.2412, -45.1784, -40.8148, -35.2591, -27.7314, -17.0315" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.2174, 14.0406, 17.783, 25.1867, 36.1795, 51.5839, 72.8764", \
            "9.73271, 11.556, 15.4572, 22.997, 34.1335, 49.6902, 71.1236", \
            "6.13012, 7.95337, 11.8546, 19.3944, 30.6772, 46.3557, 67.9241", \
            "2.14189, 3.9184, 7.65989, 14.9867, 26.2073, 41.8607, 63.4291", \
            "-2.3116, -0.560091, 3.01202, 10.298, 21.6051, 37.2586, 58.827", \
            "-7.12132, -5.39482, -1.94823, 5.13145, 16.7783, 33.1184, 54.9936", \
            "-10.2956, -8.76842, -5.65407, 1.08168, 12.5293, 29.57, 52.753" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.461333;
      rise_capacitance : 0.448767;
      rise_capacitance_range (0.322792, 0.448767);
      fall_capacitance : 0.461333;
      fall_capacitance_range (0.326443, 0.461333);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.0327, 33.9422, 29.884, 23.5789, 16.9333, 9.47825, -0.335266", \
            "37.458, 35.3364, 31.2782, 24.9481, 18.3025, 10.8475, 0.991522", \
            "40.0291, 37.9075, 33.8493, 27.5192, 20.8736, 13.324, 3.32339", \
            "45.2554, 43.1338, 39.0756, 32.8208, 25.9076, 17.9955, 7.64096", \
            "55.3951, 53.2485, 49.1903, 42.879, 35.2541, 26.4652, 15.3474", \
            "70.7152, 68.5686, 64.5104, 58.1383, 49.8, 39.8402, 27.5202", \
            "94.2298, 92.0832, 88, 81.407, 72.428, 61.2126, 47.2515" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.0288, 15.9097, 11.5505, 3.66874, -9.08363, -27.2466, -51.9516", \
            "19.6872, 17.5681, 13.2089, 5.28131, -7.39423, -25.4855, -50.1906", \
            "22.6952, 20.5761, 16.2169, 8.23026, -4.36061, -22.3725, -47.0776", \
            "27.9894, 25.8411, 21.482, 13.4572, 0.866298, -17.1456, -41.9209", \
            "37.0419, 34.8936, 30.5853, 22.4544, 9.74318, -8.58414, -34.0661", \
            "49.5146, 47.3663, 43.058, 34.8861, 22.0246, 3.24395, -23.3864", \
            "64.3576, 62.2093, 57.9818, 49.9139, 36.9972, 18.2165, -9.44995" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "35.996, 33.8661, 29.7743, 23.5267, 16.8523, 9.31861, -0.603174", \
            "37.4724, 35.3425, 31.2507, 24.9782, 18.3038, 10.77, 0.823266", \
            "40.2193, 38.0894, 34.0449, 27.7473, 21.0729, 13.4644, 3.39866", \
            "45.5675, 43.4375, 39.368, 33.1379, 26.2167, 18.3306, 7.9675", \
            "55.7499, 53.62, 49.5504, 43.2474, 35.6469, 26.9219, 15.8401", \
            "71.2232, 69.0683, 64.9988, 58.6008, 50.2346, 40.3965, 28.1569", \
            "94.7396, 92.5847, 88.4613, 81.8634, 72.8663, 61.6482, 47.781" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.036, 24.8398, 20.3775, 11.79, -1.77148, -20.982, -46.9043", \
            "28.6203, 26.4241, 21.9617, 13.325, -0.141301, -19.3518, -45.1868", \
            "31.3563, 29.16, 24.6977, 16.0257, 2.55938, -16.4725, -42.3075", \
            "35.9849, 33.7886, 29.3263, 20.6543, 7.18799, -11.7624, -37.6796", \
            "44.0398, 41.8436, 37.3557, 28.7358, 15.2695, -3.88038, -30.3358", \
            "55.7744, 53.5782, 49.0903, 40.5251, 26.9568, 7.38178, -20.1769", \
            "70.0474, 67.9423, 63.5607, 55.1308, 41.5625, 21.9314, -6.74565" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.0327, 33.9422, 29.884, 23.5789, 16.9333, 9.47825, -0.335266", \
            "37.4724, 35.3425, 31.2782, 24.9782, 18.3038, 10.8475, 0.991522", \
            "40.2193, 38.0894, 34.0449, 27.7473, 21.0729, 13.4644, 3.39866", \
            "45.5675, 43.4375, 39.368, 33.1379, 26.2167, 18.3306, 7.9675", \
            "55.7499, 53.62, 49.5504, 43.2474, 35.6469, 26.9219, 15.8401", \
            "71.2232, 69.0683, 64.9988, 58.6008, 50.2346, 40.3965, 28.1569", \
            "94.7396, 92.5847, 88.4613, 81.8634, 72.8663, 61.6482, 47.781" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.036, 24.8398, 20.3775, 11.79, -1.77148, -20.982, -46.9043", \
            "28.6203, 26.4241, 21.9617, 13.325, -0.141301, -19.3518, -45.1868", \
            "31.3563, 29.16, 24.6977, 16.0257, 2.55938, -16.4725, -42.3075", \
            "35.9849, 33.7886, 29.3263, 20.6543, 7.18799, -11.7624, -37.6796", \
            "44.0398, 41.8436, 37.3557, 28.7358, 15.2695, -3.88038, -30.3358", \
            "55.7744, 53.5782, 49.0903, 40.5251, 26.9568, 7.38178, -20.1769", \
            "70.0474, 67.9423, 63.5607, 55.1308, 41.5625, 21.9314, -6.74565" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-17.6943, -16.0302, -13.5044, -10.3898, -6.44874, -0.74765, 7.84723", \
            "-19.0622, -17.3981, -14.8723, -11.7964, -7.85534, -2.06558, 6.5293", \
            "-21.6494, -19.9853, -17.4595, -14.3836, -10.3385, -4.42472, 4.3797", \
            "-26.9041, -25.24, -22.7142, -19.298, -15.0025, -8.83804, 0.259746", \
            "-35.7757, -34.1116, -31.3305, -27.5492, -22.7854, -16.2294, -6.81267", \
            "-49.2352, -47.4726, -44.4604, -40.2264, -34.7867, -27.4229, -17.328", \
            "-68.9988, -67.2361, -64.0122, -59.2793, -53.4314, -45.571, -34.475" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.26459, 8.15001, 12.2224, 19.9685, 31.2119, 46.858, 68.3463", \
            "4.37689, 6.26231, 10.3008, 17.9978, 29.2412, 44.9687, 66.5628", \
            "1.73443, 3.53667, 7.34401, 14.8415, 26.0581, 41.7606, 63.3547", \
            "-2.28404, -0.51625, 3.1526, 10.4077, 21.4704, 37.0666, 58.579", \
            "-7.19316, -5.45037, -1.88521, 5.25415, 16.3169, 31.6712, 52.8568", \
            "-12.1787, -10.4893, -7.06144, -0.144115, 10.9957, 26.6389, 47.5706", \
            "-14.4593, -12.8532, -9.67948, -3.16597, 7.4485, 23.3612, 44.6373" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-17.6105, -15.9604, -13.4627, -10.3417, -6.36789, -0.582958, 8.10217", \
            "-19.0612, -17.4111, -14.9134, -11.8253, -7.85146, -2.012, 6.67313", \
            "-21.8101, -20.16, -17.6622, -14.5741, -10.4977, -4.6002, 4.26042", \
            "-27.158, -25.5079, -22.9479, -19.6257, -15.3425, -9.20415, -0.141002", \
            "-36.0673, -34.4172, -31.6926, -27.994, -23.2874, -16.8073, -7.42989", \
            "-49.5098, -47.7919, -44.8723, -40.7154, -35.4566, -28.1931, -18.1573", \
            "-68.9591, -67.2662, -64.2372, -59.7463, -54.0696, -46.3782, -35.3376" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5, 6.94997, 10.9604, 18.5743, 29.6628, 45.1147, 66.288", \
            "3.42977, 5.2687, 9.16968, 16.6755, 27.7639, 43.3146, 64.6203", \
            "1.04824, 2.80064, 6.50611, 13.785, 24.819, 40.3696, 61.6754", \
            "-2.69237, -0.93996, 2.68044, 9.73571, 20.6071, 36.0502, 57.356", \
            "-7.3629, -5.6105, -2.08812, 4.88317, 15.7546, 30.9967, 52.0389", \
            "-12.189, -10.4782, -7.0972, -0.303526, 10.6989, 26.2861, 47.1562", \
            "-14.5177, -12.9392, -9.81906, -3.32011, 7.27067, 23.2342, 44.6479" \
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
            "-17.6105, -15.9604, -13.4627, -10.3417, -6.36789, -0.582958, 8.10217", \
            "-19.0612, -17.3981, -14.8723, -11.7964, -7.85146, -2.012, 6.67313", \
            "-21.6494, -19.9853, -17.4595, -14.3836, -10.3385, -4.42472, 4.3797", \
            "-26.9041, -25.24, -22.7142, -19.298, -15.0025, -8.83804, 0.259746", \
            "-35.7757, -34.1116, -31.3305, -27.5492, -22.7854, -16.2294, -6.81267", \
            "-49.2352, -47.4726, -44.4604, -40.2264, -34.7867, -27.4229, -17.328", \
            "-68.9591, -67.2361, -64.0122, -59.2793, -53.4314, -45.571, -34.475" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.26459, 8.15001, 12.2224, 19.9685, 31.2119, 46.858, 68.3463", \
            "4.37689, 6.26231, 10.3008, 17.9978, 29.2412, 44.9687, 66.5628", \
            "1.73443, 3.53667, 7.34401, 14.8415, 26.0581, 41.7606, 63.3547", \
            "-2.28404, -0.51625, 3.1526, 10.4077, 21.4704, 37.0666, 58.579", \
            "-7.19316, -5.45037, -1.88521, 5.25415, 16.3169, 31.6712, 52.8568", \
            "-12.1787, -10.4782, -7.06144, -0.144115, 10.9957, 26.6389, 47.5706", \
            "-14.4593, -12.8532, -9.67948, -3.16597, 7.4485, 23.3612, 44.6479" \
          );
        }

      }
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.490473;
      rise_capacitance : 0.489879;
      rise_capacitance_range (0.348892, 0.489879);
      fall_capacitance : 0.490473;
      fall_capacitance_range (0.333748, 0.490473);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE * !D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.5146, 26.4021, 22.4082, 16.7644, 10.4704, 2.79482, -7.87863", \
            "29.8416, 27.7291, 23.7352, 18.0915, 11.7975, 4.12184, -6.62562", \
            "32.3528, 30.2403, 26.2464, 20.6027, 14.2837, 6.46977, -4.46717", \
            "37.3883, 35.2758, 31.2819, 25.6132, 18.9927, 10.8656, -0.394459", \
            "46.6815, 44.544, 40.5501, 34.5696, 27.1636, 18.2843, 6.44732", \
            "60.3309, 58.1934, 54.1996, 47.8762, 39.6621, 29.6275, 16.8311", \
            "81.306, 79.1685, 75.0906, 68.3914, 59.3566, 48.0399, 33.621" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.6721, 12.541, 8.22151, 0.387078, -12.486, -30.6726, -55.3574", \
            "16.2546, 14.1235, 9.77899, 1.94456, -10.8471, -28.9782, -53.663", \
            "19.1745, 17.0434, 12.6989, 4.8228, -7.84737, -25.9785, -50.6632", \
            "24.298, 22.1669, 17.888, 9.94572, -2.67567, -20.8526, -45.7727", \
            "33.4504, 31.3193, 27.0153, 18.9607, 6.18923, -12.3965, -38.4309", \
            "45.5404, 43.4093, 39.1053, 30.9545, 18.0818, -0.886922, -28.1817", \
            "60.4073, 58.2762, 53.9722, 45.8828, 32.9035, 13.8735, -14.3463" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE * D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30.3348, 28.212, 24.1882, 18.4034, 12.0218, 4.35448, -6.2379", \
            "31.8148, 29.692, 25.6682, 19.8834, 13.5018, 5.8345, -4.80017", \
            "34.4803, 32.3574, 28.3337, 22.5489, 16.1673, 8.42043, -2.342", \
            "39.6394, 37.5166, 33.4928, 27.6806, 21.0684, 13.0406, 2.01235", \
            "49.2415, 47.1187, 43.0646, 36.987, 29.6037, 20.813, 9.25487", \
            "63.2617, 61.1389, 57.0848, 50.7708, 42.5749, 32.6882, 20.0556", \
            "84.6149, 82.467, 78.3615, 71.6799, 62.6675, 51.432, 37.2651" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "25.3138, 23.1206, 18.668, 10.0927, -3.4819, -22.8217, -48.7561", \
            "26.7406, 24.5474, 20.0699, 11.4945, -2.08008, -21.317, -47.2513", \
            "29.5137, 27.3205, 22.8429, 14.218, 0.734251, -18.4319, -44.3662", \
            "34.5065, 32.3133, 27.8107, 19.1857, 5.77455, -13.3205, -39.4374", \
            "43.787, 41.5938, 37.0912, 28.5594, 15.1482, -4.14418, -31.1421", \
            "57.136, 54.9428, 50.4933, 41.9615, 28.4549, 8.79299, -19.4528", \
            "74.1069, 71.994, 67.6385, 59.2514, 45.7198, 25.9515, -3.15163" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30.3348, 28.212, 24.1882, 18.4034, 12.0218, 4.35448, -6.2379", \
            "31.8148, 29.692, 25.6682, 19.8834, 13.5018, 5.8345, -4.80017", \
            "34.4803, 32.3574, 28.3337, 22.5489, 16.1673, 8.42043, -2.342", \
            "39.6394, 37.5166, 33.4928, 27.6806, 21.0684, 13.0406, 2.01235", \
            "49.2415, 47.1187, 43.0646, 36.987, 29.6037, 20.813, 9.25487", \
            "63.2617, 61.1389, 57.0848, 50.7708, 42.5749, 32.6882, 20.0556", \
            "84.6149, 82.467, 78.3615, 71.6799, 62.6675, 51.432, 37.2651" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "25.3138, 23.1206, 18.668, 10.0927, -3.4819, -22.8217, -48.7561", \
            "26.7406, 24.5474, 20.0699, 11.4945, -2.08008, -21.317, -47.2513", \
            "29.5137, 27.3205, 22.8429, 14.218, 0.734251, -18.4319, -44.3662", \
            "34.5065, 32.3133, 27.8107, 19.1857, 5.77455, -13.3205, -39.4374", \
            "43.787, 41.5938, 37.0912, 28.5594, 15.1482, -4.14418, -31.1421", \
            "57.136, 54.9428, 50.4933, 41.9615, 28.4549, 8.79299, -19.4528", \
            "74.1069, 71.994, 67.6385, 59.2514, 45.7198, 25.9515, -3.15163" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SE * !D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-12.7919, -11.1989, -8.7574, -5.30044, -0.772214, 5.75244, 15.4222", \
            "-14.1118, -12.5188, -10.1023, -6.67032, -2.09424, 4.50766, 14.2507", \
            "-16.5748, -14.9818, -12.5903, -9.15834, -4.46526, 2.28068, 12.205", \
            "-21.4772, -19.8842, -17.2916, -13.6827, -8.76332, -1.79652, 8.40759", \
            "-28.9069, -27.2088, -24.3931, -20.3558, -15.1539, -8.02204, 2.29244", \
            "-40.0854, -38.317, -35.217, -30.6987, -24.9566, -17.2267, -6.45252", \
            "-56.3261, -54.5577, -51.2554, -46.4905, -40.4763, -32.2195, -20.8388" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.0589, 11.8873, 15.7025, 23.386, 34.5929, 50.2246, 71.7705", \
            "7.83314, 9.66159, 13.6189, 21.3023, 32.651, 48.3789, 70.0538", \
            "4.73772, 6.56617, 10.4627, 18.0995, 29.4232, 45.2513, 66.9712", \
            "1.03309, 2.86154, 6.62056, 14.0648, 25.3635, 41.1297, 62.8246", \
            "-3.06801, -1.33938, 2.29575, 9.74001, 21.2322, 36.9984, 58.6177", \
            "-7.56559, -5.86196, -2.37502, 4.9328, 16.7903, 33.1856, 55.1128", \
            "-10.2466, -8.70233, -5.55155, 1.31799, 12.9633, 30.1603, 53.2015" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SE * D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-14.1455, -12.5107, -10.055, -6.64037, -2.18238, 4.24321, 13.7777", \
            "-15.563, -13.9654, -11.5346, -8.14816, -3.69017, 2.80561, 12.4357", \
            "-18.197, -16.5994, -14.1686, -10.8204, -6.2496, 0.324979, 10.0342", \
            "-23.2294, -21.6318, -19.0664, -15.5425, -10.7928, -4.03227, 5.89726", \
            "-31.0239, -29.3507, -26.619, -22.7273, -17.707, -10.6946, -0.669784", \
            "-42.5922, -40.9191, -37.9215, -33.595, -28.0595, -20.481, -10.001", \
            "-59.0292, -57.3561, -54.3585, -49.8297, -44.063, -36.089, -24.7649" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.79667, 8.66646, 12.6848, 20.362, 31.46, 46.9304, 68.1253", \
            "5.06621, 6.93599, 10.9543, 18.5749, 29.6729, 45.2584, 66.6165", \
            "2.48835, 4.2789, 8.07953, 15.5061, 26.6042, 42.2664, 63.6726", \
            "-1.29405, 0.461936, 4.07588, 11.2886, 22.3545, 37.9888, 59.4588", \
            "-5.85088, -4.12488, -0.593956, 6.5038, 17.7252, 33.4155, 54.8588", \
            "-10.9296, -9.25472, -5.89183, 0.95513, 12.4811, 28.7717, 50.6212", \
            "-14.4217, -12.9402, -9.93489, -3.53912, 7.39385, 24.2621, 47.2627" \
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
            "-12.7919, -11.1989, -8.7574, -5.30044, -0.772214, 5.75244, 15.4222", \
            "-14.1118, -12.5188, -10.1023, -6.67032, -2.09424, 4.50766, 14.2507", \
            "-16.5748, -14.9818, -12.5903, -9.15834, -4.46526, 2.28068, 12.205", \
            "-21.4772, -19.8842, -17.2916, -13.6827, -8.76332, -1.79652, 8.40759", \
            "-28.9069, -27.2088, -24.3931, -20.3558, -15.1539, -8.02204, 2.29244", \
            "-40.0854, -38.317, -35.217, -30.6987, -24.9566, -17.2267, -6.45252", \
            "-56.3261, -54.5577, -51.2554, -46.4905, -40.4763, -32.2195, -20.8388" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.0589, 11.8873, 15.7025, 23.386, 34.5929, 50.2246, 71.7705", \
            "7.83314, 9.66159, 13.6189, 21.3023, 32.651, 48.3789, 70.0538", \
            "4.73772, 6.56617, 10.4627, 18.0995, 29.4232, 45.2513, 66.9712", \
            "1.03309, 2.86154, 6.62056, 14.0648, 25.3635, 41.1297, 62.8246", \
            "-3.06801, -1.33938, 2.29575, 9.74001, 21.2322, 36.9984, 58.6177", \
            "-7.56559, -5.86196, -2.37502, 4.9328, 16.7903, 33.1856, 55.1128", \
            "-10.2466, -8.70233, -5.55155, 1.31799, 12.9633, 30.1603, 53.2015" \
          );
        }

      }
    }
  }
}
