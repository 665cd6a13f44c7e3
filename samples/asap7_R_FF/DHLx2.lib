/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_DHLx2) {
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

  cell (DHLx2_ASAP7_75t_R) {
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
            "29.4241, 32.2349, 36.9949, 45.3884, 61.1543, 92.2404, 154.108", \
            "31.0401, 33.8486, 38.612, 47.0014, 62.7398, 93.8457, 155.707", \
            "33.8686, 36.6785, 41.4439, 49.8214, 65.6222, 96.6728, 158.554", \
            "37.8003, 40.6096, 45.3802, 53.7573, 69.5053, 100.597, 162.475", \
            "43.1464, 45.9641, 50.7292, 59.0996, 74.8511, 105.893, 167.806", \
            "49.9645, 52.8056, 57.564, 65.9731, 81.7428, 112.76, 174.645", \
            "58.3379, 61.1441, 65.9144, 74.3095, 90.0625, 121.15, 183.013" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.61463, 14.1195, 22.6239, 39.6044, 73.6288, 142.96, 282.657", \
            "9.62392, 14.1118, 22.6594, 39.6198, 73.4104, 142.934, 282.613", \
            "9.62154, 14.0295, 22.5067, 39.3164, 73.8504, 142.985, 282.66", \
            "9.60507, 14.0288, 22.4232, 39.6116, 73.4552, 142.989, 282.659", \
            "9.62121, 14.0621, 22.4591, 39.5614, 73.8116, 142.815, 282.6", \
            "9.58273, 14.0291, 22.4951, 39.4155, 73.7713, 142.717, 282.598", \
            "9.56997, 14.0713, 22.5337, 39.2978, 73.4432, 142.992, 282.608" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "28.3884, 31.2655, 35.911, 43.7751, 58.0881, 85.7981, 140.976", \
            "30.0005, 32.8777, 37.5227, 45.3886, 59.6902, 87.4463, 142.574", \
            "32.8594, 35.7369, 40.3796, 48.2445, 62.5582, 90.2773, 145.448", \
            "37.0869, 39.9667, 44.6154, 52.4873, 66.8018, 94.5449, 149.673", \
            "42.9239, 45.7948, 50.4473, 58.3194, 72.5842, 100.409, 155.519", \
            "50.8325, 53.7258, 58.3892, 66.2971, 80.6138, 108.33, 163.481", \
            "61.1544, 64.0881, 68.79, 76.7223, 91.0548, 118.847, 173.969" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.57262, 13.2981, 20.4735, 34.2745, 62.5585, 119.831, 235.493", \
            "9.57001, 13.2999, 20.4364, 34.2183, 62.6463, 119.899, 235.569", \
            "9.5772, 13.3024, 20.384, 34.2826, 62.5657, 119.905, 235.458", \
            "9.61367, 13.3389, 20.4775, 34.2526, 62.5733, 119.91, 235.581", \
            "9.69291, 13.4045, 20.4572, 34.2252, 62.7768, 119.849, 235.603", \
            "9.91642, 13.6138, 20.6115, 34.4522, 62.5798, 119.668, 235.583", \
            "10.4133, 14.02, 21.0487, 34.6317, 62.7737, 119.85, 235.575" \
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
            "18.9635, 21.7976, 26.5862, 34.9742, 50.7714, 81.796, 143.718", \
            "20.0089, 22.8398, 27.628, 36.0182, 51.8177, 82.8853, 144.742", \
            "22.0149, 24.8459, 29.6312, 38.0288, 53.8328, 84.8631, 146.785", \
            "25.4071, 28.2984, 33.1509, 41.5982, 57.413, 88.4755, 150.383", \
            "30.4796, 33.4788, 38.4278, 46.965, 62.7954, 93.959, 155.861", \
            "37.3843, 40.6092, 45.7829, 54.4205, 70.3481, 101.434, 163.433", \
            "46.0333, 49.7553, 55.3918, 64.372, 80.3596, 111.501, 173.472" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.64751, 14.0723, 22.6523, 39.5679, 73.8368, 142.779, 282.639", \
            "9.66801, 14.078, 22.5077, 39.5876, 73.8358, 142.926, 282.539", \
            "9.70451, 14.1304, 22.6183, 39.5992, 73.8349, 142.897, 282.615", \
            "10.1537, 14.5441, 22.7969, 39.9111, 73.9469, 142.872, 282.611", \
            "10.945, 15.3449, 23.5563, 40.1266, 74.0731, 143.143, 282.687", \
            "12.6045, 16.858, 24.9968, 41.1126, 74.6135, 143.253, 282.849", \
            "15.3277, 19.798, 27.4771, 43.2907, 76.002, 143.966, 283.209" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.6697, 24.5518, 29.2405, 37.0833, 51.3942, 79.1541, 134.295", \
            "22.8455, 25.7284, 30.4163, 38.2574, 52.5857, 80.3034, 135.488", \
            "25.1755, 28.052, 32.7412, 40.5919, 54.9196, 82.6167, 137.824", \
            "29.3415, 32.2811, 37.0251, 44.9114, 59.217, 87.0233, 142.178", \
            "35.7189, 38.8036, 43.7304, 51.7635, 66.1547, 93.9797, 149.19", \
            "45.138, 48.4941, 53.71, 61.9931, 76.5206, 104.345, 159.606", \
            "58.9153, 62.7017, 68.4347, 77.1384, 91.9614, 119.845, 175.049" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.58298, 13.3457, 20.4671, 34.4108, 62.6757, 119.876, 235.545", \
            "9.57134, 13.3805, 20.427, 34.4434, 62.4156, 119.878, 235.471", \
            "9.58179, 13.3773, 20.4789, 34.3645, 62.3783, 119.851, 235.52", \
            "10.035, 13.8319, 20.9267, 34.6386, 62.9119, 119.916, 235.454", \
            "11.0263, 14.7789, 21.7009, 35.2647, 62.8645, 120.142, 235.593", \
            "12.6635, 16.5751, 23.407, 36.5897, 63.9632, 120.461, 235.834", \
            "15.4317, 19.3505, 26.1715, 38.9845, 65.8484, 121.524, 236.402" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.510227;
      rise_capacitance : 0.510227;
      rise_capacitance_range (0.508721, 0.510227);
      fall_capacitance : 0.509725;
      fall_capacitance_range (0.508466, 0.509725);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15, 15.5, 21.0625, 41.9375, 81.9375, 161.938, 321.938" \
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
            "20.5469, 21.1719, 23.4219, 41.9219, 81.9219, 161.922, 321.922" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.594665;
      rise_capacitance : 0.594665;
      rise_capacitance_range (0.486579, 0.594665);
      fall_capacitance : 0.592869;
      fall_capacitance_range (0.486879, 0.592869);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.73438, 0.978831, -2.26009, -7.13547, -14.0169, -23.3133, -35.095", \
            "3.82251, 2.0129, -1.22602, -6.1014, -12.9828, -22.2792, -34.3336", \
            "6.11158, 4.24889, 0.918562, -4.03358, -10.979, -20.458, -33.1578", \
            "9.98889, 8.1887, 4.73585, -0.445379, -7.66618, -17.405, -30.6221", \
            "15.7669, 13.9141, 10.4613, 5.28003, -2.2207, -12.4593, -26.284", \
            "23.4457, 21.5929, 18.194, 13.0753, 5.69956, -4.71504, -19.3523", \
            "32.8377, 31.0474, 27.711, 22.8423, 15.7791, 5.61448, -8.89776" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.2031, 11.9531, 10.5156, 9.20313, 9.22569, 12.0217, 18.9702", \
            "14.3906, 13.1406, 11.7031, 10.3221, 9.95721, 12.3685, 18.4937", \
            "16.7031, 15.4531, 13.9531, 12.3811, 11.1459, 12.6833, 17.0618", \
            "20.8906, 19.6406, 17.9531, 16.1008, 13.8323, 13.4438, 15.5256", \
            "27.2031, 25.8281, 24.0156, 21.8157, 19.1313, 15.5897, 14.9072", \
            "36.5781, 35.0781, 33.0156, 30.5032, 27.3341, 23.1831, 17.5054", \
            "50.3281, 48.7656, 46.5156, 43.6282, 40.0841, 35.4956, 29.3438" \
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
            "0.504614, 2.09263, 5.27029, 10.0376, 16.6415, 25.4919, 37.73", \
            "-0.581589, 1.05679, 4.18875, 8.95604, 15.6099, 24.5592, 36.8491", \
            "-2.73734, -1.0125, 2.22969, 7.07115, 13.848, 22.9969, 35.5243", \
            "-6.26646, -4.45914, -1.07965, 4.00955, 11.0548, 20.5395, 33.4569", \
            "-11.2555, -9.44817, -6.06868, -0.874694, 6.55713, 16.5836, 30.1256", \
            "-17.6383, -15.831, -12.4515, -7.31929, 0.0464904, 10.4996, 24.9047", \
            "-25.1626, -23.3803, -20.0008, -15.0283, -7.81317, 2.42178, 17.0616" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-7.38265, -6.47476, -5.56687, -4.34669, -2.44063, 0.767689, 5.9653", \
            "-8.55497, -7.64708, -6.65271, -5.38686, -3.4808, -0.300017, 4.89759", \
            "-10.8567, -9.81257, -8.6795, -7.26245, -5.25281, -2.11388, 3.08373", \
            "-14.2232, -13.1791, -11.8348, -10.1882, -8.00432, -4.8654, 0.136122", \
            "-19.2051, -18.013, -16.5319, -14.5723, -12.0038, -8.47331, -3.37913", \
            "-26.4249, -25.1317, -23.5031, -21.372, -18.4685, -14.5156, -8.88888", \
            "-37.1687, -35.8011, -34.0897, -31.8201, -28.8652, -24.7436, -18.8986" \
          );
        }

      }
    }
  }
}
