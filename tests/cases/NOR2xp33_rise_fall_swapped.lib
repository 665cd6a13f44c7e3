/*
  FAULT written by tests/cases/make_faults.py from NOR2xp33.lib: cell_rise and cell_fall swapped on A->Y.
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_NOR2xp33) {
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
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7575, 15.0591, 23.7564, 41.0311, 75.3064, 144.037, 281.495", \
            "12.1632, 16.6098, 25.2725, 42.5534, 76.8283, 145.589, 283.044", \
            "14.7606, 19.3093, 28.125, 45.4113, 79.7262, 148.478, 285.952", \
            "18.5066, 24.0278, 33.5184, 50.9593, 85.3898, 154.159, 291.64", \
            "23.5975, 30.715, 42.3731, 61.7769, 96.5772, 165.425, 302.951", \
            "29.7676, 39.5368, 54.8369, 78.9488, 118.267, 187.856, 325.526", \
            "36.7731, 50.2134, 71.1464, 103.032, 152.065, 231.209, 370.411" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.1595, 24.156, 42.9144, 79.7754, 153.173, 300.256, 594.588", \
            "15.4384, 24.3941, 42.6315, 79.7935, 153.183, 300.222, 594.578", \
            "16.8827, 25.6348, 43.1676, 79.8592, 153.175, 300.256, 594.586", \
            "20.6048, 28.8098, 46.2585, 81.2653, 153.475, 300.242, 594.581", \
            "27.2069, 36.4177, 53.3784, 87.0165, 156.929, 301.056, 594.538", \
            "38.4001, 49.7593, 68.6142, 102.279, 168.849, 308.417, 596.426", \
            "57.0828, 70.2917, 93.2923, 131.759, 200.25, 332.832, 611.481" \
          );
        }

        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3072, 14.0717, 21.5054, 36.3167, 65.7292, 124.48, 241.925", \
            "12.119, 15.9081, 23.3797, 38.1863, 67.6197, 126.384, 243.839", \
            "15.7625, 19.6441, 27.1303, 41.9437, 71.4171, 130.208, 247.681", \
            "21.3629, 26.4872, 34.687, 49.5617, 79.0569, 137.876, 255.374", \
            "29.2767, 36.3224, 47.4833, 64.7329, 94.3675, 153.218, 270.764", \
            "40.4385, 50.1515, 65.5307, 89.1321, 124.699, 183.979, 301.584", \
            "56.4122, 69.6709, 90.9633, 123.62, 172.318, 244.57, 363.226" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1717, 20.7606, 35.805, 65.8015, 124.855, 243.699, 481.514", \
            "13.6713, 20.7468, 35.7137, 65.5968, 124.775, 243.703, 481.546", \
            "15.5305, 22.3015, 36.6637, 65.5642, 124.934, 243.776, 481.601", \
            "20.5547, 26.9712, 40.3803, 67.5911, 125.349, 243.79, 481.607", \
            "28.5751, 36.4815, 49.9792, 75.4222, 130.241, 244.86, 481.611", \
            "40.935, 51.3273, 68.0614, 95.7107, 146.734, 255.084, 483.951", \
            "59.439, 73.6159, 96.2268, 131.019, 187.354, 288.558, 504.932" \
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
            "10.6862, 15.0747, 23.8172, 41.0926, 75.4091, 144.11, 281.554", \
            "12.2397, 16.7162, 25.4601, 42.7952, 77.1091, 145.832, 283.298", \
            "15.4035, 20.0285, 28.9351, 46.1953, 80.6043, 149.341, 286.798", \
            "19.8042, 25.974, 35.6344, 53.1318, 87.5472, 156.321, 293.792", \
            "25.544, 33.9466, 46.9487, 66.8776, 101.494, 170.311, 307.809", \
            "32.5374, 43.9557, 61.863, 88.8512, 129.299, 198.378, 335.889", \
            "40.7987, 56.3501, 80.7849, 117.755, 172.583, 254.128, 392.182" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0415, 24.1767, 42.8674, 79.7494, 153.111, 300.208, 594.543", \
            "15.5248, 24.338, 42.9171, 79.7661, 153.159, 300.245, 594.568", \
            "17.7292, 26.0494, 43.434, 79.5863, 153.077, 300.217, 594.588", \
            "23.2822, 30.9736, 47.3123, 81.8396, 153.348, 300.231, 594.577", \
            "31.2022, 41.0977, 57.7326, 89.7774, 158.035, 300.974, 594.586", \
            "43.1097, 56.1663, 76.7163, 110.613, 174.569, 310.707, 596.269", \
            "61.6902, 78.834, 105.686, 147.851, 216.466, 344.657, 616.449" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.72892, 13.5905, 21.079, 35.9109, 65.2782, 124.001, 241.432", \
            "11.4578, 15.3327, 22.9991, 37.779, 67.1846, 125.928, 243.373", \
            "14.8537, 18.9463, 26.6455, 41.4806, 70.9645, 129.773, 247.258", \
            "19.7936, 25.3728, 33.9762, 48.984, 78.5523, 137.393, 254.915", \
            "26.7519, 34.3743, 46.2182, 63.97, 93.7438, 152.691, 270.278", \
            "36.5604, 47.1788, 63.4363, 87.7899, 123.9, 183.365, 301.043", \
            "50.5896, 65.0423, 87.6754, 121.358, 170.89, 243.739, 362.585" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6183, 19.2662, 34.5538, 64.0315, 123.167, 241.948, 479.628", \
            "12.0113, 19.3269, 34.6107, 64.1382, 123.029, 241.875, 479.608", \
            "14.0469, 20.6914, 34.9647, 64.1162, 123.143, 241.977, 479.766", \
            "19.0637, 25.195, 38.5137, 66.1472, 123.5, 241.968, 479.759", \
            "26.6777, 34.7044, 48.2582, 73.7815, 128.325, 242.991, 479.778", \
            "38.5904, 49.2969, 66.495, 94.193, 144.742, 253.097, 482.023", \
            "56.6308, 71.3622, 93.9819, 129.183, 185.557, 286.627, 502.911" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32671;
      rise_capacitance : 0.324553;
      rise_capacitance_range (0.265057, 0.324553);
      fall_capacitance : 0.32671;
      fall_capacitance_range (0.265677, 0.32671);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.355864;
      rise_capacitance : 0.355864;
      rise_capacitance_range (0.204669, 0.355864);
      fall_capacitance : 0.35284;
      fall_capacitance_range (0.20434, 0.35284);
      max_transition : 320;
    }
  }
}
