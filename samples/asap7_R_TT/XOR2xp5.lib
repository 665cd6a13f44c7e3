/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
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
            "19.1096, 22.2692, 28.3827, 40.1801, 63.2929, 109.175, 200.892", \
            "20.8942, 24.04, 30.156, 41.9394, 65.0834, 111.019, 202.712", \
            "24.2961, 27.4437, 33.5163, 45.3109, 68.5269, 114.449, 206.185", \
            "29.612, 32.7262, 38.7799, 50.5697, 73.8656, 119.826, 211.598", \
            "37.2243, 40.3558, 46.3288, 58.0686, 81.3005, 127.418, 219.205", \
            "47.9128, 51.0754, 57.0342, 68.727, 91.8991, 137.978, 229.835", \
            "62.6593, 66.071, 72.1261, 83.7598, 106.874, 152.873, 244.722" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.2455, 21.2268, 33.6662, 58.0793, 107.367, 205.329, 401.874", \
            "15.3297, 21.3279, 33.6731, 57.9784, 107.368, 205.382, 401.868", \
            "15.3002, 21.4574, 33.6896, 58.4964, 107.16, 205.38, 401.85", \
            "15.7956, 21.7144, 33.8772, 58.4445, 107.229, 205.294, 401.88", \
            "16.5741, 22.3417, 34.0217, 58.4704, 107.313, 205.5, 401.861", \
            "18.1886, 23.6859, 35.0872, 58.7434, 107.557, 205.573, 401.982", \
            "21.0812, 26.1586, 37.0564, 59.9513, 108.179, 205.857, 402.176" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.4178, 20.1863, 23.2222, 28.5762, 38.6141, 58.3904, 97.6286", \
            "19.7972, 21.5685, 24.6129, 29.9799, 40.0579, 59.8159, 99.055", \
            "22.4409, 24.21, 27.2665, 32.6623, 42.7292, 62.5223, 101.768", \
            "26.5822, 28.4297, 31.5868, 37.108, 47.3053, 67.074, 106.354", \
            "32.4338, 34.4133, 37.7284, 43.4319, 53.7471, 73.6468, 112.976", \
            "40.179, 42.3302, 45.9382, 51.8797, 62.4135, 82.3145, 121.753", \
            "50.0781, 52.5746, 56.5243, 62.968, 73.8802, 93.8851, 133.246" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.56076, 11.0663, 16.0248, 25.7223, 45.2932, 84.7146, 163.591", \
            "8.55324, 11.1111, 16.0194, 25.799, 45.2336, 84.7468, 163.561", \
            "8.66282, 11.1556, 15.9849, 25.7301, 45.1885, 84.5953, 163.691", \
            "9.29153, 11.6886, 16.5659, 26.1185, 45.7818, 84.6676, 163.596", \
            "10.3891, 12.8422, 17.4814, 27.0007, 45.8265, 85.1929, 163.851", \
            "12.2808, 14.6733, 19.2876, 28.5447, 47.1202, 85.6032, 164.243", \
            "15.289, 17.6462, 22.1723, 31.0761, 49.2539, 86.873, 165.061" \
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
            "11.5478, 14.5218, 20.3668, 31.9309, 54.9411, 100.842, 192.496", \
            "12.9253, 15.9175, 21.7887, 33.3683, 56.4124, 102.286, 193.98", \
            "15.5225, 18.5991, 24.5009, 36.1403, 59.2103, 105.109, 196.811", \
            "19.43, 23.1473, 29.7607, 41.6085, 64.7733, 110.753, 202.465", \
            "24.9836, 29.6973, 37.8615, 51.7808, 75.7961, 121.936, 213.726", \
            "32.5094, 38.7942, 49.4395, 66.919, 95.6637, 144.191, 236.241", \
            "42.9863, 51.2958, 65.3875, 88.4312, 124.824, 183.298, 280.897" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3359, 22.5288, 34.833, 59.4572, 108.438, 206.893, 403.364", \
            "16.5168, 22.6702, 34.8661, 59.4509, 108.552, 206.803, 403.404", \
            "17.7874, 23.6741, 35.4039, 59.6619, 108.574, 206.809, 403.381", \
            "21.4187, 26.986, 38.3117, 61.6648, 109.538, 206.924, 403.388", \
            "27.8827, 34.2842, 45.8632, 67.9725, 114.139, 209.149, 403.546", \
            "38.5357, 46.1506, 59.5074, 83.6282, 127.937, 219.123, 408.5", \
            "54.8611, 64.5713, 80.9943, 109.46, 158.548, 247.407, 428.968" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.74707, 11.004, 15.4244, 24.1585, 41.5589, 76.1932, 145.312", \
            "10.0582, 12.3189, 16.7568, 25.5081, 42.9089, 77.5481, 146.684", \
            "12.3825, 14.8606, 19.385, 28.1657, 45.578, 80.2768, 149.405", \
            "15.9321, 18.8953, 24.1404, 33.4437, 50.8984, 85.6367, 154.795", \
            "21.0496, 24.9, 31.434, 42.4613, 61.4249, 96.3276, 165.549", \
            "27.8296, 33.0922, 41.9303, 56.0571, 78.8862, 117.305, 187.034", \
            "36.5472, 43.8048, 55.932, 75.2434, 104.996, 151.62, 228.902" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8043, 16.2801, 25.2676, 43.3302, 79.2255, 151.304, 295.059", \
            "12.305, 16.6361, 25.3516, 43.2364, 79.3443, 151.339, 295.05", \
            "13.6771, 17.8565, 26.3408, 43.8501, 79.4991, 151.358, 295.17", \
            "16.9352, 21.1605, 29.3709, 45.9609, 80.7946, 151.645, 295.17", \
            "22.7409, 27.3255, 35.9589, 52.5051, 85.5854, 154.54, 295.864", \
            "32.5097, 38.1122, 48.0577, 66.1808, 99.1966, 164.627, 301.928", \
            "48.6325, 55.8245, 68.1686, 89.339, 125.51, 192.159, 322.544" \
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
            "19.6205, 22.5774, 28.2735, 39.5359, 62.1906, 107.752, 199.185", \
            "21.1669, 24.1366, 29.8997, 41.2585, 63.9647, 109.538, 200.975", \
            "24.0279, 27.0418, 32.8973, 44.3877, 67.1993, 112.831, 204.289", \
            "28.62, 31.6091, 37.506, 49.1115, 72.0333, 117.769, 209.254", \
            "35.3276, 38.4073, 44.3273, 55.9024, 78.8103, 124.653, 216.168", \
            "44.7351, 47.8973, 53.861, 65.4891, 88.5102, 134.161, 225.776", \
            "57.7275, 61.1114, 67.2251, 78.8365, 101.822, 147.724, 239.192" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.5882, 22.7024, 34.9492, 59.461, 108.611, 206.9, 403.38", \
            "16.5774, 22.5956, 34.982, 59.4616, 108.559, 206.744, 403.339", \
            "16.7917, 22.8679, 35.0291, 59.4423, 108.401, 206.768, 403.405", \
            "16.7875, 22.6502, 34.7671, 59.2727, 108.265, 206.739, 403.412", \
            "17.0274, 22.7587, 34.6252, 59.04, 108.119, 206.571, 403.312", \
            "18.5387, 23.9157, 35.4253, 58.9859, 108.062, 206.221, 402.867", \
            "21.4257, 26.4647, 37.4238, 60.7235, 108.295, 206.024, 402.659" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.0242, 19.7597, 22.7244, 28.0021, 37.9726, 57.6372, 96.843", \
            "19.5188, 21.2583, 24.2453, 29.5358, 39.5334, 59.2006, 98.4062", \
            "22.7112, 24.4521, 27.4786, 32.7992, 42.8237, 62.5282, 101.721", \
            "27.6594, 29.4926, 32.6243, 38.1323, 48.2414, 67.9291, 107.174", \
            "34.4852, 36.4005, 39.6405, 45.2873, 55.5281, 75.4375, 114.668", \
            "43.4106, 45.5086, 48.9737, 54.7498, 65.1208, 85.0033, 124.42", \
            "54.77, 57.1625, 61.0455, 67.2689, 77.8505, 97.6555, 136.986" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.59383, 11.1302, 16.0967, 25.8637, 45.2008, 84.663, 163.534", \
            "8.62172, 11.1406, 16.0557, 25.8269, 45.5403, 84.6977, 163.589", \
            "8.79849, 11.2838, 16.1889, 25.8223, 45.5433, 84.8055, 163.643", \
            "9.54717, 11.9316, 16.7514, 26.3129, 45.5168, 84.7659, 163.773", \
            "10.8064, 13.08, 17.7775, 26.9684, 46.0916, 85.1723, 164.064", \
            "13.0819, 15.2649, 19.6319, 28.4995, 47.2852, 85.6733, 164.554", \
            "16.3764, 18.6062, 22.8058, 31.3755, 49.2075, 86.9102, 164.862" \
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
            "11.0341, 14.1469, 20.1073, 31.7941, 54.7466, 100.639, 192.342", \
            "12.2767, 15.4151, 21.4702, 33.1943, 56.2638, 102.143, 193.846", \
            "14.6758, 17.9314, 23.9985, 35.8143, 59.0192, 104.935, 196.675", \
            "18.1409, 22.0998, 29.0107, 41.0779, 64.3981, 110.501, 202.28", \
            "23.0677, 28.1099, 36.6692, 50.9624, 75.258, 121.561, 213.478", \
            "29.6381, 36.404, 47.6305, 65.6333, 94.8183, 143.644, 235.861", \
            "38.629, 47.6472, 62.5461, 86.3694, 123.418, 182.391, 280.377" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.897, 21.1777, 33.6206, 58.4427, 107.343, 205.296, 401.885", \
            "15.0581, 21.2287, 33.5792, 58.1673, 107.346, 205.282, 401.886", \
            "16.291, 22.2688, 34.1938, 58.267, 107.299, 205.279, 401.884", \
            "20.3142, 25.7815, 36.7461, 60.261, 108.208, 205.412, 401.879", \
            "26.6372, 33.2301, 44.7442, 66.8582, 112.639, 207.573, 402.019", \
            "37.1959, 45.0512, 58.2882, 82.5504, 126.601, 217.543, 406.891", \
            "53.4204, 62.9586, 79.9489, 108.478, 157.297, 245.915, 427.417" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.01977, 11.3032, 15.7498, 24.5063, 41.8971, 76.5608, 145.672", \
            "10.6938, 12.9893, 17.463, 26.2414, 43.6427, 78.3063, 147.438", \
            "13.892, 16.4576, 20.9375, 29.7424, 47.1695, 81.836, 150.988", \
            "18.313, 21.7301, 27.4604, 36.7832, 54.2396, 88.9537, 158.113", \
            "24.2638, 28.8782, 36.6527, 49.052, 68.4053, 103.183, 172.359", \
            "32.1194, 38.4105, 48.9802, 65.8433, 91.867, 131.614, 200.943", \
            "42.583, 51.0521, 65.3203, 88.3669, 123.849, 177.386, 257.969" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7716, 16.28, 25.2188, 43.2591, 79.3854, 151.406, 295.167", \
            "12.3703, 16.6296, 25.384, 43.1413, 79.5006, 151.423, 295.139", \
            "14.6193, 18.549, 26.6908, 43.8864, 79.1607, 151.398, 295.094", \
            "19.2366, 23.5687, 31.1626, 47.3461, 81.2785, 151.597, 295.15", \
            "26.0627, 31.3593, 40.7093, 57.0424, 88.6558, 155.72, 295.735", \
            "36.9626, 43.537, 55.199, 74.886, 108.203, 171.246, 304.827", \
            "54.2787, 62.8723, 77.9269, 102.735, 143.273, 210.411, 336.719" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.959117;
      rise_capacitance : 0.959117;
      rise_capacitance_range (0.896717, 0.959117);
      fall_capacitance : 0.957786;
      fall_capacitance_range (0.89824, 0.957786);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.831364;
      rise_capacitance : 0.828783;
      rise_capacitance_range (0.811513, 0.828783);
      fall_capacitance : 0.831364;
      fall_capacitance_range (0.816423, 0.831364);
      max_transition : 320;
    }
  }
}
