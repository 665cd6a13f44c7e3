/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_R_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_R_SS_DFFLQx4) {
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

  cell (DFFLQx4_ASAP7_75t_R) {
    area : 0.3645;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 184.32;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "124.61, 130.823, 141.267, 160.863, 199.494, 276.574, 430.745", \
            "126.416, 132.626, 143.079, 162.681, 201.304, 278.4, 432.54", \
            "130.138, 136.349, 146.808, 166.396, 205.018, 282.12, 436.269", \
            "137.655, 143.874, 154.339, 173.893, 212.548, 289.643, 443.793", \
            "150.898, 157.109, 167.581, 187.155, 225.784, 302.881, 457.024", \
            "169.725, 175.929, 186.35, 205.933, 244.531, 321.625, 475.783", \
            "193.721, 199.899, 210.267, 229.846, 268.453, 345.569, 499.724" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "23.7323, 32.6147, 51.7705, 91.9197, 175.64, 345.414, 685.954", \
            "23.5757, 32.588, 51.7312, 92.0743, 175.644, 345.436, 685.981", \
            "23.5748, 32.6103, 51.589, 91.946, 175.631, 345.462, 685.939", \
            "23.6373, 32.653, 51.664, 92.2295, 175.645, 345.397, 685.985", \
            "23.5773, 32.582, 51.6453, 92.1517, 175.642, 345.443, 685.983", \
            "23.6398, 32.7505, 51.4587, 92.0421, 175.607, 345.411, 685.988", \
            "23.3384, 32.4895, 51.2987, 92.0224, 175.518, 345.463, 685.986" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "106.617, 111.762, 120.413, 136.126, 166.596, 227.053, 347.966", \
            "108.441, 113.579, 122.23, 137.919, 168.427, 228.884, 349.792", \
            "112.181, 117.325, 125.975, 141.69, 172.157, 232.616, 353.533", \
            "119.724, 124.858, 133.518, 149.216, 179.696, 240.155, 361.07", \
            "133.087, 138.222, 146.863, 162.575, 193.046, 253.504, 374.45", \
            "152.62, 157.764, 166.416, 182.139, 212.594, 273.059, 393.997", \
            "178.177, 183.324, 191.963, 207.653, 238.115, 298.608, 419.562" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "18.2685, 25.3095, 39.5426, 69.1565, 128.927, 250.772, 496.463", \
            "18.2713, 25.2735, 39.6434, 69.1016, 128.765, 250.89, 496.517", \
            "18.2826, 25.3051, 39.5325, 69.1501, 128.93, 250.762, 496.46", \
            "18.3518, 25.3069, 39.5759, 69.1654, 128.904, 250.824, 496.49", \
            "18.3368, 25.2881, 39.5427, 69.1547, 128.919, 250.802, 496.479", \
            "18.2453, 25.3013, 39.5368, 69.026, 128.935, 250.761, 496.447", \
            "18.386, 25.3176, 39.2835, 68.998, 128.724, 250.788, 496.522" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.444817;
      rise_capacitance : 0.444817;
      rise_capacitance_range (0.433851, 0.444817);
      fall_capacitance : 0.428033;
      fall_capacitance_range (0.426248, 0.428033);
      max_transition : 320;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30.6969, 31.819, 35.1718, 44.6668, 81.9288, 161.958, 321.942" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "78.686, 78.4805, 78.1155, 77.8291, 83.8951, 160.001, 320.022" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30.2191, 31.5804, 35.3431, 45.1138, 81.9553, 161.93, 321.913" \
          );
        }

        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "70.5367, 70.4117, 70.8682, 74.44, 87.471, 160.024, 320.035" \
          );
        }

      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.501394;
      rise_capacitance : 0.501394;
      rise_capacitance_range (0.397876, 0.501394);
      fall_capacitance : 0.499054;
      fall_capacitance_range (0.39951, 0.499054);
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.24583, -8.18406, -12.1751, -20.0431, -33.2623, -50.8053, -72.3733", \
            "-4.44953, -6.38776, -10.3788, -18.1955, -31.4148, -49.0304, -70.6571", \
            "-1.72916, -3.55282, -7.40777, -15.2245, -28.4438, -46.1675, -67.9757", \
            "3.32396, 1.4753, -2.37965, -10.1188, -23.4944, -41.6298, -63.9379", \
            "11.9948, 10.0783, 6.18844, -1.75082, -15.6427, -34.5976, -57.8418", \
            "25.0504, 23.0681, 19.1142, 11.2665, -2.92246, -23.2359, -48.3047", \
            "43.814, 41.8316, 37.8777, 29.9904, 16.2237, -4.49087, -31.9181" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.104, 12.7223, 10.473, 6.66772, 1.01744, -6.26989, -15.2989", \
            "15.4141, 14.0324, 11.7831, 8.03831, 2.38803, -5.02128, -14.0996", \
            "17.8358, 16.4008, 14.0244, 10.3301, 4.67985, -2.77668, -12.0698", \
            "22.2823, 20.7182, 18.0488, 14.0674, 8.48935, 0.96458, -8.51915", \
            "28.5444, 26.8644, 23.8278, 19.1135, 13.0699, 5.52016, -3.86922", \
            "36.993, 35.1483, 31.7078, 26.1649, 18.9173, 10.6066, 1.12776", \
            "48.1734, 46.1896, 42.3237, 35.8871, 27.6501, 17.9018, 7.30347" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.2426, 21.0159, 24.6057, 31.9193, 43.8645, 59.7055, 79.7678", \
            "17.3666, 19.1399, 22.7297, 30.0433, 42.0734, 57.9978, 78.1225", \
            "14.312, 16.0853, 19.7396, 27.1156, 39.3185, 55.3568, 75.6277", \
            "10.4725, 12.1933, 15.778, 23.1539, 35.576, 51.7278, 72.192", \
            "5.5022, 7.223, 10.8077, 18.2464, 30.8351, 47.2274, 67.9145", \
            "-3.03926, -1.31845, 2.46055, 10.4005, 24.1769, 41.6029, 62.8867", \
            "-16.3474, -14.6266, -11.0039, -2.93679, 12.3791, 32.3031, 56.0183" \
          );
        }

        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.15417, -4.90148, -2.04781, 2.09043, 7.01861, 13.2916, 21.2602", \
            "-7.41179, -6.18421, -3.57813, 0.72739, 5.75361, 12.0872, 20.0558", \
            "-9.74015, -8.40776, -5.94874, -1.68251, 3.54104, 10.0551, 18.1672", \
            "-13.1661, -11.7633, -9.30433, -5.17157, -0.00821316, 6.56937, 14.8646", \
            "-17.27, -15.6929, -12.9122, -8.61764, -3.61921, 2.54903, 10.6869", \
            "-22.3362, -20.7087, -17.649, -12.8325, -7.42601, -1.25777, 6.36425", \
            "-28.898, -27.2706, -23.9879, -18.9549, -13.1344, -6.63949, 1.36503" \
          );
        }

      }
    }
  }
}
