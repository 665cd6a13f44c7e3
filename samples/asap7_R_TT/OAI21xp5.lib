/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_OAI21xp5) {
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

  cell (OAI21xp5_ASAP7_75t_R) {
    area : 0.0729;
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
      function : "(!A1 * !A2) + (!B)";
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0137, 13.0123, 18.8893, 30.4785, 53.4112, 99.2682, 190.933", \
            "11.2723, 14.3416, 20.3192, 31.9307, 54.9184, 100.751, 192.434", \
            "13.5677, 16.8949, 22.9094, 34.5966, 57.6749, 103.564, 195.271", \
            "16.9058, 20.926, 27.8787, 39.9688, 63.1277, 109.169, 200.922", \
            "21.6339, 26.7887, 35.44, 49.8002, 74.1434, 120.297, 212.169", \
            "27.9731, 34.8886, 46.2457, 64.3826, 93.6138, 142.511, 234.605", \
            "36.5939, 45.8484, 60.977, 84.9582, 122.162, 181.198, 279.231" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0796, 19.2102, 31.421, 56.5172, 105.392, 203.598, 400.138", \
            "13.4107, 19.3627, 31.6573, 56.4626, 105.152, 203.586, 400.168", \
            "15.024, 20.7867, 32.6012, 56.8435, 105.328, 203.603, 400.124", \
            "18.9307, 24.5701, 35.8836, 58.6696, 106.448, 203.61, 400.162", \
            "25.4373, 31.9446, 43.52, 65.7957, 110.964, 206.024, 400.319", \
            "35.4727, 43.4524, 56.7495, 81.0192, 125.204, 216.094, 405.336", \
            "51.34, 61.2075, 77.8788, 106.862, 155.814, 244.623, 425.938" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.51978, 10.7497, 15.1456, 23.8599, 41.2371, 75.7924, 144.911", \
            "10.1872, 12.4428, 16.8632, 25.5997, 42.9788, 77.5806, 146.684", \
            "13.2233, 15.8285, 20.3412, 29.0957, 46.4732, 81.1267, 150.244", \
            "17.3866, 20.8908, 26.7343, 36.135, 53.5571, 88.2332, 157.37", \
            "22.9587, 27.7403, 35.6918, 48.2428, 67.7401, 102.483, 171.638", \
            "30.3982, 36.9007, 47.7071, 64.7949, 91.0116, 130.931, 200.257", \
            "40.3469, 49.043, 63.6189, 87.0243, 122.779, 176.525, 257.268" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6936, 15.2603, 24.2849, 42.4212, 78.2156, 149.943, 293.659", \
            "11.3909, 15.6765, 24.4265, 42.3851, 78.3046, 150.118, 293.661", \
            "13.5998, 17.5777, 25.9325, 43.0897, 78.4771, 150.102, 293.696", \
            "17.9606, 22.4568, 30.3037, 46.4059, 80.3952, 150.309, 293.701", \
            "24.6495, 30.0107, 39.5608, 56.1477, 87.855, 154.637, 294.284", \
            "35.1403, 42.0934, 53.9105, 73.881, 107.159, 170.3, 303.425", \
            "51.8181, 60.5681, 76.1427, 101.163, 141.873, 209.133, 335.438" \
          );
        }

      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.95201, 13.051, 19.0077, 30.6669, 53.5283, 99.3995, 191.066", \
            "11.4184, 14.5539, 20.5418, 32.2872, 55.2338, 101.123, 192.791", \
            "14.3601, 17.7206, 23.7862, 35.5666, 58.6281, 104.562, 196.272", \
            "18.4169, 22.9224, 30.2464, 42.2864, 65.482, 111.482, 203.241", \
            "23.9127, 29.9247, 39.7291, 55.0781, 79.302, 125.395, 217.207", \
            "31.1819, 39.2228, 52.4971, 73.1955, 104.677, 153.372, 245.231", \
            "41.0662, 51.8052, 69.4095, 97.3973, 139.948, 203.827, 301.528" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0686, 19.0749, 31.7671, 56.2906, 105.428, 203.501, 400.179", \
            "13.5079, 19.3829, 31.4801, 56.3532, 105.366, 203.567, 400.13", \
            "15.891, 21.2152, 32.6174, 56.7351, 105.372, 203.599, 400.139", \
            "21.1866, 26.5823, 36.8527, 59.5103, 106.45, 203.585, 400.158", \
            "28.1631, 35.446, 47.654, 68.9734, 113.114, 206.325, 400.185", \
            "38.7633, 48.4582, 63.777, 89.1026, 132.256, 220.329, 406.286", \
            "54.855, 67.0397, 87.6756, 119.795, 172.09, 259.033, 434.831" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.07676, 10.3847, 14.8253, 23.587, 41.0022, 75.5129, 144.629", \
            "9.65772, 12.0095, 16.5091, 25.3051, 42.717, 77.297, 146.408", \
            "12.3806, 15.2209, 19.8743, 28.7504, 46.1984, 80.8353, 149.965", \
            "15.9588, 19.822, 26.0122, 35.6699, 53.2241, 87.907, 157.073", \
            "20.7021, 25.9975, 34.369, 47.3865, 67.2718, 102.102, 171.314", \
            "27.0913, 34.1638, 45.66, 63.4012, 90.1382, 130.44, 199.87", \
            "35.3169, 44.7946, 60.4001, 84.6394, 121.282, 175.609, 256.763" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.54944, 14.0749, 23.15, 41.3253, 76.9712, 148.654, 292.41", \
            "10.1451, 14.2889, 23.2122, 41.3232, 77.2511, 148.845, 292.34", \
            "12.5005, 16.3748, 24.4162, 41.546, 77.252, 148.862, 292.365", \
            "16.6387, 21.2212, 28.9027, 45.1447, 79.0867, 149.033, 292.36", \
            "23.0565, 28.6278, 38.1865, 54.6937, 86.2501, 153.247, 292.952", \
            "33.0919, 40.3755, 52.3436, 72.331, 105.78, 168.888, 302", \
            "49.5346, 58.803, 74.3586, 99.7116, 140.453, 207.756, 333.962" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.53406, 8.05236, 11.0251, 16.9077, 28.6324, 52.0576, 98.683", \
            "8.43014, 9.96122, 12.9579, 18.8517, 30.5857, 53.9621, 100.654", \
            "11.392, 13.4447, 16.817, 22.7622, 34.5238, 57.8861, 104.613", \
            "15.479, 18.3587, 23.0412, 30.3682, 42.3622, 65.7927, 112.512", \
            "20.9583, 25.0276, 31.6443, 41.9109, 57.309, 81.536, 128.263", \
            "28.113, 33.8175, 43.2319, 57.7587, 79.4144, 111.096, 159.804", \
            "37.5096, 45.3426, 58.3685, 78.9467, 109.681, 154.273, 218.623" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.5335, 10.6616, 17.131, 30.0065, 55.8714, 106.813, 208.99", \
            "8.52428, 11.4677, 17.5427, 30.0913, 55.6882, 106.661, 208.955", \
            "11.2092, 13.8199, 19.371, 31.3881, 56.2586, 106.523, 208.997", \
            "15.8976, 19.1958, 24.8208, 35.6577, 59.2387, 107.797, 208.998", \
            "22.9848, 27.3237, 34.8942, 46.7946, 68.6464, 114.393, 211.367", \
            "33.2835, 39.5949, 50.0258, 66.4264, 90.5425, 133.728, 224.942", \
            "48.8345, 58.1148, 72.1967, 94.4802, 127.589, 177.939, 263.799" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.94768, 10.2013, 14.6103, 23.3651, 40.7604, 75.32, 144.52", \
            "9.1758, 11.4555, 15.9332, 24.688, 42.1294, 76.6781, 145.91", \
            "11.1813, 13.7923, 18.4556, 27.3294, 44.7803, 79.3503, 148.596", \
            "14.2494, 17.4403, 22.9195, 32.4452, 50.0241, 84.7108, 153.969", \
            "18.5735, 22.827, 29.7575, 41.1135, 60.3621, 95.343, 164.675", \
            "24.2587, 30.1054, 39.5321, 54.2489, 77.4992, 116.195, 186.077", \
            "31.7056, 39.7296, 52.7328, 72.7773, 103.199, 150.228, 227.828" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.50852, 14.0314, 23.1514, 41.2356, 76.8465, 148.779, 292.425", \
            "9.98393, 14.361, 23.2224, 41.3123, 77.0077, 148.634, 292.426", \
            "11.6207, 15.5748, 24.2091, 41.7248, 77.1916, 148.694, 292.384", \
            "14.8416, 19.1191, 27.2367, 43.8542, 78.32, 149.081, 292.43", \
            "20.2487, 24.9526, 34.0804, 50.4506, 83.3561, 151.801, 293.107", \
            "29.638, 35.4393, 45.8708, 63.6064, 97.0414, 162.169, 299.06", \
            "45.165, 52.4762, 64.9166, 86.1765, 123.147, 189.596, 319.9" \
          );
        }

      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.537653;
      rise_capacitance : 0.53639;
      rise_capacitance_range (0.360774, 0.53639);
      fall_capacitance : 0.537653;
      fall_capacitance_range (0.36751, 0.537653);
      max_transition : 320;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.574863;
      rise_capacitance : 0.574863;
      rise_capacitance_range (0.348364, 0.574863);
      fall_capacitance : 0.572674;
      fall_capacitance_range (0.348494, 0.572674);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.553373;
      rise_capacitance : 0.553373;
      rise_capacitance_range (0.44283, 0.553373);
      fall_capacitance : 0.542046;
      fall_capacitance_range (0.437223, 0.542046);
      max_transition : 320;
    }
  }
}
