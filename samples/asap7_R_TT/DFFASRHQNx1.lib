/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_DFFASRHQNx1) {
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
            "54.6601, 60.0891, 68.9844, 83.5623, 108.557, 155.724, 249.207", \
            "56.4691, 61.8994, 70.7962, 85.3685, 110.365, 157.536, 251.007", \
            "60.0831, 65.5119, 74.4074, 88.9844, 113.981, 161.138, 254.617", \
            "66.3327, 71.7614, 80.6591, 95.2336, 120.227, 167.388, 260.853", \
            "75.4552, 80.8851, 89.7808, 104.358, 129.288, 176.516, 269.995", \
            "88.2097, 93.6276, 102.528, 117.099, 142.023, 189.249, 282.739", \
            "105.691, 111.119, 120.012, 134.593, 159.575, 206.711, 300.222" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.7673, 27.4077, 40.5726, 64.8729, 113.677, 212.786, 415.015", \
            "19.7749, 27.3934, 40.5846, 65.3714, 113.463, 212.769, 415.009", \
            "19.764, 27.4163, 40.7008, 65.3626, 113.647, 212.784, 415.001", \
            "19.807, 27.5474, 40.9563, 65.3545, 113.509, 212.787, 414.972", \
            "19.735, 27.5066, 40.8553, 65.2356, 113.644, 212.78, 415.016", \
            "19.7996, 27.624, 40.7143, 65.2826, 113.592, 212.774, 415.012", \
            "19.7237, 27.36, 40.6369, 65.2602, 113.573, 212.773, 414.974" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.2672, 62.524, 72.2068, 86.3253, 108.998, 149.655, 228.524", \
            "58.0895, 64.3524, 74.0367, 88.1699, 110.854, 151.507, 230.36", \
            "61.6939, 67.9616, 77.6488, 91.7703, 114.46, 155.125, 233.981", \
            "68.0211, 74.2892, 83.9695, 98.1331, 120.816, 161.474, 240.331", \
            "77.3608, 83.6279, 93.3103, 107.432, 130.133, 170.804, 249.669", \
            "90.5097, 96.7453, 106.404, 120.555, 143.206, 183.94, 262.819", \
            "108.892, 115.1, 124.733, 138.842, 161.529, 202.216, 281.129" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.7142, 29.2953, 40.1999, 59.1253, 95.7895, 170.769, 326.529", \
            "22.4925, 29.5941, 40.4004, 59.6183, 95.9085, 170.981, 326.494", \
            "22.6421, 29.4602, 40.3025, 59.4433, 95.7219, 170.988, 326.478", \
            "22.537, 29.7119, 40.2771, 59.6233, 95.9674, 170.965, 326.511", \
            "22.6001, 29.3136, 40.5141, 59.1559, 95.8847, 170.833, 326.546", \
            "22.6035, 29.5072, 40.2596, 59.4536, 95.6302, 170.964, 326.569", \
            "22.4939, 29.2691, 40.1671, 58.9161, 95.7311, 170.776, 326.553" \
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
            "50.2251, 54.7275, 62.1735, 75.0873, 99.133, 146.066, 239.616", \
            "52.0275, 56.5284, 63.9893, 76.8973, 100.918, 147.866, 241.415", \
            "55.685, 60.1919, 67.6404, 80.546, 104.566, 151.526, 245.058", \
            "62.0744, 66.584, 74.0129, 86.9457, 110.996, 157.936, 251.484", \
            "71.5905, 76.124, 83.527, 96.4435, 120.505, 167.478, 261", \
            "85.5197, 90.0506, 97.4477, 110.352, 134.248, 181.299, 274.846", \
            "105.662, 110.187, 117.669, 130.566, 154.556, 201.494, 295.016" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.8381, 23.348, 35.4734, 59.3611, 109.291, 210.266, 414.005", \
            "16.8573, 23.3654, 35.6704, 60.0011, 109.154, 210.154, 413.985", \
            "16.805, 23.2935, 35.5528, 59.4422, 109.215, 210.16, 413.934", \
            "16.6269, 23.3485, 35.2353, 60.0215, 109.29, 210.268, 413.989", \
            "16.7282, 23.3606, 35.1512, 60.014, 109.196, 210.292, 413.941", \
            "16.9968, 23.1058, 35.0307, 59.6276, 109.266, 210.185, 413.941", \
            "17.1847, 23.6847, 35.928, 60.0275, 109.344, 210.003, 413.81" \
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
            "50.1868, 54.6913, 62.145, 75.0668, 99.0953, 146.048, 239.561", \
            "51.9888, 56.4894, 63.949, 76.8606, 100.882, 147.827, 241.377", \
            "55.6509, 60.1583, 67.6019, 80.5024, 104.531, 151.489, 245.022", \
            "62.0476, 66.5833, 73.9996, 86.8758, 110.969, 157.917, 251.457", \
            "71.5803, 76.1064, 83.5114, 96.4275, 120.495, 167.467, 260.982", \
            "85.5417, 90.0699, 97.4639, 110.366, 134.268, 181.307, 274.862", \
            "105.673, 110.196, 117.679, 130.573, 154.535, 201.505, 295.027" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.8131, 23.3304, 35.6465, 59.8794, 109.34, 210.294, 413.923", \
            "16.8582, 23.356, 35.6632, 59.9942, 109.133, 210.154, 413.985", \
            "16.8275, 23.1336, 35.5215, 59.5403, 109.21, 210.155, 413.937", \
            "16.6025, 23.0965, 35.2998, 59.83, 109.215, 210.281, 413.973", \
            "16.6984, 23.3367, 35.1575, 60.0171, 109.193, 210.292, 413.95", \
            "16.9661, 23.1091, 35.0852, 59.6294, 109.114, 210.187, 413.942", \
            "17.158, 23.6525, 35.9193, 60.0276, 109.348, 210.005, 413.811" \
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
            "64.3632, 69.3006, 77.3619, 90.886, 115.398, 162.427, 255.961", \
            "65.992, 70.9538, 79.0019, 92.5558, 117.047, 164.089, 257.623", \
            "68.8321, 73.7658, 81.8259, 95.393, 119.842, 166.962, 260.487", \
            "73.7802, 78.7449, 86.7724, 100.359, 124.844, 171.957, 265.475", \
            "81.4515, 86.3999, 94.4404, 108.031, 132.55, 179.645, 273.214", \
            "92.2369, 97.1822, 105.162, 118.689, 143.112, 190.28, 283.859", \
            "105.842, 110.844, 118.884, 132.474, 156.897, 203.933, 297.387" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.9098, 25.686, 38.2243, 62.4596, 111.239, 211.573, 414.699", \
            "18.797, 25.3268, 37.8265, 62.4467, 111.293, 211.597, 414.702", \
            "18.847, 25.6637, 38.1493, 62.2936, 111.5, 211.629, 414.711", \
            "18.8244, 25.8503, 37.8344, 62.2529, 111.489, 211.597, 414.696", \
            "18.9271, 25.8526, 37.8852, 62.2018, 111.376, 211.624, 414.708", \
            "18.6988, 25.4511, 37.7854, 61.7441, 111.169, 211.472, 414.599", \
            "19.0576, 25.9109, 38.4289, 62.1166, 111.053, 211.283, 414.379" \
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
            "64.3632, 69.3006, 77.3619, 90.886, 115.398, 162.427, 255.961", \
            "65.992, 70.9538, 79.0019, 92.5558, 117.047, 164.089, 257.623", \
            "68.8321, 73.7658, 81.8259, 95.393, 119.842, 166.962, 260.487", \
            "73.7802, 78.7449, 86.7724, 100.359, 124.844, 171.957, 265.475", \
            "81.4515, 86.3999, 94.4404, 108.031, 132.55, 179.645, 273.214", \
            "92.2369, 97.1822, 105.162, 118.689, 143.112, 190.28, 283.859", \
            "105.842, 110.844, 118.884, 132.474, 156.897, 203.933, 297.387" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.9098, 25.686, 38.2243, 62.4596, 111.239, 211.573, 414.699", \
            "18.797, 25.3268, 37.8265, 62.4467, 111.293, 211.597, 414.702", \
            "18.847, 25.6637, 38.1493, 62.2936, 111.5, 211.629, 414.711", \
            "18.8244, 25.8503, 37.8344, 62.2529, 111.489, 211.597, 414.696", \
            "18.9271, 25.8526, 37.8852, 62.2018, 111.376, 211.624, 414.708", \
            "18.6988, 25.4511, 37.7854, 61.7441, 111.169, 211.472, 414.599", \
            "19.0576, 25.9109, 38.4289, 62.1166, 111.053, 211.283, 414.379" \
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
            "36.2079, 40.7132, 48.158, 61.0127, 85.0789, 132.025, 225.576", \
            "37.2049, 41.7402, 49.1526, 62.0079, 86.0863, 133.043, 226.579", \
            "39.0005, 43.5026, 50.9366, 63.7988, 87.8577, 134.827, 228.373", \
            "42.4364, 46.9359, 54.3811, 67.2749, 91.3248, 138.304, 231.872", \
            "48.3716, 52.978, 60.5196, 73.5814, 97.7767, 144.787, 238.373", \
            "58.0914, 62.9608, 70.7435, 83.8938, 108.171, 155.368, 249.045", \
            "72.6583, 77.9066, 86.0968, 99.6392, 124.097, 171.259, 265.041" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.8283, 23.3973, 35.6908, 59.9447, 109.165, 210.154, 413.931", \
            "16.6952, 23.3268, 35.6874, 59.7673, 109.295, 210.29, 413.957", \
            "16.9133, 23.0049, 35.7121, 60.0126, 109.133, 210.194, 413.938", \
            "16.9366, 23.5413, 35.7088, 60.0846, 109.189, 210.21, 414.001", \
            "17.6478, 23.8833, 36.2649, 60.608, 109.766, 210.524, 414.106", \
            "18.7683, 25.1026, 37.0043, 61.1242, 110.215, 210.942, 414.43", \
            "21.592, 28.0034, 39.7253, 63.3098, 111.741, 211.72, 414.858" \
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
            "36.2702, 40.779, 48.2234, 61.0895, 85.1313, 132.078, 225.63", \
            "37.2831, 41.8098, 49.2388, 62.0767, 86.153, 133.088, 226.633", \
            "39.1264, 43.6219, 51.0436, 63.9399, 87.9295, 134.95, 228.488", \
            "42.671, 47.215, 54.6113, 67.5177, 91.5439, 138.498, 232.088", \
            "48.7876, 53.3797, 60.933, 73.9746, 98.1727, 145.178, 238.756", \
            "58.6837, 63.5312, 71.318, 84.5428, 108.748, 155.944, 249.601", \
            "73.4716, 78.7283, 86.9469, 100.406, 124.868, 172.041, 265.811" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.862, 23.3095, 35.6751, 60.0107, 109.383, 210.276, 414.008", \
            "16.8648, 23.114, 35.7072, 59.7949, 109.225, 210.155, 413.935", \
            "16.8204, 23.3176, 35.4217, 60.0319, 109.312, 210.284, 413.999", \
            "16.7651, 23.5535, 35.5322, 59.5259, 109.401, 210.225, 414.009", \
            "17.623, 23.826, 36.0998, 60.4829, 109.807, 210.521, 414.104", \
            "18.7191, 25.0491, 37.5895, 61.044, 110.374, 210.96, 414.433", \
            "21.531, 28.004, 39.5992, 63.263, 111.733, 211.725, 414.855" \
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
            "42.7313, 47.6901, 55.7126, 69.232, 93.6858, 140.717, 234.201", \
            "43.8436, 48.7968, 56.8056, 70.3362, 94.7782, 141.818, 235.313", \
            "46.0552, 51.0045, 59.0057, 72.5255, 96.9662, 144.023, 237.516", \
            "50.4703, 55.411, 63.4476, 76.9452, 101.371, 148.467, 241.94", \
            "58.0946, 63.1036, 71.2293, 84.9406, 109.423, 156.517, 249.978", \
            "69.8542, 75.038, 83.4224, 97.324, 122.054, 169.424, 262.923", \
            "87.2093, 92.824, 101.557, 115.885, 140.856, 188.293, 282.11" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.6576, 25.3665, 38.329, 62.5192, 111.431, 211.556, 414.722", \
            "18.7745, 25.3399, 38.3699, 62.5148, 111.493, 211.637, 414.734", \
            "18.7365, 25.3274, 38.3536, 62.4835, 111.511, 211.625, 414.721", \
            "18.8484, 25.7059, 38.0793, 62.5279, 111.515, 211.634, 414.708", \
            "19.2826, 26.1459, 38.9536, 63.0217, 111.742, 211.78, 414.722", \
            "20.5446, 27.4992, 39.6852, 63.6371, 112.732, 212.504, 415.117", \
            "22.6253, 29.6933, 42.4635, 65.7229, 113.973, 213.463, 415.691" \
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
            "42.7313, 47.6901, 55.7126, 69.232, 93.6858, 140.717, 234.201", \
            "43.8436, 48.7968, 56.8056, 70.3362, 94.7782, 141.818, 235.313", \
            "46.0552, 51.0045, 59.0057, 72.5255, 96.9662, 144.023, 237.516", \
            "50.4703, 55.411, 63.4476, 76.9452, 101.371, 148.467, 241.94", \
            "58.0946, 63.1036, 71.2293, 84.9406, 109.423, 156.517, 249.978", \
            "69.8542, 75.038, 83.4224, 97.324, 122.054, 169.424, 262.923", \
            "87.2093, 92.824, 101.557, 115.885, 140.856, 188.293, 282.11" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.6576, 25.3665, 38.329, 62.5192, 111.431, 211.556, 414.722", \
            "18.7745, 25.3399, 38.3699, 62.5148, 111.493, 211.637, 414.734", \
            "18.7365, 25.3274, 38.3536, 62.4835, 111.511, 211.625, 414.721", \
            "18.8484, 25.7059, 38.0793, 62.5279, 111.515, 211.634, 414.708", \
            "19.2826, 26.1459, 38.9536, 63.0217, 111.742, 211.78, 414.722", \
            "20.5446, 27.4992, 39.6852, 63.6371, 112.732, 212.504, 415.117", \
            "22.6253, 29.6933, 42.4635, 65.7229, 113.973, 213.463, 415.691" \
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
            "32.3727, 36.2497, 42.554, 53.4412, 73.6125, 113.071, 191.605", \
            "34.0112, 37.8782, 44.1798, 55.0863, 75.257, 114.73, 193.283", \
            "36.9227, 40.742, 47.0744, 57.9937, 78.1417, 117.645, 196.23", \
            "42.2968, 46.1425, 52.4764, 63.3987, 83.5719, 123.084, 201.668", \
            "51.1686, 55.1634, 61.6377, 72.6653, 93.0133, 132.528, 211.159", \
            "63.7755, 68.0639, 74.9066, 86.3411, 106.738, 146.429, 225.108", \
            "80.9251, 85.6711, 93.0937, 104.972, 125.791, 165.468, 244.256" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2455, 18.2105, 27.8322, 47.1713, 85.4276, 163.743, 322.49", \
            "13.2383, 18.2321, 27.6761, 47.1789, 85.377, 163.735, 322.494", \
            "13.2308, 18.155, 27.8455, 47.2412, 85.2067, 163.801, 322.398", \
            "13.2929, 18.2299, 27.8359, 47.2188, 85.3101, 163.747, 322.472", \
            "14.3595, 19.2283, 28.7703, 47.611, 85.9703, 164.071, 322.478", \
            "16.2567, 21.0639, 30.4551, 48.7215, 86.8419, 164.605, 322.845", \
            "19.5819, 24.4141, 33.6248, 51.8469, 88.732, 165.55, 323.397" \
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
            "33.4732, 38.026, 45.2801, 56.6403, 76.8631, 116.284, 194.876", \
            "35.1178, 39.6735, 46.9181, 58.2951, 78.515, 117.954, 196.575", \
            "38.0237, 42.5745, 49.8342, 61.2097, 81.4439, 120.893, 199.514", \
            "43.4807, 48.0164, 55.2563, 66.6306, 86.9492, 126.383, 204.999", \
            "52.6078, 57.3695, 64.7424, 76.1648, 96.4646, 135.924, 214.546", \
            "65.7293, 70.9032, 78.5736, 90.1383, 110.499, 150.089, 228.734", \
            "83.7957, 89.642, 97.6251, 109.293, 129.753, 169.226, 247.96" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.157, 20.7542, 30.2478, 49.057, 86.2069, 163.873, 322.139", \
            "15.1807, 20.7102, 30.3593, 49.0793, 86.127, 163.87, 322.15", \
            "15.1753, 20.7391, 30.2436, 49.0036, 86.0972, 163.849, 322.151", \
            "15.1942, 20.8014, 30.3919, 48.5406, 86.4665, 163.761, 322.177", \
            "16.3999, 21.8102, 31.0822, 49.4585, 86.5533, 163.958, 322.061", \
            "18.8023, 24.0294, 32.768, 50.5324, 87.2315, 164.245, 322.298", \
            "22.7875, 27.5213, 35.7098, 52.4529, 87.6426, 164.507, 322.427" \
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
            "32.7134, 36.5576, 42.8726, 53.772, 73.9405, 113.424, 192.04", \
            "34.3742, 38.2261, 44.5925, 55.4312, 75.6238, 115.116, 193.739", \
            "37.3406, 41.1689, 47.5047, 58.4142, 78.5769, 118.074, 196.734", \
            "42.8267, 46.6547, 52.9856, 63.8979, 84.1089, 123.617, 202.264", \
            "51.8178, 55.7863, 62.2713, 73.3192, 93.653, 133.158, 211.834", \
            "64.5765, 68.8925, 75.6634, 87.1103, 107.527, 147.226, 225.926", \
            "81.8543, 86.5922, 93.9959, 105.876, 126.708, 166.419, 245.237" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2399, 18.213, 27.8758, 47.202, 85.4336, 163.764, 322.494", \
            "13.2345, 18.2922, 27.9808, 47.0194, 85.4352, 163.766, 322.494", \
            "13.2334, 18.1936, 27.8932, 47.2357, 85.3352, 163.933, 322.461", \
            "13.2441, 18.2117, 27.7737, 47.1486, 85.4505, 163.801, 322.474", \
            "14.2572, 19.1777, 28.6021, 47.8642, 85.9763, 164.086, 322.432", \
            "16.0842, 21.0836, 30.2861, 48.7176, 86.837, 164.538, 322.838", \
            "19.4939, 24.4508, 33.4665, 51.794, 88.5681, 165.53, 323.361" \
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
            "33.7744, 38.3198, 45.5459, 56.9002, 77.1122, 116.542, 195.141", \
            "35.4505, 39.9867, 47.2152, 58.5676, 78.849, 118.266, 196.848", \
            "38.4099, 42.9507, 50.1749, 61.5196, 81.8223, 121.254, 199.846", \
            "43.9596, 48.4815, 55.695, 67.0518, 87.3662, 126.8, 205.4", \
            "53.2235, 57.9633, 65.3079, 76.7129, 96.9752, 136.431, 215.06", \
            "66.5554, 71.6802, 79.2848, 90.8302, 111.181, 150.763, 229.404", \
            "84.8753, 90.6395, 98.5524, 110.199, 130.641, 170.137, 248.867" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.1781, 20.5774, 30.1391, 49.0433, 86.1168, 163.859, 322.051", \
            "15.1038, 20.686, 30.3545, 48.7934, 86.4017, 163.783, 322.08", \
            "15.1613, 20.6379, 30.3271, 48.9576, 86.4652, 163.797, 322.17", \
            "15.1181, 20.698, 30.3341, 48.5238, 86.448, 163.81, 322.162", \
            "16.2853, 21.7147, 31.0631, 49.4594, 86.4002, 163.919, 322.101", \
            "18.7416, 23.9967, 32.7503, 50.3217, 87.1582, 164.232, 322.272", \
            "22.6056, 27.3441, 35.489, 52.3048, 87.7173, 164.507, 322.442" \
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
            "35.9673, 40.2293, 47.1762, 58.6861, 79.2496, 118.85, 197.457", \
            "37.7497, 42.0695, 48.9623, 60.5297, 81.1095, 120.679, 199.268", \
            "41.3166, 45.6325, 52.5302, 64.1017, 84.6855, 124.258, 202.85", \
            "48.1043, 52.3585, 59.2953, 70.8736, 91.479, 131.074, 209.672", \
            "58.8756, 63.2427, 70.2435, 81.8893, 102.591, 142.24, 220.858", \
            "74.0246, 78.6426, 86.0009, 97.9998, 118.959, 158.815, 237.437", \
            "94.8223, 99.9079, 107.696, 120.271, 141.626, 181.613, 260.459" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5631, 20.7334, 30.7215, 50.0024, 87.6093, 165.415, 323.555", \
            "15.5694, 20.8455, 30.5943, 49.3779, 87.9172, 165.657, 323.445", \
            "15.5719, 20.8631, 30.6143, 49.3836, 87.9164, 165.651, 323.465", \
            "15.5934, 20.8584, 30.8111, 50.0738, 87.8907, 165.494, 323.555", \
            "16.3476, 21.6433, 31.3352, 50.2479, 87.8994, 165.738, 323.593", \
            "18.1104, 23.4157, 32.911, 51.3383, 89.4309, 166.543, 323.953", \
            "21.179, 26.37, 35.9558, 53.9944, 91.1501, 167.812, 324.677" \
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
            "38.4109, 43.7533, 52.4515, 65.402, 86.7962, 126.593, 205.24", \
            "40.1938, 45.5329, 54.2077, 67.1529, 88.5461, 128.355, 206.994", \
            "43.7415, 49.0671, 57.7392, 70.6767, 92.0442, 131.891, 210.537", \
            "50.4996, 55.8139, 64.4773, 77.4159, 98.7987, 138.648, 217.285", \
            "61.6351, 67.0877, 75.8205, 88.7413, 110.151, 149.969, 228.632", \
            "77.4518, 83.1495, 92.0496, 105.133, 126.618, 166.516, 245.167", \
            "99.4588, 105.795, 115.517, 129.141, 150.864, 190.84, 269.603" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.3465, 24.8756, 35.3692, 54.6, 91.0441, 166.962, 323.936", \
            "18.41, 24.8794, 35.287, 54.0352, 91.2726, 167.07, 323.927", \
            "18.4051, 24.9076, 35.3991, 54.3873, 90.9459, 167.075, 323.891", \
            "18.4146, 25.0153, 35.4626, 54.3748, 90.9914, 167.069, 323.933", \
            "19.3408, 25.953, 36.2306, 54.7986, 91.2741, 167.092, 323.863", \
            "21.2539, 27.6048, 37.605, 55.3075, 91.7675, 167.237, 324.018", \
            "25.1944, 31.6089, 41.2092, 58.2495, 93.3615, 168.291, 324.402" \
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
            "38.4109, 43.7533, 52.4515, 65.402, 86.7962, 126.593, 205.24", \
            "40.1938, 45.5329, 54.2077, 67.1529, 88.5461, 128.355, 206.994", \
            "43.7415, 49.0671, 57.7392, 70.6767, 92.0442, 131.891, 210.537", \
            "50.4996, 55.8139, 64.4773, 77.4159, 98.7987, 138.648, 217.285", \
            "61.6351, 67.0877, 75.8205, 88.7413, 110.151, 149.969, 228.632", \
            "77.4518, 83.1495, 92.0496, 105.133, 126.618, 166.516, 245.167", \
            "99.4588, 105.795, 115.517, 129.141, 150.864, 190.84, 269.603" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.3465, 24.8756, 35.3692, 54.6, 91.0441, 166.962, 323.936", \
            "18.41, 24.8794, 35.287, 54.0352, 91.2726, 167.07, 323.927", \
            "18.4051, 24.9076, 35.3991, 54.3873, 90.9459, 167.075, 323.891", \
            "18.4146, 25.0153, 35.4626, 54.3748, 90.9914, 167.069, 323.933", \
            "19.3408, 25.953, 36.2306, 54.7986, 91.2741, 167.092, 323.863", \
            "21.2539, 27.6048, 37.605, 55.3075, 91.7675, 167.237, 324.018", \
            "25.1944, 31.6089, 41.2092, 58.2495, 93.3615, 168.291, 324.677" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.460286;
      rise_capacitance : 0.459496;
      rise_capacitance_range (0.455757, 0.459496);
      fall_capacitance : 0.460286;
      fall_capacitance_range (0.453383, 0.460286);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.545369;
      rise_capacitance : 0.545369;
      rise_capacitance_range (0.439651, 0.545369);
      fall_capacitance : 0.541437;
      fall_capacitance_range (0.440489, 0.541437);
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.739909;
      rise_capacitance : 0.734433;
      rise_capacitance_range (0.619404, 0.734433);
      fall_capacitance : 0.739909;
      fall_capacitance_range (0.603789, 0.739909);
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.0696;
      rise_capacitance : 1.0696;
      rise_capacitance_range (0.843977, 1.0696);
      fall_capacitance : 1.06664;
      fall_capacitance_range (0.831834, 1.06664);
      max_transition : 320;
    }
  }
}
