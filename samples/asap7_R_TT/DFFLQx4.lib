/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_TT_DFFLQx4) {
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

  cell (DFFLQx4_ASAP7_75t_R) {
    area : 0.3645;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 184.32;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "78.677, 82.4246, 88.7541, 100.752, 124.413, 171.51, 265.575", \
            "80.5297, 84.2711, 90.6125, 102.578, 126.236, 173.345, 267.451", \
            "84.3166, 88.0621, 94.4017, 106.369, 130.02, 177.135, 271.24", \
            "91.457, 95.2015, 101.535, 113.502, 137.169, 184.279, 278.388", \
            "102.549, 106.275, 112.605, 124.587, 148.302, 195.326, 289.413", \
            "117.788, 121.474, 127.813, 139.791, 163.49, 210.572, 304.654", \
            "138.276, 142.012, 148.318, 160.297, 183.98, 231.066, 325.152" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "14.0563, 19.6936, 31.4119, 56.5633, 107.878, 211.911, 420.812", \
            "14.0449, 19.6853, 31.4916, 56.7031, 107.991, 212.003, 420.776", \
            "14.0321, 19.6865, 31.4069, 56.7032, 107.982, 212.004, 420.779", \
            "14.068, 19.6856, 31.5155, 56.6441, 107.949, 211.997, 420.756", \
            "14.0504, 19.5773, 31.503, 56.818, 107.921, 212.008, 420.809", \
            "13.9545, 19.4579, 31.2003, 56.6631, 108.065, 212.03, 420.802", \
            "13.9914, 19.5315, 31.2077, 56.4368, 107.95, 211.989, 420.8" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "70.5688, 73.8891, 79.5103, 89.7306, 109.627, 149.085, 227.964", \
            "72.4336, 75.7563, 81.3693, 91.592, 111.492, 150.949, 229.816", \
            "76.2275, 79.552, 85.1704, 95.3757, 115.294, 154.773, 233.633", \
            "83.4302, 86.7531, 92.3583, 102.584, 122.466, 161.984, 240.837", \
            "94.8432, 98.1699, 103.787, 113.994, 133.909, 173.388, 252.248", \
            "110.905, 114.218, 119.821, 130.059, 149.928, 189.427, 268.306", \
            "132.902, 136.228, 141.841, 152.071, 171.976, 211.428, 290.314" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "11.6359, 16.2591, 25.8267, 45.5439, 85.2787, 166.298, 329.367", \
            "11.6329, 16.2456, 25.7433, 45.5495, 85.2781, 166.335, 329.331", \
            "11.6226, 16.2519, 25.7585, 45.3965, 85.2905, 166.349, 329.421", \
            "11.6068, 16.2533, 25.6614, 45.1628, 85.5263, 166.46, 329.411", \
            "11.6198, 16.2432, 25.7604, 45.4058, 85.2819, 166.348, 329.422", \
            "11.624, 16.2149, 25.5478, 44.9716, 85.3695, 166.252, 329.408", \
            "11.6437, 16.2167, 25.5794, 45.5995, 85.3605, 166.363, 329.433" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.473627;
      rise_capacitance : 0.473627;
      rise_capacitance_range (0.471451, 0.473627);
      fall_capacitance : 0.472489;
      fall_capacitance_range (0.47068, 0.472489);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.4761, 21.6724, 25.5669, 40.0348, 80.0133, 160.003, 320.003" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "48.0888, 48.0354, 48.0318, 50.5528, 81.9109, 161.919, 321.951" \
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
            "20.6, 22.0603, 26.2184, 40.0118, 80.0031, 160.005, 320.017" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "46.3718, 46.5565, 47.8446, 53.1544, 81.9235, 161.964, 321.964" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.537907;
      rise_capacitance : 0.537907;
      rise_capacitance_range (0.432486, 0.537907);
      fall_capacitance : 0.5376;
      fall_capacitance_range (0.432526, 0.5376);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.68584, -5.69815, -9.71941, -17.0955, -27.9064, -42.1521, -60.6539", \
            "-2.32199, -4.25949, -8.28076, -15.6569, -26.4678, -40.7948, -59.352", \
            "-0.0320122, -1.89618, -5.81104, -13.1871, -24.1607, -38.7167, -57.4476", \
            "4.07569, 2.21152, -1.72834, -9.24989, -20.5746, -35.5909, -54.78", \
            "10.4807, 8.51192, 4.57206, -3.03237, -14.9386, -30.8423, -50.9615", \
            "19.5578, 17.5497, 13.5267, 6.02508, -6.08632, -23.0994, -44.9541", \
            "31.5965, 29.5884, 25.5383, 18.0367, 6.3352, -10.8685, -34.5215" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.01948, 7.71002, 5.67449, 2.332, -2.57969, -9.31613, -18.3502", \
            "10.2967, 8.96223, 6.92669, 3.6324, -1.30429, -8.13462, -17.2159", \
            "12.7156, 11.3227, 9.15814, 5.86384, 1.01282, -5.94572, -15.3102", \
            "16.6523, 15.1165, 12.6357, 9.15448, 4.30347, -2.56835, -12.0905", \
            "22.3297, 20.6433, 17.7591, 13.672, 8.44949, 1.54989, -7.84397", \
            "30.5031, 28.5995, 25.2609, 20.5331, 14.4307, 6.92577, -2.46808", \
            "42.1542, 40.0945, 36.306, 30.877, 24.0269, 15.5845, 5.29499" \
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
            "11.5703, 13.3766, 17.0844, 23.8848, 33.6045, 46.836, 64.4614", \
            "10.0026, 11.8089, 15.5167, 22.4463, 32.2434, 45.5492, 63.2273", \
            "7.83926, 9.64557, 13.4229, 20.4232, 30.3054, 43.7297, 61.4956", \
            "5.26947, 7.07577, 10.8165, 17.8168, 27.8843, 41.476, 59.3505", \
            "1.19766, 3.00397, 6.85577, 14.3421, 24.7185, 38.6237, 56.7899", \
            "-5.31699, -3.51069, 0.390611, 8.50016, 20.0421, 34.9721, 53.9403", \
            "-13.2402, -11.4972, -7.90072, -0.511097, 11.6018, 28.4767, 49.4619" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.41951, -3.1728, -0.801093, 2.39353, 6.63566, 12.5767, 21.0922", \
            "-5.66043, -4.46911, -2.16474, 1.0769, 5.42604, 11.4378, 19.9533", \
            "-7.87981, -6.61439, -4.39391, -1.183, 3.16614, 9.39542, 18.1413", \
            "-10.9126, -9.49773, -7.2053, -4.06523, 0.113537, 6.23326, 15.077", \
            "-15.0522, -13.503, -10.9238, -7.54079, -3.36202, 2.51236, 11.1044", \
            "-20.7406, -19.1194, -16.3254, -12.6027, -8.10679, -2.11236, 6.21673", \
            "-29.2339, -27.5318, -24.5261, -20.7201, -15.9805, -9.65314, -0.940267" \
          );
        }

      }
    }
  }
}
