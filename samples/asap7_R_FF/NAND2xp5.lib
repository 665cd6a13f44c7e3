/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_NAND2xp5) {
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

  cell (NAND2xp5_ASAP7_75t_R) {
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
      function : "(!A) + (!B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.15056, 7.65535, 10.5975, 16.4092, 27.9611, 51.0499, 97.1037", \
            "7.85574, 9.408, 12.3661, 18.1967, 29.7717, 52.8755, 98.9173", \
            "10.4168, 12.4767, 15.9008, 21.7914, 33.3915, 56.5121, 102.577", \
            "14.0412, 16.8081, 21.3867, 28.714, 40.6363, 63.7853, 109.897", \
            "19.1809, 22.9164, 29.1146, 38.988, 54.2331, 78.3692, 124.536", \
            "26.6675, 31.6077, 39.9967, 53.37, 74.0096, 105.207, 153.721", \
            "38.1499, 44.6489, 55.6849, 73.6698, 101.696, 143.981, 207.06" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.21601, 10.3335, 16.6413, 29.6012, 55.5583, 107.141, 210.148", \
            "8.19319, 11.1532, 17.2311, 29.684, 55.5642, 107.017, 210.196", \
            "10.8156, 13.5955, 19.2301, 31.0607, 56.0989, 106.891, 210.171", \
            "14.7435, 18.2902, 24.4176, 35.5072, 59.1798, 108.452, 210.093", \
            "20.672, 25.3399, 33.0911, 45.8159, 68.222, 114.961, 213.061", \
            "29.3072, 35.7179, 46.0674, 62.4504, 88.8033, 133.501, 226.563", \
            "42.686, 51.0302, 65.0022, 86.924, 120.672, 174.154, 263.978" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.43867, 6.99418, 10.0197, 16.0358, 27.9957, 51.8442, 99.3055", \
            "6.31721, 8.02601, 11.1033, 17.1211, 29.1359, 53.0019, 100.439", \
            "7.57522, 9.57479, 13.0715, 19.2986, 31.2883, 55.2219, 102.674", \
            "9.25282, 11.8126, 16.0434, 23.1819, 35.6803, 59.6823, 107.201", \
            "11.0919, 14.5418, 20.1086, 28.9165, 43.3732, 68.4364, 116.173", \
            "12.6565, 17.3785, 24.9312, 36.6028, 54.6511, 83.7674, 133.932", \
            "13.2123, 19.5217, 29.8018, 45.5998, 69.6044, 106.148, 164.473" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.44856, 9.56851, 15.8565, 28.6594, 54.2387, 105.584, 207.605", \
            "7.11416, 10.0981, 16.2628, 28.8806, 54.2812, 105.344, 207.509", \
            "8.67983, 11.7875, 17.4832, 29.6425, 54.8233, 105.527, 207.457", \
            "11.3284, 14.627, 20.8147, 32.4585, 56.4009, 106.318, 207.645", \
            "16.1152, 19.7398, 26.5583, 38.8796, 62.5316, 110.179, 209.685", \
            "24.2104, 28.6464, 36.4882, 50.3471, 75.2092, 122.494, 217.919", \
            "37.5276, 43.1119, 53.254, 69.6298, 97.8581, 147.849, 241.777" \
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
            "5.49122, 7.08536, 10.1337, 16.0216, 27.7634, 50.6877, 96.694", \
            "7.01579, 8.75173, 11.8136, 17.6965, 29.5387, 52.5122, 98.5089", \
            "9.15, 11.4692, 15.1829, 21.2507, 33.1074, 56.117, 102.158", \
            "12.1476, 15.2593, 20.2513, 27.9432, 40.078, 63.3615, 109.444", \
            "16.3533, 20.588, 27.3687, 37.7547, 53.4088, 77.7827, 124.025", \
            "22.5248, 28.1648, 37.2352, 51.4666, 72.7337, 104.375, 153.157", \
            "31.7737, 39.2777, 51.4908, 70.5115, 99.5789, 142.597, 206.197" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.03533, 9.18043, 15.6701, 28.7594, 54.6745, 106.041, 208.975", \
            "7.15707, 9.98517, 16.079, 28.7334, 54.6393, 106.027, 208.998", \
            "9.82646, 12.5744, 18.0873, 30.0028, 55.0057, 106.037, 209.003", \
            "13.5445, 17.2534, 23.4521, 34.4394, 58.1093, 107.258, 209.017", \
            "19.0993, 23.9778, 32.0467, 44.8624, 66.8603, 113.601, 211.936", \
            "27.403, 34.1812, 44.7053, 61.6166, 87.7239, 132.352, 225.16", \
            "40.8413, 49.5664, 63.8039, 86.0066, 120.172, 173.121, 262.762" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.50483, 7.09162, 10.1591, 16.1882, 28.1687, 52.0172, 99.4688", \
            "6.79268, 8.6015, 11.7054, 17.7763, 29.7653, 53.6211, 101.058", \
            "8.41078, 10.8172, 14.6824, 20.9299, 32.9725, 56.8836, 104.357", \
            "10.4279, 13.6403, 18.7925, 26.7831, 39.382, 63.3024, 110.882", \
            "12.8724, 17.091, 24.004, 34.6688, 50.9768, 76.3091, 123.973", \
            "15.4461, 21.1155, 30.224, 44.5345, 66.3715, 99.3607, 150.19", \
            "17.6684, 25.0874, 37.2811, 56.4081, 85.7738, 129.941, 196.119" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.49352, 9.56375, 15.8567, 28.6651, 54.3357, 105.559, 207.592", \
            "7.62834, 10.4631, 16.438, 28.8239, 54.2397, 105.517, 207.469", \
            "9.9894, 13.0599, 18.4832, 30.2788, 54.7896, 105.373, 207.601", \
            "13.0359, 16.8244, 23.4487, 34.6484, 58.0182, 107.048, 207.599", \
            "18.0301, 22.6621, 30.6394, 44.0929, 67.2542, 113.653, 210.682", \
            "26.2223, 32.168, 41.8901, 58.3068, 85.5474, 132.012, 224.518", \
            "39.645, 47.5898, 59.8972, 80.7308, 113.773, 167.991, 261.409" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.530468;
      rise_capacitance : 0.530468;
      rise_capacitance_range (0.437683, 0.530468);
      fall_capacitance : 0.527491;
      fall_capacitance_range (0.428177, 0.527491);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.567552;
      rise_capacitance : 0.566349;
      rise_capacitance_range (0.307219, 0.566349);
      fall_capacitance : 0.567552;
      fall_capacitance_range (0.318206, 0.567552);
      max_transition : 320;
    }
  }
}
