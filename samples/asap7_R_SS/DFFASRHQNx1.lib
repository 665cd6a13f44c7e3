/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_SS_DFFASRHQNx1) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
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
    vih : 0.63;
    vimin : 0;
    vimax : 0.63;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.63;
    vomin : 0;
    vomax : 0.63;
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

  cell (DFFASRHQNx1_ASAP7_75t_R) {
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
            "82.1727, 90.8314, 105.103, 128.572, 169.123, 246.45, 400.161", \
            "84.1009, 92.7601, 107.032, 130.5, 171.052, 248.379, 402.089", \
            "87.9917, 96.6704, 110.941, 134.395, 174.949, 252.285, 406.004", \
            "95.5491, 104.232, 118.497, 141.953, 182.513, 259.855, 413.564", \
            "108.039, 116.701, 130.972, 154.439, 194.982, 272.305, 426.034", \
            "126.122, 134.82, 149.131, 172.578, 213.142, 290.482, 444.206", \
            "152.024, 160.75, 175.045, 198.51, 238.979, 316.382, 470.093" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "31.8515, 44.2032, 65.6917, 105.12, 185.186, 348.687, 682.076", \
            "31.8548, 44.205, 65.7744, 105.105, 185.186, 348.687, 682.077", \
            "31.8257, 43.9272, 65.4998, 105.307, 185.18, 348.673, 682.042", \
            "31.8428, 44.2375, 65.6524, 105.299, 185.187, 348.678, 682.069", \
            "31.8701, 44.2461, 65.7778, 105.419, 185.18, 348.695, 682.074", \
            "31.7955, 44.2018, 65.405, 105.375, 185.181, 348.672, 682.078", \
            "31.7963, 44.2243, 65.4414, 105.416, 185.033, 348.62, 682.107" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "88.1598, 98.4347, 113.913, 136.085, 171.339, 234.091, 355.457", \
            "90.1189, 100.394, 115.873, 138.045, 173.3, 236.052, 357.42", \
            "94.0235, 104.301, 119.776, 141.957, 177.212, 239.965, 361.337", \
            "101.517, 111.809, 127.291, 149.474, 184.739, 247.487, 368.868", \
            "113.903, 124.198, 139.673, 161.879, 197.14, 259.894, 381.288", \
            "132.185, 142.463, 157.93, 180.121, 215.383, 278.16, 399.569", \
            "158.601, 168.827, 184.238, 206.383, 241.612, 304.424, 425.886" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "38.2302, 48.919, 65.0066, 93.8313, 148.255, 262.127, 498.39", \
            "38.2363, 48.9244, 65.0103, 93.8412, 148.253, 262.128, 498.39", \
            "38.2983, 48.9607, 65.1363, 93.8475, 148.272, 262.134, 498.393", \
            "38.4769, 48.8792, 65.1899, 93.908, 148.39, 262.115, 498.414", \
            "38.479, 48.8663, 65.1808, 93.8059, 148.393, 262.122, 498.414", \
            "38.3166, 48.6519, 64.9794, 93.7485, 148.368, 262.131, 498.403", \
            "38.2485, 48.676, 64.9734, 93.5091, 148.041, 262.12, 498.444" \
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
            "76.3516, 83.7235, 95.8008, 116.748, 156.006, 233.192, 387.051", \
            "78.0839, 85.4714, 97.5462, 118.492, 157.756, 234.941, 388.798", \
            "81.7417, 89.0755, 101.172, 122.081, 161.376, 238.56, 392.421", \
            "88.885, 96.2397, 108.281, 129.212, 168.506, 245.69, 399.55", \
            "100.193, 107.536, 119.583, 140.549, 179.845, 257.046, 410.91", \
            "116.394, 123.63, 135.568, 156.594, 195.895, 273.155, 427.014", \
            "139.087, 146.409, 158.408, 179.423, 218.606, 295.757, 449.65" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.2688, 38.0288, 57.8576, 97.4956, 179.046, 345.361, 680.857", \
            "27.3916, 37.7689, 57.8456, 97.4906, 179.044, 345.365, 680.852", \
            "27.4816, 37.9219, 57.8673, 97.2178, 179.047, 345.366, 680.855", \
            "27.5562, 37.956, 57.688, 97.1993, 179.046, 345.365, 680.862", \
            "27.3537, 37.8384, 57.4475, 97.39, 179.04, 345.375, 680.856", \
            "27.1626, 37.3112, 57.7157, 97.0555, 178.883, 345.427, 680.876", \
            "27.5153, 38.0577, 57.9356, 96.9443, 178.623, 345.169, 680.702" \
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
            "76.2966, 83.6847, 95.7451, 116.662, 155.956, 233.145, 387.017", \
            "78.0543, 85.4263, 97.4955, 118.392, 157.712, 234.901, 388.766", \
            "81.6963, 89.0309, 101.127, 122.037, 161.333, 238.521, 392.386", \
            "88.8544, 96.2082, 108.25, 129.184, 168.476, 245.663, 399.528", \
            "100.184, 107.529, 119.58, 140.561, 179.842, 257.042, 410.901", \
            "116.429, 123.651, 135.583, 156.607, 195.924, 273.191, 427.03", \
            "139.105, 146.429, 158.407, 179.442, 218.628, 295.782, 449.678" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.3941, 37.9463, 57.7594, 97.2382, 179.028, 345.385, 680.865", \
            "27.4879, 37.7763, 57.8028, 97.2916, 179.051, 345.372, 680.875", \
            "27.4695, 37.946, 57.8677, 97.2184, 179.053, 345.375, 680.873", \
            "27.5573, 37.9631, 57.6979, 97.195, 179.053, 345.376, 680.888", \
            "27.2824, 37.9243, 57.3804, 97.4959, 179.04, 345.387, 680.894", \
            "27.2297, 37.3202, 57.7173, 97.0644, 178.897, 345.437, 680.892", \
            "27.5106, 37.8827, 57.9095, 96.9518, 178.633, 345.18, 680.718" \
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
            "98.6404, 106.636, 119.569, 141.501, 181.303, 258.526, 412.261", \
            "100.375, 108.4, 121.327, 143.279, 183.066, 260.291, 414.047", \
            "103.429, 111.445, 124.383, 146.329, 186.115, 263.367, 417.14", \
            "108.638, 116.654, 129.585, 151.555, 191.343, 268.635, 422.418", \
            "117.309, 125.305, 138.278, 160.237, 200.025, 277.384, 431.171", \
            "129.269, 137.139, 150.074, 172.055, 212, 289.351, 443.19", \
            "143.846, 151.696, 164.673, 186.582, 226.282, 303.49, 457.345" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3979, 41.5089, 61.6744, 101.196, 181.809, 347.01, 681.664", \
            "30.3278, 41.5887, 61.6723, 101.154, 181.813, 347.037, 681.663", \
            "30.4203, 41.4407, 61.8212, 101.127, 181.666, 347.028, 681.63", \
            "30.3085, 41.321, 61.6158, 101.128, 181.609, 346.977, 681.623", \
            "30.4415, 41.4719, 61.3224, 101.186, 181.639, 346.935, 681.648", \
            "29.9309, 41.016, 61.5454, 100.899, 181.768, 347.022, 681.636", \
            "30.3476, 41.4382, 61.1496, 100.431, 181.297, 346.588, 681.356" \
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
            "98.6404, 106.636, 119.569, 141.501, 181.303, 258.526, 412.261", \
            "100.375, 108.4, 121.327, 143.279, 183.066, 260.291, 414.047", \
            "103.429, 111.445, 124.383, 146.329, 186.115, 263.367, 417.14", \
            "108.638, 116.654, 129.585, 151.555, 191.343, 268.635, 422.418", \
            "117.309, 125.305, 138.278, 160.237, 200.025, 277.384, 431.171", \
            "129.269, 137.139, 150.074, 172.055, 212, 289.351, 443.19", \
            "143.846, 151.696, 164.673, 186.582, 226.282, 303.49, 457.345" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3979, 41.5089, 61.6744, 101.196, 181.809, 347.01, 681.664", \
            "30.3278, 41.5887, 61.6723, 101.154, 181.813, 347.037, 681.663", \
            "30.4203, 41.4407, 61.8212, 101.127, 181.666, 347.028, 681.63", \
            "30.3085, 41.321, 61.6158, 101.128, 181.609, 346.977, 681.623", \
            "30.4415, 41.4719, 61.3224, 101.186, 181.639, 346.935, 681.648", \
            "29.9309, 41.016, 61.5454, 100.899, 181.768, 347.022, 681.636", \
            "30.3476, 41.4382, 61.1496, 100.431, 181.297, 346.588, 681.356" \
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
            "54.9516, 62.2925, 74.3517, 95.3109, 134.605, 211.837, 365.743", \
            "56.1923, 63.5389, 75.5839, 96.5551, 135.861, 213.117, 366.997", \
            "58.2813, 65.6666, 77.7095, 98.6425, 137.953, 215.246, 369.149", \
            "62.2603, 69.6165, 81.6825, 102.636, 141.925, 219.233, 373.121", \
            "69.768, 77.1282, 89.2762, 110.318, 149.681, 226.968, 380.897", \
            "82.7004, 90.4588, 102.884, 124.14, 163.724, 241.14, 395.087", \
            "103.389, 111.613, 124.757, 146.523, 186.29, 263.905, 417.979" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.6276, 37.6973, 57.7512, 97.2402, 179.014, 345.381, 680.868", \
            "27.6299, 37.6848, 57.4187, 97.1916, 179.036, 345.341, 680.876", \
            "27.5123, 38.099, 57.6088, 97.3655, 178.907, 345.378, 680.855", \
            "27.4929, 38.1411, 57.925, 97.2677, 178.925, 345.261, 680.855", \
            "27.9131, 38.3846, 57.9301, 97.6693, 179.151, 345.467, 680.91", \
            "29.7659, 39.9572, 59.3571, 98.816, 180.05, 346.012, 681.137", \
            "33.2756, 43.4971, 62.7508, 101.417, 182.022, 347.011, 681.816" \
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
            "54.9463, 62.3073, 74.3357, 95.3201, 134.598, 211.83, 365.7", \
            "56.1833, 63.5344, 75.5967, 96.5651, 135.852, 213.074, 366.978", \
            "58.3334, 65.6966, 77.7803, 98.7223, 138.023, 215.26, 369.164", \
            "62.434, 69.8077, 81.8391, 102.761, 142.108, 219.364, 373.261", \
            "70.218, 77.5709, 89.7027, 110.763, 150.078, 227.392, 381.29", \
            "83.4741, 91.223, 103.616, 124.87, 164.438, 241.829, 395.791", \
            "104.509, 112.694, 125.821, 147.567, 187.319, 264.928, 419.001" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.5206, 37.9476, 57.5699, 97.4156, 179.055, 345.329, 680.874", \
            "27.487, 37.88, 57.6417, 97.4888, 179.045, 345.389, 680.897", \
            "27.3355, 37.9945, 57.8527, 97.2319, 179.058, 345.365, 680.867", \
            "27.4435, 38.0486, 57.6055, 97.3394, 179.007, 345.382, 680.881", \
            "27.8387, 38.3425, 57.6521, 97.745, 179.098, 345.37, 680.914", \
            "29.7132, 39.8806, 59.3412, 98.6092, 180.062, 346.012, 681.125", \
            "33.02, 43.5942, 62.8611, 101.339, 181.986, 346.981, 681.825" \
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
            "64.8392, 72.8194, 85.7582, 107.584, 147.371, 224.62, 378.352", \
            "66.0656, 74.0765, 87.015, 108.849, 148.602, 225.842, 379.567", \
            "68.4968, 76.4962, 89.4326, 111.238, 150.988, 228.235, 381.942", \
            "73.4246, 81.4096, 94.3379, 116.189, 155.937, 233.132, 386.822", \
            "83.1256, 91.1151, 104.053, 125.878, 165.646, 242.861, 396.564", \
            "99.0639, 107.217, 120.439, 142.598, 182.657, 259.969, 413.668", \
            "123.774, 132.513, 146.349, 169.059, 209.492, 287.213, 440.941" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.4338, 41.3284, 61.8053, 100.963, 181.879, 347.144, 681.866", \
            "30.2928, 41.4476, 61.3877, 101.181, 181.829, 347.027, 681.811", \
            "30.1825, 41.4707, 61.6068, 100.904, 181.74, 347.017, 681.756", \
            "30.3319, 41.3913, 61.8041, 101.215, 181.838, 347.069, 681.718", \
            "30.7028, 41.8307, 62.1409, 100.957, 181.892, 347.007, 681.676", \
            "32.2258, 42.9573, 63.1396, 102.274, 182.619, 347.556, 681.831", \
            "35.2309, 45.8558, 66.4749, 105.195, 184.854, 348.954, 682.622" \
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
            "64.8392, 72.8194, 85.7582, 107.584, 147.371, 224.62, 378.352", \
            "66.0656, 74.0765, 87.015, 108.849, 148.602, 225.842, 379.567", \
            "68.4968, 76.4962, 89.4326, 111.238, 150.988, 228.235, 381.942", \
            "73.4246, 81.4096, 94.3379, 116.189, 155.937, 233.132, 386.822", \
            "83.1256, 91.1151, 104.053, 125.878, 165.646, 242.861, 396.564", \
            "99.0639, 107.217, 120.439, 142.598, 182.657, 259.969, 413.668", \
            "123.774, 132.513, 146.349, 169.059, 209.492, 287.213, 440.941" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.4338, 41.3284, 61.8053, 100.963, 181.879, 347.144, 681.866", \
            "30.2928, 41.4476, 61.3877, 101.181, 181.829, 347.027, 681.811", \
            "30.1825, 41.4707, 61.6068, 100.904, 181.74, 347.017, 681.756", \
            "30.3319, 41.3913, 61.8041, 101.215, 181.838, 347.069, 681.718", \
            "30.7028, 41.8307, 62.1409, 100.957, 181.892, 347.007, 681.676", \
            "32.2258, 42.9573, 63.1396, 102.274, 182.619, 347.556, 681.831", \
            "35.2309, 45.8558, 66.4749, 105.195, 184.854, 348.954, 682.622" \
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
            "50.1079, 56.229, 66.2167, 83.1737, 114.239, 174.937, 295.672", \
            "51.8244, 57.9568, 67.9588, 84.9131, 116.044, 176.723, 297.469", \
            "54.9111, 61.0276, 71.0353, 88.0103, 119.17, 179.873, 300.653", \
            "60.3439, 66.4608, 76.4722, 93.5021, 124.61, 185.381, 306.207", \
            "70.2211, 76.355, 86.4122, 103.462, 134.675, 195.451, 316.316", \
            "84.4406, 91.0413, 101.578, 118.969, 150.486, 211.406, 332.354", \
            "102.799, 110.046, 121.324, 139.597, 171.463, 232.635, 353.76" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.4509, 29.1142, 43.807, 72.7428, 131.093, 250.019, 491.069", \
            "21.4406, 29.1231, 43.8727, 72.9096, 130.886, 250.019, 491.063", \
            "21.4376, 29.1344, 43.8501, 72.9087, 130.976, 250.017, 491.076", \
            "21.3681, 29.0862, 43.8471, 73.0187, 131.09, 249.952, 491.13", \
            "21.9669, 29.5223, 44.1768, 73.0031, 130.875, 250.031, 491.077", \
            "24.8023, 32.1187, 46.4121, 74.675, 132.353, 250.757, 491.362", \
            "28.7451, 36.4332, 50.4233, 78.4273, 134.947, 252.376, 492.224" \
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
            "52.203, 59.4942, 70.8767, 88.4645, 119.643, 180.22, 300.981", \
            "53.9459, 61.2436, 72.6313, 90.2191, 121.379, 181.976, 302.762", \
            "57.037, 64.3376, 75.7293, 93.3255, 124.498, 185.129, 305.915", \
            "62.5091, 69.7846, 81.1835, 98.7807, 129.979, 190.633, 311.444", \
            "72.5864, 79.9085, 91.2779, 108.868, 140.071, 200.741, 321.589", \
            "87.4638, 95.3554, 107.113, 124.834, 156.11, 216.828, 337.711", \
            "106.938, 115.62, 127.824, 145.811, 177.246, 238.019, 358.944" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.7849, 33.2033, 47.6685, 75.7629, 132.032, 249.844, 490.385", \
            "24.7143, 33.2115, 47.6854, 75.6402, 132.249, 249.777, 490.382", \
            "24.6797, 33.2644, 47.5656, 75.6777, 132.248, 249.847, 490.449", \
            "24.7493, 33.2265, 47.8073, 75.7955, 132.245, 249.846, 490.451", \
            "25.3765, 33.6399, 47.7776, 75.6256, 132.185, 249.663, 490.449", \
            "28.4505, 36.4754, 50.2769, 76.8298, 132.783, 249.916, 490.524", \
            "33.8143, 41.2027, 53.7229, 79.7101, 133.85, 250.723, 490.896" \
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
            "50.7624, 56.8199, 66.7376, 83.6168, 114.633, 175.276, 296.038", \
            "52.5058, 58.5956, 68.5182, 85.3994, 116.43, 177.057, 297.817", \
            "55.6433, 61.7081, 71.6408, 88.5443, 119.527, 180.162, 300.941", \
            "61.1954, 67.2364, 77.1539, 94.0657, 125.06, 185.719, 306.493", \
            "71.1875, 77.2671, 87.2464, 104.176, 135.23, 195.861, 316.647", \
            "85.5705, 92.1451, 102.539, 119.818, 151.163, 211.911, 332.728", \
            "104.055, 111.246, 122.481, 140.646, 172.391, 233.4, 354.381" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.4955, 29.2203, 43.9102, 72.7308, 131.06, 249.988, 491.153", \
            "21.5202, 29.1367, 43.9273, 73.1236, 130.887, 250.069, 491.102", \
            "21.4231, 29.1685, 43.7563, 73.0947, 131.147, 250.014, 491.164", \
            "21.4449, 29.1526, 43.8751, 73.0392, 131.097, 249.999, 491.152", \
            "21.8673, 29.5846, 44.1757, 73.256, 130.912, 250.063, 491.09", \
            "24.5999, 32.185, 46.354, 74.5726, 132.383, 250.745, 491.364", \
            "28.8055, 36.4885, 50.4129, 78.4364, 134.999, 252.269, 492.209" \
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
            "52.7703, 60.0371, 71.3841, 88.9523, 120.09, 180.678, 301.453", \
            "54.5315, 61.8154, 73.1619, 90.7267, 121.878, 182.484, 303.255", \
            "57.6851, 64.9489, 76.3102, 93.8619, 125.059, 185.662, 306.46", \
            "63.2456, 70.5125, 81.8644, 99.4386, 130.608, 191.258, 312.083", \
            "73.5122, 80.786, 92.1045, 109.663, 140.847, 201.513, 322.356", \
            "88.6575, 96.4754, 108.141, 125.823, 157.107, 217.803, 338.677", \
            "108.452, 117.022, 129.121, 147.054, 178.503, 239.269, 360.203" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.7069, 33.19, 47.6385, 75.65, 132.208, 249.771, 490.383", \
            "24.8016, 33.1793, 47.5323, 75.6291, 132.204, 249.676, 490.374", \
            "24.8128, 33.1808, 47.7375, 75.8803, 132.042, 249.675, 490.442", \
            "24.5825, 33.1279, 47.6625, 75.5547, 132.185, 249.826, 490.405", \
            "25.1887, 33.522, 47.7743, 75.5927, 132.116, 249.811, 490.448", \
            "28.2747, 36.3789, 49.8222, 76.98, 132.53, 249.982, 490.497", \
            "33.412, 40.8852, 53.4373, 79.6198, 133.836, 250.641, 490.895" \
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
            "56.4654, 63.3198, 74.2503, 92.2923, 124.132, 185, 305.798", \
            "58.2563, 65.109, 76.033, 94.0864, 125.92, 186.785, 307.578", \
            "61.8516, 68.6894, 79.6053, 97.6652, 129.497, 190.367, 311.176", \
            "68.8673, 75.68, 86.6345, 104.703, 136.558, 197.444, 318.25", \
            "81.4577, 88.3181, 99.2855, 117.368, 149.269, 210.164, 331.017", \
            "99.4519, 106.586, 117.909, 136.282, 168.551, 229.603, 350.463", \
            "123.135, 130.86, 142.893, 162, 194.937, 256.437, 377.441" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.4743, 33.4931, 48.5425, 77.9172, 135.209, 253.09, 493.155", \
            "25.4447, 33.574, 48.5177, 77.889, 135.142, 253.076, 493.132", \
            "25.4324, 33.5469, 48.6486, 77.6821, 135.175, 253.029, 493.153", \
            "25.4132, 33.6383, 48.5805, 77.913, 135.12, 253.069, 493.103", \
            "25.8193, 33.8641, 48.8477, 78.1089, 135.298, 253.067, 493.148", \
            "28.0491, 36.108, 50.7364, 79.4445, 136.398, 253.748, 493.39", \
            "31.9326, 39.9983, 54.7212, 82.8463, 138.946, 255.671, 494.477" \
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
            "60.8208, 69.5855, 83.4608, 103.637, 136.696, 197.942, 318.789", \
            "62.5749, 71.3174, 85.1422, 105.309, 138.368, 199.611, 320.463", \
            "66.1155, 74.8315, 88.6405, 108.792, 141.855, 203.1, 323.956", \
            "73.0616, 81.7672, 95.5574, 115.717, 148.799, 210.053, 330.935", \
            "85.7942, 94.4829, 108.241, 128.387, 161.454, 222.743, 343.646", \
            "104.721, 113.77, 127.713, 147.882, 180.986, 242.225, 363.168", \
            "129.932, 139.685, 154.337, 175.113, 208.525, 270.008, 390.977" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.5482, 40.8511, 56.8861, 85.446, 140.41, 255.411, 493.659", \
            "30.6503, 40.9096, 56.5788, 85.3264, 140.336, 255.381, 493.679", \
            "30.6736, 40.7566, 56.5614, 85.0537, 140.082, 255.373, 493.684", \
            "30.6457, 40.8552, 56.5599, 85.3988, 140.309, 255.3, 493.677", \
            "30.9742, 41.1259, 56.7264, 85.3817, 140.214, 255.349, 493.669", \
            "33.7816, 43.3711, 58.3617, 86.3722, 140.553, 255.282, 493.665", \
            "38.4033, 47.8681, 62.7376, 89.335, 142.612, 256.373, 494.11" \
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
            "60.8208, 69.5855, 83.4608, 103.637, 136.696, 197.942, 318.789", \
            "62.5749, 71.3174, 85.1422, 105.309, 138.368, 199.611, 320.463", \
            "66.1155, 74.8315, 88.6405, 108.792, 141.855, 203.1, 323.956", \
            "73.0616, 81.7672, 95.5574, 115.717, 148.799, 210.053, 330.935", \
            "85.7942, 94.4829, 108.241, 128.387, 161.454, 222.743, 343.646", \
            "104.721, 113.77, 127.713, 147.882, 180.986, 242.225, 363.168", \
            "129.932, 139.685, 154.337, 175.113, 208.525, 270.008, 390.977" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.5482, 40.8511, 56.8861, 85.446, 140.41, 255.411, 493.659", \
            "30.6503, 40.9096, 56.5788, 85.3264, 140.336, 255.381, 493.679", \
            "30.6736, 40.7566, 56.5614, 85.0537, 140.082, 255.373, 493.684", \
            "30.6457, 40.8552, 56.5599, 85.3988, 140.309, 255.3, 493.677", \
            "30.9742, 41.1259, 56.7264, 85.3817, 140.214, 255.349, 493.669", \
            "33.7816, 43.3711, 58.3617, 86.3722, 140.553, 255.282, 493.665", \
            "38.4033, 47.8681, 62.7376, 89.335, 142.612, 256.373, 494.477" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.424852;
      rise_capacitance : 0.424852;
      rise_capacitance_range (0.419763, 0.424852);
      fall_capacitance : 0.416414;
      fall_capacitance_range (0.407321, 0.416414);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.508852;
      rise_capacitance : 0.508852;
      rise_capacitance_range (0.406262, 0.508852);
      fall_capacitance : 0.503881;
      fall_capacitance_range (0.406878, 0.503881);
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.699275;
      rise_capacitance : 0.683452;
      rise_capacitance_range (0.584341, 0.683452);
      fall_capacitance : 0.699275;
      fall_capacitance_range (0.568948, 0.699275);
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.00899;
      rise_capacitance : 1.00899;
      rise_capacitance_range (0.796392, 1.00899);
      fall_capacitance : 1.00671;
      fall_capacitance_range (0.783606, 1.00671);
      max_transition : 320;
    }
  }
}
