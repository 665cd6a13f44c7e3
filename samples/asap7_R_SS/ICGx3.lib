/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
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
            "30.2259, 33.7424, 39.6029, 50.0991, 70.3615, 110.731, 191.305", \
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
            "12.4266, 17.2582, 26.747, 46.1979, 86.1912, 167.441, 330.684", \
            "12.4396, 17.3674, 26.7569, 46.2194, 86.4328, 167.583, 330.72", \
            "12.9743, 17.6835, 26.8013, 46.1357, 86.4607, 167.556, 330.728", \
            "15.0262, 19.0988, 27.798, 46.721, 86.6322, 167.518, 330.689", \
            "16.6995, 20.4859, 28.5421, 47.2035, 86.7957, 167.794, 330.9", \
            "17.1735, 20.6928, 28.7154, 47.3873, 86.8139, 168.143, 331.065" \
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
            "24.4904, 28.0088, 33.9082, 44.4915, 64.9335, 105.296, 185.869", \
            "26.2105, 29.7186, 35.6317, 46.2286, 66.6355, 107.057, 187.612", \
            "29.8131, 33.3146, 39.2337, 49.83, 70.2837, 110.694, 191.266", \
            "36.816, 40.328, 46.2744, 56.9214, 77.4239, 117.79, 198.383", \
            "47.0232, 50.8259, 57.0574, 67.943, 88.4605, 128.867, 209.465", \
            "60.5598, 64.7684, 71.4945, 82.7095, 103.459, 143.99, 224.523", \
            "78.264, 83.0204, 90.4779, 102.306, 123.353, 163.899, 244.567" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.2259, 17.2588, 27.342, 47.2868, 87.3259, 168.491, 331.81", \
            "12.2664, 17.3118, 27.3928, 47.2269, 87.5281, 168.665, 331.88", \
            "12.275, 17.2647, 27.3732, 47.1925, 87.4259, 168.64, 331.873", \
            "12.8958, 17.8534, 27.4622, 47.4027, 87.6672, 168.507, 331.785", \
            "15.295, 19.9145, 29.2908, 48.4452, 88.4182, 168.739, 331.883", \
            "18.8202, 23.3579, 32.3829, 50.9565, 89.9834, 169.843, 332.361", \
            "24.1476, 28.552, 37.2686, 55.1494, 92.9106, 171.498, 333.309" \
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
            "23.7473, 27.8561, 35.0251, 48.3252, 74.225, 125.544, 228.106", \
            "25.5734, 29.6925, 36.8615, 50.1805, 76.0426, 127.425, 229.99", \
            "29.2836, 33.3791, 40.5445, 53.8569, 79.7643, 131.181, 233.766", \
            "35.8407, 39.9971, 47.1985, 60.5707, 86.5106, 137.9, 240.512", \
            "45.1351, 49.4643, 56.8154, 70.34, 96.3308, 147.78, 250.383", \
            "57.9608, 62.5967, 70.1745, 83.6312, 109.792, 161.379, 263.966", \
            "75.2267, 80.4791, 88.5816, 102.265, 128.239, 179.791, 282.704" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.9624, 21.5806, 35.5171, 63.1869, 118.589, 231.188, 456.668", \
            "14.8775, 21.8188, 35.536, 63.2289, 118.872, 231.163, 456.685", \
            "15.0944, 21.6619, 35.5152, 63.1002, 118.885, 231.208, 456.671", \
            "15.7179, 22.3794, 35.9884, 63.2069, 118.899, 231.235, 456.689", \
            "17.5061, 23.9738, 36.9607, 64.2815, 119.493, 231.417, 456.7", \
            "20.7416, 26.7604, 39.4394, 65.447, 120.304, 232.035, 457.115", \
            "26.1923, 31.8778, 43.024, 68.1984, 121.716, 232.957, 457.701" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.9008, 28.4289, 34.2676, 44.7336, 64.9779, 105.339, 185.906", \
            "26.618, 30.1488, 35.9991, 46.4784, 66.7299, 107.057, 187.647", \
            "30.2259, 33.7424, 39.6029, 50.0991, 70.3615, 110.731, 191.305", \
            "37.3064, 40.8036, 46.6322, 57.1088, 77.4239, 117.79, 198.383", \
            "47.7129, 51.3401, 57.2207, 67.943, 88.4605, 128.867, 209.465", \
            "61.1011, 64.7684, 71.4945, 82.7095, 103.459, 143.99, 224.523", \
            "78.264, 83.0204, 90.4779, 102.306, 123.353, 163.899, 244.567" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.4513, 17.2976, 27.342, 47.2868, 87.3259, 168.491, 331.81", \
            "12.4266, 17.3118, 27.3928, 47.2269, 87.5281, 168.665, 331.88", \
            "12.4396, 17.3674, 27.3732, 47.1925, 87.4259, 168.64, 331.873", \
            "12.9743, 17.8534, 27.4622, 47.4027, 87.6672, 168.507, 331.785", \
            "15.295, 19.9145, 29.2908, 48.4452, 88.4182, 168.739, 331.883", \
            "18.8202, 23.3579, 32.3829, 50.9565, 89.9834, 169.843, 332.361", \
            "24.1476, 28.552, 37.2686, 55.1494, 92.9106, 171.498, 333.309" \
          );
        }

      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.393879;
      rise_capacitance : 0.393879;
      rise_capacitance_range (0.240502, 0.393879);
      fall_capacitance : 0.384419;
      fall_capacitance_range (0.239844, 0.384419);
      max_transition : 320;
      clock_gate_enable_pin : true;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.385722;
      rise_capacitance : 0.385722;
      rise_capacitance_range (0.30547, 0.385722);
      fall_capacitance : 0.383724;
      fall_capacitance_range (0.305705, 0.383724);
      max_transition : 320;
      clock_gate_test_pin : true;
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
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
  }
}
