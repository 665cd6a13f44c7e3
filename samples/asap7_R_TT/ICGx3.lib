/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_ICGx3) {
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
            "16.5352, 18.8218, 22.637, 29.4643, 42.666, 68.9883, 121.551", \
            "18.3141, 20.5918, 24.4123, 31.251, 44.4604, 70.8117, 123.346", \
            "21.9713, 24.2377, 28.0507, 34.8951, 48.1286, 74.4735, 127.007", \
            "28.084, 30.4403, 34.2698, 41.0841, 54.3137, 80.6653, 133.229", \
            "36.6772, 39.0385, 42.8398, 49.6341, 62.9152, 89.315, 141.859", \
            "47.8769, 50.1249, 53.8826, 60.6752, 73.9524, 100.351, 153.001", \
            "61.5823, 63.8052, 67.5333, 74.334, 87.6252, 114.059, 166.689" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.94354, 11.1218, 17.3961, 30.4497, 57.1513, 110.869, 219.043", \
            "7.96942, 11.1399, 17.4493, 30.4715, 57.2223, 110.692, 218.969", \
            "8.05415, 11.2218, 17.4476, 30.3517, 57.3575, 110.996, 219.075", \
            "9.03, 11.9339, 17.8228, 30.6389, 57.4164, 110.975, 219.075", \
            "10.3106, 12.9061, 18.4625, 30.7818, 57.4689, 110.898, 219.055", \
            "10.9823, 13.3264, 18.756, 30.9391, 57.363, 111.185, 219.212", \
            "10.579, 12.9564, 18.5965, 30.9949, 57.6814, 111.149, 219.278" \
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
            "16.2961, 18.5456, 22.3645, 29.2728, 42.6248, 68.9608, 121.478", \
            "18.064, 20.3167, 24.1545, 31.0665, 44.4016, 70.7539, 123.271", \
            "21.7046, 23.965, 27.7768, 34.7033, 48.1114, 74.4127, 126.965", \
            "27.6817, 30.0459, 33.9821, 40.9967, 54.3293, 80.7251, 133.25", \
            "36.0951, 38.6401, 42.8095, 49.9633, 63.4016, 89.7932, 142.345", \
            "47.6906, 50.5693, 55.0571, 62.5137, 75.9744, 102.404, 155.038", \
            "63.493, 66.8693, 72.0111, 79.9707, 93.6709, 120.035, 172.593" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.76754, 10.9787, 17.57, 30.9504, 57.557, 111.42, 219.518", \
            "7.7885, 11.0461, 17.6792, 31.1544, 57.6891, 111.481, 219.607", \
            "7.89514, 11.221, 17.6203, 30.7976, 57.5348, 111.259, 219.525", \
            "8.87784, 12.0629, 18.438, 31.6219, 58.0751, 111.526, 219.569", \
            "10.6348, 13.7096, 19.7844, 32.2028, 58.3505, 111.943, 219.787", \
            "13.3186, 16.3397, 22.0307, 34.0423, 59.8853, 112.615, 220.161", \
            "17.0437, 20.2133, 26.0033, 37.1944, 61.5714, 113.804, 220.787" \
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
            "16.3535, 18.9318, 23.3822, 31.564, 47.3896, 78.7101, 141.193", \
            "18.1027, 20.6741, 25.1253, 33.3132, 49.1226, 80.4591, 142.971", \
            "21.4827, 24.0381, 28.5039, 36.6991, 52.6401, 83.9013, 146.407", \
            "26.4048, 29.0485, 33.6214, 41.9051, 57.7797, 89.1173, 151.673", \
            "33.1724, 35.8937, 40.4827, 48.8356, 64.8393, 96.2777, 158.8", \
            "42.0936, 45.0789, 49.7969, 58.1187, 74.0215, 105.559, 168.263", \
            "53.2883, 56.7148, 61.9248, 70.4164, 86.1842, 117.621, 180.23" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.35752, 13.5248, 22.1041, 38.9575, 72.9562, 141.331, 278.901", \
            "9.42138, 13.6128, 22.1314, 38.7525, 73.0072, 141.199, 278.886", \
            "9.45453, 13.8063, 22.1234, 39.3245, 72.6838, 141.278, 278.876", \
            "10.3759, 14.4466, 22.7477, 39.5679, 73.2762, 141.341, 278.932", \
            "11.7447, 15.6242, 23.3979, 39.8719, 73.6774, 141.803, 279.183", \
            "14.0577, 17.5536, 25.1012, 40.7312, 73.9638, 142.07, 279.419", \
            "17.9672, 21.5076, 28.2691, 42.8627, 75.0225, 142.58, 279.904" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.5352, 18.8218, 22.637, 29.4643, 42.666, 68.9883, 121.551", \
            "18.3141, 20.5918, 24.4123, 31.251, 44.4604, 70.8117, 123.346", \
            "21.9713, 24.2377, 28.0507, 34.8951, 48.1286, 74.4735, 127.007", \
            "28.084, 30.4403, 34.2698, 41.0841, 54.3293, 80.7251, 133.25", \
            "36.6772, 39.0385, 42.8398, 49.9633, 63.4016, 89.7932, 142.345", \
            "47.8769, 50.5693, 55.0571, 62.5137, 75.9744, 102.404, 155.038", \
            "63.493, 66.8693, 72.0111, 79.9707, 93.6709, 120.035, 172.593" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.94354, 11.1218, 17.57, 30.9504, 57.557, 111.42, 219.518", \
            "7.96942, 11.1399, 17.6792, 31.1544, 57.6891, 111.481, 219.607", \
            "8.05415, 11.2218, 17.6203, 30.7976, 57.5348, 111.259, 219.525", \
            "9.03, 12.0629, 18.438, 31.6219, 58.0751, 111.526, 219.569", \
            "10.6348, 13.7096, 19.7844, 32.2028, 58.3505, 111.943, 219.787", \
            "13.3186, 16.3397, 22.0307, 34.0423, 59.8853, 112.615, 220.161", \
            "17.0437, 20.2133, 26.0033, 37.1944, 61.5714, 113.804, 220.787" \
          );
        }

      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.421901;
      rise_capacitance : 0.421901;
      rise_capacitance_range (0.256364, 0.421901);
      fall_capacitance : 0.41927;
      fall_capacitance_range (0.255579, 0.41927);
      max_transition : 320;
      clock_gate_enable_pin : true;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.412499;
      rise_capacitance : 0.4122;
      rise_capacitance_range (0.328731, 0.4122);
      fall_capacitance : 0.412499;
      fall_capacitance_range (0.328974, 0.412499);
      max_transition : 320;
      clock_gate_test_pin : true;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.11886;
      rise_capacitance : 2.11886;
      rise_capacitance_range (1.62123, 2.11886);
      fall_capacitance : 2.11224;
      fall_capacitance_range (1.63016, 2.11224);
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
