/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_SS_DLLx1) {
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

  cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.5222, 51.6535, 62.513, 82.4032, 121.014, 197.828, 351.422", \
            "47.3189, 53.4478, 64.2998, 84.1798, 122.789, 199.625, 353.218", \
            "51.0244, 57.1589, 68.0109, 87.9, 126.51, 203.324, 356.905", \
            "58.0922, 64.217, 75.0777, 94.9678, 133.599, 210.409, 363.991", \
            "69.0922, 75.2563, 86.1612, 106.056, 144.722, 221.566, 375.131", \
            "83.7614, 89.9858, 100.953, 120.883, 159.549, 236.454, 390.017", \
            "102.433, 108.802, 119.902, 139.967, 178.648, 255.512, 409.103" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4143, 30.9026, 51.5937, 92.1434, 175.124, 342.545, 678.847", \
            "20.4148, 30.8952, 51.5621, 92.0164, 175.003, 342.545, 678.84", \
            "20.4179, 30.8992, 51.5791, 92.1222, 175.13, 342.544, 678.867", \
            "20.418, 30.9099, 51.5929, 92.0861, 175.151, 342.543, 678.864", \
            "20.6918, 31.1411, 51.6758, 92.3561, 175.187, 342.517, 678.882", \
            "21.355, 31.7612, 51.6521, 92.5284, 175.228, 342.522, 678.905", \
            "22.4941, 32.5968, 52.459, 92.7316, 175.469, 342.618, 678.91" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "69.205, 75.0214, 84.5505, 101.032, 131.817, 192.369, 313.123", \
            "70.9675, 76.7729, 86.3029, 102.785, 133.57, 194.121, 314.877", \
            "74.6297, 80.4348, 89.965, 106.446, 137.232, 197.784, 318.542", \
            "81.6434, 87.4602, 96.9889, 113.469, 144.254, 204.807, 325.569", \
            "92.1993, 98.013, 107.546, 124.041, 154.791, 215.362, 336.139", \
            "105.973, 111.805, 121.342, 137.797, 168.582, 229.131, 349.927", \
            "123.401, 129.228, 138.772, 155.295, 186.059, 246.572, 367.375" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.2571, 26.9257, 41.4328, 70.8281, 129.086, 248.29, 489.53", \
            "19.219, 26.8698, 41.6361, 70.806, 129.083, 248.284, 489.531", \
            "19.2206, 26.8702, 41.6411, 70.8245, 129.077, 248.287, 489.53", \
            "19.265, 26.9226, 41.443, 70.8365, 129.082, 248.292, 489.53", \
            "19.1857, 26.9036, 41.7186, 70.4485, 129.176, 248.267, 489.539", \
            "19.1931, 26.8628, 41.6992, 70.9366, 129.164, 248.306, 489.552", \
            "19.2067, 26.8988, 41.7017, 70.9418, 129.02, 248.331, 489.472" \
          );
        }

      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.2981, 39.3878, 50.2011, 70.0733, 108.74, 185.651, 339.307", \
            "34.922, 41.0104, 51.8239, 71.7098, 110.393, 187.315, 340.977", \
            "37.7509, 43.8435, 54.6486, 74.5269, 113.232, 190.174, 343.864", \
            "42.974, 49.0797, 59.9069, 79.8332, 118.547, 195.496, 349.186", \
            "51.8659, 58.151, 69.1207, 89.1399, 127.861, 204.856, 358.556", \
            "65.3995, 72.0058, 83.2717, 103.407, 142.281, 219.361, 373.077", \
            "84.8265, 92.1346, 103.993, 124.479, 163.42, 240.541, 394.337" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.5246, 30.8582, 51.3264, 92.0574, 174.979, 342.509, 678.859", \
            "20.5447, 30.8644, 51.0508, 91.9536, 175.038, 342.481, 678.853", \
            "20.5405, 30.7851, 51.4332, 91.9857, 175.004, 342.511, 678.851", \
            "20.6614, 30.9976, 51.5225, 92.0413, 175.041, 342.493, 678.864", \
            "21.9677, 32.007, 52.246, 92.5079, 175.111, 342.555, 678.887", \
            "24.2597, 33.9778, 53.7968, 93.6643, 175.79, 342.785, 679.03", \
            "28.5911, 38.0718, 56.6909, 95.7335, 177.039, 343.492, 679.348" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "40.4315, 46.32, 56.0012, 72.4358, 103.216, 163.727, 284.38", \
            "41.7863, 47.6751, 57.3631, 73.7976, 104.597, 165.118, 285.781", \
            "44.2685, 50.1526, 59.846, 76.3073, 107.089, 167.627, 288.298", \
            "49.1591, 55.0368, 64.7373, 81.2044, 111.967, 172.568, 293.26", \
            "57.5353, 63.6197, 73.5014, 90.0652, 120.893, 181.503, 302.232", \
            "69.288, 75.8065, 86.197, 103.133, 134.186, 194.917, 315.71", \
            "84.8465, 92.0638, 103.218, 120.812, 152.123, 212.991, 333.965" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.361, 27.1173, 41.706, 70.5526, 128.984, 248.25, 489.5", \
            "19.3303, 27.2327, 41.8613, 70.8648, 128.917, 248.334, 489.457", \
            "19.3748, 27.2573, 41.7738, 71.0593, 129.028, 248.333, 489.491", \
            "19.3326, 27.1291, 41.678, 70.6917, 129.129, 248.322, 489.534", \
            "20.5526, 28.2745, 42.534, 71.1873, 129.38, 248.353, 489.558", \
            "23.0064, 30.9404, 44.8061, 72.8966, 130.582, 249.058, 489.849", \
            "27.0234, 35.017, 48.849, 76.1926, 132.58, 250.236, 490.447" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.441956;
      rise_capacitance : 0.441956;
      rise_capacitance_range (0.441127, 0.441956);
      fall_capacitance : 0.436514;
      fall_capacitance_range (0.436194, 0.436514);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.499122;
      rise_capacitance : 0.499122;
      rise_capacitance_range (0.458768, 0.499122);
      fall_capacitance : 0.490022;
      fall_capacitance_range (0.399856, 0.490022);
      max_transition : 320;
    }
  }
}
