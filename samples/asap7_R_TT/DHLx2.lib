/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_TT_DHLx2) {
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

  cell (DHLx2_ASAP7_75t_R) {
    area : 0.23328;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "41.0889, 45.189, 52.2065, 64.6698, 88.5045, 135.436, 229.224", \
            "42.8955, 46.99, 54.008, 66.4842, 90.2886, 137.236, 231.036", \
            "46.4732, 50.571, 57.5832, 70.0387, 93.8648, 140.836, 234.61", \
            "52.2709, 56.3828, 63.403, 75.8549, 99.6349, 146.628, 240.411", \
            "60.5386, 64.6561, 71.6639, 84.1437, 107.864, 154.901, 248.66", \
            "71.8821, 75.9999, 83.0152, 95.4839, 119.196, 166.24, 260.041", \
            "86.9398, 91.0716, 98.0898, 110.58, 134.325, 181.318, 275.093" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.7163, 20.2526, 32.6479, 57.9173, 108.342, 210.649, 417.054", \
            "13.7005, 20.2086, 32.6515, 57.8548, 108.075, 210.646, 417.054", \
            "13.6898, 20.2314, 32.7937, 57.9561, 108.077, 210.74, 417.034", \
            "13.6905, 20.1335, 32.6703, 57.9602, 108.228, 210.588, 417.032", \
            "13.6699, 20.2118, 32.6925, 57.5576, 108.335, 210.644, 417.027", \
            "13.6927, 20.2196, 32.5671, 57.7454, 108.172, 210.726, 417.024", \
            "13.6914, 20.1404, 32.7136, 57.4337, 108.038, 210.704, 417.048" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "40.0779, 44.2101, 50.8347, 61.9888, 82.3541, 121.896, 200.644", \
            "41.896, 46.0263, 52.6516, 63.805, 84.1691, 123.71, 202.46", \
            "45.4419, 49.5739, 56.1975, 67.3511, 87.7188, 127.259, 206.009", \
            "51.3622, 55.4889, 62.1139, 73.2598, 93.6243, 133.172, 211.919", \
            "60.0667, 64.1944, 70.8261, 81.9843, 102.32, 141.894, 220.659", \
            "72.4606, 76.618, 83.2386, 94.4317, 114.785, 154.302, 233.11", \
            "89.8471, 94.0342, 100.717, 111.931, 132.307, 171.893, 250.685" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.5919, 18.7515, 28.7084, 48.1229, 87.0491, 165.823, 325.788", \
            "13.5968, 18.7486, 28.7568, 48.1349, 87.0393, 165.822, 325.803", \
            "13.6018, 18.7645, 28.7255, 48.1385, 87.0473, 165.823, 325.798", \
            "13.5945, 18.7739, 28.6983, 48.1355, 86.9861, 165.721, 325.794", \
            "13.6737, 18.8428, 28.7818, 48.1206, 86.8718, 165.62, 325.805", \
            "13.8844, 19.0972, 28.9231, 47.7973, 86.5029, 165.677, 325.858", \
            "14.4559, 19.4599, 29.2305, 48.4136, 87.006, 165.745, 325.866" \
          );
        }

      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.9502, 30.1041, 37.1494, 49.6322, 73.4303, 120.376, 214.218", \
            "27.2914, 31.4318, 38.4839, 50.9587, 74.7836, 121.771, 215.558", \
            "29.7858, 33.9285, 40.9727, 53.4645, 77.2986, 124.273, 218.083", \
            "34.4536, 38.6395, 45.7172, 58.2115, 82.034, 129.067, 222.868", \
            "41.9795, 46.3129, 53.5361, 66.1351, 90.0496, 137.057, 230.905", \
            "53.0532, 57.6731, 65.1458, 77.9068, 101.798, 148.953, 242.777", \
            "68.1968, 73.3896, 81.3883, 94.4645, 118.473, 165.542, 259.432" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.7279, 20.2197, 32.6548, 57.6232, 108.37, 210.683, 417.032", \
            "13.7838, 20.1819, 32.7186, 57.8436, 108.355, 210.695, 417.009", \
            "13.7466, 20.213, 32.8618, 57.8284, 108.314, 210.738, 416.979", \
            "14.0687, 20.4749, 33.0432, 58.0325, 108.41, 210.684, 417.053", \
            "15.0852, 21.3289, 33.5837, 58.4995, 108.594, 210.887, 417.06", \
            "16.9615, 23.256, 35.1841, 59.2708, 109.238, 211.119, 417.253", \
            "20.6645, 26.6915, 38.1678, 61.6084, 110.266, 211.862, 417.486" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.8433, 34.9932, 41.6853, 52.812, 73.1692, 112.718, 191.415", \
            "32.2073, 36.3539, 43.0478, 54.1782, 74.5334, 114.094, 192.778", \
            "34.8265, 38.9692, 45.662, 56.7967, 77.1558, 116.721, 195.433", \
            "39.9676, 44.1086, 50.8067, 61.9412, 82.3232, 121.897, 200.624", \
            "48.4278, 52.7597, 59.667, 70.9338, 91.3815, 130.978, 209.728", \
            "60.7529, 65.4304, 72.7225, 84.3341, 104.898, 144.592, 223.416", \
            "78.0934, 83.3726, 91.3202, 103.425, 124.363, 164.033, 242.872" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.6502, 18.9949, 28.8224, 48.2216, 87.0159, 165.792, 325.784", \
            "13.6542, 18.9466, 28.7394, 48.0456, 87.0396, 165.796, 325.832", \
            "13.6469, 19.0016, 28.8788, 48.0534, 86.9325, 165.795, 325.815", \
            "13.7624, 19.0937, 28.7584, 48.1642, 87.0571, 165.8, 325.766", \
            "14.9945, 20.1972, 29.7991, 48.7784, 87.4963, 165.988, 325.821", \
            "17.1974, 22.4114, 31.9103, 50.3903, 88.0177, 166.472, 326.206", \
            "20.734, 26.223, 35.3242, 53.4555, 90.3587, 167.52, 326.686" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.468457;
      rise_capacitance : 0.468457;
      rise_capacitance_range (0.467971, 0.468457);
      fall_capacitance : 0.46759;
      fall_capacitance_range (0.466726, 0.46759);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.3125, 20.875, 23.6586, 40.0383, 80.0141, 160.023, 320.004" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.1406, 29.6406, 31.8281, 40.0208, 80.031, 160.046, 320.005" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.529583;
      rise_capacitance : 0.529583;
      rise_capacitance_range (0.428606, 0.529583);
      fall_capacitance : 0.52444;
      fall_capacitance_range (0.428421, 0.52444);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.57812, 0.776729, -2.69356, -9.17854, -18.4433, -30.2705, -45.0149", \
            "3.93321, 2.0815, -1.38879, -7.74877, -17.0136, -28.9071, -43.8345", \
            "6.73396, 4.70677, 1.07957, -5.28041, -14.5452, -26.8521, -42.1851", \
            "12.0379, 10.0107, 6.14176, -0.545164, -9.98803, -22.8236, -39.3034", \
            "20.345, 18.3803, 14.3702, 7.54757, -2.43367, -15.8548, -33.205", \
            "32.4677, 30.5031, 26.493, 19.6151, 9.63386, -4.40123, -22.9423", \
            "48.7187, 46.754, 42.8689, 36.116, 26.3223, 12.4747, -6.37883" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.0625, 17.5625, 15.5, 13.5, 13.308, 17.1392, 26.2288", \
            "20.4375, 18.9375, 16.8125, 14.875, 14.3285, 17.8338, 26.3562", \
            "23, 21.5625, 19.4375, 17.2975, 15.9576, 18.7366, 25.8579", \
            "28.1875, 26.6875, 24.5, 22.0774, 19.3414, 20.2289, 24.781", \
            "36.5, 34.9375, 32.5625, 29.6365, 26.2968, 23.0558, 24.6192", \
            "48.6875, 47, 44.3125, 40.8865, 36.8593, 32.0327, 27.0165", \
            "65.875, 64.0625, 61.125, 57.1365, 52.2968, 46.6577, 39.7152" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.44614, 3.19684, 6.82007, 13.1713, 22.1466, 34.1252, 49.7457", \
            "0.209225, 1.89916, 5.43336, 11.7459, 20.7212, 32.7702, 48.4509", \
            "-2.35478, -0.553575, 2.98063, 9.26819, 18.353, 30.5394, 46.451", \
            "-7.22264, -5.29226, -1.51301, 5.01415, 14.3016, 26.8597, 43.2411", \
            "-14.6922, -12.7152, -8.82755, -2.00511, 7.77689, 20.9127, 38.0275", \
            "-25.2077, -23.2556, -19.3074, -12.485, -2.48047, 11.4518, 29.6591", \
            "-39.0039, -37.0811, -33.1579, -26.3355, -16.4338, -2.58043, 16.4234" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-10.6183, -9.40674, -8.03675, -6.40046, -3.85439, 0.0171334, 5.62544", \
            "-11.9888, -10.7773, -9.34368, -7.70739, -5.1884, -1.34188, 4.36088", \
            "-14.5992, -13.3877, -11.7521, -9.97995, -7.46096, -3.67371, 2.02906", \
            "-19.2693, -17.9339, -16.1138, -13.9833, -11.2448, -7.49771, -1.9342", \
            "-25.9991, -24.5135, -22.4291, -19.909, -16.7012, -12.5932, -7.22766", \
            "-35.3777, -33.8082, -31.4464, -28.5204, -24.7565, -20.0354, -14.029", \
            "-48.2443, -46.5869, -43.9927, -40.7774, -36.6502, -31.3006, -24.6236" \
          );
        }

      }
    }
  }
}
