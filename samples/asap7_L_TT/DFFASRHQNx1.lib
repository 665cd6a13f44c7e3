/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_L.sp (extracted) of ASAP7 L, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_L_TT_DFFASRHQNx1) {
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

  cell (DFFASRHQNx1_ASAP7_75t_L) {
    area : 0.37908;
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
      clear : "!SETN";
      preset : "!RESETN";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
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
            "42.452, 46.6837, 53.8297, 65.8449, 86.6119, 125.662, 202.925", \
            "43.9087, 48.135, 55.2833, 67.3049, 88.0233, 127.086, 204.362", \
            "46.5897, 50.8175, 57.9654, 69.9804, 90.7195, 129.812, 207.056", \
            "50.514, 54.7454, 61.895, 73.9121, 94.6346, 133.695, 210.969", \
            "55.6024, 59.8471, 66.9963, 79.0036, 99.7294, 138.82, 216.055", \
            "62.1708, 66.402, 73.5309, 85.5625, 106.26, 145.3, 222.614", \
            "70.0565, 74.2736, 81.4012, 93.4129, 114.126, 153.17, 230.457" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.3542, 22.674, 33.9664, 55.2291, 96.2952, 180.273, 351.536", \
            "16.3674, 22.7229, 34.181, 55.1732, 96.1122, 180.231, 351.614", \
            "16.3574, 22.831, 34.1192, 55.1259, 95.9385, 180.124, 351.523", \
            "16.3498, 22.7375, 34.0546, 55.1027, 96.1007, 180.238, 351.582", \
            "16.3661, 22.6688, 34.1734, 55.2758, 95.9971, 180.268, 351.595", \
            "16.3307, 22.7907, 34.0889, 54.9371, 95.9249, 180.204, 351.523", \
            "16.287, 22.6759, 34.0007, 54.7217, 96.2136, 180.16, 351.56" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "41.7582, 46.5403, 54.3056, 66.1302, 85.284, 119.349, 185.04", \
            "43.1962, 47.9841, 55.7492, 67.5746, 86.7384, 120.778, 186.492", \
            "45.9019, 50.6831, 58.4489, 70.273, 89.4338, 123.494, 189.192", \
            "49.9549, 54.7267, 62.4921, 74.3042, 93.4762, 127.511, 193.238", \
            "55.2334, 60.0188, 67.7576, 79.5781, 98.7346, 132.817, 198.505", \
            "62.1848, 66.9181, 74.6092, 86.3864, 105.459, 139.484, 205.293", \
            "70.7224, 75.4305, 83.1086, 94.8861, 113.985, 148.036, 213.795" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.2889, 24.1242, 33.5972, 50.2963, 82.5266, 146.678, 280.071", \
            "18.3235, 24.1354, 33.6007, 50.3017, 82.2922, 146.755, 280.1", \
            "18.29, 24.1237, 33.6033, 50.3657, 82.487, 146.703, 280.083", \
            "18.2556, 24.0128, 33.5045, 50.3296, 82.4128, 146.796, 280.099", \
            "18.2025, 23.9275, 33.4392, 50.1996, 82.5911, 146.568, 280.075", \
            "18.2293, 23.8113, 33.4506, 50.2448, 82.0917, 146.478, 279.934", \
            "18.3522, 24.0557, 33.4795, 50.1107, 82.0866, 146.58, 280.015" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK * !D * SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.4238, 43.1071, 49.3235, 60.0612, 79.9558, 118.783, 196.031", \
            "40.9449, 44.6284, 50.8366, 61.5637, 81.4773, 120.302, 197.576", \
            "43.8703, 47.5536, 53.7669, 64.4904, 84.4043, 123.227, 200.477", \
            "48.5261, 52.2082, 58.4196, 69.1374, 89.0614, 127.89, 205.139", \
            "55.7551, 59.4126, 65.5444, 76.2663, 96.1553, 135.013, 212.297", \
            "67.3483, 71.0308, 77.1651, 87.896, 107.751, 146.533, 223.845", \
            "86.5305, 90.2217, 96.4254, 107.163, 127.113, 165.912, 243.123" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.3611, 19.9616, 30.3551, 50.9392, 92.7337, 178.137, 350.707", \
            "14.3168, 19.9527, 30.3541, 51.1266, 92.7444, 178.141, 350.694", \
            "14.3125, 19.9618, 30.3643, 51.1209, 92.7642, 178.142, 350.679", \
            "14.3825, 19.9503, 30.3601, 51.0796, 92.7438, 178.142, 350.706", \
            "14.2368, 19.6862, 30.0306, 50.9608, 92.4865, 178.157, 350.684", \
            "14.397, 19.8101, 30.3155, 50.6467, 92.3079, 178.04, 350.584", \
            "14.6202, 19.9381, 30.4853, 50.9394, 92.8376, 178.038, 350.582" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK * D * SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.3989, 43.0808, 49.2941, 60.0293, 79.9286, 118.757, 196.003", \
            "40.9182, 44.6031, 50.8148, 61.531, 81.4413, 120.27, 197.524", \
            "43.8531, 47.5363, 53.7491, 64.4726, 84.3866, 123.21, 200.461", \
            "48.5167, 52.1986, 58.4095, 69.1522, 89.053, 127.881, 205.134", \
            "55.7564, 59.421, 65.5514, 76.2881, 96.1538, 134.996, 212.306", \
            "67.3494, 71.0367, 77.1701, 87.9044, 107.761, 146.542, 223.85", \
            "86.529, 90.2198, 96.4224, 107.151, 127.104, 165.911, 243.122" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.3317, 19.9416, 30.3301, 50.5814, 92.7403, 178.139, 350.707", \
            "14.3547, 19.9753, 30.358, 51.0629, 92.8268, 178.148, 350.69", \
            "14.3167, 19.9596, 30.3635, 51.1217, 92.7654, 178.144, 350.681", \
            "14.3818, 19.9494, 30.3587, 50.9007, 92.7456, 178.144, 350.709", \
            "14.2362, 19.6829, 30.0356, 50.8316, 92.6082, 178.133, 350.68", \
            "14.3383, 19.8063, 30.3184, 50.6444, 92.3074, 178.042, 350.587", \
            "14.6196, 19.9366, 30.4844, 50.9946, 92.8375, 178.04, 350.584" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "CLK * SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "49.7478, 53.6986, 60.3415, 71.5867, 91.8686, 130.849, 208.073", \
            "50.9409, 54.8887, 61.5298, 72.7693, 93.0693, 132.045, 209.28", \
            "52.9386, 56.8902, 63.5298, 74.7685, 95.0767, 134.055, 211.294", \
            "56.0577, 60.0038, 66.6271, 77.8905, 98.2015, 137.183, 214.429", \
            "60.2808, 64.1884, 70.7159, 82.0072, 102.344, 141.295, 218.577", \
            "65.6737, 69.6077, 76.1497, 87.3998, 107.623, 146.476, 223.772", \
            "71.3072, 75.3921, 82.1282, 93.5015, 113.786, 152.719, 229.89" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.7351, 21.6639, 32.317, 53.2368, 94.3972, 179.303, 351.302", \
            "15.7232, 21.5736, 32.3971, 53.2209, 94.4466, 179.306, 351.301", \
            "15.7302, 21.6042, 32.4163, 53.2022, 94.4549, 179.305, 351.3", \
            "15.7304, 21.6542, 32.3591, 53.2375, 94.2853, 179.307, 351.299", \
            "15.5692, 21.3057, 32.1234, 52.618, 94.4263, 179.327, 351.315", \
            "15.8387, 21.603, 32.3053, 52.6389, 93.9064, 179.116, 351.12", \
            "16.9055, 22.8096, 33.1718, 53.7753, 94.8242, 179.178, 351.12" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "49.7478, 53.6986, 60.3415, 71.5867, 91.8686, 130.849, 208.073", \
            "50.9409, 54.8887, 61.5298, 72.7693, 93.0693, 132.045, 209.28", \
            "52.9386, 56.8902, 63.5298, 74.7685, 95.0767, 134.055, 211.294", \
            "56.0577, 60.0038, 66.6271, 77.8905, 98.2015, 137.183, 214.429", \
            "60.2808, 64.1884, 70.7159, 82.0072, 102.344, 141.295, 218.577", \
            "67.3494, 71.0367, 77.1701, 87.9044, 107.761, 146.542, 223.85", \
            "86.5305, 90.2217, 96.4254, 107.163, 127.113, 165.912, 243.123" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.7351, 21.6639, 32.317, 53.2368, 94.3972, 179.303, 351.302", \
            "15.7232, 21.5736, 32.3971, 53.2209, 94.4466, 179.306, 351.301", \
            "15.7302, 21.6042, 32.4163, 53.2022, 94.4549, 179.305, 351.3", \
            "15.7304, 21.6542, 32.3591, 53.2375, 94.2853, 179.307, 351.299", \
            "15.5692, 21.3057, 32.1234, 52.618, 94.4263, 179.327, 351.315", \
            "15.8387, 21.603, 32.3053, 52.6389, 93.9064, 179.116, 351.12", \
            "16.9055, 22.8096, 33.1718, 53.7753, 94.8242, 179.178, 351.12" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.0847, 31.77, 37.9856, 48.7168, 68.6419, 107.435, 184.754", \
            "28.5898, 32.2814, 38.4924, 49.2143, 69.1364, 107.956, 185.282", \
            "29.5269, 33.2071, 39.4187, 50.1483, 70.0807, 108.921, 186.206", \
            "31.186, 34.8843, 41.1283, 51.9412, 71.8415, 110.713, 188.024", \
            "33.9912, 37.7547, 44.0973, 54.9726, 75.0177, 113.97, 191.313", \
            "38.3217, 42.2739, 48.801, 59.8741, 80.0503, 119.066, 196.534", \
            "43.9917, 48.2516, 55.163, 66.7956, 87.4839, 126.849, 204.418" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.2937, 19.9835, 30.3019, 51.162, 92.7814, 178.125, 350.711", \
            "14.3747, 19.9273, 30.3656, 51.1075, 92.659, 178.136, 350.623", \
            "14.3865, 19.9885, 30.3913, 51.1574, 92.8509, 178.15, 350.709", \
            "14.6307, 20.1476, 30.5767, 51.1936, 92.6661, 178.224, 350.687", \
            "15.2887, 20.7799, 31.0327, 51.5329, 93.4505, 178.44, 350.916", \
            "16.7543, 22.2048, 32.6003, 52.7615, 94.2371, 179.103, 351.302", \
            "19.1893, 24.7713, 35.5542, 55.5216, 96.3609, 180.806, 352.401" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.1676, 31.8576, 38.0732, 48.7933, 68.7193, 107.567, 184.839", \
            "28.6931, 32.3845, 38.5923, 49.3227, 69.1822, 108.091, 185.365", \
            "29.677, 33.3565, 39.5678, 50.2915, 70.1913, 109.075, 186.35", \
            "31.4258, 35.1225, 41.362, 52.1703, 72.0707, 110.94, 188.247", \
            "34.3159, 38.0669, 44.4081, 55.301, 75.3385, 114.303, 191.622", \
            "38.7158, 42.6904, 49.2066, 60.3037, 80.4413, 119.455, 196.926", \
            "44.3979, 48.6495, 55.5846, 67.2321, 87.9276, 127.279, 204.828" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.2939, 19.9454, 30.3624, 51.0874, 92.7311, 178.14, 350.716", \
            "14.3679, 19.8162, 30.3644, 51.1532, 92.6084, 178.141, 350.714", \
            "14.31, 19.9611, 30.344, 51.129, 92.7521, 178.087, 350.716", \
            "14.5936, 20.1835, 30.3715, 51.3217, 92.6558, 178.222, 350.691", \
            "15.219, 20.7338, 31.023, 51.4009, 93.4512, 178.389, 350.92", \
            "16.7242, 22.2553, 32.5683, 52.6279, 94.1775, 179.079, 351.297", \
            "19.2045, 24.8313, 35.4354, 55.4659, 96.365, 180.823, 352.391" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * !RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.5256, 36.4685, 43.0784, 54.321, 74.6478, 113.575, 190.803", \
            "33.1913, 37.1387, 43.759, 54.9779, 75.235, 114.229, 191.449", \
            "34.6219, 38.5687, 45.1748, 56.4035, 76.6627, 115.615, 192.86", \
            "37.3685, 41.3394, 47.9745, 59.2325, 79.529, 118.474, 195.704", \
            "41.4558, 45.5219, 52.2211, 63.6025, 84.0802, 123.098, 200.355", \
            "47.5313, 51.6677, 58.5904, 70.2827, 90.8416, 130.004, 207.373", \
            "55.4021, 59.8476, 67.1961, 79.3459, 100.334, 139.72, 217.241" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6971, 21.6242, 32.2697, 53.2408, 94.609, 179.337, 351.327", \
            "15.7023, 21.5506, 32.4239, 53.1977, 94.2764, 179.298, 351.341", \
            "15.7654, 21.5362, 32.4297, 53.2375, 94.3161, 179.304, 351.32", \
            "16.0196, 21.8867, 32.6085, 53.3889, 94.642, 179.264, 351.293", \
            "16.6142, 22.4077, 32.9647, 53.3182, 95.1092, 179.553, 351.436", \
            "17.7031, 23.8399, 34.4995, 54.623, 96.2831, 180.227, 351.892", \
            "20.2118, 26.3449, 37.0978, 57.7921, 98.027, 181.783, 352.7" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.5256, 36.4685, 43.0784, 54.321, 74.6478, 113.575, 190.803", \
            "33.1913, 37.1387, 43.759, 54.9779, 75.235, 114.229, 191.449", \
            "34.6219, 38.5687, 45.1748, 56.4035, 76.6627, 115.615, 192.86", \
            "37.3685, 41.3394, 47.9745, 59.2325, 79.529, 118.474, 195.704", \
            "41.4558, 45.5219, 52.2211, 63.6025, 84.0802, 123.098, 200.355", \
            "47.5313, 51.6677, 58.5904, 70.2827, 90.8416, 130.004, 207.373", \
            "55.4021, 59.8476, 67.1961, 79.3459, 100.334, 139.72, 217.241" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6971, 21.6242, 32.2697, 53.2408, 94.609, 179.337, 351.327", \
            "15.7023, 21.5506, 32.4239, 53.1977, 94.2764, 179.298, 351.341", \
            "15.7654, 21.5362, 32.4297, 53.2375, 94.3161, 179.304, 351.32", \
            "16.0196, 21.8867, 32.6085, 53.3889, 94.642, 179.264, 351.293", \
            "16.6142, 22.4077, 32.9647, 53.3182, 95.1092, 179.553, 351.436", \
            "17.7031, 23.8399, 34.4995, 54.623, 96.2831, 180.227, 351.892", \
            "20.2118, 26.3449, 37.0978, 57.7921, 98.027, 181.783, 352.7" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.2972, 28.5136, 33.8481, 43.0414, 59.9172, 92.7795, 158.219", \
            "26.5001, 29.725, 35.0719, 44.2475, 61.1322, 93.9918, 159.46", \
            "28.6133, 31.8331, 37.1829, 46.3724, 63.2619, 96.129, 161.615", \
            "32.3109, 35.5692, 40.9485, 50.1475, 67.0573, 99.9703, 165.41", \
            "37.6897, 41.1016, 46.6885, 56.0213, 73.0241, 106.048, 171.491", \
            "45.81, 49.4427, 55.2791, 65.0195, 82.1701, 115.16, 180.742", \
            "58.5042, 62.5195, 68.8893, 79.139, 96.8552, 130.072, 195.726" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.6772, 15.952, 24.1797, 40.5369, 73.4108, 140.695, 276.616", \
            "11.6487, 16.0071, 24.225, 40.5031, 73.555, 140.711, 276.621", \
            "11.6883, 15.9841, 24.2563, 40.5377, 73.4485, 140.712, 276.623", \
            "12.1486, 16.3531, 24.5062, 40.6384, 73.5002, 140.614, 276.584", \
            "13.2193, 17.5598, 25.4074, 41.221, 74.3195, 140.861, 276.675", \
            "15.0227, 19.3541, 27.4353, 42.9185, 75.1064, 141.505, 277.023", \
            "18.1648, 22.5322, 30.5972, 46.0312, 77.5981, 143.103, 277.888" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.2704, 29.927, 35.8393, 45.3124, 62.2122, 95.0761, 160.535", \
            "27.4829, 31.1437, 37.0553, 46.5332, 63.4296, 96.3051, 161.768", \
            "29.6232, 33.2774, 39.1882, 48.6681, 65.5723, 98.4746, 163.925", \
            "33.4907, 37.1687, 43.07, 52.5355, 69.4443, 102.324, 167.781", \
            "39.1474, 43.0283, 49.0954, 58.6422, 75.5402, 108.435, 173.921", \
            "47.8085, 51.9194, 58.1386, 67.7516, 84.7204, 117.561, 183.052", \
            "61.4003, 65.7778, 72.0992, 81.7239, 98.6266, 131.463, 196.92" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0158, 17.668, 25.9505, 41.7709, 74.3122, 140.701, 276.399", \
            "13.0364, 17.6797, 25.921, 41.6619, 74.2868, 140.697, 276.396", \
            "13.0596, 17.6738, 25.9244, 41.6579, 74.2864, 140.574, 276.408", \
            "13.5654, 18.0975, 26.1986, 41.9105, 74.3542, 140.645, 276.373", \
            "14.8926, 19.3251, 27.146, 42.2838, 74.4546, 140.864, 276.449", \
            "17.0448, 21.3318, 28.7671, 43.5082, 75.0619, 140.848, 276.476", \
            "20.3448, 24.2166, 31.1438, 45.1307, 75.7017, 141.384, 276.666" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.5529, 28.7751, 34.102, 43.2586, 60.1084, 92.9493, 158.424", \
            "26.7851, 30, 35.3329, 44.4695, 61.2999, 94.2252, 159.645", \
            "28.963, 32.1664, 37.4931, 46.6684, 63.5181, 96.3594, 161.843", \
            "32.7208, 35.9593, 41.3164, 50.5103, 67.3633, 100.239, 165.66", \
            "38.1793, 41.5769, 47.1382, 56.4434, 73.4079, 106.387, 171.809", \
            "46.3484, 49.9471, 55.7729, 65.4674, 82.6152, 115.565, 181.133", \
            "59.1777, 63.1527, 69.5074, 79.7351, 97.4178, 130.638, 196.244" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.6793, 16.005, 24.2272, 40.5469, 73.5022, 140.735, 276.601", \
            "11.6763, 15.9749, 24.2378, 40.4742, 73.7772, 140.534, 276.587", \
            "11.6667, 15.9318, 24.2681, 40.5484, 73.4167, 140.715, 276.633", \
            "12.0757, 16.3695, 24.3823, 40.7181, 73.6796, 140.599, 276.56", \
            "13.1729, 17.4439, 25.3857, 41.2617, 74.3235, 140.854, 276.657", \
            "15.0452, 19.3508, 27.299, 42.9418, 75.1261, 141.456, 277.006", \
            "18.2098, 22.6532, 30.5988, 46.0048, 77.611, 143.178, 277.858" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.5211, 30.1698, 36.0678, 45.5279, 62.4426, 95.3113, 160.717", \
            "27.7584, 31.4066, 37.3029, 46.7598, 63.6802, 96.555, 161.993", \
            "29.9492, 33.591, 39.4859, 48.9547, 65.872, 98.7289, 164.201", \
            "33.8841, 37.5459, 43.4241, 52.8742, 69.7517, 102.618, 168.114", \
            "39.6482, 43.4975, 49.5375, 59.0562, 75.9685, 108.865, 174.321", \
            "48.4159, 52.4697, 58.6461, 68.2429, 85.1868, 118.025, 183.518", \
            "62.112, 66.3971, 72.669, 82.2592, 99.1459, 131.97, 197.42" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0324, 17.6443, 25.8213, 41.6741, 74.0647, 140.486, 276.325", \
            "12.9951, 17.6438, 25.8397, 41.8501, 74.3044, 140.563, 276.365", \
            "12.9873, 17.6263, 25.8548, 41.5911, 74.267, 140.691, 276.399", \
            "13.536, 18.0428, 26.0751, 41.638, 74.1907, 140.708, 276.412", \
            "14.8676, 19.2194, 27.0378, 42.2553, 74.5819, 140.82, 276.415", \
            "16.9928, 21.1748, 28.6355, 43.4832, 75.0159, 140.88, 276.496", \
            "20.3288, 24.1422, 31.0193, 44.9825, 75.6684, 141.395, 276.649" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * !RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.9086, 30.4348, 36.1791, 45.8767, 63.1419, 96.1767, 161.618", \
            "28.389, 31.9088, 37.655, 47.374, 64.6442, 97.6177, 163.108", \
            "31.2913, 34.7992, 40.5684, 50.2522, 67.5622, 100.583, 166.002", \
            "36.328, 39.8735, 45.6629, 55.4162, 72.7285, 105.736, 171.192", \
            "43.43, 47.1181, 53.0585, 62.9307, 80.3904, 113.55, 178.986", \
            "53.4932, 57.4097, 63.6179, 73.794, 91.5297, 124.72, 190.309", \
            "68.0723, 72.3309, 79.047, 89.7529, 107.841, 141.338, 206.946" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0569, 17.5318, 26.1334, 42.6237, 75.6154, 141.986, 277.421", \
            "13.0764, 17.6588, 26.1636, 42.8259, 75.3327, 142.045, 277.438", \
            "13.1013, 17.6835, 26.2201, 42.5356, 75.4697, 141.916, 277.34", \
            "13.5452, 18.0834, 26.5199, 42.9501, 75.3599, 142.069, 277.415", \
            "14.7342, 19.2512, 27.3936, 43.4856, 76.3027, 142.244, 277.481", \
            "16.6244, 21.1717, 29.2741, 45.2712, 77.0568, 143.01, 277.994", \
            "19.553, 24.1232, 32.4274, 48.0034, 79.5742, 144.577, 278.696" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.8005, 33.0383, 40.0732, 50.848, 68.7446, 102.001, 167.465", \
            "30.2596, 34.489, 41.5157, 52.2894, 70.1636, 103.441, 168.915", \
            "33.1425, 37.3679, 44.3905, 55.1667, 73.0484, 106.304, 171.802", \
            "38.3444, 42.5852, 49.6076, 60.3767, 78.2723, 111.527, 177.02", \
            "45.7376, 50.0367, 57.042, 67.7918, 85.6756, 118.94, 184.427", \
            "56.2925, 60.8327, 68.1676, 79.1431, 97.1917, 130.47, 196.031", \
            "71.7329, 76.7752, 84.7254, 96.1795, 114.395, 147.673, 213.227" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.2945, 20.7347, 29.7346, 46.2937, 77.8886, 143.106, 277.707", \
            "15.2532, 20.7415, 29.7913, 45.9436, 78.1096, 143.207, 277.733", \
            "15.3401, 20.786, 29.7471, 46.2833, 78.1578, 143.33, 277.689", \
            "15.7908, 21.1939, 30.0798, 46.2839, 78.0538, 143.295, 277.745", \
            "16.9674, 22.0988, 30.6907, 46.5727, 78.38, 143.263, 277.778", \
            "19.1943, 24.2886, 32.7727, 48.1695, 79.1114, 143.834, 278.027", \
            "23.0237, 28.2057, 36.3875, 51.387, 81.0749, 144.703, 278.37" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.8005, 33.0383, 40.0732, 50.848, 68.7446, 102.001, 167.465", \
            "30.2596, 34.489, 41.5157, 52.2894, 70.1636, 103.441, 168.915", \
            "33.1425, 37.3679, 44.3905, 55.1667, 73.0484, 106.304, 171.802", \
            "38.3444, 42.5852, 49.6076, 60.3767, 78.2723, 111.527, 177.02", \
            "45.7376, 50.0367, 57.042, 67.7918, 85.6756, 118.94, 184.427", \
            "56.2925, 60.8327, 68.1676, 79.1431, 97.1917, 130.47, 196.031", \
            "71.7329, 76.7752, 84.7254, 96.1795, 114.395, 147.673, 213.227" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.2945, 20.7347, 29.7346, 46.2937, 77.8886, 143.106, 277.707", \
            "15.2532, 20.7415, 29.7913, 45.9436, 78.1096, 143.207, 277.733", \
            "15.3401, 20.786, 29.7471, 46.2833, 78.1578, 143.33, 277.689", \
            "15.7908, 21.1939, 30.0798, 46.2839, 78.0538, 143.295, 277.745", \
            "16.9674, 22.0988, 30.6907, 46.5727, 78.38, 143.263, 277.778", \
            "19.1943, 24.2886, 32.7727, 48.1695, 79.1114, 143.834, 278.027", \
            "23.0237, 28.2057, 36.3875, 51.387, 81.0749, 144.703, 278.696" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.475593;
      rise_capacitance : 0.475593;
      rise_capacitance_range (0.472294, 0.475593);
      fall_capacitance : 0.472959;
      fall_capacitance_range (0.470981, 0.472959);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.579501;
      rise_capacitance : 0.579501;
      rise_capacitance_range (0.468693, 0.579501);
      fall_capacitance : 0.575106;
      fall_capacitance_range (0.468767, 0.575106);
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.770829;
      rise_capacitance : 0.76845;
      rise_capacitance_range (0.645963, 0.76845);
      fall_capacitance : 0.770829;
      fall_capacitance_range (0.630586, 0.770829);
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.11583;
      rise_capacitance : 1.11583;
      rise_capacitance_range (0.881543, 1.11583);
      fall_capacitance : 1.11428;
      fall_capacitance_range (0.865664, 1.11428);
      max_transition : 320;
    }
  }
}
