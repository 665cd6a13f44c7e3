/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_L.sp (extracted) of ASAP7 L, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_L_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_L_TT_DHLx2) {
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

  cell (DHLx2_ASAP7_75t_L) {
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
            "32.2548, 35.622, 41.4329, 51.7728, 71.491, 110.36, 188.011", \
            "33.7074, 37.0733, 42.8857, 53.223, 72.9203, 111.809, 189.462", \
            "36.281, 39.6482, 45.4566, 55.812, 75.4979, 114.418, 192.023", \
            "39.7053, 43.0696, 48.8782, 59.2338, 78.9151, 117.805, 195.441", \
            "44.18, 47.5435, 53.3478, 63.673, 83.3505, 122.292, 199.923", \
            "49.6259, 52.9958, 58.8131, 69.1599, 88.8444, 127.713, 205.385", \
            "55.8174, 59.1782, 64.9811, 75.3262, 94.9954, 133.941, 211.552" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.702, 17.1908, 27.7338, 49.058, 91.9742, 178.932, 354.209", \
            "11.707, 17.2013, 27.7596, 49.0492, 91.6233, 178.932, 354.249", \
            "11.6724, 17.1969, 27.7255, 49.0676, 91.6655, 178.794, 354.263", \
            "11.6935, 17.1633, 27.6352, 49.1437, 91.6437, 178.933, 354.264", \
            "11.6729, 17.2006, 27.6272, 48.6258, 91.9234, 178.824, 354.218", \
            "11.6731, 17.1543, 27.6375, 48.6282, 91.9101, 178.84, 354.24", \
            "11.6167, 17.1184, 27.7895, 48.9618, 91.8345, 178.926, 354.245" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "31.0888, 34.5014, 40.0304, 49.3801, 66.3854, 99.4124, 165.055", \
            "32.5311, 35.9403, 41.4702, 50.8194, 67.804, 100.844, 166.504", \
            "35.0799, 38.4869, 44.0163, 53.3664, 70.3555, 103.395, 169.051", \
            "38.7473, 42.1574, 47.6844, 57.0367, 74.066, 107.058, 172.719", \
            "43.5814, 46.9932, 52.5283, 61.8747, 78.8749, 111.916, 177.603", \
            "49.8593, 53.2922, 58.8548, 68.2373, 85.2233, 118.217, 183.934", \
            "57.5008, 60.9882, 66.6063, 76.0345, 93.0864, 126.078, 191.798" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.7898, 16.1592, 24.6983, 41.0431, 74.6989, 142.307, 280.029", \
            "11.8039, 16.2029, 24.6523, 40.8843, 74.6712, 142.388, 280.044", \
            "11.8113, 16.2113, 24.6499, 40.9194, 74.6817, 142.376, 280.043", \
            "11.8641, 16.2321, 24.5463, 41.0343, 74.4253, 142.24, 279.955", \
            "12.0082, 16.4249, 24.7372, 40.9369, 74.3098, 142.444, 280.061", \
            "12.3598, 16.729, 24.9224, 41.1572, 74.6003, 142.134, 280.004", \
            "13.1811, 17.4412, 25.5129, 41.6858, 74.4666, 142.499, 280.039" \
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
            "20.5758, 23.9761, 29.8054, 40.1562, 59.877, 98.7996, 176.438", \
            "21.4421, 24.8403, 30.6694, 41.0115, 60.7594, 99.6764, 177.317", \
            "23.0841, 26.4712, 32.2924, 42.6377, 62.3752, 101.31, 178.953", \
            "25.7848, 29.2391, 35.1157, 45.5161, 65.2266, 104.152, 181.831", \
            "29.6637, 33.2241, 39.2129, 49.6883, 69.4178, 108.424, 186.062", \
            "34.7333, 38.524, 44.7443, 55.3687, 75.1822, 114.169, 191.868", \
            "40.5926, 44.8135, 51.5383, 62.6319, 82.7734, 121.887, 199.628" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.747, 17.2496, 27.7163, 49.1447, 91.9587, 178.743, 354.181", \
            "11.7192, 17.19, 27.753, 49.0076, 91.9374, 178.754, 354.175", \
            "11.8176, 17.3071, 27.7572, 49.0267, 91.9652, 178.757, 354.188", \
            "12.3292, 17.7542, 28.3283, 48.8664, 92.0074, 178.939, 354.216", \
            "13.3113, 18.7082, 28.9405, 50.0325, 92.1141, 179.164, 354.359", \
            "15.1377, 20.5517, 30.7611, 51.4383, 93.0833, 179.549, 354.559", \
            "18.4834, 23.9946, 33.9252, 54.0687, 94.994, 180.809, 355.292" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "23.8958, 27.323, 32.9043, 42.2335, 59.2037, 92.2351, 157.893", \
            "24.8785, 28.3066, 33.8858, 43.212, 60.2339, 93.2367, 158.867", \
            "26.8327, 30.2565, 35.834, 45.1651, 62.1641, 95.1907, 160.837", \
            "30.4403, 33.9089, 39.5351, 48.8946, 65.9187, 98.9443, 164.568", \
            "36.0369, 39.6534, 45.4873, 55.0174, 72.0726, 105.176, 170.863", \
            "44.8298, 48.7032, 54.8493, 64.6729, 81.9307, 115.002, 180.763", \
            "58.6022, 62.8621, 69.5544, 79.9236, 97.6163, 130.959, 196.712" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.8153, 16.3167, 24.5509, 41.0474, 74.6161, 142.39, 280.015", \
            "11.8178, 16.3475, 24.7423, 41.0547, 74.4028, 142.241, 280.024", \
            "11.8809, 16.3304, 24.6434, 41.0386, 74.4611, 142.391, 280.029", \
            "12.4207, 16.8724, 25.1376, 41.4985, 74.7388, 142.202, 280.02", \
            "13.6014, 18.1496, 26.1857, 42.082, 75.043, 142.753, 280.162", \
            "15.5823, 20.1126, 28.1349, 43.7837, 76.188, 143.249, 280.431", \
            "19.0003, 23.6502, 31.6176, 46.9538, 78.5995, 144.903, 281.207" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.484187;
      rise_capacitance : 0.484187;
      rise_capacitance_range (0.48216, 0.484187);
      fall_capacitance : 0.483157;
      fall_capacitance_range (0.481927, 0.483157);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.564867;
      rise_capacitance : 0.564867;
      rise_capacitance_range (0.456234, 0.564867);
      fall_capacitance : 0.561994;
      fall_capacitance_range (0.457069, 0.561994);
      max_transition : 320;
    }
  }
}
