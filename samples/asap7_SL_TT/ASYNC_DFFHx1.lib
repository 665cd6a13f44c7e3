/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_SL.sp (extracted) of ASAP7 SL, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_SL_TT_ASYNC_DFFHx1) {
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

  cell (ASYNC_DFFHx1_ASAP7_75t_SL) {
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
      clear : "RESET";
      preset : "SET";
      clear_preset_var1 : H;
      clear_preset_var2 : H;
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
            "17.5611, 20.5062, 25.6011, 34.5921, 51.6129, 85.3044, 152.575", \
            "18.3185, 21.2674, 26.3659, 35.3487, 52.3965, 86.089, 153.336", \
            "19.313, 22.2568, 27.3539, 36.331, 53.3807, 87.0574, 154.288", \
            "20.5292, 23.4768, 28.5729, 37.5238, 54.5257, 88.2705, 155.54", \
            "21.8658, 24.8036, 29.8951, 38.8466, 55.8564, 89.538, 156.854", \
            "22.8277, 25.7572, 30.8394, 39.8049, 56.8265, 90.5244, 157.775", \
            "22.3595, 25.2739, 30.3447, 39.2733, 56.2728, 90.017, 157.249" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.47725, 14.3781, 23.6565, 41.8236, 79.1882, 154.64, 306.948", \
            "9.44747, 14.3764, 23.5865, 41.6101, 79.2075, 154.662, 306.949", \
            "9.46058, 14.3592, 23.5439, 41.7967, 79.1995, 154.496, 306.974", \
            "9.4237, 14.3001, 23.6676, 42.1195, 79.0173, 154.643, 306.943", \
            "9.45285, 14.3478, 23.7173, 41.8113, 79.0648, 154.557, 306.959", \
            "9.50042, 14.2504, 23.6292, 41.6457, 78.943, 154.585, 306.904", \
            "9.47918, 14.2673, 23.4561, 42.3222, 79.1606, 154.489, 306.933" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.1628, 20.1117, 24.9702, 33.1535, 48.1045, 77.227, 135.16", \
            "18.1002, 21.0488, 25.907, 34.0965, 49.0384, 78.1664, 136.1", \
            "19.3319, 22.2725, 27.1268, 35.3255, 50.2505, 79.3151, 137.304", \
            "20.8551, 23.7986, 28.6513, 36.7969, 51.7846, 80.8979, 138.832", \
            "22.6615, 25.6021, 30.4673, 38.6342, 53.558, 82.6906, 140.666", \
            "24.3663, 27.3082, 32.183, 40.391, 55.349, 84.4567, 142.412", \
            "25.1234, 28.0751, 32.9738, 41.2158, 56.1833, 85.3278, 143.297" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.19971, 13.329, 20.8346, 35.5124, 65.011, 125.287, 247.644", \
            "9.20259, 13.2519, 20.8593, 35.5065, 65.0645, 125.33, 247.639", \
            "9.24099, 13.3279, 20.851, 35.4556, 65.3315, 125.44, 247.585", \
            "9.22266, 13.2417, 20.6169, 35.4466, 64.8422, 125.271, 247.65", \
            "9.29274, 13.3179, 20.7844, 35.3507, 64.9243, 125.219, 247.658", \
            "9.481, 13.4734, 21.1029, 35.3739, 65.0625, 125.408, 247.571", \
            "9.83326, 13.7913, 21.3149, 35.7646, 65.1636, 125.646, 247.777" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        when : "!CLK * !D * !SET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4265, 23.0664, 27.4825, 35.2672, 50.0021, 79.0837, 137.016", \
            "21.2284, 23.8651, 28.2804, 36.0724, 50.8011, 79.8803, 137.815", \
            "22.4569, 25.0912, 29.5051, 37.2968, 52.0303, 81.0441, 139.028", \
            "24.4397, 27.0546, 31.4448, 39.2052, 53.971, 83.0033, 140.964", \
            "27.6794, 30.3111, 34.7255, 42.5098, 57.1915, 86.2965, 144.276", \
            "32.9421, 35.5967, 40.0237, 47.8484, 62.5701, 91.6452, 149.584", \
            "41.3515, 44.0114, 48.4521, 56.2455, 71.0085, 100.017, 158.006" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.32348, 12.0946, 19.3464, 34.0351, 63.78, 124.736, 247.361", \
            "8.31456, 12.0953, 19.3503, 33.9994, 63.7803, 124.699, 247.36", \
            "8.31151, 12.0668, 19.4216, 34.0645, 64.2765, 124.822, 247.293", \
            "8.30337, 11.991, 19.2494, 33.9829, 64.0664, 124.798, 247.34", \
            "8.42904, 12.1236, 19.3538, 33.9778, 63.9141, 124.776, 247.361", \
            "8.54973, 12.3264, 19.593, 34.1666, 63.7659, 124.724, 247.317", \
            "8.75363, 12.52, 19.6815, 34.1805, 64.2027, 124.803, 247.273" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        when : "!CLK * D * !SET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4232, 23.0665, 27.4865, 35.2907, 50.0106, 79.0797, 137.013", \
            "21.2255, 23.8634, 28.2799, 36.0729, 50.801, 79.8761, 137.809", \
            "22.4558, 25.0907, 29.504, 37.2979, 52.0311, 81.0732, 139.029", \
            "24.4399, 27.0554, 31.4472, 39.2287, 53.9519, 83.0323, 140.994", \
            "27.6766, 30.3071, 34.7219, 42.5042, 57.1893, 86.292, 144.261", \
            "32.9499, 35.5998, 40.0316, 47.8488, 62.5671, 91.6467, 149.585", \
            "41.3525, 44.0126, 48.4537, 56.2474, 71.0099, 100.017, 158.003" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.31624, 12.091, 19.4445, 34.0451, 63.9405, 124.646, 247.352", \
            "8.30909, 12.0473, 19.3609, 33.9959, 63.7702, 124.634, 247.352", \
            "8.31301, 12.1025, 19.4026, 34.0605, 64.2829, 124.866, 247.275", \
            "8.30056, 11.9841, 19.1774, 33.8243, 64.2773, 124.872, 247.264", \
            "8.42651, 12.1221, 19.3503, 33.9769, 63.9079, 124.675, 247.366", \
            "8.54502, 12.3251, 19.593, 34.1636, 63.7632, 124.719, 247.307", \
            "8.74883, 12.5173, 19.6808, 34.1794, 64.2004, 124.799, 247.263" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        when : "CLK * !SET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4531, 23.2168, 27.8095, 35.8115, 50.6954, 79.7919, 137.725", \
            "20.7663, 23.5261, 28.1241, 36.133, 51.0024, 80.1117, 138.032", \
            "20.974, 23.7267, 28.324, 36.3381, 51.2009, 80.312, 138.252", \
            "20.6663, 23.4205, 27.997, 35.9567, 50.8589, 80.006, 137.959", \
            "18.6838, 21.4585, 26.0736, 34.1475, 48.9898, 78.0545, 136.091", \
            "12.5041, 15.3344, 19.9921, 28.0555, 42.9962, 72.0094, 129.988", \
            "-2.9116, -0.0393944, 4.66733, 12.7427, 27.6345, 56.698, 114.706" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.68748, 12.5735, 20.0647, 34.8221, 64.5818, 125.018, 247.6", \
            "8.66601, 12.5461, 20.1398, 34.8347, 64.492, 125.155, 247.597", \
            "8.70468, 12.5882, 20.1774, 34.8417, 64.8652, 125.268, 247.49", \
            "8.74592, 12.5611, 19.9061, 34.6083, 64.7392, 125.248, 247.619", \
            "9.16143, 12.9463, 20.3215, 34.9182, 64.4481, 125.307, 247.559", \
            "9.50615, 13.3917, 20.6297, 35.0549, 64.9972, 125.388, 247.549", \
            "9.75128, 13.58, 20.9161, 35.1794, 64.839, 125.272, 247.544" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4531, 23.2168, 27.8095, 35.8115, 50.6954, 79.7919, 137.725", \
            "21.2284, 23.8651, 28.2804, 36.133, 51.0024, 80.1117, 138.032", \
            "22.4569, 25.0912, 29.5051, 37.2979, 52.0311, 81.0732, 139.029", \
            "24.4399, 27.0554, 31.4472, 39.2287, 53.971, 83.0323, 140.994", \
            "27.6794, 30.3111, 34.7255, 42.5098, 57.1915, 86.2965, 144.276", \
            "32.9499, 35.5998, 40.0316, 47.8488, 62.5701, 91.6467, 149.585", \
            "41.3525, 44.0126, 48.4537, 56.2474, 71.0099, 100.017, 158.006" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.68748, 12.5735, 20.0647, 34.8221, 64.5818, 125.018, 247.6", \
            "8.66601, 12.5461, 20.1398, 34.8347, 64.492, 125.155, 247.597", \
            "8.70468, 12.5882, 20.1774, 34.8417, 64.8652, 125.268, 247.49", \
            "8.74592, 12.5611, 19.9061, 34.6083, 64.7392, 125.248, 247.619", \
            "9.16143, 12.9463, 20.3215, 34.9182, 64.4481, 125.307, 247.559", \
            "9.50615, 13.3917, 20.6297, 35.0549, 64.9972, 125.388, 247.549", \
            "9.75128, 13.58, 20.9161, 35.1794, 64.839, 125.272, 247.544" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7477, 14.37, 18.912, 27.4344, 44.4031, 77.9805, 145.224", \
            "12.2822, 14.8875, 19.4181, 27.9146, 44.7781, 78.4867, 145.713", \
            "13.1821, 15.7808, 20.3001, 28.8125, 45.7467, 79.2882, 146.576", \
            "14.3885, 16.9831, 21.4596, 29.9199, 46.8438, 80.4604, 147.7", \
            "15.519, 18.0822, 22.5062, 30.8953, 47.6849, 81.2881, 148.496", \
            "15.4987, 17.9832, 22.279, 30.5168, 47.0968, 80.6124, 147.824", \
            "12.0541, 14.4271, 18.5725, 26.5502, 42.8782, 76.1682, 143.205" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.11666, 12.5936, 21.4832, 40.1553, 77.8375, 153.858, 306.38", \
            "8.13258, 12.6078, 21.6311, 39.8653, 77.536, 153.711, 306.424", \
            "8.42536, 12.766, 21.4942, 40.2064, 77.9075, 153.785, 306.446", \
            "9.0528, 13.2358, 21.8933, 40.2178, 77.786, 153.895, 306.371", \
            "10.1507, 14.1341, 22.3615, 40.3709, 77.8727, 153.762, 306.494", \
            "11.8492, 15.5379, 23.4508, 41.0258, 77.8609, 153.931, 306.448", \
            "14.1696, 17.5134, 24.6457, 41.2584, 78.1692, 154.04, 306.528" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.1308, 13.5887, 18.019, 26.5688, 43.4588, 77.1653, 144.398", \
            "11.6403, 14.0785, 18.517, 27.0316, 43.949, 77.6124, 144.861", \
            "12.4475, 14.894, 19.3339, 27.8878, 44.8233, 78.4343, 145.713", \
            "13.4596, 15.9825, 20.4571, 28.9911, 45.9235, 79.5958, 146.852", \
            "14.3205, 16.9474, 21.5985, 30.2736, 47.2724, 80.9627, 148.208", \
            "14.1684, 17.0066, 21.9065, 30.9382, 48.3679, 82.3941, 149.718", \
            "11.139, 14.334, 19.6892, 29.2857, 47.5913, 82.8792, 150.963" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.52477, 12.0298, 21.0976, 40.0459, 77.7536, 153.932, 306.478", \
            "7.56654, 11.9553, 21.1995, 39.6075, 77.7807, 153.751, 306.549", \
            "7.79428, 12.2862, 21.3702, 40.1199, 77.9362, 153.824, 306.54", \
            "8.47818, 12.7968, 21.6874, 40.4951, 77.9919, 153.865, 306.579", \
            "9.80065, 14.1283, 22.9144, 41.0945, 78.5282, 154.21, 306.729", \
            "12.1327, 16.5331, 25.3751, 43.8179, 80.3651, 155.831, 307.499", \
            "16.5514, 21.0457, 29.898, 47.9951, 85.0788, 160.207, 310.985" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7895, 14.4106, 18.9524, 27.4773, 44.4127, 78.0058, 145.243", \
            "12.3082, 14.9135, 19.4422, 27.9617, 44.8707, 78.5137, 145.731", \
            "13.1994, 15.7974, 20.3149, 28.8268, 45.7679, 79.3097, 146.593", \
            "14.4062, 16.9985, 21.4719, 29.9342, 46.8191, 80.4363, 147.698", \
            "15.5314, 18.094, 22.5146, 30.9069, 47.6928, 81.2842, 148.501", \
            "15.5287, 18.0073, 22.3084, 30.5304, 47.1226, 80.6384, 147.849", \
            "12.0644, 14.4391, 18.5803, 26.5481, 42.8857, 76.1653, 143.202" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.11918, 12.5938, 21.4964, 40.1472, 77.8574, 153.669, 306.455", \
            "8.12337, 12.629, 21.6429, 40.1326, 77.604, 153.864, 306.436", \
            "8.41628, 12.7762, 21.4813, 40.2061, 77.9113, 153.796, 306.443", \
            "9.047, 13.2316, 21.8907, 40.4122, 77.8628, 153.745, 306.469", \
            "10.1604, 14.1287, 22.372, 40.3691, 77.7945, 153.891, 306.483", \
            "11.8592, 15.523, 23.4398, 41.036, 77.8578, 153.938, 306.435", \
            "14.1781, 17.4955, 24.6267, 41.2578, 78.1685, 154.041, 306.528" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.195, 13.6478, 18.0826, 26.6289, 43.5782, 77.1859, 144.456", \
            "11.6843, 14.1259, 18.5617, 27.0892, 44.0395, 77.6405, 144.918", \
            "12.4743, 14.9197, 19.3583, 27.9138, 44.8422, 78.4685, 145.731", \
            "13.4803, 16.0014, 20.4741, 29.019, 45.9443, 79.6151, 146.864", \
            "14.3345, 16.9669, 21.6123, 30.2842, 47.2968, 80.9883, 148.209", \
            "14.1693, 17.0295, 21.9391, 30.9537, 48.3908, 82.4072, 149.73", \
            "11.1376, 14.3707, 19.7396, 29.3139, 47.5969, 82.9143, 150.995" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.52716, 12.0149, 21.1507, 39.9892, 77.9033, 153.939, 306.505", \
            "7.52784, 12.0459, 21.1745, 40.0273, 77.8856, 153.927, 306.509", \
            "7.78566, 12.2401, 21.3431, 40.1268, 77.9172, 153.804, 306.525", \
            "8.45938, 12.7978, 21.6897, 40.029, 77.971, 153.846, 306.58", \
            "9.79992, 14.0991, 22.823, 41.0984, 78.4905, 154.288, 306.726", \
            "12.1214, 16.5445, 25.3748, 43.8235, 80.4042, 155.821, 307.51", \
            "16.579, 20.8993, 29.7559, 47.9356, 85.0539, 160.197, 310.98" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * !RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6868, 15.5693, 20.5032, 29.2809, 46.2287, 79.9474, 147.189", \
            "13.5962, 16.464, 21.3877, 30.1601, 47.0985, 80.8475, 148.076", \
            "14.841, 17.6662, 22.5557, 31.3149, 48.2559, 81.9806, 149.235", \
            "16.4669, 19.2255, 24.0324, 32.7231, 49.6611, 83.3663, 150.604", \
            "18.3316, 21.1549, 25.9813, 34.6741, 51.5141, 85.2284, 152.459", \
            "19.8178, 22.8373, 27.7698, 36.4255, 53.1722, 86.7228, 153.962", \
            "19.5051, 22.8754, 28.0088, 36.5706, 53.0591, 86.4072, 153.489" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.78513, 13.5162, 22.7212, 41.1482, 78.5422, 154.088, 306.684", \
            "8.79718, 13.546, 22.7242, 41.1759, 78.4751, 154.205, 306.701", \
            "8.88146, 13.6136, 22.7216, 41.0753, 78.5302, 154.25, 306.679", \
            "9.18175, 13.7932, 22.7444, 41.0167, 78.3101, 154.224, 306.618", \
            "10.2083, 14.7132, 23.4141, 41.3436, 78.2413, 154.234, 306.675", \
            "12.3339, 16.6259, 24.9675, 42.3132, 78.8192, 154.164, 306.729", \
            "16.0098, 20.1073, 27.8644, 44.6229, 79.7266, 154.601, 306.738" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.76, 14.2519, 18.709, 27.2388, 44.2149, 77.7839, 145.053", \
            "12.6509, 15.1284, 19.5825, 28.1068, 45.055, 78.6418, 145.917", \
            "13.8665, 16.3365, 20.8047, 29.3466, 46.3036, 79.8903, 147.147", \
            "15.373, 17.8763, 22.3542, 30.8645, 47.7845, 81.446, 148.668", \
            "16.9659, 19.5527, 24.1106, 32.6568, 49.5275, 83.2559, 150.47", \
            "17.9882, 20.7352, 25.4719, 34.2045, 51.2669, 85.052, 152.322", \
            "17.0703, 20.135, 25.223, 34.2169, 51.6765, 86.0889, 153.696" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.73539, 12.2656, 21.192, 40.1351, 78.0444, 154.098, 306.698", \
            "7.77639, 12.2027, 21.277, 39.9442, 77.9123, 154.067, 306.683", \
            "7.91845, 12.3619, 21.5235, 40.197, 77.9974, 154.091, 306.634", \
            "8.3994, 12.7177, 21.7384, 40.3806, 77.985, 153.974, 306.722", \
            "9.42101, 13.7408, 22.4728, 40.8568, 78.0536, 154.211, 306.775", \
            "11.2986, 15.7143, 24.3635, 42.6117, 79.2349, 154.892, 307.171", \
            "14.7758, 19.0485, 27.934, 45.6763, 82.1784, 157.432, 308.905" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6868, 15.5693, 20.5032, 29.2809, 46.2287, 79.9474, 147.189", \
            "13.5962, 16.464, 21.3877, 30.1601, 47.0985, 80.8475, 148.076", \
            "14.841, 17.6662, 22.5557, 31.3149, 48.2559, 81.9806, 149.235", \
            "16.4669, 19.2255, 24.0324, 32.7231, 49.6611, 83.3663, 150.604", \
            "18.3316, 21.1549, 25.9813, 34.6741, 51.5141, 85.2284, 152.459", \
            "19.8178, 22.8373, 27.7698, 36.4255, 53.1722, 86.7228, 153.962", \
            "19.5051, 22.8754, 28.0088, 36.5706, 53.0591, 86.4072, 153.696" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.78513, 13.5162, 22.7212, 41.1482, 78.5422, 154.098, 306.698", \
            "8.79718, 13.546, 22.7242, 41.1759, 78.4751, 154.205, 306.701", \
            "8.88146, 13.6136, 22.7216, 41.0753, 78.5302, 154.25, 306.679", \
            "9.18175, 13.7932, 22.7444, 41.0167, 78.3101, 154.224, 306.722", \
            "10.2083, 14.7132, 23.4141, 41.3436, 78.5282, 154.288, 306.775", \
            "12.3339, 16.6259, 25.3751, 43.8235, 80.4042, 155.831, 307.51", \
            "16.579, 21.0457, 29.898, 47.9951, 85.0788, 160.207, 310.985" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5888, 18.2251, 22.6379, 30.4239, 45.1434, 74.2644, 132.2", \
            "15.9657, 18.596, 23.0101, 30.8014, 45.5508, 74.6388, 132.577", \
            "16.8844, 19.5232, 23.9542, 31.7398, 46.4377, 75.5543, 133.506", \
            "19.0773, 21.782, 26.2675, 34.1138, 48.8743, 78.0009, 135.941", \
            "23.6332, 26.4844, 31.198, 39.224, 54.0697, 83.2073, 141.159", \
            "31.5319, 34.7034, 39.8782, 48.5339, 63.9435, 93.2706, 151.337", \
            "44.5661, 48.2252, 54.1445, 63.8962, 80.8767, 111.729, 170.498" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.30042, 12.0997, 19.4077, 34.0425, 64.0742, 124.73, 247.356", \
            "8.29469, 12.1017, 19.3916, 34.0521, 63.7898, 124.748, 247.356", \
            "8.65383, 12.3282, 19.6449, 34.1651, 64.1815, 124.851, 247.337", \
            "9.25325, 12.9603, 20.0442, 34.3945, 64.5941, 124.93, 247.375", \
            "10.7957, 14.4142, 21.4567, 35.4931, 64.9091, 125.149, 247.557", \
            "13.6117, 17.5103, 24.5479, 38.5969, 67.2298, 126.849, 248.182", \
            "18.2482, 22.3774, 29.7455, 44.5782, 73.4979, 131.912, 251.933" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * RESET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5322, 18.1679, 22.5808, 30.3909, 45.117, 74.193, 132.123", \
            "15.9146, 18.5461, 22.9573, 30.7625, 45.5025, 74.58, 132.512", \
            "16.8801, 19.5198, 23.9465, 31.7433, 46.4394, 75.5396, 133.464", \
            "19.0897, 21.7939, 26.2819, 34.1242, 48.9128, 78.0067, 135.918", \
            "23.6815, 26.5228, 31.2325, 39.2681, 54.1086, 83.2146, 141.181", \
            "31.5825, 34.7594, 39.9364, 48.5846, 63.9932, 93.3237, 151.391", \
            "44.651, 48.3141, 54.2223, 63.975, 80.9605, 111.813, 170.579" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.30412, 12.0954, 19.4128, 34.0686, 63.9146, 124.584, 247.352", \
            "8.31062, 12.1089, 19.3748, 33.9281, 64.2358, 124.694, 247.348", \
            "8.62543, 12.3805, 19.5446, 34.1004, 64.0845, 124.647, 247.354", \
            "9.26829, 12.9466, 19.9886, 34.4408, 64.5927, 124.834, 247.386", \
            "10.763, 14.4384, 21.4381, 35.4866, 64.6879, 125.23, 247.499", \
            "13.7465, 17.3685, 24.4678, 38.6297, 67.2052, 126.838, 248.196", \
            "18.1601, 22.2015, 29.6157, 44.5232, 73.3534, 131.863, 251.875" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * RESET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.9024, 17.6552, 22.2431, 30.2556, 45.1393, 74.2406, 132.181", \
            "15.6128, 18.3618, 22.951, 30.9603, 45.8312, 74.966, 132.914", \
            "17.0924, 19.8644, 24.4821, 32.5005, 47.3919, 76.4999, 134.442", \
            "19.7733, 22.6099, 27.2887, 35.3657, 50.3188, 79.3914, 137.379", \
            "24.4567, 27.3985, 32.2942, 40.5574, 55.586, 84.7511, 142.706", \
            "32.0306, 35.257, 40.5315, 49.3173, 64.8694, 94.2279, 152.25", \
            "44.2327, 47.869, 53.689, 63.3834, 80.2348, 110.865, 169.512" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.69489, 12.599, 20.0904, 34.8467, 64.8304, 125.121, 247.596", \
            "8.73258, 12.624, 20.106, 34.8302, 64.9441, 125.269, 247.514", \
            "9.06153, 12.9044, 20.2841, 34.9743, 64.5915, 125.11, 247.603", \
            "9.63619, 13.4056, 20.7024, 35.3081, 65.1573, 125.437, 247.511", \
            "10.9432, 14.7532, 21.9076, 36.167, 65.5438, 125.627, 247.773", \
            "13.3787, 17.2336, 24.4414, 38.8211, 67.5457, 127.036, 248.272", \
            "17.031, 21.1907, 28.7825, 43.4187, 72.5843, 131.291, 251.378" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5888, 18.2251, 22.6379, 30.4239, 45.1434, 74.2644, 132.2", \
            "15.9657, 18.596, 23.0101, 30.9603, 45.8312, 74.966, 132.914", \
            "17.0924, 19.8644, 24.4821, 32.5005, 47.3919, 76.4999, 134.442", \
            "19.7733, 22.6099, 27.2887, 35.3657, 50.3188, 79.3914, 137.379", \
            "24.4567, 27.3985, 32.2942, 40.5574, 55.586, 84.7511, 142.706", \
            "32.0306, 35.257, 40.5315, 49.3173, 64.8694, 94.2279, 152.25", \
            "44.651, 48.3141, 54.2223, 63.975, 80.9605, 111.813, 170.579" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.69489, 12.599, 20.0904, 34.8467, 64.8304, 125.121, 247.596", \
            "8.73258, 12.624, 20.106, 34.8302, 64.9441, 125.269, 247.514", \
            "9.06153, 12.9044, 20.2841, 34.9743, 64.5915, 125.11, 247.603", \
            "9.63619, 13.4056, 20.7024, 35.3081, 65.1573, 125.437, 247.511", \
            "10.9432, 14.7532, 21.9076, 36.167, 65.5438, 125.627, 247.773", \
            "13.7465, 17.5103, 24.5479, 38.8211, 67.5457, 127.036, 248.272", \
            "18.2482, 22.3774, 29.7455, 44.5782, 73.4979, 131.912, 251.933" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.247557;
      rise_capacitance : 0.247557;
      rise_capacitance_range (0.246996, 0.247557);
      fall_capacitance : 0.247499;
      fall_capacitance_range (0.247, 0.247499);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.365193;
      rise_capacitance : 0.365193;
      rise_capacitance_range (0.300821, 0.365193);
      fall_capacitance : 0.36461;
      fall_capacitance_range (0.300186, 0.36461);
      max_transition : 320;
    }
    pin (RESET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.364401;
      rise_capacitance : 0.36388;
      rise_capacitance_range (0.313644, 0.36388);
      fall_capacitance : 0.364401;
      fall_capacitance_range (0.302013, 0.364401);
      max_transition : 320;
    }
    pin (SET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.487166;
      rise_capacitance : 0.485333;
      rise_capacitance_range (0.403034, 0.485333);
      fall_capacitance : 0.487166;
      fall_capacitance_range (0.403961, 0.487166);
      max_transition : 320;
    }
  }
}
