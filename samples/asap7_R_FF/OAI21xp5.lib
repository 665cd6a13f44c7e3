/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_OAI21xp5) {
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
            "7.14716, 9.1369, 12.9749, 20.5493, 35.5385, 65.2122, 124.588", \
            "8.23606, 10.2606, 14.1549, 21.8197, 36.8388, 66.5667, 125.924", \
            "9.82626, 12.2397, 16.4884, 24.1982, 39.3077, 69.0745, 128.465", \
            "12.2518, 15.1652, 20.1914, 28.8256, 44.1303, 74.0765, 133.564", \
            "15.677, 19.4308, 25.7187, 36.12, 53.535, 84.1256, 143.721", \
            "20.6065, 25.4823, 33.5799, 46.7843, 67.9843, 102.951, 163.997", \
            "27.5615, 34.0374, 44.7199, 61.7715, 88.8577, 131.58, 201.707" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.0266, 13.0371, 21.4009, 37.7818, 70.5851, 136.043, 266.807", \
            "9.69518, 13.5491, 21.5211, 37.9158, 70.8226, 135.944, 266.849", \
            "11.6895, 15.1994, 22.8152, 38.6195, 70.9217, 135.932, 266.749", \
            "14.7539, 18.7646, 26.3972, 41.0385, 72.7257, 136.705, 266.853", \
            "19.9568, 24.485, 33.2357, 48.6047, 78.4074, 140.386, 268.295", \
            "28.3456, 33.8652, 43.806, 61.2838, 92.7726, 152.274, 276.403", \
            "41.439, 48.5853, 60.7759, 81.6177, 117.526, 180.901, 300.496" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.5899, 8.14102, 11.18, 17.1794, 29.1291, 52.9967, 100.515", \
            "8.1033, 9.69588, 12.7533, 18.7759, 30.7286, 54.5905, 102.15", \
            "10.2641, 12.359, 15.8914, 21.985, 33.9795, 57.8619, 105.401", \
            "13.0889, 15.8556, 20.523, 28.0941, 40.4665, 64.3751, 111.954", \
            "16.7151, 20.3567, 26.5378, 36.5941, 52.3706, 77.447, 125.081", \
            "21.3573, 26.1122, 34.2321, 47.5814, 68.5548, 100.858, 151.317", \
            "27.1243, 33.3709, 44.0362, 61.5148, 89.432, 132.422, 197.795" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.25842, 11.3703, 17.666, 30.5557, 56.2407, 107.65, 210.2", \
            "9.21817, 12.1535, 18.1772, 30.6761, 56.1176, 107.684, 210.228", \
            "11.701, 14.4817, 20.1945, 32.077, 56.7601, 107.643, 210.228", \
            "14.997, 18.6131, 25.0452, 36.3465, 59.9242, 108.964, 210.183", \
            "20.4531, 24.8186, 32.4011, 45.6443, 68.8683, 115.598, 213.228", \
            "29.2952, 34.7889, 44.048, 60.0111, 87.0264, 133.9, 227.01", \
            "43.6853, 50.7946, 62.8525, 82.408, 114.837, 169.417, 263.626" \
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
            "7.08849, 9.13019, 13.0243, 20.6336, 35.5877, 65.3429, 124.7", \
            "8.55409, 10.5917, 14.5451, 22.1514, 37.2564, 66.972, 126.345", \
            "10.7092, 13.3456, 17.6463, 25.3621, 40.5195, 70.2674, 129.666", \
            "13.6769, 17.1079, 22.7598, 31.7395, 46.9257, 76.8294, 136.297", \
            "17.7974, 22.2874, 29.6849, 41.4869, 59.8363, 90.146, 149.675", \
            "23.7192, 29.4958, 39.1765, 54.738, 78.9315, 116.027, 176.588", \
            "32.4835, 39.9431, 52.5341, 72.7251, 104.726, 153.765, 228.373" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.01501, 13.0963, 21.3236, 37.8732, 70.6958, 136.04, 266.834", \
            "9.89973, 13.7479, 21.6168, 37.8127, 70.4716, 135.997, 266.754", \
            "12.7644, 16.0301, 23.3781, 38.976, 70.9442, 135.96, 266.731", \
            "16.4906, 20.9812, 28.4763, 42.5909, 73.3018, 136.643, 266.781", \
            "21.8943, 27.5359, 37.0046, 52.8935, 81.6515, 142.263, 268.399", \
            "30.4341, 37.5177, 49.3016, 69.1059, 101.773, 159.505, 280.145", \
            "44.2104, 52.9867, 68.0721, 92.8656, 133.132, 198.639, 315.278" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.08948, 7.70078, 10.8134, 16.8682, 28.8911, 52.7553, 100.204", \
            "7.45711, 9.18451, 12.3291, 18.4369, 30.5068, 54.3353, 101.84", \
            "9.24183, 11.5503, 15.328, 21.5841, 33.624, 57.537, 105.092", \
            "11.5204, 14.5711, 19.586, 27.4737, 40.0347, 64.0568, 111.624", \
            "14.4027, 18.4334, 25.0863, 35.5628, 51.7107, 76.998, 124.697", \
            "17.9015, 23.1777, 31.93, 45.8371, 67.3973, 100.183, 150.908", \
            "21.6103, 28.6166, 40.3197, 58.8107, 87.577, 131.233, 197.076" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.15646, 10.2519, 16.6696, 29.5478, 55.281, 106.706, 209.221", \
            "8.12585, 11.0204, 17.0967, 29.621, 55.2863, 106.825, 209.211", \
            "10.6221, 13.4485, 19.0378, 30.9342, 55.7003, 106.806, 209.171", \
            "13.7211, 17.4142, 24.0153, 35.1246, 58.7111, 108.046, 209.224", \
            "18.9411, 23.3829, 31.169, 44.6082, 67.7653, 114.336, 212.179", \
            "27.3235, 33.1734, 42.598, 58.8001, 86.0199, 132.784, 225.806", \
            "41.3949, 48.7743, 61.116, 81.1373, 114.029, 168.473, 262.409" \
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
            "5.45153, 6.45922, 8.43013, 12.3213, 20.0388, 35.4587, 66.225", \
            "7.09164, 8.21633, 10.2063, 14.113, 21.8507, 37.2778, 68.0873", \
            "9.42655, 10.9297, 13.493, 17.7037, 25.4678, 40.9083, 71.7387", \
            "12.6484, 14.6958, 18.1745, 23.7975, 32.6721, 48.1796, 79.0182", \
            "17.017, 19.823, 24.5972, 32.2901, 44.2291, 62.5362, 93.6037", \
            "23.0697, 26.838, 33.2874, 43.8803, 60.2626, 84.987, 122.228", \
            "31.639, 36.6709, 45.3278, 59.5654, 82.088, 116.058, 166.427" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.70315, 8.7521, 12.9017, 21.4483, 38.6887, 73.2681, 142.15", \
            "7.86779, 9.71655, 13.6789, 21.8887, 38.7572, 73.0799, 142.157", \
            "10.5542, 12.4133, 16.0287, 23.7396, 39.8946, 73.6103, 142.166", \
            "14.4899, 16.9275, 21.2946, 28.7494, 43.9203, 76.0635, 142.764", \
            "20.5478, 23.8162, 29.283, 38.5814, 54.1105, 84.3673, 147.994", \
            "29.9302, 34.2893, 41.5004, 53.8764, 73.4369, 104.89, 164.752", \
            "44.3537, 50.1066, 60.4414, 76.6512, 102.518, 142.323, 206.41" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.79454, 8.36341, 11.432, 17.4581, 29.4328, 53.3195, 100.875", \
            "7.77326, 9.39586, 12.4819, 18.5432, 30.5559, 54.4488, 102.038", \
            "9.23606, 11.1044, 14.5125, 20.6955, 32.718, 56.6724, 104.276", \
            "11.4348, 13.7009, 17.6882, 24.6556, 37.0912, 61.0744, 108.74", \
            "14.306, 17.2623, 22.3259, 30.7167, 44.9333, 69.8914, 117.708", \
            "17.8167, 21.7511, 28.4186, 39.2766, 56.6953, 85.4242, 135.487", \
            "21.8372, 27.0842, 35.9368, 50.3645, 73.0815, 108.617, 166.416" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.21728, 11.3408, 17.6785, 30.5632, 56.2681, 107.657, 210.278", \
            "8.80403, 11.8355, 18.0028, 30.6678, 56.224, 107.659, 210.203", \
            "10.4075, 13.3415, 19.1922, 31.4768, 56.5324, 107.729, 210.295", \
            "13.0669, 16.2782, 22.3929, 34.1319, 58.4272, 108.584, 210.332", \
            "17.9196, 21.4478, 28.0258, 40.5146, 64.2632, 112.459, 212.297", \
            "26.0071, 30.3951, 37.828, 51.7204, 76.6119, 124.088, 220.319", \
            "39.2455, 44.6648, 54.2692, 70.6078, 98.5915, 149.069, 243.837" \
          );
        }

      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.600851;
      rise_capacitance : 0.599256;
      rise_capacitance_range (0.391632, 0.599256);
      fall_capacitance : 0.600851;
      fall_capacitance_range (0.397536, 0.600851);
      max_transition : 320;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.637548;
      rise_capacitance : 0.637548;
      rise_capacitance_range (0.379448, 0.637548);
      fall_capacitance : 0.637318;
      fall_capacitance_range (0.381373, 0.637318);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61631;
      rise_capacitance : 0.61631;
      rise_capacitance_range (0.501244, 0.61631);
      fall_capacitance : 0.60376;
      fall_capacitance_range (0.495122, 0.60376);
      max_transition : 320;
    }
  }
}
