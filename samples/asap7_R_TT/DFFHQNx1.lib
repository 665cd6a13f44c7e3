/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_TT_DFFHQNx1) {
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
            "49.3707, 54.4114, 62.6253, 76.3395, 100.701, 147.568, 240.869", \
            "51.1649, 56.2085, 64.4205, 78.1344, 102.504, 149.401, 242.667", \
            "54.7321, 59.7636, 67.9856, 81.6817, 106.054, 152.949, 246.234", \
            "60.712, 65.7427, 73.9613, 87.6665, 112.035, 158.931, 252.199", \
            "69.2674, 74.3292, 82.5562, 96.2657, 120.59, 167.517, 260.802", \
            "81.2678, 86.3314, 94.5626, 108.247, 132.524, 179.515, 272.799", \
            "97.7028, 102.769, 110.995, 124.726, 149.024, 195.961, 289.285" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.5591, 25.6586, 38.3921, 62.9421, 111.435, 210.708, 412.982", \
            "18.5571, 25.6895, 38.3414, 62.5171, 111.189, 210.838, 412.991", \
            "18.5215, 25.6951, 38.5487, 62.7898, 111.133, 210.828, 413.048", \
            "18.5601, 25.6139, 38.586, 62.8939, 111.438, 210.834, 413", \
            "18.5272, 25.6081, 38.5618, 62.6945, 111.394, 210.823, 412.997", \
            "18.5626, 25.6456, 38.4145, 62.6197, 111.233, 210.799, 413.057", \
            "18.5924, 25.7464, 38.5203, 62.9371, 111.305, 210.823, 413.076" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.5794, 54.1035, 62.8237, 75.8546, 97.5904, 137.633, 216.349", \
            "50.3958, 55.9196, 64.6406, 77.6713, 99.4022, 139.467, 218.162", \
            "54.0145, 59.5383, 68.2611, 81.2887, 103.028, 143.072, 221.791", \
            "60.1424, 65.6647, 74.3877, 87.4229, 109.161, 149.207, 227.929", \
            "68.9852, 74.5139, 83.2397, 96.27, 118.022, 158.096, 236.794", \
            "81.3266, 86.8355, 95.5528, 108.571, 130.255, 170.367, 249.112", \
            "98.5341, 104.029, 112.737, 125.782, 147.473, 187.577, 266.334" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.9251, 26.4044, 36.7908, 55.7093, 92.9906, 169.241, 326.559", \
            "19.9582, 26.4336, 36.8474, 55.7407, 93.2451, 169.267, 326.561", \
            "19.9675, 26.4245, 36.8315, 56.0745, 92.9495, 169.239, 326.558", \
            "19.9656, 26.3816, 36.8322, 56.0171, 92.9543, 169.24, 326.559", \
            "19.873, 26.4336, 36.8148, 56.0222, 93.3078, 169.359, 326.466", \
            "19.974, 26.4362, 36.8375, 55.5933, 92.6407, 169.304, 326.462", \
            "20.0689, 26.6087, 36.9522, 55.7927, 92.7842, 169.333, 326.477" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.470353;
      rise_capacitance : 0.470353;
      rise_capacitance_range (0.468417, 0.470353);
      fall_capacitance : 0.468499;
      fall_capacitance_range (0.467507, 0.468499);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.2131, 27.5256, 28.9341, 40.016, 80.0212, 160.012, 320.051" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.0359, 26.3807, 28.696, 41.9572, 81.9142, 161.942, 321.916" \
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
            "36.1719, 36.4219, 37.7344, 42.2291, 80.0311, 160.015, 320.057" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.3242, 20.5854, 25.1599, 41.9227, 81.9364, 161.951, 321.966" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.541424;
      rise_capacitance : 0.540914;
      rise_capacitance_range (0.440061, 0.540914);
      fall_capacitance : 0.541424;
      fall_capacitance_range (0.439601, 0.541424);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.1306, 8.29618, 5.87879, 2.80723, -1.00313, -6.00507, -12.6401", \
            "11.4247, 9.59023, 7.17284, 4.10128, 0.265924, -4.81478, -11.53", \
            "13.7994, 11.9399, 9.40605, 6.27882, 2.39815, -2.75029, -9.58972", \
            "17.6789, 15.7912, 12.9326, 9.54726, 5.5166, 0.321335, -6.6406", \
            "23.159, 21.2245, 18.0816, 14.1738, 9.7574, 4.36976, -2.61718", \
            "30.9636, 28.9601, 25.5298, 21.012, 15.8236, 9.8791, 2.54449", \
            "41.4288, 39.3918, 35.7184, 30.738, 24.8727, 18.0053, 9.71726" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.33333, 0.513637, -3.30645, -9.95616, -19.1751, -31.4546, -47.255", \
            "3.60402, 1.75563, -1.95306, -8.50728, -17.7262, -30.0307, -45.9076", \
            "6.11343, 4.20352, 0.547616, -5.91894, -15.2062, -27.67, -43.7424", \
            "10.9265, 8.97167, 5.19147, -1.27509, -10.7382, -23.765, -40.4488", \
            "18.0434, 16.0559, 12.1021, 5.63555, -3.92797, -17.6829, -35.5551", \
            "28.1905, 26.1491, 22.1022, 15.4632, 5.89964, -8.15137, -27.4645", \
            "42.1383, 40.0596, 35.9497, 29.0991, 19.4222, 5.19535, -14.8525" \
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
            "-3.91488, -2.79873, -0.984328, 1.4053, 4.69351, 9.15605, 14.9908", \
            "-5.17958, -4.08994, -2.30107, 0.0885537, 3.4598, 7.98064, 13.8828", \
            "-7.24859, -6.10576, -4.3705, -1.98087, 1.43628, 6.04354, 12.0517", \
            "-10.1882, -8.91584, -7.0921, -4.65345, -1.31498, 3.18491, 9.25515", \
            "-14.3627, -12.9426, -10.9103, -8.32118, -4.87273, -0.372847, 5.61065", \
            "-19.9533, -18.4285, -16.2032, -13.3416, -9.64278, -4.90602, 1.00088", \
            "-27.1742, -25.6494, -23.3057, -20.4994, -16.6099, -11.5463, -5.19532" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.7606, 13.5238, 17.021, 22.6667, 30.6164, 41.3152, 55.3928", \
            "10.1843, 11.9225, 15.4196, 21.2186, 29.2205, 40.0878, 54.2822", \
            "8.06426, 9.80247, 13.4078, 19.2068, 27.3322, 38.2821, 52.5677", \
            "5.76114, 7.47435, 11.0546, 17.0208, 25.2019, 36.1519, 50.5087", \
            "2.76286, 4.38295, 7.96324, 14.3186, 22.9039, 34.2367, 48.5935", \
            "-1.75974, -0.309089, 3.23311, 10.0754, 19.5938, 31.9038, 47.1207", \
            "-7.75448, -6.50605, -3.48287, 3.09776, 13.4722, 27.4612, 44.2857" \
          );
        }

      }
    }
  }
}
