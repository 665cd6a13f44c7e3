/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_NOR2xp33) {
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

  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      function : "!A * !B";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3922, 23.5941, 37.9452, 66.4513, 123.485, 237.538, 465.684", \
            "17.8914, 25.1911, 39.6281, 68.101, 125.096, 239.185, 467.333", \
            "20.5693, 27.9244, 42.2734, 70.8685, 127.971, 242.038, 470.208", \
            "25.0259, 33.0482, 47.6077, 76.2781, 133.358, 247.489, 475.659", \
            "30.7258, 40.7138, 57.5352, 86.8063, 144.02, 258.191, 486.391", \
            "37.2183, 50.4873, 71.8012, 106.356, 165.177, 279.513, 507.801", \
            "43.1762, 61.1528, 89.6058, 133.687, 203.865, 321.885, 550.466" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.8866, 40.4519, 71.3042, 132.131, 254.717, 499.969, 990.599", \
            "24.8949, 40.1187, 70.8453, 132.232, 254.606, 499.961, 990.604", \
            "25.906, 40.7854, 71.3467, 132.178, 254.734, 499.958, 990.611", \
            "29.3098, 43.485, 72.6453, 132.822, 254.666, 499.983, 990.581", \
            "37.6898, 51.8839, 79.2635, 137.103, 256.322, 499.923, 990.611", \
            "52.1814, 68.4027, 97.0177, 151.472, 266.035, 503.742, 990.615", \
            "75.3392, 95.1684, 128.572, 187.196, 295.601, 523.833, 998.688" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4926, 20.2627, 31.6826, 54.378, 99.5045, 189.764, 370.224", \
            "16.4092, 22.2075, 33.6537, 56.3665, 101.521, 191.785, 372.245", \
            "20.3419, 26.168, 37.6478, 60.4009, 105.582, 195.862, 376.333", \
            "27.8118, 34.2086, 45.7037, 68.5184, 113.739, 204.046, 384.535", \
            "38.8577, 47.7487, 61.7544, 84.8252, 130.075, 220.425, 400.952", \
            "54.9584, 67.368, 86.925, 116.504, 162.953, 253.332, 433.879", \
            "78.8828, 96.203, 123.414, 164.715, 225.794, 319.301, 499.873" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9639, 31.3738, 54.2475, 99.7993, 189.979, 370.929, 733.103", \
            "20.0122, 31.3634, 54.2358, 99.7857, 189.93, 370.901, 733.113", \
            "21.3015, 32.1011, 54.4315, 99.7765, 189.922, 370.905, 733.113", \
            "25.9074, 35.7308, 56.6195, 100.448, 189.895, 370.926, 733.118", \
            "36.2972, 46.1924, 65.1147, 106.118, 191.877, 370.925, 733.105", \
            "52.5555, 65.731, 87.0743, 124.32, 204.275, 375.363, 733.119", \
            "77.645, 95.3767, 123.387, 167.353, 241.916, 401.336, 742.752" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3553, 23.6556, 38.1387, 66.6318, 123.624, 237.664, 465.792", \
            "17.8129, 25.2056, 39.6377, 68.1843, 125.241, 239.283, 467.421", \
            "20.8405, 28.2721, 42.7835, 71.409, 128.504, 242.572, 470.721", \
            "26.2863, 34.6003, 49.203, 77.9288, 135.076, 249.165, 477.334", \
            "33.0303, 44.2875, 61.9316, 91.0099, 148.272, 262.407, 490.604", \
            "40.6949, 56.1275, 80.0521, 116.442, 174.805, 289.014, 517.205", \
            "48.6553, 69.3619, 102.005, 151.419, 225.348, 342.379, 570.578" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.9128, 40.4274, 71.2032, 132.09, 254.699, 499.925, 990.612", \
            "24.8571, 40.4581, 71.302, 132.13, 254.731, 499.941, 990.613", \
            "26.0822, 41.0391, 71.2409, 132.153, 254.717, 499.97, 990.607", \
            "31.6117, 44.8785, 73.6295, 132.673, 254.727, 499.967, 990.604", \
            "42.5658, 56.1145, 82.4278, 138.559, 256.412, 499.972, 990.61", \
            "58.1382, 75.9101, 105.431, 157.837, 269.106, 503.982, 990.582", \
            "81.8127, 105.008, 142.427, 202.671, 308.229, 530.419, 999.285" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.9278, 19.7907, 31.3179, 53.8828, 98.9887, 189.236, 369.7", \
            "15.7361, 21.6311, 33.2381, 55.9093, 101.017, 191.292, 371.772", \
            "19.5033, 25.5176, 37.0701, 59.9059, 105.103, 195.391, 375.883", \
            "26.445, 33.3348, 45.0014, 67.9185, 113.221, 203.558, 384.084", \
            "36.4508, 46.0194, 60.7245, 84.0877, 129.477, 219.892, 400.473", \
            "50.9996, 64.4198, 84.9222, 115.382, 162.208, 252.7, 433.351", \
            "72.5723, 91.3703, 120.064, 162.593, 224.585, 318.523, 499.238" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.6197, 29.0911, 51.908, 97.283, 187.386, 368.236, 730.289", \
            "17.562, 28.8942, 52.1309, 97.2066, 187.312, 368.182, 730.308", \
            "18.8227, 29.659, 52.3229, 97.0166, 187.222, 368.236, 730.309", \
            "23.4732, 33.1327, 54.3923, 97.4112, 187.275, 368.25, 730.309", \
            "33.6217, 43.747, 62.4903, 103.082, 188.966, 368.216, 730.312", \
            "49.4034, 62.7636, 84.3945, 121.162, 201.255, 372.471, 730.311", \
            "73.7531, 91.8689, 120.441, 164.553, 239.055, 398.242, 739.717" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.302224;
      rise_capacitance : 0.301575;
      rise_capacitance_range (0.24949, 0.301575);
      fall_capacitance : 0.302224;
      fall_capacitance_range (0.251108, 0.302224);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.328757;
      rise_capacitance : 0.328757;
      rise_capacitance_range (0.196411, 0.328757);
      fall_capacitance : 0.31284;
      fall_capacitance_range (0.195952, 0.31284);
      max_transition : 320;
    }
  }
}
