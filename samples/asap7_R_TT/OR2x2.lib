/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_TT_OR2x2) {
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
            "18.9267, 22.4289, 28.6764, 40.6147, 64.2192, 111.067, 204.767", \
            "20.7218, 24.219, 30.4769, 42.4456, 65.9552, 112.883, 206.566", \
            "24.335, 27.8057, 34.0764, 46.0424, 69.6599, 116.496, 210.223", \
            "30.4739, 34.0089, 40.3114, 52.2852, 75.9121, 122.767, 216.501", \
            "39.2413, 42.9755, 49.3517, 61.3329, 84.9449, 131.864, 225.581", \
            "51.4595, 55.5108, 62.1297, 74.1053, 97.7124, 144.633, 238.349", \
            "68.1773, 72.8742, 80.0314, 92.1704, 115.735, 162.534, 256.267" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.3048, 17.5324, 30.1408, 55.8378, 106.861, 209.889, 416.329", \
            "11.3153, 17.4161, 30.1221, 55.396, 106.876, 209.827, 416.298", \
            "11.452, 17.6214, 30.0146, 55.8527, 106.687, 209.865, 416.359", \
            "12.1467, 18.1524, 30.1776, 55.8479, 106.667, 209.868, 416.368", \
            "13.8531, 19.3612, 31.1934, 56.2223, 107.081, 209.866, 416.377", \
            "16.5508, 21.8414, 33.286, 57.5503, 107.558, 210.246, 416.58", \
            "20.9512, 26.2144, 36.5923, 59.727, 109.003, 210.907, 416.864" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.0079, 27.6601, 33.6562, 44.1967, 64.1978, 103.668, 182.393", \
            "25.5802, 29.2236, 35.2348, 45.7559, 65.8114, 105.281, 183.975", \
            "28.8796, 32.5135, 38.5266, 49.0845, 69.1516, 108.606, 187.311", \
            "35.1055, 38.7449, 44.8087, 55.4044, 75.4872, 114.953, 193.676", \
            "44.0001, 47.8399, 54.0463, 64.8476, 85.0326, 124.525, 203.275", \
            "55.9529, 60.0837, 66.6176, 77.5455, 97.8138, 137.507, 216.284", \
            "71.3295, 76.0152, 83.0983, 94.4929, 114.781, 154.311, 233.264" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.7691, 16.8884, 26.7591, 46.3278, 85.7559, 165.674, 327.067", \
            "11.7764, 16.8355, 26.7729, 46.2692, 86.0739, 165.858, 326.989", \
            "11.8037, 16.8941, 26.9312, 46.4814, 86.1284, 165.875, 327.054", \
            "12.3921, 17.3799, 27.1061, 46.6937, 86.1884, 165.884, 327.064", \
            "14.0928, 18.9563, 28.2696, 47.4276, 86.4721, 166.079, 327.12", \
            "17.0339, 21.5699, 30.4536, 49.1409, 87.8528, 166.876, 327.562", \
            "21.4665, 25.9282, 34.3822, 52.1591, 89.6979, 167.929, 328.128" \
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
            "19.8582, 23.3593, 29.6269, 41.6274, 65.1895, 112.087, 205.817", \
            "21.6889, 25.1924, 31.4548, 43.4082, 67.0699, 113.942, 207.663", \
            "25.3768, 28.8659, 35.1361, 47.0932, 70.7629, 117.663, 211.375", \
            "31.8736, 35.4127, 41.7254, 53.6805, 77.3208, 124.267, 217.983", \
            "41.3311, 45.0391, 51.3955, 63.4134, 87.0611, 134, 227.737", \
            "54.5172, 58.541, 65.147, 77.1314, 100.721, 147.721, 241.441", \
            "72.7092, 77.3122, 84.4067, 96.5221, 120.093, 166.916, 260.685" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.5754, 17.7038, 30.2466, 55.8759, 106.831, 209.812, 416.426", \
            "11.5824, 17.5472, 30.2032, 55.821, 106.926, 209.954, 416.386", \
            "11.6186, 17.7438, 30.2022, 55.7541, 106.968, 209.949, 416.35", \
            "12.1658, 18.0634, 30.3439, 55.8632, 107.025, 209.898, 416.417", \
            "13.7474, 19.4515, 31.2061, 55.9217, 107.242, 210.078, 416.427", \
            "16.4217, 21.6504, 32.966, 57.59, 107.665, 210.307, 416.599", \
            "20.6092, 26.0103, 36.3946, 59.6126, 108.806, 210.844, 416.862" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.4934, 28.1415, 34.1488, 44.6892, 64.7267, 104.223, 182.939", \
            "25.9056, 29.5547, 35.5733, 46.1153, 66.1797, 105.659, 184.374", \
            "28.6247, 32.2655, 38.2827, 48.8223, 68.9036, 108.405, 187.131", \
            "33.5416, 37.193, 43.2545, 53.8836, 73.927, 113.424, 192.188", \
            "40.8535, 44.7385, 51.0417, 61.8154, 82.0563, 121.554, 200.305", \
            "50.9652, 55.1357, 61.762, 72.9076, 93.2128, 132.784, 211.587", \
            "64.3066, 68.9354, 76.1289, 87.7685, 108.236, 147.853, 226.683" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.7986, 16.8532, 26.7687, 46.2056, 86.0037, 165.814, 327.067", \
            "11.7784, 16.8722, 26.9292, 46.4011, 86.1003, 165.869, 327.001", \
            "11.7924, 16.8861, 26.7723, 46.2671, 86.0775, 165.881, 327.048", \
            "12.3168, 17.3077, 26.9351, 46.6287, 85.8303, 165.698, 327.046", \
            "13.5658, 18.5178, 28.005, 47.2364, 86.7336, 166.175, 327.031", \
            "15.8348, 20.6569, 30.0351, 48.7245, 87.4753, 166.686, 327.463", \
            "19.4746, 24.3658, 33.3612, 51.4788, 89.4396, 167.875, 327.893" \
          );
        }

      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512447;
      rise_capacitance : 0.512447;
      rise_capacitance_range (0.296121, 0.512447);
      fall_capacitance : 0.503489;
      fall_capacitance_range (0.295936, 0.503489);
      max_transition : 320;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.501666;
      rise_capacitance : 0.501666;
      rise_capacitance_range (0.38552, 0.501666);
      fall_capacitance : 0.500901;
      fall_capacitance_range (0.38758, 0.500901);
      max_transition : 320;
    }
  }
}
