/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_OR2x2) {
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

  cell (OR2x2_ASAP7_75t_R) {
    area : 0.08748;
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
      max_capacitance : 92.16;
      function : "(B) + (A)";
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.9073, 22.3921, 28.6499, 40.6397, 64.1817, 111.023, 204.738", \
            "20.7039, 24.1959, 30.4654, 42.4587, 65.929, 112.842, 206.524", \
            "24.3203, 27.7957, 34.0732, 46.0665, 69.5526, 116.473, 210.175", \
            "30.4751, 34.008, 40.3116, 52.2803, 75.8843, 122.765, 216.47", \
            "39.2554, 42.9521, 49.32, 61.3171, 84.9722, 131.852, 225.556", \
            "51.5007, 55.529, 62.1199, 74.0897, 97.6486, 144.628, 238.334", \
            "68.2874, 72.9621, 80.0619, 92.1432, 115.597, 162.497, 256.245" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.2978, 17.5949, 30.1126, 55.5075, 106.786, 209.867, 416.339", \
            "11.2401, 17.6417, 30.345, 55.3199, 106.823, 209.813, 416.308", \
            "11.4089, 17.457, 30.3997, 55.478, 106.759, 209.748, 416.336", \
            "12.2027, 18.1975, 30.2762, 55.8182, 106.85, 209.874, 416.289", \
            "13.7158, 19.4142, 31.1275, 56.2591, 107.16, 210.008, 416.365", \
            "16.6726, 21.9702, 33.2772, 57.3472, 107.493, 210.193, 416.579", \
            "20.9823, 26.3066, 36.337, 59.714, 108.923, 210.832, 416.863" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "23.9869, 27.6397, 33.6316, 44.1632, 64.1788, 103.638, 182.336", \
            "25.5668, 29.1864, 35.1699, 45.7471, 65.7208, 105.189, 183.871", \
            "28.8615, 32.4792, 38.4687, 49.0207, 69.097, 108.55, 187.217", \
            "35.1296, 38.7488, 44.777, 55.3625, 75.4383, 114.909, 193.621", \
            "44.0332, 47.8581, 54.0515, 64.8404, 85.0402, 124.511, 203.25", \
            "55.9348, 60.1109, 66.6259, 77.499, 97.7857, 137.486, 216.242", \
            "71.3749, 76.0763, 83.1454, 94.458, 114.707, 154.26, 233.224" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.7572, 16.8529, 26.7775, 46.5188, 85.7767, 165.72, 326.92", \
            "11.7863, 16.7238, 26.4354, 46.601, 85.4682, 165.577, 326.954", \
            "11.735, 16.9209, 26.7714, 46.2358, 85.8305, 165.765, 326.889", \
            "12.3676, 17.194, 26.9005, 46.4598, 85.7728, 165.743, 326.994", \
            "13.9949, 18.8851, 28.1078, 47.3628, 86.4632, 165.987, 327.034", \
            "17.0378, 21.5354, 30.396, 48.9319, 87.7764, 166.787, 327.517", \
            "21.5094, 25.8318, 34.1549, 51.6135, 89.455, 167.787, 328.07" \
          );
        }

      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.8247, 23.3421, 29.5936, 41.6074, 65.1899, 112.06, 205.792", \
            "21.6733, 25.1677, 31.438, 43.4472, 67.026, 113.894, 207.639", \
            "25.3473, 28.835, 35.1267, 47.1371, 70.6843, 117.601, 211.345", \
            "31.8808, 35.4122, 41.7017, 53.7301, 77.3337, 124.2, 217.981", \
            "41.3383, 45.0266, 51.3858, 63.3915, 87.0546, 133.963, 227.704", \
            "54.5654, 58.5497, 65.126, 77.1128, 100.684, 147.698, 241.413", \
            "72.8141, 77.4133, 84.4404, 96.4781, 120.045, 166.893, 260.655" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.4247, 17.4497, 30.4346, 55.7037, 106.856, 209.936, 416.381", \
            "11.5725, 17.5524, 30.4955, 55.6486, 106.591, 209.926, 416.4", \
            "11.471, 17.8263, 30.4713, 55.6878, 106.788, 209.783, 416.414", \
            "12.016, 17.9953, 30.8878, 55.918, 106.693, 209.876, 416.372", \
            "13.8007, 19.3812, 31.1739, 56.0681, 107.207, 210.057, 416.367", \
            "16.5317, 21.6913, 33.1647, 57.415, 107.694, 210.31, 416.592", \
            "20.6317, 25.82, 36.2079, 59.3153, 108.744, 210.785, 416.857" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.4724, 28.121, 34.1127, 44.6637, 64.6831, 104.139, 182.878", \
            "25.8837, 29.5332, 35.5339, 46.0832, 66.1381, 105.557, 184.313", \
            "28.5881, 32.2201, 38.206, 48.7551, 68.8599, 108.331, 187.068", \
            "33.5399, 37.1964, 43.2694, 53.8488, 73.896, 113.4, 192.159", \
            "40.8685, 44.7071, 50.9836, 61.7784, 81.9917, 121.48, 200.248", \
            "51.0047, 55.1299, 61.7459, 72.8229, 93.1147, 132.75, 211.546", \
            "64.3493, 69.008, 76.1443, 87.7145, 108.163, 147.735, 226.62" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.7593, 16.7945, 26.4769, 46.5884, 85.6209, 165.646, 327.017", \
            "11.7597, 16.9092, 26.7911, 46.5763, 85.8093, 165.575, 327.013", \
            "11.7446, 16.9163, 26.6946, 45.9103, 85.7832, 165.753, 327.008", \
            "12.351, 17.3218, 27.0437, 46.359, 85.6199, 165.712, 327.018", \
            "13.6223, 18.4779, 27.9424, 47.2106, 86.4073, 165.937, 326.96", \
            "15.8124, 20.5753, 29.8804, 48.5297, 87.2767, 166.63, 327.401", \
            "19.3656, 24.2502, 33.2165, 51.8296, 89.076, 167.664, 327.891" \
          );
        }

      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.513261;
      rise_capacitance : 0.513261;
      rise_capacitance_range (0.296586, 0.513261);
      fall_capacitance : 0.504196;
      fall_capacitance_range (0.294903, 0.504196);
      max_transition : 320;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.501859;
      rise_capacitance : 0.501859;
      rise_capacitance_range (0.386087, 0.501859);
      fall_capacitance : 0.501233;
      fall_capacitance_range (0.386686, 0.501233);
      max_transition : 320;
    }
  }
}
