/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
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
            "61.6089, 68.1956, 79.4782, 99.7669, 138.64, 215.751, 369.708", \
            "63.5293, 70.1049, 81.4066, 101.672, 140.569, 217.648, 371.623", \
            "67.4275, 74.0121, 85.2954, 105.586, 144.464, 221.57, 375.529", \
            "74.8642, 81.4414, 92.7304, 112.988, 151.862, 228.982, 382.942", \
            "86.419, 93.0018, 104.298, 124.565, 163.448, 240.535, 394.5", \
            "102.868, 109.485, 120.776, 140.999, 179.862, 257.008, 410.944", \
            "126.149, 132.759, 144.061, 164.353, 203.161, 280.289, 434.26" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.925, 32.5877, 53.1035, 93.6409, 176.555, 344.683, 682.856", \
            "21.9774, 32.5994, 52.8341, 93.3629, 176.619, 344.711, 682.887", \
            "21.9238, 32.5879, 53.0949, 93.5689, 176.591, 344.678, 682.881", \
            "21.9932, 32.5971, 53.109, 93.4484, 176.519, 344.675, 682.859", \
            "22.0018, 32.549, 52.7351, 93.6261, 176.63, 344.682, 682.895", \
            "21.9263, 32.5257, 52.7479, 93.5888, 176.464, 344.714, 682.858", \
            "22.0117, 32.5528, 53.0211, 93.7101, 176.521, 344.723, 682.877" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "61.2475, 67.8329, 78.2559, 95.5695, 126.889, 187.69, 308.664", \
            "63.1852, 69.7713, 80.195, 97.5119, 128.814, 189.608, 310.597", \
            "67.0867, 73.6717, 84.0961, 101.412, 132.701, 193.501, 314.509", \
            "74.351, 80.931, 91.3547, 108.664, 139.979, 200.781, 321.781", \
            "86.0993, 92.6596, 103.082, 120.395, 151.733, 212.536, 333.532", \
            "103.357, 109.957, 120.4, 137.723, 169.086, 229.916, 350.929", \
            "128.839, 135.456, 145.944, 163.332, 194.705, 255.531, 376.596" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.023, 30.1412, 45.169, 74.493, 132.521, 252.058, 494.529", \
            "22.0972, 30.0772, 45.0827, 74.3475, 132.604, 251.966, 494.538", \
            "22.1034, 30.0932, 45.0594, 74.2206, 132.587, 251.929, 494.507", \
            "22.1291, 30.1038, 44.9185, 74.1817, 132.445, 252.028, 494.492", \
            "22.1592, 30.1228, 45.1897, 74.4955, 132.477, 252.063, 494.528", \
            "22.4219, 30.3413, 45.1387, 74.1712, 132.6, 252.092, 494.579", \
            "23.0234, 30.966, 45.6702, 74.5412, 132.533, 252.137, 494.546" \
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
            "38.4374, 45.1052, 56.4529, 76.7008, 115.662, 192.802, 346.81", \
            "40.0625, 46.7291, 58.0873, 78.3824, 117.3, 194.445, 348.471", \
            "42.9165, 49.5911, 60.9439, 81.2495, 120.17, 197.341, 351.37", \
            "48.3856, 55.0446, 66.4006, 86.7165, 125.661, 202.842, 356.872", \
            "58.1429, 64.9515, 76.4366, 96.8143, 135.781, 212.959, 367.034", \
            "73.3574, 80.5492, 92.4025, 112.948, 152, 229.279, 383.336", \
            "95.6135, 103.556, 116.074, 137.053, 176.182, 253.454, 407.548" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.1295, 32.5059, 53.0624, 93.5865, 176.576, 344.704, 682.899", \
            "22.1123, 32.4381, 52.5884, 93.4007, 176.575, 344.676, 682.891", \
            "22.1232, 32.5558, 52.7937, 93.6377, 176.555, 344.699, 682.895", \
            "22.1626, 32.6739, 53.063, 93.6781, 176.582, 344.661, 682.864", \
            "23.2117, 33.3726, 53.757, 93.9797, 176.754, 344.73, 682.908", \
            "25.6679, 35.8637, 55.3034, 95.204, 177.323, 345.051, 682.978", \
            "30.5786, 40.5806, 59.3122, 98.0469, 179.217, 345.767, 683.389" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "47.9767, 54.6023, 65.1433, 82.4081, 113.732, 174.519, 295.405", \
            "49.3946, 56.0227, 66.5639, 83.8445, 115.167, 175.95, 296.854", \
            "51.936, 58.559, 69.1067, 86.3922, 117.698, 178.49, 299.423", \
            "56.9234, 63.5425, 74.0891, 91.3837, 122.697, 183.527, 304.464", \
            "66.2103, 72.9113, 83.5311, 100.863, 132.222, 193.091, 314.041", \
            "79.8935, 87.0994, 98.2871, 116.042, 147.575, 208.532, 329.518", \
            "98.3973, 106.286, 118.335, 136.819, 168.776, 229.906, 350.992" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.1914, 30.3171, 45.324, 74.2207, 132.325, 252.023, 494.512", \
            "22.3421, 30.349, 45.3136, 74.4256, 132.521, 251.978, 494.487", \
            "22.1756, 30.428, 45.247, 74.4536, 132.561, 251.866, 494.529", \
            "22.1141, 30.3751, 45.1913, 74.5093, 132.538, 251.979, 494.474", \
            "23.1006, 31.1316, 45.7624, 74.5274, 132.643, 252.07, 494.554", \
            "26.0179, 34.2213, 48.35, 76.5022, 133.823, 252.743, 494.758", \
            "30.8228, 39.1834, 53.0278, 80.1227, 136.604, 254.296, 495.545" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44357;
      rise_capacitance : 0.44357;
      rise_capacitance_range (0.434556, 0.44357);
      fall_capacitance : 0.43327;
      fall_capacitance_range (0.430994, 0.43327);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.7656, 30.4531, 32.7031, 41.9397, 81.9128, 161.935, 321.944" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "44.2969, 44.7344, 46.5469, 52.8594, 81.9219, 161.922, 321.922" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.484465;
      rise_capacitance : 0.484465;
      rise_capacitance_range (0.393822, 0.484465);
      fall_capacitance : 0.478798;
      fall_capacitance_range (0.394762, 0.478798);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.41399, 0.821179, -2.48361, -9.56383, -20.52, -34.1676, -50.2019", \
            "3.98418, 2.28176, -1.02302, -7.86688, -18.823, -32.4224, -48.5898", \
            "7.09283, 5.17023, 1.6913, -5.09006, -16.1226, -29.8535, -46.257", \
            "13.3154, 11.3169, 7.49027, 0.320885, -10.8457, -25.4504, -42.8149", \
            "24.2512, 22.2527, 18.3341, 10.6864, -1.17592, -16.6874, -36.0493", \
            "40.9004, 38.9019, 34.9832, 27.2278, 15.1212, -1.32385, -22.1765", \
            "64.8254, 62.8893, 58.9707, 51.2778, 39.4212, 23.1011, 1.37783" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.5312, 27.9687, 25.4062, 22.4062, 20.4229, 26.0745, 39.6241", \
            "30.9688, 29.4062, 26.8437, 23.8437, 21.7502, 27.1264, 40.291", \
            "33.5313, 31.9688, 29.4063, 26.3438, 24.1003, 28.578, 40.7804", \
            "38.4688, 36.9063, 34.3438, 31.1882, 28.3505, 30.476, 40.3491", \
            "47.7188, 46.0938, 43.3438, 39.8021, 36.1554, 33.9278, 40.3001", \
            "60.9688, 59.2813, 56.2813, 52.1771, 47.5929, 43.0652, 41.8016", \
            "78.9688, 77.2188, 73.9688, 69.1771, 63.5304, 57.6622, 51.8153" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.48852, 5.27979, 8.91822, 16.0495, 26.9664, 41.1854, 58.7065", \
            "1.91415, 3.64887, 7.20948, 14.2732, 25.19, 39.409, 57.0275", \
            "-0.70463, 0.995124, 4.42735, 11.3713, 22.2632, 36.6014, 54.3369", \
            "-6.36451, -4.52685, -0.885838, 6.18591, 17.2212, 31.8225, 50.0142", \
            "-16.1451, -14.2288, -10.3799, -2.83335, 8.83831, 24.0244, 43.0299", \
            "-30.6373, -28.7211, -24.8722, -17.2156, -5.08738, 11.2857, 31.5786", \
            "-51.199, -49.2828, -45.4339, -37.7773, -25.7002, -9.18747, 12.6385" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-16.1707, -14.8863, -12.9608, -11.0683, -8.63162, -5.39032, -1.34442", \
            "-17.6396, -16.2835, -14.3581, -12.4656, -10.0289, -6.78758, -2.74168", \
            "-20.1872, -18.8311, -16.8062, -14.7562, -12.3516, -9.1464, -5.01381", \
            "-25.138, -23.6896, -21.4556, -18.9274, -16.2497, -13.0445, -8.91193", \
            "-32.5404, -31.0209, -28.561, -25.5503, -22.2682, -18.7172, -14.8623", \
            "-42.3944, -40.7881, -38.0343, -34.4498, -30.4018, -25.8635, -21.3484", \
            "-54.9444, -53.2284, -50.194, -46.1419, -41.6208, -36.2711, -30.6274" \
          );
        }

      }
    }
  }
}
