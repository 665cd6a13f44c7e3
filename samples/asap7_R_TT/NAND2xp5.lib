/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_NAND2xp5) {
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

  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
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
      function : "(!A) + (!B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.15844, 10.425, 14.8704, 23.6764, 41.2356, 76.2622, 146.214", \
            "10.0243, 12.3074, 16.7875, 25.6149, 43.2212, 78.2108, 148.18", \
            "13.465, 16.0996, 20.6423, 29.4965, 47.1407, 82.1436, 152.128", \
            "18.357, 21.9877, 27.9054, 37.2927, 54.9535, 90.0356, 160.015", \
            "25.1477, 30.2432, 38.4663, 51.2122, 70.579, 105.742, 175.822", \
            "34.4645, 41.5915, 53.1368, 71.004, 97.6436, 137.167, 207.414", \
            "47.5863, 57.2615, 73.3534, 98.4058, 135.747, 190.335, 270.305" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.9744, 14.7223, 24.4961, 43.7106, 81.7562, 158.507, 311.642", \
            "10.7046, 15.3167, 24.6353, 43.6475, 82.0963, 158.553, 311.669", \
            "13.1457, 17.2928, 26.1051, 44.4213, 82.0566, 158.554, 311.606", \
            "18.242, 22.775, 30.7278, 47.8248, 83.9997, 158.688, 311.695", \
            "25.9279, 32.0971, 41.8245, 58.4041, 91.2866, 162.821, 312.161", \
            "37.26, 45.5882, 58.615, 79.2871, 112.541, 178.706, 321", \
            "53.6015, 65.5093, 83.7852, 111.42, 154.018, 220.77, 353.275" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.31483, 9.54626, 13.9319, 22.667, 39.9402, 74.5386, 143.652", \
            "8.60388, 10.848, 15.2501, 24.0416, 41.3294, 75.9407, 145.061", \
            "10.5777, 13.2013, 17.8682, 26.6528, 43.9899, 78.6456, 147.769", \
            "13.5079, 16.7834, 22.323, 31.8329, 49.341, 83.9944, 153.154", \
            "17.4184, 21.8903, 29.0034, 40.4648, 59.7291, 94.6888, 163.908", \
            "22.0832, 28.3841, 38.2593, 53.3098, 76.7574, 115.506, 185.325", \
            "27.1503, 36.0032, 49.9301, 70.8227, 101.895, 149.288, 227.016" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.49397, 12.9415, 21.9055, 39.8009, 75.9556, 147.449, 290.567", \
            "9.0097, 13.3575, 22.116, 39.8648, 75.9644, 147.45, 290.57", \
            "10.6304, 14.6387, 23.128, 40.3994, 76.1203, 147.453, 290.599", \
            "13.578, 17.9412, 26.1701, 42.7694, 77.464, 147.72, 290.513", \
            "18.9611, 23.9477, 32.9384, 49.4275, 82.2825, 150.638, 291.282", \
            "28.0908, 34.2071, 44.8762, 62.7153, 95.8528, 160.856, 297.364", \
            "43.9528, 51.7374, 64.2901, 85.7556, 122.195, 188.463, 318.247" \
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
            "7.45738, 9.83952, 14.5557, 23.2624, 40.7656, 75.7785, 145.73", \
            "9.22507, 11.5918, 16.2559, 25.0866, 42.7353, 77.7496, 147.715", \
            "12.2684, 15.2079, 19.9285, 28.9906, 46.5892, 81.6698, 151.657", \
            "16.4378, 20.5145, 26.8788, 36.5689, 54.3729, 89.4891, 159.534", \
            "22.2337, 27.9004, 36.7981, 50.1152, 69.8597, 105.173, 175.284", \
            "30.1222, 38.0091, 50.5226, 69.1279, 96.4544, 136.437, 206.795", \
            "41.1192, 52.016, 69.2361, 95.4925, 133.817, 189.117, 269.573" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.58732, 13.2355, 23.2404, 42.5773, 80.4584, 157.085, 310.149", \
            "9.38187, 13.9243, 23.4471, 42.6499, 80.4824, 156.991, 310.144", \
            "11.9541, 15.8424, 24.4458, 43.116, 80.3921, 157.033, 310.126", \
            "17.0424, 21.6068, 29.4831, 46.6072, 82.2757, 157.058, 310.102", \
            "24.5096, 30.6382, 40.5684, 56.9854, 90.0007, 161.168, 310.562", \
            "35.4321, 44.0506, 57.3593, 78.007, 111.314, 177.06, 319.368", \
            "51.3621, 63.5162, 81.9796, 109.953, 152.686, 219.355, 351.609" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.29598, 9.57392, 13.9915, 22.7376, 40.1125, 74.6043, 143.729", \
            "8.92066, 11.2436, 15.6721, 24.497, 41.7816, 76.4084, 145.519", \
            "11.4372, 14.389, 19.1079, 27.958, 45.3495, 79.9383, 149.071", \
            "14.7423, 18.7773, 25.1162, 34.8872, 52.4263, 87.006, 156.175", \
            "19.0283, 24.5894, 33.2005, 46.4432, 66.461, 101.199, 170.407", \
            "24.4128, 31.9313, 43.8229, 62.0389, 89.1047, 129.583, 198.987", \
            "30.8207, 41.0528, 57.4185, 82.3854, 119.627, 174.406, 255.825" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.45844, 12.9689, 22.0063, 40.0092, 75.886, 147.25, 290.578", \
            "9.26313, 13.4936, 22.1355, 39.765, 76.0213, 147.449, 290.537", \
            "11.8426, 15.6133, 23.7089, 40.6977, 75.8851, 147.422, 290.594", \
            "15.7568, 20.4933, 28.4271, 44.2638, 77.5922, 147.538, 290.603", \
            "21.8813, 27.626, 37.4094, 54.1175, 85.4075, 151.838, 291.19", \
            "31.9357, 39.1228, 51.612, 71.5758, 105.131, 167.93, 300.352", \
            "46.9947, 57.53, 73.5233, 99.275, 139.883, 207.052, 332.639" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.478711;
      rise_capacitance : 0.478711;
      rise_capacitance_range (0.389863, 0.478711);
      fall_capacitance : 0.474383;
      fall_capacitance_range (0.379771, 0.474383);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515786;
      rise_capacitance : 0.515233;
      rise_capacitance_range (0.287667, 0.515233);
      fall_capacitance : 0.515786;
      fall_capacitance_range (0.297104, 0.515786);
      max_transition : 320;
    }
  }
}
