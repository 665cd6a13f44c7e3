/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_TT_XNOR2xp5) {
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

  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.13122;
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
      max_capacitance : 23.04;
      function : "(A * B) + (!A * !B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1354, 14.1066, 19.9535, 31.5144, 54.5494, 100.435, 192.122", \
            "12.5282, 15.5159, 21.3775, 32.9561, 56.0021, 101.914, 193.612", \
            "15.1997, 18.2733, 24.1484, 35.768, 58.8308, 104.755, 196.473", \
            "19.1872, 22.8873, 29.4953, 41.2992, 64.4344, 110.395, 202.132", \
            "24.8728, 29.5471, 37.6848, 51.5594, 75.5414, 121.63, 213.421", \
            "32.6195, 38.8406, 49.4103, 66.8132, 95.4808, 143.954, 235.964", \
            "43.3654, 51.6034, 65.5784, 88.492, 124.758, 183.148, 280.707" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.031, 22.211, 34.5511, 59.2752, 108.357, 206.941, 403.749", \
            "16.37, 22.429, 34.6066, 59.3354, 108.395, 206.901, 403.822", \
            "17.825, 23.4801, 35.4554, 59.5862, 108.34, 206.817, 403.824", \
            "21.5906, 27.1428, 38.2317, 61.5805, 109.445, 206.808, 403.79", \
            "28.2616, 34.5985, 46.0356, 68.3512, 114.185, 209.34, 403.958", \
            "38.8915, 46.5122, 59.7491, 83.8372, 128.128, 219.353, 408.969", \
            "55.1352, 64.7354, 81.2137, 109.662, 158.818, 247.738, 429.553" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.07886, 11.3687, 15.84, 24.6185, 42.0265, 76.7128, 145.822", \
            "10.3846, 12.6882, 17.1729, 25.9806, 43.4081, 78.0919, 147.204", \
            "12.6458, 15.156, 19.7256, 28.5666, 46.0388, 80.7334, 149.884", \
            "16.0816, 19.0863, 24.3882, 33.7493, 51.2836, 86.0502, 155.228", \
            "21.0717, 24.9628, 31.5712, 42.6678, 61.7114, 96.6962, 165.965", \
            "27.7024, 33.027, 41.9225, 56.1307, 79.077, 117.553, 187.375", \
            "36.2509, 43.5926, 55.7949, 75.2098, 105.055, 151.783, 229.154" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.1686, 16.7147, 25.7225, 43.8281, 79.8997, 151.651, 295.077", \
            "12.5634, 16.9875, 25.8457, 43.7755, 79.865, 151.472, 295.025", \
            "13.7764, 18.0516, 26.6924, 44.2175, 79.909, 151.677, 295.051", \
            "16.8158, 21.1977, 29.4475, 46.3408, 80.9625, 151.797, 294.989", \
            "22.4051, 27.1744, 35.9556, 52.6403, 85.8362, 154.581, 295.721", \
            "32.0681, 37.623, 47.8139, 66.0505, 99.1272, 164.659, 301.704", \
            "48.1707, 55.4631, 67.6816, 88.7345, 125.289, 191.934, 322.153" \
          );
        }

      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.1951, 18.0301, 21.3077, 27.3723, 39.1893, 62.6095, 109.191", \
            "17.4749, 19.3055, 22.5879, 28.6945, 40.4689, 63.9537, 110.542", \
            "19.847, 21.7128, 25.0249, 31.1443, 42.9282, 66.434, 113.051", \
            "23.5529, 25.4581, 28.87, 35.0711, 46.991, 70.4425, 117.063", \
            "28.9038, 30.9012, 34.3998, 40.6822, 52.6227, 76.1646, 122.885", \
            "35.9896, 38.1648, 41.8489, 48.2557, 60.2898, 83.8218, 130.618", \
            "44.576, 47.0912, 51.154, 57.8634, 69.975, 93.5794, 140.339" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.39888, 12.5217, 18.7151, 31.0897, 56.7772, 107.037, 208.854", \
            "9.4224, 12.4209, 18.5696, 31.2593, 56.7211, 107.111, 208.967", \
            "9.51803, 12.6595, 18.7951, 31.3217, 56.7644, 107.24, 209.019", \
            "10.0156, 12.9859, 19.1945, 31.6337, 56.9779, 107.145, 208.893", \
            "11.0274, 13.8897, 19.7319, 31.9229, 57.1384, 107.45, 209.127", \
            "12.7935, 15.568, 21.413, 33.1003, 57.6701, 108.001, 209.391", \
            "15.9996, 18.6622, 23.9564, 35.4225, 59.2789, 108.616, 209.792" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.0839, 21.594, 26.2586, 35.1649, 52.717, 87.3479, 156.582", \
            "20.9124, 23.409, 28.0691, 37.0053, 54.548, 89.2326, 158.444", \
            "24.5752, 27.0728, 31.735, 40.6789, 58.2454, 92.9544, 162.179", \
            "30.6462, 33.1634, 37.8673, 46.8252, 64.4189, 99.135, 168.41", \
            "39.275, 41.8983, 46.6803, 55.6667, 73.2109, 108.023, 177.323", \
            "51.2665, 54.0588, 58.9983, 68.0405, 85.5835, 120.359, 189.695", \
            "67.8925, 71.018, 76.253, 85.483, 102.965, 137.759, 207.048" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.0143, 16.3855, 25.1872, 42.9979, 79.1838, 150.392, 293.873", \
            "12.0094, 16.39, 25.1958, 42.8772, 78.8077, 150.525, 293.888", \
            "12.1407, 16.4391, 25.2379, 42.9112, 78.7576, 150.538, 293.85", \
            "12.7233, 16.9187, 25.5348, 43.2234, 79.2439, 150.408, 293.867", \
            "13.9597, 18.1022, 26.3743, 43.6191, 79.3677, 150.6, 293.961", \
            "16.045, 19.9688, 28.0187, 44.7186, 79.6432, 150.828, 294.109", \
            "19.067, 23.0359, 30.6806, 46.7543, 80.9928, 151.552, 294.405" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2013, 14.2298, 20.1183, 31.7113, 54.7618, 100.66, 192.353", \
            "12.7918, 15.8327, 21.764, 33.4002, 56.4618, 102.367, 194.07", \
            "16.1717, 19.211, 25.14, 36.8124, 59.9211, 105.86, 197.577", \
            "21.129, 25.1769, 31.9803, 43.6935, 66.8363, 112.832, 204.562", \
            "27.8889, 33.287, 42.352, 56.9909, 80.7759, 126.798, 218.56", \
            "36.9237, 44.1573, 56.3515, 76.0628, 106.726, 154.911, 246.69", \
            "49.2468, 58.7616, 75.0763, 101.631, 143.034, 205.954, 303.122" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.9858, 22.0426, 34.5789, 59.3452, 108.381, 206.845, 403.823", \
            "16.3151, 22.3448, 34.4773, 59.3027, 108.378, 206.904, 403.768", \
            "18.5554, 23.9842, 35.6312, 59.5454, 108.324, 206.86, 403.824", \
            "23.9624, 29.108, 39.8125, 62.4659, 109.538, 206.902, 403.797", \
            "31.6624, 38.4416, 50.3004, 71.6425, 116.13, 209.637, 403.801", \
            "43.0695, 52.0654, 66.817, 91.7599, 135.19, 223.59, 409.969", \
            "60.1686, 71.8169, 91.3591, 123.403, 174.945, 262.101, 438.47" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.67167, 11.0205, 15.5136, 24.3507, 41.834, 76.387, 145.514", \
            "9.95424, 12.3111, 16.8695, 25.7157, 43.1666, 77.8385, 146.957", \
            "12.0488, 14.6939, 19.3507, 28.261, 45.8199, 80.5065, 149.658", \
            "15.125, 18.3432, 23.8607, 33.3828, 51.0057, 85.8078, 155.016", \
            "19.5459, 23.7526, 30.6698, 42.0775, 61.3199, 96.3866, 165.711", \
            "25.3, 31.0528, 40.4401, 55.1385, 78.4503, 117.156, 187.047", \
            "32.4052, 40.3805, 53.3825, 73.4947, 103.966, 151.107, 228.732" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8468, 15.48, 24.5755, 42.7582, 79.0827, 150.258, 293.824", \
            "11.1965, 15.6455, 24.6727, 42.7167, 78.9505, 150.449, 293.823", \
            "12.5515, 16.7013, 25.4114, 42.9982, 79.0192, 150.354, 293.837", \
            "15.675, 20.122, 28.1953, 44.9534, 80.0814, 150.546, 293.831", \
            "21.1245, 26.0082, 34.7928, 51.3979, 84.1699, 153.341, 294.422", \
            "30.815, 36.4451, 46.5201, 64.7406, 98.1754, 163.182, 300.282", \
            "46.6916, 54.1605, 66.609, 88.1055, 124.646, 190.732, 320.776" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.9972, 17.789, 20.9921, 26.9659, 38.6948, 62.0251, 108.588", \
            "17.5724, 19.3737, 22.5959, 28.6085, 40.3087, 63.6134, 110.198", \
            "20.6261, 22.458, 25.7296, 31.7695, 43.5673, 66.8293, 113.469", \
            "25.0341, 26.8994, 30.2592, 36.4687, 48.2851, 71.6765, 118.283", \
            "31.1549, 33.1149, 36.5078, 42.7153, 54.6233, 78.112, 124.785", \
            "39.1775, 41.2912, 44.8822, 51.1455, 63.062, 86.5078, 133.286", \
            "49.1484, 51.6343, 55.5475, 62.0905, 73.9891, 97.4231, 144.16" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.4284, 12.4104, 18.5756, 31.3281, 56.4234, 107.026, 209.014", \
            "9.43047, 12.4643, 18.6312, 31.3445, 56.8685, 107.288, 208.929", \
            "9.71346, 12.7584, 18.9058, 31.3175, 56.4962, 107.277, 208.991", \
            "10.1254, 13.1447, 19.313, 31.7511, 56.5171, 107.469, 209.043", \
            "11.2947, 14.1135, 19.9454, 31.9753, 57.0117, 107.674, 209.305", \
            "13.4389, 16.021, 21.4742, 33.1582, 57.3103, 107.948, 209.526", \
            "16.8819, 19.2982, 24.5152, 35.2454, 59.176, 108.635, 209.782" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.8819, 21.1384, 25.4236, 33.8911, 50.9698, 85.4148, 154.424", \
            "20.569, 22.8533, 27.1913, 35.6978, 52.8005, 87.243, 156.243", \
            "23.895, 26.2335, 30.6515, 39.2586, 56.397, 90.8553, 159.853", \
            "29.3037, 31.6998, 36.2328, 44.9635, 62.1791, 96.6557, 165.651", \
            "37.0875, 39.6404, 44.3209, 53.1266, 70.3291, 104.832, 173.822", \
            "47.7466, 50.4923, 55.3609, 64.3401, 81.6958, 116.158, 185.116", \
            "62.4274, 65.4973, 70.751, 79.9528, 97.4666, 132.094, 201.011" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0447, 17.4405, 26.2316, 44.09, 79.9228, 151.597, 295.063", \
            "13.0898, 17.4706, 26.2344, 44.074, 79.9217, 151.61, 295.076", \
            "13.293, 17.659, 26.3566, 44.0032, 79.8877, 151.666, 295.039", \
            "13.7272, 17.9585, 26.5202, 44.2247, 79.9778, 151.675, 295.078", \
            "14.5856, 18.6568, 26.9401, 44.4176, 80.0263, 151.458, 294.926", \
            "16.4567, 20.4441, 28.4834, 45.2529, 80.2417, 151.417, 294.806", \
            "19.3792, 23.4217, 31.2302, 47.3999, 81.3477, 151.789, 294.831" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.944657;
      rise_capacitance : 0.944657;
      rise_capacitance_range (0.891261, 0.944657);
      fall_capacitance : 0.938531;
      fall_capacitance_range (0.882301, 0.938531);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.823407;
      rise_capacitance : 0.819151;
      rise_capacitance_range (0.796219, 0.819151);
      fall_capacitance : 0.823407;
      fall_capacitance_range (0.799829, 0.823407);
      max_transition : 320;
    }
  }
}
