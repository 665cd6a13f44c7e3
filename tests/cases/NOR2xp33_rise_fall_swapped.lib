/*
  FAULT written by tests/cases/make_faults.py from NOR2xp33.lib: cell_rise and cell_fall swapped on A->Y.
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_TT_NOR2xp33) {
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
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7098, 15.0954, 23.766, 41.1008, 75.3588, 144.075, 281.519", \
            "12.1663, 16.5551, 25.2771, 42.5882, 76.903, 145.598, 283.066", \
            "14.7691, 19.3182, 28.0937, 45.4152, 79.8041, 148.521, 285.97", \
            "18.51, 24.0399, 33.5247, 51.0123, 85.4027, 154.18, 291.664", \
            "23.5948, 30.7015, 42.3656, 61.7975, 96.6077, 165.465, 302.965", \
            "29.7418, 39.5133, 54.8318, 78.9682, 118.294, 187.88, 325.551", \
            "36.7135, 50.1554, 71.0996, 103.012, 152.077, 231.237, 370.431" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0428, 24.4731, 42.8176, 80.0192, 153.252, 300.292, 594.633", \
            "15.4691, 24.5452, 43.0904, 79.926, 153.217, 300.272, 594.61", \
            "16.7521, 25.5175, 43.6945, 79.8808, 153.154, 300.249, 594.61", \
            "20.6282, 28.9997, 45.9966, 81.5697, 153.599, 300.302, 594.63", \
            "27.2887, 36.4796, 53.4197, 86.7912, 156.923, 301.09, 594.622", \
            "38.6114, 49.6771, 68.9098, 102.519, 168.905, 308.565, 596.514", \
            "56.6195, 70.4324, 93.6249, 132.105, 200.518, 332.849, 611.585" \
          );
        }

        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3018, 14.0668, 21.5027, 36.2935, 65.7659, 124.498, 241.925", \
            "12.1121, 15.9004, 23.3595, 38.1666, 67.6557, 126.396, 243.827", \
            "15.7534, 19.6285, 27.1165, 41.9458, 71.4596, 130.214, 247.652", \
            "21.3569, 26.4681, 34.6716, 49.5205, 79.0803, 137.864, 255.334", \
            "29.2611, 36.2967, 47.4363, 64.6994, 94.3651, 153.199, 270.7", \
            "40.4073, 50.0823, 65.5059, 89.088, 124.642, 183.924, 301.51", \
            "56.2768, 69.5809, 90.9103, 123.542, 172.246, 244.509, 363.151" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.2331, 20.6765, 35.5517, 65.6261, 125.178, 243.776, 481.599", \
            "13.6596, 20.8942, 35.5301, 65.5615, 125.176, 243.736, 481.575", \
            "15.5863, 22.3738, 36.5394, 65.6433, 125.171, 243.764, 481.576", \
            "20.6031, 26.8719, 40.0245, 67.6626, 125.43, 243.842, 481.604", \
            "28.6578, 36.5696, 49.9677, 75.7756, 130.376, 244.863, 481.593", \
            "41.0135, 51.4013, 68.4098, 95.8889, 146.627, 255.184, 483.986", \
            "59.6828, 73.9119, 96.2343, 131.729, 187.66, 288.674, 505.023" \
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
            "10.6559, 15.0825, 23.784, 41.0944, 75.4768, 144.158, 281.581", \
            "12.24, 16.711, 25.4565, 42.8811, 77.181, 145.87, 283.322", \
            "15.401, 20.0084, 28.8256, 46.2858, 80.6212, 149.354, 286.81", \
            "19.7934, 25.9654, 35.6257, 53.135, 87.5277, 156.318, 293.799", \
            "25.5212, 33.9317, 46.9379, 66.853, 101.47, 170.293, 307.787", \
            "32.5105, 44.0903, 61.8771, 88.8352, 129.282, 198.364, 335.867", \
            "40.7386, 56.2938, 80.7348, 117.703, 172.55, 254.109, 392.158" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.1377, 24.454, 43.0577, 79.6995, 153.12, 300.252, 594.618", \
            "15.5377, 24.516, 42.9218, 80.0165, 153.192, 300.258, 594.631", \
            "17.6469, 25.8408, 43.4501, 80.021, 153.231, 300.296, 594.63", \
            "23.3249, 31.2089, 47.0654, 82.0274, 153.494, 300.298, 594.631", \
            "31.2676, 41.2024, 57.7822, 89.8331, 158.107, 301.031, 594.63", \
            "43.276, 56.2096, 76.8052, 110.753, 174.561, 310.744, 596.316", \
            "61.3498, 78.6979, 105.632, 148.18, 216.712, 344.71, 616.519" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.73394, 13.5929, 21.1188, 35.942, 65.3068, 124.007, 241.436", \
            "11.4428, 15.3505, 22.936, 37.8285, 67.2173, 125.926, 243.364", \
            "14.8454, 18.94, 26.5334, 41.5596, 71.0065, 129.745, 247.202", \
            "19.7793, 25.364, 33.9583, 49.0369, 78.5682, 137.381, 254.87", \
            "26.7174, 34.385, 46.1416, 63.946, 93.7617, 152.662, 270.209", \
            "36.3762, 47.114, 63.3744, 87.7302, 123.844, 183.308, 300.959", \
            "50.4424, 64.9075, 87.584, 121.269, 170.817, 243.68, 362.502" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5945, 19.1139, 34.122, 64.5926, 123.283, 241.991, 479.749", \
            "11.8917, 19.2176, 34.2557, 64.5905, 123.272, 241.967, 479.731", \
            "13.8571, 20.5545, 34.6552, 64.6079, 123.309, 241.986, 479.743", \
            "19.0853, 25.2733, 38.2444, 66.309, 123.789, 242.056, 479.781", \
            "26.7864, 34.8709, 48.3203, 73.9742, 128.484, 243.025, 479.777", \
            "38.7377, 49.3108, 66.6465, 94.2619, 144.871, 253.196, 482.047", \
            "56.7829, 71.6928, 94.2851, 129.594, 185.872, 286.705, 502.954" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.325624;
      rise_capacitance : 0.32392;
      rise_capacitance_range (0.265111, 0.32392);
      fall_capacitance : 0.325624;
      fall_capacitance_range (0.265989, 0.325624);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.354954;
      rise_capacitance : 0.354954;
      rise_capacitance_range (0.204783, 0.354954);
      fall_capacitance : 0.351506;
      fall_capacitance_range (0.204984, 0.351506);
      max_transition : 320;
    }
  }
}
