/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_NOR2xp33) {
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

  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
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
      max_capacitance : 23.04;
      function : "!A * !B";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.54887, 10.4256, 16.0442, 27.2436, 49.5858, 94.0362, 183.009", \
            "8.79641, 11.6616, 17.3144, 28.5969, 50.9419, 95.3649, 184.359", \
            "10.6291, 13.9511, 19.7892, 31.0878, 53.4422, 97.9663, 186.959", \
            "13.2243, 17.2947, 24.1654, 36.0098, 58.5038, 103.07, 192.089", \
            "16.5661, 21.8969, 30.4764, 44.5584, 68.4353, 113.18, 202.321", \
            "20.6812, 27.7703, 39.1008, 56.8729, 85.3605, 133.306, 222.705", \
            "25.5844, 35.0714, 50.126, 73.5128, 109.577, 166.886, 262.956" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3641, 16.5735, 28.7862, 53.4939, 102.284, 199.969, 395.723", \
            "10.9841, 16.8181, 28.886, 53.5909, 102.086, 200.006, 395.734", \
            "12.6956, 18.2567, 30.0764, 53.9136, 102.381, 199.917, 395.764", \
            "16.0993, 21.9142, 33.0847, 56.1541, 103.569, 200.181, 395.764", \
            "21.6989, 28.1165, 40.2434, 62.6013, 108.021, 202.758, 396.071", \
            "30.9716, 38.7158, 52.6383, 76.778, 121.923, 212.623, 401.414", \
            "45.5953, 55.3741, 72.2419, 100.643, 150.021, 239.77, 421.543" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.89346, 10.5403, 15.7486, 26.0842, 46.7096, 87.8139, 169.857", \
            "9.51851, 12.1847, 17.415, 27.7777, 48.4019, 89.5215, 171.573", \
            "12.3602, 15.4593, 20.7893, 31.1683, 51.8118, 92.959, 175.025", \
            "16.2608, 20.3609, 27.0826, 37.9824, 58.6591, 99.8426, 181.937", \
            "21.5824, 27.0598, 36.0353, 50.166, 72.3474, 113.61, 195.754", \
            "28.9049, 36.1827, 48.1888, 67.0856, 96.1745, 141.12, 223.429", \
            "39.2906, 48.9128, 64.8, 90.1421, 129.092, 188.192, 278.637" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.8419, 15.1121, 25.8186, 47.2205, 89.949, 175.686, 346.441", \
            "10.5945, 15.6084, 25.9759, 47.1719, 90.0071, 175.686, 346.434", \
            "12.9173, 17.6558, 27.4896, 47.9954, 90.0088, 175.679, 346.406", \
            "17.2355, 22.4531, 31.8209, 51.1315, 91.6368, 175.752, 346.459", \
            "23.6771, 30.2083, 41.1739, 60.474, 98.7068, 179.299, 346.731", \
            "33.5494, 42.035, 55.6762, 78.6592, 117.323, 193.564, 354.145", \
            "49.4813, 59.9942, 77.8285, 106.735, 153.323, 230.829, 383.089" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.52001, 10.4184, 16.0854, 27.3725, 49.6109, 94.1373, 183.1", \
            "9.03393, 11.9741, 17.6723, 28.9572, 51.343, 95.7861, 184.768", \
            "11.4139, 15.0186, 20.8962, 32.2155, 54.6401, 99.0761, 188.08", \
            "14.5248, 19.2985, 26.844, 38.7494, 61.2412, 105.759, 194.776", \
            "18.4955, 24.9097, 34.9723, 50.4828, 74.4676, 119.113, 208.175", \
            "23.5945, 31.9933, 45.4988, 66.2416, 97.739, 145.924, 235.047", \
            "29.9805, 40.9959, 58.7738, 86.5997, 128.789, 192.176, 288.849" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2998, 16.4417, 28.7535, 53.2381, 102.395, 199.934, 395.75", \
            "11.2932, 17.0731, 28.7535, 53.4377, 102.254, 200.035, 395.77", \
            "13.9686, 19.1989, 30.5658, 54.0001, 102.189, 200.058, 395.686", \
            "18.2272, 24.5574, 34.9006, 57.1494, 103.849, 200.095, 395.746", \
            "24.365, 32.1102, 45.0161, 67.1017, 110.712, 203.563, 395.895", \
            "33.8528, 43.6675, 59.7273, 86.3725, 129.995, 218.16, 403.117", \
            "49.0023, 61.487, 82.274, 115.443, 168.154, 256.916, 432.842" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.28104, 10.0303, 15.3499, 25.8719, 46.3608, 87.3826, 169.42", \
            "8.81894, 11.5877, 16.9292, 27.5357, 48.0612, 89.1038, 171.146", \
            "11.2391, 14.6581, 20.1746, 30.7422, 51.4475, 92.5306, 174.597", \
            "14.5074, 19.0483, 26.1876, 37.3609, 58.2117, 99.3742, 181.488", \
            "18.961, 25.0206, 34.5426, 49.1959, 71.7203, 113.08, 195.268", \
            "25.0544, 33.0829, 45.9137, 65.4652, 95.1577, 140.481, 222.874", \
            "33.4943, 44.1231, 61.1526, 87.6148, 127.38, 187.133, 277.981" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.38968, 13.8142, 24.6861, 46.4292, 88.8073, 174.225, 344.92", \
            "9.1943, 14.2445, 24.7506, 46.4417, 88.7515, 174.209, 344.918", \
            "11.679, 16.2118, 26.0619, 46.8555, 88.8672, 174.172, 344.949", \
            "15.8, 21.1239, 30.3728, 49.5864, 90.5608, 174.15, 344.985", \
            "21.8828, 28.5221, 39.9014, 58.8974, 97.3381, 177.609, 345.21", \
            "31.3595, 40.1339, 54.2806, 77.3886, 115.985, 191.894, 352.615", \
            "46.7292, 57.802, 76.371, 105.44, 152.036, 229.407, 381.474" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.35737;
      rise_capacitance : 0.356444;
      rise_capacitance_range (0.294657, 0.356444);
      fall_capacitance : 0.35737;
      fall_capacitance_range (0.294035, 0.35737);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.387564;
      rise_capacitance : 0.387564;
      rise_capacitance_range (0.217749, 0.387564);
      fall_capacitance : 0.385648;
      fall_capacitance_range (0.216601, 0.385648);
      max_transition : 320;
    }
  }
}
