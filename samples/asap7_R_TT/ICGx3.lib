/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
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
            "16.537, 18.8316, 22.648, 29.4758, 42.682, 68.9879, 121.583", \
            "18.3136, 20.5932, 24.4193, 31.2595, 44.474, 70.7908, 123.381", \
            "21.9797, 24.2486, 28.0606, 34.9081, 48.1375, 74.484, 127.059", \
            "28.0786, 30.4337, 34.264, 41.0792, 54.3118, 80.6704, 133.254", \
            "36.6489, 39.0155, 42.8307, 49.6226, 62.898, 89.2872, 141.888", \
            "47.8085, 50.0988, 53.8431, 60.6315, 73.9184, 100.322, 152.986", \
            "61.5252, 63.7963, 67.5296, 74.3282, 87.6186, 114.047, 166.71" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.95271, 11.2213, 17.4572, 30.3775, 57.1193, 111.088, 218.99", \
            "7.94949, 11.1632, 17.4786, 30.3682, 57.1213, 111.141, 219.074", \
            "8.07987, 11.2616, 17.4533, 30.3827, 57.1003, 110.937, 219.031", \
            "9.00536, 11.9429, 17.8584, 30.5571, 57.1691, 110.881, 218.996", \
            "10.2847, 12.91, 18.4737, 30.8206, 56.9995, 111.09, 219.186", \
            "10.9307, 13.3205, 18.6856, 31.0035, 57.5774, 110.986, 219.27", \
            "10.5289, 12.9721, 18.6471, 31.1232, 57.2701, 111.25, 219.46" \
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
            "16.2932, 18.569, 22.4046, 29.3004, 42.5935, 68.98, 121.557", \
            "18.0695, 20.339, 24.1701, 31.0695, 44.3753, 70.7505, 123.349", \
            "21.7192, 23.9829, 27.8078, 34.7377, 48.1175, 74.4912, 127.031", \
            "27.6809, 30.0476, 33.9861, 40.9905, 54.3448, 80.7509, 133.293", \
            "36.086, 38.6276, 42.8095, 50.0032, 63.4208, 89.8468, 142.419", \
            "47.6534, 50.5317, 55.0343, 62.5553, 76.0145, 102.436, 155.081", \
            "63.553, 66.8753, 71.9917, 80.0105, 93.8025, 120.152, 172.695" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.78636, 11.1449, 17.7954, 30.9444, 58.2784, 111.735, 219.707", \
            "7.80437, 11.1578, 17.7103, 30.9278, 58.2679, 111.69, 219.711", \
            "7.87846, 11.2536, 17.6818, 31.0457, 57.9826, 111.608, 219.652", \
            "8.93901, 12.0128, 18.3517, 31.4076, 58.4086, 111.795, 219.718", \
            "10.625, 13.7136, 19.8955, 32.3265, 58.2848, 111.87, 219.727", \
            "13.3394, 16.2712, 22.2801, 34.3386, 60.0737, 112.355, 220.136", \
            "17.1002, 20.3123, 25.9508, 37.5436, 62.3474, 114, 220.785" \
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
            "16.3683, 18.9505, 23.402, 31.5682, 47.4403, 78.6933, 141.216", \
            "18.1195, 20.6893, 25.1323, 33.3039, 49.1336, 80.483, 143", \
            "21.4849, 24.0518, 28.5141, 36.7041, 52.5946, 83.9554, 146.427", \
            "26.4099, 29.0706, 33.6301, 41.9249, 57.8342, 89.2133, 151.683", \
            "33.1673, 35.9151, 40.5145, 48.8517, 64.8519, 96.3077, 158.851", \
            "42.0774, 45.0813, 49.8074, 58.1436, 74.0427, 105.585, 168.249", \
            "53.2485, 56.6753, 61.8855, 70.3875, 86.2351, 117.587, 180.233" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.37754, 13.6223, 21.9674, 38.9974, 72.9724, 141.355, 278.934", \
            "9.43564, 13.5512, 22.0225, 38.9221, 73.1328, 141.272, 278.89", \
            "9.61125, 13.6315, 22.074, 38.8331, 73.0829, 141.435, 278.968", \
            "10.2946, 14.5032, 22.7013, 39.4054, 72.9757, 141.541, 278.998", \
            "11.6731, 15.4579, 23.5277, 39.9001, 73.6657, 141.675, 279.137", \
            "14.1281, 17.6812, 25.0778, 41.1624, 74.0394, 142.208, 279.531", \
            "17.8754, 21.4712, 28.3469, 42.7571, 75.3816, 142.633, 279.89" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.537, 18.8316, 22.648, 29.4758, 42.682, 68.9879, 121.583", \
            "18.3136, 20.5932, 24.4193, 31.2595, 44.474, 70.7908, 123.381", \
            "21.9797, 24.2486, 28.0606, 34.9081, 48.1375, 74.4912, 127.059", \
            "28.0786, 30.4337, 34.264, 41.0792, 54.3448, 80.7509, 133.293", \
            "36.6489, 39.0155, 42.8307, 50.0032, 63.4208, 89.8468, 142.419", \
            "47.8085, 50.5317, 55.0343, 62.5553, 76.0145, 102.436, 155.081", \
            "63.553, 66.8753, 71.9917, 80.0105, 93.8025, 120.152, 172.695" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.95271, 11.2213, 17.7954, 30.9444, 58.2784, 111.735, 219.707", \
            "7.94949, 11.1632, 17.7103, 30.9278, 58.2679, 111.69, 219.711", \
            "8.07987, 11.2616, 17.6818, 31.0457, 57.9826, 111.608, 219.652", \
            "9.00536, 12.0128, 18.3517, 31.4076, 58.4086, 111.795, 219.718", \
            "10.625, 13.7136, 19.8955, 32.3265, 58.2848, 111.87, 219.727", \
            "13.3394, 16.2712, 22.2801, 34.3386, 60.0737, 112.355, 220.136", \
            "17.1002, 20.3123, 25.9508, 37.5436, 62.3474, 114, 220.785" \
          );
        }

      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.421813;
      rise_capacitance : 0.421813;
      rise_capacitance_range (0.256237, 0.421813);
      fall_capacitance : 0.418869;
      fall_capacitance_range (0.255613, 0.418869);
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
            "38.7414, 38.8579, 39.294, 42.1182, 50.1347, 66.1255, 89.1959", \
            "40.5152, 40.6316, 41.0678, 43.9566, 51.9383, 67.9291, 90.9995", \
            "43.7931, 43.9095, 44.3457, 47.2344, 55.2162, 71.1472, 94.149", \
            "48.5495, 48.6659, 49.1021, 51.9909, 59.9401, 75.7748, 98.648", \
            "55.1463, 55.2628, 55.6989, 58.5607, 66.4771, 82.1254, 104.999", \
            "64.0708, 64.1872, 64.6234, 67.4852, 75.2674, 90.7653, 113.467", \
            "75.7843, 75.9008, 76.2883, 79.1501, 86.8038, 101.87, 124.572" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.1094, 30.9219, 29.7344, 28.7344, 27.5684, 27.2365, 27.7387", \
            "33.5469, 32.4219, 31.2344, 30.2344, 29.0059, 28.7731, 29.2127", \
            "36.7969, 35.6719, 34.4844, 33.4844, 32.2559, 31.9606, 32.5252", \
            "42.8594, 41.7344, 40.5469, 39.5469, 38.1934, 37.8356, 38.4002", \
            "51.6094, 50.4844, 49.2344, 48.0469, 46.5831, 46.0377, 46.6024", \
            "63.6094, 62.4219, 61.1719, 59.8655, 58.199, 57.3412, 57.7808", \
            "80.2969, 79.0469, 77.6719, 76.178, 74.2101, 72.8172, 73.1318" \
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
            "38.7414, 38.8579, 39.294, 42.1182, 50.1347, 66.1255, 89.1959", \
            "40.5152, 40.6316, 41.0678, 43.9566, 51.9383, 67.9291, 90.9995", \
            "43.7931, 43.9095, 44.3457, 47.2344, 55.2162, 71.1472, 94.149", \
            "48.5495, 48.6659, 49.1021, 51.9909, 59.9401, 75.7748, 98.648", \
            "55.1463, 55.2628, 55.6989, 58.5607, 66.4771, 82.1254, 104.999", \
            "64.0708, 64.1872, 64.6234, 67.4852, 75.2674, 90.7653, 113.467", \
            "75.7843, 75.9008, 76.2883, 79.1501, 86.8038, 101.87, 124.572" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.1094, 30.9219, 29.7344, 28.7344, 27.5684, 27.2365, 27.7387", \
            "33.5469, 32.4219, 31.2344, 30.2344, 29.0059, 28.7731, 29.2127", \
            "36.7969, 35.6719, 34.4844, 33.4844, 32.2559, 31.9606, 32.5252", \
            "42.8594, 41.7344, 40.5469, 39.5469, 38.1934, 37.8356, 38.4002", \
            "51.6094, 50.4844, 49.2344, 48.0469, 46.5831, 46.0377, 46.6024", \
            "63.6094, 62.4219, 61.1719, 59.8655, 58.199, 57.3412, 57.7808", \
            "80.2969, 79.0469, 77.6719, 76.178, 74.2101, 72.8172, 73.1318" \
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
            "-29.2188, -29.7813, -31.4763, -35.5957, -44.3605, -59.0109, -78.4642", \
            "-31.0312, -31.5312, -33.2263, -37.4027, -46.2205, -60.8709, -80.2617", \
            "-34.2812, -34.8438, -36.5388, -40.6527, -49.4705, -64.0584, -83.3867", \
            "-39.0312, -39.5938, -41.2888, -45.4027, -54.158, -68.6704, -87.9243", \
            "-45.5938, -46.1562, -47.8513, -51.9652, -60.5654, -74.9527, -94.1442", \
            "-54.5313, -55.0313, -56.7263, -60.7777, -69.1904, -83.4527, -102.519", \
            "-66.0938, -66.5938, -68.2888, -72.2777, -80.5029, -94.3759, -113.442" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.0701, -20.8171, -20.8012, -20.4077, -19.9949, -19.448, -18.859", \
            "-22.5404, -22.2875, -22.2716, -21.878, -21.4653, -20.9183, -20.3294", \
            "-25.8007, -25.5478, -25.5319, -25.1383, -24.6732, -24.2093, -23.6703", \
            "-31.7683, -31.5154, -31.4228, -31.0292, -30.4421, -30.029, -29.5633", \
            "-40.1365, -39.7946, -39.7019, -39.2038, -38.5147, -38.1842, -37.8054", \
            "-51.5734, -51.2315, -51.0561, -50.4456, -49.5952, -49.1835, -48.9458", \
            "-67.1228, -66.7809, -66.6055, -65.8723, -64.8091, -64.0966, -63.9822" \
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
            "-29.2188, -29.7813, -31.4763, -35.5957, -44.3605, -59.0109, -78.4642", \
            "-31.0312, -31.5312, -33.2263, -37.4027, -46.2205, -60.8709, -80.2617", \
            "-34.2812, -34.8438, -36.5388, -40.6527, -49.4705, -64.0584, -83.3867", \
            "-39.0312, -39.5938, -41.2888, -45.4027, -54.158, -68.6704, -87.9243", \
            "-45.5938, -46.1562, -47.8513, -51.9652, -60.5654, -74.9527, -94.1442", \
            "-54.5313, -55.0313, -56.7263, -60.7777, -69.1904, -83.4527, -102.519", \
            "-66.0938, -66.5938, -68.2888, -72.2777, -80.5029, -94.3759, -113.442" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.0701, -20.8171, -20.8012, -20.4077, -19.9949, -19.448, -18.859", \
            "-22.5404, -22.2875, -22.2716, -21.878, -21.4653, -20.9183, -20.3294", \
            "-25.8007, -25.5478, -25.5319, -25.1383, -24.6732, -24.2093, -23.6703", \
            "-31.7683, -31.5154, -31.4228, -31.0292, -30.4421, -30.029, -29.5633", \
            "-40.1365, -39.7946, -39.7019, -39.2038, -38.5147, -38.1842, -37.8054", \
            "-51.5734, -51.2315, -51.0561, -50.4456, -49.5952, -49.1835, -48.9458", \
            "-67.1228, -66.7809, -66.6055, -65.8723, -64.8091, -64.0966, -63.9822" \
          );
        }

      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.412316;
      rise_capacitance : 0.412316;
      rise_capacitance_range (0.328879, 0.412316);
      fall_capacitance : 0.411611;
      fall_capacitance_range (0.328407, 0.411611);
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
            "39.1652, 39.3437, 39.7719, 42.5945, 50.6103, 66.5725, 89.6157", \
            "41.0489, 41.179, 41.6071, 44.475, 52.451, 68.4132, 91.4564", \
            "44.4863, 44.6163, 45.0445, 47.9124, 55.8884, 71.8008, 94.7905", \
            "49.6263, 49.7563, 50.1845, 53.0524, 61.0026, 76.8347, 99.7069", \
            "56.8161, 56.9461, 57.3743, 60.2172, 68.1318, 83.777, 106.649", \
            "66.584, 66.714, 67.1422, 69.9851, 77.7991, 93.2655, 116.002", \
            "79.6133, 79.6712, 80.161, 82.9691, 90.6176, 105.731, 128.467" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.4219, 31.2969, 30.1094, 29.1094, 27.9219, 27.6094, 28.1094", \
            "33.7344, 32.6094, 31.4219, 30.4219, 29.2344, 28.9219, 29.4219", \
            "36.4219, 35.2969, 34.1094, 33.0469, 31.8594, 31.5469, 32.1719", \
            "41.1719, 40.0469, 38.8594, 37.8506, 36.4756, 36.1631, 36.7256", \
            "48.4219, 47.2344, 46.0469, 44.9131, 43.4756, 42.9756, 43.5381", \
            "58.6719, 57.4844, 56.2344, 55.0381, 53.4131, 52.6006, 53.0381", \
            "73.2969, 72.1094, 70.7969, 69.3506, 67.4865, 66.174, 66.4865" \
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
            "39.1652, 39.3437, 39.7719, 42.5945, 50.6103, 66.5725, 89.6157", \
            "41.0489, 41.179, 41.6071, 44.475, 52.451, 68.4132, 91.4564", \
            "44.4863, 44.6163, 45.0445, 47.9124, 55.8884, 71.8008, 94.7905", \
            "49.6263, 49.7563, 50.1845, 53.0524, 61.0026, 76.8347, 99.7069", \
            "56.8161, 56.9461, 57.3743, 60.2172, 68.1318, 83.777, 106.649", \
            "66.584, 66.714, 67.1422, 69.9851, 77.7991, 93.2655, 116.002", \
            "79.6133, 79.6712, 80.161, 82.9691, 90.6176, 105.731, 128.467" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.4219, 31.2969, 30.1094, 29.1094, 27.9219, 27.6094, 28.1094", \
            "33.7344, 32.6094, 31.4219, 30.4219, 29.2344, 28.9219, 29.4219", \
            "36.4219, 35.2969, 34.1094, 33.0469, 31.8594, 31.5469, 32.1719", \
            "41.1719, 40.0469, 38.8594, 37.8506, 36.4756, 36.1631, 36.7256", \
            "48.4219, 47.2344, 46.0469, 44.9131, 43.4756, 42.9756, 43.5381", \
            "58.6719, 57.4844, 56.2344, 55.0381, 53.4131, 52.6006, 53.0381", \
            "73.2969, 72.1094, 70.7969, 69.3506, 67.4865, 66.174, 66.4865" \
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
            "-29.6875, -30.25, -31.9344, -36.094, -44.8738, -59.5391, -78.8801", \
            "-31.5625, -32.0625, -33.7469, -37.9065, -46.6863, -61.3516, -80.6926", \
            "-34.9696, -35.5321, -37.2165, -41.3761, -50.0934, -64.6961, -84.0372", \
            "-40.0962, -40.6587, -42.3432, -46.5028, -55.2201, -69.6978, -88.9763", \
            "-47.255, -47.8175, -49.5019, -53.599, -62.1913, -76.6066, -95.8226", \
            "-57.0083, -57.5708, -59.2552, -63.2898, -71.7572, -85.9845, -105.038", \
            "-69.9187, -70.4812, -72.1032, -76.0753, -84.3551, -98.2608, -117.388" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.4039, -21.1467, -21.1304, -20.7339, -20.3126, -19.7757, -19.2025", \
            "-22.7203, -22.4631, -22.4469, -22.0503, -21.629, -21.0922, -20.519", \
            "-25.3833, -25.1261, -25.1098, -24.7132, -24.292, -23.7904, -23.2592", \
            "-30.083, -29.8258, -29.7552, -29.3586, -28.7871, -28.3615, -27.8853", \
            "-37.0114, -36.6919, -36.6213, -36.1305, -35.4648, -35.0893, -34.6986", \
            "-46.78, -46.4606, -46.2945, -45.8037, -44.9438, -44.5013, -44.1106", \
            "-60.4905, -60.1711, -60.005, -59.307, -58.2858, -57.648, -57.4756" \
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
            "-29.6875, -30.25, -31.9344, -36.094, -44.8738, -59.5391, -78.8801", \
            "-31.5625, -32.0625, -33.7469, -37.9065, -46.6863, -61.3516, -80.6926", \
            "-34.9696, -35.5321, -37.2165, -41.3761, -50.0934, -64.6961, -84.0372", \
            "-40.0962, -40.6587, -42.3432, -46.5028, -55.2201, -69.6978, -88.9763", \
            "-47.255, -47.8175, -49.5019, -53.599, -62.1913, -76.6066, -95.8226", \
            "-57.0083, -57.5708, -59.2552, -63.2898, -71.7572, -85.9845, -105.038", \
            "-69.9187, -70.4812, -72.1032, -76.0753, -84.3551, -98.2608, -117.388" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.4039, -21.1467, -21.1304, -20.7339, -20.3126, -19.7757, -19.2025", \
            "-22.7203, -22.4631, -22.4469, -22.0503, -21.629, -21.0922, -20.519", \
            "-25.3833, -25.1261, -25.1098, -24.7132, -24.292, -23.7904, -23.2592", \
            "-30.083, -29.8258, -29.7552, -29.3586, -28.7871, -28.3615, -27.8853", \
            "-37.0114, -36.6919, -36.6213, -36.1305, -35.4648, -35.0893, -34.6986", \
            "-46.78, -46.4606, -46.2945, -45.8037, -44.9438, -44.5013, -44.1106", \
            "-60.4905, -60.1711, -60.005, -59.307, -58.2858, -57.648, -57.4756" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.11291;
      rise_capacitance : 2.11291;
      rise_capacitance_range (1.61889, 2.11291);
      fall_capacitance : 2.1099;
      fall_capacitance_range (1.62864, 2.1099);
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
            "13.5156, 15.7656, 20.7573, 28.14, 38.1638, 50.8287, 67.4471" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30, 31.7499, 35.5477, 44.7817, 58.7997, 76.5658, 96.3751" \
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
            "19.6094, 20.2344, 21.9844, 30.3078, 42.3052, 55.9688, 73.0027" \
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
