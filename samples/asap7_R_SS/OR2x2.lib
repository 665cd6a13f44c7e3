/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_OR2x2) {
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

  cell (OR2x2_ASAP7_75t_R) {
    area : 0.08748;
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
      max_capacitance : 92.16;
      function : "(B) + (A)";
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "27.4306, 33.0421, 43.1798, 62.7543, 101.304, 178.217, 332.06", \
            "29.3518, 34.9581, 45.1085, 64.5909, 103.216, 180.167, 333.99", \
            "33.2389, 38.8202, 48.9802, 68.5885, 107.128, 184.064, 337.91", \
            "40.7948, 46.3603, 56.5097, 76.0889, 114.7, 191.69, 345.523", \
            "52.8207, 58.6011, 68.8253, 88.4336, 127.041, 203.987, 357.852", \
            "70.1345, 76.2785, 86.7907, 106.359, 144.998, 221.951, 375.762", \
            "94.962, 101.894, 112.953, 132.646, 171.202, 248.173, 401.873" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.9143, 27.9621, 48.8119, 90.414, 174.478, 343.493, 681.873", \
            "17.9209, 28.235, 48.8882, 90.4623, 174.461, 343.416, 681.877", \
            "18.115, 28.2637, 48.8361, 90.1544, 174.41, 343.506, 681.861", \
            "18.5254, 28.485, 48.9456, 90.5175, 174.425, 343.476, 681.835", \
            "20.4113, 29.9898, 49.949, 90.7935, 174.641, 343.506, 681.875", \
            "24.1413, 32.9174, 52.0384, 92.1148, 175.147, 343.786, 681.928", \
            "30.1663, 38.5594, 56.0997, 94.7092, 176.716, 344.434, 682.318" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "37.3364, 43.0351, 52.3508, 68.5787, 99.3381, 159.888, 280.644", \
            "38.7734, 44.4617, 53.794, 70.0449, 100.776, 161.34, 282.105", \
            "41.8157, 47.4992, 56.8213, 73.0688, 103.835, 164.4, 285.169", \
            "48.1583, 53.819, 63.1609, 79.4294, 110.205, 170.79, 291.579", \
            "58.6812, 64.5006, 73.9966, 90.4515, 121.264, 181.881, 302.713", \
            "72.4057, 78.5212, 88.4586, 105.301, 136.463, 197.143, 317.968", \
            "89.2192, 96.0571, 106.456, 123.779, 155.005, 215.926, 337.035" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.9847, 26.7261, 41.6393, 71.2597, 130.499, 251.486, 495.404", \
            "19.0189, 26.6196, 41.7456, 70.9756, 130.39, 251.502, 495.386", \
            "18.9857, 26.7524, 41.6374, 71.2197, 130.472, 251.49, 495.404", \
            "19.0464, 26.7536, 41.7582, 71.1424, 130.454, 251.489, 495.404", \
            "20.933, 28.2196, 43.0457, 71.932, 130.786, 251.646, 495.401", \
            "24.4781, 31.635, 45.8648, 73.9861, 132.663, 252.59, 495.757", \
            "30.1746, 37.0749, 50.1978, 77.7024, 135.123, 254.316, 496.856" \
          );
        }

      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "28.7055, 34.342, 44.5231, 64.1319, 102.702, 179.717, 333.573", \
            "30.6511, 36.2823, 46.4631, 66.0952, 104.69, 181.653, 335.523", \
            "34.586, 40.2204, 50.4077, 70.0297, 108.619, 185.646, 339.503", \
            "42.3555, 47.9584, 58.132, 77.8046, 116.439, 193.452, 347.318", \
            "55.1139, 60.8589, 71.1113, 90.7459, 129.418, 206.424, 360.304", \
            "73.5458, 79.7001, 90.1869, 109.801, 148.499, 225.449, 379.332", \
            "100.062, 107.015, 118.073, 137.747, 176.325, 253.316, 407.137" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.4488, 28.4784, 49.0579, 90.4312, 174.541, 343.543, 681.975", \
            "18.4409, 28.4039, 49.0054, 90.3279, 174.638, 343.61, 681.977", \
            "18.3125, 28.4878, 49.0607, 90.4613, 174.533, 343.54, 681.971", \
            "18.6468, 28.6309, 48.9874, 90.4781, 174.557, 343.589, 681.941", \
            "20.3975, 29.8514, 49.8077, 91.0777, 174.801, 343.599, 681.983", \
            "24.2284, 32.7827, 51.6369, 91.9246, 175.313, 343.916, 682.08", \
            "29.9801, 38.4573, 56.0567, 94.8384, 176.856, 344.484, 682.462" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "38.0864, 43.7866, 53.1166, 69.391, 100.156, 160.731, 281.52", \
            "39.5528, 45.2593, 54.5794, 70.8976, 101.611, 162.232, 283.036", \
            "42.1902, 47.8804, 57.2239, 73.5521, 104.276, 164.889, 285.718", \
            "47.3047, 52.9942, 62.3495, 78.6465, 109.456, 170.078, 290.9", \
            "55.6697, 61.5724, 71.076, 87.5827, 118.446, 179.081, 299.928", \
            "66.8464, 73.1277, 83.0976, 100.064, 131.17, 191.896, 312.733", \
            "80.636, 87.4909, 98.2212, 115.731, 147.154, 208.059, 329.043" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.987, 26.6614, 41.7157, 71.352, 130.573, 251.451, 495.404", \
            "19.0223, 26.7166, 41.4915, 71.3092, 130.521, 251.479, 495.38", \
            "18.9855, 26.6505, 41.5101, 71.4047, 130.602, 251.372, 495.337", \
            "19.0438, 26.7372, 41.6763, 71.1538, 130.473, 251.476, 495.401", \
            "20.6782, 28.1352, 42.6227, 72.2122, 130.912, 251.627, 495.412", \
            "23.6843, 30.9855, 45.3037, 73.8229, 132.399, 252.431, 495.725", \
            "28.2611, 35.7408, 49.4573, 77.6731, 134.837, 253.921, 496.472" \
          );
        }

      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.474113;
      rise_capacitance : 0.474113;
      rise_capacitance_range (0.279113, 0.474113);
      fall_capacitance : 0.432632;
      fall_capacitance_range (0.278122, 0.432632);
      max_transition : 320;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.465827;
      rise_capacitance : 0.465827;
      rise_capacitance_range (0.357944, 0.465827);
      fall_capacitance : 0.451446;
      fall_capacitance_range (0.359819, 0.451446);
      max_transition : 320;
    }
  }
}
