/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_DFFLQx4) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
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
    vih : 0.77;
    vimin : 0;
    vimax : 0.77;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.77;
    vomin : 0;
    vomax : 0.77;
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

  cell (DFFLQx4_ASAP7_75t_R) {
    area : 0.3645;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 184.32;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "53.7942, 56.2999, 60.5698, 68.5325, 84.3265, 115.495, 177.74", \
            "55.5287, 58.0261, 62.3026, 70.2618, 86.0492, 117.191, 179.484", \
            "58.9282, 61.4304, 65.702, 73.64, 89.4539, 120.621, 182.885", \
            "64.5161, 67.0276, 71.2845, 79.2478, 95.0466, 126.2, 188.45", \
            "72.5305, 75.0308, 79.2928, 87.2482, 102.929, 134.201, 196.477", \
            "83.548, 86.0532, 90.3158, 98.2532, 113.959, 145.133, 207.468", \
            "98.8073, 101.315, 105.575, 113.533, 129.288, 160.427, 222.746" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "9.551, 13.4299, 21.5209, 38.6579, 73.7687, 144.642, 287.002", \
            "9.53724, 13.3912, 21.4621, 38.4553, 73.7131, 144.696, 286.973", \
            "9.53405, 13.4337, 21.4529, 38.6276, 73.7292, 144.58, 286.962", \
            "9.55695, 13.4492, 21.4065, 38.4941, 73.7555, 144.702, 287.016", \
            "9.50486, 13.4316, 21.5436, 38.3535, 73.6391, 144.701, 286.957", \
            "9.52585, 13.4454, 21.4843, 38.4885, 73.7773, 144.605, 287.002", \
            "9.49158, 13.3448, 21.473, 38.7497, 73.7679, 144.615, 286.92" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "50.3054, 52.6702, 56.6467, 63.869, 77.8565, 105.629, 161.007", \
            "52.0398, 54.4058, 58.3883, 65.5978, 79.5915, 107.369, 162.753", \
            "55.4791, 57.8424, 61.8276, 69.0371, 83.0314, 110.808, 166.193", \
            "61.2391, 63.6047, 67.5873, 74.7962, 88.7914, 116.567, 171.953", \
            "69.6224, 71.9909, 75.977, 83.194, 97.1503, 124.928, 180.343", \
            "81.3092, 83.6721, 87.647, 94.8572, 108.859, 136.547, 192.01", \
            "97.7573, 100.124, 104.109, 111.321, 125.338, 153.044, 208.454" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "8.29507, 11.6959, 18.5831, 32.7096, 62.1129, 121.158, 240.136", \
            "8.29989, 11.6569, 18.5666, 32.8073, 62.1149, 121.152, 240.144", \
            "8.30014, 11.7017, 18.5675, 32.8088, 62.1157, 121.157, 240.146", \
            "8.29958, 11.657, 18.5651, 32.8089, 62.1166, 121.164, 240.149", \
            "8.27806, 11.6485, 18.6018, 32.6955, 61.9044, 121.28, 240.189", \
            "8.28351, 11.7, 18.5764, 32.6359, 62.0642, 121.154, 240.111", \
            "8.34004, 11.7456, 18.6049, 32.8492, 61.9445, 121.352, 240.038" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515553;
      rise_capacitance : 0.515553;
      rise_capacitance_range (0.514577, 0.515553);
      fall_capacitance : 0.514775;
      fall_capacitance_range (0.513819, 0.514775);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.6625, 15.9154, 21.0433, 41.9212, 81.9241, 161.927, 321.93" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.1914, 32.2653, 32.9954, 40.0275, 80.049, 160.06, 320.06" \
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
            "14.9287, 16.4287, 21.0537, 41.9287, 81.9287, 161.929, 321.929" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.92, 33.3223, 35.1028, 40.251, 80.0169, 160.025, 320.026" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.601464;
      rise_capacitance : 0.601464;
      rise_capacitance_range (0.49067, 0.601464);
      fall_capacitance : 0.600201;
      fall_capacitance_range (0.490896, 0.600201);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-2.18192, -4.06068, -7.70727, -13.4628, -21.2609, -31.6608, -45.6136", \
            "-1.15544, -3.0342, -6.6205, -12.4062, -20.2947, -30.7269, -44.7932", \
            "0.662672, -1.12968, -4.79424, -10.704, -18.8184, -29.4989, -43.7526", \
            "3.54343, 1.72608, -1.96348, -8.114, -16.667, -27.7881, -42.4496", \
            "7.59907, 5.74974, 2.1432, -4.05799, -13.1111, -25.098, -40.5814", \
            "12.8296, 10.9803, 7.37372, 1.372, -7.68114, -20.5252, -37.359", \
            "19.1838, 17.3345, 13.7961, 7.90017, -1.01556, -14.0328, -32.11" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.15071, 5.015, 3.39288, 0.957385, -2.68108, -7.93423, -15.6871", \
            "7.25528, 6.09457, 4.42091, 1.98542, -1.65305, -6.99427, -14.812", \
            "9.18307, 7.93255, 6.11311, 3.62781, -0.0106553, -5.35188, -13.2737", \
            "12.0129, 10.6169, 8.5357, 5.79681, 2.15834, -3.09515, -11.017", \
            "16.3266, 14.747, 12.3513, 9.17353, 5.17928, -0.180721, -7.90043", \
            "22.8572, 21.1324, 18.4207, 14.8533, 10.3662, 4.5281, -3.32187", \
            "33.0268, 31.1173, 28.0672, 24.1151, 19.2423, 13.0849, 4.94675" \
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
            "7.38949, 9.10245, 12.4832, 17.5994, 24.7112, 34.4183, 47.9273", \
            "6.38768, 8.10064, 11.531, 16.7178, 23.8296, 33.6689, 47.1779", \
            "5.26799, 6.95595, 10.3863, 15.6671, 22.9118, 32.7511, 46.3568", \
            "3.72889, 5.41685, 8.99065, 14.4225, 21.7843, 31.7941, 45.5343", \
            "1.06798, 2.88045, 6.7021, 12.7078, 20.5487, 30.9145, 44.8732", \
            "-2.5406, -0.838985, 2.9416, 9.53683, 18.4531, 29.8377, 44.5862", \
            "-5.8451, -4.2117, -0.876646, 5.11271, 14.3782, 27.0996, 43.4688" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.22312, -2.1343, -0.524677, 1.66395, 4.82782, 9.65109, 17.0197", \
            "-4.26387, -3.17505, -1.56543, 0.623191, 3.90639, 8.77908, 16.1477", \
            "-5.80115, -4.71232, -3.1027, -0.960397, 2.19894, 7.17388, 14.6755", \
            "-7.98547, -6.70799, -4.95424, -2.81193, 0.26427, 5.00969, 12.5113", \
            "-11.1652, -9.83096, -7.84146, -5.49258, -2.31398, 2.40644, 9.58334", \
            "-16.3262, -14.8695, -12.8145, -10.2582, -6.81125, -1.96239, 5.21452", \
            "-24.5668, -23.0481, -20.8852, -18.3734, -14.9264, -10.0099, -2.74724" \
          );
        }

      }
    }
  }
}
