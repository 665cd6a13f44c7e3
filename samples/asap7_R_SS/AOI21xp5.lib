/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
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
            "23.668, 29.2106, 39.1208, 58.3109, 96.5173, 172.604, 324.76", \
            "29.371, 36.3051, 48.2822, 68.8144, 107.132, 183.305, 335.476", \
            "36.5439, 45.5968, 60.8101, 86.0425, 128.168, 204.639, 356.891", \
            "45.4768, 57.3114, 77.2243, 109.485, 161.401, 246.722, 399.654" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.8861, 32.0421, 52.581, 93.868, 175.692, 339.329, 666.728", \
            "21.9513, 32.3091, 52.6137, 93.8655, 175.533, 339.255, 666.716", \
            "23.1168, 33.0296, 53.3083, 93.8471, 175.529, 339.321, 666.735", \
            "26.8221, 36.1192, 55.728, 95.1786, 175.799, 339.248, 666.761", \
            "34.8455, 44.6233, 63.0346, 100.679, 179.143, 339.934, 666.745", \
            "48.0838, 59.4067, 79.8542, 116.928, 191.38, 347.292, 668.23", \
            "69.1101, 83.239, 107.704, 150.082, 224.79, 372.807, 683.49" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5213, 15.0277, 21.9566, 35.7506, 63.1553, 117.838, 227.134", \
            "12.9928, 16.5168, 23.4673, 37.2513, 64.6702, 119.385, 228.669", \
            "15.8158, 19.4073, 26.38, 40.1781, 67.6727, 122.347, 231.657", \
            "20.3702, 24.6198, 32.1462, 46.0161, 73.5472, 128.246, 237.57", \
            "27.2264, 32.6271, 41.7854, 57.4109, 85.2508, 140.034, 249.392", \
            "36.944, 44.3237, 56.3368, 75.8033, 107.82, 163.664, 273.096", \
            "50.5083, 60.6833, 77.3628, 103.333, 143.632, 208.465, 320.392" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.4908, 22.5462, 36.5377, 64.6457, 120.617, 231.934, 455.071", \
            "15.7395, 22.6764, 36.5671, 64.5577, 120.626, 231.993, 455.109", \
            "16.8912, 23.5406, 37.2335, 64.812, 120.552, 231.936, 455.092", \
            "20.4708, 26.6851, 39.4487, 66.2728, 121.021, 231.922, 455.107", \
            "27.3175, 34.1012, 46.9024, 71.9006, 124.736, 233.242, 455.058", \
            "39.6417, 47.482, 61.81, 87.2063, 136.617, 241.207, 458.013", \
            "60.4059, 70.3418, 87.1325, 116.169, 168.074, 266.347, 474.229" \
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
            "14.8112, 19.7625, 29.4892, 48.5718, 86.6455, 162.717, 314.832", \
            "16.1047, 21.1388, 30.9371, 50.0812, 88.1955, 164.28, 316.415", \
            "18.5365, 23.5652, 33.4768, 52.8245, 90.9138, 167.064, 319.215", \
            "22.3004, 28.2137, 38.4509, 57.9594, 96.2059, 172.393, 324.606", \
            "27.2153, 34.6235, 47.1043, 68.1461, 106.662, 182.997, 335.269", \
            "33.3004, 42.9961, 58.8801, 84.7568, 127.462, 204.18, 356.584", \
            "40.6032, 53.3416, 74.1905, 107.349, 160.027, 245.981, 399.183" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9827, 30.3429, 51.1361, 91.7837, 173.436, 337.043, 664.394", \
            "19.8806, 30.2627, 50.9105, 91.8582, 173.456, 337.039, 664.364", \
            "21.1871, 30.9438, 51.3785, 91.7169, 173.323, 337.019, 664.408", \
            "25.2374, 34.0029, 53.1354, 92.9255, 173.415, 336.95, 664.405", \
            "33.7114, 43.1104, 61.4488, 98.6383, 176.87, 337.616, 664.374", \
            "46.443, 57.6285, 78.2782, 115.273, 189.137, 344.92, 665.824", \
            "66.9266, 81.1799, 105.894, 148.158, 222.795, 370.415, 681.102" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.854, 15.3871, 22.3392, 36.1316, 63.5705, 118.206, 227.487", \
            "13.5535, 17.1205, 24.0978, 37.9087, 65.382, 120.023, 229.314", \
            "17.0767, 20.6744, 27.696, 41.5376, 69.0308, 123.696, 232.995", \
            "22.7065, 27.3546, 34.967, 48.8303, 76.3706, 131.085, 240.404", \
            "30.5279, 36.8805, 47.2027, 63.4889, 91.1512, 145.903, 255.256", \
            "41.4657, 50.1025, 64.2344, 86.4255, 120.321, 175.696, 285.031", \
            "56.9038, 68.6439, 88.0478, 118.346, 164.579, 233.842, 344.888" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.5036, 22.5506, 36.4597, 64.6966, 120.499, 231.878, 455.11", \
            "15.7179, 22.539, 36.6293, 64.6876, 120.503, 231.881, 455.108", \
            "17.4277, 23.875, 37.1857, 64.7336, 120.359, 231.892, 455.11", \
            "22.6858, 28.3866, 40.772, 66.7635, 121.015, 231.964, 455.08", \
            "30.9786, 38.3593, 50.9944, 75.047, 126.188, 233.306, 455.043", \
            "44.6804, 53.8483, 69.4572, 95.7887, 143.474, 244.532, 458.269", \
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
            "15.7314, 20.6525, 30.341, 49.529, 87.5649, 163.645, 315.752", \
            "17.1249, 22.1018, 31.8458, 51.0981, 89.1702, 165.268, 317.389", \
            "20.1531, 25.1586, 34.9563, 54.2135, 92.4396, 168.52, 320.679", \
            "25.5061, 31.3879, 41.3418, 60.6992, 98.9045, 175.084, 327.279", \
            "32.1915, 40.0674, 53.0461, 73.7154, 112.072, 188.287, 340.511", \
            "40.2408, 50.8784, 68.3677, 95.9768, 138.541, 214.86, 367.107", \
            "49.275, 63.3822, 87.0152, 124.292, 181.497, 268.201, 420.554" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.9198, 32.0439, 52.8738, 93.6078, 175.508, 339.31, 666.764", \
            "21.8814, 32.0376, 52.6609, 93.8184, 175.595, 339.323, 666.754", \
            "23.4595, 33.1094, 52.9274, 93.8504, 175.644, 339.267, 666.756", \
            "28.8615, 37.4843, 56.4444, 94.9945, 175.558, 339.293, 666.755", \
            "38.9272, 49.243, 66.3113, 102.855, 179.776, 339.694, 666.722", \
            "53.025, 65.9525, 87.986, 124.275, 196.165, 348.802, 667.832", \
            "74.7565, 91.4863, 119.855, 164.908, 239.197, 382.85, 687.16" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.60762, 12.5994, 18.409, 29.8764, 52.6272, 97.8745, 188.204", \
            "11.4694, 14.5126, 20.3748, 31.8846, 54.661, 99.9331, 190.265", \
            "15.2168, 18.4076, 24.3243, 35.8908, 58.7079, 104.005, 194.361", \
            "20.7112, 25.2431, 32.2844, 43.9431, 66.8132, 112.163, 202.548", \
            "28.5849, 34.9631, 44.8825, 59.7519, 83.0866, 128.501, 218.912", \
            "40.0257, 48.9263, 62.8732, 83.7988, 114.428, 161.28, 251.77", \
            "56.8704, 69.1957, 88.7666, 118.167, 161.262, 223.549, 317.606" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.109, 17.8004, 29.2114, 52.0114, 97.54, 188.136, 369.394", \
            "12.3944, 17.8839, 29.2373, 51.8056, 97.5495, 188.127, 369.393", \
            "14.3973, 19.3485, 30.0604, 52.1724, 97.5473, 188.121, 369.395", \
            "19.9367, 24.3562, 33.8896, 54.5241, 97.9616, 188.039, 369.397", \
            "28.9892, 34.8369, 44.8625, 63.4296, 103.901, 189.909, 369.342", \
            "43.494, 51.273, 64.2379, 85.5103, 122.62, 202.592, 373.871", \
            "66.4556, 77.2001, 94.5866, 122.544, 166.227, 240.701, 400.002" \
          );
        }

      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.449162;
      rise_capacitance : 0.449162;
      rise_capacitance_range (0.398454, 0.449162);
      fall_capacitance : 0.446444;
      fall_capacitance_range (0.396075, 0.446444);
      max_transition : 320;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.486552;
      rise_capacitance : 0.486476;
      rise_capacitance_range (0.326703, 0.486476);
      fall_capacitance : 0.486552;
      fall_capacitance_range (0.333268, 0.486552);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.50833;
      rise_capacitance : 0.50833;
      rise_capacitance_range (0.310933, 0.50833);
      fall_capacitance : 0.504665;
      fall_capacitance_range (0.310657, 0.504665);
      max_transition : 320;
    }
  }
}
