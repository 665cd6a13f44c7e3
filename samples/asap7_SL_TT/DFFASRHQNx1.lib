/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_SL.sp (extracted) of ASAP7 SL, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_SL_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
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
            "35.5587, 38.8683, 44.7198, 54.9993, 73.0796, 107.249, 174.876", \
            "36.7127, 40.018, 45.8709, 56.1481, 74.2395, 108.421, 176.051", \
            "38.6473, 41.9541, 47.8081, 58.0874, 76.1912, 110.379, 177.969", \
            "41.2595, 44.5671, 50.4132, 60.6715, 78.7815, 112.962, 180.581", \
            "44.6173, 47.9198, 53.762, 64.0065, 82.0924, 116.323, 183.908", \
            "48.6217, 51.9133, 57.7491, 68.0033, 86.09, 120.199, 187.885", \
            "52.4967, 55.7715, 61.5837, 71.8202, 89.9035, 124.057, 191.654" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.992, 20.214, 30.22, 48.5592, 85.3659, 160.388, 313.045", \
            "15.0396, 20.2776, 30.2091, 48.8446, 85.4418, 160.479, 313.11", \
            "15.0004, 20.2844, 30.2164, 48.6222, 85.5383, 160.519, 313.055", \
            "14.9741, 20.2245, 30.1257, 48.9131, 85.5356, 160.386, 313.127", \
            "14.9957, 20.1632, 30.05, 48.3612, 85.5627, 160.527, 313.078", \
            "15.0489, 20.2269, 30.003, 48.774, 85.4188, 160.443, 313.094", \
            "15.0489, 20.2864, 29.9793, 48.5726, 85.3113, 160.38, 312.985" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.5573, 37.3319, 43.6835, 53.8852, 70.7782, 101.061, 159.411", \
            "34.689, 38.4673, 44.8193, 55.0164, 71.8986, 102.23, 160.559", \
            "36.6878, 40.4651, 46.8099, 57.0044, 73.8925, 104.179, 162.528", \
            "39.4468, 43.1872, 49.5035, 59.676, 76.5494, 106.878, 165.209", \
            "42.9602, 46.6838, 52.9652, 63.1192, 79.9503, 110.303, 168.637", \
            "47.2932, 50.9831, 57.2357, 67.3837, 84.2371, 114.415, 172.857", \
            "51.8453, 55.5141, 61.7572, 71.8887, 88.7923, 118.985, 177.433" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.2675, 21.0913, 29.5077, 44.8931, 74.3813, 132.975, 254.327", \
            "16.2513, 21.0604, 29.4719, 45.0575, 74.5656, 133.214, 254.26", \
            "16.2628, 21.0646, 29.424, 44.827, 74.4414, 132.967, 254.326", \
            "16.2038, 21.0054, 29.3447, 44.9302, 74.5129, 133.182, 254.246", \
            "16.204, 20.9016, 29.181, 44.7734, 74.2036, 133.148, 254.214", \
            "16.2456, 21.0877, 29.3298, 44.577, 73.9058, 132.793, 254.3", \
            "16.695, 21.3192, 29.5586, 44.8261, 73.9189, 133.01, 254.352" \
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
            "33.2736, 36.2778, 41.5446, 50.8972, 68.2904, 102.214, 169.87", \
            "34.5601, 37.5673, 42.8244, 52.1777, 69.5753, 103.544, 171.145", \
            "36.9756, 39.9756, 45.229, 54.5787, 71.9828, 105.927, 173.58", \
            "41.0875, 44.0846, 49.3381, 58.6877, 76.0477, 110.026, 177.67", \
            "48.2505, 51.2141, 56.4617, 65.736, 83.1565, 117.076, 184.758", \
            "60.7803, 63.771, 69.0025, 78.317, 95.7226, 129.62, 197.269", \
            "82.8436, 85.8579, 91.1161, 100.432, 117.808, 151.739, 219.391" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2653, 18.0396, 27.2431, 45.6555, 82.6245, 158.501, 312.207", \
            "13.2566, 18.0226, 27.2794, 45.4768, 82.4996, 158.664, 312.195", \
            "13.1882, 18.0566, 27.2071, 45.4342, 82.3983, 158.524, 312.27", \
            "13.1852, 18.0731, 27.3103, 45.7024, 82.6748, 158.555, 312.269", \
            "13.2097, 17.9199, 26.9484, 45.4924, 82.4328, 158.481, 312.259", \
            "13.479, 18.1336, 27.1654, 45.4404, 82.805, 158.593, 312.211", \
            "13.7892, 18.4929, 27.4694, 45.9843, 82.6642, 158.639, 312.159" \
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
            "33.2565, 36.265, 41.5264, 50.8849, 68.2719, 102.203, 169.863", \
            "34.5487, 37.5547, 42.81, 52.1618, 69.5634, 103.526, 171.137", \
            "36.9693, 39.9698, 45.2143, 54.5869, 71.9756, 105.945, 173.576", \
            "41.0829, 44.0775, 49.3322, 58.6808, 76.052, 110.014, 177.674", \
            "48.249, 51.2118, 56.457, 65.7315, 83.1468, 117.088, 184.762", \
            "60.7773, 63.7678, 68.9998, 78.3138, 95.7215, 129.62, 197.272", \
            "82.8439, 85.858, 91.1161, 100.432, 117.809, 151.743, 219.4" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2601, 18.0301, 27.2939, 45.7389, 82.427, 158.501, 312.227", \
            "13.249, 18.0388, 27.2697, 45.3974, 82.5055, 158.652, 312.204", \
            "13.189, 18.0386, 27.1683, 45.7222, 82.437, 158.66, 312.249", \
            "13.1845, 18.0546, 27.309, 45.6129, 82.6572, 158.509, 312.278", \
            "13.2101, 17.9193, 26.9673, 45.5676, 82.511, 158.444, 312.279", \
            "13.4788, 18.1332, 27.1649, 45.4402, 82.8077, 158.599, 312.223", \
            "13.7886, 18.4924, 27.4689, 45.9858, 82.6664, 158.646, 312.18" \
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
            "41.424, 44.5695, 50.0715, 59.7937, 77.5122, 111.584, 179.175", \
            "42.2293, 45.3726, 50.8664, 60.5991, 78.3231, 112.388, 179.992", \
            "43.4939, 46.6376, 52.1302, 61.863, 79.5531, 113.661, 181.255", \
            "45.2525, 48.3959, 53.8891, 63.6111, 81.3245, 115.406, 183.009", \
            "47.4347, 50.5408, 55.9814, 65.5938, 83.3128, 117.367, 185.014", \
            "49.0221, 52.174, 57.7058, 67.4319, 85.1075, 119.052, 186.661", \
            "47.5041, 50.8524, 56.5195, 66.3852, 84.1807, 118.216, 185.81" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.4523, 19.3316, 28.8303, 47.2739, 84.0796, 159.606, 312.797", \
            "14.4622, 19.3279, 28.8268, 47.0222, 84.0637, 159.562, 312.806", \
            "14.4636, 19.3333, 28.8511, 47.0289, 84.0151, 159.601, 312.799", \
            "14.4971, 19.3616, 28.8489, 47.0735, 83.7875, 159.587, 312.807", \
            "14.3415, 19.2049, 28.6022, 46.9665, 83.7688, 159.524, 312.826", \
            "15.3729, 20.2763, 29.394, 47.2578, 84.2424, 159.64, 312.717", \
            "16.3221, 21.1503, 30.5375, 48.445, 84.8872, 160.024, 312.738" \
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
            "41.424, 44.5695, 50.0715, 59.7937, 77.5122, 111.584, 179.175", \
            "42.2293, 45.3726, 50.8664, 60.5991, 78.3231, 112.388, 179.992", \
            "43.4939, 46.6376, 52.1302, 61.863, 79.5531, 113.661, 181.255", \
            "45.2525, 48.3959, 53.8891, 63.6111, 81.3245, 115.406, 183.009", \
            "48.2505, 51.2141, 56.4617, 65.736, 83.3128, 117.367, 185.014", \
            "60.7803, 63.771, 69.0025, 78.317, 95.7226, 129.62, 197.272", \
            "82.8439, 85.858, 91.1161, 100.432, 117.809, 151.743, 219.4" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.4523, 19.3316, 28.8303, 47.2739, 84.0796, 159.606, 312.797", \
            "14.4622, 19.3279, 28.8268, 47.0222, 84.0637, 159.562, 312.806", \
            "14.4636, 19.3333, 28.8511, 47.0289, 84.0151, 159.601, 312.799", \
            "14.4971, 19.3616, 28.8489, 47.0735, 83.7875, 159.587, 312.807", \
            "14.3415, 19.2049, 28.6022, 46.9665, 83.7688, 159.524, 312.826", \
            "15.3729, 20.2763, 29.394, 47.2578, 84.2424, 159.64, 312.717", \
            "16.3221, 21.1503, 30.5375, 48.445, 84.8872, 160.024, 312.738" \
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
            "23.6266, 26.6362, 31.8943, 41.2508, 58.6551, 92.6403, 160.255", \
            "23.7935, 26.798, 32.0446, 41.4171, 58.8139, 92.8021, 160.412", \
            "24.2289, 27.2187, 32.4627, 41.7926, 59.2009, 93.1643, 160.779", \
            "25.0799, 28.0859, 33.3413, 42.7321, 60.1676, 94.1481, 161.78", \
            "26.7318, 29.8459, 35.2322, 44.6823, 62.1773, 96.2394, 163.898", \
            "28.9488, 32.2549, 37.9439, 47.8284, 65.7907, 99.9989, 167.785", \
            "30.6077, 34.2335, 40.3695, 51.0567, 70.1349, 105.806, 174.297" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2936, 18.0742, 27.293, 45.4973, 82.3901, 158.675, 312.217", \
            "13.192, 18.065, 27.2454, 45.6573, 82.7223, 158.673, 312.201", \
            "13.297, 18.104, 27.3465, 45.3476, 82.639, 158.652, 312.183", \
            "13.7699, 18.4707, 27.5938, 45.887, 83.039, 158.726, 312.324", \
            "15.1006, 19.6977, 28.6649, 46.7474, 83.7017, 159.118, 312.572", \
            "17.7078, 22.5848, 31.7221, 49.4892, 85.9451, 160.889, 313.505", \
            "22.4468, 27.112, 36.7361, 55.2989, 91.9565, 166.027, 317.349" \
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
            "23.7351, 26.7408, 31.9945, 41.3635, 58.7653, 92.7504, 160.367", \
            "23.9008, 26.9115, 32.1738, 41.509, 58.8926, 92.9252, 160.541", \
            "24.3778, 27.3625, 32.5982, 41.9492, 59.3545, 93.3395, 160.96", \
            "25.2774, 28.2816, 33.5379, 42.9284, 60.3691, 94.3531, 161.983", \
            "26.9897, 30.0973, 35.4795, 44.9365, 62.419, 96.4856, 164.142", \
            "29.2802, 32.5899, 38.266, 48.1393, 66.0966, 100.3, 168.095", \
            "31.0375, 34.6454, 40.7791, 51.4557, 70.5298, 106.168, 174.655" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1516, 18.0444, 27.247, 45.5913, 82.4695, 158.675, 312.219", \
            "13.2551, 18.0314, 27.2891, 45.1475, 82.7563, 158.664, 312.198", \
            "13.1946, 18.0495, 27.2073, 45.5564, 82.5229, 158.674, 312.245", \
            "13.6844, 18.4523, 27.4946, 45.866, 83.0234, 158.742, 312.316", \
            "14.9686, 19.6433, 28.6566, 46.7148, 83.7039, 159.146, 312.574", \
            "17.6467, 22.3406, 31.5709, 49.4428, 85.8933, 160.853, 313.506", \
            "22.3309, 27.1879, 36.6821, 55.1302, 91.9221, 166.016, 317.327" \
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
            "26.968, 30.1085, 35.6073, 45.3213, 63.0408, 97.0943, 164.703", \
            "27.3645, 30.5065, 35.995, 45.7028, 63.3923, 97.483, 165.096", \
            "28.3583, 31.4967, 36.978, 46.6854, 64.3912, 98.4646, 166.047", \
            "30.211, 33.3599, 38.8775, 48.6345, 66.3148, 100.378, 167.987", \
            "33.08, 36.2784, 41.8175, 51.6246, 69.4332, 103.637, 171.22", \
            "36.9895, 40.3519, 46.1309, 56.1758, 74.248, 108.557, 176.27", \
            "41.2225, 44.869, 51.0399, 61.6258, 80.6032, 115.777, 183.896" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.3242, 19.2018, 28.8181, 46.8681, 83.8526, 159.545, 312.816", \
            "14.3272, 19.2994, 28.8296, 47.3745, 84.1612, 159.558, 312.847", \
            "14.4079, 19.3623, 28.8516, 47.1247, 83.908, 159.671, 312.825", \
            "14.7865, 19.77, 28.9827, 47.5568, 84.3732, 159.587, 312.854", \
            "15.6386, 20.65, 29.8893, 47.8752, 84.9603, 160.133, 313.086", \
            "17.8903, 22.7414, 32.0806, 50.4703, 86.5643, 161.32, 313.715", \
            "21.6883, 26.5236, 35.9987, 54.8293, 90.9077, 165.041, 316.362" \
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
            "26.968, 30.1085, 35.6073, 45.3213, 63.0408, 97.0943, 164.703", \
            "27.3645, 30.5065, 35.995, 45.7028, 63.3923, 97.483, 165.096", \
            "28.3583, 31.4967, 36.978, 46.6854, 64.3912, 98.4646, 166.047", \
            "30.211, 33.3599, 38.8775, 48.6345, 66.3148, 100.378, 167.987", \
            "33.08, 36.2784, 41.8175, 51.6246, 69.4332, 103.637, 171.22", \
            "36.9895, 40.3519, 46.1309, 56.1758, 74.248, 108.557, 176.27", \
            "41.2225, 44.869, 51.0399, 61.6258, 80.6032, 115.777, 183.896" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.3242, 19.2018, 28.8181, 46.8681, 83.8526, 159.545, 312.816", \
            "14.3272, 19.2994, 28.8296, 47.3745, 84.1612, 159.558, 312.847", \
            "14.4079, 19.3623, 28.8516, 47.1247, 83.908, 159.671, 312.825", \
            "14.7865, 19.77, 28.9827, 47.5568, 84.3732, 159.587, 312.854", \
            "15.6386, 20.65, 29.8893, 47.8752, 84.9603, 160.133, 313.086", \
            "17.8903, 22.7414, 32.0806, 50.4703, 86.5643, 161.32, 313.715", \
            "22.4468, 27.1879, 36.7361, 55.2989, 91.9565, 166.027, 317.349" \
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
            "20.9685, 23.7382, 28.4174, 36.5627, 51.5235, 80.7626, 138.845", \
            "21.7881, 24.5569, 29.2324, 37.3856, 52.3556, 81.5799, 139.687", \
            "23.3012, 26.0547, 30.721, 38.8638, 53.853, 83.064, 141.141", \
            "25.8722, 28.6745, 33.3979, 41.5805, 56.5753, 85.8032, 143.888", \
            "30.212, 33.1218, 37.9648, 46.3073, 61.3636, 90.6289, 148.766", \
            "37.4111, 40.5746, 45.825, 54.5507, 70.0384, 99.3966, 157.603", \
            "49.032, 52.6403, 58.451, 68.1347, 84.6561, 115.023, 173.668" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.0637, 14.8602, 22.2781, 36.8872, 66.9647, 127.818, 251.253", \
            "11.0577, 14.8593, 22.2239, 36.9213, 66.9492, 127.792, 251.236", \
            "11.1179, 14.9173, 22.3751, 36.8426, 66.6903, 127.631, 251.28", \
            "11.9039, 15.5401, 22.8563, 37.334, 67.0785, 127.824, 251.213", \
            "13.4636, 17.0186, 24.0986, 38.2782, 67.5784, 128.089, 251.495", \
            "16.7651, 20.4329, 27.2758, 41.3522, 70.1569, 129.594, 252.103", \
            "22.4964, 26.2298, 33.419, 47.5551, 75.5611, 134.111, 254.971" \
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
            "24.3889, 27.4111, 32.4354, 40.7441, 55.7177, 84.8837, 142.972", \
            "27.156, 30.239, 35.2807, 43.5791, 58.4969, 87.6395, 145.755", \
            "31.8704, 35.0113, 40.096, 48.4196, 63.3132, 92.4406, 150.539", \
            "39.797, 43.0678, 48.1796, 56.4229, 71.2606, 100.237, 158.314", \
            "52.3805, 55.6994, 60.6856, 68.7259, 83.349, 112.108, 169.932" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.4186, 16.2493, 23.5296, 37.7379, 67.3347, 127.632, 251.132", \
            "12.3941, 16.3216, 23.4808, 37.7833, 66.9797, 127.585, 251.131", \
            "12.4808, 16.3709, 23.5462, 37.8256, 67.0249, 127.664, 251.114", \
            "13.3379, 17.1052, 24.1667, 38.0348, 67.4863, 127.802, 251.118", \
            "14.9808, 18.6302, 25.3751, 38.913, 67.6368, 127.851, 251.226", \
            "18.2386, 21.5659, 27.7493, 40.813, 68.8298, 128.227, 251.272", \
            "23.1277, 26.0279, 31.7355, 43.4425, 69.8476, 128.586, 251.444" \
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
            "22.0334, 24.7885, 29.4604, 37.5942, 52.5326, 81.783, 139.886", \
            "23.5716, 26.3188, 30.9732, 39.0996, 54.0539, 83.2643, 141.393", \
            "26.1818, 28.974, 33.6783, 41.8458, 56.8175, 86.0331, 144.135", \
            "30.5439, 33.438, 38.2726, 46.603, 61.6305, 90.8697, 149.032", \
            "37.8053, 40.9494, 46.164, 54.885, 70.3488, 99.6908, 157.906", \
            "49.5079, 53.1008, 58.8597, 68.5488, 85.0478, 115.374, 174.003" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.0436, 14.7929, 22.1971, 36.9148, 66.9855, 127.817, 251.263", \
            "11.0307, 14.84, 22.2137, 36.9089, 66.9881, 127.736, 251.295", \
            "11.1006, 14.8977, 22.3323, 36.8674, 66.9428, 127.82, 251.177", \
            "11.8325, 15.5229, 22.8383, 37.1445, 67.1401, 127.904, 251.193", \
            "13.5217, 17.1127, 24.1432, 38.2781, 67.485, 128.16, 251.502", \
            "16.7276, 20.4486, 27.3504, 41.3874, 70.1427, 129.571, 252.101", \
            "22.5965, 26.4121, 33.5527, 47.581, 75.4865, 134.065, 254.941" \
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
            "22.1877, 25.2232, 30.2522, 38.5522, 53.5043, 82.6549, 140.745", \
            "23.0285, 26.0686, 31.0969, 39.397, 54.3574, 83.458, 141.586", \
            "24.6148, 27.6279, 32.6351, 40.929, 55.89, 85.0413, 143.114", \
            "27.4402, 30.5017, 35.5218, 43.8018, 58.7142, 87.8176, 145.939", \
            "32.2119, 35.3353, 40.386, 48.688, 63.5654, 92.707, 150.767", \
            "40.1822, 43.4158, 48.4815, 56.711, 71.5277, 100.506, 158.569", \
            "52.8106, 56.0837, 61.0043, 69.0368, 83.6423, 112.397, 170.231" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.3654, 16.2577, 23.5845, 37.6577, 67.4405, 127.798, 251.1", \
            "12.4027, 16.2411, 23.581, 37.6572, 66.9153, 127.66, 251.13", \
            "12.3739, 16.2529, 23.4687, 37.7804, 66.9878, 127.646, 251.114", \
            "13.2774, 17.0044, 24.004, 38.049, 67.3894, 127.728, 251.126", \
            "15.0697, 18.5862, 25.3249, 38.859, 67.6171, 127.793, 251.225", \
            "18.2331, 21.3783, 27.6158, 40.7009, 68.6589, 128.195, 251.271", \
            "23.0587, 25.9524, 31.4813, 43.1323, 69.7528, 128.595, 251.438" \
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
            "21.911, 24.8253, 29.7648, 38.2741, 53.6247, 82.9366, 141.093", \
            "23.0992, 26.0129, 30.9466, 39.4623, 54.8015, 84.1457, 142.29", \
            "25.4144, 28.3196, 33.2512, 41.7675, 57.1258, 86.4215, 144.594", \
            "29.1436, 32.0922, 37.0752, 45.6548, 61.0296, 90.3948, 148.523", \
            "34.5778, 37.6038, 42.7263, 51.4257, 66.8935, 96.4002, 154.527", \
            "42.7538, 46.0095, 51.3748, 60.4096, 76.1552, 105.718, 163.948", \
            "55.0834, 58.6676, 64.5947, 74.2679, 90.8316, 120.911, 179.307" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7634, 15.6951, 23.4564, 38.4881, 68.1431, 128.811, 251.967", \
            "11.815, 15.7943, 23.487, 38.5176, 68.2053, 128.895, 251.954", \
            "11.9598, 15.9294, 23.6002, 38.4322, 68.0759, 128.772, 251.955", \
            "12.7396, 16.6572, 24.1585, 38.9711, 68.5797, 128.903, 251.876", \
            "14.1572, 18.0099, 25.3954, 39.8217, 69.3537, 129.499, 252.106", \
            "16.973, 20.6295, 28.0026, 42.0802, 70.9372, 130.424, 252.685", \
            "21.7312, 25.7078, 32.843, 46.9257, 75.1645, 133.334, 254.601" \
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
            "23.4381, 26.8719, 32.7219, 42.0588, 57.8511, 87.3797, 145.544", \
            "24.6233, 28.0526, 33.8975, 43.2392, 59.0413, 88.5606, 146.726", \
            "26.9724, 30.3927, 36.2284, 45.5695, 61.3602, 90.8918, 149.057", \
            "30.8686, 34.2998, 40.1385, 49.456, 65.228, 94.7329, 152.901", \
            "36.5608, 40.0074, 45.8024, 55.106, 70.8691, 100.342, 158.51", \
            "45.4078, 49.0812, 55.1622, 64.6844, 80.5525, 109.989, 168.146", \
            "58.8579, 62.972, 69.6312, 79.6298, 95.714, 125.102, 183.062" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.8964, 18.3852, 26.4417, 41.2233, 70.4992, 130.018, 252.228", \
            "13.9474, 18.3999, 26.426, 41.2845, 70.3248, 130.022, 252.27", \
            "14.1134, 18.5206, 26.56, 41.2828, 70.5876, 130.038, 252.275", \
            "14.8789, 19.2678, 26.9438, 41.6397, 70.6052, 130.061, 252.273", \
            "16.2306, 20.4435, 27.7913, 42.1161, 70.7031, 130.123, 252.338", \
            "19.4075, 23.3853, 30.7749, 44.5516, 72.2412, 130.852, 252.595", \
            "25.0645, 29.069, 36.0474, 48.9944, 75.9034, 132.393, 253.067" \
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
            "23.4381, 26.8719, 32.7219, 42.0588, 57.8511, 87.3797, 145.544", \
            "24.6233, 28.0526, 33.8975, 43.2392, 59.0413, 88.5606, 146.726", \
            "26.9724, 30.3927, 36.2284, 45.5695, 61.3602, 90.8918, 149.057", \
            "30.8686, 34.2998, 40.1385, 49.456, 65.228, 94.7329, 152.901", \
            "36.5608, 40.0074, 45.8024, 55.106, 70.8691, 100.342, 158.51", \
            "45.4078, 49.0812, 55.1622, 64.6844, 80.5525, 109.989, 168.146", \
            "58.8579, 62.972, 69.6312, 79.6298, 95.714, 125.102, 183.062" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.8964, 18.3852, 26.4417, 41.2233, 70.4992, 130.018, 252.228", \
            "13.9474, 18.3999, 26.426, 41.2845, 70.3248, 130.022, 252.27", \
            "14.1134, 18.5206, 26.56, 41.2828, 70.5876, 130.038, 252.275", \
            "14.8789, 19.2678, 26.9438, 41.6397, 70.6052, 130.061, 252.273", \
            "16.2306, 20.4435, 27.7913, 42.1161, 70.7031, 130.123, 252.338", \
            "19.4075, 23.3853, 30.7749, 44.5516, 72.2412, 130.852, 252.685", \
            "25.0645, 29.069, 36.0474, 48.9944, 75.9034, 134.111, 254.971" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.489241;
      rise_capacitance : 0.489241;
      rise_capacitance_range (0.487344, 0.489241);
      fall_capacitance : 0.487621;
      fall_capacitance_range (0.486341, 0.487621);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.610464;
      rise_capacitance : 0.610464;
      rise_capacitance_range (0.497589, 0.610464);
      fall_capacitance : 0.606484;
      fall_capacitance_range (0.497836, 0.606484);
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.802094;
      rise_capacitance : 0.800727;
      rise_capacitance_range (0.672764, 0.800727);
      fall_capacitance : 0.802094;
      fall_capacitance_range (0.656316, 0.802094);
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.15853;
      rise_capacitance : 1.15853;
      rise_capacitance_range (0.917066, 1.15853);
      fall_capacitance : 1.15624;
      fall_capacitance_range (0.901574, 1.15624);
      max_transition : 320;
    }
  }
}
