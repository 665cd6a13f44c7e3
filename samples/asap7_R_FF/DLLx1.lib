/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_DLLx1) {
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
            "21.2688, 23.852, 28.3655, 36.5004, 52.0302, 82.8611, 144.329", \
            "22.9868, 25.5697, 30.0853, 38.2182, 53.7862, 84.5713, 146.04", \
            "26.1088, 28.6915, 33.2112, 41.3331, 56.9137, 87.6868, 149.193", \
            "30.7802, 33.3755, 37.9186, 46.0521, 61.6212, 92.4426, 153.919", \
            "37.3559, 39.9714, 44.5419, 52.6984, 68.2316, 99.0823, 160.567", \
            "46.5511, 49.1932, 53.7993, 62.0337, 77.6016, 108.43, 169.945", \
            "59.4746, 62.1756, 66.8326, 75.1172, 90.7635, 121.629, 183.098" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.79266, 13.1844, 21.4626, 38.4151, 72.4085, 140.616, 278.358", \
            "8.79307, 13.1777, 21.5702, 38.1332, 72.1582, 140.708, 278.385", \
            "8.83445, 13.1394, 21.5111, 38.2864, 72.4795, 140.663, 278.397", \
            "8.94078, 13.2282, 21.7555, 38.3305, 72.4728, 140.618, 278.327", \
            "9.15422, 13.4732, 21.8232, 38.5854, 72.4664, 140.691, 278.428", \
            "9.53248, 13.7755, 22.1181, 38.7902, 72.418, 140.704, 278.396", \
            "10.1587, 14.389, 22.6195, 38.8963, 72.5103, 140.926, 278.453" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.7621, 33.3122, 37.5642, 45.0432, 59.0846, 86.6227, 141.519", \
            "32.4545, 35.0029, 39.2531, 46.7398, 60.7747, 88.3129, 143.208", \
            "35.4875, 38.0384, 42.291, 49.7759, 63.8073, 91.3471, 146.241", \
            "39.8812, 42.4337, 46.6903, 54.1739, 68.204, 95.7473, 150.642", \
            "46.0848, 48.6419, 52.8878, 60.3756, 74.3784, 101.97, 156.832", \
            "54.6524, 57.2007, 61.4755, 68.9481, 82.9868, 110.502, 165.383", \
            "66.6526, 69.204, 73.4654, 80.9628, 94.9716, 122.512, 177.387" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.4723, 12.0529, 18.9569, 32.7393, 60.5994, 117.167, 231.18", \
            "8.47225, 12.05, 19.0574, 32.8527, 60.6149, 117.158, 231.205", \
            "8.45597, 12.0541, 19.0456, 32.89, 60.5521, 117.158, 231.206", \
            "8.44433, 12.0386, 19.0136, 32.8509, 60.5544, 117.173, 231.168", \
            "8.44813, 12.0305, 18.9328, 32.739, 60.6968, 117.368, 231.199", \
            "8.43731, 12.0202, 18.933, 32.8089, 60.4735, 117.092, 231.144", \
            "8.40602, 12.0079, 18.9461, 32.7232, 60.5575, 117.076, 231.087" \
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
            "16.1931, 18.7643, 23.2647, 31.3643, 46.958, 77.7449, 139.26", \
            "17.227, 19.7939, 24.2937, 32.404, 47.9956, 78.787, 140.285", \
            "19.0972, 21.6796, 26.1906, 34.305, 49.9024, 80.7086, 142.237", \
            "22.0702, 24.711, 29.2913, 37.4767, 53.0607, 83.9789, 145.466", \
            "26.3911, 29.134, 33.8036, 42.046, 57.6816, 88.5805, 150.152", \
            "32.1102, 35.0677, 39.9261, 48.277, 63.9953, 94.855, 156.494", \
            "39.0648, 42.4822, 47.8148, 56.4936, 72.2884, 103.203, 164.836" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.87162, 13.1869, 21.56, 38.332, 72.3979, 140.638, 278.38", \
            "8.90385, 13.1914, 21.5817, 38.4018, 72.3968, 140.641, 278.432", \
            "9.0306, 13.2458, 21.5364, 38.3707, 72.4435, 140.534, 278.349", \
            "9.41643, 13.6481, 21.9298, 38.7003, 72.3297, 140.809, 278.43", \
            "10.1501, 14.3385, 22.5357, 38.8853, 72.7078, 140.782, 278.499", \
            "11.6363, 15.7808, 23.7272, 39.5162, 73.1682, 140.911, 278.594", \
            "14.1089, 18.3647, 25.913, 41.6333, 74.3195, 141.668, 278.913" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.3536, 20.9302, 25.2496, 32.7182, 46.7215, 74.2821, 129.137", \
            "19.4911, 22.0639, 26.3851, 33.859, 47.8478, 75.4195, 130.289", \
            "21.7336, 24.3053, 28.6297, 36.1069, 50.1361, 77.6505, 132.55", \
            "25.4338, 28.0913, 32.5103, 40.062, 54.1009, 81.7014, 136.559", \
            "31.0175, 33.8189, 38.3905, 46.0645, 60.1572, 87.8392, 142.742", \
            "39.2893, 42.3535, 47.203, 55.0727, 69.289, 96.9056, 151.913", \
            "51.5041, 54.9816, 60.3168, 68.5697, 83.0018, 110.668, 165.646" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.50298, 12.1302, 19.0176, 32.8076, 60.7777, 117.328, 231.132", \
            "8.49319, 12.164, 19.0406, 32.6566, 61.0071, 117.305, 231.143", \
            "8.56526, 12.206, 19.0959, 32.6812, 60.5364, 117.174, 231.101", \
            "9.06135, 12.6451, 19.4694, 33.1728, 61.0109, 117.334, 231.203", \
            "9.95293, 13.5394, 20.3322, 33.7075, 61.3327, 117.649, 231.255", \
            "11.4294, 15.0567, 21.7224, 34.7712, 61.836, 117.799, 231.449", \
            "13.7846, 17.515, 24.0099, 36.5991, 63.2004, 118.507, 231.744" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512209;
      rise_capacitance : 0.512209;
      rise_capacitance_range (0.511349, 0.512209);
      fall_capacitance : 0.51064;
      fall_capacitance_range (0.510239, 0.51064);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.9062, 15.6461, 20.0479, 40.0492, 80.0249, 160.038, 320.025" \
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
            "16.1719, 16.7344, 20.0659, 40.0414, 80.0359, 160.049, 320.019" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.602913;
      rise_capacitance : 0.602913;
      rise_capacitance_range (0.490725, 0.602913);
      fall_capacitance : 0.599136;
      fall_capacitance_range (0.491569, 0.599136);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.34375, 6.53559, 6.09955, 6.30201, 7.59709, 11.7391, 21.6584", \
            "8.34375, 7.63247, 7.03485, 7.11518, 8.1948, 11.8402, 20.8924", \
            "10.2812, 9.37287, 8.61145, 8.39382, 9.04858, 11.753, 19.0637", \
            "13.1562, 12.1543, 11.0741, 10.2526, 10.1643, 11.6035, 16.5078", \
            "17.2188, 16.1341, 14.812, 13.3836, 12.1788, 12.2064, 14.7763", \
            "22.6563, 21.3841, 19.8745, 18.1709, 16.2292, 14.6568, 15.1557", \
            "29.3438, 28.0091, 26.3745, 24.4834, 22.3508, 20.2078, 18.543" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.67633, 0.255164, -2.39471, -6.27329, -11.2125, -17.2122, -23.9185", \
            "2.84561, 1.37376, -1.27612, -5.05153, -10.0953, -16.1731, -23.0247", \
            "5.18712, 3.64795, 0.939729, -2.91692, -8.09699, -14.4331, -21.6372", \
            "9.14222, 7.48845, 4.69905, 0.766754, -4.64143, -11.4361, -19.3207", \
            "14.9801, 13.3263, 10.4536, 6.45183, 0.854998, -6.3127, -14.9473", \
            "23.4205, 21.7098, 18.7785, 14.7767, 9.17987, 1.6605, -7.66158", \
            "35.6533, 33.9427, 30.9138, 26.8429, 21.2461, 13.6507, 3.95362" \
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
            "-4.88182, -4.33209, -3.65945, -2.8639, -1.78874, -0.579952, 0.224884", \
            "-5.89809, -5.27957, -4.60693, -3.74811, -2.67296, -1.46417, -0.591091", \
            "-7.57028, -6.84066, -6.06972, -5.16328, -4.08812, -2.87934, -1.94382", \
            "-9.95704, -9.09127, -8.11219, -7.00103, -5.78189, -4.5731, -3.73962", \
            "-13.2618, -12.2237, -11.0451, -9.65203, -8.10935, -6.68908, -5.77946", \
            "-17.2498, -16.2117, -14.8866, -13.3177, -11.4897, -9.61276, -8.32504", \
            "-21.8107, -20.6991, -19.4203, -17.9152, -15.9823, -13.8932, -12.1561" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.602922, 2.13616, 4.81484, 8.54887, 13.3382, 19.2885, 26.1767", \
            "-0.492669, 1.00937, 3.66306, 7.39708, 12.3266, 18.2769, 25.2592", \
            "-2.62394, -1.1219, 1.58327, 5.434, 10.5047, 16.7122, 23.8702", \
            "-5.96667, -4.40743, -1.72726, 2.23138, 7.57551, 14.1975, 21.8438", \
            "-10.9614, -9.34643, -6.60686, -2.67553, 2.89696, 10.004, 18.4473", \
            "-18.0508, -16.4358, -13.6121, -9.75687, -4.18438, 3.3976, 12.6361", \
            "-28.3406, -26.6683, -23.8446, -19.9225, -14.3791, -6.82208, 3.01767" \
          );
        }

      }
    }
  }
}
