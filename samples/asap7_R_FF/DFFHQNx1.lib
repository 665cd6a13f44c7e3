/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_DFFHQNx1) {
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
            "35.0646, 38.4838, 44.0621, 53.3601, 69.6161, 100.624, 161.933", \
            "36.6697, 40.0868, 45.6624, 54.963, 71.2474, 102.215, 163.533", \
            "39.5391, 42.956, 48.5333, 57.8249, 74.0973, 105.037, 166.389", \
            "43.7105, 47.1321, 52.7092, 62.0142, 78.2638, 109.279, 170.598", \
            "49.3514, 52.7674, 58.3519, 67.6304, 83.9013, 114.906, 176.221", \
            "56.834, 60.2633, 65.8449, 75.13, 91.4274, 122.317, 183.719", \
            "66.3844, 69.8079, 75.3864, 84.6895, 100.932, 131.922, 193.302" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8819, 17.7387, 26.5669, 42.9093, 75.6021, 142.304, 277.893", \
            "12.8884, 17.7602, 26.4348, 42.9117, 75.4907, 142.282, 277.896", \
            "12.8932, 17.7803, 26.5058, 42.6971, 75.7549, 142.15, 277.896", \
            "12.8888, 17.799, 26.548, 43.0313, 75.6375, 142.31, 277.865", \
            "12.8979, 17.7453, 26.6049, 42.8814, 75.4199, 142.295, 277.896", \
            "12.9021, 17.7896, 26.4669, 42.7406, 75.4766, 142.149, 277.912", \
            "12.8869, 17.7847, 26.4649, 42.9742, 75.442, 142.38, 277.874" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.9648, 37.6819, 43.6568, 52.7951, 68.0755, 96.2607, 151.308", \
            "35.5872, 39.3029, 45.277, 54.4221, 69.7009, 97.8619, 152.957", \
            "38.5633, 42.2811, 48.2537, 57.4009, 72.6741, 100.866, 155.917", \
            "42.9839, 46.691, 52.6595, 61.8033, 77.1215, 105.247, 160.334", \
            "48.9052, 52.6206, 58.586, 67.7315, 83.0154, 111.216, 166.274", \
            "56.8706, 60.5631, 66.5369, 75.6516, 90.9627, 119.047, 174.188", \
            "67.1773, 70.866, 76.8247, 85.9764, 101.234, 129.439, 184.544" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.4415, 18.0343, 25.6582, 39.7076, 67.0049, 121.945, 235.333", \
            "13.4295, 18.0126, 25.6722, 39.4097, 67.0042, 121.792, 235.172", \
            "13.4625, 18.0247, 25.6862, 39.4648, 67.0312, 121.918, 235.338", \
            "13.4387, 17.9825, 25.674, 39.5778, 66.5527, 122.008, 235.275", \
            "13.4877, 18.0244, 25.6044, 39.5932, 66.993, 121.907, 235.349", \
            "13.5137, 18.1092, 25.6724, 39.4285, 66.7077, 121.654, 235.317", \
            "13.6682, 18.2337, 25.8452, 39.5934, 66.4289, 121.659, 235.26" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.511826;
      rise_capacitance : 0.511826;
      rise_capacitance_range (0.510009, 0.511826);
      fall_capacitance : 0.511032;
      fall_capacitance_range (0.509542, 0.511032);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.0787, 20.3287, 21.6412, 41.9537, 81.9537, 161.954, 321.954" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.7038, 18.2975, 21.3565, 40.0259, 80.0555, 160.008, 320.008" \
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
            "25.5469, 25.7969, 27.2969, 41.9219, 81.9219, 161.922, 321.922" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.2043, 14.9902, 20.0262, 40.0621, 80.0356, 160.009, 320.045" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.604634;
      rise_capacitance : 0.604634;
      rise_capacitance_range (0.497384, 0.604634);
      fall_capacitance : 0.603788;
      fall_capacitance_range (0.498149, 0.603788);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.38305, 5.09867, 3.58351, 1.7917, -0.351125, -2.92869, -5.62847", \
            "7.38039, 6.07019, 4.52745, 2.71065, 0.54282, -2.09297, -4.88609", \
            "9.14723, 7.72332, 6.02111, 4.09994, 1.89632, -0.764464, -3.6553", \
            "11.5427, 10.0102, 8.0386, 5.88668, 3.57623, 0.886765, -2.00407", \
            "14.8874, 13.2543, 10.9792, 8.39787, 5.78388, 2.90312, -0.0774366", \
            "19.3624, 17.607, 15.0738, 12.1097, 8.95981, 5.60525, 2.43133", \
            "25.1344, 23.3181, 20.5692, 17.2917, 13.7398, 9.99587, 6.25113" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.593, -0.0516292, -3.33679, -8.1001, -14.2707, -21.8485, -30.8335", \
            "2.72675, 1.08212, -2.13926, -6.90257, -13.1247, -20.8004, -29.825", \
            "4.90138, 3.21645, 0.098955, -4.66436, -11.0901, -19.0592, -28.3644", \
            "8.48382, 6.73088, 3.66514, -1.04989, -7.74403, -16.1764, -26.0676", \
            "13.7434, 11.9492, 8.79483, 4.18835, -2.5058, -11.444, -22.1628", \
            "21.4917, 19.6725, 16.4084, 11.8019, 5.16022, -4.08717, -15.7107", \
            "32.8482, 30.9894, 27.625, 22.7483, 16.1066, 6.62301, -5.97654" \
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
            "-2.87974, -2.06202, -0.958962, 0.429428, 2.26826, 4.39964, 6.48373", \
            "-3.8295, -3.01178, -1.90872, -0.44238, 1.39645, 3.59246, 5.77453", \
            "-5.09094, -4.2198, -3.11675, -1.68688, 0.124661, 2.32067, 4.591", \
            "-6.85747, -5.81953, -4.59657, -3.11191, -1.30037, 0.80338, 3.07371", \
            "-9.12908, -8.03698, -6.6384, -4.99128, -3.03584, -0.879479, 1.39085", \
            "-12.1125, -10.8793, -9.43321, -7.62392, -5.46421, -3.10814, -0.837812", \
            "-15.6664, -14.4332, -12.9305, -11.2104, -9.0757, -6.66682, -4.10794" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8.01205, 9.58682, 12.4753, 16.3844, 21.603, 28.1313, 36.02", \
            "6.91689, 8.49166, 11.3801, 15.3873, 20.6762, 27.3217, 35.2104", \
            "5.70466, 7.27943, 10.2254, 14.2325, 19.5957, 26.2412, 34.2471", \
            "4.14574, 5.72051, 8.81634, 12.9568, 18.4458, 25.1866, 33.1925", \
            "1.80456, 3.37933, 6.67653, 11.1663, 17.079, 24.2264, 32.6205", \
            "-2.10415, -0.655435, 2.82796, 7.90181, 14.6316, 22.5783, 31.7111", \
            "-7.93962, -6.78529, -3.55875, 1.92601, 9.89854, 19.1204, 29.5629" \
          );
        }

      }
    }
  }
}
