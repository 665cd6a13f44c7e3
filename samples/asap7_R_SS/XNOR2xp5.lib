/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_XNOR2xp5) {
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
            "16.5659, 21.4665, 31.1163, 50.2885, 88.3849, 164.484, 316.643", \
            "17.9595, 22.8727, 32.5477, 51.7688, 89.8857, 165.953, 318.137", \
            "20.6003, 25.5274, 35.2465, 54.4628, 92.6294, 168.732, 320.901", \
            "25.1965, 30.6405, 40.4734, 59.7167, 97.9737, 174.089, 326.292", \
            "31.4089, 38.1191, 49.8874, 70.2273, 108.567, 184.785, 336.992", \
            "39.4885, 48.146, 62.9238, 87.8105, 129.671, 206.127, 358.412", \
            "49.659, 60.8865, 80.1971, 111.837, 163.273, 248.281, 401.186" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.7746, 36.0068, 56.3319, 97.6898, 179.575, 343.357, 671.245", \
            "25.7809, 35.8714, 56.3656, 97.71, 179.597, 343.427, 671.217", \
            "26.9747, 36.8507, 56.9669, 97.666, 179.591, 343.354, 671.231", \
            "30.6714, 39.7803, 59.1718, 98.97, 179.719, 343.424, 671.205", \
            "38.961, 48.468, 66.8863, 104.514, 182.867, 344.019, 671.232", \
            "52.8665, 63.7549, 83.8264, 120.572, 195.091, 351.273, 672.71", \
            "74.1287, 87.6873, 112.103, 153.82, 228.36, 376.778, 687.954" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9876, 16.5986, 23.6591, 37.5481, 65.0714, 119.809, 229.145", \
            "14.54, 18.1741, 25.2632, 39.1568, 66.698, 121.446, 230.79", \
            "17.3683, 21.0183, 28.1315, 42.0878, 69.6604, 124.398, 233.769", \
            "22.0087, 26.2385, 33.7671, 47.7841, 75.4216, 130.271, 239.651", \
            "29.0499, 34.3435, 43.4391, 59.0459, 87.0085, 141.958, 251.42", \
            "39.2328, 46.3463, 58.1415, 77.4947, 109.474, 165.426, 275.036", \
            "53.4839, 63.2806, 79.5701, 105.176, 145.322, 210.127, 322.167" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.5195, 25.6703, 39.9189, 68.0139, 123.871, 235.292, 458.325", \
            "18.7386, 25.7742, 39.8899, 67.8602, 123.88, 235.28, 458.339", \
            "19.5609, 26.4958, 40.3565, 68.11, 123.877, 235.234, 458.386", \
            "22.7358, 29.1279, 42.2981, 69.3857, 124.309, 235.277, 458.315", \
            "29.4475, 36.297, 49.2306, 74.5319, 127.533, 236.318, 458.379", \
            "41.6845, 49.4741, 63.7274, 89.5542, 139.434, 244.028, 461.092", \
            "62.874, 72.6466, 89.0367, 118.591, 170.284, 268.838, 477.023" \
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
            "23.966, 26.8846, 32.1689, 42.0505, 61.4436, 99.8027, 176.5", \
            "25.4499, 28.3853, 33.6778, 43.5721, 63.0063, 101.375, 178.04", \
            "28.251, 31.1922, 36.5067, 46.4108, 65.8864, 104.263, 180.957", \
            "33.1627, 36.1652, 41.5584, 51.5809, 71.0601, 109.47, 186.157", \
            "40.6427, 43.7665, 49.3017, 59.4427, 79.0405, 117.535, 194.236", \
            "51.2572, 54.5997, 60.3489, 70.6641, 90.3354, 128.954, 205.738", \
            "65.5086, 69.2995, 75.5883, 86.2714, 105.979, 144.672, 221.64" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.8549, 19.9234, 30.2767, 51.1097, 92.1524, 175.835, 343.649", \
            "15.0202, 20.0836, 30.3078, 50.9457, 92.3332, 175.892, 343.662", \
            "15.0511, 20.1269, 30.3263, 51.0348, 92.4192, 175.871, 343.666", \
            "15.5721, 20.4328, 30.3373, 51.2484, 92.5009, 175.917, 343.666", \
            "16.712, 21.7058, 31.3072, 51.8757, 92.9068, 176.179, 343.733", \
            "19.1279, 23.8914, 33.2421, 52.7384, 93.9001, 176.634, 344.066", \
            "23.3392, 27.9568, 37.0404, 55.9456, 95.7542, 177.71, 344.616" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.7839, 32.754, 40.0999, 54.1973, 81.8192, 136.656, 246.203", \
            "30.5673, 34.534, 41.8955, 55.9876, 83.6249, 138.456, 248.013", \
            "34.2334, 38.1889, 45.5515, 59.6431, 87.34, 142.204, 251.761", \
            "41.1876, 45.1406, 52.4955, 66.6634, 94.3699, 149.258, 258.851", \
            "51.5986, 55.642, 63.102, 77.3068, 105.052, 160.003, 269.61", \
            "65.5055, 69.8027, 77.4322, 91.7228, 119.443, 174.496, 284.09", \
            "83.7909, 88.4642, 96.4915, 110.884, 138.687, 193.706, 303.365" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.586, 25.3874, 39.0871, 66.9948, 122.315, 233.476, 456.633", \
            "18.5923, 25.3886, 39.1372, 66.774, 122.313, 233.49, 456.632", \
            "18.6733, 25.4171, 38.9713, 66.7894, 122.303, 233.481, 456.631", \
            "19.0339, 25.6571, 39.2904, 67.0426, 122.285, 233.481, 456.637", \
            "20.6789, 27.0825, 40.1186, 67.2149, 122.701, 233.691, 456.587", \
            "23.3002, 29.5297, 42.2221, 68.7348, 123.188, 234.125, 456.817", \
            "27.5123, 33.4684, 45.6284, 71.487, 124.955, 234.744, 457.379" \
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
            "16.6661, 21.6356, 31.347, 50.5778, 88.6651, 164.754, 316.91", \
            "18.106, 23.1118, 32.8814, 52.0882, 90.2678, 166.372, 318.531", \
            "21.2218, 26.233, 36.0282, 55.3191, 93.5397, 169.654, 321.837", \
            "27.1177, 32.7321, 42.5101, 61.8528, 100.099, 176.259, 328.451", \
            "34.897, 42.2856, 54.7468, 75.0525, 113.347, 189.508, 341.721", \
            "44.8243, 54.6564, 71.2922, 98.0474, 140.003, 216.229, 368.402", \
            "57.236, 70.1814, 92.3073, 128.12, 184.065, 269.88, 422.068" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.66, 36.0615, 56.3091, 97.7019, 179.466, 343.412, 671.244", \
            "25.5876, 35.7798, 56.642, 97.6885, 179.59, 343.371, 671.232", \
            "27.3044, 36.8951, 56.7161, 97.6228, 179.598, 343.414, 671.211", \
            "32.4256, 41.1758, 59.8354, 99.0357, 179.605, 343.376, 671.221", \
            "43.009, 52.5399, 70.1507, 106.663, 183.675, 343.79, 671.241", \
            "57.9307, 69.9233, 91.6473, 127.625, 199.915, 352.908, 672.295", \
            "80.3399, 96.018, 123.348, 168.004, 242.197, 386.577, 691.584" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.4548, 16.095, 23.2075, 37.1154, 64.6211, 119.345, 228.684", \
            "14.0131, 17.7078, 24.8303, 38.8187, 66.338, 121.075, 230.43", \
            "16.8104, 20.4957, 27.7005, 41.7446, 69.3359, 124.096, 233.483", \
            "21.0782, 25.5394, 33.2805, 47.3877, 75.1232, 129.97, 239.398", \
            "27.5186, 33.1559, 42.6096, 58.5084, 86.5893, 141.634, 251.161", \
            "36.7229, 44.3722, 56.7075, 76.5555, 108.887, 165.01, 274.713", \
            "49.3567, 59.9395, 77.0888, 103.542, 144.301, 209.514, 321.744" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.582, 23.7504, 38.1408, 66.3575, 122.085, 233.471, 456.437", \
            "16.7073, 23.8475, 37.9513, 66.3346, 122.084, 233.39, 456.492", \
            "17.6006, 24.5387, 38.3179, 66.1511, 121.857, 233.372, 456.511", \
            "21.1095, 27.1287, 40.3298, 67.6359, 122.246, 233.358, 456.512", \
            "27.6099, 34.505, 47.3715, 72.346, 125.657, 234.394, 456.479", \
            "39.6861, 47.5026, 61.9555, 87.7104, 137.161, 241.94, 459.107", \
            "60.6817, 70.3642, 87.2946, 116.536, 168.274, 266.626, 474.911" \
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
            "23.6118, 26.472, 31.6209, 41.3012, 60.5736, 98.8252, 175.441", \
            "25.2244, 28.1023, 33.2729, 43.026, 62.2598, 100.492, 177.101", \
            "28.5724, 31.4647, 36.6929, 46.4688, 65.7644, 103.991, 180.618", \
            "34.4571, 37.4501, 42.784, 52.6972, 72.0082, 110.302, 186.92", \
            "42.9471, 46.0179, 51.4288, 61.4848, 80.9569, 119.345, 195.983", \
            "54.7735, 58.0333, 63.6496, 73.7537, 93.2923, 131.822, 208.522", \
            "70.7514, 74.4605, 80.5785, 90.9718, 110.456, 148.974, 225.822" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9599, 20.1602, 30.4169, 51.0873, 92.4942, 175.96, 343.673", \
            "15.0684, 20.0064, 30.4118, 51.0975, 92.5895, 175.887, 343.739", \
            "15.0221, 20.2333, 30.4375, 51.1665, 92.5094, 175.833, 343.736", \
            "15.7612, 20.7913, 30.5117, 51.4128, 92.2762, 175.943, 343.732", \
            "17.0828, 21.6926, 31.5218, 52.1127, 92.7727, 176.228, 343.819", \
            "19.8227, 24.2119, 33.5675, 52.9523, 93.6355, 176.601, 344.218", \
            "24.6725, 28.8532, 37.4099, 55.5939, 95.3359, 177.614, 344.671" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.4747, 32.0321, 38.7997, 52.1783, 79.2378, 133.637, 242.927", \
            "30.1412, 33.728, 40.5274, 53.9357, 81.0124, 135.405, 244.677", \
            "33.5698, 37.2101, 44.1194, 57.6245, 84.7273, 139.132, 248.387", \
            "39.8819, 43.6312, 50.6819, 64.3433, 91.4848, 145.946, 255.181", \
            "49.2976, 53.1942, 60.4146, 74.2122, 101.51, 155.931, 265.142", \
            "61.7687, 65.9375, 73.4846, 87.5694, 114.835, 169.289, 278.414", \
            "77.9773, 82.552, 90.5176, 104.895, 132.527, 187.038, 295.98" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0853, 27.0116, 40.8044, 68.2945, 123.896, 235.21, 458.386", \
            "20.0601, 27.0331, 40.7759, 68.4194, 123.944, 235.29, 458.37", \
            "20.226, 27.0799, 40.7709, 68.3874, 124.029, 235.301, 458.349", \
            "20.8195, 27.5788, 41.1187, 68.5697, 124.078, 235.283, 458.349", \
            "21.7784, 28.3337, 41.6039, 68.698, 124.087, 235.336, 458.384", \
            "24.1228, 30.4102, 43.2934, 69.8683, 124.281, 235.281, 458.255", \
            "28.0376, 34.2519, 46.4445, 72.0911, 125.554, 235.654, 458.311" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.875356;
      rise_capacitance : 0.875356;
      rise_capacitance_range (0.822619, 0.875356);
      fall_capacitance : 0.871763;
      fall_capacitance_range (0.809913, 0.871763);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.765092;
      rise_capacitance : 0.765092;
      rise_capacitance_range (0.738802, 0.765092);
      fall_capacitance : 0.758435;
      fall_capacitance_range (0.754162, 0.758435);
      max_transition : 320;
    }
  }
}
