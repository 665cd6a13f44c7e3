/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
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
            "8.15586, 10.4203, 14.8736, 23.685, 41.2597, 76.3023, 146.238", \
            "10.0187, 12.3034, 16.7784, 25.6068, 43.1895, 78.2573, 148.199", \
            "13.4559, 16.0953, 20.6256, 29.4956, 47.1031, 82.1863, 152.14", \
            "18.3472, 21.9784, 27.888, 37.2852, 54.9158, 90.0311, 160.018", \
            "25.134, 30.2193, 38.4476, 51.1838, 70.5444, 105.746, 175.783", \
            "34.4612, 41.5791, 53.1197, 70.9836, 97.6061, 137.144, 207.393", \
            "47.5466, 57.229, 73.286, 98.3687, 135.739, 190.327, 270.289" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.91999, 14.7035, 24.4143, 43.7163, 81.901, 158.547, 311.628", \
            "10.6218, 15.1842, 24.5647, 43.732, 82.0296, 158.512, 311.659", \
            "13.0782, 17.2302, 25.9986, 44.3953, 81.9528, 158.548, 311.636", \
            "18.3045, 22.7906, 30.7951, 47.8493, 83.985, 158.761, 311.702", \
            "25.9957, 31.9327, 41.6091, 58.1127, 91.6304, 162.832, 312.217", \
            "37.2298, 45.7592, 58.5708, 79.4025, 112.369, 178.815, 321.004", \
            "53.778, 65.3639, 83.7298, 111.747, 154.36, 220.775, 353.312" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.31202, 9.51868, 13.9103, 22.6205, 40.0412, 74.5553, 143.667", \
            "8.60466, 10.8483, 15.2623, 23.9963, 41.4237, 75.9365, 145.066", \
            "10.5693, 13.204, 17.8665, 26.6398, 44.0584, 78.682, 147.799", \
            "13.501, 16.7822, 22.3174, 31.8419, 49.3627, 84.0311, 153.18", \
            "17.4004, 21.8712, 28.9894, 40.4644, 59.7381, 94.6711, 163.897", \
            "22.0437, 28.3408, 38.2248, 53.2773, 76.7762, 115.534, 185.356", \
            "27.053, 35.9175, 49.8157, 70.7723, 101.838, 149.28, 227.02" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.46836, 12.9645, 21.9532, 40.016, 76.3353, 147.42, 290.632", \
            "8.97739, 13.2908, 22.1357, 39.975, 76.2435, 147.323, 290.611", \
            "10.6412, 14.621, 23.004, 40.5398, 76.2871, 147.541, 290.611", \
            "13.6047, 17.9843, 26.2771, 42.688, 77.5716, 147.799, 290.634", \
            "18.907, 23.8944, 32.8841, 49.5163, 82.1242, 150.622, 291.304", \
            "28.1235, 34.2039, 44.5645, 62.9012, 96.1046, 161.005, 297.472", \
            "43.8033, 51.4821, 64.3313, 85.9947, 122.732, 188.76, 318.322" \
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
            "7.45675, 9.79144, 14.3345, 23.3147, 40.8908, 75.8135, 145.736", \
            "9.22276, 11.6016, 16.2642, 25.2672, 42.8249, 77.7618, 147.717", \
            "12.2676, 15.205, 19.9276, 28.9892, 46.6936, 81.6526, 151.64", \
            "16.4447, 20.5063, 26.8777, 36.567, 54.4265, 89.4654, 159.506", \
            "22.2438, 27.8954, 36.7959, 50.115, 69.834, 105.1, 175.253", \
            "30.0656, 37.9994, 50.5201, 69.1282, 96.4575, 136.413, 206.779", \
            "41.0728, 51.9776, 69.1891, 95.4668, 133.798, 189.111, 269.558" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.61351, 13.4048, 23.0174, 42.6598, 80.8525, 157.028, 310.185", \
            "9.32425, 13.6968, 23.3412, 42.8121, 80.8404, 157.124, 310.172", \
            "11.9519, 15.8788, 24.658, 43.2355, 80.8401, 156.986, 310.191", \
            "17.1086, 21.6813, 29.6003, 46.6234, 82.6116, 157.194, 310.199", \
            "24.5356, 30.5801, 40.6834, 56.7579, 89.8813, 161.201, 310.618", \
            "35.504, 43.9279, 57.372, 78.3213, 111.207, 177.074, 319.384", \
            "51.1587, 63.4289, 82.2427, 110.563, 153.13, 219.52, 351.697" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.29301, 9.5625, 13.9933, 22.7077, 40.1778, 74.6456, 143.756", \
            "8.91496, 11.2228, 15.6673, 24.4464, 41.9075, 76.4446, 145.535", \
            "11.434, 14.3811, 19.0986, 27.912, 45.331, 79.9567, 149.076", \
            "14.7436, 18.763, 25.1068, 34.8697, 52.3664, 87.0213, 156.164", \
            "18.9827, 24.5561, 33.1916, 46.4188, 66.4407, 101.202, 170.385", \
            "24.3311, 31.875, 43.7419, 61.9604, 89.0436, 129.53, 198.939", \
            "30.6139, 40.8525, 57.2645, 82.2773, 119.536, 174.338, 255.772" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.46477, 12.9597, 21.955, 39.9765, 76.3555, 147.336, 290.622", \
            "9.27562, 13.4445, 22.1164, 39.888, 76.2596, 147.547, 290.548", \
            "11.8705, 15.5203, 23.6291, 40.712, 76.2008, 147.463, 290.521", \
            "15.7566, 20.5415, 28.3588, 44.2294, 77.8195, 147.636, 290.587", \
            "21.9741, 27.7498, 37.5228, 54.0853, 85.3132, 152.003, 291.245", \
            "31.7348, 39.2431, 51.7071, 71.8372, 105.409, 167.951, 300.394", \
            "47.2613, 57.8963, 73.6606, 99.3959, 140.307, 207.337, 332.725" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.478319;
      rise_capacitance : 0.478319;
      rise_capacitance_range (0.388706, 0.478319);
      fall_capacitance : 0.473756;
      fall_capacitance_range (0.3789, 0.473756);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.514854;
      rise_capacitance : 0.514747;
      rise_capacitance_range (0.286941, 0.514747);
      fall_capacitance : 0.514854;
      fall_capacitance_range (0.296153, 0.514854);
      max_transition : 320;
    }
  }
}
