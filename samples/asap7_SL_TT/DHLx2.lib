/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_SL.sp (extracted) of ASAP7 SL, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_SL_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_SL_TT_DHLx2) {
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

  cell (DHLx2_ASAP7_75t_SL) {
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
            "27.1499, 29.9449, 34.9366, 43.9684, 61.2043, 95.3056, 163.332", \
            "28.3095, 31.1051, 36.0928, 45.1301, 62.3443, 96.4407, 164.511", \
            "30.0767, 32.8663, 37.8488, 46.8876, 64.1237, 98.2223, 166.273", \
            "32.3558, 35.1516, 40.1346, 49.1562, 66.3993, 100.469, 168.522", \
            "35.2132, 37.9988, 42.9875, 51.9943, 69.1849, 103.326, 171.395", \
            "38.3268, 41.1231, 46.1038, 55.1281, 72.3003, 106.391, 174.471", \
            "40.7546, 43.5404, 48.5082, 57.5268, 74.7516, 108.816, 176.88" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.7192, 15.4219, 24.9651, 43.8933, 81.8415, 159.628, 316.126", \
            "10.7391, 15.4799, 24.9595, 44.0054, 81.9828, 159.611, 316.042", \
            "10.7358, 15.4759, 24.7876, 43.964, 81.6359, 159.628, 316.094", \
            "10.7008, 15.4562, 24.6677, 43.3402, 81.8154, 159.523, 316.124", \
            "10.6757, 15.39, 24.674, 43.6388, 81.8989, 159.435, 316.114", \
            "10.6394, 15.4147, 24.6662, 43.4956, 81.8865, 159.556, 316.113", \
            "10.601, 15.3395, 24.5079, 43.9023, 81.9949, 159.587, 316.042" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.6992, 28.5704, 33.3778, 41.659, 56.7284, 86.0887, 144.476", \
            "26.7977, 29.6693, 34.4755, 42.7536, 57.8337, 87.2024, 145.581", \
            "28.5953, 31.4627, 36.2692, 44.546, 59.672, 88.9958, 147.36", \
            "30.9456, 33.8145, 38.6268, 46.9139, 62.0064, 91.3748, 149.742", \
            "33.9485, 36.8184, 41.6367, 49.9267, 64.9868, 94.3202, 152.749", \
            "37.3742, 40.2712, 45.1241, 53.4402, 68.5822, 97.8843, 156.255", \
            "40.2066, 43.1568, 48.0709, 56.4584, 71.5974, 100.91, 159.298" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.1616, 14.983, 22.3784, 37.2351, 67.8339, 129.407, 254.813", \
            "11.1628, 14.9645, 22.384, 37.3689, 67.869, 129.462, 254.822", \
            "11.1906, 15.0046, 22.3878, 37.3823, 67.5442, 129.455, 254.692", \
            "11.2684, 15.1177, 22.6192, 37.2434, 67.9472, 129.547, 254.811", \
            "11.5841, 15.3586, 22.7001, 37.441, 67.3458, 129.321, 254.819", \
            "12.2035, 15.9028, 23.3259, 37.8888, 68.072, 129.529, 254.742", \
            "13.3242, 17.0164, 24.17, 38.6227, 68.4592, 129.768, 254.975" \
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
            "17.5065, 20.3306, 25.3367, 34.3631, 51.6005, 85.7115, 153.784", \
            "18.0238, 20.8472, 25.8486, 34.8705, 52.0887, 86.2392, 154.305", \
            "19.0535, 21.8673, 26.8599, 35.8887, 53.1022, 87.2508, 155.291", \
            "20.6782, 23.5233, 28.5503, 37.5997, 54.8333, 88.974, 157.002", \
            "22.9714, 25.8842, 30.9984, 40.1396, 57.3589, 91.5059, 159.516", \
            "25.4505, 28.5547, 33.9244, 43.3699, 60.9114, 95.1041, 163.117", \
            "26.9656, 30.4356, 36.2484, 46.2516, 64.5027, 99.5667, 168.085" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.8361, 15.522, 24.9062, 43.7517, 81.9633, 159.466, 316.019", \
            "10.8477, 15.601, 24.9331, 43.6192, 82.0048, 159.422, 316.022", \
            "11.003, 15.6402, 24.8263, 43.7923, 81.9943, 159.592, 316.061", \
            "11.6655, 16.3018, 25.5533, 43.7572, 82.2212, 159.672, 316.134", \
            "13.0912, 17.6415, 26.7451, 44.9003, 82.4485, 160.012, 316.272", \
            "15.9523, 20.517, 29.3979, 47.1803, 84.727, 161.196, 316.838", \
            "20.9925, 25.478, 34.3176, 52.2743, 89.5418, 164.904, 319.467" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.7461, 22.6338, 27.4792, 35.7389, 50.7995, 80.1823, 138.539", \
            "20.426, 23.3128, 28.16, 36.422, 51.5043, 80.8527, 139.2", \
            "21.9475, 24.8127, 29.6391, 37.8922, 52.9672, 82.2716, 140.664", \
            "24.809, 27.7167, 32.615, 40.9143, 56.006, 85.3118, 143.683", \
            "29.8681, 32.8866, 37.9197, 46.3639, 61.4904, 90.8784, 149.25", \
            "38.2975, 41.576, 46.9667, 55.7873, 71.2957, 100.702, 159.117", \
            "51.7718, 55.4565, 61.4865, 71.1284, 87.6057, 117.853, 176.661" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.2719, 15.09, 22.5943, 37.2914, 67.849, 129.473, 254.81", \
            "11.2604, 15.0907, 22.5796, 37.3003, 67.715, 129.402, 254.721", \
            "11.4053, 15.1579, 22.691, 37.3588, 67.7849, 129.254, 254.76", \
            "12.1912, 15.9191, 23.3453, 37.9333, 67.9223, 129.427, 254.784", \
            "13.9053, 17.5657, 24.6498, 38.9262, 68.6456, 129.967, 255.016", \
            "17.1518, 20.828, 27.9507, 41.9937, 70.9536, 131.177, 255.558", \
            "22.7698, 26.7276, 33.5633, 47.4333, 75.6989, 135.056, 258.077" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.499203;
      rise_capacitance : 0.499203;
      rise_capacitance_range (0.498419, 0.499203);
      fall_capacitance : 0.498666;
      fall_capacitance_range (0.497507, 0.498666);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.598109;
      rise_capacitance : 0.598109;
      rise_capacitance_range (0.486174, 0.598109);
      fall_capacitance : 0.59548;
      fall_capacitance_range (0.48625, 0.59548);
      max_transition : 320;
    }
  }
}
