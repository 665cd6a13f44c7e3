/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_AND2x2) {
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
            "30.3922, 36.3562, 46.7877, 66.4726, 105.138, 182.142, 335.979", \
            "32.1064, 38.0473, 48.523, 68.1967, 106.88, 183.843, 337.708", \
            "35.6098, 41.5505, 52.0207, 71.6706, 110.38, 187.387, 341.232", \
            "42.4745, 48.4012, 58.8823, 78.6522, 117.285, 194.299, 348.168", \
            "53.1368, 59.2208, 69.8422, 89.6889, 128.376, 205.378, 359.249", \
            "68.0781, 74.4533, 85.2381, 105.075, 143.997, 221.024, 374.855", \
            "88.4646, 95.574, 106.738, 126.679, 165.417, 242.6, 396.493" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.7249, 29.866, 50.0838, 91.7021, 175.313, 344.206, 682.588", \
            "19.6177, 29.7247, 50.4378, 91.714, 175.398, 344.227, 682.613", \
            "19.6786, 29.9594, 50.4916, 91.6766, 175.334, 344.185, 682.598", \
            "20.1008, 29.9069, 50.5951, 91.4021, 175.35, 344.244, 682.597", \
            "21.6518, 31.5638, 51.3384, 92.3417, 175.723, 344.231, 682.61", \
            "24.9366, 34.1196, 53.5448, 93.611, 176.406, 344.763, 682.773", \
            "30.7852, 39.392, 57.4858, 96.0371, 177.939, 345.528, 683.38" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.7465, 35.8586, 44.4573, 60.1168, 90.6039, 151.058, 271.756", \
            "32.513, 37.6212, 46.2292, 61.9398, 92.3717, 152.841, 273.545", \
            "36.1453, 41.2541, 49.8754, 65.5745, 96.051, 156.509, 277.221", \
            "43.5093, 48.6128, 57.2393, 73.0022, 103.457, 163.943, 284.688", \
            "55.5027, 60.8648, 69.7062, 85.565, 116.072, 176.56, 297.315", \
            "71.7074, 77.5193, 86.9487, 103.212, 133.836, 194.274, 315.001", \
            "92.8492, 99.4258, 109.586, 126.594, 157.324, 217.881, 338.6" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.3303, 23.9689, 38.7823, 68.3281, 128.272, 249.99, 494.161", \
            "16.384, 23.9175, 38.7327, 68.7875, 128.408, 249.978, 494.14", \
            "16.3601, 23.9447, 38.7973, 68.6811, 128.447, 249.961, 494.175", \
            "16.5592, 24.0592, 38.7186, 68.8164, 128.557, 249.884, 494.163", \
            "18.8795, 25.9141, 40.2366, 69.678, 128.843, 250.076, 494.169", \
            "22.9437, 29.7687, 43.4006, 71.5658, 130.45, 250.687, 494.398", \
            "29.2014, 35.8787, 49.1234, 76.0832, 133.175, 252.363, 495.144" \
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
            "30.7859, 36.7468, 47.2239, 66.8761, 105.555, 182.602, 336.466", \
            "32.3175, 38.2815, 48.7541, 68.4119, 107.14, 184.155, 338.033", \
            "35.1866, 41.1434, 51.6254, 71.3035, 110.013, 187.056, 340.929", \
            "40.6117, 46.5885, 57.0684, 76.8662, 115.502, 192.558, 346.441", \
            "49.511, 55.6063, 66.263, 86.0964, 124.831, 201.897, 355.793", \
            "62.5867, 69.1199, 79.9388, 99.8942, 138.743, 215.799, 369.703", \
            "80.6902, 87.8657, 99.2696, 119.472, 158.265, 235.406, 389.288" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.5323, 29.8821, 50.4727, 91.6482, 175.256, 344.227, 682.574", \
            "19.5515, 29.9591, 50.4819, 91.6839, 175.373, 344.157, 682.608", \
            "19.577, 29.9373, 50.4297, 91.6475, 175.315, 344.209, 682.584", \
            "20.0875, 30.1525, 50.288, 91.5805, 175.315, 344.228, 682.587", \
            "21.2852, 31.1499, 50.9063, 92.0748, 175.584, 344.233, 682.6", \
            "23.8369, 33.626, 53.0621, 93.3456, 176.244, 344.631, 682.742", \
            "28.8382, 38.0948, 56.6983, 95.8046, 177.682, 345.22, 683.123" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "32.1935, 37.3453, 46.004, 61.7558, 92.256, 152.766, 273.53", \
            "34.027, 39.1794, 47.8349, 63.6002, 94.0866, 154.622, 275.385", \
            "37.7517, 42.8998, 51.5697, 67.3272, 97.8444, 158.387, 279.157", \
            "45.2694, 50.4028, 59.0923, 74.9129, 105.434, 165.971, 286.763", \
            "58.0044, 63.3295, 72.1538, 88.0317, 118.623, 179.177, 299.987", \
            "75.3869, 81.2111, 90.6767, 106.843, 137.531, 198.064, 318.873", \
            "98.3225, 104.859, 115.032, 131.99, 162.749, 223.316, 344.099" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.698, 24.1545, 39.105, 68.7807, 128.749, 250.028, 494.311", \
            "16.6902, 24.2281, 39.0406, 68.8259, 128.732, 250.067, 494.301", \
            "16.6894, 24.2138, 39.1111, 68.6895, 128.671, 250.099, 494.285", \
            "16.776, 24.2555, 38.9386, 69.0843, 128.744, 250.039, 494.326", \
            "18.802, 25.8355, 40.2562, 69.5826, 128.94, 250.236, 494.356", \
            "22.7581, 29.7108, 43.3398, 71.4967, 130.309, 250.814, 494.499", \
            "28.8523, 35.47, 48.7578, 75.907, 133.004, 252.285, 495.24" \
          );
        }

      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.465325;
      rise_capacitance : 0.464981;
      rise_capacitance_range (0.278362, 0.464981);
      fall_capacitance : 0.465325;
      fall_capacitance_range (0.287189, 0.465325);
      max_transition : 320;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.455878;
      rise_capacitance : 0.455878;
      rise_capacitance_range (0.357071, 0.455878);
      fall_capacitance : 0.444873;
      fall_capacitance_range (0.346881, 0.444873);
      max_transition : 320;
    }
  }
}
