/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_AOI21xp5) {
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
            "15.204, 20.0298, 29.6321, 48.74, 86.8241, 162.861, 314.979", \
            "16.6685, 21.5256, 31.143, 50.2649, 88.3212, 164.399, 316.538", \
            "19.3411, 24.2208, 33.8746, 52.9939, 91.1294, 167.222, 319.351", \
            "23.668, 29.2059, 39.1208, 58.3109, 96.5173, 172.604, 324.76", \
            "29.371, 36.3051, 48.2822, 68.8144, 107.132, 183.305, 335.476", \
            "36.5506, 45.5917, 60.8101, 86.0425, 128.168, 204.639, 356.891", \
            "45.4768, 57.3114, 77.2243, 109.485, 161.401, 246.722, 399.654" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.8861, 32.0421, 52.581, 93.868, 175.692, 339.329, 666.728", \
            "21.9513, 32.3091, 52.6138, 93.8655, 175.533, 339.255, 666.719", \
            "23.1168, 33.0297, 53.3083, 93.8471, 175.529, 339.321, 666.734", \
            "26.822, 36.1315, 55.7279, 95.1786, 175.799, 339.248, 666.761", \
            "34.8455, 44.6233, 63.0346, 100.679, 179.143, 339.933, 666.745", \
            "48.2413, 59.4044, 79.8542, 116.928, 191.38, 347.292, 668.23", \
            "69.1102, 83.239, 107.704, 150.082, 224.79, 372.807, 683.49" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5213, 15.0277, 21.9566, 35.7507, 63.1553, 117.838, 227.134", \
            "12.9928, 16.5168, 23.4673, 37.2513, 64.6702, 119.385, 228.669", \
            "15.8158, 19.4066, 26.38, 40.1781, 67.6727, 122.347, 231.657", \
            "20.3702, 24.6193, 32.1471, 46.0161, 73.5469, 128.246, 237.57", \
            "27.2264, 32.6271, 41.7854, 57.435, 85.2548, 140.034, 249.392", \
            "36.9441, 44.3245, 56.348, 75.8065, 107.82, 163.665, 273.096", \
            "50.5083, 60.6813, 77.3628, 103.333, 143.632, 208.465, 320.392" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.4906, 22.5462, 36.539, 64.6457, 120.617, 231.934, 455.071", \
            "15.7395, 22.6764, 36.5673, 64.5577, 120.626, 231.993, 455.109", \
            "16.8912, 23.5405, 37.2335, 64.812, 120.552, 231.936, 455.092", \
            "20.4708, 26.6856, 39.4483, 66.2728, 121.026, 231.922, 455.107", \
            "27.3175, 34.1012, 46.9024, 71.9392, 124.723, 233.242, 455.06", \
            "39.6447, 47.4821, 61.7409, 87.2008, 136.559, 241.187, 458.013", \
            "60.4059, 70.3401, 87.1326, 116.169, 168.074, 266.347, 474.229" \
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
            "14.8112, 19.7626, 29.4901, 48.5718, 86.6455, 162.717, 314.832", \
            "16.1047, 21.1388, 30.9371, 50.0812, 88.1955, 164.28, 316.415", \
            "18.5365, 23.5652, 33.4768, 52.8245, 90.9138, 167.064, 319.215", \
            "22.3004, 28.2138, 38.4509, 57.9594, 96.2104, 172.393, 324.606", \
            "27.2153, 34.6235, 47.1043, 68.1461, 106.662, 182.996, 335.269", \
            "33.3004, 42.9973, 58.88, 84.7576, 127.463, 204.173, 356.58", \
            "40.6032, 53.3416, 74.1905, 107.349, 160.027, 245.981, 399.183" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9827, 30.3429, 51.1333, 91.7837, 173.436, 337.043, 664.394", \
            "19.8806, 30.2627, 50.9105, 91.8582, 173.456, 337.039, 664.364", \
            "21.1873, 30.9438, 51.3785, 91.7169, 173.323, 337.019, 664.408", \
            "25.2374, 34.0001, 53.1354, 92.9255, 173.433, 336.95, 664.405", \
            "33.7114, 43.1101, 61.4488, 98.6383, 176.869, 337.616, 664.374", \
            "46.443, 57.64, 78.2762, 115.274, 189.136, 344.922, 665.824", \
            "66.9264, 81.1799, 105.894, 148.158, 222.795, 370.415, 681.102" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.854, 15.3871, 22.3392, 36.1316, 63.5705, 118.206, 227.487", \
            "13.5535, 17.1205, 24.0978, 37.9087, 65.382, 120.023, 229.314", \
            "17.0767, 20.6744, 27.696, 41.5376, 69.0308, 123.695, 232.995", \
            "22.7065, 27.3546, 34.967, 48.8303, 76.3706, 131.085, 240.404", \
            "30.5249, 36.8805, 47.2027, 63.4889, 91.1497, 145.895, 255.232", \
            "41.4806, 50.0958, 64.2343, 86.4255, 120.321, 175.696, 285.031", \
            "56.9038, 68.6439, 88.0478, 118.346, 164.579, 233.842, 344.888" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.5036, 22.5506, 36.4597, 64.6966, 120.499, 231.878, 455.11", \
            "15.7179, 22.539, 36.6293, 64.6876, 120.503, 231.881, 455.108", \
            "17.4277, 23.875, 37.1857, 64.7336, 120.359, 231.865, 455.11", \
            "22.6858, 28.3865, 40.772, 66.7635, 121.015, 231.964, 455.08", \
            "30.9916, 38.3593, 50.9944, 75.047, 126.185, 233.308, 455.078", \
            "44.644, 53.8632, 69.4573, 95.7898, 143.474, 244.532, 458.269", \
            "66.2392, 78.4864, 98.6545, 131.178, 185.089, 280.44, 481.688" \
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
            "10.9375, 14.6287, 21.9098, 36.1494, 64.34, 120.775, 233.802", \
            "12.5264, 16.2734, 23.5376, 37.8744, 66.1053, 122.587, 235.596", \
            "15.7812, 19.5942, 26.9698, 41.2633, 69.5981, 126.158, 239.17", \
            "20.1815, 25.4985, 33.8611, 48.2422, 76.7476, 133.32, 246.361", \
            "25.623, 32.9532, 44.5537, 62.1912, 91.0374, 147.655, 260.757", \
            "31.8081, 41.9025, 58.0092, 82.4518, 118.752, 176.439, 289.637", \
            "38.2329, 51.9546, 73.9584, 107.865, 158.152, 231.791, 347.391" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.7243, 22.4728, 38.1047, 68.7477, 130.129, 252.861, 498.787", \
            "14.9737, 22.4962, 37.9611, 68.6784, 130.047, 252.876, 498.747", \
            "17.2163, 24.1904, 38.7564, 68.9497, 130.056, 252.918, 498.777", \
            "23.5623, 29.5122, 42.8126, 71.5132, 130.691, 252.918, 498.74", \
            "32.5627, 40.9216, 54.5884, 80.1863, 136.61, 254.441, 498.791", \
            "45.983, 57.4359, 75.3895, 104.216, 156.177, 267.332, 502.55", \
            "66.0734, 81.7064, 105.569, 143.736, 202.924, 307.17, 528.957" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.4708, 12.4797, 18.2593, 29.654, 52.2918, 97.4652, 187.859", \
            "11.3234, 14.3734, 20.2442, 31.6797, 54.3242, 99.4788, 189.901", \
            "15.0022, 18.1996, 24.129, 35.6255, 58.3712, 103.55, 193.977", \
            "20.3774, 24.938, 31.9765, 43.6226, 66.435, 111.702, 202.147", \
            "28.0663, 34.4289, 44.3634, 59.3009, 82.6835, 127.994, 218.478", \
            "39.0258, 48.1715, 62.0969, 83.0683, 113.84, 160.796, 251.307", \
            "55.5115, 67.9895, 87.735, 117.192, 160.488, 222.923, 317.097" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.5288, 16.3672, 27.8974, 51.1223, 95.8801, 186.338, 367.619", \
            "10.7528, 16.3667, 27.9126, 50.9786, 95.7986, 186.333, 367.545", \
            "12.7674, 17.805, 28.6544, 51.1249, 95.9563, 186.303, 367.546", \
            "18.2426, 22.8322, 32.3714, 53.5121, 96.5202, 186.312, 367.606", \
            "26.5231, 32.8421, 43.4139, 61.7972, 102.435, 188.21, 367.555", \
            "39.8101, 48.259, 61.9325, 83.867, 121.006, 200.974, 372.096", \
            "60.5171, 72.7208, 91.1974, 119.664, 164.572, 239.111, 398.245" \
          );
        }

      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.449156;
      rise_capacitance : 0.449156;
      rise_capacitance_range (0.398411, 0.449156);
      fall_capacitance : 0.446448;
      fall_capacitance_range (0.39584, 0.446448);
      max_transition : 320;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.486556;
      rise_capacitance : 0.486437;
      rise_capacitance_range (0.327679, 0.486437);
      fall_capacitance : 0.486556;
      fall_capacitance_range (0.333268, 0.486556);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.508475;
      rise_capacitance : 0.508475;
      rise_capacitance_range (0.31019, 0.508475);
      fall_capacitance : 0.504632;
      fall_capacitance_range (0.310297, 0.504632);
      max_transition : 320;
    }
  }
}
