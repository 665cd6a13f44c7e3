/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_FF_AND2x2) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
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
    vih : 0.77;
    vimin : 0;
    vimax : 0.77;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.77;
    vomin : 0;
    vomax : 0.77;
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

  cell (AND2x2_ASAP7_75t_R) {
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
      function : "B * A";
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.1193, 17.6794, 22.0661, 30.1089, 45.7279, 76.7821, 138.594", \
            "16.6478, 19.2035, 23.6041, 31.6687, 47.2746, 78.2613, 140.129", \
            "19.5334, 22.0962, 26.4925, 34.576, 50.2593, 81.2135, 143.037", \
            "23.5681, 26.1678, 30.6424, 38.8296, 54.4859, 85.513, 147.359", \
            "28.9217, 31.6153, 36.1259, 44.2725, 59.9902, 91.1546, 152.992", \
            "35.5947, 38.5195, 43.2032, 51.3357, 66.9803, 98.0978, 160.109", \
            "43.357, 46.7381, 51.8247, 60.1358, 75.7497, 106.762, 168.688" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.62514, 12.9605, 21.4239, 38.5456, 73.1016, 142.641, 282.436", \
            "8.71392, 12.9718, 21.3418, 38.2916, 73.172, 142.535, 282.417", \
            "8.92918, 13.1209, 21.4959, 38.4732, 73.0409, 142.587, 282.347", \
            "9.46118, 13.6008, 21.96, 38.9377, 73.3633, 142.711, 282.445", \
            "10.7472, 14.5976, 22.568, 39.2824, 73.3577, 143.012, 282.637", \
            "12.8131, 16.6014, 23.9494, 40.1018, 74.0937, 143.258, 282.859", \
            "15.9554, 19.6287, 26.7955, 42.2237, 74.8946, 143.641, 283.146" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.4674, 16.8055, 20.7645, 27.9353, 41.9108, 69.5775, 124.697", \
            "16.1542, 18.4958, 22.4535, 29.6419, 43.5743, 71.2276, 126.43", \
            "19.4639, 21.8056, 25.7684, 32.9494, 46.9577, 74.6276, 129.761", \
            "24.5733, 27.0099, 31.0845, 38.3524, 52.3601, 80.0262, 135.195", \
            "31.7864, 34.4305, 38.6779, 46.089, 60.0727, 87.7863, 142.967", \
            "41.9042, 44.836, 49.4271, 57.0687, 71.0838, 98.7228, 153.945", \
            "56.3698, 59.7201, 64.8411, 72.9887, 87.2223, 114.768, 169.895" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.38329, 10.9127, 18.0039, 32.1938, 61.5156, 119.558, 236.608", \
            "7.36536, 11.014, 18.0308, 32.1014, 61.0668, 119.619, 236.55", \
            "7.5989, 11.0529, 18.0173, 32.3343, 61.5314, 119.617, 236.627", \
            "8.53491, 11.8644, 18.6397, 32.7716, 61.6959, 119.717, 236.616", \
            "10.0035, 13.3409, 19.9177, 33.6101, 61.6069, 119.975, 236.744", \
            "12.288, 15.6194, 21.9877, 35.2575, 63.0494, 120.248, 236.949", \
            "15.5184, 18.9398, 25.3232, 38.0861, 64.4573, 121.175, 237.38" \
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
            "15.1591, 17.7286, 22.1123, 30.1603, 45.8003, 76.8156, 138.663", \
            "16.2304, 18.7906, 23.1941, 31.2482, 46.9251, 77.9265, 139.743", \
            "18.167, 20.749, 25.1708, 33.2328, 48.919, 79.9263, 141.749", \
            "21.1479, 23.7908, 28.2767, 36.407, 52.1206, 83.1001, 144.976", \
            "25.3191, 28.0441, 32.6183, 40.8086, 56.517, 87.5958, 149.446", \
            "30.5073, 33.4655, 38.237, 46.5292, 62.258, 93.3003, 155.184", \
            "36.0401, 39.3703, 44.5916, 53.1268, 68.9306, 99.9527, 161.887" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.70013, 12.9704, 21.4198, 38.5409, 73.0663, 142.604, 282.422", \
            "8.7063, 12.9659, 21.332, 38.5453, 72.8499, 142.659, 282.415", \
            "8.81992, 13.1144, 21.3024, 38.5894, 72.8529, 142.662, 282.425", \
            "9.28625, 13.4326, 21.916, 38.6272, 73.3116, 142.641, 282.428", \
            "10.1687, 14.2779, 22.4179, 39.111, 73.4006, 142.795, 282.475", \
            "11.8406, 15.9374, 23.7547, 39.9917, 73.9946, 142.974, 282.587", \
            "14.7247, 18.6203, 26.1118, 42.1526, 75.4115, 143.654, 282.955" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.3288, 17.6797, 21.647, 28.8457, 42.7735, 70.5126, 125.668", \
            "17.0695, 19.4211, 23.3927, 30.5955, 44.5893, 72.2728, 127.426", \
            "20.5245, 22.8702, 26.8477, 34.0625, 48.0772, 75.7569, 130.902", \
            "26.065, 28.5004, 32.5596, 39.8479, 53.8282, 81.5243, 136.713", \
            "33.9472, 36.5755, 40.8073, 48.2197, 62.1943, 89.9446, 145.129", \
            "45.0618, 47.9872, 52.5084, 60.1534, 74.1392, 101.811, 157.046", \
            "61.1273, 64.4758, 69.5341, 77.6022, 91.7754, 119.383, 174.522" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.52722, 11.1151, 18.0561, 32.3157, 61.3812, 119.683, 236.664", \
            "7.53721, 11.0786, 18.1364, 32.4143, 61.4494, 119.645, 236.66", \
            "7.64105, 11.2207, 18.2147, 32.4386, 61.5725, 119.652, 236.662", \
            "8.47859, 11.8456, 18.5593, 32.6922, 61.7047, 119.639, 236.613", \
            "9.97922, 13.2213, 19.9012, 33.4186, 61.9012, 119.82, 236.739", \
            "12.183, 15.4513, 21.7298, 34.9157, 63.0461, 120.001, 236.893", \
            "15.2541, 18.673, 24.973, 37.5437, 64.5884, 121.204, 237.326" \
          );
        }

      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.568681;
      rise_capacitance : 0.568681;
      rise_capacitance_range (0.312936, 0.568681);
      fall_capacitance : 0.56754;
      fall_capacitance_range (0.323912, 0.56754);
      max_transition : 320;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.548516;
      rise_capacitance : 0.548516;
      rise_capacitance_range (0.43736, 0.548516);
      fall_capacitance : 0.544606;
      fall_capacitance_range (0.427788, 0.544606);
      max_transition : 320;
    }
  }
}
