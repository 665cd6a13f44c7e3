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
            "82.1727, 90.8314, 105.103, 128.572, 169.123, 246.45, 400.147", \
            "84.1007, 92.7599, 107.032, 130.5, 171.052, 248.378, 402.076", \
            "87.9917, 96.6704, 110.941, 134.395, 174.949, 252.285, 405.989", \
            "95.5491, 104.232, 118.497, 141.953, 182.513, 259.849, 413.548", \
            "108.039, 116.701, 130.972, 154.439, 194.982, 272.305, 426.018", \
            "126.122, 134.819, 149.131, 172.579, 213.143, 290.482, 444.193", \
            "152.024, 160.75, 175.045, 198.511, 238.979, 316.382, 470.081" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "31.8514, 44.2013, 65.6918, 105.103, 185.186, 348.677, 682.021", \
            "31.8548, 44.203, 65.7744, 105.088, 185.186, 348.677, 682.017", \
            "31.8257, 43.9331, 65.4929, 105.307, 185.18, 348.661, 681.982", \
            "31.8429, 44.2376, 65.6527, 105.3, 185.186, 348.655, 682.009", \
            "31.8702, 44.2573, 65.7778, 105.418, 185.18, 348.684, 682.014", \
            "31.7955, 44.2019, 65.4011, 105.374, 185.181, 348.66, 682.02", \
            "31.7894, 44.2237, 65.4432, 105.416, 185.033, 348.604, 682.047" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "88.16, 98.4347, 113.913, 136.085, 171.339, 234.091, 355.457", \
            "90.1191, 100.394, 115.873, 138.045, 173.3, 236.052, 357.42", \
            "94.0238, 104.301, 119.776, 141.957, 177.212, 239.965, 361.337", \
            "101.517, 111.809, 127.291, 149.475, 184.739, 247.487, 368.868", \
            "113.903, 124.198, 139.679, 161.876, 197.14, 259.894, 381.288", \
            "132.185, 142.463, 157.93, 180.121, 215.383, 278.16, 399.571", \
            "158.601, 168.827, 184.238, 206.383, 241.611, 304.423, 425.886" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "38.23, 48.919, 65.0066, 93.8319, 148.255, 262.127, 498.367", \
            "38.2361, 48.9243, 65.0103, 93.8418, 148.253, 262.128, 498.367", \
            "38.2981, 48.9607, 65.1346, 93.8485, 148.271, 262.134, 498.369", \
            "38.4769, 48.8792, 65.1882, 93.9086, 148.389, 262.116, 498.391", \
            "38.4789, 48.8663, 65.1808, 93.8042, 148.393, 262.122, 498.392", \
            "38.3166, 48.6522, 64.9791, 93.7485, 148.368, 262.131, 498.38", \
            "38.2485, 48.6761, 64.9733, 93.5089, 148.041, 262.119, 498.421" \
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
            "76.3515, 83.7234, 95.8008, 116.748, 156.006, 233.192, 387.046", \
            "78.0866, 85.4713, 97.546, 118.492, 157.756, 234.941, 388.792", \
            "81.7419, 89.0755, 101.172, 122.08, 161.376, 238.56, 392.415", \
            "88.8849, 96.2396, 108.281, 129.212, 168.506, 245.69, 399.544", \
            "100.192, 107.535, 119.583, 140.549, 179.845, 257.046, 410.904", \
            "116.394, 123.63, 135.568, 156.594, 195.897, 273.155, 427.009", \
            "139.087, 146.409, 158.399, 179.42, 218.606, 295.756, 449.643" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.2689, 38.0289, 57.858, 97.4955, 179.047, 345.35, 680.797", \
            "27.401, 37.7689, 57.8437, 97.4908, 179.044, 345.354, 680.793", \
            "27.4816, 37.9218, 57.8675, 97.2203, 179.047, 345.355, 680.795", \
            "27.5563, 37.9562, 57.6886, 97.1996, 179.046, 345.354, 680.803", \
            "27.348, 37.8469, 57.4466, 97.3901, 179.04, 345.366, 680.796", \
            "27.1626, 37.3112, 57.7158, 97.0555, 178.887, 345.419, 680.818", \
            "27.5149, 38.0514, 57.9178, 96.9416, 178.623, 345.159, 680.64" \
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
            "76.2966, 83.6846, 95.7454, 116.661, 155.956, 233.145, 387.01", \
            "78.0517, 85.4263, 97.4955, 118.391, 157.712, 234.901, 388.758", \
            "81.6962, 89.0308, 101.127, 122.037, 161.333, 238.521, 392.379", \
            "88.8544, 96.2081, 108.25, 129.185, 168.476, 245.663, 399.521", \
            "100.183, 107.528, 119.579, 140.563, 179.842, 257.042, 410.895", \
            "116.429, 123.651, 135.583, 156.607, 195.924, 273.191, 427.024", \
            "139.105, 146.429, 158.407, 179.438, 218.628, 295.78, 449.671" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.394, 37.9477, 57.7637, 97.2387, 179.028, 345.375, 680.804", \
            "27.4845, 37.7783, 57.8032, 97.2908, 179.051, 345.361, 680.813", \
            "27.4696, 37.9565, 57.8679, 97.2188, 179.053, 345.364, 680.812", \
            "27.5573, 37.9633, 57.6985, 97.1952, 179.053, 345.365, 680.828", \
            "27.2849, 37.9294, 57.3764, 97.4961, 179.04, 345.378, 680.833", \
            "27.2296, 37.32, 57.7175, 97.0636, 178.897, 345.428, 680.831", \
            "27.5103, 37.8837, 57.9081, 96.9492, 178.632, 345.17, 680.661" \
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
            "98.6403, 106.636, 119.569, 141.501, 181.303, 258.525, 412.252", \
            "100.374, 108.4, 121.327, 143.279, 183.066, 260.291, 414.036", \
            "103.43, 111.445, 124.383, 146.328, 186.115, 263.367, 417.129", \
            "108.638, 116.657, 129.584, 151.555, 191.343, 268.635, 422.406", \
            "117.309, 125.305, 138.278, 160.237, 200.025, 277.384, 431.161", \
            "129.268, 137.143, 150.073, 172.059, 211.999, 289.35, 443.181", \
            "143.846, 151.696, 164.673, 186.578, 226.279, 303.471, 457.336" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3971, 41.5038, 61.6737, 101.196, 181.809, 347.008, 681.612", \
            "30.332, 41.5946, 61.6738, 101.154, 181.813, 347.034, 681.615", \
            "30.3914, 41.4442, 61.8224, 101.127, 181.669, 347.025, 681.578", \
            "30.3079, 41.269, 61.619, 101.127, 181.61, 346.973, 681.571", \
            "30.4398, 41.4728, 61.3218, 101.186, 181.638, 346.93, 681.6", \
            "29.9309, 41.0092, 61.5453, 100.923, 181.76, 347.022, 681.588", \
            "30.3439, 41.4392, 61.1499, 100.426, 181.295, 346.568, 681.31" \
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
            "98.6403, 106.636, 119.569, 141.501, 181.303, 258.525, 412.252", \
            "100.374, 108.4, 121.327, 143.279, 183.066, 260.291, 414.036", \
            "103.43, 111.445, 124.383, 146.328, 186.115, 263.367, 417.129", \
            "108.638, 116.657, 129.584, 151.555, 191.343, 268.635, 422.406", \
            "117.309, 125.305, 138.278, 160.237, 200.025, 277.384, 431.161", \
            "129.268, 137.143, 150.073, 172.059, 211.999, 289.35, 443.181", \
            "143.846, 151.696, 164.673, 186.578, 226.279, 303.471, 457.336" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3971, 41.5038, 61.6737, 101.196, 181.809, 347.008, 681.612", \
            "30.332, 41.5946, 61.6738, 101.154, 181.813, 347.034, 681.615", \
            "30.3914, 41.4442, 61.8224, 101.127, 181.669, 347.025, 681.578", \
            "30.3079, 41.269, 61.619, 101.127, 181.61, 346.973, 681.571", \
            "30.4398, 41.4728, 61.3218, 101.186, 181.638, 346.93, 681.6", \
            "29.9309, 41.0092, 61.5453, 100.923, 181.76, 347.022, 681.588", \
            "30.3439, 41.4392, 61.1499, 100.426, 181.295, 346.568, 681.31" \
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
            "54.9516, 62.2925, 74.3517, 95.3108, 134.605, 211.837, 365.737", \
            "56.1923, 63.5391, 75.587, 96.5549, 135.861, 213.117, 366.991", \
            "58.2812, 65.6666, 77.7095, 98.6427, 137.954, 215.246, 369.143", \
            "62.2602, 69.6165, 81.6824, 102.635, 141.924, 219.233, 373.115", \
            "69.768, 77.1282, 89.2762, 110.318, 149.681, 226.966, 380.894", \
            "82.7004, 90.4613, 102.884, 124.14, 163.724, 241.14, 395.084", \
            "103.4, 111.613, 124.759, 146.524, 186.29, 263.904, 417.976" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.6276, 37.6974, 57.7512, 97.2397, 179.013, 345.371, 680.808", \
            "27.6299, 37.683, 57.5158, 97.1906, 179.036, 345.329, 680.816", \
            "27.5123, 38.099, 57.6095, 97.3659, 178.908, 345.369, 680.794", \
            "27.4926, 38.1411, 57.925, 97.258, 178.925, 345.246, 680.795", \
            "27.9128, 38.3846, 57.9302, 97.6693, 179.151, 345.457, 680.85", \
            "29.7643, 40.0162, 59.3564, 98.8141, 180.05, 346.003, 681.079", \
            "33.3379, 43.4971, 62.7502, 101.416, 182.021, 346.997, 681.759" \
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
            "54.9463, 62.3073, 74.3325, 95.32, 134.598, 211.83, 365.692", \
            "56.1806, 63.5344, 75.5974, 96.5652, 135.852, 213.073, 366.974", \
            "58.3332, 65.6966, 77.7803, 98.7222, 138.023, 215.26, 369.158", \
            "62.4338, 69.8075, 81.8391, 102.761, 142.108, 219.364, 373.253", \
            "70.2176, 77.5705, 89.7013, 110.763, 150.078, 227.39, 381.282", \
            "83.4872, 91.2226, 103.616, 124.87, 164.438, 241.84, 395.786", \
            "104.509, 112.694, 125.821, 147.567, 187.319, 264.927, 418.998" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.5206, 37.9477, 57.3841, 97.4147, 179.055, 345.316, 680.811", \
            "27.4839, 37.8795, 57.6476, 97.4892, 179.047, 345.379, 680.821", \
            "27.3355, 37.9945, 57.8527, 97.2313, 179.058, 345.354, 680.801", \
            "27.4433, 38.0487, 57.6062, 97.3389, 179.006, 345.373, 680.819", \
            "27.8388, 38.3425, 57.6528, 97.745, 179.099, 345.355, 680.852", \
            "29.7135, 39.8808, 59.3406, 98.6089, 180.062, 345.988, 681.063", \
            "33.0199, 43.5941, 62.8611, 101.34, 181.985, 346.966, 681.768" \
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
            "64.8393, 72.8194, 85.7582, 107.584, 147.371, 224.62, 378.34", \
            "66.065, 74.0765, 87.015, 108.849, 148.603, 225.842, 379.557", \
            "68.4967, 76.4962, 89.4326, 111.238, 150.989, 228.235, 381.932", \
            "73.4246, 81.4096, 94.3379, 116.188, 155.937, 233.131, 386.812", \
            "83.1257, 91.1151, 104.053, 125.878, 165.646, 242.861, 396.554", \
            "99.064, 107.217, 120.439, 142.6, 182.658, 259.968, 413.655", \
            "123.773, 132.512, 146.351, 169.059, 209.492, 287.212, 440.936" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.4327, 41.3283, 61.8053, 100.965, 181.879, 347.145, 681.813", \
            "30.2936, 41.4477, 61.3877, 101.181, 181.829, 347.021, 681.758", \
            "30.1825, 41.4707, 61.6068, 100.905, 181.74, 347.016, 681.704", \
            "30.3319, 41.3913, 61.8041, 100.908, 181.838, 347.068, 681.665", \
            "30.7016, 41.8269, 62.1409, 100.96, 181.892, 347.001, 681.623", \
            "32.2246, 42.9573, 63.139, 102.273, 182.619, 347.554, 681.78", \
            "35.2242, 45.8534, 66.4744, 105.195, 184.853, 348.951, 682.575" \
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
            "64.8393, 72.8194, 85.7582, 107.584, 147.371, 224.62, 378.34", \
            "66.065, 74.0765, 87.015, 108.849, 148.603, 225.842, 379.557", \
            "68.4967, 76.4962, 89.4326, 111.238, 150.989, 228.235, 381.932", \
            "73.4246, 81.4096, 94.3379, 116.188, 155.937, 233.131, 386.812", \
            "83.1257, 91.1151, 104.053, 125.878, 165.646, 242.861, 396.554", \
            "99.064, 107.217, 120.439, 142.6, 182.658, 259.968, 413.655", \
            "123.773, 132.512, 146.351, 169.059, 209.492, 287.212, 440.936" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.4327, 41.3283, 61.8053, 100.965, 181.879, 347.145, 681.813", \
            "30.2936, 41.4477, 61.3877, 101.181, 181.829, 347.021, 681.758", \
            "30.1825, 41.4707, 61.6068, 100.905, 181.74, 347.016, 681.704", \
            "30.3319, 41.3913, 61.8041, 100.908, 181.838, 347.068, 681.665", \
            "30.7016, 41.8269, 62.1409, 100.96, 181.892, 347.001, 681.623", \
            "32.2246, 42.9573, 63.139, 102.273, 182.619, 347.554, 681.78", \
            "35.2242, 45.8534, 66.4744, 105.195, 184.853, 348.951, 682.575" \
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
            "50.1079, 56.229, 66.2166, 83.1728, 114.239, 174.929, 295.651", \
            "51.8244, 57.9568, 67.9588, 84.9131, 116.044, 176.714, 297.448", \
            "54.9111, 61.0276, 71.0352, 88.0102, 119.17, 179.873, 300.633", \
            "60.3439, 66.4608, 76.4721, 93.5021, 124.61, 185.383, 306.191", \
            "70.2212, 76.355, 86.4121, 103.462, 134.675, 195.452, 316.296", \
            "84.4405, 91.0411, 101.579, 118.969, 150.485, 211.404, 332.335", \
            "102.799, 110.046, 121.324, 139.597, 171.463, 232.633, 353.748" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.4512, 29.1152, 43.8066, 72.7292, 131.093, 250.011, 491.014", \
            "21.4407, 29.1222, 43.8727, 72.9096, 130.886, 250.01, 491.007", \
            "21.4375, 29.1334, 43.8501, 72.9088, 130.976, 250.017, 491.024", \
            "21.3684, 29.0856, 43.847, 73.0187, 131.09, 249.954, 491.076", \
            "21.9683, 29.5221, 44.1767, 73.0031, 130.875, 250.031, 491.021", \
            "24.802, 32.1187, 46.412, 74.675, 132.352, 250.757, 491.307", \
            "28.744, 36.4342, 50.424, 78.4273, 134.946, 252.374, 492.173" \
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
            "52.203, 59.4942, 70.8767, 88.4645, 119.643, 180.214, 300.959", \
            "53.9459, 61.2436, 72.6312, 90.219, 121.379, 181.976, 302.741", \
            "57.037, 64.3376, 75.7293, 93.3255, 124.498, 185.123, 305.889", \
            "62.5091, 69.7846, 81.1835, 98.7806, 129.979, 190.628, 311.419", \
            "72.5864, 79.9085, 91.2778, 108.868, 140.071, 200.741, 321.564", \
            "87.4639, 95.3551, 107.115, 124.837, 156.113, 216.832, 337.689", \
            "106.938, 115.62, 127.824, 145.811, 177.245, 238.006, 358.93" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.7848, 33.2035, 47.6723, 75.7638, 132.032, 249.838, 490.329", \
            "24.7143, 33.2115, 47.6839, 75.6401, 132.249, 249.777, 490.352", \
            "24.6797, 33.2644, 47.5655, 75.6776, 132.248, 249.841, 490.387", \
            "24.7492, 33.2262, 47.8074, 75.7955, 132.245, 249.841, 490.39", \
            "25.3765, 33.6399, 47.7783, 75.6255, 132.185, 249.663, 490.388", \
            "28.4505, 36.4655, 50.2761, 76.8303, 132.782, 249.916, 490.459", \
            "33.8137, 41.2025, 53.7226, 79.71, 133.85, 250.71, 490.837" \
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
            "50.7624, 56.8199, 66.7376, 83.6179, 114.633, 175.276, 296.021", \
            "52.5058, 58.5956, 68.5182, 85.3994, 116.43, 177.049, 297.8", \
            "55.6433, 61.7081, 71.6408, 88.5443, 119.527, 180.162, 300.924", \
            "61.1842, 67.2335, 77.1556, 94.0524, 125.056, 185.705, 306.469", \
            "71.1875, 77.2671, 87.2464, 104.177, 135.23, 195.853, 316.625", \
            "85.5705, 92.1451, 102.539, 119.818, 151.163, 211.911, 332.707", \
            "104.054, 111.246, 122.481, 140.646, 172.391, 233.398, 354.363" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.4962, 29.2203, 43.9102, 72.7294, 131.062, 249.988, 491.106", \
            "21.5202, 29.1366, 43.9273, 73.1236, 130.887, 250.061, 491.051", \
            "21.4234, 29.1686, 43.7553, 73.0941, 131.147, 250.013, 491.111", \
            "21.4183, 29.1488, 43.8423, 72.818, 131.113, 249.959, 491.105", \
            "21.8679, 29.5846, 44.1756, 73.2562, 130.912, 250.055, 491.033", \
            "24.5999, 32.185, 46.354, 74.5726, 132.383, 250.745, 491.305", \
            "28.8056, 36.4886, 50.413, 78.4364, 134.999, 252.267, 492.152" \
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
            "52.7704, 60.0371, 71.3841, 88.9522, 120.099, 180.678, 301.432", \
            "54.5315, 61.8154, 73.1619, 90.7275, 121.878, 182.484, 303.232", \
            "57.6849, 64.9489, 76.3101, 93.8618, 125.059, 185.662, 306.438", \
            "63.2456, 70.5125, 81.8643, 99.4386, 130.608, 191.257, 312.06", \
            "73.5122, 80.7859, 92.1044, 109.663, 140.847, 201.513, 322.334", \
            "88.6579, 96.4735, 108.141, 125.82, 157.107, 217.803, 338.654", \
            "108.452, 117.021, 129.121, 147.053, 178.502, 239.252, 360.186" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.6975, 33.1975, 47.636, 75.6458, 132.204, 249.732, 490.316", \
            "24.8015, 33.1797, 47.5325, 75.6277, 132.203, 249.676, 490.311", \
            "24.8128, 33.1809, 47.7368, 75.8819, 132.041, 249.675, 490.384", \
            "24.5824, 33.1279, 47.662, 75.5549, 132.185, 249.825, 490.349", \
            "25.1885, 33.5218, 47.7749, 75.5958, 132.117, 249.811, 490.39", \
            "28.2773, 36.3799, 49.8219, 76.9792, 132.529, 249.981, 490.437", \
            "33.4119, 40.8856, 53.4372, 79.6196, 133.835, 250.623, 490.842" \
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
            "56.4654, 63.3198, 74.2499, 92.2936, 124.133, 184.987, 305.787", \
            "58.2563, 65.1095, 76.0336, 94.0868, 125.92, 186.772, 307.567", \
            "61.8516, 68.6894, 79.6053, 97.6652, 129.497, 190.353, 311.162", \
            "68.8658, 75.68, 86.6347, 104.703, 136.558, 197.43, 318.239", \
            "81.4559, 88.3201, 99.2855, 117.368, 149.267, 210.149, 331.006", \
            "99.4519, 106.586, 117.908, 136.284, 168.55, 229.595, 350.449", \
            "123.135, 130.859, 142.893, 162, 194.938, 256.437, 377.431" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.4743, 33.4946, 48.5409, 77.9113, 135.206, 253.078, 493.126", \
            "25.4447, 33.5766, 48.5175, 77.8883, 135.142, 253.064, 493.103", \
            "25.4321, 33.5483, 48.6476, 77.6821, 135.175, 253.015, 493.12", \
            "25.4103, 33.6351, 48.5781, 77.913, 135.12, 253.057, 493.074", \
            "25.8157, 33.8769, 48.8478, 78.1089, 135.295, 253.051, 493.122", \
            "28.0386, 36.1082, 50.7365, 79.4435, 136.409, 253.739, 493.357", \
            "31.9326, 39.9988, 54.7207, 82.8462, 138.946, 255.67, 494.449" \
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
            "60.8208, 69.5855, 83.4609, 103.637, 136.695, 197.942, 318.789", \
            "62.5749, 71.3174, 85.1421, 105.309, 138.368, 199.611, 320.463", \
            "66.1155, 74.8314, 88.6405, 108.792, 141.855, 203.1, 323.956", \
            "73.0616, 81.7672, 95.5574, 115.717, 148.799, 210.053, 330.935", \
            "85.7944, 94.483, 108.241, 128.387, 161.454, 222.743, 343.646", \
            "104.721, 113.77, 127.713, 147.882, 180.986, 242.226, 363.168", \
            "129.932, 139.685, 154.337, 175.113, 208.525, 270.007, 390.976" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.5486, 40.8513, 56.8858, 85.4434, 140.238, 255.411, 493.619", \
            "30.6503, 40.9093, 56.5785, 85.3346, 140.336, 255.381, 493.635", \
            "30.6737, 40.7564, 56.5611, 85.0622, 140.083, 255.372, 493.649", \
            "30.6455, 40.855, 56.5595, 85.3989, 140.309, 255.3, 493.634", \
            "30.9741, 41.1255, 56.7257, 85.3826, 140.212, 255.349, 493.63", \
            "33.7813, 43.3711, 58.3678, 86.37, 140.552, 255.285, 493.629", \
            "38.4034, 47.8675, 62.7375, 89.335, 142.612, 256.371, 494.072" \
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
            "60.8208, 69.5855, 83.4609, 103.637, 136.695, 197.942, 318.789", \
            "62.5749, 71.3174, 85.1421, 105.309, 138.368, 199.611, 320.463", \
            "66.1155, 74.8314, 88.6405, 108.792, 141.855, 203.1, 323.956", \
            "73.0616, 81.7672, 95.5574, 115.717, 148.799, 210.053, 330.935", \
            "85.7944, 94.483, 108.241, 128.387, 161.454, 222.743, 343.646", \
            "104.721, 113.77, 127.713, 147.882, 180.986, 242.226, 363.168", \
            "129.932, 139.685, 154.337, 175.113, 208.525, 270.007, 390.976" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.5486, 40.8513, 56.8858, 85.4434, 140.238, 255.411, 493.619", \
            "30.6503, 40.9093, 56.5785, 85.3346, 140.336, 255.381, 493.635", \
            "30.6737, 40.7564, 56.5611, 85.0622, 140.083, 255.372, 493.649", \
            "30.6455, 40.855, 56.5595, 85.3989, 140.309, 255.3, 493.634", \
            "30.9741, 41.1255, 56.7257, 85.3826, 140.212, 255.349, 493.63", \
            "33.7813, 43.3711, 58.3678, 86.37, 140.552, 255.285, 493.629", \
            "38.4034, 47.8675, 62.7375, 89.335, 142.612, 256.371, 494.449" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.424857;
      rise_capacitance : 0.424857;
      rise_capacitance_range (0.41976, 0.424857);
      fall_capacitance : 0.416416;
      fall_capacitance_range (0.407327, 0.416416);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.509781;
      rise_capacitance : 0.509781;
      rise_capacitance_range (0.405894, 0.509781);
      fall_capacitance : 0.503883;
      fall_capacitance_range (0.406732, 0.503883);
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.697981;
      rise_capacitance : 0.682654;
      rise_capacitance_range (0.583013, 0.682654);
      fall_capacitance : 0.697981;
      fall_capacitance_range (0.567644, 0.697981);
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.01046;
      rise_capacitance : 1.01046;
      rise_capacitance_range (0.797854, 1.01046);
      fall_capacitance : 1.00527;
      fall_capacitance_range (0.783605, 1.00527);
      max_transition : 320;
    }
  }
}
