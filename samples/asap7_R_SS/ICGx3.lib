/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_ICGx3) {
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

  cell (ICGx3_ASAP7_75t_R) {
    area : 0.2916;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N";
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_type : combinational_fall;
        timing_sense : positive_unate;
        when : "!ENA * !SE";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.9008, 28.4289, 34.2676, 44.7336, 64.9779, 105.339, 185.906", \
            "26.618, 30.1488, 35.9991, 46.4784, 66.7299, 107.055, 187.647", \
            "30.2259, 33.7424, 39.603, 50.099, 70.3616, 110.731, 191.305", \
            "37.3064, 40.8036, 46.6322, 57.1088, 77.3962, 117.785, 198.372", \
            "47.7129, 51.3401, 57.2207, 67.6953, 87.9713, 128.373, 208.972", \
            "61.1011, 64.6934, 70.5457, 80.9794, 101.352, 141.828, 222.479", \
            "76.7346, 80.2543, 86.0554, 96.5026, 116.903, 157.391, 238.173" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.4513, 17.2976, 26.7175, 46.2015, 86.4454, 167.564, 330.719", \
            "12.4266, 17.2582, 26.747, 46.1979, 86.1912, 167.442, 330.684", \
            "12.4397, 17.3674, 26.7569, 46.2194, 86.4324, 167.583, 330.72", \
            "12.9743, 17.6837, 26.8013, 46.1357, 86.4607, 167.556, 330.728", \
            "15.0262, 19.0988, 27.798, 46.721, 86.6322, 167.518, 330.689", \
            "16.6995, 20.4859, 28.5421, 47.2035, 86.7957, 167.794, 330.9", \
            "17.1735, 20.6928, 28.7154, 47.3873, 86.8138, 168.143, 331.065" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational_fall;
        timing_sense : positive_unate;
        when : "(ENA) + (SE)";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.5539, 28.0568, 33.9468, 44.5418, 64.935, 105.36, 185.984", \
            "26.2754, 29.776, 35.6625, 46.2686, 66.7106, 107.076, 187.699", \
            "29.8773, 33.3686, 39.2653, 49.8938, 70.3411, 110.735, 191.361", \
            "36.8853, 40.3834, 46.3211, 56.9636, 77.4251, 117.861, 198.496", \
            "47.1026, 50.9078, 57.121, 67.9928, 88.4819, 128.939, 209.559", \
            "60.6532, 64.8639, 71.5654, 82.8114, 103.506, 144.055, 224.63", \
            "78.3365, 83.1546, 90.5772, 102.378, 123.401, 163.953, 244.648" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.2339, 17.2905, 27.3427, 47.2875, 87.6003, 168.638, 331.861", \
            "12.2666, 17.3133, 27.3922, 47.5059, 87.6265, 168.665, 331.88", \
            "12.2751, 17.3363, 27.3733, 47.4371, 87.6788, 168.64, 331.874", \
            "12.8953, 17.8533, 27.501, 47.446, 87.6755, 168.64, 331.838", \
            "15.2948, 19.9144, 29.2908, 48.4458, 88.4213, 168.915, 331.884", \
            "18.7667, 23.3549, 32.4142, 50.9678, 89.9884, 169.847, 332.364", \
            "24.1478, 28.5815, 37.2686, 55.1498, 92.9108, 171.499, 333.309" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "23.7501, 27.8586, 35.0273, 48.3283, 74.2272, 125.546, 228.11", \
            "25.5757, 29.6951, 36.8642, 50.1834, 76.0453, 127.428, 229.993", \
            "29.2851, 33.3808, 40.5457, 53.859, 79.7667, 131.183, 233.767", \
            "35.8415, 39.9981, 47.1997, 60.5712, 86.5106, 137.901, 240.513", \
            "45.1351, 49.4645, 56.8154, 70.3435, 96.3573, 147.78, 250.383", \
            "57.9608, 62.5988, 70.1745, 83.6312, 109.793, 161.379, 263.967", \
            "75.2269, 80.479, 88.5816, 102.265, 128.24, 179.794, 282.705" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.9641, 21.5862, 35.5174, 63.1869, 118.589, 231.19, 456.668", \
            "14.8783, 21.8197, 35.537, 63.229, 118.872, 231.163, 456.685", \
            "15.0951, 21.666, 35.5152, 63.1002, 118.885, 231.209, 456.671", \
            "15.7183, 22.3841, 35.9885, 63.2069, 118.901, 231.235, 456.689", \
            "17.5064, 23.9741, 37.065, 64.2825, 119.493, 231.417, 456.701", \
            "20.7416, 26.7592, 39.4397, 65.447, 120.304, 232.036, 457.115", \
            "26.1923, 31.8834, 43.0276, 68.1984, 121.718, 232.957, 457.702" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.9008, 28.4289, 34.2676, 44.7336, 64.9779, 105.36, 185.984", \
            "26.618, 30.1488, 35.9991, 46.4784, 66.7299, 107.076, 187.699", \
            "30.2259, 33.7424, 39.603, 50.099, 70.3616, 110.735, 191.361", \
            "37.3064, 40.8036, 46.6322, 57.1088, 77.4251, 117.861, 198.496", \
            "47.7129, 51.3401, 57.2207, 67.9928, 88.4819, 128.939, 209.559", \
            "61.1011, 64.8639, 71.5654, 82.8114, 103.506, 144.055, 224.63", \
            "78.3365, 83.1546, 90.5772, 102.378, 123.401, 163.953, 244.648" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.4513, 17.2976, 27.3427, 47.2875, 87.6003, 168.638, 331.861", \
            "12.4266, 17.3133, 27.3922, 47.5059, 87.6265, 168.665, 331.88", \
            "12.4397, 17.3674, 27.3733, 47.4371, 87.6788, 168.64, 331.874", \
            "12.9743, 17.8533, 27.501, 47.446, 87.6755, 168.64, 331.838", \
            "15.2948, 19.9144, 29.2908, 48.4458, 88.4213, 168.915, 331.884", \
            "18.7667, 23.3549, 32.4142, 50.9678, 89.9884, 169.847, 332.364", \
            "24.1478, 28.5815, 37.2686, 55.1498, 92.9108, 171.499, 333.309" \
          );
        }

      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.393944;
      rise_capacitance : 0.393944;
      rise_capacitance_range (0.240502, 0.393944);
      fall_capacitance : 0.384556;
      fall_capacitance_range (0.239611, 0.384556);
      max_transition : 320;
      clock_gate_enable_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "61.006, 61.006, 60.7476, 61.7377, 67.4429, 82.8765, 109.353", \
            "62.958, 62.933, 62.6747, 63.6648, 69.37, 84.8036, 111.28", \
            "66.8003, 66.7753, 66.5169, 67.507, 73.2122, 88.6458, 115.122", \
            "73.2601, 73.2351, 72.9767, 73.9668, 79.672, 95.0502, 121.343", \
            "82.5601, 82.5351, 82.2767, 83.2668, 88.972, 104.226, 130.329", \
            "95.6771, 95.5715, 95.385, 96.3751, 102.08, 117.105, 142.921", \
            "114.245, 114.216, 113.952, 114.917, 120.492, 135.055, 160.547" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "49.8438, 48.2187, 46.3437, 44.5312, 42.5073, 40.1469, 37.7", \
            "51.0938, 49.5462, 47.6712, 45.8587, 43.7723, 41.4119, 39.0275", \
            "54.0865, 52.507, 50.607, 48.7945, 46.733, 44.3726, 41.9883", \
            "60.3595, 58.78, 56.88, 55.0675, 53.006, 50.5206, 48.2217", \
            "70.7253, 69.1457, 67.2457, 65.3707, 63.0674, 60.305, 57.881", \
            "84.5587, 82.9167, 81.0167, 79.0223, 76.4201, 73.2885, 70.6146", \
            "102.86, 101.218, 99.1929, 96.9486, 94.1398, 90.4345, 87.3856" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "61.006, 61.006, 60.7476, 61.7377, 67.4429, 82.8765, 109.353", \
            "62.958, 62.933, 62.6747, 63.6648, 69.37, 84.8036, 111.28", \
            "66.8003, 66.7753, 66.5169, 67.507, 73.2122, 88.6458, 115.122", \
            "73.2601, 73.2351, 72.9767, 73.9668, 79.672, 95.0502, 121.343", \
            "82.5601, 82.5351, 82.2767, 83.2668, 88.972, 104.226, 130.329", \
            "95.6771, 95.5715, 95.385, 96.3751, 102.08, 117.105, 142.921", \
            "114.245, 114.216, 113.952, 114.917, 120.492, 135.055, 160.547" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "49.8438, 48.2187, 46.3437, 44.5312, 42.5073, 40.1469, 37.7", \
            "51.0938, 49.5462, 47.6712, 45.8587, 43.7723, 41.4119, 39.0275", \
            "54.0865, 52.507, 50.607, 48.7945, 46.733, 44.3726, 41.9883", \
            "60.3595, 58.78, 56.88, 55.0675, 53.006, 50.5206, 48.2217", \
            "70.7253, 69.1457, 67.2457, 65.3707, 63.0674, 60.305, 57.881", \
            "84.5587, 82.9167, 81.0167, 79.0223, 76.4201, 73.2885, 70.6146", \
            "102.86, 101.218, 99.1929, 96.9486, 94.1398, 90.4345, 87.3856" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-44.1263, -44.3862, -45.5213, -48.874, -57.0214, -72.7933, -95.1896", \
            "-46.115, -46.3042, -47.4393, -50.817, -58.9644, -74.7363, -97.0701", \
            "-49.9461, -50.1353, -51.2703, -54.7113, -62.7788, -78.5507, -100.822", \
            "-56.405, -56.5943, -57.7293, -61.1702, -69.2378, -84.8846, -107.073", \
            "-65.723, -65.9123, -67.002, -70.4429, -78.448, -93.8857, -115.949", \
            "-78.8212, -79.0105, -80.1002, -83.5411, -91.388, -106.568, -128.442", \
            "-97.2331, -97.4224, -98.5121, -101.828, -109.454, -124.112, -145.861" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-32.0874, -31.4146, -31.0042, -30.5131, -28.9826, -26.971, -23.2812", \
            "-33.3942, -32.7215, -32.311, -31.8199, -30.2894, -28.2779, -24.5881", \
            "-36.3368, -35.6641, -35.2537, -34.7626, -33.173, -31.201, -27.5112", \
            "-42.613, -41.9403, -41.5298, -40.9731, -39.4388, -37.4669, -33.8372", \
            "-52.5092, -51.7901, -51.278, -50.623, -49.0888, -46.8984, -43.4614", \
            "-65.5259, -64.8068, -64.1759, -63.4121, -61.6848, -59.3339, -56.0069", \
            "-82.3282, -81.6092, -80.9783, -80.1142, -78.2359, -75.5644, -72.2864" \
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
            "-44.1263, -44.3862, -45.5213, -48.874, -57.0214, -72.7933, -95.1896", \
            "-46.115, -46.3042, -47.4393, -50.817, -58.9644, -74.7363, -97.0701", \
            "-49.9461, -50.1353, -51.2703, -54.7113, -62.7788, -78.5507, -100.822", \
            "-56.405, -56.5943, -57.7293, -61.1702, -69.2378, -84.8846, -107.073", \
            "-65.723, -65.9123, -67.002, -70.4429, -78.448, -93.8857, -115.949", \
            "-78.8212, -79.0105, -80.1002, -83.5411, -91.388, -106.568, -128.442", \
            "-97.2331, -97.4224, -98.5121, -101.828, -109.454, -124.112, -145.861" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-32.0874, -31.4146, -31.0042, -30.5131, -28.9826, -26.971, -23.2812", \
            "-33.3942, -32.7215, -32.311, -31.8199, -30.2894, -28.2779, -24.5881", \
            "-36.3368, -35.6641, -35.2537, -34.7626, -33.173, -31.201, -27.5112", \
            "-42.613, -41.9403, -41.5298, -40.9731, -39.4388, -37.4669, -33.8372", \
            "-52.5092, -51.7901, -51.278, -50.623, -49.0888, -46.8984, -43.4614", \
            "-65.5259, -64.8068, -64.1759, -63.4121, -61.6848, -59.3339, -56.0069", \
            "-82.3282, -81.6092, -80.9783, -80.1142, -78.2359, -75.5644, -72.2864" \
          );
        }

      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.385051;
      rise_capacitance : 0.385051;
      rise_capacitance_range (0.305452, 0.385051);
      fall_capacitance : 0.384237;
      fall_capacitance_range (0.306452, 0.384237);
      max_transition : 320;
      clock_gate_test_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!ENA";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "61.6413, 61.6413, 61.3792, 62.3697, 68.0724, 83.4819, 109.908", \
            "63.6192, 63.5942, 63.3321, 64.3226, 70.0253, 85.4348, 111.91", \
            "67.5448, 67.5198, 67.2577, 68.2482, 73.951, 89.3604, 115.79", \
            "74.3359, 74.3109, 74.0488, 75.0393, 80.7421, 96.1266, 122.433", \
            "84.3324, 84.3074, 84.0452, 85.0358, 90.7385, 105.99, 132.084", \
            "98.3358, 98.3973, 98.241, 99.2065, 104.909, 119.893, 145.729", \
            "118.577, 118.511, 118.189, 119.262, 124.837, 139.446, 164.809" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "50.3125, 48.6875, 46.8125, 45, 42.9539, 40.6743, 38.2235", \
            "51.625, 50.0956, 48.1581, 46.4274, 44.288, 41.9265, 39.6196", \
            "54.1636, 52.5831, 50.7081, 48.9149, 46.8331, 44.4716, 42.1022", \
            "59.2295, 57.649, 55.774, 53.9808, 51.899, 49.4125, 47.1057", \
            "67.4833, 65.851, 63.976, 62.1203, 59.8512, 57.0894, 54.7154", \
            "78.8057, 77.2359, 75.2984, 73.3177, 70.828, 67.7427, 65.1186", \
            "94.1968, 92.5645, 90.5645, 88.3963, 85.6877, 82.0873, 79.1054" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "61.6413, 61.6413, 61.3792, 62.3697, 68.0724, 83.4819, 109.908", \
            "63.6192, 63.5942, 63.3321, 64.3226, 70.0253, 85.4348, 111.91", \
            "67.5448, 67.5198, 67.2577, 68.2482, 73.951, 89.3604, 115.79", \
            "74.3359, 74.3109, 74.0488, 75.0393, 80.7421, 96.1266, 122.433", \
            "84.3324, 84.3074, 84.0452, 85.0358, 90.7385, 105.99, 132.084", \
            "98.3358, 98.3973, 98.241, 99.2065, 104.909, 119.893, 145.729", \
            "118.577, 118.511, 118.189, 119.262, 124.837, 139.446, 164.809" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "50.3125, 48.6875, 46.8125, 45, 42.9539, 40.6743, 38.2235", \
            "51.625, 50.0956, 48.1581, 46.4274, 44.288, 41.9265, 39.6196", \
            "54.1636, 52.5831, 50.7081, 48.9149, 46.8331, 44.4716, 42.1022", \
            "59.2295, 57.649, 55.774, 53.9808, 51.899, 49.4125, 47.1057", \
            "67.4833, 65.851, 63.976, 62.1203, 59.8512, 57.0894, 54.7154", \
            "78.8057, 77.2359, 75.2984, 73.3177, 70.828, 67.7427, 65.1186", \
            "94.1968, 92.5645, 90.5645, 88.3963, 85.6877, 82.0873, 79.1054" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!ENA";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-44.7615, -45.0228, -46.1056, -49.5615, -57.5827, -73.3687, -95.7039", \
            "-46.7512, -46.957, -48.1256, -51.5291, -59.5503, -75.3363, -97.6715", \
            "-50.7128, -50.9186, -52.0338, -55.4373, -63.521, -79.2303, -101.497", \
            "-57.5096, -57.7154, -58.8306, -62.2341, -70.3178, -85.9353, -108.118", \
            "-67.4787, -67.6845, -68.7997, -72.2032, -80.1619, -95.6544, -117.712", \
            "-81.6345, -81.8403, -82.9555, -86.2965, -94.1927, -109.308, -131.241", \
            "-101.603, -101.756, -102.871, -106.15, -113.859, -128.546, -150.167" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-32.5581, -31.8829, -31.4723, -30.9856, -29.4442, -27.4515, -23.7711", \
            "-33.9174, -33.2422, -32.8316, -32.3449, -30.8035, -28.8107, -25.1304", \
            "-36.4542, -35.779, -35.3683, -34.8817, -33.2819, -31.3259, -27.6827", \
            "-41.4649, -40.7897, -40.379, -39.8296, -38.2579, -36.302, -32.6868", \
            "-49.3127, -48.6375, -48.1303, -47.5086, -45.9369, -43.8183, -40.2893", \
            "-59.9266, -59.1944, -58.6872, -57.9857, -56.3276, -53.9801, -50.5356", \
            "-74.0528, -73.3456, -72.7043, -71.8349, -69.9839, -67.4298, -64.0215" \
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
            "-44.7615, -45.0228, -46.1056, -49.5615, -57.5827, -73.3687, -95.7039", \
            "-46.7512, -46.957, -48.1256, -51.5291, -59.5503, -75.3363, -97.6715", \
            "-50.7128, -50.9186, -52.0338, -55.4373, -63.521, -79.2303, -101.497", \
            "-57.5096, -57.7154, -58.8306, -62.2341, -70.3178, -85.9353, -108.118", \
            "-67.4787, -67.6845, -68.7997, -72.2032, -80.1619, -95.6544, -117.712", \
            "-81.6345, -81.8403, -82.9555, -86.2965, -94.1927, -109.308, -131.241", \
            "-101.603, -101.756, -102.871, -106.15, -113.859, -128.546, -150.167" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-32.5581, -31.8829, -31.4723, -30.9856, -29.4442, -27.4515, -23.7711", \
            "-33.9174, -33.2422, -32.8316, -32.3449, -30.8035, -28.8107, -25.1304", \
            "-36.4542, -35.779, -35.3683, -34.8817, -33.2819, -31.3259, -27.6827", \
            "-41.4649, -40.7897, -40.379, -39.8296, -38.2579, -36.302, -32.6868", \
            "-49.3127, -48.6375, -48.1303, -47.5086, -45.9369, -43.8183, -40.2893", \
            "-59.9266, -59.1944, -58.6872, -57.9857, -56.3276, -53.9801, -50.5356", \
            "-74.0528, -73.3456, -72.7043, -71.8349, -69.9839, -67.4298, -64.0215" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.98476;
      rise_capacitance : 1.98476;
      rise_capacitance_range (1.5415, 1.98476);
      fall_capacitance : 1.98019;
      fall_capacitance_range (1.54916, 1.98019);
      max_transition : 320;
      clock : true;
      clock_gate_clock_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(ENA) + (SE)";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.4531, 21.4531, 26.75, 41.9531, 81.9531, 161.953, 321.953" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "48.3771, 49.9085, 52.8461, 60.2249, 80.0451, 160.057, 320.055" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!ENA * !SE";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.375, 29.5625, 31.0625, 40, 80, 160, 320" \
          );
        }

      }
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
  }
}
