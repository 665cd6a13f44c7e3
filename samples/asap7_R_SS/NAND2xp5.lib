/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_NAND2xp5) {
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

  cell (NAND2xp5_ASAP7_75t_R) {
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
      function : "(!A) + (!B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6718, 15.3762, 22.6588, 37.1292, 65.9968, 123.486, 238.551", \
            "13.4937, 17.2142, 24.5461, 39.0677, 67.9318, 125.434, 240.48", \
            "17.2395, 21.0086, 28.3474, 42.9024, 71.7972, 129.31, 244.384", \
            "23.2067, 28.1019, 35.9994, 50.6157, 79.5137, 137.089, 252.176", \
            "31.1602, 38.0389, 49.0876, 66.003, 95.0381, 152.72, 267.797", \
            "41.5748, 51.2072, 66.7267, 90.5069, 125.84, 183.922, 299.124", \
            "55.1541, 68.3119, 89.9496, 123.355, 173.022, 245.36, 361.757" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.9025, 23.8589, 39.5638, 71.0686, 134.334, 260.392, 512.502", \
            "16.1797, 23.8986, 39.5301, 71.0984, 134.219, 260.394, 512.472", \
            "18.1542, 25.4327, 40.4752, 71.1835, 134.225, 260.397, 512.516", \
            "24.002, 30.4341, 44.4687, 73.8584, 134.82, 260.343, 512.521", \
            "34.3488, 42.5057, 55.7358, 82.6817, 140.316, 261.654, 512.51", \
            "49.169, 60.3289, 78.1977, 105.987, 159.026, 273.48, 515.508", \
            "71.1152, 86.6152, 111.68, 149.16, 206.466, 311.976, 540.046" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.5173, 14.0041, 20.91, 34.6663, 62.0712, 116.755, 226.072", \
            "12.0194, 15.5523, 22.4715, 36.2472, 63.7028, 118.361, 227.7", \
            "14.7442, 18.4331, 25.41, 39.2128, 66.7033, 121.396, 230.743", \
            "18.8472, 23.3375, 31.0948, 45.0385, 72.5738, 127.291, 236.667", \
            "24.8069, 30.6522, 40.2605, 56.2332, 84.2188, 139.066, 248.479", \
            "32.6632, 40.9355, 53.8409, 74.0361, 106.504, 162.592, 272.108", \
            "42.6385, 54.3875, 72.6668, 100.094, 141.444, 206.953, 319.223" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8285, 19.8591, 33.8295, 61.9999, 117.538, 228.836, 451.68", \
            "13.0368, 19.9477, 33.8464, 61.9801, 117.688, 228.812, 451.673", \
            "14.1769, 20.8416, 34.4127, 62.067, 117.736, 228.896, 451.621", \
            "17.8799, 24.0673, 36.7874, 63.4267, 118.184, 228.804, 451.673", \
            "24.2786, 31.2884, 44.308, 68.7864, 121.735, 230.211, 451.642", \
            "36.0743, 44.0505, 58.689, 84.7264, 133.839, 237.933, 454.614", \
            "56.6292, 66.6612, 84.0659, 113.538, 165.424, 263.421, 470.8" \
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
            "10.9137, 14.7576, 22.1927, 36.578, 65.354, 122.896, 237.935", \
            "12.5791, 16.4788, 23.9471, 38.5597, 67.3181, 124.852, 239.9", \
            "16.1695, 20.0692, 27.6956, 42.2544, 71.157, 128.74, 243.79", \
            "21.3296, 26.7493, 35.0674, 49.9054, 78.8651, 136.488, 251.584", \
            "28.1565, 35.7629, 47.4903, 65.0262, 94.2776, 152.006, 267.166", \
            "36.9231, 47.5929, 64.0833, 88.7789, 124.804, 183.115, 298.417", \
            "48.3449, 62.7182, 85.7665, 120.442, 171.174, 244.281, 360.933" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.0656, 22.0405, 38.2307, 69.6034, 132.193, 258.063, 510.15", \
            "14.1821, 21.99, 38.1328, 69.5303, 132.048, 258.118, 510.159", \
            "16.1798, 23.2624, 38.7117, 69.4423, 132.058, 258.122, 510.123", \
            "22.5996, 28.7226, 42.0978, 71.3824, 132.487, 258.148, 510.131", \
            "32.404, 40.7507, 53.8915, 80.096, 137.844, 259.318, 510.133", \
            "46.5672, 58.211, 76.4311, 104.058, 156.711, 270.936, 513.046", \
            "68.1109, 84.0689, 109.285, 147.078, 204.517, 309.595, 537.431" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.464, 14.014, 20.9584, 34.7249, 62.1511, 116.785, 226.089", \
            "12.1105, 15.6986, 22.7149, 36.5426, 63.9511, 118.635, 227.938", \
            "15.4627, 19.2125, 26.2515, 40.1547, 67.5721, 122.308, 231.629", \
            "20.214, 25.3783, 33.4759, 47.3935, 74.9152, 129.668, 239.017", \
            "26.6807, 33.7953, 44.8782, 61.8109, 89.6031, 144.447, 253.829", \
            "35.214, 45.1271, 60.4409, 83.7388, 118.49, 174.141, 283.55", \
            "46.8194, 60.2618, 81.5163, 113.767, 161.498, 231.792, 343.23" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8372, 19.857, 33.8996, 61.9989, 117.684, 228.802, 451.676", \
            "13.0359, 19.881, 33.9025, 62.0114, 117.574, 228.878, 451.677", \
            "15.0716, 21.303, 34.5416, 62.1275, 117.483, 228.869, 451.674", \
            "20.407, 26.144, 38.3205, 64.2708, 117.952, 228.863, 451.677", \
            "28.1985, 35.8281, 48.8477, 72.4442, 123.332, 230.248, 451.65", \
            "41.2848, 50.9066, 66.9839, 93.7273, 140.97, 241.655, 454.831", \
            "62.1297, 74.9089, 95.6456, 128.949, 182.812, 277.798, 478.504" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44456;
      rise_capacitance : 0.44456;
      rise_capacitance_range (0.35836, 0.44456);
      fall_capacitance : 0.438463;
      fall_capacitance_range (0.349329, 0.438463);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.477649;
      rise_capacitance : 0.476684;
      rise_capacitance_range (0.273795, 0.476684);
      fall_capacitance : 0.477649;
      fall_capacitance_range (0.282963, 0.477649);
      max_transition : 320;
    }
  }
}
