/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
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
            "10.015, 13.0343, 18.9168, 30.539, 53.5273, 99.2844, 190.97", \
            "11.2659, 14.3012, 20.2768, 31.9294, 54.9834, 100.763, 192.457", \
            "13.5704, 16.8987, 22.859, 34.562, 57.6876, 103.627, 195.316", \
            "16.9061, 20.9203, 27.8921, 39.9694, 63.2243, 109.176, 200.948", \
            "21.6193, 26.7805, 35.4363, 49.8326, 74.1512, 120.345, 212.156", \
            "27.9424, 34.865, 46.2395, 64.3981, 93.6557, 142.514, 234.645", \
            "36.5462, 45.7905, 60.9151, 84.9503, 122.158, 181.226, 279.264" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9883, 19.2294, 31.6798, 56.402, 105.323, 203.623, 400.171", \
            "13.3717, 19.4547, 31.6807, 56.6198, 105.293, 203.627, 400.155", \
            "15.0106, 20.7406, 32.484, 56.9066, 105.558, 203.608, 400.202", \
            "19.0199, 24.6126, 35.3549, 59.0073, 106.476, 203.661, 400.161", \
            "25.408, 31.9686, 43.5212, 65.7303, 111.138, 205.984, 400.293", \
            "35.7047, 43.5659, 56.9221, 81.1776, 125.338, 215.974, 405.443", \
            "51.0323, 60.9521, 78.1707, 107.362, 156.081, 244.744, 426.065" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.51389, 10.7471, 15.1426, 23.8543, 41.2321, 75.8632, 144.939", \
            "10.1795, 12.4344, 16.855, 25.5857, 42.9729, 77.5834, 146.683", \
            "13.2169, 15.8224, 20.3264, 29.079, 46.4837, 81.115, 150.239", \
            "17.3744, 20.8889, 26.7223, 36.117, 53.5539, 88.2166, 157.349", \
            "22.9767, 27.7353, 35.668, 48.2218, 67.7087, 102.425, 171.603", \
            "30.3181, 36.8299, 47.6512, 64.7566, 90.9772, 130.883, 200.197", \
            "40.1938, 48.9103, 63.535, 86.9074, 122.703, 176.457, 257.211" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7098, 15.1687, 24.1831, 42.1978, 78.2835, 150.037, 293.713", \
            "11.3746, 15.5767, 24.2756, 42.2209, 78.0231, 150.138, 293.635", \
            "13.6171, 17.5576, 25.7296, 42.8971, 78.0053, 150.173, 293.666", \
            "18.006, 22.5143, 30.2631, 46.3521, 80.2295, 150.332, 293.653", \
            "24.659, 30.0444, 39.615, 56.1682, 87.4472, 154.666, 294.282", \
            "35.1679, 42.0103, 53.973, 73.8604, 107.173, 170.327, 303.413", \
            "51.8227, 60.9924, 76.3581, 101.333, 142.095, 209.386, 335.487" \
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
            "9.92746, 13.0024, 18.941, 30.5595, 53.6233, 99.4358, 191.092", \
            "11.3828, 14.5177, 20.5518, 32.2266, 55.3304, 101.155, 192.831", \
            "14.3556, 17.7098, 23.7608, 35.5505, 58.6861, 104.578, 196.305", \
            "18.4113, 22.9076, 30.2398, 42.2456, 65.5289, 111.493, 203.248", \
            "23.9052, 29.9037, 39.7088, 55.0548, 79.3029, 125.387, 217.187", \
            "31.1819, 39.2825, 52.4756, 73.1831, 104.671, 153.34, 245.22", \
            "41.0227, 51.7598, 69.3648, 97.364, 139.922, 203.815, 301.527" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0709, 19.3134, 31.7278, 56.614, 105.524, 203.499, 400.205", \
            "13.456, 19.3505, 31.7764, 56.6302, 105.421, 203.52, 400.211", \
            "15.7039, 21.0558, 32.7632, 56.8347, 105.541, 203.599, 400.212", \
            "21.1558, 26.5985, 37.0597, 59.715, 106.368, 203.52, 400.207", \
            "28.2659, 35.3817, 47.7375, 68.9556, 112.772, 206.467, 400.187", \
            "38.9424, 48.2343, 63.8851, 89.4349, 132.279, 220.358, 406.303", \
            "54.92, 67.2314, 87.5563, 120.292, 172.451, 259.067, 434.944" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.07123, 10.3783, 14.8354, 23.5973, 41.0329, 75.5562, 144.649", \
            "9.64809, 11.9863, 16.4856, 25.3056, 42.8055, 77.3068, 146.42", \
            "12.3748, 15.2136, 19.876, 28.7192, 46.257, 80.8227, 149.968", \
            "15.9708, 19.8059, 25.9992, 35.6514, 53.2335, 87.9248, 157.079", \
            "20.7256, 25.9767, 34.3764, 47.408, 67.2385, 102.08, 171.293", \
            "27.0797, 34.0624, 45.5903, 63.3483, 90.0881, 130.391, 199.816", \
            "35.1694, 44.6487, 60.2585, 84.5349, 121.193, 175.541, 256.707" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.4724, 13.9839, 23.0166, 41.0891, 77.524, 148.776, 292.44", \
            "10.1023, 14.3442, 23.108, 41.0878, 77.5444, 148.772, 292.416", \
            "12.4857, 16.2322, 24.4555, 41.6515, 77.4384, 148.825, 292.41", \
            "16.7111, 21.2395, 28.9553, 44.9876, 79.2808, 149.074, 292.453", \
            "23.0926, 28.6601, 38.2881, 54.7524, 86.187, 153.263, 293.011", \
            "33.1462, 40.3516, 52.4443, 72.5751, 105.895, 168.904, 302.049", \
            "49.4347, 58.8927, 74.66, 99.8512, 140.806, 208.019, 334.008" \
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
            "6.99911, 8.51355, 11.4896, 17.381, 29.0974, 52.4817, 99.1977", \
            "8.88806, 10.4143, 13.4089, 19.3141, 31.0572, 54.4735, 101.126", \
            "12.0347, 13.989, 17.2633, 23.2008, 34.9593, 58.4047, 105.082", \
            "16.3762, 19.1183, 23.654, 30.8475, 42.7773, 66.2369, 112.963", \
            "22.25, 26.1068, 32.516, 42.5546, 57.8032, 81.9073, 128.711", \
            "29.94, 35.3858, 44.488, 58.7136, 80.0791, 111.616, 160.229", \
            "40.0711, 47.5743, 60.1879, 80.3735, 110.72, 154.99, 219.148" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.86325, 11.9581, 18.2484, 31.0048, 56.9364, 107.827, 210.278", \
            "9.80165, 12.709, 18.7464, 31.1439, 56.9421, 107.93, 210.281", \
            "12.4906, 15.1005, 20.7599, 32.3805, 57.3482, 107.978, 210.283", \
            "17.5993, 20.7761, 26.1457, 36.8905, 60.1454, 109.042, 210.285", \
            "25.4082, 29.4568, 36.5125, 48.1637, 69.6259, 115.374, 212.749", \
            "36.7415, 42.4723, 52.3318, 67.6395, 92.0691, 134.572, 226.225", \
            "53.7737, 62.0622, 75.6135, 97.0373, 129.691, 179.574, 265.031" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.96503, 11.2217, 15.639, 24.3763, 41.7774, 76.4535, 145.632", \
            "10.2216, 12.4977, 16.9495, 25.7181, 43.1383, 77.8027, 147.011", \
            "12.4161, 14.9476, 19.5203, 28.327, 45.7671, 80.5039, 149.717", \
            "15.7824, 18.8073, 24.1308, 33.5439, 51.0382, 85.8021, 155.066", \
            "20.6643, 24.6068, 31.238, 42.39, 61.49, 96.4696, 165.784", \
            "27.1535, 32.5451, 41.5237, 55.8044, 78.8005, 117.337, 187.189", \
            "35.6183, 43.037, 55.372, 74.8653, 104.778, 151.538, 228.968" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7117, 15.194, 24.1674, 42.1975, 78.3041, 150.117, 293.711", \
            "11.0968, 15.4993, 24.2802, 42.2167, 78.1468, 150.192, 293.645", \
            "12.55, 16.6547, 25.2113, 42.714, 78.2973, 150.171, 293.725", \
            "15.7928, 20.0509, 28.1481, 44.7457, 79.6526, 150.472, 293.677", \
            "21.2925, 26.0498, 34.9294, 51.4338, 84.3854, 153.264, 294.412", \
            "30.7699, 36.3375, 46.5859, 64.8816, 98.0467, 163.236, 300.452", \
            "46.1414, 53.5041, 66.0324, 87.5217, 124.144, 190.863, 320.993" \
          );
        }

      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.538196;
      rise_capacitance : 0.536337;
      rise_capacitance_range (0.361559, 0.536337);
      fall_capacitance : 0.538196;
      fall_capacitance_range (0.366326, 0.538196);
      max_transition : 320;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.574356;
      rise_capacitance : 0.574356;
      rise_capacitance_range (0.34826, 0.574356);
      fall_capacitance : 0.572453;
      fall_capacitance_range (0.348797, 0.572453);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.553124;
      rise_capacitance : 0.553124;
      rise_capacitance_range (0.442249, 0.553124);
      fall_capacitance : 0.540961;
      fall_capacitance_range (0.437667, 0.540961);
      max_transition : 320;
    }
  }
}
