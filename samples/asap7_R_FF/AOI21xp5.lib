/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_AOI21xp5) {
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

  cell (AOI21xp5_ASAP7_75t_R) {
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
      function : "(!A2 * !B) + (!A1 * !B)";
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56555, 9.4711, 13.2353, 20.707, 35.6167, 65.3673, 124.719", \
            "8.80498, 10.7255, 14.5079, 22.0032, 36.9212, 66.6922, 126.063", \
            "10.6951, 12.9317, 16.9854, 24.5148, 39.4706, 69.258, 128.651", \
            "13.4647, 16.1812, 20.9769, 29.3726, 44.4935, 74.3489, 133.781", \
            "17.3843, 20.8694, 26.8528, 36.943, 54.0972, 84.4407, 143.987", \
            "23.1674, 27.6224, 35.3023, 48.031, 68.8266, 103.538, 164.366", \
            "31.8757, 37.6941, 47.5859, 63.8844, 90.2891, 132.552, 202.303" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.71172, 13.7618, 21.9541, 38.3849, 71.2369, 136.583, 267.299", \
            "10.3197, 14.2594, 22.2559, 38.4639, 71.2298, 136.572, 267.384", \
            "12.0379, 15.7131, 23.4191, 39.0612, 71.4975, 136.551, 267.393", \
            "15.2214, 19.151, 26.8103, 41.8288, 73.3113, 137.222, 267.383", \
            "20.4963, 24.9734, 33.5239, 48.9169, 78.9731, 141.026, 268.916", \
            "28.8633, 34.3526, 44.1599, 61.4847, 93.035, 152.75, 276.937", \
            "42.005, 48.9544, 61.0791, 81.7497, 117.551, 181.189, 300.925" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.20635, 7.74692, 10.777, 16.7736, 28.7161, 52.5668, 100.108", \
            "7.19739, 8.82329, 11.8677, 17.8807, 29.8359, 53.7062, 101.237", \
            "8.71312, 10.5707, 13.9413, 20.084, 32.0581, 55.9485, 103.46", \
            "10.8876, 13.1773, 17.1688, 24.1028, 36.4817, 60.3831, 107.996", \
            "13.655, 16.6551, 21.7729, 30.1894, 44.3763, 69.2657, 116.985", \
            "16.905, 20.9203, 27.6843, 38.6713, 56.1069, 84.8425, 134.814", \
            "20.4541, 25.797, 34.8335, 49.3632, 72.2752, 107.934, 165.758" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.93516, 11.069, 17.3823, 30.1025, 55.7397, 107.215, 209.655", \
            "8.50494, 11.5626, 17.7642, 30.2774, 55.752, 107.148, 209.679", \
            "10.0938, 13.0769, 18.9497, 31.1282, 56.1476, 107.25, 209.667", \
            "12.8021, 15.9761, 22.1362, 33.9505, 57.9739, 108.172, 209.735", \
            "17.7465, 21.2686, 27.908, 40.2053, 63.9715, 112.074, 211.74", \
            "26.1163, 30.4223, 37.9825, 51.5796, 76.5697, 123.946, 219.894", \
            "39.6078, 45.2106, 54.7444, 70.956, 98.7947, 148.834, 243.41" \
          );
        }

      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.95601, 8.96754, 12.8638, 20.4164, 35.4585, 65.1382, 124.47", \
            "8.04996, 10.102, 14.0372, 21.6677, 36.7435, 66.4453, 125.789", \
            "9.59771, 12.0499, 16.3388, 24.054, 39.1805, 68.9762, 128.322", \
            "11.9396, 14.9076, 19.989, 28.6733, 44.0336, 73.9622, 133.447", \
            "15.2024, 19.0467, 25.4326, 35.9103, 53.3737, 84.0018, 143.599", \
            "19.9093, 24.9128, 33.1473, 46.4669, 67.7556, 102.804, 163.852", \
            "26.5781, 33.2448, 44.0867, 61.3119, 88.5216, 131.347, 201.539" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.4799, 12.4649, 20.8827, 37.1921, 70.2418, 135.183, 266.062", \
            "9.14283, 12.9642, 21.1306, 37.3661, 70.0899, 135.177, 266.014", \
            "11.0996, 14.621, 22.2133, 38.2698, 70.4227, 135.179, 266.027", \
            "14.1454, 18.1316, 25.8125, 40.8887, 71.8015, 136.033, 266.078", \
            "19.2482, 23.863, 32.5828, 47.9767, 77.7081, 139.752, 267.612", \
            "27.5668, 33.1056, 43.0457, 60.5701, 92.1856, 151.699, 275.519", \
            "40.7284, 47.691, 60.0615, 80.9186, 116.952, 180.194, 299.774" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.47791, 8.0431, 11.0943, 17.1012, 29.0531, 52.9144, 100.428", \
            "7.97719, 9.58906, 12.6576, 18.6913, 30.6574, 54.5319, 102.047", \
            "10.087, 12.2193, 15.7872, 21.8999, 33.8981, 57.775, 105.318", \
            "12.8577, 15.6641, 20.376, 27.989, 40.3961, 64.2939, 111.872", \
            "16.4067, 20.1125, 26.3432, 36.4498, 52.2627, 77.3303, 124.952", \
            "20.9701, 25.7925, 33.9592, 47.3841, 68.3958, 100.756, 151.269", \
            "26.623, 32.961, 43.6846, 61.2416, 89.2306, 132.275, 197.683" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.93904, 11.0319, 17.3037, 30.1409, 55.7951, 107.198, 209.584", \
            "8.88495, 11.7902, 17.8476, 30.2905, 55.8753, 107.199, 209.609", \
            "11.3559, 14.1819, 19.8325, 31.6411, 56.3577, 107.201, 209.556", \
            "14.6311, 18.2501, 24.7053, 36.0582, 59.4729, 108.566, 209.664", \
            "19.9588, 24.3698, 32.0399, 45.2741, 68.6081, 115.163, 212.72", \
            "28.6759, 34.1488, 43.6138, 59.5657, 86.5087, 133.471, 226.36", \
            "42.7286, 49.8905, 62.313, 81.9782, 114.398, 169.002, 263.071" \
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
            "5.38741, 6.86278, 9.75291, 15.3634, 26.5032, 48.469, 92.3302", \
            "6.84462, 8.52394, 11.3892, 17.0201, 28.223, 50.242, 94.1234", \
            "8.7622, 11.02, 14.647, 20.4636, 31.702, 53.7678, 97.6656", \
            "11.3204, 14.3605, 19.2458, 26.8192, 38.5938, 60.8124, 104.787", \
            "14.6619, 18.7347, 25.3858, 35.6413, 51.1594, 74.8481, 118.992", \
            "19.1273, 24.5617, 33.3565, 47.3011, 68.3361, 99.7745, 147.372", \
            "25.0239, 32.3236, 43.9953, 62.4602, 91.0676, 133.768, 196.959" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.41393, 9.37454, 15.406, 27.7257, 52.6407, 101.66, 200.015", \
            "7.64729, 10.2721, 16.0865, 27.952, 52.8403, 101.665, 200.079", \
            "10.3151, 13.0795, 18.3157, 29.4943, 53.4228, 101.491, 199.973", \
            "13.7788, 17.4693, 23.6773, 34.3713, 56.3586, 103.293, 200.107", \
            "19.1024, 23.8355, 31.7009, 44.5766, 66.602, 110.418, 203.477", \
            "27.2789, 33.5127, 43.7598, 60.2485, 86.8386, 130.151, 218.23", \
            "40.3412, 48.4992, 62.077, 83.4815, 116.994, 169.735, 257.746" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.21454, 6.62375, 9.31161, 14.5957, 25.088, 45.5819, 86.6575", \
            "6.56663, 8.19323, 10.9185, 16.2274, 26.7227, 47.264, 88.3598", \
            "8.3326, 10.4968, 13.9671, 19.5058, 29.9923, 50.6961, 91.8223", \
            "10.7206, 13.6003, 18.2619, 25.479, 36.6869, 57.4458, 98.671", \
            "13.8784, 17.6896, 24.0078, 33.6661, 48.4474, 71.0523, 112.378", \
            "18.002, 23.1308, 31.5034, 44.5272, 64.5097, 94.3801, 139.812", \
            "23.0624, 29.9584, 41.2682, 58.9463, 85.8855, 126.167, 186.233" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.32061, 7.90478, 13.237, 24.153, 46.0108, 88.6591, 174.321", \
            "6.43972, 8.77987, 13.7643, 24.3186, 46.0045, 88.7703, 174.306", \
            "8.73161, 11.3494, 15.827, 25.6231, 46.4996, 88.7862, 174.171", \
            "12.0519, 15.223, 20.7116, 30.087, 49.5205, 90.5162, 174.277", \
            "17.1712, 21.3108, 28.1192, 39.5539, 58.8114, 97.3143, 177.995", \
            "25.3017, 30.6737, 39.5287, 54.1855, 77.2644, 116.103, 192.225", \
            "38.3364, 45.6296, 57.4615, 76.0934, 105.562, 152.437, 229.976" \
          );
        }

      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.550661;
      rise_capacitance : 0.550661;
      rise_capacitance_range (0.492299, 0.550661);
      fall_capacitance : 0.549355;
      fall_capacitance_range (0.490165, 0.549355);
      max_transition : 320;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.593134;
      rise_capacitance : 0.591921;
      rise_capacitance_range (0.376021, 0.591921);
      fall_capacitance : 0.593134;
      fall_capacitance_range (0.384856, 0.593134);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.594581;
      rise_capacitance : 0.594581;
      rise_capacitance_range (0.351997, 0.594581);
      fall_capacitance : 0.593475;
      fall_capacitance_range (0.350809, 0.593475);
      max_transition : 320;
    }
  }
}
