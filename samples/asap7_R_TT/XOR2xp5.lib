/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_XOR2xp5) {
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

  cell (XOR2xp5_ASAP7_75t_R) {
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
      function : "(A * !B) + (!A * B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.0966, 22.2908, 28.368, 40.2407, 63.2589, 109.157, 200.862", \
            "20.8851, 24.0386, 30.0902, 42.0256, 65.0069, 110.973, 202.685", \
            "24.2898, 27.4224, 33.4939, 45.3355, 68.4787, 114.423, 206.17", \
            "29.6018, 32.7113, 38.7521, 50.5875, 73.7507, 119.804, 211.57", \
            "37.2069, 40.3311, 46.3198, 58.0564, 81.3618, 127.352, 219.177", \
            "47.9323, 51.0913, 57.0425, 68.7844, 91.9693, 137.98, 229.847", \
            "62.8036, 66.2082, 72.2227, 83.802, 106.872, 152.883, 244.742" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3013, 21.3187, 33.357, 57.8904, 107.188, 205.294, 401.855", \
            "15.2661, 21.415, 33.5451, 57.9794, 107.234, 205.323, 401.857", \
            "15.435, 21.4553, 33.3996, 58.3911, 107.228, 205.201, 401.857", \
            "15.9132, 21.6663, 33.95, 58.4906, 107.232, 205.37, 401.845", \
            "16.5767, 22.2935, 34.0023, 58.5063, 107.123, 205.416, 401.86", \
            "18.251, 23.604, 35.0592, 58.687, 107.582, 205.456, 402.009", \
            "21.0259, 25.9252, 36.805, 59.8769, 108.054, 205.672, 402.164" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.4122, 20.1498, 23.1956, 28.5411, 38.6044, 58.3682, 97.5529", \
            "19.775, 21.552, 24.5721, 29.9403, 40.0531, 59.7503, 98.9762", \
            "22.4232, 24.1737, 27.2248, 32.6131, 42.7387, 62.5016, 101.717", \
            "26.5804, 28.4241, 31.5779, 37.1028, 47.2778, 67.0886, 106.32", \
            "32.4392, 34.3867, 37.7076, 43.4142, 53.7076, 73.6243, 112.933", \
            "40.1678, 42.3443, 45.9337, 51.8633, 62.3657, 82.2928, 121.719", \
            "50.1627, 52.649, 56.5885, 62.9905, 73.8848, 93.8635, 133.242" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.55944, 10.9525, 15.9778, 25.7742, 44.7986, 84.5376, 163.568", \
            "8.45957, 11.07, 15.9673, 25.7758, 45.4841, 84.3205, 163.55", \
            "8.6389, 11.0855, 15.9333, 25.6037, 45.0907, 84.5203, 163.577", \
            "9.25309, 11.642, 16.5113, 26.1597, 45.4545, 84.6713, 163.493", \
            "10.3501, 12.8099, 17.5699, 26.7762, 46.3696, 84.7908, 163.87", \
            "12.3093, 14.6308, 19.2312, 28.4857, 47.3734, 85.4484, 164.29", \
            "15.2987, 17.751, 22.0878, 30.8935, 48.9713, 86.5929, 164.957" \
          );
        }

      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5466, 14.523, 20.3596, 31.932, 54.9244, 100.774, 192.464", \
            "12.9249, 15.9242, 21.7887, 33.3864, 56.4293, 102.257, 193.953", \
            "15.5174, 18.5939, 24.5118, 36.1461, 59.1714, 105.097, 196.787", \
            "19.4277, 23.1404, 29.7572, 41.6069, 64.7793, 110.709, 202.439", \
            "24.9886, 29.6941, 37.8675, 51.7671, 75.8004, 121.918, 213.704", \
            "32.5342, 38.8156, 49.4618, 66.9291, 95.6478, 144.152, 236.212", \
            "43.0495, 51.37, 65.4637, 88.4701, 124.834, 183.277, 280.898" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3929, 22.5599, 34.6619, 59.6803, 108.601, 206.822, 403.316", \
            "16.6792, 22.7266, 34.9595, 59.6705, 108.691, 206.691, 403.372", \
            "17.7751, 23.7768, 35.6855, 59.8861, 108.541, 206.852, 403.334", \
            "21.4038, 27.0229, 38.4536, 61.7801, 109.481, 206.793, 403.383", \
            "27.8257, 34.359, 45.8058, 68.3889, 113.93, 209.137, 403.438", \
            "38.475, 46.2696, 59.4115, 83.5705, 128.045, 219.02, 408.483", \
            "54.9212, 64.5935, 80.8953, 109.43, 158.273, 247.189, 428.942" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.751, 11.0038, 15.422, 24.1745, 41.5739, 76.164, 145.298", \
            "10.0587, 12.322, 16.7558, 25.5183, 42.9205, 77.5359, 146.672", \
            "12.3787, 14.8558, 19.3828, 28.1565, 45.5971, 80.203, 149.363", \
            "15.938, 18.9014, 24.1464, 33.4419, 50.8841, 85.6045, 154.772", \
            "21.062, 24.9096, 31.446, 42.4594, 61.4159, 96.3016, 165.527", \
            "27.8777, 33.1538, 41.9723, 56.0905, 78.9061, 117.277, 187.006", \
            "36.6906, 43.9683, 56.0726, 75.3732, 105.063, 151.638, 228.902" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8767, 16.2909, 25.2001, 43.473, 79.2972, 151.346, 295.052", \
            "12.3409, 16.6944, 25.3621, 43.4548, 79.3949, 151.352, 295.108", \
            "13.7402, 17.855, 26.4772, 43.894, 79.3875, 151.315, 295.036", \
            "16.9628, 21.1395, 29.2314, 46.0944, 80.9599, 151.614, 295.147", \
            "22.6324, 27.3276, 36.0217, 52.5107, 85.5898, 154.273, 295.784", \
            "32.5147, 37.969, 47.7886, 66.4162, 99.0984, 164.598, 301.84", \
            "49.0035, 55.8098, 67.7805, 89.3348, 125.528, 191.863, 322.5" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.6092, 22.5649, 28.2662, 39.5253, 62.1918, 107.702, 199.158", \
            "21.1578, 24.1344, 29.8938, 41.2608, 63.9274, 109.463, 200.948", \
            "24.0256, 27.0309, 32.8994, 44.3952, 67.1928, 112.814, 204.266", \
            "28.6058, 31.5846, 37.4916, 49.1024, 72.0255, 117.74, 209.22", \
            "35.3213, 38.3934, 44.3168, 55.8747, 78.799, 124.591, 216.119", \
            "44.7691, 47.901, 53.8755, 65.4842, 88.5369, 134.141, 225.772", \
            "57.8322, 61.2309, 67.2631, 78.8204, 101.83, 147.697, 239.178" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.6515, 22.7129, 35.0531, 59.5777, 108.683, 206.796, 403.383", \
            "16.6603, 22.7673, 34.9712, 59.7248, 108.606, 206.794, 403.372", \
            "16.8953, 22.802, 35.1041, 59.6585, 108.434, 206.835, 403.383", \
            "16.8511, 22.7568, 34.9362, 59.3169, 108.331, 206.828, 403.37", \
            "17.1042, 22.7189, 34.5819, 59.2717, 107.944, 206.436, 403.29", \
            "18.4849, 23.9051, 35.4216, 58.9442, 107.88, 206.101, 402.901", \
            "21.4912, 26.3469, 37.1986, 60.6409, 108.181, 205.951, 402.65" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.022, 19.7348, 22.7001, 27.9576, 37.9698, 57.5948, 96.7843", \
            "19.5128, 21.2348, 24.2128, 29.4841, 39.5061, 59.1731, 98.3658", \
            "22.6978, 24.4475, 27.448, 32.7723, 42.7649, 62.5042, 101.675", \
            "27.674, 29.498, 32.63, 38.1322, 48.24, 67.9832, 107.157", \
            "34.5011, 36.408, 39.6334, 45.2644, 55.5336, 75.4249, 114.651", \
            "43.4263, 45.5424, 49.0146, 54.7775, 65.1402, 85.0042, 124.443", \
            "54.8546, 57.2757, 61.1312, 67.3213, 77.8788, 97.6526, 137.028" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.56454, 11.1006, 16.0667, 25.5614, 45.6505, 84.287, 163.484", \
            "8.62186, 11.0589, 16.0306, 25.6749, 45.0576, 84.3963, 163.607", \
            "8.77901, 11.2197, 15.9998, 25.9027, 45.2692, 84.5801, 163.555", \
            "9.469, 11.9005, 16.7172, 26.0601, 45.651, 84.7515, 163.523", \
            "10.7482, 13.1158, 17.6847, 26.8466, 46.5064, 84.9331, 164.007", \
            "13.0739, 15.1967, 19.5817, 28.4149, 47.4454, 85.4998, 164.309", \
            "16.3369, 18.6378, 22.7718, 31.15, 49.0374, 86.5622, 164.747" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0694, 14.1485, 20.1752, 31.8286, 54.7571, 100.618, 192.315", \
            "12.2991, 15.4172, 21.4925, 33.1558, 56.18, 102.075, 193.809", \
            "14.6671, 17.9275, 24.0105, 35.8682, 58.9371, 104.912, 196.651", \
            "18.1317, 22.1082, 29.0049, 41.0791, 64.436, 110.423, 202.251", \
            "23.0623, 28.1083, 36.6656, 50.9439, 75.2576, 121.557, 213.465", \
            "29.6649, 36.4325, 47.6464, 65.627, 94.7755, 143.626, 235.857", \
            "38.682, 47.6868, 62.5806, 86.3883, 123.421, 182.369, 280.36" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9534, 21.2145, 33.565, 57.8967, 107.206, 205.357, 401.856", \
            "15.051, 21.2121, 33.3197, 58.3552, 107.146, 205.33, 401.825", \
            "16.429, 22.3458, 34.156, 58.331, 107.248, 205.319, 401.858", \
            "20.2886, 25.7358, 37.0133, 60.1255, 107.903, 205.334, 401.839", \
            "26.5454, 32.9347, 44.6567, 66.8227, 112.741, 207.564, 401.977", \
            "37.0815, 45.0037, 58.1441, 82.2879, 126.501, 217.402, 406.918", \
            "53.5329, 62.7003, 79.5107, 108.211, 157.011, 245.837, 427.325" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.02601, 11.3082, 15.7516, 24.5148, 41.9327, 76.5172, 145.64", \
            "10.6997, 13.002, 17.4697, 26.2342, 43.6671, 78.2596, 147.415", \
            "13.8951, 16.4618, 20.9409, 29.7515, 47.1755, 81.8384, 150.982", \
            "18.3242, 21.7388, 27.4716, 36.7901, 54.2721, 88.9323, 158.11", \
            "24.2939, 28.8737, 36.6766, 49.0713, 68.4383, 103.19, 172.383", \
            "32.166, 38.4822, 49.0479, 65.8699, 91.8905, 131.658, 200.995", \
            "42.7547, 51.1722, 65.3972, 88.4645, 123.918, 177.451, 258.022" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8113, 16.2855, 25.2096, 43.5269, 79.1573, 151.351, 295.092", \
            "12.3725, 16.6948, 25.3595, 43.366, 79.1863, 151.234, 295.08", \
            "14.5874, 18.5113, 26.91, 44.0806, 79.5106, 151.34, 295.131", \
            "19.2312, 23.5468, 31.1597, 47.6315, 81.264, 151.318, 295.113", \
            "26.084, 31.3488, 40.6177, 57.05, 88.7515, 155.617, 295.702", \
            "36.9061, 43.6031, 55.0216, 74.7767, 108.192, 171.24, 304.758", \
            "53.9765, 62.5773, 77.6371, 102.479, 142.899, 210.21, 336.714" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.961171;
      rise_capacitance : 0.961171;
      rise_capacitance_range (0.896546, 0.961171);
      fall_capacitance : 0.956873;
      fall_capacitance_range (0.896873, 0.956873);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.83234;
      rise_capacitance : 0.82987;
      rise_capacitance_range (0.813779, 0.82987);
      fall_capacitance : 0.83234;
      fall_capacitance_range (0.81543, 0.83234);
      max_transition : 320;
    }
  }
}
