/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_SS_DHLx2) {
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

  cell (DHLx2_ASAP7_75t_R) {
    area : 0.23328;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "61.6089, 68.1956, 79.4782, 99.7669, 138.64, 215.751, 369.711", \
            "63.5294, 70.1049, 81.4065, 101.673, 140.568, 217.648, 371.628", \
            "67.4275, 74.0126, 85.2954, 105.587, 144.464, 221.57, 375.533", \
            "74.8642, 81.4422, 92.7304, 112.99, 151.864, 228.983, 382.945", \
            "86.419, 93.0018, 104.297, 124.565, 163.448, 240.535, 394.505", \
            "102.868, 109.485, 120.773, 140.998, 179.856, 257.008, 410.962", \
            "126.149, 132.759, 144.061, 164.353, 203.161, 280.29, 434.268" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.925, 32.5879, 53.1033, 93.641, 176.556, 344.694, 682.881", \
            "21.9774, 32.5994, 52.8367, 93.3673, 176.619, 344.721, 682.91", \
            "21.9238, 32.5875, 53.0959, 93.5675, 176.591, 344.69, 682.907", \
            "21.9933, 32.5971, 53.1098, 93.4494, 176.523, 344.687, 682.884", \
            "22.0017, 32.5491, 52.7358, 93.6261, 176.63, 344.694, 682.918", \
            "21.9262, 32.5258, 52.6486, 93.5892, 176.467, 344.721, 682.884", \
            "22.0117, 32.5527, 53.021, 93.7377, 176.521, 344.732, 682.907" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "61.2475, 67.8329, 78.2558, 95.5695, 126.889, 187.69, 308.69", \
            "63.1852, 69.7713, 80.195, 97.5118, 128.814, 189.608, 310.62", \
            "67.0866, 73.6717, 84.0961, 101.412, 132.701, 193.511, 314.533", \
            "74.351, 80.9303, 91.3546, 108.664, 139.979, 200.79, 321.805", \
            "86.099, 92.6593, 103.082, 120.396, 151.733, 212.536, 333.558", \
            "103.357, 109.957, 120.405, 137.719, 169.087, 229.903, 350.951", \
            "128.838, 135.456, 145.944, 163.332, 194.704, 255.531, 376.622" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.023, 30.1411, 45.1688, 74.4929, 132.522, 252.058, 494.6", \
            "22.0987, 30.0772, 45.0824, 74.3472, 132.604, 251.965, 494.598", \
            "22.1033, 30.0928, 45.0591, 74.2195, 132.587, 251.94, 494.569", \
            "22.1291, 30.0809, 44.919, 74.1823, 132.445, 252.038, 494.558", \
            "22.1592, 30.1228, 45.1898, 74.496, 132.477, 252.063, 494.6", \
            "22.4219, 30.3415, 45.1479, 74.1972, 132.601, 252.091, 494.638", \
            "23.0215, 30.9656, 45.6699, 74.5411, 132.533, 252.137, 494.613" \
          );
        }

      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "38.4374, 45.1052, 56.4529, 76.7008, 115.662, 192.802, 346.815", \
            "40.0626, 46.7292, 58.0874, 78.3825, 117.3, 194.445, 348.476", \
            "42.9165, 49.5914, 60.944, 81.2495, 120.17, 197.341, 351.375", \
            "48.3837, 55.0447, 66.4011, 86.718, 125.662, 202.843, 356.875", \
            "58.143, 64.9516, 76.4365, 96.8173, 135.781, 212.959, 367.038", \
            "73.3575, 80.5492, 92.4025, 112.947, 152, 229.277, 383.338", \
            "95.6135, 103.555, 116.074, 137.051, 176.182, 253.453, 407.549" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.1294, 32.5059, 53.0625, 93.5862, 176.576, 344.712, 682.922", \
            "22.1122, 32.4383, 52.5878, 93.4008, 176.575, 344.687, 682.914", \
            "22.1233, 32.5535, 52.793, 93.6379, 176.554, 344.707, 682.918", \
            "22.2325, 32.6738, 53.0628, 93.6783, 176.582, 344.667, 682.888", \
            "23.2115, 33.3712, 53.7518, 93.9784, 176.754, 344.735, 682.93", \
            "25.6678, 35.8637, 55.3036, 95.2048, 177.323, 344.983, 682.998", \
            "30.5786, 40.5847, 59.3122, 98.0442, 179.217, 345.775, 683.403" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "47.9767, 54.6023, 65.1433, 82.4081, 113.732, 174.519, 295.429", \
            "49.3946, 56.0227, 66.5639, 83.8444, 115.157, 175.951, 296.877", \
            "51.9361, 58.5591, 69.1071, 86.3922, 117.698, 178.5, 299.445", \
            "56.9242, 63.5425, 74.0891, 91.3837, 122.697, 183.536, 304.488", \
            "66.2098, 72.911, 83.5307, 100.864, 132.223, 193.091, 314.066", \
            "79.8934, 87.0994, 98.2871, 116.041, 147.574, 208.514, 329.54", \
            "98.3987, 106.299, 118.335, 136.819, 168.776, 229.907, 351.008" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.1914, 30.317, 45.3239, 74.2211, 132.325, 252.023, 494.578", \
            "22.3421, 30.349, 45.3136, 74.4225, 132.408, 251.979, 494.553", \
            "22.1754, 30.4295, 45.277, 74.4534, 132.561, 251.876, 494.589", \
            "22.1139, 30.375, 45.1913, 74.5087, 132.539, 251.989, 494.54", \
            "23.1005, 31.1329, 45.7769, 74.5263, 132.642, 252.07, 494.616", \
            "26.018, 34.2212, 48.35, 76.5021, 133.821, 252.739, 494.823", \
            "30.8228, 39.1807, 53.0282, 80.1228, 136.604, 254.297, 495.596" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.443567;
      rise_capacitance : 0.443567;
      rise_capacitance_range (0.438835, 0.443567);
      fall_capacitance : 0.431795;
      fall_capacitance_range (0.430814, 0.431795);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.483476;
      rise_capacitance : 0.483476;
      rise_capacitance_range (0.45641, 0.483476);
      fall_capacitance : 0.478802;
      fall_capacitance_range (0.394763, 0.478802);
      max_transition : 320;
    }
  }
}
