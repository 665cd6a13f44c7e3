/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_DHLx2) {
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
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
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
            "41.0445, 45.1589, 52.1836, 64.6496, 88.3583, 135.322, 229.127", \
            "42.8447, 46.9653, 53.9863, 66.4465, 90.1726, 137.126, 230.931", \
            "46.421, 50.5381, 57.5556, 70.033, 93.7388, 140.733, 234.508", \
            "52.255, 56.3699, 63.3922, 75.8629, 99.5872, 146.571, 240.343", \
            "60.5146, 64.6415, 71.667, 84.1377, 107.832, 154.859, 248.639", \
            "71.8733, 76.0112, 83.0698, 95.5006, 119.229, 166.254, 260.076", \
            "87.0831, 91.2031, 98.239, 110.725, 134.469, 181.471, 275.277" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.6665, 20.2886, 32.5559, 57.7998, 108.208, 210.671, 417.055", \
            "13.7008, 20.2891, 32.691, 57.4479, 108.188, 210.676, 417.055", \
            "13.6833, 20.303, 32.8824, 57.6348, 108.212, 210.573, 417.049", \
            "13.693, 20.3343, 32.9001, 57.6344, 108.176, 210.58, 417.003", \
            "13.6666, 20.2203, 32.921, 57.4559, 108.255, 210.597, 417.048", \
            "13.6409, 20.2787, 32.5234, 57.4825, 108.119, 210.707, 417.04", \
            "13.6683, 20.2506, 33.0289, 57.3459, 108.024, 210.695, 417.047" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "40.0682, 44.1986, 50.8202, 61.9637, 82.2476, 121.776, 200.513", \
            "41.8798, 46.0158, 52.6375, 63.781, 84.0651, 123.593, 202.33", \
            "45.4314, 49.5621, 56.1883, 67.328, 87.6344, 127.145, 205.889", \
            "51.3591, 55.4863, 62.1064, 73.2519, 93.5378, 133.063, 211.803", \
            "60.0686, 64.2001, 70.8321, 81.992, 102.308, 141.805, 220.538", \
            "72.5037, 76.6489, 83.2912, 94.4623, 114.766, 154.288, 233.034", \
            "90.0038, 94.1837, 100.857, 112.065, 132.416, 171.934, 250.669" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.5376, 18.8037, 28.7057, 47.8022, 86.5507, 165.481, 325.764", \
            "13.5876, 18.8045, 28.7052, 47.8033, 86.5517, 165.482, 325.764", \
            "13.5718, 18.7837, 28.7452, 48.2126, 86.5578, 165.619, 325.793", \
            "13.5822, 18.7877, 28.6965, 47.7948, 86.5577, 165.484, 325.765", \
            "13.6097, 18.9322, 28.8387, 47.9913, 86.7057, 165.468, 325.761", \
            "13.8961, 19.0785, 28.7009, 47.6486, 86.355, 165.61, 325.799", \
            "14.3701, 19.5807, 29.3284, 48.3834, 86.8878, 165.603, 325.828" \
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
            "25.9346, 30.0825, 37.1304, 49.594, 73.4125, 120.39, 214.199", \
            "27.2693, 31.4183, 38.4662, 50.9405, 74.7429, 121.742, 215.531", \
            "29.767, 33.9102, 40.9704, 53.4301, 77.2439, 124.253, 218.053", \
            "34.4489, 38.636, 45.7132, 58.2404, 82.0306, 129.012, 222.87", \
            "41.9862, 46.3229, 53.542, 66.1372, 89.9995, 137.061, 230.879", \
            "53.0658, 57.6881, 65.1753, 77.9034, 101.805, 148.964, 242.811", \
            "68.2617, 73.4571, 81.4497, 94.4902, 118.501, 165.578, 259.479" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.7359, 20.3131, 33.0985, 57.7604, 108.281, 210.716, 417.008", \
            "13.7731, 20.3589, 33.0986, 57.7912, 108.302, 210.686, 417.01", \
            "13.7532, 20.217, 32.979, 57.7423, 108.304, 210.684, 417.018", \
            "14.1435, 20.4155, 33.1982, 57.8621, 108.073, 210.715, 417.009", \
            "15.0707, 21.4587, 33.6698, 58.0451, 108.65, 210.792, 417.075", \
            "16.9033, 23.3348, 35.0789, 59.3809, 109.279, 211.189, 417.192", \
            "20.5118, 26.6991, 37.9903, 61.6105, 110.47, 211.805, 417.477" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.8389, 34.9884, 41.6773, 52.7897, 73.1285, 112.665, 191.353", \
            "32.2056, 36.3512, 43.0465, 54.1532, 74.5042, 114.048, 192.732", \
            "34.8167, 38.9654, 45.6593, 56.771, 77.1335, 116.675, 195.381", \
            "39.9487, 44.0984, 50.7973, 61.9254, 82.286, 121.842, 200.566", \
            "48.4184, 52.7534, 59.6599, 70.9201, 91.3571, 130.933, 209.687", \
            "60.7581, 65.4564, 72.7352, 84.3272, 104.873, 144.563, 223.384", \
            "78.1787, 83.4468, 91.4039, 103.497, 124.384, 164.075, 242.91" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.723, 18.8839, 28.8011, 47.6749, 86.7076, 165.596, 325.672", \
            "13.6945, 18.8174, 28.7473, 47.7096, 86.7125, 165.647, 325.678", \
            "13.688, 18.8583, 28.7448, 47.7182, 86.7344, 165.622, 325.685", \
            "13.6849, 18.9673, 28.8957, 47.6983, 86.7335, 165.607, 325.704", \
            "15.0101, 20.2139, 30.0633, 48.7299, 87.1809, 165.809, 325.772", \
            "17.1077, 22.37, 31.9324, 50.2578, 87.9133, 166.371, 326.142", \
            "20.6323, 26.1284, 35.2495, 53.3331, 90.1752, 167.356, 326.589" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.469089;
      rise_capacitance : 0.469089;
      rise_capacitance_range (0.468783, 0.469089);
      fall_capacitance : 0.467069;
      fall_capacitance_range (0.466701, 0.467069);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53019;
      rise_capacitance : 0.53019;
      rise_capacitance_range (0.490749, 0.53019);
      fall_capacitance : 0.52399;
      fall_capacitance_range (0.429371, 0.52399);
      max_transition : 320;
    }
  }
}
