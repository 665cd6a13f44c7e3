/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_L.sp (extracted) of ASAP7 L, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_L_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_L_TT_DFFASRHQNx1) {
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

  cell (DFFASRHQNx1_ASAP7_75t_L) {
    area : 0.37908;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      clear : "!SETN";
      preset : "!RESETN";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "42.452, 46.6837, 53.8297, 65.8449, 86.6119, 125.662, 202.914", \
            "43.9087, 48.135, 55.2833, 67.3049, 88.0232, 127.086, 204.35", \
            "46.5897, 50.8175, 57.9654, 69.9804, 90.7196, 129.811, 207.045", \
            "50.514, 54.7454, 61.895, 73.9121, 94.6346, 133.695, 210.958", \
            "55.6018, 59.8471, 66.9934, 79.0036, 99.7293, 138.82, 216.043", \
            "62.1709, 66.4022, 73.5304, 85.5623, 106.26, 145.3, 222.611", \
            "70.0565, 74.2736, 81.4013, 93.4129, 114.126, 153.17, 230.457" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.3542, 22.674, 33.9658, 55.2293, 96.2952, 180.273, 351.52", \
            "16.3674, 22.7228, 34.1812, 55.1684, 96.1119, 180.232, 351.596", \
            "16.3574, 22.8307, 34.1191, 55.1264, 95.9378, 180.123, 351.507", \
            "16.3498, 22.7374, 34.0544, 55.1024, 96.1006, 180.238, 351.565", \
            "16.3667, 22.6709, 34.1721, 55.2758, 95.9969, 180.268, 351.578", \
            "16.3307, 22.7906, 34.1112, 54.9373, 95.9249, 180.204, 351.515", \
            "16.287, 22.6766, 33.9263, 54.7183, 96.2135, 180.16, 351.554" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "41.7582, 46.5403, 54.3056, 66.1302, 85.284, 119.349, 185.04", \
            "43.1962, 47.9841, 55.7492, 67.5746, 86.7384, 120.778, 186.492", \
            "45.9019, 50.6831, 58.4489, 70.273, 89.4338, 123.494, 189.192", \
            "49.9549, 54.7267, 62.4921, 74.3042, 93.4762, 127.511, 193.238", \
            "55.2351, 60.0188, 67.7685, 79.5779, 98.7346, 132.817, 198.505", \
            "62.1929, 66.92, 74.6216, 86.4141, 105.459, 139.484, 205.293", \
            "70.7224, 75.4305, 83.1086, 94.8861, 113.985, 148.035, 213.794" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.2888, 24.1242, 33.5972, 50.2963, 82.5269, 146.678, 280.071", \
            "18.3234, 24.1354, 33.6007, 50.3017, 82.2926, 146.755, 280.1", \
            "18.2899, 24.1237, 33.6033, 50.3658, 82.4872, 146.703, 280.083", \
            "18.2556, 24.0129, 33.5044, 50.3296, 82.4128, 146.796, 280.099", \
            "18.2023, 23.9275, 33.4685, 50.1996, 82.5911, 146.568, 280.075", \
            "18.229, 23.8106, 33.4544, 50.2456, 82.0909, 146.477, 279.934", \
            "18.3522, 24.0557, 33.4795, 50.111, 82.0866, 146.579, 280.015" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK * !D * SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.4238, 43.1071, 49.3235, 60.0612, 79.9558, 118.783, 196.031", \
            "40.9449, 44.6284, 50.8364, 61.5637, 81.4772, 120.302, 197.576", \
            "43.8702, 47.5536, 53.7669, 64.4905, 84.4043, 123.227, 200.477", \
            "48.5253, 52.2083, 58.4198, 69.1384, 89.0631, 127.889, 205.144", \
            "55.755, 59.4127, 65.5445, 76.2663, 96.1553, 135.013, 212.297", \
            "67.3483, 71.0308, 77.165, 87.8963, 107.751, 146.533, 223.845", \
            "86.5306, 90.2217, 96.4254, 107.164, 127.108, 165.912, 243.123" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.361, 19.9616, 30.3552, 50.934, 92.7333, 178.137, 350.701", \
            "14.3154, 19.9527, 30.3546, 51.1268, 92.7442, 178.142, 350.686", \
            "14.3125, 19.9618, 30.3643, 51.1214, 92.7643, 178.142, 350.674", \
            "14.3825, 19.9503, 30.3601, 51.0797, 92.7434, 178.142, 350.7", \
            "14.2368, 19.6861, 30.0306, 50.9608, 92.4865, 178.157, 350.679", \
            "14.3971, 19.8099, 30.3155, 50.6466, 92.3079, 178.04, 350.572", \
            "14.6199, 19.9379, 30.4853, 50.9338, 92.8305, 178.037, 350.572" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK * D * SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.3989, 43.0809, 49.294, 60.029, 79.9286, 118.757, 196.003", \
            "40.9182, 44.6031, 50.8148, 61.5309, 81.4414, 120.27, 197.524", \
            "43.8531, 47.5362, 53.7491, 64.4722, 84.3866, 123.21, 200.461", \
            "48.5166, 52.1986, 58.4095, 69.1522, 89.053, 127.881, 205.134", \
            "55.7566, 59.421, 65.5453, 76.2856, 96.1537, 134.995, 212.306", \
            "67.3494, 71.0368, 77.1679, 87.9045, 107.761, 146.542, 223.85", \
            "86.5291, 90.2198, 96.4224, 107.151, 127.103, 165.91, 243.121" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.3305, 19.9393, 30.3302, 50.5866, 92.7405, 178.139, 350.701", \
            "14.3547, 19.9753, 30.3579, 51.063, 92.8272, 178.148, 350.677", \
            "14.3167, 19.9596, 30.3635, 51.1219, 92.7655, 178.144, 350.668", \
            "14.3818, 19.9494, 30.3588, 50.8976, 92.7458, 178.144, 350.702", \
            "14.2366, 19.683, 30.0161, 50.8311, 92.6082, 178.133, 350.668", \
            "14.3382, 19.8062, 30.3181, 50.6444, 92.3062, 178.042, 350.581", \
            "14.6196, 19.9366, 30.4845, 50.993, 92.8367, 178.039, 350.574" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "CLK * SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "49.7477, 53.6986, 60.3415, 71.5856, 91.8673, 130.849, 208.067", \
            "50.9399, 54.8887, 61.5297, 72.769, 93.0691, 132.045, 209.274", \
            "52.9386, 56.8909, 63.5298, 74.7684, 95.0767, 134.055, 211.288", \
            "56.0577, 60.0037, 66.6271, 77.8905, 98.1929, 137.183, 214.423", \
            "60.2793, 64.1884, 70.7159, 82.007, 102.343, 141.295, 218.572", \
            "65.6739, 69.6079, 76.1497, 87.3981, 107.623, 146.475, 223.771", \
            "71.3071, 75.392, 82.128, 93.5017, 113.785, 152.719, 229.889" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.7344, 21.7215, 32.3168, 53.2393, 94.5413, 179.309, 351.295", \
            "15.7246, 21.6904, 32.397, 53.2179, 94.5846, 179.306, 351.294", \
            "15.7498, 21.6881, 32.4162, 53.214, 94.4556, 179.309, 351.294", \
            "15.7637, 21.6542, 32.4469, 53.2376, 94.2321, 179.309, 351.293", \
            "15.5676, 21.3057, 32.2503, 52.6194, 94.4175, 179.327, 351.309", \
            "15.8387, 21.6113, 32.3053, 52.6555, 93.9075, 179.115, 351.117", \
            "16.9056, 22.8097, 33.1718, 53.7753, 94.8208, 179.172, 351.117" \
          );
        }

      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "49.7477, 53.6986, 60.3415, 71.5856, 91.8673, 130.849, 208.067", \
            "50.9399, 54.8887, 61.5297, 72.769, 93.0691, 132.045, 209.274", \
            "52.9386, 56.8909, 63.5298, 74.7684, 95.0767, 134.055, 211.288", \
            "56.0577, 60.0037, 66.6271, 77.8905, 98.1929, 137.183, 214.423", \
            "60.2793, 64.1884, 70.7159, 82.007, 102.343, 141.295, 218.572", \
            "67.3494, 71.0368, 77.1679, 87.9045, 107.761, 146.542, 223.85", \
            "86.5306, 90.2217, 96.4254, 107.164, 127.108, 165.912, 243.123" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.7344, 21.7215, 32.3168, 53.2393, 94.5413, 179.309, 351.295", \
            "15.7246, 21.6904, 32.397, 53.2179, 94.5846, 179.306, 351.294", \
            "15.7498, 21.6881, 32.4162, 53.214, 94.4556, 179.309, 351.294", \
            "15.7637, 21.6542, 32.4469, 53.2376, 94.2321, 179.309, 351.293", \
            "15.5676, 21.3057, 32.2503, 52.6194, 94.4175, 179.327, 351.309", \
            "15.8387, 21.6113, 32.3053, 52.6555, 93.9075, 179.115, 351.117", \
            "16.9056, 22.8097, 33.1718, 53.7753, 94.8208, 179.172, 351.117" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.0847, 31.7698, 37.9856, 48.7168, 68.6419, 107.434, 184.754", \
            "28.5898, 32.2814, 38.4923, 49.2143, 69.1363, 107.956, 185.282", \
            "29.5268, 33.207, 39.4186, 50.1482, 70.0806, 108.921, 186.206", \
            "31.1859, 34.8842, 41.1282, 51.9412, 71.8415, 110.713, 188.024", \
            "33.9911, 37.7546, 44.0973, 54.9725, 75.0177, 113.97, 191.313", \
            "38.3217, 42.2739, 48.801, 59.8741, 80.0503, 119.066, 196.534", \
            "43.9917, 48.2516, 55.1634, 66.7958, 87.4837, 126.849, 204.418" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.2932, 19.9833, 30.3023, 51.1621, 92.7812, 178.124, 350.705", \
            "14.3742, 19.9273, 30.3658, 51.1075, 92.6585, 178.136, 350.613", \
            "14.3853, 19.9884, 30.3913, 51.1575, 92.8508, 178.15, 350.703", \
            "14.6307, 20.148, 30.5767, 51.1933, 92.6662, 178.224, 350.675", \
            "15.2887, 20.7799, 31.0327, 51.5329, 93.4504, 178.44, 350.907", \
            "16.7541, 22.2048, 32.6003, 52.7615, 94.237, 179.103, 351.294", \
            "19.1893, 24.7713, 35.5542, 55.5212, 96.3608, 180.806, 352.393" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.1676, 31.8576, 38.0731, 48.7934, 68.7192, 107.567, 184.839", \
            "28.693, 32.3845, 38.5922, 49.3222, 69.1821, 108.091, 185.365", \
            "29.677, 33.3564, 39.5678, 50.2915, 70.2061, 109.075, 186.35", \
            "31.4257, 35.1225, 41.3619, 52.1702, 72.0706, 110.94, 188.247", \
            "34.3158, 38.0709, 44.4081, 55.2812, 75.3385, 114.302, 191.621", \
            "38.7154, 42.6903, 49.2066, 60.3035, 80.4414, 119.455, 196.925", \
            "44.4004, 48.6523, 55.5857, 67.2326, 87.9416, 127.279, 204.828" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.2941, 19.9454, 30.3624, 51.0881, 92.7308, 178.14, 350.71", \
            "14.3678, 19.8161, 30.3643, 51.1532, 92.6085, 178.141, 350.707", \
            "14.31, 19.9611, 30.3441, 51.1292, 92.8144, 178.088, 350.709", \
            "14.5936, 20.1835, 30.3715, 51.3217, 92.6558, 178.222, 350.679", \
            "15.2189, 20.7355, 31.023, 51.2112, 93.4515, 178.381, 350.911", \
            "16.7218, 22.2553, 32.5683, 52.6279, 94.1776, 179.079, 351.289", \
            "19.1762, 24.8314, 35.4348, 55.4658, 96.3628, 180.822, 352.383" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * !RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.5256, 36.4685, 43.0784, 54.321, 74.6476, 113.575, 190.815", \
            "33.1913, 37.139, 43.7591, 54.9781, 75.2633, 114.23, 191.444", \
            "34.6219, 38.5687, 45.1748, 56.4038, 76.6632, 115.615, 192.855", \
            "37.3685, 41.3394, 47.9743, 59.2325, 79.529, 118.474, 195.702", \
            "41.4558, 45.5219, 52.2212, 63.6024, 84.0805, 123.098, 200.355", \
            "47.5314, 51.6677, 58.5912, 70.2827, 90.839, 130.004, 207.37", \
            "55.4021, 59.8472, 67.196, 79.3459, 100.334, 139.72, 217.239" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6977, 21.6257, 32.2744, 53.2422, 94.6089, 179.337, 351.323", \
            "15.7022, 21.5755, 32.4244, 53.1987, 94.2933, 179.298, 351.334", \
            "15.767, 21.5371, 32.4301, 53.2385, 94.3175, 179.304, 351.313", \
            "16.0198, 21.8872, 32.6084, 53.3891, 94.642, 179.264, 351.291", \
            "16.6143, 22.408, 32.9649, 53.3195, 95.1098, 179.553, 351.437", \
            "17.7065, 23.8507, 34.5025, 54.6232, 96.2845, 180.228, 351.889", \
            "20.2118, 26.3447, 37.0977, 57.7922, 98.0271, 181.779, 352.706" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.5256, 36.4685, 43.0784, 54.321, 74.6476, 113.575, 190.815", \
            "33.1913, 37.139, 43.7591, 54.9781, 75.2633, 114.23, 191.444", \
            "34.6219, 38.5687, 45.1748, 56.4038, 76.6632, 115.615, 192.855", \
            "37.3685, 41.3394, 47.9743, 59.2325, 79.529, 118.474, 195.702", \
            "41.4558, 45.5219, 52.2212, 63.6024, 84.0805, 123.098, 200.355", \
            "47.5314, 51.6677, 58.5912, 70.2827, 90.839, 130.004, 207.37", \
            "55.4021, 59.8472, 67.196, 79.3459, 100.334, 139.72, 217.239" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6977, 21.6257, 32.2744, 53.2422, 94.6089, 179.337, 351.323", \
            "15.7022, 21.5755, 32.4244, 53.1987, 94.2933, 179.298, 351.334", \
            "15.767, 21.5371, 32.4301, 53.2385, 94.3175, 179.304, 351.313", \
            "16.0198, 21.8872, 32.6084, 53.3891, 94.642, 179.264, 351.291", \
            "16.6143, 22.408, 32.9649, 53.3195, 95.1098, 179.553, 351.437", \
            "17.7065, 23.8507, 34.5025, 54.6232, 96.2845, 180.228, 351.889", \
            "20.2118, 26.3447, 37.0977, 57.7922, 98.0271, 181.779, 352.706" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.2972, 28.5136, 33.8479, 43.0414, 59.9172, 92.7795, 158.219", \
            "26.5001, 29.725, 35.0719, 44.2475, 61.1322, 93.9918, 159.46", \
            "28.6133, 31.8331, 37.1829, 46.3724, 63.2619, 96.129, 161.615", \
            "32.3109, 35.5692, 40.9485, 50.1479, 67.0573, 99.9703, 165.41", \
            "37.6897, 41.1016, 46.6884, 56.0212, 73.0241, 106.048, 171.491", \
            "45.81, 49.4426, 55.2793, 65.0195, 82.1697, 115.158, 180.739", \
            "58.5043, 62.5195, 68.8893, 79.139, 96.8559, 130.072, 195.726" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.6775, 15.952, 24.1747, 40.5369, 73.4109, 140.695, 276.616", \
            "11.6487, 16.0071, 24.2249, 40.5031, 73.5551, 140.711, 276.621", \
            "11.6883, 15.984, 24.2563, 40.5377, 73.4485, 140.712, 276.623", \
            "12.1486, 16.3531, 24.5062, 40.6384, 73.5002, 140.614, 276.584", \
            "13.2193, 17.5598, 25.4074, 41.221, 74.3195, 140.861, 276.675", \
            "15.0227, 19.3541, 27.4353, 42.9185, 75.1056, 141.504, 277.021", \
            "18.1639, 22.5322, 30.5972, 46.0312, 77.5801, 143.102, 277.887" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.2704, 29.927, 35.8391, 45.3124, 62.2122, 95.076, 160.535", \
            "27.4829, 31.1437, 37.0549, 46.533, 63.4295, 96.305, 161.768", \
            "29.6232, 33.2774, 39.1882, 48.6679, 65.5721, 98.4745, 163.925", \
            "33.4907, 37.1704, 43.0696, 52.5354, 69.4443, 102.324, 167.781", \
            "39.1474, 43.0283, 49.0954, 58.6422, 75.5399, 108.435, 173.921", \
            "47.8085, 51.9203, 58.1386, 67.7518, 84.7201, 117.558, 183.048", \
            "61.4003, 65.778, 72.0994, 81.7241, 98.6265, 131.463, 196.92" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0157, 17.668, 25.9501, 41.771, 74.312, 140.701, 276.399", \
            "13.0364, 17.6797, 25.921, 41.6596, 74.2869, 140.696, 276.396", \
            "13.0596, 17.6738, 25.9244, 41.6577, 74.2865, 140.574, 276.408", \
            "13.5654, 18.1062, 26.1987, 41.9114, 74.3542, 140.645, 276.372", \
            "14.8929, 19.3251, 27.146, 42.2838, 74.4544, 140.864, 276.449", \
            "17.044, 21.3082, 28.767, 43.5076, 75.0619, 140.845, 276.474", \
            "20.3448, 24.2166, 31.1439, 45.1301, 75.704, 141.384, 276.665" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.5529, 28.7751, 34.102, 43.2586, 60.1084, 92.9493, 158.424", \
            "26.7851, 30, 35.3329, 44.4695, 61.2999, 94.2252, 159.645", \
            "28.9629, 32.1664, 37.4931, 46.6684, 63.5181, 96.3594, 161.843", \
            "32.7208, 35.9593, 41.3164, 50.5103, 67.3634, 100.239, 165.66", \
            "38.1796, 41.5769, 47.1382, 56.4433, 73.4078, 106.387, 171.809", \
            "46.3485, 49.9472, 55.7731, 65.4681, 82.6153, 115.564, 181.132", \
            "59.1787, 63.153, 69.5077, 79.7353, 97.4181, 130.638, 196.243" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.6794, 16.005, 24.2272, 40.5469, 73.5022, 140.735, 276.601", \
            "11.6763, 15.9749, 24.2378, 40.4742, 73.7772, 140.534, 276.587", \
            "11.6669, 15.9318, 24.2681, 40.5463, 73.4168, 140.715, 276.633", \
            "12.0757, 16.3695, 24.3823, 40.7181, 73.6796, 140.599, 276.56", \
            "13.1734, 17.4437, 25.3858, 41.2617, 74.3234, 140.855, 276.657", \
            "15.0435, 19.3504, 27.2988, 42.9405, 75.126, 141.455, 277.006", \
            "18.2072, 22.6532, 30.5989, 46.0049, 77.6111, 143.178, 277.856" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.4787, 30.1267, 36.0204, 45.477, 62.3513, 95.2002, 160.627", \
            "27.7102, 31.3563, 37.2465, 46.6948, 63.6045, 96.4539, 161.835", \
            "29.893, 33.5328, 39.4215, 48.8806, 65.7584, 98.6118, 164.045", \
            "33.8239, 37.4831, 43.3555, 52.7979, 69.6683, 102.525, 167.935", \
            "39.5917, 43.4423, 49.4715, 58.9852, 75.8525, 108.747, 174.156", \
            "48.3864, 52.4392, 58.6132, 68.1963, 85.144, 117.966, 183.43", \
            "62.1043, 66.4035, 72.6607, 82.2557, 99.1439, 131.971, 197.39" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.9922, 17.6429, 25.8943, 41.6332, 74.2637, 140.691, 276.397", \
            "12.9873, 17.6421, 25.7748, 41.75, 74.2373, 140.482, 276.307", \
            "12.9708, 17.6257, 25.8565, 41.593, 74.2443, 140.69, 276.398", \
            "13.5215, 18.0475, 26.0825, 41.7003, 74.2764, 140.675, 276.368", \
            "14.8782, 19.2347, 27.0491, 42.2379, 74.5348, 140.833, 276.411", \
            "16.997, 21.1798, 28.6175, 43.3333, 75.0159, 140.866, 276.484", \
            "20.3289, 24.0991, 30.9699, 44.9712, 75.6689, 141.396, 276.635" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * !RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.0336, 30.5573, 36.3086, 46.0069, 63.2726, 96.3146, 161.756", \
            "28.4992, 32.021, 37.7731, 47.4917, 64.7232, 97.767, 163.234", \
            "31.392, 34.9043, 40.6568, 50.3583, 67.655, 100.695, 166.131", \
            "36.423, 39.9753, 45.7668, 55.5217, 72.8382, 105.849, 171.307", \
            "43.5089, 47.1965, 53.1404, 63.0157, 80.481, 113.647, 179.091", \
            "53.5413, 57.439, 63.6593, 73.8322, 91.5793, 124.777, 190.369", \
            "68.0612, 72.3195, 79.0322, 89.7401, 107.829, 141.327, 206.931" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0581, 17.5944, 26.1435, 42.6146, 75.6201, 142.001, 277.432", \
            "13.0757, 17.6573, 26.1649, 42.825, 75.5763, 142.044, 277.439", \
            "13.1083, 17.7102, 26.2141, 42.6096, 75.6168, 141.952, 277.392", \
            "13.6041, 18.084, 26.5188, 42.9497, 75.3619, 142.075, 277.417", \
            "14.7416, 19.2478, 27.3907, 43.485, 76.3095, 142.245, 277.488", \
            "16.62, 21.1774, 29.3247, 45.2796, 77.0693, 143.011, 277.998", \
            "19.5803, 24.1541, 32.4641, 48.0278, 79.5864, 144.588, 278.692" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.797, 33.0378, 40.0735, 50.8497, 68.7431, 101.999, 167.469", \
            "30.2577, 34.4887, 41.5171, 52.2916, 70.1662, 103.444, 168.918", \
            "33.1408, 37.3667, 44.3916, 55.1687, 73.0527, 106.308, 171.803", \
            "38.3418, 42.5845, 49.6086, 60.3784, 78.274, 111.529, 177.022", \
            "45.735, 50.0344, 57.0402, 67.7947, 85.6764, 118.946, 184.428", \
            "56.2778, 60.8311, 68.1492, 79.1457, 97.207, 130.484, 196.03", \
            "71.7755, 76.8148, 84.7627, 96.2122, 114.424, 147.7, 213.237" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.3208, 20.7574, 29.8364, 46.204, 78.1685, 143.163, 277.764", \
            "15.3207, 20.7626, 29.8167, 46.273, 78.112, 143.318, 277.809", \
            "15.3453, 20.7791, 29.7776, 46.2863, 78.1575, 143.333, 277.81", \
            "15.8346, 21.2023, 30.1506, 46.2871, 78.2222, 143.296, 277.745", \
            "16.9758, 22.1019, 30.6978, 46.5762, 78.382, 143.288, 277.79", \
            "19.2213, 24.2897, 32.7821, 48.1712, 79.1147, 143.835, 278.027", \
            "23.0226, 28.2061, 36.396, 51.4406, 81.0766, 144.711, 278.368" \
          );
        }

      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.797, 33.0378, 40.0735, 50.8497, 68.7431, 101.999, 167.469", \
            "30.2577, 34.4887, 41.5171, 52.2916, 70.1662, 103.444, 168.918", \
            "33.1408, 37.3667, 44.3916, 55.1687, 73.0527, 106.308, 171.803", \
            "38.3418, 42.5845, 49.6086, 60.3784, 78.274, 111.529, 177.022", \
            "45.735, 50.0344, 57.0402, 67.7947, 85.6764, 118.946, 184.428", \
            "56.2778, 60.8311, 68.1492, 79.1457, 97.207, 130.484, 196.03", \
            "71.7755, 76.8148, 84.7627, 96.2122, 114.424, 147.7, 213.237" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.3208, 20.7574, 29.8364, 46.204, 78.1685, 143.163, 277.764", \
            "15.3207, 20.7626, 29.8167, 46.273, 78.112, 143.318, 277.809", \
            "15.3453, 20.7791, 29.7776, 46.2863, 78.1575, 143.333, 277.81", \
            "15.8346, 21.2023, 30.1506, 46.2871, 78.2222, 143.296, 277.745", \
            "16.9758, 22.1019, 30.6978, 46.5762, 78.382, 143.288, 277.79", \
            "19.2213, 24.2897, 32.7821, 48.1712, 79.1147, 143.835, 278.027", \
            "23.0226, 28.2061, 36.396, 51.4406, 81.0766, 144.711, 278.692" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.476016;
      rise_capacitance : 0.476016;
      rise_capacitance_range (0.471967, 0.476016);
      fall_capacitance : 0.472246;
      fall_capacitance_range (0.470984, 0.472246);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.579754;
      rise_capacitance : 0.579754;
      rise_capacitance_range (0.467691, 0.579754);
      fall_capacitance : 0.575101;
      fall_capacitance_range (0.468084, 0.575101);
      max_transition : 320;
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.77083;
      rise_capacitance : 0.768469;
      rise_capacitance_range (0.647351, 0.768469);
      fall_capacitance : 0.77083;
      fall_capacitance_range (0.63059, 0.77083);
      max_transition : 320;
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.1143;
      rise_capacitance : 1.1143;
      rise_capacitance_range (0.882141, 1.1143);
      fall_capacitance : 1.11428;
      fall_capacitance_range (0.865674, 1.11428);
      max_transition : 320;
    }
  }
}
