/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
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
            "42.8967, 46.99, 54.008, 66.4842, 90.2885, 137.236, 231.036", \
            "46.4732, 50.571, 57.5833, 70.0388, 93.8648, 140.836, 234.61", \
            "52.2705, 56.3798, 63.403, 75.8549, 99.635, 146.627, 240.411", \
            "60.5381, 64.6561, 71.6639, 84.1421, 107.864, 154.901, 248.66", \
            "71.885, 75.9999, 83.0152, 95.4839, 119.196, 166.242, 260.041", \
            "86.9398, 91.0716, 98.0899, 110.58, 134.325, 181.318, 275.094" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.7163, 20.2524, 32.6484, 57.9173, 108.342, 210.65, 417.054", \
            "13.7006, 20.2085, 32.6519, 57.8545, 108.075, 210.647, 417.054", \
            "13.6898, 20.2312, 32.7929, 57.9559, 108.077, 210.74, 417.034", \
            "13.6905, 20.1333, 32.6717, 57.9603, 108.228, 210.587, 417.031", \
            "13.6698, 20.2117, 32.6924, 57.5565, 108.335, 210.643, 417.027", \
            "13.689, 20.2195, 32.5671, 57.7454, 108.172, 210.727, 417.024", \
            "13.6915, 20.1404, 32.7135, 57.4337, 108.038, 210.704, 417.048" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "40.0779, 44.2101, 50.8348, 61.9889, 82.3541, 121.896, 200.658", \
            "41.896, 46.0263, 52.6516, 63.805, 84.1691, 123.71, 202.474", \
            "45.4419, 49.5739, 56.1975, 67.3512, 87.7187, 127.259, 206.024", \
            "51.3622, 55.4889, 62.1139, 73.2598, 93.6243, 133.173, 211.941", \
            "60.0665, 64.1953, 70.8261, 81.9841, 102.322, 141.898, 220.68", \
            "72.4752, 76.6175, 83.2383, 94.4298, 114.771, 154.306, 233.155", \
            "89.8471, 94.0342, 100.717, 111.931, 132.307, 171.895, 250.686" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.5919, 18.7516, 28.7088, 48.1228, 87.049, 165.823, 325.803", \
            "13.5968, 18.7487, 28.7568, 48.1348, 87.0393, 165.822, 325.819", \
            "13.6018, 18.7645, 28.7254, 48.1384, 87.0472, 165.823, 325.814", \
            "13.5945, 18.7739, 28.6989, 48.1357, 86.9862, 165.723, 325.816", \
            "13.6737, 18.843, 28.7824, 48.1251, 86.873, 165.648, 325.828", \
            "13.8806, 19.0972, 28.9231, 47.7974, 86.5009, 165.679, 325.882", \
            "14.4559, 19.4599, 29.2306, 48.4136, 87.006, 165.747, 325.867" \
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
            "25.9503, 30.1041, 37.1494, 49.6322, 73.4304, 120.376, 214.218", \
            "27.2915, 31.4318, 38.4839, 50.9587, 74.7836, 121.771, 215.558", \
            "29.7858, 33.9285, 40.9727, 53.4645, 77.2986, 124.273, 218.083", \
            "34.4536, 38.6396, 45.7172, 58.2112, 82.0341, 129.067, 222.868", \
            "41.9813, 46.3176, 53.5361, 66.1351, 90.0497, 137.057, 230.905", \
            "53.0532, 57.6732, 65.1459, 77.9088, 101.798, 148.953, 242.776", \
            "68.1968, 73.3896, 81.3868, 94.4639, 118.473, 165.542, 259.432" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.7277, 20.2198, 32.6548, 57.6232, 108.37, 210.683, 417.032", \
            "13.7837, 20.1819, 32.7186, 57.8436, 108.355, 210.695, 417.009", \
            "13.7461, 20.2131, 32.8618, 57.8284, 108.314, 210.738, 416.979", \
            "14.0687, 20.4749, 33.0432, 58.0332, 108.41, 210.684, 417.053", \
            "15.0842, 21.3304, 33.5837, 58.4995, 108.595, 210.887, 417.06", \
            "16.9611, 23.2559, 35.1841, 59.2704, 109.235, 211.119, 417.253", \
            "20.6645, 26.6924, 38.1547, 61.6185, 110.268, 211.862, 417.486" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.8433, 34.9932, 41.6853, 52.812, 73.1692, 112.718, 191.429", \
            "32.2073, 36.3539, 43.0478, 54.1782, 74.5334, 114.094, 192.8", \
            "34.8265, 38.9692, 45.662, 56.7968, 77.1558, 116.721, 195.448", \
            "39.9676, 44.1086, 50.8067, 61.9412, 82.3232, 121.897, 200.639", \
            "48.4278, 52.7597, 59.6671, 70.9214, 91.3815, 130.978, 209.743", \
            "60.7529, 65.4303, 72.7225, 84.3341, 104.898, 144.592, 223.416", \
            "78.0934, 83.3726, 91.3202, 103.425, 124.362, 164.033, 242.884" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.6502, 18.9951, 28.8229, 48.2241, 87.0159, 165.792, 325.8", \
            "13.6542, 18.9466, 28.7452, 48.0517, 87.0396, 165.796, 325.856", \
            "13.6469, 19.0016, 28.8788, 48.0595, 86.9325, 165.795, 325.831", \
            "13.7625, 19.0937, 28.7584, 48.1642, 87.0571, 165.8, 325.782", \
            "14.9945, 20.1972, 29.7991, 48.9301, 87.4963, 165.988, 325.838", \
            "17.1971, 22.4115, 31.9152, 50.3903, 88.0177, 166.472, 326.206", \
            "20.734, 26.223, 35.3242, 53.4554, 90.3587, 167.52, 326.697" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.468341;
      rise_capacitance : 0.468341;
      rise_capacitance_range (0.468244, 0.468341);
      fall_capacitance : 0.467589;
      fall_capacitance_range (0.46693, 0.467589);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.3125, 20.875, 23.6586, 30.8685, 42.5778, 59.5253, 81.5847" \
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
            "29.1406, 29.6406, 31.8281, 38.2359, 50.7339, 71.1766, 97.4725" \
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
      rise_capacitance_range (0.490677, 0.529583);
      fall_capacitance : 0.524441;
      fall_capacitance_range (0.428667, 0.524441);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.57812, 0.777055, -2.69037, -9.17553, -18.4435, -30.2716, -45.015", \
            "3.93311, 2.08202, -1.3854, -7.74557, -17.0135, -28.9069, -43.8342", \
            "6.73407, 4.70743, 1.02969, -5.26797, -14.536, -26.8461, -42.1812", \
            "12.0382, 10.0116, 6.10092, -0.531235, -9.98048, -22.82, -39.3031", \
            "20.3455, 18.3814, 14.4029, 7.48737, -2.45846, -15.8494, -33.2052", \
            "32.4685, 30.5044, 26.4648, 19.6118, 9.61451, -4.38283, -22.8934", \
            "48.7197, 46.7556, 42.841, 36.1755, 26.3657, 12.4933, -6.39226" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.0625, 17.5625, 15.5, 13.5, 13.308, 17.1396, 26.1929", \
            "20.4375, 18.9375, 16.8125, 14.875, 14.3286, 17.8317, 26.4221", \
            "23, 21.5625, 19.4375, 17.2975, 15.9576, 18.7366, 25.8578", \
            "28.1875, 26.6875, 24.5, 22.0773, 19.3378, 20.2295, 24.7809", \
            "36.5, 34.9375, 32.5625, 29.6382, 26.2949, 23.0658, 24.624", \
            "48.6875, 47, 44.3125, 40.8882, 36.8574, 32.027, 27.0182", \
            "65.875, 64.0625, 61.125, 57.1382, 52.2949, 46.652, 39.6972" \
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
            "1.44612, 3.197, 6.81986, 13.1677, 22.1462, 34.1254, 49.7458", \
            "0.209224, 1.89916, 5.43331, 11.7464, 20.725, 32.7695, 48.451", \
            "-2.3552, -0.553525, 2.98062, 9.26875, 18.3586, 30.5531, 46.4349", \
            "-7.22263, -5.29214, -1.51304, 5.01501, 14.302, 26.8565, 43.2335", \
            "-14.6921, -12.7154, -8.82864, -2.0047, 7.77683, 20.9132, 38.0275", \
            "-25.2077, -23.256, -19.3086, -12.4847, -2.48016, 11.4518, 29.6591", \
            "-39.004, -37.0816, -33.1592, -26.3352, -16.4338, -2.58042, 16.4233" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-10.6183, -9.40942, -8.03368, -6.39411, -3.85415, -0.0383006, 5.65546", \
            "-11.9888, -10.78, -9.3428, -7.70323, -5.18826, -1.37242, 4.32135", \
            "-14.5994, -13.3906, -11.7521, -9.97724, -7.46227, -3.67239, 2.02137", \
            "-19.2692, -17.934, -16.1128, -13.9863, -11.2445, -7.49797, -1.93414", \
            "-25.9981, -24.519, -22.4272, -19.8909, -16.6812, -12.589, -7.22776", \
            "-35.3778, -33.8078, -31.4455, -28.52, -24.7565, -20.0334, -14.0543", \
            "-48.2439, -46.587, -43.9927, -40.7776, -36.65, -31.3006, -24.6237" \
          );
        }

      }
    }
  }
}
