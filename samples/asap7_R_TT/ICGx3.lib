/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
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
            "16.537, 18.8316, 22.648, 29.4758, 42.682, 68.9882, 121.583", \
            "18.3136, 20.5932, 24.4193, 31.2595, 44.474, 70.7908, 123.381", \
            "21.978, 24.2486, 28.0606, 34.9081, 48.1375, 74.484, 127.059", \
            "28.0786, 30.434, 34.264, 41.0794, 54.3118, 80.6705, 133.26", \
            "36.6489, 39.0155, 42.8307, 49.6291, 62.9046, 89.2871, 141.888", \
            "47.8088, 50.1009, 53.8405, 60.6283, 73.9064, 100.321, 152.992", \
            "61.5256, 63.7968, 67.53, 74.3286, 87.619, 114.047, 166.709" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.95271, 11.2213, 17.4572, 30.3775, 57.1178, 111.089, 218.991", \
            "7.94962, 11.1636, 17.4785, 30.3783, 57.1202, 111.141, 219.074", \
            "8.07876, 11.2616, 17.4533, 30.3827, 57.1004, 110.937, 219.031", \
            "9.00532, 11.9428, 17.8584, 30.5584, 57.169, 110.881, 219.024", \
            "10.2847, 12.91, 18.4737, 30.8209, 56.9891, 111.09, 219.186", \
            "10.9298, 13.3211, 18.6847, 31.0184, 57.5766, 110.984, 219.268", \
            "10.5291, 12.9722, 18.6471, 31.1232, 57.27, 111.247, 219.457" \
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
            "16.3318, 18.6013, 22.4229, 29.3027, 42.599, 68.9802, 121.571", \
            "18.1057, 20.3771, 24.2028, 31.0835, 44.3942, 70.7806, 123.363", \
            "21.7536, 24.0143, 27.8403, 34.7614, 48.1306, 74.505, 127.038", \
            "27.7193, 30.0942, 34.0181, 41.021, 54.3693, 80.7747, 133.319", \
            "36.14, 38.6699, 42.8468, 50.0414, 63.4547, 89.8499, 142.455", \
            "47.7399, 50.5921, 55.0959, 62.5854, 76.0477, 102.471, 155.117", \
            "63.6279, 66.935, 72.0722, 80.0516, 93.8386, 120.202, 172.745" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.78638, 11.1449, 17.7966, 30.9443, 58.2791, 111.735, 219.708", \
            "7.80426, 11.1575, 17.7091, 30.9257, 58.268, 111.72, 219.712", \
            "7.89819, 11.2536, 17.7015, 31.0458, 57.9826, 111.608, 219.685", \
            "8.94041, 12.0131, 18.3517, 31.4169, 58.4187, 111.795, 219.718", \
            "10.6256, 13.7145, 19.8978, 32.326, 58.3057, 111.97, 219.838", \
            "13.3391, 16.2706, 22.2803, 34.3393, 60.0742, 112.353, 220.133", \
            "17.0997, 20.3121, 25.9506, 37.5275, 62.3577, 113.972, 220.782" \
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
            "16.3701, 18.9522, 23.4039, 31.5682, 47.4423, 78.7036, 141.218", \
            "18.1207, 20.6906, 25.1338, 33.3055, 49.134, 80.4856, 143.002", \
            "21.4857, 24.0535, 28.5151, 36.7052, 52.5956, 83.9561, 146.428", \
            "26.4106, 29.0696, 33.6308, 41.9261, 57.827, 89.2172, 151.689", \
            "33.1707, 35.915, 40.5141, 48.8533, 64.8513, 96.3062, 158.852", \
            "42.0781, 45.0802, 49.8069, 58.1439, 74.0433, 105.585, 168.249", \
            "53.2484, 56.6678, 61.8854, 70.3886, 86.2362, 117.587, 180.235" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.378, 13.6233, 21.9684, 38.9973, 72.9729, 141.376, 278.934", \
            "9.4366, 13.5512, 22.0233, 38.9246, 73.1332, 141.272, 278.89", \
            "9.61159, 13.6355, 22.0739, 38.8359, 73.0825, 141.435, 278.968", \
            "10.294, 14.4862, 22.7016, 39.3801, 72.9747, 141.537, 278.995", \
            "11.6877, 15.4583, 23.528, 39.9003, 73.6646, 141.676, 279.137", \
            "14.1283, 17.6816, 25.0704, 41.1637, 74.0388, 142.209, 279.531", \
            "17.8797, 21.4968, 28.3467, 42.7574, 75.3816, 142.632, 279.89" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.537, 18.8316, 22.648, 29.4758, 42.682, 68.9882, 121.583", \
            "18.3136, 20.5932, 24.4193, 31.2595, 44.474, 70.7908, 123.381", \
            "21.978, 24.2486, 28.0606, 34.9081, 48.1375, 74.505, 127.059", \
            "28.0786, 30.434, 34.264, 41.0794, 54.3693, 80.7747, 133.319", \
            "36.6489, 39.0155, 42.8468, 50.0414, 63.4547, 89.8499, 142.455", \
            "47.8088, 50.5921, 55.0959, 62.5854, 76.0477, 102.471, 155.117", \
            "63.6279, 66.935, 72.0722, 80.0516, 93.8386, 120.202, 172.745" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.95271, 11.2213, 17.7966, 30.9443, 58.2791, 111.735, 219.708", \
            "7.94962, 11.1636, 17.7091, 30.9257, 58.268, 111.72, 219.712", \
            "8.07876, 11.2616, 17.7015, 31.0458, 57.9826, 111.608, 219.685", \
            "9.00532, 12.0131, 18.3517, 31.4169, 58.4187, 111.795, 219.718", \
            "10.6256, 13.7145, 19.8978, 32.326, 58.3057, 111.97, 219.838", \
            "13.3391, 16.2706, 22.2803, 34.3393, 60.0742, 112.353, 220.133", \
            "17.0997, 20.3121, 25.9506, 37.5275, 62.3577, 113.972, 220.782" \
          );
        }

      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.421524;
      rise_capacitance : 0.421524;
      rise_capacitance_range (0.256411, 0.421524);
      fall_capacitance : 0.41887;
      fall_capacitance_range (0.255507, 0.41887);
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
            "38.7416, 38.8578, 39.294, 42.1182, 50.1328, 66.1289, 89.195", \
            "40.5152, 40.6314, 41.0676, 43.9563, 51.936, 67.9322, 90.9982", \
            "43.7931, 43.9093, 44.3455, 47.2342, 55.2139, 71.1475, 94.1481", \
            "48.5495, 48.6658, 49.1019, 51.9906, 59.9382, 75.775, 98.6474", \
            "55.1394, 55.2556, 55.6917, 58.5537, 66.4694, 82.1264, 104.999", \
            "64.0878, 64.204, 64.6401, 67.5021, 75.2646, 90.7645, 113.466", \
            "75.7824, 75.8986, 76.2899, 79.1519, 86.8024, 101.87, 124.571" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.1094, 30.9219, 29.7344, 28.7344, 27.5658, 27.2286, 27.7852", \
            "33.5469, 32.4219, 31.2344, 30.2344, 29.0033, 28.7654, 29.2596", \
            "36.7969, 35.6719, 34.4844, 33.4844, 32.2533, 32.0154, 32.5721", \
            "42.8594, 41.7344, 40.5469, 39.5469, 38.1908, 37.8279, 38.3846", \
            "51.6094, 50.4844, 49.2344, 48.0469, 46.5797, 46.0293, 46.586", \
            "63.6094, 62.4219, 61.1719, 59.8647, 58.1997, 57.3369, 57.7685", \
            "80.2969, 79.0469, 77.6719, 76.1772, 74.2711, 72.8457, 73.1524" \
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
            "38.7416, 38.8578, 39.294, 42.1182, 50.1328, 66.1289, 89.195", \
            "40.5152, 40.6314, 41.0676, 43.9563, 51.936, 67.9322, 90.9982", \
            "43.7931, 43.9093, 44.3455, 47.2342, 55.2139, 71.1475, 94.1481", \
            "48.5495, 48.6658, 49.1019, 51.9906, 59.9382, 75.775, 98.6474", \
            "55.1394, 55.2556, 55.6917, 58.5537, 66.4694, 82.1264, 104.999", \
            "64.0878, 64.204, 64.6401, 67.5021, 75.2646, 90.7645, 113.466", \
            "75.7824, 75.8986, 76.2899, 79.1519, 86.8024, 101.87, 124.571" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.1094, 30.9219, 29.7344, 28.7344, 27.5658, 27.2286, 27.7852", \
            "33.5469, 32.4219, 31.2344, 30.2344, 29.0033, 28.7654, 29.2596", \
            "36.7969, 35.6719, 34.4844, 33.4844, 32.2533, 32.0154, 32.5721", \
            "42.8594, 41.7344, 40.5469, 39.5469, 38.1908, 37.8279, 38.3846", \
            "51.6094, 50.4844, 49.2344, 48.0469, 46.5797, 46.0293, 46.586", \
            "63.6094, 62.4219, 61.1719, 59.8647, 58.1997, 57.3369, 57.7685", \
            "80.2969, 79.0469, 77.6719, 76.1772, 74.2711, 72.8457, 73.1524" \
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
            "-29.2188, -29.7813, -31.4753, -35.6231, -44.3802, -59.0715, -78.4278", \
            "-31.0312, -31.5312, -33.2253, -37.4289, -46.186, -60.8773, -80.2337", \
            "-34.2812, -34.8438, -36.5378, -40.6882, -49.4453, -64.0742, -83.3559", \
            "-39.0018, -39.5938, -41.2879, -45.4383, -54.1329, -68.6168, -87.8985", \
            "-45.6079, -46.1374, -47.8315, -51.9194, -60.5515, -74.958, -94.1148", \
            "-54.5369, -55.0664, -56.7605, -60.7859, -69.2305, -83.4671, -102.511", \
            "-66.1014, -66.631, -68.2625, -72.2879, -80.492, -94.4161, -113.46" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.0684, -20.817, -20.801, -20.4073, -19.995, -19.4481, -18.8604", \
            "-22.5388, -22.2874, -22.2715, -21.8777, -21.4654, -20.9185, -20.3308", \
            "-25.7991, -25.5476, -25.5317, -25.138, -24.6732, -24.2098, -23.6711", \
            "-31.7665, -31.515, -31.4228, -31.0291, -30.4421, -30.0293, -29.5668", \
            "-40.1354, -39.7945, -39.7023, -39.2032, -38.5146, -38.1842, -37.8065", \
            "-51.5716, -51.2306, -51.0508, -50.4505, -49.5962, -49.1837, -48.9463", \
            "-67.1204, -66.7794, -66.5996, -65.8714, -64.8086, -64.0954, -63.9822" \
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
            "-29.2188, -29.7813, -31.4753, -35.6231, -44.3802, -59.0715, -78.4278", \
            "-31.0312, -31.5312, -33.2253, -37.4289, -46.186, -60.8773, -80.2337", \
            "-34.2812, -34.8438, -36.5378, -40.6882, -49.4453, -64.0742, -83.3559", \
            "-39.0018, -39.5938, -41.2879, -45.4383, -54.1329, -68.6168, -87.8985", \
            "-45.6079, -46.1374, -47.8315, -51.9194, -60.5515, -74.958, -94.1148", \
            "-54.5369, -55.0664, -56.7605, -60.7859, -69.2305, -83.4671, -102.511", \
            "-66.1014, -66.631, -68.2625, -72.2879, -80.492, -94.4161, -113.46" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.0684, -20.817, -20.801, -20.4073, -19.995, -19.4481, -18.8604", \
            "-22.5388, -22.2874, -22.2715, -21.8777, -21.4654, -20.9185, -20.3308", \
            "-25.7991, -25.5476, -25.5317, -25.138, -24.6732, -24.2098, -23.6711", \
            "-31.7665, -31.515, -31.4228, -31.0291, -30.4421, -30.0293, -29.5668", \
            "-40.1354, -39.7945, -39.7023, -39.2032, -38.5146, -38.1842, -37.8065", \
            "-51.5716, -51.2306, -51.0508, -50.4505, -49.5962, -49.1837, -48.9463", \
            "-67.1204, -66.7794, -66.5996, -65.8714, -64.8086, -64.0954, -63.9822" \
          );
        }

      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.412463;
      rise_capacitance : 0.412323;
      rise_capacitance_range (0.329686, 0.412323);
      fall_capacitance : 0.412463;
      fall_capacitance_range (0.329264, 0.412463);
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
            "39.1654, 39.3436, 39.7719, 42.5944, 50.6115, 66.5756, 89.6154", \
            "41.051, 41.181, 41.6092, 44.4771, 52.4496, 68.4137, 91.4535", \
            "44.4863, 44.6163, 45.0445, 47.9124, 55.885, 71.8009, 94.7883", \
            "49.6264, 49.7564, 50.1846, 53.0525, 61, 76.8343, 99.7057", \
            "56.7924, 56.9223, 57.3506, 60.2184, 68.1331, 83.7824, 106.654", \
            "66.5796, 66.7096, 67.1378, 70.0057, 77.7999, 93.2661, 116.002", \
            "79.6095, 79.6712, 80.161, 82.9701, 90.619, 105.729, 128.465" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.4219, 31.2969, 30.1094, 29.1094, 27.9219, 27.6094, 28.1094", \
            "33.7344, 32.6094, 31.4219, 30.4219, 29.2344, 28.9219, 29.4219", \
            "36.4219, 35.2969, 34.1094, 33.0469, 31.8594, 31.5469, 32.1719", \
            "41.1719, 40.0469, 38.8594, 37.8503, 36.4753, 36.1628, 36.7253", \
            "48.4219, 47.2344, 46.0469, 44.9128, 43.4753, 42.9753, 43.5378", \
            "58.6719, 57.4844, 56.2344, 55.0378, 53.4128, 52.6003, 53.0378", \
            "73.2969, 72.1094, 70.7969, 69.3503, 67.4877, 66.1752, 66.4877" \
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
            "39.1654, 39.3436, 39.7719, 42.5944, 50.6115, 66.5756, 89.6154", \
            "41.051, 41.181, 41.6092, 44.4771, 52.4496, 68.4137, 91.4535", \
            "44.4863, 44.6163, 45.0445, 47.9124, 55.885, 71.8009, 94.7883", \
            "49.6264, 49.7564, 50.1846, 53.0525, 61, 76.8343, 99.7057", \
            "56.7924, 56.9223, 57.3506, 60.2184, 68.1331, 83.7824, 106.654", \
            "66.5796, 66.7096, 67.1378, 70.0057, 77.7999, 93.2661, 116.002", \
            "79.6095, 79.6712, 80.161, 82.9701, 90.619, 105.729, 128.465" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.4219, 31.2969, 30.1094, 29.1094, 27.9219, 27.6094, 28.1094", \
            "33.7344, 32.6094, 31.4219, 30.4219, 29.2344, 28.9219, 29.4219", \
            "36.4219, 35.2969, 34.1094, 33.0469, 31.8594, 31.5469, 32.1719", \
            "41.1719, 40.0469, 38.8594, 37.8503, 36.4753, 36.1628, 36.7253", \
            "48.4219, 47.2344, 46.0469, 44.9128, 43.4753, 42.9753, 43.5378", \
            "58.6719, 57.4844, 56.2344, 55.0378, 53.4128, 52.6003, 53.0378", \
            "73.2969, 72.1094, 70.7969, 69.3503, 67.4877, 66.1752, 66.4877" \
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
            "-29.6875, -30.25, -31.9293, -36.0751, -44.8506, -59.4967, -78.8485", \
            "-31.5625, -32.0625, -33.7418, -37.8876, -46.6631, -61.3092, -80.661", \
            "-34.9829, -35.4829, -37.2247, -41.3705, -50.146, -64.7296, -83.9901", \
            "-40.1362, -40.6362, -42.2991, -46.4951, -55.2153, -69.7269, -88.934", \
            "-47.2125, -47.775, -49.5004, -53.5556, -62.2133, -76.6595, -95.804", \
            "-57.0244, -57.5244, -59.2498, -63.305, -71.7641, -85.9602, -105.105", \
            "-69.9467, -70.4467, -72.1096, -76.1023, -84.3739, -98.272, -117.354" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.4032, -21.1466, -21.1304, -20.7339, -20.3126, -19.7756, -19.2033", \
            "-22.7197, -22.4631, -22.4469, -22.0504, -21.6291, -21.0922, -20.5198", \
            "-25.3826, -25.126, -25.1098, -24.7133, -24.292, -23.7902, -23.259", \
            "-30.0861, -29.8295, -29.7548, -29.3583, -28.787, -28.3614, -27.886", \
            "-37.0105, -36.6921, -36.6174, -36.1296, -35.4683, -35.0892, -34.6997", \
            "-46.777, -46.4586, -46.2926, -45.7589, -44.9472, -44.5012, -44.1117", \
            "-60.4897, -60.1713, -60.0053, -59.3229, -58.2986, -57.6622, -57.4362" \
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
            "-29.6875, -30.25, -31.9293, -36.0751, -44.8506, -59.4967, -78.8485", \
            "-31.5625, -32.0625, -33.7418, -37.8876, -46.6631, -61.3092, -80.661", \
            "-34.9829, -35.4829, -37.2247, -41.3705, -50.146, -64.7296, -83.9901", \
            "-40.1362, -40.6362, -42.2991, -46.4951, -55.2153, -69.7269, -88.934", \
            "-47.2125, -47.775, -49.5004, -53.5556, -62.2133, -76.6595, -95.804", \
            "-57.0244, -57.5244, -59.2498, -63.305, -71.7641, -85.9602, -105.105", \
            "-69.9467, -70.4467, -72.1096, -76.1023, -84.3739, -98.272, -117.354" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.4032, -21.1466, -21.1304, -20.7339, -20.3126, -19.7756, -19.2033", \
            "-22.7197, -22.4631, -22.4469, -22.0504, -21.6291, -21.0922, -20.5198", \
            "-25.3826, -25.126, -25.1098, -24.7133, -24.292, -23.7902, -23.259", \
            "-30.0861, -29.8295, -29.7548, -29.3583, -28.787, -28.3614, -27.886", \
            "-37.0105, -36.6921, -36.6174, -36.1296, -35.4683, -35.0892, -34.6997", \
            "-46.777, -46.4586, -46.2926, -45.7589, -44.9472, -44.5012, -44.1117", \
            "-60.4897, -60.1713, -60.0053, -59.3229, -58.2986, -57.6622, -57.4362" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.1129;
      rise_capacitance : 2.1129;
      rise_capacitance_range (1.61889, 2.1129);
      fall_capacitance : 2.10986;
      fall_capacitance_range (1.6287, 2.10986);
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
            "13.5156, 15.7656, 20.7656, 40.0156, 80.0156, 160.016, 320.016" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30, 31.763, 35.5622, 44.7591, 81.9235, 161.971, 321.936" \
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
            "19.6094, 20.2344, 22.0139, 41.9478, 81.9113, 161.967, 321.927" \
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
