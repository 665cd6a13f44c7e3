/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_L.sp (extracted) of ASAP7 L, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_L_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_L_TT_DLLx1) {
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

  cell (DLLx1_ASAP7_75t_L) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.431, 26.5519, 32.0995, 42.1859, 61.7186, 100.376, 177.574", \
            "24.9772, 28.0982, 33.6458, 43.722, 63.1781, 101.92, 179.121", \
            "27.8477, 30.9651, 36.5141, 46.6171, 66.1216, 104.8, 181.998", \
            "32.1297, 35.2565, 40.8247, 50.9482, 70.4188, 109.093, 186.347", \
            "38.1448, 41.2932, 46.8815, 57.008, 76.4843, 115.2, 192.438", \
            "46.8578, 50.0247, 55.6654, 65.8547, 85.3909, 124.044, 201.302", \
            "59.6648, 62.8947, 68.5936, 78.8715, 98.3922, 137.114, 214.356" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.723, 16.1445, 26.7237, 47.9978, 90.6087, 176.742, 350.126", \
            "10.699, 16.1381, 26.7706, 47.8899, 90.6012, 176.71, 350.126", \
            "10.7491, 16.1626, 26.7714, 47.844, 90.4204, 176.749, 350.126", \
            "10.8905, 16.2766, 26.717, 47.706, 90.5593, 176.699, 350.101", \
            "11.1207, 16.4305, 26.8466, 47.9075, 90.4333, 176.785, 350.058", \
            "11.5069, 16.8386, 27.0872, 47.8665, 90.8164, 176.701, 350.086", \
            "12.215, 17.4741, 27.746, 48.8222, 91.1198, 177.007, 350.093" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.2907, 37.3395, 42.4177, 51.3263, 67.9888, 100.846, 166.255", \
            "35.8159, 38.8639, 43.9423, 52.8544, 69.5473, 102.332, 167.781", \
            "38.6377, 41.6878, 46.7663, 55.6757, 72.3347, 105.194, 170.603", \
            "42.7021, 45.7527, 50.8346, 59.7386, 76.4504, 109.238, 174.675", \
            "48.4751, 51.5225, 56.6057, 65.5118, 82.1848, 115.022, 180.436", \
            "56.8612, 59.9079, 64.9882, 73.8855, 90.5727, 123.341, 188.816", \
            "69.3127, 72.3466, 77.4181, 86.3378, 102.971, 135.855, 201.232" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.4439, 14.6672, 22.7771, 39.3363, 72.6903, 139.697, 275.567", \
            "10.4339, 14.6567, 22.8786, 39.2226, 72.6307, 139.79, 275.643", \
            "10.4431, 14.6702, 22.7846, 39.2977, 72.693, 139.696, 275.568", \
            "10.3892, 14.6386, 22.8472, 39.259, 72.2593, 139.777, 275.643", \
            "10.3629, 14.638, 22.7966, 39.321, 72.5336, 139.736, 275.642", \
            "10.3576, 14.5986, 22.7696, 39.1419, 72.1392, 139.629, 275.593", \
            "10.3086, 14.5077, 22.7526, 38.9231, 72.3004, 139.81, 275.546" \
          );
        }

      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.6877, 20.812, 26.3313, 36.404, 55.951, 94.6376, 171.878", \
            "18.5478, 21.6684, 27.1833, 37.2632, 56.821, 95.5117, 172.755", \
            "20.0573, 23.1872, 28.7086, 38.7957, 58.3245, 97.0349, 174.296", \
            "22.3513, 25.5432, 31.1425, 41.2841, 60.8821, 99.5755, 176.814", \
            "25.5626, 28.8638, 34.5703, 44.7876, 64.3249, 103.147, 180.392", \
            "29.5647, 33.1063, 39.0521, 49.4279, 69.1233, 107.874, 185.215", \
            "34.0539, 38.0193, 44.4437, 55.2917, 75.3375, 114.408, 191.812" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.9142, 16.2221, 26.7627, 47.826, 90.5735, 176.699, 350.106", \
            "10.9339, 16.2307, 26.7999, 47.9473, 90.5675, 176.725, 350.104", \
            "11.0572, 16.3495, 26.8843, 47.87, 90.628, 176.608, 350.088", \
            "11.5746, 16.7827, 27.28, 48.1872, 90.6529, 176.811, 350.135", \
            "12.5, 17.708, 27.6962, 48.5958, 90.8549, 176.993, 350.218", \
            "14.2764, 19.403, 29.5218, 49.7461, 91.6049, 177.34, 350.422", \
            "17.2948, 22.5622, 32.4153, 52.698, 93.5558, 178.693, 351.226" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.2904, 23.378, 28.5294, 37.416, 54.1081, 86.9235, 152.281", \
            "21.2391, 24.326, 29.4776, 38.3608, 55.0357, 87.8937, 153.248", \
            "23.1345, 26.2092, 31.3596, 40.2568, 56.9101, 89.773, 155.151", \
            "26.3026, 29.477, 34.7264, 43.6892, 60.3734, 93.2393, 158.595", \
            "31.2689, 34.6013, 40.0331, 49.1344, 65.8865, 98.8214, 164.222", \
            "39.1953, 42.785, 48.5321, 57.9066, 74.7851, 107.71, 173.23", \
            "51.6059, 55.616, 61.9349, 71.8505, 89.2216, 122.371, 187.951" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5166, 14.7927, 22.8404, 39.2037, 72.4243, 139.679, 275.591", \
            "10.5111, 14.7711, 22.85, 39.2778, 72.6311, 139.575, 275.588", \
            "10.5598, 14.8245, 22.8446, 39.1114, 72.6845, 139.708, 275.631", \
            "11.1921, 15.4814, 23.6116, 39.5261, 72.8925, 139.604, 275.625", \
            "12.2659, 16.579, 24.4743, 40.1869, 73.2093, 140.009, 275.779", \
            "14.017, 18.2758, 26.0389, 41.6132, 73.8346, 140.412, 276.017", \
            "16.9791, 21.3863, 29.2163, 44.4659, 76.1799, 141.72, 276.627" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.485746;
      rise_capacitance : 0.485746;
      rise_capacitance_range (0.485723, 0.485746);
      fall_capacitance : 0.484106;
      fall_capacitance_range (0.483954, 0.484106);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.573381;
      rise_capacitance : 0.573381;
      rise_capacitance_range (0.461356, 0.573381);
      fall_capacitance : 0.569256;
      fall_capacitance_range (0.461364, 0.569256);
      max_transition : 320;
    }
  }
}
