/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_ICGx3) {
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
            "11.983, 13.6085, 16.3266, 21.1516, 30.4368, 48.9241, 85.838", \
            "13.6534, 15.2711, 17.9892, 22.8216, 32.1204, 50.6073, 87.5322", \
            "16.7459, 18.3817, 21.0942, 25.9146, 35.2207, 53.72, 90.621", \
            "21.2458, 22.9426, 25.6725, 30.5012, 39.8226, 58.3082, 95.2313", \
            "27.5513, 29.2339, 31.932, 36.7213, 46.0502, 64.5761, 101.515", \
            "35.9113, 37.5337, 40.179, 44.9569, 54.2779, 72.8048, 109.762", \
            "46.8279, 48.4118, 51.0472, 55.8251, 65.1501, 83.6609, 120.623" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "5.67537, 8.01394, 12.5891, 22.0181, 41.3467, 80.4313, 159.42", \
            "5.69784, 8.05918, 12.5941, 22.0305, 41.335, 80.4455, 159.438", \
            "6.09759, 8.34059, 12.7454, 22.0147, 41.3573, 80.461, 159.368", \
            "6.899, 8.93293, 13.201, 22.3156, 41.4027, 80.8788, 159.269", \
            "7.70061, 9.53632, 13.5553, 22.4575, 41.5879, 80.5814, 159.46", \
            "7.972, 9.71415, 13.6319, 22.5283, 41.7051, 80.736, 159.31", \
            "7.46863, 9.32856, 13.4299, 22.4903, 41.4923, 80.7816, 159.645" \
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
            "11.8607, 13.4733, 16.1946, 21.059, 30.4162, 49.0088, 85.8394", \
            "13.5256, 15.1369, 17.8553, 22.7359, 32.1167, 50.6906, 87.5432", \
            "16.5631, 18.1859, 20.9392, 25.8429, 35.225, 53.7971, 90.6753", \
            "20.9622, 22.6989, 25.559, 30.5528, 39.9788, 58.5363, 95.4505", \
            "27.1757, 29.0626, 32.1119, 37.2462, 46.7169, 65.2477, 102.212", \
            "36.0062, 38.1151, 41.4412, 46.8351, 56.3723, 74.8597, 111.819", \
            "48.8032, 51.2261, 54.9381, 60.7706, 70.6485, 89.1371, 126.044" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "5.58252, 8.01836, 12.7332, 22.3229, 41.863, 81.3421, 159.749", \
            "5.60349, 8.02052, 12.7683, 22.3786, 41.8678, 81.268, 159.735", \
            "5.99209, 8.32521, 12.9815, 22.4808, 41.9685, 81.256, 159.769", \
            "6.85008, 9.15937, 13.6496, 22.8842, 42.1881, 81.1088, 159.794", \
            "8.16369, 10.4404, 14.8289, 23.7911, 42.6401, 81.5279, 159.964", \
            "10.0981, 12.3697, 16.6747, 25.2357, 43.7233, 82.029, 159.987", \
            "12.8536, 15.2822, 19.5846, 27.9885, 45.523, 83.046, 160.585" \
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
            "12.1562, 13.9324, 16.9615, 22.4306, 32.9325, 53.7073, 94.8946", \
            "13.7335, 15.503, 18.5362, 24.0155, 34.5069, 55.2387, 96.4798", \
            "16.3148, 18.1193, 21.1931, 26.7002, 37.2012, 57.9834, 99.2483", \
            "19.7069, 21.5406, 24.6559, 30.2346, 40.8527, 61.6535, 102.871", \
            "24.1808, 26.0578, 29.2125, 34.7889, 45.4013, 66.2474, 107.625", \
            "29.6083, 31.7308, 35.0439, 40.6737, 51.1835, 71.9702, 113.428", \
            "35.7476, 38.1973, 41.9435, 47.8561, 58.4116, 79.1646, 120.488" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.62968, 9.48624, 15.0145, 26.373, 49.7302, 96.0634, 189.032", \
            "6.64413, 9.52323, 15.1012, 26.4303, 49.3768, 95.7403, 188.959", \
            "7.01385, 9.77053, 15.435, 26.6921, 49.5113, 96.0211, 189.135", \
            "7.5747, 10.3084, 15.7721, 27.1755, 49.7746, 96.1371, 189.011", \
            "8.71107, 11.3028, 16.523, 27.3619, 50.2757, 96.4222, 189.428", \
            "10.5948, 13.1379, 18.0597, 28.3954, 50.9768, 96.6348, 189.582", \
            "13.3591, 16.0787, 20.7166, 30.4847, 52.2001, 97.1641, 189.871" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.983, 13.6085, 16.3266, 21.1516, 30.4368, 49.0088, 85.8394", \
            "13.6534, 15.2711, 17.9892, 22.8216, 32.1204, 50.6906, 87.5432", \
            "16.7459, 18.3817, 21.0942, 25.9146, 35.225, 53.7971, 90.6753", \
            "21.2458, 22.9426, 25.6725, 30.5528, 39.9788, 58.5363, 95.4505", \
            "27.5513, 29.2339, 32.1119, 37.2462, 46.7169, 65.2477, 102.212", \
            "36.0062, 38.1151, 41.4412, 46.8351, 56.3723, 74.8597, 111.819", \
            "48.8032, 51.2261, 54.9381, 60.7706, 70.6485, 89.1371, 126.044" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "5.67537, 8.01836, 12.7332, 22.3229, 41.863, 81.3421, 159.749", \
            "5.69784, 8.05918, 12.7683, 22.3786, 41.8678, 81.268, 159.735", \
            "6.09759, 8.34059, 12.9815, 22.4808, 41.9685, 81.256, 159.769", \
            "6.899, 9.15937, 13.6496, 22.8842, 42.1881, 81.1088, 159.794", \
            "8.16369, 10.4404, 14.8289, 23.7911, 42.6401, 81.5279, 159.964", \
            "10.0981, 12.3697, 16.6747, 25.2357, 43.7233, 82.029, 159.987", \
            "12.8536, 15.2822, 19.5846, 27.9885, 45.523, 83.046, 160.585" \
          );
        }

      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.463173;
      rise_capacitance : 0.463173;
      rise_capacitance_range (0.278884, 0.463173);
      fall_capacitance : 0.461671;
      fall_capacitance_range (0.277718, 0.461671);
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
            "27.1387, 27.274, 28.359, 31.7908, 39.932, 53.2488, 71.6222", \
            "28.7276, 28.8281, 29.913, 33.3449, 41.4861, 54.8029, 73.1763", \
            "31.0874, 31.1879, 32.2729, 35.7047, 43.8049, 57.076, 75.4069", \
            "34.2182, 34.3187, 35.4037, 38.8355, 46.8975, 60.1163, 78.3826", \
            "38.3218, 38.4223, 39.5073, 42.9141, 50.8942, 64.0345, 82.152", \
            "43.3566, 43.4572, 44.5171, 47.8929, 55.7087, 68.7936, 86.7349", \
            "48.9921, 49.0676, 50.1276, 53.4212, 60.9754, 73.9767, 91.8234" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.8906, 22.1406, 21.4531, 20.8281, 20.6406, 21.7031, 24.3906", \
            "24.3906, 23.6406, 22.9531, 22.2656, 22.0781, 23.1406, 25.8906", \
            "27.4531, 26.7031, 26.0156, 25.3281, 25.1406, 26.2031, 28.9531", \
            "32.1406, 31.3906, 30.7031, 29.9531, 29.5781, 30.6406, 33.3906", \
            "38.8281, 38.0156, 37.2656, 36.5156, 35.9531, 36.9531, 39.6406", \
            "48.3906, 47.5781, 46.8281, 45.8906, 45.171, 45.9835, 48.546", \
            "62.7031, 61.8906, 61.0156, 59.9531, 58.9432, 59.4752, 61.8502" \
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
            "27.1387, 27.274, 28.359, 31.7908, 39.932, 53.2488, 71.6222", \
            "28.7276, 28.8281, 29.913, 33.3449, 41.4861, 54.8029, 73.1763", \
            "31.0874, 31.1879, 32.2729, 35.7047, 43.8049, 57.076, 75.4069", \
            "34.2182, 34.3187, 35.4037, 38.8355, 46.8975, 60.1163, 78.3826", \
            "38.3218, 38.4223, 39.5073, 42.9141, 50.8942, 64.0345, 82.152", \
            "43.3566, 43.4572, 44.5171, 47.8929, 55.7087, 68.7936, 86.7349", \
            "48.9921, 49.0676, 50.1276, 53.4212, 60.9754, 73.9767, 91.8234" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.8906, 22.1406, 21.4531, 20.8281, 20.6406, 21.7031, 24.3906", \
            "24.3906, 23.6406, 22.9531, 22.2656, 22.0781, 23.1406, 25.8906", \
            "27.4531, 26.7031, 26.0156, 25.3281, 25.1406, 26.2031, 28.9531", \
            "32.1406, 31.3906, 30.7031, 29.9531, 29.5781, 30.6406, 33.3906", \
            "38.8281, 38.0156, 37.2656, 36.5156, 35.9531, 36.9531, 39.6406", \
            "48.3906, 47.5781, 46.8281, 45.8906, 45.171, 45.9835, 48.546", \
            "62.7031, 61.8906, 61.0156, 59.9531, 58.9432, 59.4752, 61.8502" \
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
            "-21.1719, -21.8594, -23.7422, -28.0107, -35.9562, -47.4538, -61.5034", \
            "-22.7344, -23.4219, -25.3047, -29.5732, -37.5187, -48.96, -63.0096", \
            "-25.1094, -25.7969, -27.6797, -31.8857, -39.8312, -51.1785, -65.2281", \
            "-28.2441, -28.9316, -30.8144, -35.0204, -42.9034, -54.2507, -68.1753", \
            "-32.2662, -33.0162, -34.899, -39.0425, -46.8252, -58.0854, -71.9475", \
            "-37.3007, -37.9649, -39.8477, -43.9379, -51.5095, -62.7697, -76.4443", \
            "-42.7865, -43.4507, -45.271, -49.2363, -56.6203, -67.8805, -81.3677" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-15.6137, -15.686, -15.7584, -15.7561, -16.0683, -16.8048, -18.4389", \
            "-17.0884, -17.1607, -17.233, -17.2307, -17.543, -18.2795, -19.9136", \
            "-20.1454, -20.2177, -20.2901, -20.2314, -20.5436, -21.3197, -22.997", \
            "-24.7081, -24.7804, -24.7505, -24.6918, -24.913, -25.717, -27.46", \
            "-31.1562, -31.1795, -31.1496, -30.9665, -31.1017, -31.9056, -33.6814", \
            "-40.3577, -40.3811, -40.2558, -39.9928, -39.9047, -40.7337, -42.5094", \
            "-53.9226, -53.971, -53.8457, -53.4456, -53.1075, -53.784, -55.6283" \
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
            "-21.1719, -21.8594, -23.7422, -28.0107, -35.9562, -47.4538, -61.5034", \
            "-22.7344, -23.4219, -25.3047, -29.5732, -37.5187, -48.96, -63.0096", \
            "-25.1094, -25.7969, -27.6797, -31.8857, -39.8312, -51.1785, -65.2281", \
            "-28.2441, -28.9316, -30.8144, -35.0204, -42.9034, -54.2507, -68.1753", \
            "-32.2662, -33.0162, -34.899, -39.0425, -46.8252, -58.0854, -71.9475", \
            "-37.3007, -37.9649, -39.8477, -43.9379, -51.5095, -62.7697, -76.4443", \
            "-42.7865, -43.4507, -45.271, -49.2363, -56.6203, -67.8805, -81.3677" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-15.6137, -15.686, -15.7584, -15.7561, -16.0683, -16.8048, -18.4389", \
            "-17.0884, -17.1607, -17.233, -17.2307, -17.543, -18.2795, -19.9136", \
            "-20.1454, -20.2177, -20.2901, -20.2314, -20.5436, -21.3197, -22.997", \
            "-24.7081, -24.7804, -24.7505, -24.6918, -24.913, -25.717, -27.46", \
            "-31.1562, -31.1795, -31.1496, -30.9665, -31.1017, -31.9056, -33.6814", \
            "-40.3577, -40.3811, -40.2558, -39.9928, -39.9047, -40.7337, -42.5094", \
            "-53.9226, -53.971, -53.8457, -53.4456, -53.1075, -53.784, -55.6283" \
          );
        }

      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.454599;
      rise_capacitance : 0.453455;
      rise_capacitance_range (0.368758, 0.453455);
      fall_capacitance : 0.454599;
      fall_capacitance_range (0.368003, 0.454599);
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
            "27.604, 27.704, 28.7904, 32.2207, 40.3501, 53.6499, 72.0427", \
            "29.2178, 29.3178, 30.4041, 33.8345, 41.9639, 55.2637, 73.6149", \
            "31.8012, 31.9012, 32.9876, 36.4179, 44.5147, 57.8145, 76.0999", \
            "35.3293, 35.4293, 36.5156, 39.921, 47.9815, 61.1968, 79.4823", \
            "39.9206, 40.0206, 41.107, 44.5123, 52.5092, 65.6747, 83.7754", \
            "45.8128, 45.9128, 46.9992, 50.3387, 58.1614, 71.2624, 89.2293", \
            "52.9328, 53.0078, 54.0692, 57.3445, 64.9433, 77.8994, 95.8117" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.125, 22.375, 21.6875, 21, 20.8125, 21.875, 24.625", \
            "24.3125, 23.5, 22.8125, 22.1875, 22, 23.0625, 25.8125", \
            "26.5625, 25.8125, 25.125, 24.4375, 24.1875, 25.25, 28.0625", \
            "30.125, 29.375, 28.6875, 27.9375, 27.6875, 28.6875, 31.4375", \
            "35.5, 34.75, 34, 33.25, 32.8125, 33.75, 36.4375", \
            "43.5625, 42.8125, 42.0625, 41.1875, 40.5, 41.3125, 43.9375", \
            "55.75, 54.9375, 54.0625, 53.1098, 52.1723, 52.7348, 55.1723" \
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
            "27.604, 27.704, 28.7904, 32.2207, 40.3501, 53.6499, 72.0427", \
            "29.2178, 29.3178, 30.4041, 33.8345, 41.9639, 55.2637, 73.6149", \
            "31.8012, 31.9012, 32.9876, 36.4179, 44.5147, 57.8145, 76.0999", \
            "35.3293, 35.4293, 36.5156, 39.921, 47.9815, 61.1968, 79.4823", \
            "39.9206, 40.0206, 41.107, 44.5123, 52.5092, 65.6747, 83.7754", \
            "45.8128, 45.9128, 46.9992, 50.3387, 58.1614, 71.2624, 89.2293", \
            "52.9328, 53.0078, 54.0692, 57.3445, 64.9433, 77.8994, 95.8117" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.125, 22.375, 21.6875, 21, 20.8125, 21.875, 24.625", \
            "24.3125, 23.5, 22.8125, 22.1875, 22, 23.0625, 25.8125", \
            "26.5625, 25.8125, 25.125, 24.4375, 24.1875, 25.25, 28.0625", \
            "30.125, 29.375, 28.6875, 27.9375, 27.6875, 28.6875, 31.4375", \
            "35.5, 34.75, 34, 33.25, 32.8125, 33.75, 36.4375", \
            "43.5625, 42.8125, 42.0625, 41.1875, 40.5, 41.3125, 43.9375", \
            "55.75, 54.9375, 54.0625, 53.1098, 52.1723, 52.7348, 55.1723" \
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
            "-21.5625, -22.3125, -24.1931, -28.4305, -36.3685, -47.8197, -61.8913", \
            "-23.1875, -23.9375, -25.8181, -30.0555, -37.9935, -49.3944, -63.466", \
            "-25.8125, -26.5, -28.3806, -32.618, -40.556, -51.8944, -65.9035", \
            "-29.3125, -30, -31.8806, -36.118, -43.9935, -55.3319, -69.2785", \
            "-33.9375, -34.625, -36.5056, -40.6805, -48.4452, -59.6959, -73.58", \
            "-39.757, -40.4445, -42.3251, -46.383, -54.0112, -65.262, -78.9586", \
            "-46.7084, -47.3959, -49.2293, -53.231, -60.5649, -71.911, -85.3468" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-15.8136, -15.8914, -15.9692, -15.9538, -16.2716, -17.0136, -18.6423", \
            "-16.9822, -17.06, -17.1378, -17.1224, -17.4402, -18.1822, -19.8359", \
            "-19.238, -19.3158, -19.3936, -19.3255, -19.6433, -20.3853, -22.0735", \
            "-22.7343, -22.8121, -22.8008, -22.7327, -22.9884, -23.7693, -25.4871", \
            "-27.9282, -28.006, -27.9406, -27.8002, -27.9805, -28.7613, -30.5379", \
            "-35.6766, -35.7005, -35.6351, -35.371, -35.3713, -36.1773, -37.9538", \
            "-47.213, -47.2619, -47.134, -46.7653, -46.4818, -47.1952, -48.9718" \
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
            "-21.5625, -22.3125, -24.1931, -28.4305, -36.3685, -47.8197, -61.8913", \
            "-23.1875, -23.9375, -25.8181, -30.0555, -37.9935, -49.3944, -63.466", \
            "-25.8125, -26.5, -28.3806, -32.618, -40.556, -51.8944, -65.9035", \
            "-29.3125, -30, -31.8806, -36.118, -43.9935, -55.3319, -69.2785", \
            "-33.9375, -34.625, -36.5056, -40.6805, -48.4452, -59.6959, -73.58", \
            "-39.757, -40.4445, -42.3251, -46.383, -54.0112, -65.262, -78.9586", \
            "-46.7084, -47.3959, -49.2293, -53.231, -60.5649, -71.911, -85.3468" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-15.8136, -15.8914, -15.9692, -15.9538, -16.2716, -17.0136, -18.6423", \
            "-16.9822, -17.06, -17.1378, -17.1224, -17.4402, -18.1822, -19.8359", \
            "-19.238, -19.3158, -19.3936, -19.3255, -19.6433, -20.3853, -22.0735", \
            "-22.7343, -22.8121, -22.8008, -22.7327, -22.9884, -23.7693, -25.4871", \
            "-27.9282, -28.006, -27.9406, -27.8002, -27.9805, -28.7613, -30.5379", \
            "-35.6766, -35.7005, -35.6351, -35.371, -35.3713, -36.1773, -37.9538", \
            "-47.213, -47.2619, -47.134, -46.7653, -46.4818, -47.1952, -48.9718" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.31061;
      rise_capacitance : 2.31061;
      rise_capacitance_range (1.73473, 2.31061);
      fall_capacitance : 2.30904;
      fall_capacitance_range (1.74838, 2.30904);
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
            "10.3125, 12.5625, 21.0625, 41.9375, 81.9375, 161.938, 321.938" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.5011, 22.1655, 26.4672, 40.0551, 80.0534, 160.06, 320.047" \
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
            "14.375, 15, 20, 40, 80, 160, 320" \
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
