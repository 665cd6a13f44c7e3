/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_XNOR2xp5) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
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
    vih : 0.77;
    vimin : 0;
    vimax : 0.77;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.77;
    vomin : 0;
    vomax : 0.77;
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

  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.13122;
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
      function : "(A * B) + (!A * !B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.0814, 10.0368, 13.8459, 21.3685, 36.3032, 66.1145, 125.493", \
            "9.32285, 11.2713, 15.1034, 22.6402, 37.5904, 67.4022, 126.829", \
            "11.3371, 13.5574, 17.5824, 25.1448, 40.1223, 69.9753, 129.399", \
            "14.294, 16.9602, 21.6911, 30.0271, 45.1609, 75.0484, 134.523", \
            "18.5645, 21.9298, 27.7636, 37.7351, 54.7999, 85.155, 144.733", \
            "24.8059, 29.0737, 36.5357, 49.0496, 69.6874, 104.275, 165.08", \
            "34.1039, 39.6341, 49.2534, 65.2537, 91.3867, 133.44, 203.09" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3802, 15.3448, 23.5273, 40.0591, 72.9834, 138.513, 269.627", \
            "11.96, 15.8216, 23.8137, 40.0765, 72.5754, 138.5, 269.701", \
            "13.6361, 17.3413, 24.9436, 40.8625, 73.2343, 138.504, 269.689", \
            "17.0008, 20.8998, 28.3986, 43.584, 75.0548, 139.046, 269.689", \
            "22.387, 26.7478, 35.1423, 50.5839, 80.815, 142.826, 271.176", \
            "30.8856, 36.3014, 46.0648, 63.3205, 94.606, 154.777, 279.144", \
            "44.4713, 51.1937, 62.8416, 83.6383, 119.347, 183.033, 303.252" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.87334, 8.4642, 11.5519, 17.6041, 29.5907, 53.4727, 101.013", \
            "7.88535, 9.51264, 12.6167, 18.6907, 30.7023, 54.5858, 102.133", \
            "9.39909, 11.2682, 14.6569, 20.8335, 32.8666, 56.7989, 104.365", \
            "11.6357, 13.8926, 17.8748, 24.8213, 37.2181, 61.2011, 108.836", \
            "14.5443, 17.4816, 22.5269, 30.908, 45.0887, 70.0009, 117.763", \
            "18.0403, 21.9326, 28.5794, 39.4334, 56.8445, 85.5887, 135.564", \
            "21.9002, 27.108, 35.9053, 50.3298, 73.0768, 108.663, 166.481" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.21133, 12.396, 18.7322, 31.6208, 57.2579, 108.492, 210.949", \
            "9.69196, 12.8112, 19.0926, 31.689, 57.2979, 108.579, 210.989", \
            "11.1608, 14.1419, 20.1423, 32.4452, 57.5731, 108.598, 211.058", \
            "13.7928, 17.04, 23.1756, 35.0136, 59.2198, 109.458, 211.058", \
            "18.7437, 22.2561, 28.8606, 41.2872, 65.071, 113.115, 213.034", \
            "27.2146, 31.5068, 38.8989, 52.5623, 77.5847, 125.029, 221.01", \
            "41.1819, 46.7291, 56.1366, 72.1664, 99.685, 149.966, 244.579" \
          );
        }

      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7349, 13.0012, 15.2269, 19.2798, 27.0878, 42.5624, 73.1764", \
            "12.7595, 14.0221, 16.2536, 20.3366, 28.1504, 43.5464, 74.2669", \
            "14.3933, 15.6824, 17.9727, 22.1122, 29.9448, 45.4903, 76.1347", \
            "16.7986, 18.1282, 20.4482, 24.6402, 32.5389, 48.0545, 78.8075", \
            "19.9324, 21.327, 23.7485, 27.986, 35.9014, 51.4108, 82.205", \
            "23.4811, 25.0389, 27.6009, 31.9922, 39.9695, 55.5041, 86.28", \
            "26.7444, 28.5463, 31.4888, 36.1901, 44.4086, 60.037, 90.9835" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.53566, 8.66621, 12.7554, 21.2323, 38.0623, 72.4423, 140.606", \
            "6.62391, 8.68689, 12.8422, 21.104, 38.2728, 72.5191, 140.582", \
            "6.81626, 8.89867, 12.9795, 21.322, 38.27, 72.169, 140.817", \
            "7.22263, 9.30351, 13.345, 21.5455, 38.4217, 72.6178, 140.907", \
            "8.06912, 10.0906, 14.0269, 22.093, 38.6242, 72.7185, 140.807", \
            "9.56208, 11.534, 15.364, 23.0475, 39.1259, 72.7578, 141.126", \
            "12.0879, 14.0346, 17.7453, 25.2089, 41.0086, 74.1696, 141.63" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8413, 15.5958, 18.8267, 25.0033, 37.0456, 61.0181, 108.558", \
            "15.5396, 17.2877, 20.5226, 26.7015, 38.7988, 62.7044, 110.289", \
            "18.6231, 20.371, 23.6236, 29.8101, 41.8937, 65.8743, 113.45", \
            "23.2184, 25.0046, 28.2789, 34.4678, 46.6062, 70.5521, 118.207", \
            "29.7316, 31.5972, 34.9444, 41.1317, 53.2249, 77.1795, 124.911", \
            "39.0713, 41.0859, 44.5572, 50.7992, 62.9171, 86.885, 134.512", \
            "52.93, 55.1297, 58.8439, 65.2929, 77.3589, 101.231, 148.905" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.80711, 11.8931, 18.1587, 30.739, 56.4934, 107.752, 210.034", \
            "8.84241, 11.8802, 18.1655, 30.7611, 56.3365, 107.797, 209.991", \
            "9.07015, 12.1088, 18.2745, 30.8498, 56.4756, 107.801, 210.036", \
            "9.65614, 12.6573, 18.7016, 31.0614, 56.4115, 107.828, 210.046", \
            "10.6862, 13.5695, 19.3819, 31.6215, 56.4866, 107.559, 210.183", \
            "12.2215, 15.0087, 20.6221, 32.4706, 57.2045, 108.091, 210.086", \
            "14.3914, 17.1769, 22.6459, 34.0542, 58.1843, 108.463, 210.503" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.16656, 10.1644, 14.018, 21.5699, 36.5244, 66.3411, 125.755", \
            "9.75081, 11.7298, 15.5945, 23.167, 38.1583, 67.9899, 127.417", \
            "12.5349, 14.8725, 18.8623, 26.4494, 41.4427, 71.2837, 130.73", \
            "16.3166, 19.3459, 24.5444, 33.0872, 48.1124, 77.9537, 137.418", \
            "21.5601, 25.5006, 32.301, 43.4716, 61.2617, 91.3696, 150.829", \
            "29.0128, 34.0888, 42.9504, 57.6217, 81.0359, 117.532, 177.826", \
            "40.3303, 46.7804, 58.0827, 77.1471, 107.906, 156.003, 229.932" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2849, 15.302, 23.5335, 40.0132, 73.0157, 138.505, 269.718", \
            "12.1734, 15.9791, 23.7943, 40.016, 73.0033, 138.501, 269.721", \
            "14.7151, 18.1609, 25.6282, 41.1144, 73.138, 138.515, 269.642", \
            "18.9439, 23.1668, 30.4354, 45.097, 75.7385, 139.16, 269.661", \
            "24.9441, 30.1077, 39.2348, 54.8889, 83.7421, 144.745, 271.219", \
            "34.0817, 40.6341, 51.9469, 71.3417, 103.653, 162.067, 283.045", \
            "47.9917, 56.7196, 71.1535, 95.5214, 135.193, 200.806, 317.952" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.49404, 8.12618, 11.2766, 17.3664, 29.4019, 53.2891, 100.739", \
            "7.43982, 9.14952, 12.2973, 18.4429, 30.5044, 54.428, 101.916", \
            "8.74405, 10.7427, 14.2619, 20.5121, 32.606, 56.6211, 104.123", \
            "10.6314, 13.082, 17.2681, 24.3998, 36.9054, 60.9524, 108.599", \
            "13.0023, 16.202, 21.5543, 30.2346, 44.6465, 69.6816, 117.486", \
            "15.5523, 19.8869, 27.0061, 38.3151, 56.1064, 85.1176, 135.236", \
            "17.6572, 23.5133, 33.1711, 48.3316, 71.736, 107.84, 165.975" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.99268, 11.2448, 17.6812, 30.5673, 56.2572, 107.525, 209.972", \
            "8.51927, 11.631, 17.9501, 30.6412, 56.1907, 107.726, 210.029", \
            "10.2195, 13.1289, 19.0056, 31.3727, 56.6662, 107.464, 209.966", \
            "12.7932, 16.0518, 22.2174, 33.9169, 58.1849, 108.457, 209.943", \
            "17.6903, 21.2719, 27.8791, 40.3071, 64.0189, 112.201, 211.872", \
            "26.0646, 30.3996, 37.9695, 51.7199, 76.5637, 124.069, 219.872", \
            "39.9558, 45.4781, 54.8806, 71.22, 98.7827, 149.233, 243.467" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6787, 12.9093, 15.1017, 19.1, 26.8245, 42.2172, 72.9008", \
            "13.1125, 14.3523, 16.5618, 20.5929, 28.3502, 43.6779, 74.3477", \
            "15.3259, 16.6049, 18.9046, 23.0099, 30.7881, 46.2375, 76.8631", \
            "18.3499, 19.6375, 21.9352, 26.0844, 33.9786, 49.4086, 80.1836", \
            "22.2895, 23.6414, 25.9726, 30.1403, 38.0052, 53.5028, 84.3144", \
            "26.9956, 28.4975, 30.9924, 35.2531, 43.131, 58.5763, 89.4074", \
            "32.1038, 33.8783, 36.7278, 41.3163, 49.2936, 64.8791, 95.5813" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.61387, 8.62476, 12.8684, 21.1512, 38.1265, 72.4596, 140.82", \
            "6.64345, 8.67262, 12.8292, 21.2423, 38.2871, 72.5289, 140.656", \
            "6.97243, 9.00282, 13.1489, 21.3726, 38.3625, 72.5187, 140.75", \
            "7.3411, 9.33897, 13.3042, 21.7179, 38.6659, 72.2925, 140.956", \
            "8.34471, 10.2237, 14.0001, 22.1413, 38.648, 72.4875, 141.027", \
            "10.0576, 11.8828, 15.473, 22.9029, 39.0839, 72.7767, 141.344", \
            "12.7124, 14.5927, 17.9506, 25.0804, 40.7069, 73.775, 141.617" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.668, 15.2306, 18.1941, 24.0293, 35.7638, 59.4708, 106.904", \
            "15.1869, 16.7775, 19.7913, 25.6837, 37.4487, 61.1472, 108.6", \
            "17.8064, 19.4677, 22.5716, 28.5404, 40.3642, 64.0812, 111.519", \
            "21.8534, 23.5692, 26.7428, 32.7177, 44.6165, 68.3464, 115.809", \
            "27.5419, 29.348, 32.6249, 38.7715, 50.6942, 74.3258, 121.828", \
            "35.6713, 37.6423, 41.0816, 47.3296, 59.3456, 83.1385, 130.457", \
            "47.5778, 49.8173, 53.5571, 60.022, 72.0919, 95.8959, 143.416" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.72761, 12.8635, 19.1275, 31.7645, 57.3556, 108.605, 211.075", \
            "9.83064, 12.959, 19.2023, 31.7796, 57.2323, 108.575, 211.004", \
            "10.0282, 13.0899, 19.3336, 31.9274, 57.1921, 108.585, 211.036", \
            "10.1598, 13.1633, 19.4113, 31.8585, 57.2716, 108.493, 210.988", \
            "10.9414, 13.8757, 19.7293, 32.0343, 57.1832, 108.143, 210.822", \
            "12.3847, 15.2693, 21.0045, 32.7928, 57.4337, 108.548, 210.606", \
            "14.493, 17.4986, 23.109, 34.5369, 58.6837, 108.949, 210.674" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.05531;
      rise_capacitance : 1.05531;
      rise_capacitance_range (1.00259, 1.05531);
      fall_capacitance : 1.05101;
      fall_capacitance_range (0.994392, 1.05101);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.91157;
      rise_capacitance : 0.902014;
      rise_capacitance_range (0.881751, 0.902014);
      fall_capacitance : 0.91157;
      fall_capacitance_range (0.881866, 0.91157);
      max_transition : 320;
    }
  }
}
