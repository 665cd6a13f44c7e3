/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_XOR2xp5) {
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
            "13.937, 16.035, 20.0228, 27.7004, 42.8339, 72.5977, 131.974", \
            "15.5142, 17.5877, 21.5772, 29.2864, 44.4078, 74.1907, 133.581", \
            "18.1788, 20.2523, 24.2126, 31.9072, 47.0393, 76.8438, 136.274", \
            "21.9443, 23.9982, 27.9343, 35.5978, 50.7684, 80.6687, 140.116", \
            "27.0915, 29.1553, 33.0646, 40.6852, 55.7589, 85.6941, 145.232", \
            "34.0509, 36.1835, 40.1031, 47.6698, 62.8254, 92.6418, 152.146", \
            "43.2713, 45.6153, 49.6809, 57.2344, 72.2751, 102.048, 161.584" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6621, 14.6752, 22.8308, 39.0979, 72.0303, 137.014, 267.931", \
            "10.6847, 14.6784, 22.8238, 39.0912, 72.0347, 136.986, 267.917", \
            "10.8721, 14.7305, 22.933, 39.1069, 71.9904, 137.199, 267.853", \
            "11.1934, 15.0051, 23.2258, 39.3343, 72.0322, 137.196, 267.947", \
            "12.0045, 15.6932, 23.4404, 39.3302, 71.8683, 137.263, 268.001", \
            "13.334, 16.9146, 24.3151, 39.6444, 72.1176, 137.139, 268.026", \
            "15.4733, 18.9218, 25.7637, 41.117, 72.9752, 137.41, 268.248" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9856, 14.2288, 16.3751, 20.1595, 27.2213, 41.0524, 68.4976", \
            "14.1773, 15.4246, 17.5835, 21.3735, 28.4527, 42.3181, 69.7966", \
            "16.2234, 17.4966, 19.6892, 23.5387, 30.6485, 44.5517, 72.0098", \
            "19.1927, 20.5214, 22.8235, 26.7625, 33.9577, 47.8641, 75.3931", \
            "23.3818, 24.7929, 27.1867, 31.2964, 38.5604, 52.4909, 80.0701", \
            "29.1362, 30.6975, 33.3136, 37.6396, 45.108, 59.03, 86.5824", \
            "36.991, 38.795, 41.7183, 46.4461, 54.2359, 68.3977, 95.9547" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.07855, 7.90907, 11.3719, 18.341, 32.5155, 60.7346, 117.783", \
            "6.08309, 7.89682, 11.4589, 18.4005, 32.5146, 61.0879, 117.903", \
            "6.38259, 8.16611, 11.6013, 18.5482, 32.332, 61.1612, 117.93", \
            "6.86704, 8.60748, 12.0176, 18.8418, 32.6651, 60.9999, 118.043", \
            "7.75393, 9.51959, 12.8812, 19.6371, 33.209, 60.9448, 118.187", \
            "9.24805, 11.0423, 14.3018, 20.8819, 34.157, 61.815, 118.416", \
            "11.5562, 13.3433, 16.7337, 23.1691, 36.1712, 63.3786, 119.017" \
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
            "8.39438, 10.3431, 14.1575, 21.6742, 36.6185, 66.3724, 125.768", \
            "9.58852, 11.5514, 15.387, 22.9275, 37.8804, 67.6862, 127.062", \
            "11.5536, 13.7761, 17.7988, 25.3828, 40.3812, 70.2138, 129.616", \
            "14.4268, 17.1073, 21.8535, 30.2077, 45.3613, 75.2653, 134.697", \
            "18.5595, 21.9524, 27.8296, 37.8505, 54.9415, 85.3212, 144.902", \
            "24.6458, 28.954, 36.4743, 49.0558, 69.7591, 104.393, 165.199", \
            "33.7942, 39.3849, 49.063, 65.1341, 91.3421, 133.487, 203.167" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4801, 15.5957, 23.764, 40.0545, 73.0442, 138.365, 269.185", \
            "11.9898, 15.9607, 24.0202, 40.1728, 73.0376, 138.252, 269.166", \
            "13.5355, 17.3244, 25.0545, 40.9694, 73.2612, 138.35, 269.193", \
            "16.7734, 20.7816, 28.309, 43.5654, 74.9514, 138.988, 269.115", \
            "22.0989, 26.5226, 35.0296, 50.4917, 80.4378, 142.753, 270.622", \
            "30.6801, 36.0471, 45.8231, 63.1442, 94.3847, 154.496, 278.531", \
            "44.3418, 50.9776, 62.8696, 83.496, 119.188, 182.698, 302.592" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.64116, 8.21105, 11.2695, 17.2985, 29.2783, 53.1513, 100.713", \
            "7.67908, 9.29141, 12.3595, 18.4082, 30.3937, 54.2653, 101.848", \
            "9.26439, 11.1085, 14.4688, 20.6059, 32.6054, 56.5171, 104.085", \
            "11.5906, 13.8244, 17.7659, 24.662, 37.0226, 60.9696, 108.589", \
            "14.5951, 17.5074, 22.5099, 30.8349, 44.965, 69.8261, 117.563", \
            "18.2058, 22.072, 28.6441, 39.4483, 56.7817, 85.446, 135.405", \
            "22.1836, 27.3394, 36.1191, 50.4311, 73.1291, 108.631, 166.388" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09036, 12.2069, 18.5017, 31.2852, 57.1119, 108.608, 211.311", \
            "9.64293, 12.6923, 18.912, 31.4391, 57.0531, 108.629, 211.327", \
            "11.2178, 14.1185, 20.0683, 32.2812, 57.5029, 108.628, 211.443", \
            "14.0159, 17.1458, 23.176, 35.0525, 59.3529, 109.551, 211.516", \
            "19.0206, 22.4827, 28.9685, 41.3468, 65.1046, 113.385, 213.474", \
            "27.5548, 31.7122, 39.2171, 52.8214, 77.6086, 125.229, 221.541", \
            "41.5405, 46.9901, 56.2215, 72.4237, 99.9648, 150.279, 245.192" \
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
            "14.2684, 16.194, 19.9025, 27.2055, 41.8825, 71.4409, 130.67", \
            "15.5416, 17.4901, 21.2629, 28.6497, 43.3974, 72.9888, 132.21", \
            "17.607, 19.6146, 23.4546, 30.9446, 45.7742, 75.4125, 134.664", \
            "20.8433, 22.8428, 26.6679, 34.0941, 49.0303, 78.7579, 138.041", \
            "25.1636, 27.2095, 31.0927, 38.6423, 53.534, 83.1431, 142.523", \
            "30.9385, 33.0756, 36.9882, 44.5632, 59.5231, 89.2812, 148.456", \
            "38.2955, 40.6626, 44.7597, 52.3726, 67.4023, 97.1396, 156.555" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6995, 15.762, 23.9018, 40.2638, 73.0308, 138.344, 269.183", \
            "11.7755, 15.8251, 23.9296, 40.2426, 73.0399, 138.133, 269.137", \
            "11.7813, 15.8039, 23.912, 40.2801, 73.0602, 138.346, 269.178", \
            "11.7365, 15.5888, 23.6941, 39.9388, 72.7479, 138.205, 269.198", \
            "12.2147, 15.957, 23.6852, 39.6596, 72.4409, 137.835, 268.854", \
            "13.4902, 17.0377, 24.5543, 40.0902, 72.1052, 137.569, 268.608", \
            "15.7523, 19.2492, 26.2491, 41.3746, 73.3293, 137.806, 268.494" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7161, 13.943, 16.0467, 19.7743, 26.79, 40.6034, 68.0078", \
            "14.2043, 15.4362, 17.5619, 21.3058, 28.3355, 42.1529, 69.5875", \
            "16.8418, 18.1137, 20.2923, 24.1118, 31.1614, 44.9686, 72.4398", \
            "20.5412, 21.8479, 24.106, 28.0091, 35.1939, 49.0586, 76.5459", \
            "25.6356, 27.024, 29.3524, 33.3585, 40.5708, 54.4766, 82.055", \
            "32.551, 34.087, 36.6136, 40.8001, 48.0911, 61.9855, 89.5387", \
            "42.1207, 43.8673, 46.7417, 51.2954, 58.8152, 72.7494, 100.243" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.11168, 7.94174, 11.463, 18.4626, 32.5655, 61.1277, 117.917", \
            "6.14756, 7.95092, 11.491, 18.5023, 32.3795, 61.0755, 117.874", \
            "6.51026, 8.25326, 11.7934, 18.6351, 32.5771, 61.1159, 117.952", \
            "7.09785, 8.80971, 12.1616, 19.011, 32.7383, 61.4095, 118.097", \
            "8.15878, 9.81853, 13.0557, 19.6821, 33.1805, 61.3251, 118.217", \
            "9.88574, 11.5204, 14.6856, 20.9209, 34.0773, 61.6969, 118.483", \
            "12.4142, 14.0893, 17.1701, 23.2159, 35.7275, 62.8671, 118.923" \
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
            "7.854, 9.90589, 13.8572, 21.4116, 36.4481, 66.1783, 125.554", \
            "8.95075, 10.9982, 14.9764, 22.6384, 37.6917, 67.4598, 126.856", \
            "10.6321, 13.0213, 17.2501, 24.9698, 40.0618, 69.9461, 129.385", \
            "13.1252, 16.0122, 21.0159, 29.6213, 44.9544, 74.9498, 134.487", \
            "16.6662, 20.3619, 26.5813, 36.9475, 54.3364, 84.9307, 144.569", \
            "21.766, 26.5475, 34.5435, 47.6699, 68.8149, 103.753, 164.797", \
            "29.038, 35.3325, 45.8557, 62.7706, 89.741, 132.415, 202.505" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2775, 14.3573, 22.714, 39.1273, 71.6204, 137.143, 267.836", \
            "10.7716, 14.7597, 22.8544, 39.0648, 71.651, 137.149, 267.837", \
            "12.4747, 16.1398, 23.9117, 39.9017, 71.9185, 137.16, 267.843", \
            "15.7773, 19.7299, 27.2645, 42.3441, 73.5684, 137.727, 267.94", \
            "20.9698, 25.4431, 34.2746, 49.4682, 79.352, 141.432, 269.294", \
            "29.563, 35.081, 44.9506, 62.256, 93.5432, 153.267, 277.287", \
            "43.2452, 49.8494, 62.0842, 82.6971, 118.465, 181.735, 301.312" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.93809, 8.53429, 11.618, 17.6632, 29.6397, 53.5334, 101.07", \
            "8.51726, 10.0967, 13.1921, 19.2503, 31.247, 55.1514, 102.702", \
            "10.8139, 12.8781, 16.3794, 22.4724, 34.4926, 58.3951, 105.979", \
            "13.8478, 16.5556, 21.1412, 28.642, 40.9867, 64.9125, 112.526", \
            "17.7236, 21.2876, 27.3613, 37.2915, 52.951, 77.9563, 125.633", \
            "22.7079, 27.3211, 35.3011, 48.4896, 69.2913, 101.476, 151.927", \
            "28.9279, 34.9692, 45.4277, 62.6869, 90.3794, 133.188, 198.442" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.01557, 12.1243, 18.4954, 31.302, 57.0226, 108.654, 211.454", \
            "9.96686, 12.9147, 18.9408, 31.3509, 57.0863, 108.615, 211.451", \
            "12.5047, 15.186, 20.8848, 32.7341, 57.4327, 108.367, 211.432", \
            "16.0013, 19.4656, 25.7662, 37.1123, 60.6927, 109.78, 211.443", \
            "21.6573, 25.8185, 33.279, 46.329, 69.4751, 116.293, 214.432", \
            "30.6383, 36.0164, 45.0577, 60.8743, 87.8763, 134.689, 228.043", \
            "45.3785, 52.1503, 64.2055, 83.397, 115.832, 170.271, 264.72" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.07075;
      rise_capacitance : 1.07075;
      rise_capacitance_range (1.00874, 1.07075);
      fall_capacitance : 1.06799;
      fall_capacitance_range (1.00727, 1.06799);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.917645;
      rise_capacitance : 0.91513;
      rise_capacitance_range (0.89043, 0.91513);
      fall_capacitance : 0.917645;
      fall_capacitance_range (0.896994, 0.917645);
      max_transition : 320;
    }
  }
}
