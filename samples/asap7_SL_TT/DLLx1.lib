/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_SL.sp (extracted) of ASAP7 SL, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_SL_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
*/
library (igra_asap7_SL_TT_DLLx1) {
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

  cell (DLLx1_ASAP7_75t_SL) {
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
            "19.5508, 22.1968, 26.9976, 35.8255, 52.918, 86.7554, 154.413", \
            "20.8026, 23.4457, 28.2471, 37.0834, 54.159, 88.057, 155.679", \
            "23.0037, 25.6415, 30.4447, 39.2817, 56.3653, 90.1993, 157.873", \
            "26.2414, 28.886, 33.6906, 42.5467, 59.6311, 93.5313, 161.134", \
            "31.2405, 33.8734, 38.6973, 47.5694, 64.6023, 98.4885, 166.179", \
            "38.7574, 41.3991, 46.2406, 55.1493, 72.2092, 106.096, 173.771", \
            "50.0955, 52.721, 57.5654, 66.5123, 83.6607, 117.535, 185.186" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.53292, 14.3708, 23.5888, 42.5718, 80.6303, 157.387, 311.876", \
            "9.55366, 14.3701, 23.6815, 42.7587, 80.72, 157.482, 311.924", \
            "9.58815, 14.4178, 23.7811, 42.798, 80.7044, 157.283, 311.902", \
            "9.72921, 14.5628, 23.9427, 42.7197, 80.3734, 157.503, 311.853", \
            "9.95324, 14.7398, 23.9855, 42.7979, 80.7556, 157.343, 311.907", \
            "10.4257, 15.1129, 24.1819, 42.9157, 80.8933, 157.463, 311.887", \
            "11.2647, 15.8498, 24.902, 43.5266, 81.2006, 157.826, 311.988" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.2463, 30.8691, 35.3341, 43.2412, 58.0728, 87.2366, 145.332", \
            "29.5118, 32.1348, 36.6023, 44.5169, 59.3111, 88.5059, 146.601", \
            "31.6551, 34.2785, 38.7478, 46.6592, 61.4541, 90.6462, 148.743", \
            "34.8918, 37.5134, 41.9765, 49.8792, 64.7119, 93.8249, 151.956", \
            "39.9049, 42.5263, 46.9857, 54.8781, 69.6445, 98.8561, 156.971", \
            "47.6109, 50.2069, 54.656, 62.5572, 77.3312, 106.461, 164.584", \
            "59.3755, 61.9535, 66.3654, 74.2423, 89.0617, 118.203, 176.31" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.66486, 13.4818, 20.8419, 35.6395, 65.6585, 126.966, 250.255", \
            "9.66652, 13.4839, 20.8578, 35.4618, 66.004, 126.966, 250.244", \
            "9.66484, 13.473, 20.8005, 35.4662, 66.0011, 126.966, 250.25", \
            "9.64213, 13.4295, 20.7954, 35.6256, 65.6486, 126.879, 250.368", \
            "9.64169, 13.41, 20.7327, 35.4691, 65.8045, 126.946, 250.256", \
            "9.55253, 13.3672, 20.7897, 35.3735, 65.6064, 126.574, 250.353", \
            "9.48453, 13.2367, 20.6141, 35.5029, 65.5581, 126.818, 250.35" \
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
            "14.9166, 17.585, 22.3725, 31.1843, 48.273, 82.1622, 149.805", \
            "15.4346, 18.0914, 22.8765, 31.6866, 48.7367, 82.6874, 150.328", \
            "16.3137, 18.994, 23.7902, 32.5997, 49.6859, 83.5181, 151.202", \
            "17.6568, 20.3545, 25.1863, 34.0251, 51.081, 85.0385, 152.684", \
            "19.3673, 22.1708, 27.1302, 36.0852, 53.1832, 87.1369, 154.795", \
            "20.9953, 24.0225, 29.2757, 38.6067, 56.0768, 90.1966, 157.871", \
            "21.3445, 24.7377, 30.4793, 40.3637, 58.6269, 93.8382, 162.105" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.88012, 14.5431, 23.9343, 42.8147, 80.6154, 157.456, 311.906", \
            "9.90686, 14.5379, 23.8707, 42.1975, 80.5689, 157.454, 311.92", \
            "10.2145, 14.8556, 24.0139, 42.8694, 80.6624, 157.334, 311.84", \
            "10.7773, 15.3348, 24.4712, 43.1012, 80.9336, 157.518, 311.948", \
            "12.2037, 16.7382, 25.8225, 43.8959, 81.4566, 157.769, 312.083", \
            "14.7908, 19.461, 28.2331, 46.6995, 83.2669, 159.091, 312.718", \
            "19.1507, 23.912, 32.7309, 51.1874, 87.9499, 163.083, 315.597" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.7078, 19.3745, 23.9, 31.7938, 46.603, 75.714, 133.763", \
            "17.3783, 20.0345, 24.5653, 32.4569, 47.2732, 76.4081, 134.463", \
            "18.8172, 21.4753, 25.9994, 33.892, 48.6987, 77.8178, 135.893", \
            "21.4117, 24.1433, 28.7637, 36.7199, 51.553, 80.6883, 138.739", \
            "26.0683, 28.932, 33.7291, 41.8568, 56.7161, 85.9233, 144.018", \
            "33.7649, 36.9059, 42.1065, 50.6535, 65.9431, 95.2643, 153.395", \
            "45.9921, 49.5969, 55.474, 64.894, 81.2166, 111.544, 170.196" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.8039, 13.5617, 20.9673, 35.6286, 65.747, 126.788, 250.38", \
            "9.80258, 13.5761, 20.9782, 35.6622, 65.5913, 126.711, 250.361", \
            "10.1393, 13.8495, 21.1646, 35.7364, 65.7765, 126.896, 250.344", \
            "10.8621, 14.5666, 21.6009, 36.2095, 66.0572, 126.859, 250.413", \
            "12.3912, 16.0459, 23.1549, 37.2575, 66.6521, 127.186, 250.528", \
            "15.3921, 19.0038, 25.9651, 39.8188, 68.6324, 128.414, 251.123", \
            "20.2876, 24.2443, 31.3416, 45.3731, 73.7954, 132.402, 253.78" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.501134;
      rise_capacitance : 0.501134;
      rise_capacitance_range (0.500214, 0.501134);
      fall_capacitance : 0.500263;
      fall_capacitance_range (0.499323, 0.500263);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.605364;
      rise_capacitance : 0.605364;
      rise_capacitance_range (0.490371, 0.605364);
      fall_capacitance : 0.603021;
      fall_capacitance_range (0.490467, 0.603021);
      max_transition : 320;
    }
  }
}
