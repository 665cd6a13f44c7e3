/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_TT_AND2x2) {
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

  cell (AND2x2_ASAP7_75t_R) {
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
      function : "B * A";
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.6376, 24.3655, 30.8564, 42.9108, 66.5013, 113.456, 207.149", \
            "22.2942, 26.0142, 32.5043, 44.5544, 68.2446, 115.104, 208.833", \
            "25.6623, 29.3761, 35.8606, 47.9637, 71.6305, 118.518, 212.219", \
            "31.3065, 35.0833, 41.6388, 53.7697, 77.4508, 124.341, 218.08", \
            "39.1706, 43.0641, 49.693, 61.9139, 85.6191, 132.617, 226.333", \
            "49.7855, 53.9043, 60.673, 72.8361, 96.5718, 143.704, 237.438", \
            "63.3274, 68.0509, 75.2529, 87.5354, 111.147, 158.07, 252.005" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.3097, 18.5986, 31.1817, 56.2532, 107.502, 210.343, 416.768", \
            "12.3783, 18.5792, 31.199, 56.2999, 107.43, 210.373, 416.803", \
            "12.4017, 18.7034, 30.9286, 56.6747, 107.418, 210.333, 416.76", \
            "13.0288, 19.2488, 31.6004, 56.8518, 107.567, 210.387, 416.818", \
            "14.456, 20.2526, 32.2186, 57.0667, 107.976, 210.519, 416.845", \
            "17.0115, 22.4899, 33.9345, 58.1677, 108.453, 210.894, 417.223", \
            "21.2332, 26.6478, 37.1127, 60.0391, 109.438, 211.547, 417.563" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.185, 23.4794, 29.0615, 39.2587, 59.1545, 98.5404, 177.2", \
            "21.9836, 25.2881, 30.869, 41.0791, 60.9718, 100.361, 179.022", \
            "25.7032, 28.9997, 34.5834, 44.8037, 64.703, 104.1, 182.775", \
            "32.4472, 35.7748, 41.419, 51.6689, 71.5561, 110.979, 189.689", \
            "42.226, 45.8691, 51.7606, 62.1498, 82.1001, 121.529, 200.205", \
            "55.7656, 59.7913, 66.117, 76.7609, 96.7582, 136.221, 214.891", \
            "74.2888, 78.8995, 85.8942, 97.1244, 117.17, 156.52, 235.255" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.3342, 15.3338, 25.1744, 44.9109, 84.9496, 165.065, 326.403", \
            "10.3691, 15.3388, 25.0762, 44.9314, 84.947, 165.066, 326.396", \
            "10.3859, 15.3615, 25.0776, 44.8363, 84.9176, 164.955, 326.371", \
            "11.1338, 15.9102, 25.4148, 44.9614, 84.7006, 164.915, 326.42", \
            "13.156, 17.7817, 26.8637, 46.0657, 85.5155, 165.304, 326.384", \
            "16.1945, 20.6946, 29.5306, 47.9651, 86.6154, 165.696, 326.732", \
            "20.6283, 25.1629, 33.6239, 51.5124, 88.6022, 167.068, 327.249" \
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
            "20.8276, 24.5572, 31.0382, 43.1285, 66.7878, 113.657, 207.4", \
            "22.1523, 25.8665, 32.358, 44.4347, 68.0429, 115.012, 208.719", \
            "24.6975, 28.4205, 34.9131, 46.9914, 70.6074, 117.58, 211.289", \
            "29.0399, 32.8281, 39.3866, 51.5346, 75.2117, 122.098, 215.862", \
            "35.6437, 39.5277, 46.233, 58.44, 82.1872, 129.111, 222.885", \
            "44.8199, 48.973, 55.8363, 68.1103, 91.9049, 138.886, 232.653", \
            "56.4609, 61.1596, 68.4842, 81.0234, 104.684, 151.647, 245.482" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.332, 18.6175, 30.8689, 56.6633, 107.4, 210.372, 416.793", \
            "12.3522, 18.5021, 31.16, 56.2415, 107.505, 210.333, 416.786", \
            "12.4178, 18.717, 31.2182, 56.2865, 107.507, 210.305, 416.797", \
            "12.8492, 18.9677, 31.4372, 56.762, 107.603, 210.317, 416.757", \
            "13.8947, 19.9429, 32.1263, 57.2282, 107.737, 210.538, 416.845", \
            "15.9427, 21.9007, 33.4833, 57.7465, 108.454, 210.824, 417", \
            "19.5731, 25.2619, 36.4602, 59.7696, 109.547, 211.444, 417.334" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.2235, 24.5404, 30.143, 40.3645, 60.2653, 99.7073, 178.37", \
            "23.0906, 26.4019, 32.0024, 42.2324, 62.1728, 101.589, 180.265", \
            "26.8984, 30.2032, 35.819, 46.0481, 65.98, 105.431, 184.115", \
            "33.9708, 37.2948, 42.9482, 53.2141, 73.1452, 112.581, 191.292", \
            "44.5011, 48.1001, 53.9589, 64.3501, 84.2888, 123.773, 202.49", \
            "59.1225, 63.1097, 69.4164, 79.9979, 99.9916, 139.463, 218.204", \
            "79.1989, 83.7525, 90.7062, 101.786, 121.901, 161.274, 240.006" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.5143, 15.4238, 25.2612, 44.8494, 84.9206, 165.083, 326.379", \
            "10.5321, 15.4448, 25.1946, 44.8906, 84.9603, 165.13, 326.473", \
            "10.5145, 15.4818, 25.3289, 44.8738, 84.8078, 165.114, 326.451", \
            "11.1448, 15.8691, 25.4284, 45.0081, 84.8258, 164.935, 326.457", \
            "13.0088, 17.6423, 26.7039, 45.9788, 85.2163, 165.337, 326.488", \
            "15.9154, 20.3414, 29.3141, 47.9451, 86.4669, 165.81, 326.713", \
            "20.4794, 24.911, 33.1013, 51.1272, 88.5456, 166.91, 327.18" \
          );
        }

      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515173;
      rise_capacitance : 0.515173;
      rise_capacitance_range (0.292581, 0.515173);
      fall_capacitance : 0.51434;
      fall_capacitance_range (0.301836, 0.51434);
      max_transition : 320;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.495116;
      rise_capacitance : 0.495116;
      rise_capacitance_range (0.388219, 0.495116);
      fall_capacitance : 0.489867;
      fall_capacitance_range (0.37844, 0.489867);
      max_transition : 320;
    }
  }
}
