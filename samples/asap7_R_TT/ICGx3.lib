/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never crosses 50 %); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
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
            "38.6831, 38.8147, 39.264, 42.124, 50.0988, 66.1114, 89.176", \
            "40.4931, 40.6247, 41.074, 43.9091, 51.9088, 67.8834, 90.948", \
            "43.7493, 43.9059, 44.3302, 47.1902, 55.1899, 71.1646, 94.1534", \
            "48.5293, 48.6859, 49.0844, 51.9445, 59.8928, 75.7795, 98.6927", \
            "55.1068, 55.2383, 55.6619, 58.5219, 66.4703, 82.1233, 104.987", \
            "64.0507, 64.1823, 64.6059, 67.4659, 75.2781, 90.7665, 113.475", \
            "75.7467, 75.8782, 76.2491, 79.1091, 86.8073, 101.873, 124.521" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.1094, 30.9219, 29.7344, 28.7344, 27.5469, 27.2344, 27.7344", \
            "33.5469, 32.4219, 31.2344, 30.2344, 29.0469, 28.7344, 29.2344", \
            "36.7969, 35.6719, 34.4844, 33.4844, 32.2969, 31.9844, 32.5469", \
            "42.8594, 41.7344, 40.5469, 39.5469, 38.1719, 37.7969, 38.3594", \
            "51.6094, 50.4844, 49.2344, 48.0469, 46.5469, 46.0469, 46.6094", \
            "63.6094, 62.4219, 61.1719, 59.8594, 58.2344, 57.2969, 57.7969", \
            "80.2969, 79.0469, 77.6719, 76.1719, 74.2344, 72.7969, 73.1719" \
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
            "38.6831, 38.8147, 39.264, 42.124, 50.0988, 66.1114, 89.176", \
            "40.4931, 40.6247, 41.074, 43.9091, 51.9088, 67.8834, 90.948", \
            "43.7493, 43.9059, 44.3302, 47.1902, 55.1899, 71.1646, 94.1534", \
            "48.5293, 48.6859, 49.0844, 51.9445, 59.8928, 75.7795, 98.6927", \
            "55.1068, 55.2383, 55.6619, 58.5219, 66.4703, 82.1233, 104.987", \
            "64.0507, 64.1823, 64.6059, 67.4659, 75.2781, 90.7665, 113.475", \
            "75.7467, 75.8782, 76.2491, 79.1091, 86.8073, 101.873, 124.521" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.1094, 30.9219, 29.7344, 28.7344, 27.5469, 27.2344, 27.7344", \
            "33.5469, 32.4219, 31.2344, 30.2344, 29.0469, 28.7344, 29.2344", \
            "36.7969, 35.6719, 34.4844, 33.4844, 32.2969, 31.9844, 32.5469", \
            "42.8594, 41.7344, 40.5469, 39.5469, 38.1719, 37.7969, 38.3594", \
            "51.6094, 50.4844, 49.2344, 48.0469, 46.5469, 46.0469, 46.6094", \
            "63.6094, 62.4219, 61.1719, 59.8594, 58.2344, 57.2969, 57.7969", \
            "80.2969, 79.0469, 77.6719, 76.1719, 74.2344, 72.7969, 73.1719" \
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
            "-29.2188, -29.7813, -31.4138, -35.6088, -44.3559, -59.0499, -78.4939", \
            "-31.0312, -31.5312, -33.2263, -37.4213, -46.1684, -60.8624, -80.2439", \
            "-34.2812, -34.8438, -36.5388, -40.6713, -49.4184, -64.0499, -83.3689", \
            "-39.0313, -39.5938, -41.2888, -45.4213, -54.1059, -68.6749, -87.8689", \
            "-45.5938, -46.1563, -47.7888, -51.9213, -60.5434, -74.9874, -94.1189", \
            "-54.5313, -55.0313, -56.7263, -60.7963, -69.2309, -83.4874, -102.494", \
            "-66.0938, -66.5938, -68.2888, -72.2963, -80.4809, -94.3624, -113.431" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.0888, -20.8218, -20.8384, -20.4291, -19.9949, -19.4733, -18.8782", \
            "-22.5512, -22.2841, -22.3007, -21.8915, -21.4572, -20.9357, -20.374", \
            "-25.8297, -25.5627, -25.5543, -25.1817, -24.717, -24.2499, -23.6882", \
            "-31.8084, -31.5163, -31.4652, -31.0145, -30.477, -30.0099, -29.5516", \
            "-40.1494, -39.8324, -39.7312, -39.2429, -38.5338, -38.2154, -37.8403", \
            "-51.6039, -51.2513, -51.0837, -50.4882, -49.6326, -49.2, -48.9413", \
            "-67.1693, -66.7917, -66.5992, -65.8998, -64.8404, -64.1198, -63.9727" \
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
            "-29.2188, -29.7813, -31.4138, -35.6088, -44.3559, -59.0499, -78.4939", \
            "-31.0312, -31.5312, -33.2263, -37.4213, -46.1684, -60.8624, -80.2439", \
            "-34.2812, -34.8438, -36.5388, -40.6713, -49.4184, -64.0499, -83.3689", \
            "-39.0313, -39.5938, -41.2888, -45.4213, -54.1059, -68.6749, -87.8689", \
            "-45.5938, -46.1563, -47.7888, -51.9213, -60.5434, -74.9874, -94.1189", \
            "-54.5313, -55.0313, -56.7263, -60.7963, -69.2309, -83.4874, -102.494", \
            "-66.0938, -66.5938, -68.2888, -72.2963, -80.4809, -94.3624, -113.431" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.0888, -20.8218, -20.8384, -20.4291, -19.9949, -19.4733, -18.8782", \
            "-22.5512, -22.2841, -22.3007, -21.8915, -21.4572, -20.9357, -20.374", \
            "-25.8297, -25.5627, -25.5543, -25.1817, -24.717, -24.2499, -23.6882", \
            "-31.8084, -31.5163, -31.4652, -31.0145, -30.477, -30.0099, -29.5516", \
            "-40.1494, -39.8324, -39.7312, -39.2429, -38.5338, -38.2154, -37.8403", \
            "-51.6039, -51.2513, -51.0837, -50.4882, -49.6326, -49.2, -48.9413", \
            "-67.1693, -66.7917, -66.5992, -65.8998, -64.8404, -64.1198, -63.9727" \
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
            "39.2028, 39.2976, 39.7488, 42.6064, 50.5793, 66.5605, 89.6226", \
            "41.0266, 41.1465, 41.5977, 44.4303, 52.4282, 68.4094, 91.4715", \
            "44.4623, 44.5822, 45.0076, 47.8652, 55.8381, 71.8193, 94.7949", \
            "49.6026, 49.7225, 50.1479, 53.0055, 60.9783, 76.8393, 99.7514", \
            "56.7831, 56.903, 57.3284, 60.186, 68.1588, 83.8252, 106.649", \
            "66.5863, 66.7062, 67.1565, 69.9796, 77.8165, 93.2971, 115.979", \
            "79.5695, 79.626, 80.1195, 82.9425, 90.631, 105.756, 128.412" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.4219, 31.2969, 30.1094, 29.1094, 27.9219, 27.6094, 28.1094", \
            "33.7344, 32.6094, 31.4219, 30.4219, 29.2344, 28.9219, 29.4219", \
            "36.4219, 35.2969, 34.1094, 33.0469, 31.8594, 31.5469, 32.1719", \
            "41.1719, 40.0469, 38.8594, 37.8594, 36.4844, 36.1719, 36.7344", \
            "48.4219, 47.2344, 46.0469, 44.9219, 43.4219, 42.9844, 43.5469", \
            "58.6719, 57.4844, 56.2344, 55.0469, 53.3594, 52.6094, 53.0469", \
            "73.2969, 72.1094, 70.7969, 69.3594, 67.4844, 66.1719, 66.4844" \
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
            "39.2028, 39.2976, 39.7488, 42.6064, 50.5793, 66.5605, 89.6226", \
            "41.0266, 41.1465, 41.5977, 44.4303, 52.4282, 68.4094, 91.4715", \
            "44.4623, 44.5822, 45.0076, 47.8652, 55.8381, 71.8193, 94.7949", \
            "49.6026, 49.7225, 50.1479, 53.0055, 60.9783, 76.8393, 99.7514", \
            "56.7831, 56.903, 57.3284, 60.186, 68.1588, 83.8252, 106.649", \
            "66.5863, 66.7062, 67.1565, 69.9796, 77.8165, 93.2971, 115.979", \
            "79.5695, 79.626, 80.1195, 82.9425, 90.631, 105.756, 128.412" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.4219, 31.2969, 30.1094, 29.1094, 27.9219, 27.6094, 28.1094", \
            "33.7344, 32.6094, 31.4219, 30.4219, 29.2344, 28.9219, 29.4219", \
            "36.4219, 35.2969, 34.1094, 33.0469, 31.8594, 31.5469, 32.1719", \
            "41.1719, 40.0469, 38.8594, 37.8594, 36.4844, 36.1719, 36.7344", \
            "48.4219, 47.2344, 46.0469, 44.9219, 43.4219, 42.9844, 43.5469", \
            "58.6719, 57.4844, 56.2344, 55.0469, 53.3594, 52.6094, 53.0469", \
            "73.2969, 72.1094, 70.7969, 69.3594, 67.4844, 66.1719, 66.4844" \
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
            "-29.6875, -30.25, -31.9561, -36.0997, -44.7919, -59.5307, -78.8946", \
            "-31.5625, -32.0625, -33.7686, -37.9122, -46.6669, -61.3432, -80.7071", \
            "-35, -35.5, -37.2061, -41.3497, -50.1044, -64.7182, -84.0196", \
            "-40.125, -40.625, -42.3311, -46.4747, -55.1669, -69.7182, -88.9571", \
            "-47.25, -47.8125, -49.5186, -53.5997, -62.2294, -76.6557, -95.7696", \
            "-57.0625, -57.5625, -59.2686, -63.3497, -71.7919, -85.9682, -105.082", \
            "-69.9375, -70.4375, -72.0811, -76.0997, -84.3544, -98.2807, -117.395" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.4214, -21.1516, -21.1684, -20.7612, -20.329, -19.7824, -19.2358", \
            "-22.7439, -22.4742, -22.491, -22.0838, -21.6516, -21.1401, -20.5685", \
            "-25.4055, -25.1358, -25.1525, -24.7454, -24.2882, -23.8292, -23.2992", \
            "-30.12, -29.8503, -29.773, -29.3658, -28.8146, -28.3965, -27.9264", \
            "-37.0049, -36.7102, -36.6079, -36.1611, -35.504, -35.1243, -34.7348", \
            "-46.8215, -46.4677, -46.3091, -45.7791, -44.9505, -44.5385, -44.149", \
            "-60.536, -60.1822, -59.9986, -59.3515, -58.3097, -57.6766, -57.4782" \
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
            "-29.6875, -30.25, -31.9561, -36.0997, -44.7919, -59.5307, -78.8946", \
            "-31.5625, -32.0625, -33.7686, -37.9122, -46.6669, -61.3432, -80.7071", \
            "-35, -35.5, -37.2061, -41.3497, -50.1044, -64.7182, -84.0196", \
            "-40.125, -40.625, -42.3311, -46.4747, -55.1669, -69.7182, -88.9571", \
            "-47.25, -47.8125, -49.5186, -53.5997, -62.2294, -76.6557, -95.7696", \
            "-57.0625, -57.5625, -59.2686, -63.3497, -71.7919, -85.9682, -105.082", \
            "-69.9375, -70.4375, -72.0811, -76.0997, -84.3544, -98.2807, -117.395" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.4214, -21.1516, -21.1684, -20.7612, -20.329, -19.7824, -19.2358", \
            "-22.7439, -22.4742, -22.491, -22.0838, -21.6516, -21.1401, -20.5685", \
            "-25.4055, -25.1358, -25.1525, -24.7454, -24.2882, -23.8292, -23.2992", \
            "-30.12, -29.8503, -29.773, -29.3658, -28.8146, -28.3965, -27.9264", \
            "-37.0049, -36.7102, -36.6079, -36.1611, -35.504, -35.1243, -34.7348", \
            "-46.8215, -46.4677, -46.3091, -45.7791, -44.9505, -44.5385, -44.149", \
            "-60.536, -60.1822, -59.9986, -59.3515, -58.3097, -57.6766, -57.4782" \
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
            "13.5156, 15.7656, 20.744, 28.1216, 38.1406, 50.8495, 67.4278" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.9468, 31.7281, 35.5235, 44.7575, 58.7708, 76.5852, 96.3182" \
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
            "19.6094, 20.2344, 21.9844, 30.2611, 42.2889, 55.9406, 72.9982" \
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
