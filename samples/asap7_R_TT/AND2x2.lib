/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_AND2x2) {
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

  cell (AND2x2_ASAP7_75t_R) {
    area : 0.08748;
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
      max_capacitance : 92.16;
      function : "B * A";
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.6048, 24.3461, 30.8011, 42.9258, 66.5181, 113.415, 207.131", \
            "22.2904, 25.9863, 32.4887, 44.5438, 68.2077, 115.062, 208.804", \
            "25.6413, 29.3495, 35.8491, 47.952, 71.5518, 118.459, 212.193", \
            "31.3091, 35.0917, 41.6451, 53.7749, 77.4037, 124.333, 218.041", \
            "39.1896, 43.0437, 49.6624, 61.8854, 85.6883, 132.593, 226.329", \
            "49.8453, 53.9202, 60.6769, 72.8187, 96.5865, 143.69, 237.432", \
            "63.4282, 68.1754, 75.3323, 87.5371, 111.127, 158.049, 252.001" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.3745, 18.7, 31.4408, 56.2202, 107.481, 210.364, 416.754", \
            "12.2358, 18.546, 31.2024, 56.6047, 107.312, 210.35, 416.803", \
            "12.471, 18.662, 31.2221, 56.5728, 107.298, 210.237, 416.81", \
            "13.0506, 19.1981, 31.2404, 56.4564, 107.559, 210.352, 416.755", \
            "14.5459, 20.2868, 32.1395, 57.3537, 107.965, 210.629, 416.801", \
            "16.9573, 22.6234, 33.6512, 57.965, 108.451, 210.894, 417.218", \
            "21.2418, 26.6195, 36.9563, 60.2975, 109.378, 211.466, 417.565" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.1678, 23.4623, 28.9968, 39.2418, 59.0274, 98.4469, 177.119", \
            "21.9858, 25.2774, 30.8257, 41.0588, 60.9116, 100.272, 178.941", \
            "25.6834, 28.9652, 34.5457, 44.7762, 64.6246, 104.027, 182.683", \
            "32.45, 35.786, 41.4221, 51.6771, 71.5302, 110.987, 189.643", \
            "42.2485, 45.8599, 51.7353, 62.1402, 82.0624, 121.481, 200.178", \
            "55.7896, 59.7723, 66.0962, 76.7267, 96.7255, 136.178, 214.844", \
            "74.3597, 78.9442, 85.8794, 97.0658, 117.112, 156.504, 235.226" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.366, 15.2607, 24.8211, 45.142, 84.3393, 164.745, 326.337", \
            "10.2929, 15.2713, 24.9468, 44.7485, 84.5557, 164.845, 326.342", \
            "10.3602, 15.2506, 25.028, 45.1472, 84.5009, 164.798, 326.282", \
            "11.1536, 15.8372, 25.1716, 45.3157, 84.3648, 164.95, 326.26", \
            "13.0786, 17.6523, 26.8005, 46.4023, 85.0962, 165.101, 326.388", \
            "15.9862, 20.4367, 29.2672, 47.6752, 86.4082, 165.6, 326.689", \
            "20.5164, 25.2632, 33.5306, 50.9622, 88.3675, 166.862, 327.182" \
          );
        }

      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.8163, 24.5351, 30.9955, 43.1208, 66.7457, 113.638, 207.367", \
            "22.1265, 25.857, 32.3202, 44.4334, 68.0571, 114.936, 208.709", \
            "24.6802, 28.3741, 34.8853, 46.9965, 70.592, 117.52, 211.267", \
            "29.034, 32.8082, 39.374, 51.5041, 75.1718, 122.102, 215.843", \
            "35.6216, 39.5326, 46.2069, 58.4085, 82.1268, 129.108, 222.843", \
            "44.8371, 48.9585, 55.8395, 68.1188, 91.8106, 138.861, 232.636", \
            "56.5669, 61.209, 68.4958, 80.9215, 104.637, 151.618, 245.456" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.2452, 18.6935, 31.0881, 56.2949, 107.309, 210.364, 416.755", \
            "12.3882, 18.6997, 31.0897, 56.5791, 107.207, 210.292, 416.815", \
            "12.2662, 18.432, 31.0021, 56.5379, 107.322, 210.225, 416.808", \
            "12.8751, 19.09, 31.795, 56.3928, 107.556, 210.372, 416.731", \
            "13.835, 19.7928, 32.0235, 56.8238, 107.876, 210.517, 416.798", \
            "15.9572, 21.9073, 33.3723, 57.64, 108.419, 210.828, 416.996", \
            "19.6353, 25.119, 36.3705, 60.0661, 109.396, 211.369, 417.336" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.2068, 24.5172, 30.0869, 40.3235, 60.2356, 99.6449, 178.314", \
            "23.0773, 26.3813, 31.9545, 42.2157, 62.123, 101.54, 180.229", \
            "26.8756, 30.1689, 35.7672, 46.043, 65.917, 105.348, 184.053", \
            "33.9839, 37.3118, 42.9365, 53.2331, 73.1598, 112.589, 191.297", \
            "44.5169, 48.1159, 53.9546, 64.3335, 84.3248, 123.743, 202.467", \
            "59.1777, 63.1102, 69.3928, 80.0112, 99.958, 139.445, 218.176", \
            "79.332, 83.8379, 90.7334, 101.808, 121.938, 161.297, 240.033" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.4912, 15.4179, 25.0547, 44.4966, 84.6317, 164.983, 326.411", \
            "10.4858, 15.4548, 24.9325, 44.7231, 84.683, 165.019, 326.384", \
            "10.5167, 15.4656, 25.129, 45.0472, 84.4981, 164.944, 326.43", \
            "11.0512, 15.889, 25.3667, 45.3446, 84.8106, 165.036, 326.393", \
            "12.9203, 17.5764, 26.5714, 46.1599, 85.2747, 165.204, 326.378", \
            "15.8261, 20.244, 29.2659, 47.4557, 86.3513, 165.723, 326.659", \
            "20.338, 24.8139, 33.1326, 50.8846, 88.3507, 166.711, 327.226" \
          );
        }

      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515506;
      rise_capacitance : 0.515506;
      rise_capacitance_range (0.292681, 0.515506);
      fall_capacitance : 0.514843;
      fall_capacitance_range (0.302416, 0.514843);
      max_transition : 320;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.495883;
      rise_capacitance : 0.495883;
      rise_capacitance_range (0.388371, 0.495883);
      fall_capacitance : 0.49013;
      fall_capacitance_range (0.378607, 0.49013);
      max_transition : 320;
    }
  }
}
