/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_SDFHx2) {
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
            "41.2477, 45.2009, 51.4599, 61.5115, 78.5528, 110.081, 171.851", \
            "42.858, 46.8131, 53.0721, 63.1225, 80.1588, 111.734, 173.471", \
            "45.7642, 49.7203, 55.9784, 66.0307, 83.0715, 114.64, 176.382", \
            "50.0452, 54.0022, 60.2591, 70.3131, 87.3499, 118.856, 180.632", \
            "55.8024, 59.7649, 66.0289, 76.0755, 93.1368, 124.628, 186.42", \
            "63.4938, 67.4527, 73.7344, 83.7729, 100.803, 132.271, 194.093", \
            "73.3634, 77.3184, 83.5795, 93.636, 110.634, 142.218, 203.949" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.4684, 20.7641, 29.8433, 46.735, 79.5781, 146.139, 282.834", \
            "15.4828, 20.7039, 29.822, 46.7626, 79.2817, 146.301, 282.838", \
            "15.4882, 20.806, 29.8572, 46.7353, 79.546, 146.301, 282.831", \
            "15.5037, 20.7223, 29.8688, 46.7384, 79.2568, 146.165, 282.777", \
            "15.4855, 20.7981, 30.0033, 46.537, 79.5969, 146.169, 282.763", \
            "15.4975, 20.7902, 29.9974, 46.4688, 79.4646, 146.216, 282.74", \
            "15.4819, 20.8012, 29.8023, 46.6215, 79.4718, 146.284, 282.767" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "42.4472, 46.6967, 53.386, 63.4306, 79.829, 108.935, 164.599", \
            "44.0851, 48.3343, 55.0222, 65.0663, 81.4729, 110.573, 166.248", \
            "47.1114, 51.3603, 58.0473, 68.0907, 84.5023, 113.594, 169.252", \
            "51.6083, 55.8517, 62.5396, 72.5826, 88.9849, 118.093, 173.764", \
            "57.6706, 61.9048, 68.6015, 78.6558, 95.0459, 124.125, 179.844", \
            "65.748, 69.9764, 76.657, 86.7115, 103.049, 132.065, 187.88", \
            "76.1832, 80.4096, 87.0829, 97.123, 113.516, 142.604, 198.282" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.8483, 21.7132, 29.5925, 44.0721, 71.8705, 127.763, 242.96", \
            "16.8536, 21.7153, 29.6194, 44.1503, 72.1734, 127.825, 243.029", \
            "16.8671, 21.7254, 29.6444, 44.1526, 71.8162, 127.856, 243.044", \
            "16.7814, 21.6774, 29.5984, 44.1168, 72.2047, 127.774, 242.997", \
            "16.8441, 21.6345, 29.6737, 44.2334, 72.0581, 128.012, 243.143", \
            "16.8444, 21.7102, 29.685, 43.9382, 71.7324, 127.814, 243.04", \
            "16.8676, 21.7951, 29.6674, 44.1328, 72.2693, 127.996, 243.097" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.501638;
      rise_capacitance : 0.501638;
      rise_capacitance_range (0.5, 0.501638);
      fall_capacitance : 0.501157;
      fall_capacitance_range (0.499471, 0.501157);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(SE * !SI) + (!SE * !D)";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.4219, 27.3594, 27.4219, 41.9219, 81.9219, 161.922, 321.922" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.7951, 22.65, 23.4764, 40.0673, 80.0582, 160.048, 320.052" \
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
            "35.9375, 36.1875, 37.1875, 41.9375, 81.9375, 161.937, 321.937" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.2084, 23.5021, 25.5486, 40.0495, 80.0559, 160.053, 320.057" \
          );
        }

      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.12656;
      rise_capacitance : 1.12623;
      rise_capacitance_range (0.823248, 1.12623);
      fall_capacitance : 1.12656;
      fall_capacitance_range (0.875648, 1.12656);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!D * SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.8501, 10.2521, 8.29397, 6.43137, 4.51947, 2.25938, -0.0471046", \
            "12.5437, 10.9456, 8.98752, 7.12492, 5.18803, 2.92794, 0.508259", \
            "13.8657, 12.2676, 10.2453, 8.29131, 6.28961, 3.94882, 1.52914", \
            "15.9598, 14.3368, 12.2114, 10.0477, 7.89363, 5.48833, 2.94765", \
            "19.2273, 17.6043, 15.3347, 12.789, 10.2517, 7.53358, 4.81331", \
            "24.0298, 22.3817, 19.8969, 16.9246, 13.855, 10.644, 7.5068", \
            "29.9939, 28.2359, 25.5458, 22.2378, 18.6685, 14.8561, 11.2448" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8.20633, 6.32472, 2.91244, -2.15738, -9.01376, -17.5352, -27.0744", \
            "9.54777, 7.64116, 4.22888, -0.776514, -7.57865, -16.1251, -25.7139", \
            "11.9216, 10.015, 6.60268, 1.70327, -5.04642, -13.7314, -23.5815", \
            "16.1781, 14.2715, 10.8592, 5.95983, -0.822112, -9.94031, -20.4515", \
            "22.2706, 20.364, 16.9517, 12.0523, 5.2282, -4.22225, -15.6315", \
            "31.2341, 29.3275, 25.9647, 20.9939, 14.1174, 4.45744, -7.8244", \
            "44.5511, 42.7022, 39.3395, 34.3394, 27.355, 17.4081, 4.26813" \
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
            "20.2338, 18.322, 14.8866, 9.99411, 3.2674, -5.38765, -15.2203", \
            "21.8165, 19.9048, 16.4693, 11.5769, 4.85016, -3.82989, -13.6626", \
            "24.9077, 22.9959, 19.6115, 14.6812, 7.92945, -0.750596, -10.6083", \
            "29.4822, 27.5705, 24.186, 19.2557, 12.479, 3.79892, -6.0883", \
            "35.7471, 33.8354, 30.4259, 25.4956, 18.774, 10.0452, 0.10682", \
            "43.826, 41.9143, 38.5048, 33.5745, 26.8529, 18.0202, 7.90152", \
            "53.8663, 51.9546, 48.5451, 43.6148, 36.8932, 27.9439, 17.5478" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.2575, 24.538, 22.2175, 19.995, 17.9583, 15.843, 13.7565", \
            "27.8932, 26.2195, 23.8659, 21.6435, 19.6068, 17.4664, 15.3799", \
            "31.0802, 29.4065, 27.0529, 24.8304, 22.7937, 20.6534, 18.4842", \
            "36.0365, 34.3628, 32.0092, 29.7867, 27.75, 25.6097, 23.3574", \
            "43.2927, 41.619, 39.3192, 37.0967, 35.06, 32.9196, 30.6674", \
            "53.532, 51.8583, 49.5585, 47.2834, 45.1924, 43.0006, 40.7483", \
            "67.7929, 66.1192, 63.7945, 61.417, 59.1524, 56.9356, 54.6834" \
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
            "20.2338, 18.322, 14.8866, 9.99411, 4.51947, 2.25938, -0.0471046", \
            "21.8165, 19.9048, 16.4693, 11.5769, 5.18803, 2.92794, 0.508259", \
            "24.9077, 22.9959, 19.6115, 14.6812, 7.92945, 3.94882, 1.52914", \
            "29.4822, 27.5705, 24.186, 19.2557, 12.479, 5.48833, 2.94765", \
            "35.7471, 33.8354, 30.4259, 25.4956, 18.774, 10.0452, 4.81331", \
            "43.826, 41.9143, 38.5048, 33.5745, 26.8529, 18.0202, 7.90152", \
            "53.8663, 51.9546, 48.5451, 43.6148, 36.8932, 27.9439, 17.5478" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.2575, 24.538, 22.2175, 19.995, 17.9583, 15.843, 13.7565", \
            "27.8932, 26.2195, 23.8659, 21.6435, 19.6068, 17.4664, 15.3799", \
            "31.0802, 29.4065, 27.0529, 24.8304, 22.7937, 20.6534, 18.4842", \
            "36.0365, 34.3628, 32.0092, 29.7867, 27.75, 25.6097, 23.3574", \
            "43.2927, 41.619, 39.3192, 37.0967, 35.06, 32.9196, 30.6674", \
            "53.532, 51.8583, 49.5585, 47.2834, 45.1924, 43.0006, 40.7483", \
            "67.7929, 66.1192, 63.7945, 61.417, 59.1524, 56.9356, 54.6834" \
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
            "-6.53979, -5.63713, -4.62113, -3.42712, -1.92911, -0.206601, 1.52007", \
            "-7.21377, -6.3111, -5.3201, -4.12609, -2.62808, -0.813605, 0.960463", \
            "-8.36687, -7.4642, -6.39974, -5.20572, -3.64443, -1.82995, 0.0078851", \
            "-10.0688, -9.08631, -7.92628, -6.58725, -5.02596, -3.16522, -1.32738", \
            "-12.7459, -11.65, -10.3144, -8.74846, -6.93336, -4.91314, -2.98491", \
            "-16.2543, -15.0368, -13.5801, -11.8499, -9.76015, -7.45692, -5.29777", \
            "-19.8395, -18.6219, -17.1653, -15.4351, -13.2591, -10.8727, -8.39926" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.77913, 6.45161, 9.41348, 13.4486, 18.7646, 25.3153, 33.1007", \
            "3.3573, 4.99485, 7.95672, 11.9918, 17.3545, 23.9602, 31.8154", \
            "1.55146, 3.15667, 6.06604, 10.1515, 15.5142, 22.1711, 30.0263", \
            "-0.882008, 0.686044, 3.64393, 7.82853, 13.3518, 20.1386, 28.077", \
            "-4.29489, -2.79705, 0.160837, 4.56301, 10.4296, 17.5346, 25.8891", \
            "-8.88647, -7.53081, -4.77457, -0.289559, 6.02308, 13.7964, 22.7475", \
            "-15.2448, -14.1734, -11.9108, -8.05895, -1.74631, 6.67383, 16.7731" \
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
            "-6.71229, -5.05766, -2.09322, 2.01186, 7.39749, 13.9537, 21.6804", \
            "-8.29841, -6.64378, -3.70435, 0.400735, 5.78637, 12.3425, 20.1154", \
            "-11.3755, -9.74585, -6.80642, -2.74245, 2.64319, 9.27004, 17.0179", \
            "-15.9435, -14.3389, -11.4348, -7.37079, -2.01015, 4.61669, 12.5908", \
            "-22.0378, -20.4582, -17.5831, -13.5468, -8.18613, -1.55928, 6.3837", \
            "-29.6585, -28.1038, -25.2538, -21.2424, -15.8818, -9.2055, -1.29008", \
            "-38.9354, -37.4058, -34.5557, -30.4645, -25.2089, -18.5326, -10.4944" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-19.7971, -18.748, -17.6989, -16.5385, -15.2194, -13.6691, -12.22", \
            "-21.4439, -20.3948, -19.3457, -18.1854, -16.8662, -15.3159, -13.8668", \
            "-24.6196, -23.5954, -22.5463, -21.4114, -20.0923, -18.5419, -17.0016", \
            "-29.5817, -28.5576, -27.5084, -26.3735, -24.9879, -23.4376, -21.8047", \
            "-36.9884, -35.9643, -34.8466, -33.7117, -32.3761, -30.7035, -29.0705", \
            "-47.1788, -46.0975, -44.9798, -43.7648, -42.3759, -40.8149, -39.182", \
            "-61.2207, -60.1715, -58.9734, -57.6967, -56.2157, -54.6547, -53.0217" \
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
            "-6.53979, -5.05766, -2.09322, 2.01186, 7.39749, 13.9537, 21.6804", \
            "-7.21377, -6.3111, -3.70435, 0.400735, 5.78637, 12.3425, 20.1154", \
            "-8.36687, -7.4642, -6.39974, -2.74245, 2.64319, 9.27004, 17.0179", \
            "-10.0688, -9.08631, -7.92628, -6.58725, -2.01015, 4.61669, 12.5908", \
            "-12.7459, -11.65, -10.3144, -8.74846, -6.93336, -1.55928, 6.3837", \
            "-16.2543, -15.0368, -13.5801, -11.8499, -9.76015, -7.45692, -1.29008", \
            "-19.8395, -18.6219, -17.1653, -15.4351, -13.2591, -10.8727, -8.39926" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.77913, 6.45161, 9.41348, 13.4486, 18.7646, 25.3153, 33.1007", \
            "3.3573, 4.99485, 7.95672, 11.9918, 17.3545, 23.9602, 31.8154", \
            "1.55146, 3.15667, 6.06604, 10.1515, 15.5142, 22.1711, 30.0263", \
            "-0.882008, 0.686044, 3.64393, 7.82853, 13.3518, 20.1386, 28.077", \
            "-4.29489, -2.79705, 0.160837, 4.56301, 10.4296, 17.5346, 25.8891", \
            "-8.88647, -7.53081, -4.77457, -0.289559, 6.02308, 13.7964, 22.7475", \
            "-15.2448, -14.1734, -11.9108, -8.05895, -1.74631, 6.67383, 16.7731" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.566164;
      rise_capacitance : 0.561221;
      rise_capacitance_range (0.371883, 0.561221);
      fall_capacitance : 0.566164;
      fall_capacitance_range (0.375891, 0.566164);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE * !SI";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.5605, 13.8481, 11.5625, 9.44311, 7.60727, 5.74565, 3.95202", \
            "16.5652, 14.898, 12.5874, 10.443, 8.55364, 6.62101, 4.69535", \
            "18.6401, 16.9729, 14.7073, 12.4193, 10.3303, 8.21987, 6.14264", \
            "22.4524, 20.7852, 18.4741, 15.8864, 13.4031, 10.944, 8.68171", \
            "27.9205, 26.2533, 23.8495, 20.9372, 17.9461, 14.9166, 12.1396", \
            "35.8843, 34.1768, 31.585, 28.374, 24.888, 21.2029, 17.5988", \
            "46.8922, 45.1302, 42.3605, 38.8045, 35.0135, 30.7465, 26.5573" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.41091, 5.58616, 2.48102, -2.14316, -8.45449, -16.478, -25.7026", \
            "8.71088, 6.88612, 3.75599, -0.86819, -7.12192, -15.1454, -24.4034", \
            "11.0054, 9.18061, 6.05048, 1.49976, -4.79103, -12.9035, -22.281", \
            "14.9, 13.0753, 9.94514, 5.39443, -0.969116, -9.35711, -19.1732", \
            "20.4554, 18.6306, 15.5005, 10.9498, 4.56034, -4.12948, -14.5607", \
            "28.0396, 26.2844, 23.1543, 18.6036, 12.2142, 3.40724, -7.76239", \
            "38.1089, 36.3538, 33.3261, 28.89, 22.6666, 13.8597, 2.31749" \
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
            "15.5198, 13.8201, 11.5182, 9.39775, 7.55696, 5.62674, 3.75612", \
            "16.6253, 14.9255, 12.6236, 10.5032, 8.5854, 6.62821, 4.6559", \
            "18.7619, 17.0622, 14.7603, 12.5418, 10.452, 8.37812, 6.34836", \
            "22.6036, 20.9039, 18.602, 16.0207, 13.5776, 11.1676, 8.93091", \
            "28.1252, 26.4738, 24.0259, 21.1288, 18.1582, 15.2084, 12.5317", \
            "36.0852, 34.361, 31.7719, 28.5334, 25.0709, 21.4805, 17.9783", \
            "46.9483, 45.2241, 42.4914, 38.9363, 35.1057, 30.9315, 26.7899" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.5177, 9.64055, 6.22792, 1.2798, -5.40373, -14.042, -23.8091", \
            "12.6585, 10.7813, 7.34221, 2.45423, -4.2293, -12.8675, -22.6597", \
            "14.6251, 12.748, 9.30882, 4.42084, -2.20156, -10.8689, -20.7565", \
            "18.109, 16.2318, 12.7927, 7.90473, 1.28232, -7.58388, -17.9107", \
            "23.3611, 21.484, 18.0449, 13.1569, 6.47952, -2.6747, -13.5575", \
            "30.8669, 28.9898, 25.6419, 20.7539, 14.0189, 4.66834, -7.02291", \
            "41.4387, 39.5615, 36.298, 31.4101, 24.675, 15.1319, 2.71134" \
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
            "15.5605, 13.8481, 11.5625, 9.44311, 7.60727, 5.74565, 3.95202", \
            "16.6253, 14.9255, 12.6236, 10.5032, 8.5854, 6.62821, 4.69535", \
            "18.7619, 17.0622, 14.7603, 12.5418, 10.452, 8.37812, 6.34836", \
            "22.6036, 20.9039, 18.602, 16.0207, 13.5776, 11.1676, 8.93091", \
            "28.1252, 26.4738, 24.0259, 21.1288, 18.1582, 15.2084, 12.5317", \
            "36.0852, 34.361, 31.7719, 28.5334, 25.0709, 21.4805, 17.9783", \
            "46.9483, 45.2241, 42.4914, 38.9363, 35.1057, 30.9315, 26.7899" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.5177, 9.64055, 6.22792, 1.2798, -5.40373, -14.042, -23.8091", \
            "12.6585, 10.7813, 7.34221, 2.45423, -4.2293, -12.8675, -22.6597", \
            "14.6251, 12.748, 9.30882, 4.42084, -2.20156, -10.8689, -20.7565", \
            "18.109, 16.2318, 12.7927, 7.90473, 1.28232, -7.58388, -17.9107", \
            "23.3611, 21.484, 18.0449, 13.1569, 6.47952, -2.6747, -13.5575", \
            "30.8669, 28.9898, 25.6419, 20.7539, 14.0189, 4.66834, -7.02291", \
            "41.4387, 39.5615, 36.298, 31.4101, 24.675, 15.1319, 2.71134" \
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
            "-9.19032, -8.19032, -7.21532, -6.18413, -5.01138, -3.69707, -2.50625", \
            "-10.2115, -9.21149, -8.23649, -7.15622, -5.92347, -4.52371, -3.23987", \
            "-12.2981, -11.2981, -10.1877, -8.97605, -7.58134, -6.08237, -4.63839", \
            "-15.6211, -14.5488, -13.2709, -11.8222, -10.206, -8.53176, -6.97046", \
            "-20.5076, -19.3244, -17.8316, -16.094, -14.0747, -11.964, -10.1515", \
            "-27.1876, -25.8744, -24.2268, -22.3147, -19.9989, -17.4979, -15.0517", \
            "-36.1303, -34.7597, -32.992, -30.9727, -28.657, -25.9523, -23.2253" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.2438, 3.92778, 6.90933, 10.9962, 16.3704, 22.9973, 30.877", \
            "1.11329, 2.74358, 5.67038, 9.73229, 15.1064, 21.7333, 29.6643", \
            "-0.630682, 0.94258, 3.84438, 7.9063, 13.2453, 19.8722, 27.7782", \
            "-3.06461, -1.5337, 1.3431, 5.47333, 10.8699, 17.4968, 25.4028", \
            "-6.1885, -4.73772, -1.91515, 2.26152, 7.81549, 14.5591, 22.592", \
            "-9.53578, -8.21926, -5.59375, -1.51723, 4.14376, 11.102, 19.2239", \
            "-12.8457, -11.7389, -9.71209, -6.3382, -0.860662, 6.32638, 14.8358" \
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
            "-9.11862, -8.15039, -7.18216, -6.16276, -4.96202, -3.57996, -2.31774", \
            "-10.2266, -9.25832, -8.29009, -7.22382, -6.02309, -4.56082, -3.24379", \
            "-12.3491, -11.3808, -10.3011, -9.12485, -7.74679, -6.28452, -4.80721", \
            "-15.7204, -14.6301, -13.4098, -12.02, -10.4526, -8.79997, -7.32266", \
            "-20.5825, -19.4188, -17.9958, -16.333, -14.3992, -12.3358, -10.5274", \
            "-27.1068, -25.88, -24.3729, -22.5485, -20.3386, -17.8767, -15.4818", \
            "-35.6712, -34.4778, -32.9707, -31.1463, -28.9364, -26.3117, -23.546" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.7657, 3.37965, 6.2573, 10.2752, 15.601, 22.1397, 29.8912", \
            "0.752909, 2.29523, 5.13432, 9.12719, 14.453, 20.9917, 28.8166", \
            "-0.841751, 0.70057, 3.49617, 7.48904, 12.7898, 19.3873, 27.1838", \
            "-3.06099, -1.55978, 1.23582, 5.27668, 10.6363, 17.2337, 25.0302", \
            "-6.11897, -4.65195, -1.89206, 2.20402, 7.73421, 14.4926, 22.5337", \
            "-9.55627, -8.20965, -5.61322, -1.58347, 4.09563, 11.1777, 19.4439", \
            "-13.0212, -12.0106, -9.91994, -6.43607, -0.91453, 6.47441, 15.2828" \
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
            "-9.11862, -8.15039, -7.18216, -6.16276, -4.96202, -3.57996, -2.31774", \
            "-10.2115, -9.21149, -8.23649, -7.15622, -5.92347, -4.52371, -3.23987", \
            "-12.2981, -11.2981, -10.1877, -8.97605, -7.58134, -6.08237, -4.63839", \
            "-15.6211, -14.5488, -13.2709, -11.8222, -10.206, -8.53176, -6.97046", \
            "-20.5076, -19.3244, -17.8316, -16.094, -14.0747, -11.964, -10.1515", \
            "-27.1068, -25.8744, -24.2268, -22.3147, -19.9989, -17.4979, -15.0517", \
            "-35.6712, -34.4778, -32.9707, -30.9727, -28.657, -25.9523, -23.2253" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.2438, 3.92778, 6.90933, 10.9962, 16.3704, 22.9973, 30.877", \
            "1.11329, 2.74358, 5.67038, 9.73229, 15.1064, 21.7333, 29.6643", \
            "-0.630682, 0.94258, 3.84438, 7.9063, 13.2453, 19.8722, 27.7782", \
            "-3.06099, -1.5337, 1.3431, 5.47333, 10.8699, 17.4968, 25.4028", \
            "-6.11897, -4.65195, -1.89206, 2.26152, 7.81549, 14.5591, 22.592", \
            "-9.53578, -8.20965, -5.59375, -1.51723, 4.14376, 11.1777, 19.4439", \
            "-12.8457, -11.7389, -9.71209, -6.3382, -0.860662, 6.47441, 15.2828" \
          );
        }

      }
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.59956;
      rise_capacitance : 0.598318;
      rise_capacitance_range (0.400847, 0.598318);
      fall_capacitance : 0.59956;
      fall_capacitance_range (0.390308, 0.59956);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE * !D";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.5306, 9.94153, 7.99468, 6.06639, 4.09508, 1.74483, -0.702373", \
            "12.5157, 10.9016, 8.95479, 7.0015, 4.95652, 2.54282, -0.0745548", \
            "14.5059, 12.8919, 10.8848, 8.75016, 6.50843, 3.98576, 1.24304", \
            "17.7155, 16.1015, 13.9144, 11.4102, 8.85988, 6.09974, 3.22272", \
            "22.3724, 20.7137, 18.277, 15.3666, 12.3122, 9.0649, 5.87031", \
            "28.8325, 27.1266, 24.4807, 21.2511, 17.7044, 13.9187, 10.05", \
            "37.7803, 35.9404, 33.0855, 29.5024, 25.6406, 21.265, 16.8265" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.71672, 3.86961, 0.786794, -3.90647, -10.2406, -18.2155, -27.4151", \
            "7.00468, 5.204, 2.09618, -2.59709, -8.87734, -16.8773, -26.1059", \
            "9.3528, 7.55211, 4.4443, -0.131931, -6.48577, -14.6556, -24.1191", \
            "13.3873, 11.5866, 8.47876, 3.90253, -2.5561, -11.1627, -21.2003", \
            "19.0831, 17.3329, 14.1734, 9.59722, 3.13858, -5.81192, -16.6452", \
            "27.1512, 25.4011, 22.2416, 17.6654, 11.2068, 2.17564, -9.44144", \
            "38.5528, 36.8026, 33.6884, 29.1122, 22.7992, 13.7681, 1.72513" \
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
            "12.8159, 11.1776, 9.10577, 7.17422, 5.23032, 2.96503, 0.617183", \
            "13.8689, 12.2306, 10.1587, 8.18881, 6.20584, 3.86497, 1.43945", \
            "15.9078, 14.2694, 12.1673, 10.0211, 7.9183, 5.47723, 2.9804", \
            "19.3319, 17.6936, 15.4464, 12.9434, 10.4878, 7.87667, 5.21652", \
            "24.1926, 22.5293, 20.0783, 17.2032, 14.2434, 11.1337, 8.12403", \
            "30.9395, 29.2169, 26.5904, 23.3744, 19.9269, 16.2269, 12.5214", \
            "39.8753, 38.0954, 35.2946, 31.717, 27.8827, 23.6879, 19.3697" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.5794, 8.70498, 5.29854, 0.360093, -6.40261, -15.0281, -24.7243", \
            "11.8444, 9.97001, 6.53857, 1.60012, -5.08009, -13.7056, -23.4644", \
            "14.1846, 12.2852, 8.85377, 4.04925, -2.63097, -11.3115, -21.3066", \
            "18.6305, 16.7311, 13.3608, 8.55629, 1.87608, -7.18666, -17.8582", \
            "25.1821, 23.2826, 19.9124, 15.0659, 8.35357, -0.926874, -12.4225", \
            "34.6689, 32.8255, 29.4552, 24.5674, 17.7849, 8.2972, -3.9501", \
            "48.3598, 46.5164, 43.2458, 38.358, 31.4742, 21.7498, 8.7308" \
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
            "12.8159, 11.1776, 9.10577, 7.17422, 5.23032, 2.96503, 0.617183", \
            "13.8689, 12.2306, 10.1587, 8.18881, 6.20584, 3.86497, 1.43945", \
            "15.9078, 14.2694, 12.1673, 10.0211, 7.9183, 5.47723, 2.9804", \
            "19.3319, 17.6936, 15.4464, 12.9434, 10.4878, 7.87667, 5.21652", \
            "24.1926, 22.5293, 20.0783, 17.2032, 14.2434, 11.1337, 8.12403", \
            "30.9395, 29.2169, 26.5904, 23.3744, 19.9269, 16.2269, 12.5214", \
            "39.8753, 38.0954, 35.2946, 31.717, 27.8827, 23.6879, 19.3697" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.5794, 8.70498, 5.29854, 0.360093, -6.40261, -15.0281, -24.7243", \
            "11.8444, 9.97001, 6.53857, 1.60012, -5.08009, -13.7056, -23.4644", \
            "14.1846, 12.2852, 8.85377, 4.04925, -2.63097, -11.3115, -21.3066", \
            "18.6305, 16.7311, 13.3608, 8.55629, 1.87608, -7.18666, -17.8582", \
            "25.1821, 23.2826, 19.9124, 15.0659, 8.35357, -0.926874, -12.4225", \
            "34.6689, 32.8255, 29.4552, 24.5674, 17.7849, 8.2972, -3.9501", \
            "48.3598, 46.5164, 43.2458, 38.358, 31.4742, 21.7498, 8.7308" \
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
            "-6.275, -5.36595, -4.35645, -3.09452, -1.51719, 0.350556, 2.20626", \
            "-7.21297, -6.32892, -5.27043, -4.0085, -2.34738, -0.39709, 1.57299", \
            "-9.02038, -8.05794, -6.89847, -5.49036, -3.75766, -1.72179, 0.341693", \
            "-11.5906, -10.4685, -9.1146, -7.50273, -5.62695, -3.54145, -1.39041", \
            "-15.2383, -14.0082, -12.4533, -10.5908, -8.42239, -6.06358, -3.6946", \
            "-20.2023, -18.8521, -17.1625, -15.1897, -12.7922, -10.115, -7.46316", \
            "-26.695, -25.2714, -23.5019, -21.529, -19.1316, -16.2956, -13.4026" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.93956, 5.62351, 8.62011, 12.698, 18.0798, 24.7053, 32.646", \
            "2.72714, 4.36083, 7.33242, 11.4103, 16.7922, 23.4855, 31.4262", \
            "1.08359, 2.69228, 5.66387, 9.79418, 15.176, 21.8693, 29.8101", \
            "-1.23432, 0.374369, 3.45988, 7.68128, 13.2383, 20.0356, 28.0295", \
            "-4.5628, -3.02898, 0.0565313, 4.59004, 10.5042, 17.5882, 25.9197", \
            "-8.81807, -7.4554, -4.7004, -0.166884, 6.25843, 14.0177, 22.8801", \
            "-14.267, -13.0899, -10.931, -7.21492, -1.0729, 7.2871, 17.1717" \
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
            "-7.22917, -6.32387, -5.32861, -4.14653, -2.66995, -0.898854, 0.847209", \
            "-8.26191, -7.35661, -6.36134, -5.17927, -3.61663, -1.84553, -0.00205386", \
            "-10.1765, -9.27123, -8.1463, -6.82998, -5.26734, -3.35267, -1.39927", \
            "-12.973, -11.9049, -10.6343, -9.15014, -7.39463, -5.47996, -3.52656", \
            "-16.8672, -15.7118, -14.2813, -12.5501, -10.5197, -8.26184, -6.05998", \
            "-21.9519, -20.7964, -19.2569, -17.4185, -15.159, -12.5846, -9.96047", \
            "-28.2269, -27.0715, -25.5569, -23.8165, -21.6063, -18.9367, -16.1156" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.58786, 4.24671, 7.16616, 11.1857, 16.4977, 23.0156, 30.7395", \
            "1.37144, 2.991, 5.86552, 9.8851, 15.197, 21.7992, 29.5923", \
            "-0.460934, 1.09483, 3.96934, 8.04694, 13.4321, 20.0343, 27.9215", \
            "-3.09207, -1.56131, 1.31321, 5.59113, 11.1866, 17.9782, 25.9784", \
            "-6.82206, -5.39826, -2.58435, 1.76097, 7.7305, 14.9592, 23.3899", \
            "-11.6509, -10.3939, -7.91628, -3.79758, 2.36283, 10.2609, 19.3757", \
            "-18.3715, -17.3267, -15.346, -12.0102, -6.40804, 1.69671, 11.7871" \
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
            "-6.275, -5.36595, -4.35645, -3.09452, -1.51719, 0.350556, 2.20626", \
            "-7.21297, -6.32892, -5.27043, -4.0085, -2.34738, -0.39709, 1.57299", \
            "-9.02038, -8.05794, -6.89847, -5.49036, -3.75766, -1.72179, 0.341693", \
            "-11.5906, -10.4685, -9.1146, -7.50273, -5.62695, -3.54145, -1.39041", \
            "-15.2383, -14.0082, -12.4533, -10.5908, -8.42239, -6.06358, -3.6946", \
            "-20.2023, -18.8521, -17.1625, -15.1897, -12.7922, -10.115, -7.46316", \
            "-26.695, -25.2714, -23.5019, -21.529, -19.1316, -16.2956, -13.4026" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.93956, 5.62351, 8.62011, 12.698, 18.0798, 24.7053, 32.646", \
            "2.72714, 4.36083, 7.33242, 11.4103, 16.7922, 23.4855, 31.4262", \
            "1.08359, 2.69228, 5.66387, 9.79418, 15.176, 21.8693, 29.8101", \
            "-1.23432, 0.374369, 3.45988, 7.68128, 13.2383, 20.0356, 28.0295", \
            "-4.5628, -3.02898, 0.0565313, 4.59004, 10.5042, 17.5882, 25.9197", \
            "-8.81807, -7.4554, -4.7004, -0.166884, 6.25843, 14.0177, 22.8801", \
            "-14.267, -13.0899, -10.931, -7.21492, -1.0729, 7.2871, 17.1717" \
          );
        }

      }
    }
  }
}
