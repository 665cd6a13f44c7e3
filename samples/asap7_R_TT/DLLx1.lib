/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_TT_DLLx1) {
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

  cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.8989, 33.7086, 40.4149, 52.577, 76.1554, 122.853, 216.279", \
            "31.746, 35.5518, 42.2609, 54.4428, 78.0282, 124.738, 218.124", \
            "35.4352, 39.2463, 45.9517, 58.1289, 81.7062, 128.436, 221.813", \
            "41.7622, 45.5702, 52.2851, 64.4761, 88.0191, 134.79, 228.175", \
            "50.7857, 54.6282, 61.3772, 73.5996, 97.2039, 143.933, 237.335", \
            "63.2509, 67.1501, 73.9524, 86.2199, 109.787, 156.564, 249.986", \
            "79.989, 83.9895, 90.8987, 103.234, 126.86, 173.664, 267.042" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6568, 19.0747, 31.719, 56.7891, 106.816, 208.421, 412.962", \
            "12.6972, 19.0299, 31.6896, 56.3577, 106.805, 208.526, 412.96", \
            "12.6708, 19.0531, 31.7222, 56.7124, 106.96, 208.556, 412.975", \
            "12.7609, 19.1359, 31.4695, 56.7199, 106.998, 208.551, 412.981", \
            "13.0123, 19.2967, 31.5752, 56.8457, 106.903, 208.465, 412.939", \
            "13.5343, 19.7231, 32.025, 56.5948, 106.798, 208.537, 412.99", \
            "14.4359, 20.5641, 32.4407, 57.5452, 107.299, 208.721, 412.968" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "44.3447, 47.9988, 54.0674, 64.7118, 84.7345, 124.07, 202.605", \
            "46.1559, 49.8093, 55.8788, 66.5272, 86.54, 125.901, 204.418", \
            "49.8107, 53.475, 59.5467, 70.1878, 90.168, 129.548, 208.067", \
            "55.8891, 59.5448, 65.6162, 76.2593, 96.2819, 135.613, 214.158", \
            "64.4893, 68.1541, 74.236, 84.8736, 104.849, 144.217, 222.767", \
            "76.1517, 79.821, 85.9053, 96.5587, 116.522, 155.863, 234.43", \
            "91.607, 95.2761, 101.362, 112.026, 132.013, 171.363, 249.894" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9643, 16.9783, 26.6062, 45.7206, 84.7994, 163.035, 321.417", \
            "11.9649, 16.9789, 26.5904, 45.7861, 84.7565, 162.954, 321.345", \
            "11.9437, 16.9798, 26.6105, 45.7716, 84.5247, 162.883, 321.416", \
            "11.9605, 16.9751, 26.5986, 45.7566, 84.8046, 163.028, 321.317", \
            "11.8935, 16.9448, 26.7157, 45.6613, 84.5962, 163.019, 321.361", \
            "11.9508, 16.9479, 26.5442, 45.6151, 84.201, 162.917, 321.398", \
            "11.9481, 16.9121, 26.6935, 45.7531, 84.496, 162.824, 321.393" \
          );
        }

      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.3154, 26.099, 32.775, 44.9346, 68.528, 115.303, 208.712", \
            "23.6506, 27.4267, 34.1048, 46.2667, 69.8674, 116.648, 210.057", \
            "26.0835, 29.8622, 36.5435, 48.7175, 72.3393, 119.109, 212.529", \
            "30.3542, 34.2052, 40.9476, 53.1378, 76.7655, 123.543, 217.024", \
            "37.0407, 41.0098, 47.8694, 60.1622, 83.8127, 130.715, 224.169", \
            "46.6312, 50.8524, 57.925, 70.3511, 94.0697, 140.973, 234.479", \
            "59.3887, 64.1615, 71.7097, 84.3835, 108.105, 155.061, 248.644" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.7282, 19.0564, 31.5149, 56.1644, 106.891, 208.53, 412.946", \
            "12.785, 19.0603, 31.529, 56.2685, 106.709, 208.536, 412.922", \
            "12.7527, 19.0408, 31.3389, 56.2231, 106.618, 208.531, 412.899", \
            "13.1595, 19.4723, 31.6124, 56.7442, 106.827, 208.392, 412.963", \
            "14.0586, 20.2594, 32.2142, 56.7526, 107.217, 208.661, 412.966", \
            "15.8265, 21.8803, 33.6207, 57.7813, 107.652, 208.887, 413.146", \
            "19.0542, 24.9268, 36.0206, 59.5323, 108.654, 209.479, 413.426" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.0828, 29.7788, 35.9452, 46.5576, 66.5698, 105.926, 184.392", \
            "27.4058, 31.0957, 37.2622, 47.8719, 67.8522, 107.234, 185.729", \
            "29.9834, 33.6652, 39.8391, 50.4669, 70.485, 109.855, 188.333", \
            "34.7877, 38.521, 44.7284, 55.3839, 75.4113, 114.796, 193.302", \
            "42.2325, 46.1685, 52.601, 63.4138, 83.4979, 122.952, 201.49", \
            "52.9273, 57.1999, 63.982, 75.0391, 95.2972, 134.76, 213.396", \
            "67.9181, 72.7495, 80.1389, 91.6584, 112.064, 151.546, 230.256" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.0158, 17.0965, 26.7717, 46.1234, 84.79, 162.998, 321.379", \
            "12.0527, 17.0781, 26.7395, 45.9804, 84.5194, 162.896, 321.358", \
            "12.0416, 17.0824, 26.7502, 46.0939, 84.7935, 162.946, 321.408", \
            "12.3972, 17.3509, 26.975, 46.2083, 84.8353, 163.019, 321.393", \
            "13.5217, 18.5037, 27.7533, 46.8463, 85.0308, 163.068, 321.518", \
            "15.3497, 20.3966, 29.561, 47.8809, 85.5574, 163.628, 321.72", \
            "18.3707, 23.447, 32.3783, 50.1802, 87.5105, 164.401, 322.109" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.470364;
      rise_capacitance : 0.470364;
      rise_capacitance_range (0.469599, 0.470364);
      fall_capacitance : 0.46978;
      fall_capacitance_range (0.469639, 0.46978);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.4531, 21.0499, 25.5023, 41.9351, 81.911, 161.93, 321.929" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.75, 24.125, 26.112, 42.0022, 81.9206, 161.93, 321.967" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.537814;
      rise_capacitance : 0.537814;
      rise_capacitance_range (0.43294, 0.537814);
      fall_capacitance : 0.535337;
      fall_capacitance_range (0.43289, 0.535337);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10, 8.87426, 8.05954, 7.75024, 8.34827, 11.6682, 20.5915", \
            "11.385, 10.1726, 9.35787, 8.92945, 9.37477, 12.2756, 20.5145", \
            "13.8325, 12.6201, 11.5152, 10.9261, 11.0047, 13.0851, 19.5662", \
            "18.0366, 16.716, 15.2024, 14.0806, 13.4116, 14.0525, 17.9331", \
            "24.424, 23.0159, 21.1251, 19.026, 17.3188, 16.2113, 17.199", \
            "33.5571, 32.0134, 29.8095, 27.0981, 23.8088, 21.0279, 19.2352", \
            "45.7484, 44.0797, 41.6258, 38.5833, 34.8022, 30.2159, 25.7357" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.18021, 1.56405, -1.62641, -6.9803, -14.5381, -24.3776, -36.7571", \
            "4.48489, 2.7937, -0.396754, -5.59655, -13.1544, -23.0319, -35.4583", \
            "7.05412, 5.28095, 2.0655, -3.13431, -10.7293, -20.8223, -33.5568", \
            "12.0899, 10.2557, 6.78876, 1.48071, -6.25629, -16.8599, -30.2663", \
            "19.6569, 17.7856, 14.1164, 8.55798, 0.627534, -10.4723, -24.9197", \
            "30.5043, 28.633, 24.9638, 19.1338, 10.8999, -0.553641, -15.9073", \
            "45.5096, 43.6383, 39.9048, 34.0072, 25.7074, 14.0713, -1.89983" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.63868, -5.71235, -4.56975, -2.91878, -0.558463, 2.68372, 6.8934", \
            "-7.96782, -7.04149, -5.89889, -4.20101, -1.8407, 1.40149, 5.68138", \
            "-10.3597, -9.29584, -8.05078, -6.3529, -3.99258, -0.670033, 3.68754", \
            "-14.0349, -12.846, -11.3609, -9.54032, -7.09807, -3.84776, 0.443016", \
            "-19.4884, -18.1485, -16.3231, -14.1142, -11.3559, -7.92039, -3.62962", \
            "-26.871, -25.3937, -23.3766, -20.7947, -17.5204, -13.5432, -8.90256", \
            "-36.2454, -34.7681, -32.6634, -29.9226, -26.4118, -21.8925, -16.4252" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.336871, 1.94771, 5.33809, 10.6778, 18.0915, 27.9167, 40.707", \
            "-0.90734, 0.67695, 3.96072, 9.23954, 16.6532, 26.5751, 39.3654", \
            "-3.43318, -1.75745, 1.50132, 6.78014, 14.331, 24.3781, 37.3036", \
            "-7.92503, -6.16939, -2.84308, 2.49134, 10.2526, 20.7386, 34.0898", \
            "-14.6495, -12.791, -9.2893, -3.87002, 4.0111, 15.0589, 29.3452", \
            "-23.9695, -22.1394, -18.5111, -12.9557, -4.96159, 6.40307, 21.7344", \
            "-36.5853, -34.7552, -31.1269, -25.3934, -17.4242, -5.96673, 10.0436" \
          );
        }

      }
    }
  }
}
