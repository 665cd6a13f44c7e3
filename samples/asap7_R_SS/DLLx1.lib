/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_DLLx1) {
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
            "45.5222, 51.6535, 62.513, 82.4031, 121.014, 197.828, 351.402", \
            "47.3189, 53.4478, 64.2998, 84.1797, 122.789, 199.625, 353.2", \
            "51.0244, 57.1589, 68.0109, 87.9, 126.51, 203.324, 356.886", \
            "58.0928, 64.217, 75.0777, 94.9677, 133.599, 210.409, 363.973", \
            "69.0927, 75.2564, 86.163, 106.054, 144.722, 221.567, 375.112", \
            "83.7599, 89.9752, 100.953, 120.883, 159.546, 236.454, 389.998", \
            "102.433, 108.802, 119.902, 139.968, 178.649, 255.512, 409.087" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4143, 30.9026, 51.5936, 92.1425, 175.124, 342.526, 678.78", \
            "20.4148, 30.8952, 51.5622, 92.0168, 175.003, 342.526, 678.775", \
            "20.4179, 30.8991, 51.5791, 92.1221, 175.13, 342.524, 678.806", \
            "20.4181, 30.9099, 51.593, 92.086, 175.151, 342.525, 678.801", \
            "20.6793, 31.1412, 51.7037, 92.3559, 175.187, 342.496, 678.82", \
            "21.3542, 31.628, 51.6522, 92.528, 175.227, 342.496, 678.843", \
            "22.494, 32.5902, 52.459, 92.7315, 175.467, 342.601, 678.849" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "69.205, 75.0214, 84.5504, 101.032, 131.817, 192.37, 313.102", \
            "70.9676, 76.7729, 86.3029, 102.785, 133.57, 194.122, 314.855", \
            "74.6297, 80.4348, 89.9651, 106.446, 137.232, 197.784, 318.52", \
            "81.6434, 87.4602, 96.989, 113.469, 144.254, 204.807, 325.547", \
            "92.1993, 98.0131, 107.546, 124.036, 154.791, 215.362, 336.115", \
            "105.973, 111.805, 121.342, 137.805, 168.582, 229.13, 349.904", \
            "123.401, 129.228, 138.772, 155.295, 186.059, 246.572, 367.359" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.2571, 26.9257, 41.4328, 70.828, 129.086, 248.29, 489.479", \
            "19.2186, 26.8699, 41.6357, 70.8057, 129.083, 248.284, 489.478", \
            "19.2206, 26.8702, 41.6407, 70.8241, 129.078, 248.287, 489.478", \
            "19.265, 26.9226, 41.443, 70.8363, 129.082, 248.292, 489.477", \
            "19.1857, 26.9036, 41.7185, 70.4464, 129.176, 248.268, 489.485", \
            "19.1932, 26.8628, 41.6994, 70.9364, 129.164, 248.303, 489.5", \
            "19.2067, 26.8988, 41.7016, 70.9419, 129.02, 248.331, 489.429" \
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
            "33.2981, 39.3878, 50.201, 70.0733, 108.74, 185.651, 339.288", \
            "34.922, 41.0104, 51.8238, 71.7097, 110.393, 187.316, 340.958", \
            "37.7508, 43.8435, 54.6485, 74.5268, 113.232, 190.174, 343.844", \
            "42.974, 49.0796, 59.9068, 79.832, 118.548, 195.496, 349.167", \
            "51.8662, 58.1497, 69.1212, 89.1388, 127.862, 204.856, 358.539", \
            "65.3993, 72.0058, 83.2715, 103.407, 142.282, 219.36, 373.065", \
            "84.8264, 92.1346, 103.992, 124.479, 163.42, 240.54, 394.336" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.5246, 30.8582, 51.3273, 92.0573, 174.979, 342.489, 678.795", \
            "20.5447, 30.8644, 51.0494, 91.9535, 175.038, 342.462, 678.789", \
            "20.5399, 30.7843, 51.4333, 91.9857, 175.004, 342.493, 678.784", \
            "20.6614, 30.9976, 51.5225, 92.0416, 175.041, 342.473, 678.797", \
            "21.9676, 32.0067, 52.2458, 92.51, 175.111, 342.538, 678.823", \
            "24.2592, 33.9781, 53.8003, 93.6642, 175.79, 342.759, 678.973", \
            "28.5911, 38.0721, 56.6911, 95.7335, 177.038, 343.474, 679.302" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "40.4315, 46.32, 56.0011, 72.4358, 103.216, 163.727, 284.361", \
            "41.7863, 47.6751, 57.363, 73.7962, 104.597, 165.119, 285.761", \
            "44.2685, 50.1526, 59.846, 76.2882, 107.094, 167.635, 288.279", \
            "49.1606, 55.0356, 64.7337, 81.2043, 111.967, 172.568, 293.238", \
            "57.5353, 63.6196, 73.5012, 90.0649, 120.89, 181.503, 302.214", \
            "69.2885, 75.8129, 86.2032, 103.133, 134.186, 194.917, 315.694", \
            "84.8465, 92.0637, 103.218, 120.812, 152.123, 212.991, 333.956" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.361, 27.1174, 41.7059, 70.5525, 128.983, 248.25, 489.446", \
            "19.3303, 27.2327, 41.8621, 70.895, 128.917, 248.334, 489.41", \
            "19.3748, 27.2531, 41.7738, 70.7685, 128.973, 248.318, 489.441", \
            "19.3326, 27.1299, 41.8307, 70.6888, 129.129, 248.322, 489.483", \
            "20.5526, 28.2746, 42.5356, 71.1854, 129.385, 248.354, 489.514", \
            "23.0035, 30.946, 44.9113, 72.8966, 130.582, 249.058, 489.808", \
            "27.0233, 35.017, 48.8504, 76.1911, 132.58, 250.236, 490.407" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.441984;
      rise_capacitance : 0.441984;
      rise_capacitance_range (0.441127, 0.441984);
      fall_capacitance : 0.437308;
      fall_capacitance_range (0.4362, 0.437308);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.8438, 30.8438, 34.4506, 44.1741, 80.0141, 160.033, 320.044" \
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
            "38.211, 38.2735, 38.8993, 43.9413, 80.0245, 160.024, 320.002" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.499122;
      rise_capacitance : 0.499122;
      rise_capacitance_range (0.398916, 0.499122);
      fall_capacitance : 0.490952;
      fall_capacitance_range (0.399676, 0.490952);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.2524, 13.7011, 11.8706, 10.8603, 10.8509, 13.4739, 22.7124", \
            "16.8577, 15.2814, 13.4509, 12.4407, 12.3092, 14.6507, 23.2028", \
            "19.6334, 18.057, 16.1838, 15.0056, 14.6292, 16.3476, 23.481", \
            "25.054, 23.3997, 21.2014, 19.454, 18.4021, 18.8101, 23.3928", \
            "33.667, 31.9384, 29.4395, 26.5339, 24.2222, 22.5552, 23.0987", \
            "46.5973, 44.8687, 42.0604, 38.257, 33.8709, 29.8351, 26.3897", \
            "65.345, 63.4914, 60.3641, 56.0727, 50.7105, 43.6969, 36.382" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.27031, 4.29085, 0.94627, -5.7514, -16.1481, -30.4916, -49.7707", \
            "7.59247, 5.61302, 2.17619, -4.3984, -14.6597, -29.0032, -48.2824", \
            "10.086, 8.10658, 4.5177, -1.98127, -12.1818, -26.6223, -46.1773", \
            "14.99, 13.0105, 9.23149, 2.5071, -7.78542, -22.5814, -42.7575", \
            "23.4919, 21.5125, 17.5339, 10.4521, -0.148394, -15.5982, -36.966", \
            "35.092, 33.1126, 29.0554, 21.6117, 10.6516, -5.4375, -28.0614", \
            "50.1063, 48.1268, 44.0297, 36.339, 25.1413, 8.69885, -15.0576" \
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
            "-9.58658, -8.22794, -6.51666, -3.97526, -0.443138, 4.80625, 12.6516", \
            "-11.2058, -9.84713, -8.13585, -5.63493, -2.10281, 3.19593, 11.0928", \
            "-14.0309, -12.6723, -10.8591, -8.38317, -4.7759, 0.522843, 8.50186", \
            "-19.0167, -17.4956, -15.4376, -12.8377, -9.15444, -3.76611, 4.26538", \
            "-26.4257, -24.7935, -22.3705, -19.3044, -15.3097, -9.78793, -1.83431", \
            "-37.1235, -35.4327, -32.7393, -29.1107, -24.4569, -18.2617, -9.89015", \
            "-51.8497, -50.1589, -47.2468, -43.3913, -38.2877, -31.2884, -21.9122" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.111451, 1.5124, 5.13788, 12.0371, 22.3539, 36.6932, 56.5334", \
            "-1.37438, 0.249476, 3.76778, 10.5142, 20.831, 35.1703, 55.0105", \
            "-3.76096, -1.99395, 1.45533, 8.11185, 18.3933, 32.8605, 52.7008", \
            "-8.61374, -6.73832, -3.11083, 3.63554, 14.0444, 28.8866, 49.2175", \
            "-15.9327, -13.953, -10.1368, -3.23088, 7.39823, 22.8366, 44.131", \
            "-25.6714, -23.7168, -19.7522, -12.6109, -1.843, 14.1716, 36.7297", \
            "-37.8299, -35.9003, -31.9357, -24.6301, -13.7313, 2.59449, 26.2988" \
          );
        }

      }
    }
  }
}
