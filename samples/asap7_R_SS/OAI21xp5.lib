/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_OAI21xp5) {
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

  cell (OAI21xp5_ASAP7_75t_R) {
    area : 0.0729;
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
      function : "(!A1 * !A2) + (!B)";
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.1055, 19.9977, 29.6468, 48.8601, 86.8305, 162.898, 315.011", \
            "16.3458, 21.3244, 31.1563, 50.2163, 88.3091, 164.418, 316.538", \
            "18.7573, 23.792, 33.5655, 52.9451, 91.0564, 167.15, 319.316", \
            "22.5924, 28.4339, 38.5974, 58.0464, 96.312, 172.486, 324.69", \
            "27.6863, 34.9604, 47.3484, 68.2853, 106.766, 183.044, 335.328", \
            "34.1326, 43.6087, 59.2812, 85.0095, 127.595, 204.269, 356.657", \
            "41.9493, 54.3816, 74.949, 107.824, 160.314, 246.131, 399.289" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.1984, 31.6783, 52.3819, 93.0183, 174.594, 338.34, 665.855", \
            "21.319, 31.6733, 52.1876, 93.014, 174.665, 338.4, 665.853", \
            "22.4045, 32.2051, 52.6361, 93.1459, 174.777, 338.381, 665.83", \
            "26.5857, 35.4763, 54.7484, 94.4658, 174.929, 338.395, 665.803", \
            "35.1252, 44.5373, 62.4972, 100.022, 178.232, 338.97, 665.826", \
            "48.2935, 59.2594, 79.7052, 116.639, 190.581, 346.374, 667.316", \
            "68.534, 82.9062, 107.471, 149.704, 224.298, 371.913, 682.603" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.998, 15.506, 22.4413, 36.2189, 63.5964, 118.288, 227.561", \
            "13.7105, 17.2478, 24.2087, 38.0046, 65.4236, 120.108, 229.386", \
            "17.252, 20.8154, 27.7985, 41.6323, 69.1037, 123.776, 233.07", \
            "22.9821, 27.5415, 35.0984, 48.9363, 76.4679, 131.159, 240.478", \
            "30.9117, 37.1653, 47.3945, 63.6162, 91.2546, 145.965, 255.31", \
            "42.0152, 50.5195, 64.539, 86.6363, 120.436, 175.804, 285.117", \
            "57.6393, 69.2345, 88.4826, 118.661, 164.776, 233.958, 344.978" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.1359, 23.1514, 37.1731, 65.1902, 121.247, 232.666, 455.849", \
            "16.3503, 23.2487, 37.1985, 65.1753, 121.248, 232.679, 455.842", \
            "18.0709, 24.5301, 37.823, 65.2998, 121.174, 232.635, 455.885", \
            "23.2545, 29.0432, 41.5091, 67.3795, 121.605, 232.588, 455.887", \
            "31.7541, 39.0456, 51.5181, 75.7315, 126.731, 233.864, 455.895", \
            "45.5704, 54.6015, 70.2214, 96.397, 144.122, 245.313, 459.024", \
            "67.5104, 79.466, 99.5495, 131.928, 185.683, 281.101, 482.475" \
          );
        }

      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0548, 20.0324, 29.8248, 48.9797, 87.0156, 163.095, 315.204", \
            "16.3522, 21.4549, 31.2754, 50.5809, 88.6214, 164.721, 316.845", \
            "19.2779, 24.3744, 34.3463, 53.6691, 91.8222, 167.994, 320.146", \
            "24.2492, 30.3975, 40.563, 60.0677, 98.3362, 174.533, 326.74", \
            "30.5113, 38.7024, 52.01, 72.9553, 111.406, 187.682, 339.943", \
            "38.404, 49.3513, 67.0715, 94.9955, 137.863, 214.235, 366.527", \
            "48.1678, 62.4086, 86.1437, 123.499, 180.813, 267.675, 420.019" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.2611, 31.6467, 52.4357, 92.9155, 174.687, 338.394, 665.848", \
            "21.3083, 31.6862, 52.4054, 93.1802, 174.696, 338.347, 665.851", \
            "22.7962, 32.5635, 52.2313, 92.8627, 174.621, 338.372, 665.854", \
            "28.4027, 37.0585, 55.5453, 94.5815, 174.803, 338.391, 665.803", \
            "38.3988, 48.5935, 66.0767, 102.084, 178.792, 338.656, 665.851", \
            "52.2499, 65.386, 87.3691, 123.29, 195.151, 347.784, 666.899", \
            "73.4479, 90.0267, 118.358, 163.435, 237.828, 381.622, 686.14" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6136, 15.1909, 22.1826, 36.0012, 63.3775, 118.043, 227.314", \
            "13.2205, 16.855, 23.9105, 37.7808, 65.2176, 119.881, 229.177", \
            "16.6347, 20.3161, 27.4134, 41.3335, 68.8649, 123.543, 232.857", \
            "21.7489, 26.6907, 34.5733, 48.5616, 76.1573, 130.91, 240.258", \
            "28.8065, 35.5846, 46.37, 63.0324, 90.8394, 145.666, 255.058", \
            "38.5029, 47.909, 62.6602, 85.435, 119.803, 175.375, 284.796", \
            "52.4331, 64.8928, 85.2358, 116.493, 163.491, 233.284, 344.556" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.3837, 21.3279, 35.5357, 63.6591, 119.197, 230.777, 453.953", \
            "14.4602, 21.3758, 35.4496, 63.6227, 119.213, 230.73, 453.909", \
            "16.1738, 22.5902, 35.9083, 63.5923, 119.313, 230.668, 453.975", \
            "21.5384, 27.0778, 39.3862, 65.4314, 119.792, 230.761, 453.95", \
            "29.5387, 37.0412, 49.6324, 73.4415, 124.808, 232.007, 453.944", \
            "42.9015, 52.2508, 67.8672, 94.3432, 141.89, 242.984, 457.01", \
            "64.3261, 76.8134, 97.0749, 129.855, 183.549, 278.828, 480.228" \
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
            "9.66349, 12.1314, 16.9992, 26.6576, 45.9593, 84.2972, 161.033", \
            "11.5216, 14.0118, 18.9127, 28.5726, 47.8424, 86.2489, 162.976", \
            "15.1784, 17.7968, 22.7167, 32.4255, 51.747, 90.1611, 166.881", \
            "20.3449, 24.0748, 30.1699, 40.1512, 59.4644, 97.9095, 174.683", \
            "27.034, 32.3066, 40.9363, 54.3879, 74.9412, 113.5, 190.3", \
            "35.2622, 42.7395, 54.9831, 74.0662, 102.52, 144.576, 221.561", \
            "44.9721, 55.2574, 72.3919, 99.4383, 139.829, 198.578, 283.886" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7536, 18.9768, 29.5128, 50.6684, 92.7186, 176.728, 345.12", \
            "14.328, 19.3229, 29.5846, 50.7479, 92.593, 176.775, 345.123", \
            "16.7687, 21.3832, 30.9815, 51.2275, 92.8079, 176.761, 345.123", \
            "22.977, 27.1372, 35.9856, 54.795, 94.2522, 176.857, 345.125", \
            "33.0164, 38.6741, 48.2529, 65.3241, 102.157, 180.907, 345.379", \
            "47.8763, 55.9507, 68.7836, 90.0595, 124.683, 197.297, 353.822", \
            "70.1345, 81.4771, 99.2896, 128.357, 172.534, 242.444, 387.582" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8403, 16.3881, 23.3564, 37.1719, 64.6442, 119.37, 228.862", \
            "14.2719, 17.8468, 24.8441, 38.7032, 66.1717, 120.97, 230.464", \
            "17.0601, 20.6603, 27.7189, 41.6101, 69.1675, 123.937, 233.454", \
            "21.5625, 25.8248, 33.4055, 47.3537, 74.9631, 129.823, 239.358", \
            "28.48, 33.8322, 42.97, 58.6472, 86.5984, 141.524, 251.103", \
            "38.492, 45.7254, 57.5904, 77.0194, 109.069, 165.04, 274.688", \
            "52.6627, 62.5742, 79.0011, 104.711, 144.909, 209.767, 321.853" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.1327, 23.1473, 37.215, 65.3144, 121.074, 232.618, 455.869", \
            "16.2401, 23.1768, 37.1551, 65.1539, 121.253, 232.68, 455.83", \
            "17.2928, 23.9317, 37.6627, 65.4343, 121.04, 232.558, 455.892", \
            "20.8257, 26.9382, 39.968, 66.8306, 121.685, 232.672, 455.858", \
            "27.6066, 34.3578, 47.2485, 72.2712, 124.997, 233.81, 455.892", \
            "39.5604, 47.4787, 61.6649, 87.5154, 136.87, 241.602, 458.652", \
            "60.0505, 70.063, 86.7815, 116.299, 168.188, 266.486, 474.686" \
          );
        }

      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.494052;
      rise_capacitance : 0.494052;
      rise_capacitance_range (0.341867, 0.494052);
      fall_capacitance : 0.493484;
      fall_capacitance_range (0.349444, 0.493484);
      max_transition : 320;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.530049;
      rise_capacitance : 0.530049;
      rise_capacitance_range (0.324913, 0.530049);
      fall_capacitance : 0.515952;
      fall_capacitance_range (0.325079, 0.515952);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.514397;
      rise_capacitance : 0.514397;
      rise_capacitance_range (0.405592, 0.514397);
      fall_capacitance : 0.500541;
      fall_capacitance_range (0.400481, 0.500541);
      max_transition : 320;
    }
  }
}
