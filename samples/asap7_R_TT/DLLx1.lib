/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_DLLx1) {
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

  cell (DLLx1_ASAP7_75t_R) {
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
            "29.8789, 33.6871, 40.3926, 52.5671, 76.0806, 122.788, 216.154", \
            "31.7226, 35.5343, 42.2406, 54.4083, 77.9251, 124.613, 218.007", \
            "35.4165, 39.2271, 45.9303, 58.092, 81.6156, 128.313, 221.699", \
            "41.7534, 45.5619, 52.2752, 64.4283, 87.9232, 134.706, 228.058", \
            "50.7891, 54.6403, 61.3801, 73.6116, 97.0943, 143.876, 237.226", \
            "63.2826, 67.178, 73.9793, 86.2429, 109.786, 156.514, 249.919", \
            "80.0593, 84.0541, 90.9666, 103.302, 126.867, 173.648, 266.999" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6743, 19.0159, 31.9268, 56.6326, 106.912, 208.489, 412.943", \
            "12.6733, 19.0186, 31.8635, 56.5062, 106.773, 208.395, 412.974", \
            "12.6686, 19.1703, 31.7811, 56.1713, 106.796, 208.404, 412.945", \
            "12.749, 19.1204, 31.9514, 56.5393, 106.898, 208.535, 412.955", \
            "12.9828, 19.4341, 31.8211, 56.4676, 106.961, 208.535, 412.941", \
            "13.4787, 19.9758, 32.4161, 56.5868, 106.846, 208.53, 412.997", \
            "14.401, 20.5573, 33.1036, 57.0693, 107.297, 208.664, 413.013" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "44.2951, 47.958, 54.0282, 64.6574, 84.6341, 123.947, 202.468", \
            "46.108, 49.7676, 55.8376, 66.4642, 86.4486, 125.778, 204.301", \
            "49.7669, 53.4267, 59.4987, 70.1436, 90.0713, 129.413, 207.964", \
            "55.8722, 59.5368, 65.6102, 76.2314, 96.2268, 135.559, 214.07", \
            "64.4764, 68.1489, 74.2229, 84.8512, 104.863, 144.191, 222.72", \
            "76.164, 79.8381, 85.9224, 96.5568, 116.545, 155.865, 234.434", \
            "91.6675, 95.3408, 101.43, 112.088, 132.107, 171.428, 249.996" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.8828, 16.9707, 26.6231, 46.175, 84.4252, 162.857, 321.312", \
            "11.8956, 16.9666, 26.6133, 46.1748, 84.4595, 162.889, 321.286", \
            "11.8745, 16.9572, 26.666, 45.6515, 84.0731, 162.832, 321.286", \
            "11.941, 16.9958, 26.5742, 46.1416, 84.4761, 162.889, 321.286", \
            "11.9055, 16.9341, 26.7027, 45.946, 84.5259, 162.856, 321.335", \
            "11.9098, 16.9581, 26.44, 45.5318, 84.1658, 162.796, 321.329", \
            "11.8911, 16.9484, 26.7369, 45.6141, 84.3715, 162.692, 321.305" \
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
            "22.2944, 26.0821, 32.7685, 44.9379, 68.4283, 115.265, 208.696", \
            "23.6309, 27.414, 34.1056, 46.2405, 69.8154, 116.619, 210.055", \
            "26.0603, 29.8451, 36.5336, 48.682, 72.2604, 119.078, 212.502", \
            "30.3519, 34.2058, 40.9478, 53.1583, 76.7776, 123.532, 217.011", \
            "37.0385, 41.0096, 47.8835, 60.1575, 83.8956, 130.664, 224.179", \
            "46.6445, 50.8628, 57.949, 70.3454, 94.0374, 140.987, 234.501", \
            "59.4673, 64.2357, 71.7801, 84.4382, 108.161, 155.09, 248.685" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.7258, 19.0443, 31.3123, 56.4506, 106.812, 208.468, 412.905", \
            "12.7057, 19.1395, 31.3, 56.277, 106.842, 208.507, 412.951", \
            "12.7474, 19.0402, 31.2619, 56.3365, 106.841, 208.506, 412.931", \
            "13.2645, 19.5412, 32.0108, 56.8309, 106.678, 208.472, 412.973", \
            "14.1204, 20.1987, 32.189, 57.2383, 107.059, 208.529, 413.027", \
            "15.7786, 21.768, 33.5128, 57.651, 107.675, 208.918, 413.177", \
            "19.0302, 24.686, 36.3802, 59.1789, 108.588, 209.407, 413.439" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.0711, 29.7751, 35.9402, 46.5446, 66.5517, 105.888, 184.352", \
            "27.3911, 31.0924, 37.262, 47.8561, 67.8771, 107.22, 185.688", \
            "29.9607, 33.655, 39.8267, 50.4549, 70.4312, 109.792, 188.278", \
            "34.7862, 38.523, 44.7251, 55.37, 75.3329, 114.749, 193.254", \
            "42.2349, 46.1782, 52.6042, 63.4084, 83.5079, 122.927, 201.471", \
            "52.9678, 57.2334, 64.0096, 75.055, 95.3007, 134.767, 213.39", \
            "67.9861, 72.8256, 80.2027, 91.7008, 112.096, 151.558, 230.276" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.992, 17.0482, 26.5319, 46.0835, 84.4926, 162.832, 321.291", \
            "12.0187, 17.1449, 26.5185, 45.9435, 84.4835, 162.83, 321.307", \
            "11.9436, 17.0996, 26.5297, 46.1693, 84.3736, 162.857, 321.312", \
            "12.3758, 17.3916, 26.8556, 46.2456, 84.1029, 162.879, 321.285", \
            "13.4251, 18.4208, 27.6748, 46.9564, 84.8482, 163.102, 321.371", \
            "15.3562, 20.311, 29.3112, 47.6594, 85.4375, 163.524, 321.651", \
            "18.4859, 23.4307, 32.2805, 50.0877, 87.1745, 164.243, 322.072" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47011;
      rise_capacitance : 0.469649;
      rise_capacitance_range (0.469624, 0.469649);
      fall_capacitance : 0.47011;
      fall_capacitance_range (0.469994, 0.47011);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.538631;
      rise_capacitance : 0.538631;
      rise_capacitance_range (0.493181, 0.538631);
      fall_capacitance : 0.535716;
      fall_capacitance_range (0.433556, 0.535716);
      max_transition : 320;
    }
  }
}
