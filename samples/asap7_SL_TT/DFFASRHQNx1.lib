/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_SL.sp (extracted) of ASAP7 SL, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_SL_TT_DFFASRHQNx1) {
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

  cell (DFFASRHQNx1_ASAP7_75t_SL) {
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
            "35.5587, 38.8683, 44.7198, 54.9993, 73.0796, 107.262, 174.874", \
            "36.7127, 40.018, 45.8709, 56.1481, 74.2395, 108.421, 176.053", \
            "38.6473, 41.9541, 47.8081, 58.0874, 76.1912, 110.379, 177.972", \
            "41.2595, 44.5671, 50.413, 60.6795, 78.7812, 112.961, 180.588", \
            "44.6172, 47.9181, 53.7604, 64.0064, 82.0923, 116.323, 183.91", \
            "48.6295, 51.9133, 57.7491, 68.0033, 86.0898, 120.199, 187.885", \
            "52.4967, 55.7715, 61.5836, 71.8202, 89.9034, 124.057, 191.654" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.992, 20.2131, 30.22, 48.5591, 85.3658, 160.348, 313.033", \
            "15.0396, 20.2777, 30.209, 48.8449, 85.442, 160.48, 313.121", \
            "15.0004, 20.2844, 30.2164, 48.6224, 85.5388, 160.518, 313.072", \
            "14.9741, 20.2245, 30.1245, 48.8772, 85.5352, 160.385, 313.142", \
            "14.9957, 20.1642, 30.05, 48.3612, 85.5627, 160.53, 313.088", \
            "15.0473, 20.2269, 30.003, 48.774, 85.4188, 160.443, 313.109", \
            "15.049, 20.2864, 29.9804, 48.5726, 85.3112, 160.38, 312.998" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.5573, 37.3319, 43.6835, 53.8852, 70.7782, 101.061, 159.411", \
            "34.689, 38.4673, 44.8193, 55.0164, 71.8986, 102.23, 160.559", \
            "36.6878, 40.4651, 46.8099, 57.0044, 73.8925, 104.179, 162.528", \
            "39.4444, 43.1874, 49.5035, 59.676, 76.5494, 106.878, 165.209", \
            "42.9601, 46.6821, 52.9652, 63.1192, 79.9503, 110.303, 168.637", \
            "47.2932, 50.9831, 57.2372, 67.3825, 84.237, 114.415, 172.858", \
            "51.8453, 55.5141, 61.7572, 71.8887, 88.7923, 118.985, 177.433" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.2675, 21.0913, 29.5158, 44.8931, 74.3812, 132.975, 254.327", \
            "16.2513, 21.0604, 29.4719, 45.0575, 74.5656, 133.214, 254.26", \
            "16.2628, 21.0646, 29.424, 44.827, 74.4413, 132.967, 254.326", \
            "16.2036, 21.0054, 29.3448, 44.9302, 74.5129, 133.182, 254.246", \
            "16.2049, 20.902, 29.181, 44.7734, 74.2036, 133.148, 254.214", \
            "16.2455, 21.0878, 29.3296, 44.5773, 73.9058, 132.793, 254.3", \
            "16.695, 21.3192, 29.5586, 44.8263, 73.9191, 133.01, 254.352" \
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
            "33.2736, 36.2776, 41.5446, 50.8971, 68.2903, 102.214, 169.87", \
            "34.5601, 37.5673, 42.8245, 52.1779, 69.5753, 103.544, 171.145", \
            "36.9756, 39.9761, 45.2288, 54.5787, 71.9828, 105.927, 173.58", \
            "41.0858, 44.0837, 49.3359, 58.6904, 76.0524, 110.026, 177.669", \
            "48.2505, 51.214, 56.4616, 65.736, 83.1571, 117.076, 184.758", \
            "60.7802, 63.771, 69.0025, 78.3169, 95.7239, 129.62, 197.27", \
            "82.8436, 85.8579, 91.1161, 100.432, 117.808, 151.739, 219.389" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2653, 18.0395, 27.2401, 45.6545, 82.6289, 158.502, 312.218", \
            "13.2566, 18.0227, 27.2797, 45.4804, 82.4994, 158.664, 312.208", \
            "13.1891, 18.0564, 27.2092, 45.4341, 82.3978, 158.523, 312.279", \
            "13.185, 18.0731, 27.31, 45.6964, 82.6526, 158.554, 312.276", \
            "13.2097, 17.9199, 26.9484, 45.4924, 82.4346, 158.481, 312.269", \
            "13.4789, 18.1336, 27.1654, 45.4404, 82.806, 158.593, 312.225", \
            "13.7892, 18.4929, 27.4694, 45.9844, 82.6643, 158.643, 312.172" \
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
            "33.2565, 36.265, 41.5265, 50.885, 68.2719, 102.228, 169.862", \
            "34.5487, 37.5547, 42.81, 52.1619, 69.5634, 103.525, 171.137", \
            "36.969, 39.9698, 45.2143, 54.5869, 71.9756, 105.945, 173.576", \
            "41.0848, 44.0775, 49.3323, 58.681, 76.0518, 110.014, 177.674", \
            "48.249, 51.2121, 56.4569, 65.7316, 83.1469, 117.089, 184.762", \
            "60.7773, 63.7678, 68.9998, 78.3138, 95.7227, 129.62, 197.273", \
            "82.8439, 85.858, 91.1161, 100.432, 117.809, 151.742, 219.4" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2601, 18.0302, 27.2939, 45.7388, 82.4265, 158.627, 312.237", \
            "13.249, 18.0388, 27.27, 45.3978, 82.5054, 158.652, 312.217", \
            "13.1883, 18.0385, 27.1676, 45.7226, 82.4371, 158.659, 312.259", \
            "13.1851, 18.0546, 27.309, 45.6171, 82.657, 158.51, 312.298", \
            "13.2101, 17.9195, 26.967, 45.5669, 82.5105, 158.449, 312.289", \
            "13.4788, 18.1332, 27.1649, 45.4402, 82.8087, 158.6, 312.237", \
            "13.7886, 18.4924, 27.4689, 45.9858, 82.6664, 158.649, 312.186" \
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
            "41.4244, 44.5701, 50.0716, 59.7937, 77.5122, 111.584, 179.175", \
            "42.2293, 45.3733, 50.8663, 60.5991, 78.3231, 112.389, 179.992", \
            "43.494, 46.6383, 52.1302, 61.8631, 79.5531, 113.661, 181.255", \
            "45.2526, 48.3966, 53.8891, 63.6111, 81.3248, 115.406, 183.01", \
            "47.4347, 50.5401, 55.9814, 65.5938, 83.3131, 117.367, 185.015", \
            "49.0221, 52.1697, 57.7058, 67.4326, 85.1075, 119.052, 186.658", \
            "47.4783, 50.8336, 56.4905, 66.3622, 84.1754, 118.204, 185.787" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.3858, 19.3327, 28.8303, 47.2723, 84.025, 159.606, 312.799", \
            "14.457, 19.329, 28.8267, 47.0052, 84.0639, 159.564, 312.808", \
            "14.4636, 19.3344, 28.824, 46.9489, 83.9784, 159.601, 312.799", \
            "14.4971, 19.3291, 28.8489, 47.0735, 83.7717, 159.574, 312.808", \
            "14.321, 19.2048, 28.6022, 46.9666, 83.6928, 159.507, 312.827", \
            "15.3729, 20.2731, 29.394, 47.2008, 84.2425, 159.626, 312.718", \
            "16.2728, 21.1063, 30.4298, 48.4441, 84.8871, 160.022, 312.739" \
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
            "41.4244, 44.5701, 50.0716, 59.7937, 77.5122, 111.584, 179.175", \
            "42.2293, 45.3733, 50.8663, 60.5991, 78.3231, 112.389, 179.992", \
            "43.494, 46.6383, 52.1302, 61.8631, 79.5531, 113.661, 181.255", \
            "45.2526, 48.3966, 53.8891, 63.6111, 81.3248, 115.406, 183.01", \
            "48.2505, 51.214, 56.4616, 65.736, 83.3131, 117.367, 185.015", \
            "60.7802, 63.771, 69.0025, 78.3169, 95.7239, 129.62, 197.273", \
            "82.8439, 85.858, 91.1161, 100.432, 117.809, 151.742, 219.4" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.3858, 19.3327, 28.8303, 47.2723, 84.025, 159.606, 312.799", \
            "14.457, 19.329, 28.8267, 47.0052, 84.0639, 159.564, 312.808", \
            "14.4636, 19.3344, 28.824, 46.9489, 83.9784, 159.601, 312.799", \
            "14.4971, 19.3291, 28.8489, 47.0735, 83.7717, 159.574, 312.808", \
            "14.321, 19.2048, 28.6022, 46.9666, 83.6928, 159.507, 312.827", \
            "15.3729, 20.2731, 29.394, 47.2008, 84.2425, 159.626, 312.718", \
            "16.2728, 21.1063, 30.4298, 48.4441, 84.8871, 160.022, 312.739" \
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
            "23.6266, 26.6363, 31.8946, 41.2509, 58.6554, 92.6403, 160.255", \
            "23.7936, 26.798, 32.0447, 41.4173, 58.8139, 92.8021, 160.412", \
            "24.2289, 27.2187, 32.4627, 41.7927, 59.1994, 93.1805, 160.784", \
            "25.08, 28.086, 33.3414, 42.7321, 60.1676, 94.148, 161.78", \
            "26.7322, 29.8459, 35.2322, 44.6823, 62.1773, 96.24, 163.899", \
            "28.9488, 32.2548, 37.9439, 47.8284, 65.7912, 99.9989, 167.785", \
            "30.6076, 34.2334, 40.3637, 51.0567, 70.1349, 105.806, 174.3" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2936, 18.0742, 27.2945, 45.4982, 82.3792, 158.675, 312.231", \
            "13.192, 18.0651, 27.2454, 45.6585, 82.7225, 158.673, 312.214", \
            "13.2968, 18.104, 27.3464, 45.348, 82.3914, 158.652, 312.21", \
            "13.7699, 18.4707, 27.5938, 45.8871, 83.039, 158.726, 312.333", \
            "15.097, 19.6977, 28.6622, 46.7474, 83.7017, 159.118, 312.58", \
            "17.7079, 22.5848, 31.7221, 49.4892, 85.945, 160.889, 313.52", \
            "22.4469, 27.1122, 36.7654, 55.2988, 91.9565, 166.027, 317.356" \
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
            "23.7351, 26.7409, 32.0003, 41.3636, 58.7653, 92.7504, 160.367", \
            "23.9011, 26.9116, 32.1739, 41.5091, 58.8926, 92.9253, 160.542", \
            "24.3785, 27.3625, 32.5983, 41.9492, 59.3546, 93.3397, 160.964", \
            "25.2774, 28.2816, 33.5379, 42.9286, 60.3692, 94.3531, 161.983", \
            "26.9897, 30.0973, 35.4795, 44.9363, 62.419, 96.4857, 164.142", \
            "29.2807, 32.5899, 38.266, 48.1394, 66.0966, 100.3, 168.095", \
            "31.0375, 34.6454, 40.7791, 51.4557, 70.5316, 106.168, 174.655" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1516, 18.0444, 27.2666, 45.5935, 82.4693, 158.675, 312.233", \
            "13.2551, 18.0314, 27.2891, 45.1466, 82.7561, 158.664, 312.212", \
            "13.2028, 18.0495, 27.2053, 45.5567, 82.5232, 158.675, 312.275", \
            "13.6844, 18.4518, 27.4946, 45.8686, 83.0234, 158.742, 312.334", \
            "14.9687, 19.6433, 28.6566, 46.7147, 83.7039, 159.146, 312.591", \
            "17.6455, 22.3406, 31.5709, 49.4428, 85.8933, 160.853, 313.521", \
            "22.3309, 27.1879, 36.6821, 55.1302, 91.9218, 166.016, 317.342" \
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
            "26.968, 30.1074, 35.6074, 45.3213, 63.0409, 97.094, 164.703", \
            "27.3645, 30.5062, 35.9949, 45.7028, 63.3921, 97.4828, 165.095", \
            "28.3583, 31.4967, 36.978, 46.6854, 64.3911, 98.4643, 166.047", \
            "30.211, 33.3599, 38.8775, 48.6345, 66.3144, 100.377, 167.987", \
            "33.08, 36.2784, 41.8175, 51.6246, 69.4332, 103.637, 171.22", \
            "36.9895, 40.3519, 46.1304, 56.1758, 74.2478, 108.557, 176.27", \
            "41.2224, 44.869, 51.0399, 61.6256, 80.603, 115.776, 183.896" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.3233, 19.1987, 28.8185, 46.8676, 83.8534, 159.544, 312.82", \
            "14.3253, 19.287, 28.8294, 47.3735, 84.1608, 159.558, 312.85", \
            "14.4078, 19.3623, 28.8513, 47.1247, 83.9061, 159.67, 312.831", \
            "14.7861, 19.77, 28.9788, 47.5568, 84.371, 159.586, 312.861", \
            "15.6386, 20.65, 29.889, 47.8752, 84.9603, 160.132, 313.088", \
            "17.8903, 22.7414, 32.1031, 50.4699, 86.5645, 161.319, 313.722", \
            "21.6894, 26.5236, 35.9987, 54.8293, 90.9077, 165.041, 316.369" \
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
            "26.968, 30.1074, 35.6074, 45.3213, 63.0409, 97.094, 164.703", \
            "27.3645, 30.5062, 35.9949, 45.7028, 63.3921, 97.4828, 165.095", \
            "28.3583, 31.4967, 36.978, 46.6854, 64.3911, 98.4643, 166.047", \
            "30.211, 33.3599, 38.8775, 48.6345, 66.3144, 100.377, 167.987", \
            "33.08, 36.2784, 41.8175, 51.6246, 69.4332, 103.637, 171.22", \
            "36.9895, 40.3519, 46.1304, 56.1758, 74.2478, 108.557, 176.27", \
            "41.2224, 44.869, 51.0399, 61.6256, 80.603, 115.776, 183.896" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.3233, 19.1987, 28.8185, 46.8676, 83.8534, 159.544, 312.82", \
            "14.3253, 19.287, 28.8294, 47.3735, 84.1608, 159.558, 312.85", \
            "14.4078, 19.3623, 28.8513, 47.1247, 83.9061, 159.67, 312.831", \
            "14.7861, 19.77, 28.9788, 47.5568, 84.371, 159.586, 312.861", \
            "15.6386, 20.65, 29.889, 47.8752, 84.9603, 160.132, 313.088", \
            "17.8903, 22.7414, 32.1031, 50.4699, 86.5645, 161.319, 313.722", \
            "22.4469, 27.1879, 36.7654, 55.2988, 91.9565, 166.027, 317.356" \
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
            "20.9685, 23.7382, 28.4169, 36.5627, 51.5235, 80.7626, 138.845", \
            "21.7881, 24.5569, 29.2325, 37.3856, 52.3556, 81.5799, 139.687", \
            "23.2993, 26.0547, 30.721, 38.8639, 53.853, 83.0637, 141.141", \
            "25.8722, 28.6745, 33.398, 41.5804, 56.5587, 85.8032, 143.888", \
            "30.212, 33.1218, 37.9648, 46.3073, 61.3636, 90.629, 148.766", \
            "37.4109, 40.5747, 45.825, 54.5507, 70.0384, 99.3966, 157.606", \
            "49.032, 52.6403, 58.451, 68.135, 84.6561, 115.023, 173.668" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.0637, 14.8602, 22.278, 36.8872, 66.9648, 127.712, 251.253", \
            "11.0577, 14.8593, 22.2221, 36.9213, 66.9492, 127.792, 251.236", \
            "11.137, 14.9174, 22.3751, 36.8426, 66.6913, 127.632, 251.28", \
            "11.9039, 15.5401, 22.8563, 37.3376, 67.2378, 127.824, 251.213", \
            "13.4636, 17.0186, 24.0985, 38.2782, 67.5792, 128.089, 251.495", \
            "16.7648, 20.4329, 27.2758, 41.3522, 70.157, 129.594, 252.108", \
            "22.4964, 26.2298, 33.4191, 47.4511, 75.5613, 134.111, 254.972" \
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
            "21.9956, 25.0427, 30.0841, 38.3987, 53.3378, 82.4907, 140.604", \
            "22.8336, 25.8776, 30.9187, 39.2356, 54.2101, 83.3644, 141.453", \
            "24.3889, 27.4111, 32.437, 40.7442, 55.7178, 84.8836, 142.972", \
            "27.1561, 30.239, 35.2807, 43.5792, 58.4967, 87.6395, 145.755", \
            "31.8704, 35.0113, 40.096, 48.4196, 63.3139, 92.4407, 150.539", \
            "39.797, 43.0678, 48.1796, 56.4228, 71.2606, 100.237, 158.319", \
            "52.3805, 55.6994, 60.6856, 68.7258, 83.349, 112.108, 169.932" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.4189, 16.2493, 23.5296, 37.7379, 67.3345, 127.632, 251.132", \
            "12.3943, 16.3215, 23.4809, 37.7834, 66.9822, 127.585, 251.131", \
            "12.4808, 16.3709, 23.6605, 37.8253, 67.0287, 127.663, 251.114", \
            "13.3386, 17.1053, 24.1668, 38.0346, 67.4868, 127.802, 251.117", \
            "14.9807, 18.6304, 25.3751, 38.913, 67.6375, 127.851, 251.226", \
            "18.2386, 21.5659, 27.7493, 40.813, 68.8298, 128.227, 251.276", \
            "23.1277, 26.0279, 31.7353, 43.4455, 69.8486, 128.586, 251.445" \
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
            "21.1944, 23.9486, 28.6216, 36.7546, 51.6955, 80.9447, 139.04", \
            "22.0335, 24.7884, 29.4604, 37.5942, 52.5326, 81.783, 139.886", \
            "23.5716, 26.3188, 30.9732, 39.0996, 54.0514, 83.2642, 141.393", \
            "26.1818, 28.974, 33.6783, 41.8458, 56.8174, 86.0331, 144.135", \
            "30.544, 33.438, 38.2725, 46.603, 61.6305, 90.8697, 149.032", \
            "37.8047, 40.949, 46.1636, 54.8845, 70.3483, 99.6904, 157.907", \
            "49.5071, 53.0999, 58.8593, 68.5482, 85.0474, 115.373, 174.003" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.0436, 14.7929, 22.1971, 36.9148, 66.9855, 127.817, 251.263", \
            "11.0307, 14.8399, 22.2137, 36.9089, 66.9881, 127.736, 251.295", \
            "11.1006, 14.8977, 22.3323, 36.8674, 66.9644, 127.82, 251.177", \
            "11.8324, 15.5229, 22.8382, 37.1447, 67.1398, 127.904, 251.193", \
            "13.5225, 17.1125, 24.1431, 38.2781, 67.485, 128.16, 251.503", \
            "16.7289, 20.4486, 27.3508, 41.3875, 70.1428, 129.571, 252.102", \
            "22.5979, 26.4155, 33.5529, 47.5897, 75.4863, 134.065, 254.942" \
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
            "22.2162, 25.2529, 30.2843, 38.586, 53.5241, 82.6807, 140.805", \
            "23.0624, 26.1022, 31.1311, 39.4299, 54.3949, 83.5472, 141.67", \
            "24.6487, 27.6632, 32.6738, 40.9729, 55.9423, 85.1062, 143.197", \
            "27.4679, 30.5304, 35.5565, 43.8388, 58.7614, 87.8893, 145.993", \
            "32.2301, 35.3513, 40.4069, 48.7106, 63.5991, 92.7424, 150.807", \
            "40.1853, 43.4187, 48.4847, 56.7065, 71.5323, 100.514, 158.583", \
            "52.8106, 56.0837, 61.0042, 69.0367, 83.6423, 112.397, 170.232" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.3717, 16.2596, 23.5361, 37.7546, 67.383, 127.732, 251.129", \
            "12.4049, 16.2623, 23.4632, 37.797, 67.4221, 127.752, 251.121", \
            "12.4186, 16.2546, 23.4692, 37.7791, 66.982, 127.642, 251.113", \
            "13.276, 16.9965, 23.9994, 38.081, 67.3279, 127.629, 251.137", \
            "15.0575, 18.5612, 25.3218, 38.8565, 67.6251, 127.805, 251.225", \
            "18.2358, 21.3719, 27.6152, 40.6788, 68.6563, 128.194, 251.278", \
            "23.0587, 25.9524, 31.4813, 43.1324, 69.7527, 128.595, 251.439" \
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
            "21.8165, 24.7217, 29.6649, 38.1477, 53.5183, 82.8054, 140.96", \
            "23.0132, 25.9263, 30.8573, 39.3691, 54.7204, 84.0187, 142.139", \
            "25.3411, 28.2481, 33.1822, 41.6907, 57.0463, 86.377, 144.494", \
            "29.0814, 32.0282, 37.009, 45.586, 60.9557, 90.3141, 148.426", \
            "34.5417, 37.5671, 42.6838, 51.3791, 66.8448, 96.3499, 154.455", \
            "42.7425, 45.9944, 51.3612, 60.3857, 76.1288, 105.689, 163.904", \
            "55.0701, 58.6521, 64.576, 74.2429, 90.8133, 120.888, 179.275" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.763, 15.6916, 23.458, 38.291, 68.1407, 128.732, 251.966", \
            "11.7864, 15.7791, 23.4306, 38.353, 68.0961, 128.675, 251.954", \
            "11.9703, 15.9263, 23.5681, 38.4386, 68.0807, 128.881, 251.942", \
            "12.7374, 16.6593, 24.1566, 38.971, 68.579, 128.867, 251.86", \
            "14.1611, 18.0114, 25.3743, 39.8038, 69.3253, 129.502, 252.106", \
            "16.9267, 20.6565, 28.0063, 42.0718, 70.93, 130.414, 252.683", \
            "21.7181, 25.6941, 32.834, 46.9114, 75.1444, 133.32, 254.595" \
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
            "23.441, 26.874, 32.7227, 42.0582, 57.8516, 87.3793, 145.543", \
            "24.6264, 28.0549, 33.8985, 43.2394, 59.0412, 88.562, 146.725", \
            "26.9752, 30.3948, 36.2291, 45.5696, 61.3601, 90.8913, 149.056", \
            "30.8722, 34.3021, 40.1395, 49.4563, 65.2283, 94.7325, 152.9", \
            "36.561, 40.0113, 45.8082, 55.1068, 70.865, 100.346, 158.508", \
            "45.3788, 49.0909, 55.15, 64.6661, 80.5515, 109.991, 168.163", \
            "58.8554, 62.9725, 69.6322, 79.6317, 95.7159, 125.104, 183.063" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.8775, 18.3411, 26.4152, 41.0678, 70.4957, 130.015, 252.227", \
            "13.9164, 18.3751, 26.333, 41.2815, 70.0967, 130.024, 252.271", \
            "14.0898, 18.5206, 26.5414, 41.2807, 70.3997, 130.032, 252.276", \
            "14.8585, 19.2457, 26.9431, 41.6387, 70.5957, 130.035, 252.275", \
            "16.2211, 20.4397, 27.7694, 42.1134, 70.6247, 130.008, 252.337", \
            "19.4119, 23.4221, 30.7686, 44.5564, 72.2379, 130.853, 252.595", \
            "25.0663, 29.0702, 36.0202, 48.996, 75.8408, 132.394, 253.057" \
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
            "23.441, 26.874, 32.7227, 42.0582, 57.8516, 87.3793, 145.543", \
            "24.6264, 28.0549, 33.8985, 43.2394, 59.0412, 88.562, 146.725", \
            "26.9752, 30.3948, 36.2291, 45.5696, 61.3601, 90.8913, 149.056", \
            "30.8722, 34.3021, 40.1395, 49.4563, 65.2283, 94.7325, 152.9", \
            "36.561, 40.0113, 45.8082, 55.1068, 70.865, 100.346, 158.508", \
            "45.3788, 49.0909, 55.15, 64.6661, 80.5515, 109.991, 168.163", \
            "58.8554, 62.9725, 69.6322, 79.6317, 95.7159, 125.104, 183.063" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.8775, 18.3411, 26.4152, 41.0678, 70.4957, 130.015, 252.227", \
            "13.9164, 18.3751, 26.333, 41.2815, 70.0967, 130.024, 252.271", \
            "14.0898, 18.5206, 26.5414, 41.2807, 70.3997, 130.032, 252.276", \
            "14.8585, 19.2457, 26.9431, 41.6387, 70.5957, 130.035, 252.275", \
            "16.2211, 20.4397, 27.7694, 42.1134, 70.6247, 130.008, 252.337", \
            "19.4119, 23.4221, 30.7686, 44.5564, 72.2379, 130.853, 252.683", \
            "25.0663, 29.0702, 36.0202, 48.996, 75.8408, 134.111, 254.972" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.490101;
      rise_capacitance : 0.490101;
      rise_capacitance_range (0.487341, 0.490101);
      fall_capacitance : 0.488023;
      fall_capacitance_range (0.486554, 0.488023);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.611491;
      rise_capacitance : 0.611491;
      rise_capacitance_range (0.49856, 0.611491);
      fall_capacitance : 0.607501;
      fall_capacitance_range (0.496854, 0.607501);
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.802091;
      rise_capacitance : 0.800724;
      rise_capacitance_range (0.672779, 0.800724);
      fall_capacitance : 0.802091;
      fall_capacitance_range (0.65633, 0.802091);
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.15853;
      rise_capacitance : 1.15853;
      rise_capacitance_range (0.91707, 1.15853);
      fall_capacitance : 1.15775;
      fall_capacitance_range (0.90009, 1.15775);
      max_transition : 320;
    }
  }
}
