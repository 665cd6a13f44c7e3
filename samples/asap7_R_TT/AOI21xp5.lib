/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_AOI21xp5) {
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

  cell (AOI21xp5_ASAP7_75t_R) {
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
      function : "(!A2 * !B) + (!A1 * !B)";
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3119, 13.23, 19.0159, 30.5527, 53.5398, 99.3556, 191.021", \
            "11.7429, 14.6742, 20.4862, 32.0185, 54.9938, 100.838, 192.513", \
            "14.3125, 17.4362, 23.2774, 34.8503, 57.8311, 103.732, 195.406", \
            "18.0811, 21.8545, 28.5368, 40.3951, 63.5145, 109.352, 201.078", \
            "23.3317, 28.2009, 36.5128, 50.5116, 74.5897, 120.629, 212.39", \
            "30.3853, 36.9066, 47.834, 65.505, 94.3726, 142.948, 234.93", \
            "40.2213, 48.8717, 63.3449, 86.7334, 123.382, 181.988, 279.691" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7311, 19.8367, 32.0969, 57.0823, 105.984, 204.082, 400.766", \
            "14.0886, 20.1879, 32.3125, 56.9505, 105.892, 204.243, 400.718", \
            "15.5335, 21.3607, 32.9346, 57.3443, 105.818, 204.208, 400.762", \
            "19.1135, 24.846, 36.1587, 59.154, 107.138, 204.264, 400.73", \
            "25.4735, 31.8307, 43.6983, 65.6795, 111.813, 206.564, 400.912", \
            "36.1111, 43.5888, 57.0261, 81.1952, 125.694, 216.704, 405.947", \
            "51.6511, 61.1931, 78.105, 106.793, 156.113, 244.947, 426.58" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.11301, 10.3392, 14.7269, 23.4487, 40.8008, 75.4142, 144.514", \
            "9.41953, 11.6582, 16.0636, 24.7855, 42.1765, 76.771, 145.886", \
            "11.6377, 14.1384, 18.6926, 27.4372, 44.8546, 79.4553, 148.582", \
            "15.0206, 18.0639, 23.3633, 32.7118, 50.1713, 84.8386, 153.974", \
            "19.8204, 23.8222, 30.5042, 41.6298, 60.6589, 95.5497, 164.733", \
            "26.1408, 31.614, 40.7093, 55.0797, 78.0422, 116.497, 186.218", \
            "34.2761, 41.8456, 54.3586, 73.996, 104.002, 150.749, 228.098" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3572, 14.7006, 23.7051, 41.7168, 77.9476, 149.528, 293.021", \
            "10.8426, 15.1911, 24.0348, 41.8539, 77.9587, 149.48, 293.031", \
            "12.2645, 16.4457, 24.9953, 42.2406, 78.0692, 149.427, 293.022", \
            "15.3965, 19.7271, 27.9903, 44.684, 79.3813, 149.88, 293.031", \
            "21.0358, 25.6578, 34.6339, 51.09, 84.183, 152.71, 293.642", \
            "30.4237, 36.1923, 46.2972, 64.7707, 97.6336, 162.87, 299.685", \
            "46.5924, 53.6128, 66.0222, 87.7501, 124.087, 190.303, 320.558" \
          );
        }

      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.79715, 12.8376, 18.7907, 30.3253, 53.2629, 99.1202, 190.78", \
            "11.08, 14.1792, 20.1126, 31.8369, 54.7416, 100.621, 192.307", \
            "13.3408, 16.7194, 22.7063, 34.5732, 57.5275, 103.467, 195.171", \
            "16.5979, 20.6759, 27.6992, 39.8179, 63.0887, 109.044, 200.817", \
            "21.1473, 26.4275, 35.1771, 49.6152, 73.9889, 120.21, 212.052", \
            "27.1734, 34.2746, 45.8146, 64.086, 93.4196, 142.379, 234.49", \
            "35.3869, 44.8979, 60.2799, 84.4677, 121.851, 180.996, 279.102" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.1941, 18.3442, 30.5732, 55.6696, 104.546, 202.532, 399.175", \
            "12.6075, 18.6534, 30.6746, 55.3832, 104.547, 202.549, 399.176", \
            "14.2875, 19.9767, 31.7517, 55.6115, 104.564, 202.625, 399.183", \
            "18.0178, 23.7448, 34.7446, 58.0187, 105.363, 202.655, 399.162", \
            "24.4163, 30.9505, 42.671, 64.6173, 110.241, 204.999, 399.246", \
            "34.5433, 42.3935, 55.7379, 80.1222, 124.503, 215.124, 404.337", \
            "50.1002, 59.9663, 76.8875, 105.851, 154.853, 243.562, 424.955" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.39252, 10.643, 15.0505, 23.779, 41.1638, 75.7188, 144.835", \
            "10.0496, 12.3248, 16.7609, 25.5067, 42.9037, 77.4922, 146.599", \
            "13.0469, 15.6958, 20.2278, 29.0091, 46.4223, 81.0381, 150.155", \
            "17.1324, 20.6946, 26.5981, 36.0392, 53.4712, 88.1476, 157.281", \
            "22.6302, 27.4656, 35.4869, 48.104, 67.652, 102.4, 171.556", \
            "29.9439, 36.5197, 47.4097, 64.5882, 90.868, 130.839, 200.167", \
            "39.7484, 48.5425, 63.2197, 86.7194, 122.579, 176.387, 257.173" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2846, 14.6981, 23.6978, 41.9258, 77.8274, 149.37, 292.993", \
            "10.912, 15.1913, 23.8848, 41.95, 77.6014, 149.518, 292.912", \
            "13.1654, 17.1345, 25.3743, 42.4939, 77.7434, 149.54, 292.925", \
            "17.4672, 22.0005, 29.9741, 46.118, 79.8407, 149.772, 292.952", \
            "24.0296, 29.5406, 39.0707, 55.7792, 87.1562, 154.097, 293.599", \
            "34.3549, 41.4428, 53.4233, 73.4201, 106.716, 169.785, 302.753", \
            "50.6963, 59.6982, 75.5199, 100.659, 141.392, 208.615, 334.782" \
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
            "7.36542, 9.66529, 14.0427, 22.7605, 39.5755, 73.4998, 141.333", \
            "9.0914, 11.3653, 15.7804, 24.4612, 41.4212, 75.351, 143.194", \
            "11.8542, 14.7314, 19.3401, 27.9806, 45.0823, 79.0947, 146.926", \
            "15.4798, 19.456, 25.7221, 35.308, 52.5693, 86.5521, 154.418", \
            "20.1418, 25.7255, 34.3726, 47.581, 67.2684, 101.475, 169.417", \
            "26.0838, 33.6056, 45.7558, 64.0362, 91.1955, 131.175, 199.415", \
            "33.2963, 43.4526, 60.0687, 85.5998, 123.398, 178.457, 258.949" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03166, 13.7572, 23.1729, 41.2346, 78.1372, 152.098, 299.715", \
            "9.85285, 14.2642, 23.2954, 41.7742, 78.4242, 152.1, 299.739", \
            "12.6059, 16.4756, 24.7577, 42.698, 78.1974, 151.949, 299.728", \
            "17.4951, 22.038, 29.9221, 46.1312, 80.6677, 152.208, 299.738", \
            "24.3177, 30.4315, 40.3877, 56.5668, 88.6736, 157.047, 300.405", \
            "34.775, 42.9166, 56.0326, 76.6745, 109.996, 173.911, 310.258", \
            "50.3048, 61.6111, 79.6397, 106.982, 149.598, 216.75, 344.591" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.81175, 8.77077, 12.5643, 20.0162, 34.8472, 64.2311, 123.047", \
            "8.56814, 10.5634, 14.4483, 22.0509, 36.6673, 66.0941, 124.946", \
            "11.2746, 13.9113, 18.0602, 25.6538, 40.5086, 69.9336, 128.772", \
            "15.0438, 18.6647, 24.358, 33.0829, 48.0847, 77.5341, 136.429", \
            "20.1676, 25.2678, 33.108, 45.1217, 63.049, 92.8532, 151.755", \
            "27.4196, 34.3251, 45.393, 62.0122, 86.6595, 122.95, 182.456", \
            "37.3673, 46.9668, 62.1161, 85.4009, 119.688, 169.662, 242.755" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.03235, 10.7667, 18.4187, 33.7731, 63.434, 122.532, 241.686", \
            "7.88548, 11.3668, 18.6428, 33.381, 63.1608, 122.756, 241.836", \
            "10.3858, 13.3417, 20.1605, 34.4852, 63.0123, 122.753, 241.817", \
            "14.5345, 18.3543, 24.8672, 38.096, 65.2945, 123.141, 241.816", \
            "20.9704, 25.9259, 34.2256, 47.9552, 73.2106, 127.918, 242.774", \
            "30.7949, 37.8661, 48.6787, 66.2335, 94.0009, 144.618, 253.171", \
            "46.7214, 55.4264, 70.8315, 93.8661, 129.229, 185.571, 287.016" \
          );
        }

      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.487211;
      rise_capacitance : 0.487211;
      rise_capacitance_range (0.433731, 0.487211);
      fall_capacitance : 0.48672;
      fall_capacitance_range (0.432796, 0.48672);
      max_transition : 320;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.531086;
      rise_capacitance : 0.527557;
      rise_capacitance_range (0.345643, 0.527557);
      fall_capacitance : 0.531086;
      fall_capacitance_range (0.353706, 0.531086);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.54299;
      rise_capacitance : 0.54166;
      rise_capacitance_range (0.328713, 0.54166);
      fall_capacitance : 0.54299;
      fall_capacitance_range (0.327881, 0.54299);
      max_transition : 320;
    }
  }
}
