/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_L.sp (extracted) of ASAP7 L, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_L_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_L_TT_ICGx3) {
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

  cell (ICGx3_ASAP7_75t_L) {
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
            "13.2194, 15.1268, 18.3056, 24, 35.0367, 57.0449, 100.953", \
            "14.7197, 16.6164, 19.7989, 25.4973, 36.5412, 58.5571, 102.484", \
            "17.5881, 19.472, 22.6305, 28.314, 39.3665, 61.3838, 105.302", \
            "21.7248, 23.6761, 26.8627, 32.5618, 43.6137, 65.62, 109.561", \
            "27.6777, 29.648, 32.832, 38.4878, 49.5488, 71.5559, 115.507", \
            "36.1396, 38.0502, 41.1992, 46.8269, 57.8629, 79.8652, 123.816", \
            "47.7555, 49.6222, 52.7101, 58.3052, 69.3059, 91.3363, 135.275" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.82623, 9.55039, 14.8847, 25.9999, 48.8307, 95.599, 188.994", \
            "6.8454, 9.58488, 14.8912, 25.981, 48.976, 95.6786, 188.877", \
            "7.22745, 9.84688, 15.035, 26.0665, 48.9773, 95.6951, 188.839", \
            "8.16304, 10.574, 15.6034, 26.3999, 49.0743, 95.5462, 188.924", \
            "9.1986, 11.4701, 16.2004, 26.7598, 49.1883, 95.7771, 189.071", \
            "10.0154, 12.0624, 16.5976, 26.9005, 49.3874, 95.7496, 189.008", \
            "9.95836, 12.0166, 16.6345, 27.0162, 49.4213, 95.6951, 189.119" \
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
            "13.0632, 14.9586, 18.1938, 23.9504, 35.109, 57.1263, 101.025", \
            "14.5652, 16.4526, 19.6861, 25.4724, 36.5928, 58.6849, 102.516", \
            "17.391, 19.2911, 22.5378, 28.3346, 39.4785, 61.5596, 105.392", \
            "21.4484, 23.4584, 26.8116, 32.7174, 43.8981, 65.9822, 109.822", \
            "27.3285, 29.4847, 33.0364, 39.0673, 50.2795, 72.3215, 116.282", \
            "36.1131, 38.4767, 42.3156, 48.6307, 59.9812, 82.0028, 125.941", \
            "49.4903, 52.1289, 56.3616, 63.2312, 75.0764, 97.2937, 141.305" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.74073, 9.5505, 15.1853, 26.5095, 49.6626, 96.0297, 189.37", \
            "6.74846, 9.58801, 15.1831, 26.5788, 49.7831, 96.2386, 189.28", \
            "7.21442, 9.95556, 15.4324, 26.644, 49.8489, 96.2441, 189.313", \
            "8.23697, 10.8756, 16.2014, 27.0888, 50.0451, 96.3332, 189.381", \
            "9.66605, 12.3648, 17.4299, 28.2977, 50.4988, 96.2972, 189.515", \
            "11.9016, 14.5817, 19.6511, 30.0447, 51.671, 97.2077, 189.804", \
            "15.3738, 18.0348, 23.1585, 33.437, 54.7343, 99.1409, 191" \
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
            "13.0588, 15.1852, 18.8864, 25.648, 38.7964, 64.6987, 116.481", \
            "14.4577, 16.582, 20.2776, 27.0687, 40.2136, 66.2064, 117.918", \
            "16.678, 18.8358, 22.5641, 29.371, 42.4903, 68.5136, 120.206", \
            "19.4486, 21.6367, 25.402, 32.2983, 45.4933, 71.4986, 123.26", \
            "23.0086, 25.2243, 29.0314, 35.8916, 49.0872, 75.2049, 127.004", \
            "27.1247, 29.5183, 33.5081, 40.4341, 53.582, 79.6632, 131.617", \
            "31.1752, 33.8491, 38.174, 45.4175, 58.7548, 85.0657, 136.997" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.9582, 11.5681, 18.6125, 32.9256, 61.9727, 120.066, 236.946", \
            "8.04755, 11.5266, 18.4844, 32.6831, 61.9507, 119.89, 236.958", \
            "8.39977, 11.9837, 18.8116, 32.7457, 61.5746, 120.075, 236.895", \
            "9.1678, 12.6026, 19.4064, 33.4456, 62.3141, 120.176, 236.986", \
            "10.2948, 13.615, 20.2779, 34.0957, 62.5533, 120.496, 237.224", \
            "12.3171, 15.6135, 21.9045, 35.329, 63.5366, 121.006, 237.524", \
            "15.5809, 18.8518, 24.9724, 37.9481, 65.1037, 122.379, 238.498" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.2194, 15.1268, 18.3056, 24, 35.109, 57.1263, 101.025", \
            "14.7197, 16.6164, 19.7989, 25.4973, 36.5928, 58.6849, 102.516", \
            "17.5881, 19.472, 22.6305, 28.3346, 39.4785, 61.5596, 105.392", \
            "21.7248, 23.6761, 26.8627, 32.7174, 43.8981, 65.9822, 109.822", \
            "27.6777, 29.648, 33.0364, 39.0673, 50.2795, 72.3215, 116.282", \
            "36.1396, 38.4767, 42.3156, 48.6307, 59.9812, 82.0028, 125.941", \
            "49.4903, 52.1289, 56.3616, 63.2312, 75.0764, 97.2937, 141.305" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.82623, 9.5505, 15.1853, 26.5095, 49.6626, 96.0297, 189.37", \
            "6.8454, 9.58801, 15.1831, 26.5788, 49.7831, 96.2386, 189.28", \
            "7.22745, 9.95556, 15.4324, 26.644, 49.8489, 96.2441, 189.313", \
            "8.23697, 10.8756, 16.2014, 27.0888, 50.0451, 96.3332, 189.381", \
            "9.66605, 12.3648, 17.4299, 28.2977, 50.4988, 96.2972, 189.515", \
            "11.9016, 14.5817, 19.6511, 30.0447, 51.671, 97.2077, 189.804", \
            "15.3738, 18.0348, 23.1585, 33.437, 54.7343, 99.1409, 191" \
          );
        }

      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.436624;
      rise_capacitance : 0.436624;
      rise_capacitance_range (0.264564, 0.436624);
      fall_capacitance : 0.435053;
      fall_capacitance_range (0.263697, 0.435053);
      max_transition : 320;
      clock_gate_enable_pin : true;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4307;
      rise_capacitance : 0.429843;
      rise_capacitance_range (0.346427, 0.429843);
      fall_capacitance : 0.4307;
      fall_capacitance_range (0.34605, 0.4307);
      max_transition : 320;
      clock_gate_test_pin : true;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.18626;
      rise_capacitance : 2.18626;
      rise_capacitance_range (1.65907, 2.18626);
      fall_capacitance : 2.1822;
      fall_capacitance_range (1.66894, 2.1822);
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
