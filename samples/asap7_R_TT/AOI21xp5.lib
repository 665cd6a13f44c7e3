/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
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
            "10.5514, 13.5547, 19.42, 30.9957, 54.0336, 99.8898, 191.522", \
            "12.1001, 15.1275, 21.036, 32.6602, 55.7295, 101.608, 193.266", \
            "15.2742, 18.4263, 24.3524, 36.0219, 59.1452, 105.07, 196.726", \
            "19.7225, 23.9751, 31.0257, 42.8501, 66.0129, 112.001, 203.702", \
            "25.617, 31.3715, 40.8434, 55.8626, 79.8599, 125.912, 217.666", \
            "33.1364, 40.9774, 53.8954, 74.2395, 105.428, 153.912, 245.723", \
            "42.6676, 53.1165, 70.5563, 98.3436, 140.757, 204.437, 302.006" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.6727, 19.8452, 32.1779, 56.7771, 105.998, 204.276, 400.781", \
            "14.0585, 20.0292, 32.221, 56.7366, 105.979, 204.15, 400.796", \
            "16.193, 21.748, 33.2697, 57.1374, 105.991, 204.174, 400.758", \
            "21.5477, 26.9816, 37.407, 59.9988, 107.053, 204.26, 400.792", \
            "28.8579, 36.0668, 48.2624, 69.4542, 113.736, 207.161, 400.812", \
            "39.8779, 49.0993, 64.5874, 89.846, 132.989, 221.079, 406.939", \
            "56.4594, 68.6371, 89.0301, 121.571, 173.475, 259.944, 435.699" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.92921, 8.90204, 12.7111, 20.1899, 35.0061, 64.486, 123.3", \
            "8.68966, 10.6931, 14.5466, 22.062, 36.9027, 66.3976, 125.222", \
            "11.4781, 14.0972, 18.242, 25.8069, 40.6889, 70.2077, 129.055", \
            "15.3135, 18.9308, 24.6361, 33.3353, 48.2713, 77.8303, 136.705", \
            "20.6624, 25.6595, 33.5578, 45.5132, 63.3582, 93.093, 152.022", \
            "28.0737, 34.9559, 45.9325, 62.5074, 87.0607, 123.264, 182.717", \
            "38.36, 47.7349, 62.8315, 86.0064, 120.186, 170.049, 243.066" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.28127, 12.0073, 19.5413, 34.5028, 64.5193, 124.101, 243.141", \
            "9.08044, 12.4702, 19.583, 34.3537, 64.4871, 124.092, 243.121", \
            "11.5982, 14.6451, 21.2424, 35.3522, 64.3806, 123.922, 243.151", \
            "16.279, 19.8873, 26.107, 39.0409, 66.7692, 124.531, 243.202", \
            "23.4277, 27.9504, 35.8282, 49.1673, 74.6239, 129.342, 244.21", \
            "34.496, 40.4748, 51.0343, 67.9308, 95.2665, 146.037, 254.56", \
            "51.6554, 60.2293, 74.1783, 96.2843, 131.184, 187.247, 288.362" \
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
