/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_DFFHQNx1) {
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

  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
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
      next_state : "!D";
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "73.9122, 81.9514, 95.1214, 117.236, 156.898, 233.917, 387.44", \
            "75.8294, 83.8689, 97.0334, 119.139, 158.817, 235.819, 389.352", \
            "79.7086, 87.7476, 100.913, 123.04, 162.688, 239.717, 393.24", \
            "87.1037, 95.1426, 108.311, 130.431, 170.094, 247.111, 400.634", \
            "99.0375, 107.088, 120.253, 142.345, 182.024, 259.061, 412.584", \
            "116.234, 124.297, 137.468, 159.564, 199.199, 276.271, 429.798", \
            "140.979, 149.033, 162.214, 184.338, 223.941, 301.018, 454.56" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.652, 41.1785, 62.2125, 101.54, 181.795, 346.138, 679.938", \
            "29.7338, 41.0632, 62.0647, 101.218, 181.797, 346.181, 679.943", \
            "29.7277, 41.1673, 62.001, 101.448, 181.771, 346.132, 679.925", \
            "29.6833, 41.1632, 62.1147, 101.54, 181.81, 346.14, 679.94", \
            "29.7387, 41.1412, 61.9872, 101.29, 181.749, 346.106, 679.925", \
            "29.6978, 41.2435, 62.2151, 101.365, 181.631, 346.187, 679.945", \
            "29.7772, 41.3012, 62.1588, 101.237, 181.74, 346.217, 679.911" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "75.2246, 84.2015, 98.2331, 118.685, 152.281, 213.957, 335.045", \
            "77.162, 86.1427, 100.172, 120.637, 154.241, 215.897, 336.98", \
            "81.0944, 90.0687, 104.093, 124.554, 158.159, 219.83, 340.918", \
            "88.5624, 97.5413, 111.576, 132.044, 165.651, 227.311, 348.4", \
            "100.548, 109.513, 123.546, 144.022, 177.634, 239.298, 360.399", \
            "117.973, 126.923, 140.965, 161.452, 195.085, 256.749, 377.866", \
            "143.101, 152.024, 166.053, 186.534, 220.116, 281.825, 403.004" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.2428, 43.4021, 59.2122, 87.8874, 143.289, 258.745, 497.277", \
            "33.2376, 43.5099, 59.1033, 88.1125, 143.465, 258.712, 497.335", \
            "33.2733, 43.4721, 59.1789, 87.7497, 143.401, 258.757, 497.278", \
            "33.3255, 43.5388, 59.1457, 88.1294, 143.477, 258.728, 497.334", \
            "33.2076, 43.3944, 59.1429, 88.2137, 143.462, 258.723, 497.333", \
            "33.1525, 43.3733, 59.3079, 88.0762, 143.521, 258.741, 497.34", \
            "33.538, 43.7335, 59.3047, 87.9375, 143.264, 258.707, 497.317" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.438283;
      rise_capacitance : 0.438283;
      rise_capacitance_range (0.436263, 0.438283);
      fall_capacitance : 0.430275;
      fall_capacitance_range (0.428502, 0.430275);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "39.6721, 40.2011, 41.7689, 47.3504, 81.9457, 161.93, 321.928" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "42.0735, 41.9979, 42.6572, 48.5203, 80.0211, 160.035, 320.061" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "55.625, 55.875, 56.9375, 61.125, 81.9375, 161.937, 321.937" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.4997, 32.0328, 34.5659, 43.7091, 80.0248, 160.013, 320.049" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.505984;
      rise_capacitance : 0.505984;
      rise_capacitance_range (0.405638, 0.505984);
      fall_capacitance : 0.503146;
      fall_capacitance_range (0.405673, 0.503146);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.433, 15.3483, 11.6571, 6.99206, 1.12428, -6.60579, -17.6249", \
            "19.0776, 16.9437, 13.2525, 8.58743, 2.71965, -5.03542, -16.0796", \
            "21.8715, 19.7125, 16.0214, 11.3563, 5.44593, -2.39057, -13.5769", \
            "26.968, 24.8091, 21.0228, 16.0731, 9.91219, 1.94797, -9.35855", \
            "34.7561, 32.5972, 28.7204, 23.1575, 16.4361, 8.21498, -3.2254", \
            "46.1848, 44.0843, 40.0873, 33.8765, 26.1356, 16.9895, 5.12792", \
            "62.9982, 60.8411, 56.7094, 50.0598, 41.3579, 30.8102, 17.6578" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.19631, 3.06534, -0.850297, -8.97001, -21.8632, -39.6846, -63.9885", \
            "6.49202, 4.33605, 0.42041, -7.52884, -20.3177, -38.139, -62.443", \
            "8.88036, 6.72438, 2.78375, -5.0201, -17.7574, -35.6199, -60.0068", \
            "13.6654, 11.5094, 7.43585, -0.307493, -13.1066, -31.3476, -56.2417", \
            "21.934, 19.8508, 15.5596, 7.5983, -5.40062, -24.3798, -50.6062", \
            "33.0583, 30.9138, 26.5153, 18.2414, 5.20376, -14.2641, -42.29", \
            "47.5313, 45.3498, 40.8711, 32.3236, 19.1092, -0.580387, -29.8507" \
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
            "-5.6569, -4.31645, -1.88347, 1.5851, 6.32456, 13.2175, 23.3803", \
            "-7.25461, -5.91416, -3.54341, -0.0220977, 4.77299, 11.6659, 21.8287", \
            "-9.97508, -8.57749, -6.28103, -2.75972, 2.1563, 9.16966, 19.3324", \
            "-14.1774, -12.6985, -10.3236, -6.80233, -1.92841, 5.05995, 15.3779", \
            "-20.2012, -18.5765, -15.9668, -12.2874, -7.32559, -0.392271, 9.67023", \
            "-28.8597, -27.1614, -24.2827, -20.2163, -14.998, -7.77773, 2.28477", \
            "-41.1266, -39.4284, -36.4082, -32.18, -26.6566, -19.0563, -8.54498" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.0868, 19.9497, 23.7351, 30.9653, 41.7989, 57.1534, 78.5405", \
            "16.5115, 18.3745, 22.1599, 29.39, 40.3158, 55.7638, 77.286", \
            "13.9812, 15.8191, 19.5704, 26.9579, 38.0348, 53.6465, 75.369", \
            "11.216, 13.0289, 16.7803, 24.3094, 35.5229, 51.1347, 72.9862", \
            "8.9644, 10.7205, 14.4281, 22.0295, 33.5055, 49.3376, 71.1534", \
            "7.09656, 8.65726, 12.1848, 20.122, 32.5841, 49.1522, 71.512", \
            "5.04461, 6.37185, 9.51792, 17.4552, 31.1881, 49.6985, 73.832" \
          );
        }

      }
    }
  }
}
