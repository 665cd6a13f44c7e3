/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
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
            "10.3124, 13.2312, 19.0244, 30.5469, 53.5305, 99.3736, 191.046", \
            "11.7394, 14.6761, 20.4852, 32.0172, 55.0179, 100.911, 192.546", \
            "14.3159, 17.4402, 23.2717, 34.8498, 57.8735, 103.776, 195.441", \
            "18.0824, 21.8546, 28.5438, 40.3809, 63.4775, 109.418, 201.113", \
            "23.3319, 28.1906, 36.4988, 50.5159, 74.5757, 120.667, 212.396", \
            "30.3641, 36.8845, 47.8064, 65.4971, 94.4035, 142.976, 234.968", \
            "40.172, 48.8017, 63.2977, 86.6899, 123.362, 182.009, 279.706" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.6111, 19.8292, 32.1939, 56.9136, 105.969, 204.257, 400.795", \
            "13.9916, 20.0034, 32.233, 56.8777, 105.85, 204.201, 400.72", \
            "15.4754, 21.2809, 33.055, 57.1302, 106.018, 204.148, 400.802", \
            "19.2421, 24.8423, 35.8621, 59.2231, 106.905, 204.222, 400.787", \
            "25.5142, 32.0953, 43.6956, 66.0224, 111.733, 206.584, 400.956", \
            "36.0293, 43.646, 57.1388, 81.3758, 125.818, 216.605, 406.034", \
            "51.3692, 61.5203, 78.3856, 107.483, 156.368, 245.087, 426.659" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.11378, 10.3382, 14.7275, 23.4421, 40.8136, 75.4283, 144.53", \
            "9.42136, 11.6614, 16.0634, 24.7832, 42.1654, 76.7929, 145.897", \
            "11.6381, 14.1412, 18.694, 27.4451, 44.8432, 79.5076, 148.609", \
            "15.018, 18.0564, 23.3594, 32.7134, 50.1494, 84.8564, 153.982", \
            "19.8076, 23.8086, 30.4902, 41.6318, 60.6663, 95.5656, 164.754", \
            "26.0936, 31.5876, 40.6807, 55.0442, 78.0169, 116.508, 186.247", \
            "34.1029, 41.6979, 54.2322, 73.8736, 103.935, 150.731, 228.097" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3182, 14.7298, 23.6762, 41.6291, 77.8347, 149.642, 293.036", \
            "10.7692, 15.1334, 23.8547, 41.7223, 77.8273, 149.64, 293.027", \
            "12.2408, 16.3281, 24.8643, 42.2865, 77.8683, 149.418, 293.041", \
            "15.4049, 19.7313, 27.9856, 44.5423, 79.197, 149.931, 293.01", \
            "20.9186, 25.7324, 34.5325, 51.0809, 83.9855, 152.693, 293.749", \
            "30.4955, 36.2576, 46.304, 64.5605, 97.8574, 162.871, 299.884", \
            "46.0519, 53.6566, 66.1084, 87.4725, 124.242, 190.606, 320.619" \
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
            "9.79751, 12.827, 18.7451, 30.3754, 53.3465, 99.157, 190.808", \
            "11.0662, 14.1509, 20.1114, 31.7934, 54.8502, 100.629, 192.326", \
            "13.3451, 16.7239, 22.7276, 34.491, 57.6339, 103.477, 195.192", \
            "16.6059, 20.6833, 27.7078, 39.8211, 63.0466, 109.085, 200.845", \
            "21.1448, 26.4204, 35.176, 49.6214, 73.9967, 120.213, 212.07", \
            "27.1471, 34.2432, 45.8057, 64.0817, 93.4599, 142.383, 234.527", \
            "35.3365, 44.8175, 60.2236, 84.4577, 121.844, 181.019, 279.123" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2177, 18.3919, 30.9274, 55.5934, 104.651, 202.738, 399.202", \
            "12.5325, 18.5416, 30.8967, 55.7927, 104.477, 202.729, 399.142", \
            "14.2744, 19.8785, 31.5155, 55.6586, 104.524, 202.741, 399.136", \
            "18.0718, 23.7605, 34.6335, 57.9058, 105.677, 202.763, 399.214", \
            "24.2432, 30.9789, 42.6174, 64.4391, 110.029, 205.046, 399.341", \
            "34.6515, 42.2754, 55.9154, 80.2415, 124.479, 215.149, 404.387", \
            "49.9374, 60.0681, 77.1729, 106.425, 155.116, 243.824, 424.97" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.39011, 10.6411, 15.0475, 23.782, 41.1471, 75.7587, 144.853", \
            "10.0436, 12.3182, 16.7568, 25.5023, 42.8837, 77.5027, 146.609", \
            "13.0404, 15.6883, 20.2192, 28.9877, 46.4058, 81.0505, 150.173", \
            "17.1281, 20.6963, 26.5849, 36.0201, 53.4516, 88.1612, 157.282", \
            "22.6301, 27.4662, 35.46, 48.0838, 67.6196, 102.387, 171.531", \
            "29.8932, 36.4738, 47.3522, 64.5424, 90.8365, 130.789, 200.119", \
            "39.5949, 48.4044, 63.1429, 86.6169, 122.503, 176.321, 257.119" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2747, 14.7278, 23.6848, 41.7141, 77.81, 149.643, 293.021", \
            "10.9274, 15.1745, 23.8426, 41.7114, 77.7676, 149.633, 292.994", \
            "13.2051, 17.1171, 25.3293, 42.4151, 77.4967, 149.641, 293.055", \
            "17.5149, 22.0229, 29.8642, 45.8235, 79.7173, 149.825, 293", \
            "24.057, 29.5851, 39.1585, 55.6488, 87.2442, 153.982, 293.625", \
            "34.3109, 41.4198, 53.4274, 73.3458, 106.896, 169.77, 302.794", \
            "50.7637, 60.1141, 75.6812, 100.748, 141.584, 208.872, 334.828" \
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
            "7.38975, 9.62605, 14.0138, 22.5564, 39.7077, 73.5113, 141.356", \
            "9.08561, 11.3619, 15.7725, 24.3383, 41.5327, 75.4126, 143.226", \
            "11.8484, 14.7295, 19.33, 28.0363, 45.1728, 79.1065, 146.957", \
            "15.4722, 19.4492, 25.7237, 35.2972, 52.5842, 86.568, 154.433", \
            "20.1915, 25.6942, 34.3692, 47.5685, 67.2403, 101.436, 169.395", \
            "26.0652, 33.605, 45.7808, 64.0888, 91.1891, 131.156, 199.394", \
            "33.2495, 43.4454, 60.004, 85.5553, 123.357, 178.431, 258.931" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.96143, 13.6435, 22.9775, 41.6289, 78.717, 152.212, 299.762", \
            "9.81007, 14.1604, 23.0017, 41.4785, 78.602, 152.111, 299.693", \
            "12.6067, 16.4305, 24.6102, 42.1848, 78.6711, 152.181, 299.762", \
            "17.479, 22.0762, 29.8631, 46.1639, 80.808, 152.376, 299.767", \
            "24.4347, 30.4506, 40.4341, 56.8625, 88.7603, 157.131, 300.448", \
            "34.7025, 42.9531, 56.2538, 77.1039, 110.09, 173.9, 310.281", \
            "50.135, 61.3794, 79.6459, 107.52, 149.99, 217.002, 344.538" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.82419, 8.80785, 12.6049, 20.0793, 34.9085, 64.267, 123.041", \
            "8.56323, 10.5438, 14.392, 21.9194, 36.7888, 66.1712, 124.958", \
            "11.2783, 13.902, 18.0514, 25.653, 40.4377, 69.9694, 128.784", \
            "15.0122, 18.658, 24.3616, 33.069, 48.055, 77.5871, 136.43", \
            "20.1583, 25.2361, 33.139, 45.0965, 63.0118, 92.82, 151.73", \
            "27.379, 34.2433, 45.1821, 61.9404, 86.6054, 122.908, 182.414", \
            "37.2434, 46.781, 61.9784, 85.2998, 119.599, 169.593, 242.701" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.03699, 10.815, 18.4242, 33.583, 63.7838, 122.876, 241.833", \
            "7.81965, 11.3084, 18.4901, 33.3792, 63.6568, 122.892, 241.884", \
            "10.3978, 13.4139, 20.0824, 34.1804, 63.7211, 122.679, 241.772", \
            "14.6092, 18.4349, 24.8628, 37.9119, 66.1168, 123.297, 241.782", \
            "21.0366, 26.0197, 34.4065, 48.0331, 73.7975, 128.2, 242.827", \
            "30.9452, 37.7145, 48.8054, 66.3478, 94.1379, 144.725, 253.265", \
            "46.5562, 55.7835, 70.9082, 93.9017, 129.648, 185.895, 287.068" \
          );
        }

      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.486834;
      rise_capacitance : 0.486834;
      rise_capacitance_range (0.432873, 0.486834);
      fall_capacitance : 0.486331;
      fall_capacitance_range (0.432674, 0.486331);
      max_transition : 320;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.530213;
      rise_capacitance : 0.527787;
      rise_capacitance_range (0.34703, 0.527787);
      fall_capacitance : 0.530213;
      fall_capacitance_range (0.35355, 0.530213);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.542306;
      rise_capacitance : 0.542306;
      rise_capacitance_range (0.327939, 0.542306);
      fall_capacitance : 0.540914;
      fall_capacitance_range (0.327016, 0.540914);
      max_transition : 320;
    }
  }
}
