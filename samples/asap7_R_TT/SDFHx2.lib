/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_TT_SDFHx2) {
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

  cell (SDFHx2_ASAP7_75t_R) {
    area : 0.37908;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "(SE * !SI) + (!SE * !D)";
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "57.5734, 63.4382, 72.6233, 87.3287, 112.608, 160.061, 253.784", \
            "59.3727, 65.2383, 74.4207, 89.1339, 114.422, 161.86, 255.584", \
            "62.9653, 68.8265, 78.0131, 92.7202, 118.033, 165.466, 259.183", \
            "69.0358, 74.8968, 84.0846, 98.7968, 124.118, 171.561, 265.244", \
            "77.8329, 83.6926, 92.8886, 107.6, 132.904, 180.339, 274.045", \
            "90.1042, 95.98, 105.164, 119.856, 145.053, 192.627, 286.31", \
            "106.951, 112.83, 122.025, 136.743, 162.016, 209.474, 303.201" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.1969, 29.8685, 43.1166, 67.7956, 116.042, 215.506, 418.414", \
            "22.1871, 29.8686, 43.2055, 67.7157, 116.093, 215.503, 418.405", \
            "22.1903, 29.7931, 43.2008, 67.788, 115.966, 215.472, 418.469", \
            "22.2025, 29.7941, 43.2099, 67.7386, 116.051, 215.393, 418.374", \
            "22.1608, 29.819, 43.2203, 67.7907, 116.13, 215.495, 418.437", \
            "22.2076, 29.9302, 43.198, 67.1139, 115.817, 215.393, 418.417", \
            "22.2314, 29.8459, 42.9025, 67.5951, 116.141, 215.374, 418.455" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "61.5063, 67.8147, 77.5508, 91.8448, 115.026, 156.262, 235.622", \
            "63.3344, 69.6397, 79.3761, 93.6647, 116.856, 158.101, 237.458", \
            "66.9984, 73.3057, 83.0414, 97.3304, 120.522, 161.755, 241.115", \
            "73.238, 79.5439, 89.2785, 103.569, 126.759, 167.998, 247.36", \
            "82.2966, 88.5969, 98.3243, 112.616, 135.833, 177.064, 256.424", \
            "94.8428, 101.162, 110.866, 125.168, 148.241, 189.578, 268.955", \
            "112.275, 118.564, 128.288, 142.577, 165.698, 206.96, 286.413" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.9771, 31.8255, 42.5986, 62.2588, 100.329, 176.941, 335.417", \
            "24.9575, 31.7726, 42.5903, 62.4248, 100.338, 176.95, 335.439", \
            "24.9819, 31.8268, 42.6098, 62.4274, 100.341, 176.941, 335.417", \
            "24.9931, 31.8436, 42.6272, 62.4402, 100.336, 176.945, 335.42", \
            "24.8372, 31.7189, 42.6389, 62.483, 100.061, 176.779, 335.411", \
            "24.942, 31.7825, 42.6388, 62.1189, 100.234, 176.743, 335.404", \
            "24.8496, 31.8446, 42.694, 62.0989, 100.241, 176.748, 335.469" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.460097;
      rise_capacitance : 0.460097;
      rise_capacitance_range (0.457839, 0.460097);
      fall_capacitance : 0.45804;
      fall_capacitance_range (0.456714, 0.45804);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(SE * !SI) + (!SE * !D)";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.7969, 36.8594, 37.0469, 40.0469, 80.0469, 160.047, 320.047" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.3361, 33.1296, 33.0112, 41.9574, 81.9706, 161.97, 321.994" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(SE * SI) + (!SE * D)";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "52.5, 52.625, 53.5625, 56.25, 80.0469, 160.047, 320.047" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "34.032, 34.032, 35.301, 41.9572, 81.9515, 161.961, 321.945" \
          );
        }

      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.03986;
      rise_capacitance : 1.03986;
      rise_capacitance_range (0.78815, 1.03986);
      fall_capacitance : 1.03831;
      fall_capacitance_range (0.834077, 1.03831);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!D * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.4718, 15.5538, 12.5374, 9.24921, 5.50576, 0.797435, -5.43678", \
            "18.497, 16.5791, 13.5376, 10.2494, 6.506, 1.79767, -4.49043", \
            "20.3111, 18.3931, 15.3239, 12.0107, 8.23298, 3.47646, -2.9098", \
            "23.7245, 21.7816, 18.6285, 15.0981, 11.1279, 6.26073, -0.208548", \
            "28.8919, 26.949, 23.7544, 19.8395, 15.4381, 10.2674, 3.67096", \
            "37.04, 35.0971, 31.7855, 27.4308, 22.3047, 16.4334, 9.30413", \
            "48.7315, 46.7445, 43.2722, 38.4358, 32.5493, 25.8788, 17.6867" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.7021, 9.64233, 5.43998, -1.57244, -11.7007, -25.1502, -41.8162", \
            "13.3235, 11.2637, 7.02337, 0.0109426, -9.95928, -23.4088, -40.0748", \
            "16.1314, 14.0717, 9.80291, 2.89258, -6.99823, -20.4478, -37.2318", \
            "21.311, 19.2263, 15.0305, 8.12019, -1.68652, -15.3672, -32.7867", \
            "29.6742, 27.5894, 23.3937, 16.4404, 6.51121, -7.64934, -26.3319", \
            "41.2208, 39.1361, 35.0372, 28.0503, 18.0476, 3.58511, -16.2133", \
            "56.7631, 54.7477, 50.7225, 43.8409, 33.7573, 19.1723, -1.39142" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "D * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.13, 26.0431, 21.8166, 14.9701, 5.14372, -8.37229, -25.3512", \
            "29.8824, 27.7956, 23.569, 16.7226, 6.89619, -6.64483, -23.6237", \
            "33.5168, 31.4299, 27.2034, 20.3569, 10.5305, -3.01048, -19.9894", \
            "39.9613, 37.8744, 33.6479, 26.8014, 16.9751, 3.43404, -13.6008", \
            "49.216, 47.1291, 42.9026, 36.0561, 26.2297, 12.6887, -4.28044", \
            "62.2332, 60.1463, 55.9198, 49.0734, 39.247, 25.6503, 8.4726", \
            "79.5651, 77.4514, 73.2249, 66.3534, 56.527, 42.9016, 25.4102" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.6842, 35.7221, 32.3693, 28.4457, 24.3689, 19.6777, 13.6165", \
            "39.4405, 37.4783, 34.1256, 30.2019, 26.1252, 21.434, 15.3478", \
            "43.0408, 41.0787, 37.7259, 33.8023, 29.7255, 25.0343, 18.9032", \
            "49.7246, 47.7624, 44.4097, 40.4861, 36.4986, 31.7719, 25.5643", \
            "59.6134, 57.6512, 54.2735, 50.4239, 46.4364, 41.6847, 35.418", \
            "73.7698, 71.8076, 68.4299, 64.5202, 60.5038, 55.7522, 49.4604", \
            "92.7692, 90.8071, 87.4294, 83.4507, 79.202, 74.4503, 68.1109" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.13, 26.0431, 21.8166, 14.9701, 5.50576, 0.797435, -5.43678", \
            "29.8824, 27.7956, 23.569, 16.7226, 6.89619, 1.79767, -4.49043", \
            "33.5168, 31.4299, 27.2034, 20.3569, 10.5305, 3.47646, -2.9098", \
            "39.9613, 37.8744, 33.6479, 26.8014, 16.9751, 6.26073, -0.208548", \
            "49.216, 47.1291, 42.9026, 36.0561, 26.2297, 12.6887, 3.67096", \
            "62.2332, 60.1463, 55.9198, 49.0734, 39.247, 25.6503, 9.30413", \
            "79.5651, 77.4514, 73.2249, 66.3534, 56.527, 42.9016, 25.4102" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.6842, 35.7221, 32.3693, 28.4457, 24.3689, 19.6777, 13.6165", \
            "39.4405, 37.4783, 34.1256, 30.2019, 26.1252, 21.434, 15.3478", \
            "43.0408, 41.0787, 37.7259, 33.8023, 29.7255, 25.0343, 18.9032", \
            "49.7246, 47.7624, 44.4097, 40.4861, 36.4986, 31.7719, 25.5643", \
            "59.6134, 57.6512, 54.2735, 50.4239, 46.4364, 41.6847, 35.418", \
            "73.7698, 71.8076, 68.4299, 64.5202, 60.5038, 55.7522, 49.4604", \
            "92.7692, 90.8071, 87.4294, 83.4507, 79.202, 74.4503, 68.1109" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!D * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-9.01072, -7.72167, -6.01057, -3.78119, -0.791529, 3.26536, 8.66366", \
            "-9.97653, -8.71248, -7.00137, -4.8022, -1.81255, 2.31462, 7.71292", \
            "-11.7167, -10.4526, -8.74151, -6.54234, -3.47009, 0.657073, 6.24758", \
            "-14.574, -13.1822, -11.3945, -9.19534, -6.12309, -1.94849, 3.70001", \
            "-18.9972, -17.6054, -15.5772, -13.0792, -9.81814, -5.5178, 0.130698", \
            "-25.6256, -24.128, -21.9047, -19.0873, -15.4378, -10.79, -4.86765", \
            "-34.3903, -32.8927, -30.4993, -27.5421, -23.6837, -18.6632, -12.1761" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.60641, 9.40519, 13.0309, 18.8792, 26.9198, 37.7375, 51.7667", \
            "5.48171, 7.2805, 10.9926, 16.8957, 25.0175, 35.9297, 50.0198", \
            "2.72786, 4.46559, 8.05982, 13.9629, 22.0848, 33.1149, 47.2809", \
            "-0.610145, 1.06338, 4.52498, 10.4031, 18.626, 29.6311, 43.7971", \
            "-5.09518, -3.49205, -0.165625, 5.79176, 14.2305, 25.5453, 39.9424", \
            "-10.7272, -9.17738, -6.05178, -0.218084, 8.41465, 20.4302, 35.4205", \
            "-16.662, -15.3179, -12.6092, -7.46158, 0.70975, 13.2156, 29.2674" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "D * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.28653, -6.49815, -2.71642, 3.23026, 11.3169, 22.2215, 36.1623", \
            "-10.0813, -8.29292, -4.51119, 1.41049, 9.5494, 20.454, 34.3948", \
            "-13.7272, -11.9388, -8.23935, -2.31767, 5.82124, 16.7259, 30.7269", \
            "-20.137, -18.406, -14.8048, -8.92077, -0.781864, 10.2767, 24.2777", \
            "-29.4684, -27.7835, -24.233, -18.4139, -10.275, 0.71366, 14.8901", \
            "-41.9229, -40.2806, -36.8391, -31.0792, -22.9403, -11.9516, 2.178", \
            "-58.2068, -56.5645, -53.2046, -47.4855, -39.4798, -28.5161, -14.2602" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-27.5195, -26.0922, -24.2771, -22.1845, -19.3822, -15.5322, -10.3353", \
            "-29.2808, -27.8785, -26.0634, -23.9708, -21.1686, -17.3186, -12.1216", \
            "-32.8728, -31.4705, -29.6554, -27.5877, -24.7855, -20.8543, -15.6574", \
            "-39.5474, -38.1451, -36.355, -34.2874, -31.4852, -27.5539, -22.2394", \
            "-49.6509, -48.1747, -46.3846, -44.317, -41.3981, -37.3847, -31.9908", \
            "-63.7038, -62.2544, -60.3837, -58.2453, -55.3984, -51.4724, -46.0784", \
            "-82.4014, -80.9771, -79.1064, -76.8378, -73.9339, -70.033, -64.639" \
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
            "-8.28653, -6.49815, -2.71642, 3.23026, 11.3169, 22.2215, 36.1623", \
            "-9.97653, -8.29292, -4.51119, 1.41049, 9.5494, 20.454, 34.3948", \
            "-11.7167, -10.4526, -8.23935, -2.31767, 5.82124, 16.7259, 30.7269", \
            "-14.574, -13.1822, -11.3945, -8.92077, -0.781864, 10.2767, 24.2777", \
            "-18.9972, -17.6054, -15.5772, -13.0792, -9.81814, 0.71366, 14.8901", \
            "-25.6256, -24.128, -21.9047, -19.0873, -15.4378, -10.79, 2.178", \
            "-34.3903, -32.8927, -30.4993, -27.5421, -23.6837, -18.6632, -12.1761" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.60641, 9.40519, 13.0309, 18.8792, 26.9198, 37.7375, 51.7667", \
            "5.48171, 7.2805, 10.9926, 16.8957, 25.0175, 35.9297, 50.0198", \
            "2.72786, 4.46559, 8.05982, 13.9629, 22.0848, 33.1149, 47.2809", \
            "-0.610145, 1.06338, 4.52498, 10.4031, 18.626, 29.6311, 43.7971", \
            "-5.09518, -3.49205, -0.165625, 5.79176, 14.2305, 25.5453, 39.9424", \
            "-10.7272, -9.17738, -6.05178, -0.218084, 8.41465, 20.4302, 35.4205", \
            "-16.662, -15.3179, -12.6092, -7.46158, 0.70975, 13.2156, 29.2674" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.502109;
      rise_capacitance : 0.495159;
      rise_capacitance_range (0.340736, 0.495159);
      fall_capacitance : 0.502109;
      fall_capacitance_range (0.345001, 0.502109);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.1331, 20.1639, 16.8481, 13.0804, 9.30011, 4.97061, -0.696737", \
            "23.3408, 21.3715, 18.0557, 14.288, 10.5077, 6.13219, 0.392185", \
            "25.7688, 23.7995, 20.4837, 16.716, 12.7831, 8.27414, 2.36061", \
            "30.6178, 28.6485, 25.3914, 21.4031, 17.0505, 12.2039, 6.04198", \
            "38.3938, 36.4246, 33.1424, 28.8009, 23.8249, 18.3932, 11.7478", \
            "49.853, 47.8838, 44.5384, 39.8679, 34.2363, 27.7949, 20.1702", \
            "66.3451, 64.3416, 60.7844, 55.7682, 49.4856, 42.3067, 33.5511" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.4756, 8.45945, 4.57541, -1.79343, -11.1078, -23.7673, -39.9196", \
            "12.0382, 10.022, 6.11301, -0.255839, -9.46957, -22.1291, -38.2814", \
            "14.8612, 12.845, 8.91098, 2.60187, -6.61187, -19.2714, -35.4487", \
            "19.8531, 17.837, 13.903, 7.55521, -1.65853, -14.4468, -30.944", \
            "27.8359, 25.8198, 21.8538, 15.3968, 6.1071, -7.0925, -24.4719", \
            "38.6437, 36.6276, 32.7226, 26.1806, 16.8647, 3.37677, -14.9645", \
            "52.3609, 50.3448, 46.5345, 40.128, 30.8121, 17.3242, -1.65334" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.1248, 20.1457, 16.8352, 13.0639, 9.22889, 4.8399, -0.907955", \
            "23.4702, 21.4911, 18.1546, 14.3833, 10.5483, 6.1262, 0.321667", \
            "25.9768, 23.9976, 20.6611, 16.8898, 12.9453, 8.4253, 2.50547", \
            "30.8986, 28.9195, 25.6282, 21.6202, 17.3297, 12.4846, 6.34277", \
            "38.751, 36.7719, 33.4806, 29.1372, 24.1662, 18.7775, 12.1972", \
            "50.3384, 48.3592, 44.9834, 40.2915, 34.6448, 28.2774, 20.7497", \
            "66.7403, 64.7611, 61.2221, 56.2119, 49.9245, 42.7638, 34.0611" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.2145, 14.1607, 9.93914, 3.06308, -6.79629, -20.2887, -37.1779", \
            "17.6653, 15.6115, 11.39, 4.4889, -5.29611, -18.7886, -35.6209", \
            "20.1742, 18.1204, 13.8739, 6.97282, -2.72825, -16.1375, -33.0489", \
            "24.5768, 22.523, 18.2764, 11.3754, 1.67429, -11.76, -28.9182", \
            "32.0671, 29.9883, 25.7417, 18.8407, 9.04642, -4.70053, -22.6722", \
            "42.5197, 40.4409, 36.3028, 29.3548, 19.5093, 5.39832, -13.5234", \
            "56.3748, 54.3588, 50.3211, 43.5403, 33.6379, 19.4483, -0.356826" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.1331, 20.1639, 16.8481, 13.0804, 9.30011, 4.97061, -0.696737", \
            "23.4702, 21.4911, 18.1546, 14.3833, 10.5483, 6.13219, 0.392185", \
            "25.9768, 23.9976, 20.6611, 16.8898, 12.9453, 8.4253, 2.50547", \
            "30.8986, 28.9195, 25.6282, 21.6202, 17.3297, 12.4846, 6.34277", \
            "38.751, 36.7719, 33.4806, 29.1372, 24.1662, 18.7775, 12.1972", \
            "50.3384, 48.3592, 44.9834, 40.2915, 34.6448, 28.2774, 20.7497", \
            "66.7403, 64.7611, 61.2221, 56.2119, 49.9245, 42.7638, 34.0611" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.2145, 14.1607, 9.93914, 3.06308, -6.79629, -20.2887, -37.1779", \
            "17.6653, 15.6115, 11.39, 4.4889, -5.29611, -18.7886, -35.6209", \
            "20.1742, 18.1204, 13.8739, 6.97282, -2.72825, -16.1375, -33.0489", \
            "24.5768, 22.523, 18.2764, 11.3754, 1.67429, -11.76, -28.9182", \
            "32.0671, 29.9883, 25.7417, 18.8407, 9.04642, -4.70053, -22.6722", \
            "42.5197, 40.4409, 36.3028, 29.3548, 19.5093, 5.39832, -13.5234", \
            "56.3748, 54.3588, 50.3211, 43.5403, 33.6379, 19.4483, -0.356826" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-12.1133, -10.7487, -9.05405, -7.13523, -4.60506, -1.05566, 3.77865", \
            "-13.3469, -11.9823, -10.2877, -8.36885, -5.75019, -2.1326, 2.75191", \
            "-15.7751, -14.4105, -12.7159, -10.6816, -7.94212, -4.1909, 0.852622", \
            "-20.313, -18.9484, -17.0416, -14.778, -11.7973, -7.85091, -2.62995", \
            "-27.3004, -25.7944, -23.6354, -20.9689, -17.5528, -13.2435, -7.83433", \
            "-37.2816, -35.6752, -33.2766, -30.2722, -26.4138, -21.4837, -15.4755", \
            "-50.9522, -49.2777, -46.7197, -43.4439, -39.3845, -33.9635, -27.3179" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.76867, 5.64788, 9.41354, 15.3797, 23.5464, 34.5231, 48.6514", \
            "2.23506, 4.03077, 7.71896, 13.6465, 21.8132, 32.7898, 46.983", \
            "-0.210969, 1.51243, 5.04287, 10.8918, 19.0585, 30.0351, 44.2033", \
            "-3.65444, -2.02238, 1.39144, 7.1835, 15.2744, 26.1637, 40.2794", \
            "-8.33559, -6.73193, -3.41494, 2.3266, 10.5255, 21.5163, 35.6321", \
            "-13.3753, -11.8337, -8.73081, -3.24918, 4.88165, 16.098, 30.1685", \
            "-17.6812, -16.2643, -13.486, -8.6495, -1.04171, 10.1457, 24.6741" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-12.0444, -10.7055, -9.03323, -7.09715, -4.53122, -0.879115, 3.97393", \
            "-13.3735, -12.0346, -10.3623, -8.42627, -5.78712, -2.13501, 2.81391", \
            "-15.8973, -14.5584, -12.8263, -10.8327, -8.1088, -4.33289, 0.694905", \
            "-20.4613, -19.1224, -17.2459, -15.0337, -12.082, -8.16718, -2.96902", \
            "-27.4688, -25.9961, -23.9052, -21.3218, -17.9863, -13.7189, -8.32285", \
            "-37.3828, -35.9101, -33.5894, -30.6936, -26.913, -22.0956, -16.1152", \
            "-50.7652, -49.2461, -46.9253, -43.8835, -39.9176, -34.6507, -28.0031" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.15504, 4.99557, 8.66781, 14.551, 22.6451, 33.4775, 47.4027", \
            "1.77898, 3.5126, 7.0717, 12.8978, 20.9919, 31.875, 45.8622", \
            "-0.430223, 1.23411, 4.64384, 10.3664, 18.4355, 29.3186, 43.3655", \
            "-3.71222, -2.07289, 1.23426, 6.88822, 14.9004, 25.7262, 39.7442", \
            "-8.25878, -6.61945, -3.37011, 2.25521, 10.3746, 21.3214, 35.3394", \
            "-13.3375, -11.7905, -8.73228, -3.29582, 4.77736, 16.045, 30.1649", \
            "-17.9301, -16.5289, -13.7959, -8.85949, -1.27949, 9.98819, 24.7766" \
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
            "-12.0444, -10.7055, -9.03323, -7.09715, -4.53122, -0.879115, 3.97393", \
            "-13.3469, -11.9823, -10.2877, -8.36885, -5.75019, -2.1326, 2.81391", \
            "-15.7751, -14.4105, -12.7159, -10.6816, -7.94212, -4.1909, 0.852622", \
            "-20.313, -18.9484, -17.0416, -14.778, -11.7973, -7.85091, -2.62995", \
            "-27.3004, -25.7944, -23.6354, -20.9689, -17.5528, -13.2435, -7.83433", \
            "-37.2816, -35.6752, -33.2766, -30.2722, -26.4138, -21.4837, -15.4755", \
            "-50.7652, -49.2461, -46.7197, -43.4439, -39.3845, -33.9635, -27.3179" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.76867, 5.64788, 9.41354, 15.3797, 23.5464, 34.5231, 48.6514", \
            "2.23506, 4.03077, 7.71896, 13.6465, 21.8132, 32.7898, 46.983", \
            "-0.210969, 1.51243, 5.04287, 10.8918, 19.0585, 30.0351, 44.2033", \
            "-3.65444, -2.02238, 1.39144, 7.1835, 15.2744, 26.1637, 40.2794", \
            "-8.25878, -6.61945, -3.37011, 2.3266, 10.5255, 21.5163, 35.6321", \
            "-13.3375, -11.7905, -8.73081, -3.24918, 4.88165, 16.098, 30.1685", \
            "-17.6812, -16.2643, -13.486, -8.6495, -1.04171, 10.1457, 24.7766" \
          );
        }

      }
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.535959;
      rise_capacitance : 0.533393;
      rise_capacitance_range (0.371537, 0.533393);
      fall_capacitance : 0.535959;
      fall_capacitance_range (0.356987, 0.535959);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE * !D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.0953, 15.1508, 12.0776, 8.77174, 4.93128, 0.14047, -6.26632", \
            "18.2654, 16.3208, 13.2476, 9.94179, 6.10133, 1.23942, -5.26006", \
            "20.5866, 18.6421, 15.5689, 12.2094, 8.23934, 3.2471, -3.46318", \
            "25.2116, 23.267, 20.1513, 16.3459, 11.9738, 6.71484, -0.195474", \
            "31.8694, 29.9249, 26.7208, 22.488, 17.5145, 11.7197, 4.52872", \
            "41.7517, 39.8071, 36.3998, 31.769, 26.0382, 19.4712, 11.4697", \
            "55.7851, 53.7412, 50.1266, 45.0455, 38.7855, 31.2951, 22.2376" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8.23978, 6.21763, 2.41591, -4.04385, -13.4254, -26.0429, -42.154", \
            "9.78494, 7.76279, 3.93339, -2.46217, -11.7728, -24.3904, -40.5265", \
            "12.555, 10.5329, 6.70347, 0.368111, -8.88652, -21.5703, -37.7905", \
            "17.7046, 15.6825, 11.809, 5.47365, -3.81932, -16.8262, -33.5721", \
            "25.6306, 23.6085, 19.686, 13.2456, 3.87249, -9.61248, -27.4378", \
            "36.4399, 34.4178, 30.4953, 23.9664, 14.5673, 0.858192, -18.0424", \
            "50.5751, 48.5529, 44.7179, 38.189, 28.7611, 15.0208, -4.39417" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE * D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.5077, 16.5534, 13.4006, 9.99492, 6.16629, 1.42857, -4.87996", \
            "19.816, 17.8618, 14.684, 11.2783, 7.44963, 2.68691, -3.7084", \
            "22.2344, 20.2801, 17.1023, 13.6548, 9.74956, 4.87939, -1.6503", \
            "26.9466, 24.9923, 21.7895, 18.0016, 13.6986, 8.57261, 1.89934", \
            "33.9527, 31.9984, 28.7337, 24.5025, 19.6245, 13.9926, 6.95885", \
            "44.2702, 42.2896, 38.8717, 34.2341, 28.5851, 22.1899, 14.3577", \
            "58.7214, 56.6929, 53.0938, 48.0352, 41.7599, 34.4057, 25.5335" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.9838, 12.9366, 8.72013, 1.84509, -8.07784, -21.5626, -38.4389", \
            "16.4484, 14.4013, 10.1848, 3.30976, -6.54616, -20.0309, -36.9072", \
            "19.1801, 17.108, 12.8915, 6.01647, -3.727, -17.1396, -34.1334", \
            "24.2844, 22.2123, 17.9958, 11.2021, 1.45865, -12.0516, -29.5636", \
            "33.068, 30.9959, 26.7794, 19.9233, 10.1398, -3.78849, -22.4159", \
            "45.2543, 43.1822, 39.0801, 32.1437, 22.2514, 8.06642, -11.595", \
            "61.5721, 59.5731, 55.5706, 48.7691, 38.8179, 24.3573, 4.11644" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.5077, 16.5534, 13.4006, 9.99492, 6.16629, 1.42857, -4.87996", \
            "19.816, 17.8618, 14.684, 11.2783, 7.44963, 2.68691, -3.7084", \
            "22.2344, 20.2801, 17.1023, 13.6548, 9.74956, 4.87939, -1.6503", \
            "26.9466, 24.9923, 21.7895, 18.0016, 13.6986, 8.57261, 1.89934", \
            "33.9527, 31.9984, 28.7337, 24.5025, 19.6245, 13.9926, 6.95885", \
            "44.2702, 42.2896, 38.8717, 34.2341, 28.5851, 22.1899, 14.3577", \
            "58.7214, 56.6929, 53.0938, 48.0352, 41.7599, 34.4057, 25.5335" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.9838, 12.9366, 8.72013, 1.84509, -8.07784, -21.5626, -38.4389", \
            "16.4484, 14.4013, 10.1848, 3.30976, -6.54616, -20.0309, -36.9072", \
            "19.1801, 17.108, 12.8915, 6.01647, -3.727, -17.1396, -34.1334", \
            "24.2844, 22.2123, 17.9958, 11.2021, 1.45865, -12.0516, -29.5636", \
            "33.068, 30.9959, 26.7794, 19.9233, 10.1398, -3.78849, -22.4159", \
            "45.2543, 43.1822, 39.0801, 32.1437, 22.2514, 8.06642, -11.595", \
            "61.5721, 59.5731, 55.5706, 48.7691, 38.8179, 24.3573, 4.11644" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SE * !D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.60446, -7.32233, -5.61637, -3.35318, -0.285713, 3.86503, 9.4705", \
            "-9.7674, -8.48527, -6.8116, -4.54841, -1.40886, 2.87054, 8.53597", \
            "-12.0812, -10.7991, -9.01626, -6.66536, -3.42752, 0.955988, 6.80152", \
            "-15.8852, -14.5025, -12.5255, -10.0371, -6.68268, -2.21921, 3.81057", \
            "-21.5033, -19.9697, -17.7095, -14.8388, -11.1729, -6.44119, -0.411399", \
            "-29.3766, -27.7488, -25.2624, -22.1189, -18.0402, -12.8467, -6.37352", \
            "-40.1622, -38.4834, -35.845, -32.5128, -28.314, -22.8087, -15.7947" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.18177, 7.98114, 11.7314, 17.6995, 25.8605, 36.8078, 50.9862", \
            "4.35302, 6.15239, 9.87769, 15.8458, 24.0846, 35.0827, 49.2612", \
            "1.81923, 3.58903, 7.22377, 13.1919, 21.4306, 32.4288, 46.7205", \
            "-1.29234, 0.393026, 3.94594, 9.91405, 18.2294, 29.2839, 43.4977", \
            "-5.65689, -4.04832, -0.594795, 5.56735, 14.1211, 25.4632, 39.8825", \
            "-10.9486, -9.41288, -6.19389, -0.196593, 8.64423, 20.6851, 35.5999", \
            "-16.3141, -14.8987, -12.1636, -7.04543, 1.22062, 13.7202, 29.7695" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SE * D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-9.66941, -8.3874, -6.69776, -4.48297, -1.49234, 2.5983, 8.09455", \
            "-10.9562, -9.67416, -7.98452, -5.79473, -2.8041, 1.40618, 6.90243", \
            "-13.3239, -12.0419, -10.3522, -8.07151, -4.95967, -0.749399, 4.98604", \
            "-17.3608, -16.0158, -14.1155, -11.713, -8.51889, -4.2054, 1.60574", \
            "-23.3056, -21.8288, -19.6872, -16.9773, -13.4062, -8.8372, -2.94918", \
            "-31.5361, -30.0593, -27.7057, -24.7419, -20.8738, -15.7935, -9.48238", \
            "-42.4049, -40.9281, -38.5994, -35.556, -31.5402, -26.2903, -19.4618" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.3402, 6.20244, 9.92457, 15.8171, 23.88, 34.7157, 48.654", \
            "2.78888, 4.58075, 8.21951, 14.0787, 22.1416, 33.0671, 47.0571", \
            "0.339442, 2.02309, 5.50276, 11.3211, 19.465, 30.3905, 44.4861", \
            "-3.13178, -1.44813, 1.90306, 7.72135, 15.9428, 26.9522, 41.0479", \
            "-7.9264, -6.32924, -3.11111, 2.70719, 11.2295, 22.6518, 37.0695", \
            "-13.7052, -12.1886, -9.18544, -3.66518, 4.79511, 16.8222, 31.8393", \
            "-20.0873, -18.7015, -16.1577, -11.3679, -3.68938, 8.40255, 24.4485" \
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
            "-8.60446, -7.32233, -5.61637, -3.35318, -0.285713, 3.86503, 9.4705", \
            "-9.7674, -8.48527, -6.8116, -4.54841, -1.40886, 2.87054, 8.53597", \
            "-12.0812, -10.7991, -9.01626, -6.66536, -3.42752, 0.955988, 6.80152", \
            "-15.8852, -14.5025, -12.5255, -10.0371, -6.68268, -2.21921, 3.81057", \
            "-21.5033, -19.9697, -17.7095, -14.8388, -11.1729, -6.44119, -0.411399", \
            "-29.3766, -27.7488, -25.2624, -22.1189, -18.0402, -12.8467, -6.37352", \
            "-40.1622, -38.4834, -35.845, -32.5128, -28.314, -22.8087, -15.7947" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.18177, 7.98114, 11.7314, 17.6995, 25.8605, 36.8078, 50.9862", \
            "4.35302, 6.15239, 9.87769, 15.8458, 24.0846, 35.0827, 49.2612", \
            "1.81923, 3.58903, 7.22377, 13.1919, 21.4306, 32.4288, 46.7205", \
            "-1.29234, 0.393026, 3.94594, 9.91405, 18.2294, 29.2839, 43.4977", \
            "-5.65689, -4.04832, -0.594795, 5.56735, 14.1211, 25.4632, 39.8825", \
            "-10.9486, -9.41288, -6.19389, -0.196593, 8.64423, 20.6851, 35.5999", \
            "-16.3141, -14.8987, -12.1636, -7.04543, 1.22062, 13.7202, 29.7695" \
          );
        }

      }
    }
  }
}
