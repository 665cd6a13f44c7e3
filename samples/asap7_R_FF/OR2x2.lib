/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_OR2x2) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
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
    vih : 0.77;
    vimin : 0;
    vimax : 0.77;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.77;
    vomin : 0;
    vomax : 0.77;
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

  cell (OR2x2_ASAP7_75t_R) {
    area : 0.08748;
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
      max_capacitance : 92.16;
      function : "(B) + (A)";
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.0096, 16.4036, 20.5997, 28.5271, 44.2227, 75.1176, 136.914", \
            "15.6193, 18.0024, 22.209, 30.131, 45.7917, 76.7359, 138.53", \
            "18.6202, 21.0056, 25.2156, 33.1692, 48.8467, 79.7792, 141.565", \
            "23.0069, 25.4659, 29.7341, 37.7192, 53.3303, 84.3438, 146.155", \
            "28.9278, 31.5418, 35.9157, 43.8784, 59.4731, 90.55, 152.357", \
            "36.7695, 39.6705, 44.2662, 52.2733, 67.8417, 98.8188, 160.718", \
            "46.8796, 50.2161, 55.2637, 63.5351, 79.0733, 110.022, 171.842" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.99548, 12.1665, 20.5392, 37.6233, 72.2354, 142.306, 282.138", \
            "8.02653, 12.0736, 20.6236, 37.6128, 72.5008, 142.306, 282.126", \
            "8.22712, 12.3313, 20.6348, 37.7289, 72.4946, 142.299, 282.089", \
            "8.98517, 12.9199, 21.0044, 38.1452, 72.512, 142.349, 282.134", \
            "10.352, 14.0901, 22.0034, 38.5432, 72.5208, 142.472, 282.205", \
            "12.4579, 16.1172, 23.6652, 39.6467, 73.4863, 142.662, 282.334", \
            "15.5586, 19.3845, 26.3558, 41.7444, 74.801, 143.071, 282.576" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.8803, 19.4433, 23.7084, 31.1429, 45.241, 72.9403, 128.105", \
            "18.4121, 20.9711, 25.2365, 32.6651, 46.7779, 74.4568, 129.662", \
            "21.5446, 24.0948, 28.3597, 35.8164, 49.8607, 77.6106, 132.818", \
            "26.4043, 29.0296, 33.3592, 40.9426, 55.0374, 82.7997, 137.964", \
            "33.1181, 35.8704, 40.3025, 48.0021, 62.1815, 90.0238, 145.21", \
            "42.1527, 45.1774, 49.8586, 57.6787, 71.8737, 99.6567, 155.005", \
            "54.4821, 57.833, 63.058, 71.2669, 85.5829, 113.28, 168.493" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.32633, 12.0244, 19.2078, 33.3834, 62.2113, 119.953, 236.956", \
            "8.32078, 12.0363, 19.2083, 33.3703, 62.2346, 120.107, 236.872", \
            "8.42554, 12.1266, 19.2146, 33.2542, 62.1598, 120.106, 236.865", \
            "9.2374, 12.7716, 19.7098, 33.6831, 62.4133, 120.257, 237.012", \
            "10.6161, 14.0987, 20.799, 34.4357, 62.6484, 120.668, 237.236", \
            "12.9139, 16.1931, 22.6567, 35.9951, 63.8977, 120.917, 237.533", \
            "16.1356, 19.654, 25.8322, 38.577, 65.1685, 121.809, 237.954" \
          );
        }

      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.7984, 17.1987, 21.4204, 29.3646, 44.9684, 75.9329, 137.753", \
            "16.4449, 18.8319, 23.0519, 30.995, 46.5646, 77.575, 139.428", \
            "19.5996, 21.9922, 26.2146, 34.1709, 49.832, 80.7658, 142.605", \
            "24.3912, 26.8325, 31.1042, 39.09, 54.7531, 85.7558, 147.573", \
            "30.9225, 33.5333, 37.8627, 45.8662, 61.4471, 92.5422, 154.379", \
            "39.6674, 42.5233, 47.1069, 55.0838, 70.6611, 101.634, 163.553", \
            "51.2738, 54.5194, 59.4973, 67.7144, 83.2132, 114.214, 176.035" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.15375, 12.2086, 20.5998, 37.9079, 72.7206, 142.185, 282.083", \
            "8.15738, 12.2731, 20.6862, 37.8888, 72.7142, 142.231, 282.137", \
            "8.26637, 12.357, 20.5626, 37.6874, 72.6746, 142.165, 282.089", \
            "9.00919, 12.9144, 21.1989, 38.1816, 72.4498, 142.384, 282.167", \
            "10.2344, 13.991, 21.8468, 38.5148, 72.6331, 142.509, 282.264", \
            "12.362, 15.9811, 23.488, 39.6943, 73.3335, 142.629, 282.33", \
            "15.2524, 19.0401, 26.0065, 41.5796, 74.3033, 143.056, 282.649" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.1769, 19.7431, 24.0057, 31.4609, 45.4937, 73.272, 128.434", \
            "18.3993, 20.9667, 25.2325, 32.662, 46.7823, 74.4703, 129.691", \
            "20.7527, 23.3129, 27.5831, 35.0469, 49.1255, 76.8377, 132.039", \
            "24.4329, 27.0525, 31.3918, 38.9686, 53.1004, 80.8391, 136.041", \
            "29.7679, 32.5543, 37.0497, 44.7527, 58.9431, 86.7686, 141.972", \
            "37.2285, 40.2341, 45.0178, 52.9195, 67.2636, 95.0569, 150.313", \
            "47.4924, 50.8463, 56.0175, 64.4033, 78.9262, 106.699, 161.942" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.31114, 12.0252, 19.135, 33.3964, 62.1454, 120.003, 236.971", \
            "8.31419, 11.9779, 19.2052, 33.348, 62.0869, 120.124, 236.884", \
            "8.44353, 12.1043, 19.2735, 33.2904, 61.9432, 120.204, 236.998", \
            "9.02905, 12.5913, 19.6051, 33.5145, 62.251, 120.285, 237.017", \
            "10.0546, 13.6538, 20.594, 34.4217, 62.7311, 120.374, 237.11", \
            "11.7764, 15.3719, 22.0651, 35.5748, 63.4427, 120.894, 237.295", \
            "14.4509, 18.0555, 24.7442, 38.2193, 64.9507, 121.774, 237.779" \
          );
        }

      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.565003;
      rise_capacitance : 0.565003;
      rise_capacitance_range (0.320312, 0.565003);
      fall_capacitance : 0.562587;
      fall_capacitance_range (0.318284, 0.562587);
      max_transition : 320;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.555818;
      rise_capacitance : 0.554274;
      rise_capacitance_range (0.434784, 0.554274);
      fall_capacitance : 0.555818;
      fall_capacitance_range (0.434064, 0.555818);
      max_transition : 320;
    }
  }
}
