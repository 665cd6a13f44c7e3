/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_L.sp (extracted) of ASAP7 L, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_L_TT_SDFHx2) {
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

  cell (SDFHx2_ASAP7_75t_L) {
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
      next_state : "(SE * !SI) + (!SE * !D)";
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "45.0172, 49.4571, 56.8206, 68.9726, 89.9161, 129.231, 206.696", \
            "46.462, 50.9044, 58.2677, 70.4172, 91.3106, 130.678, 208.166", \
            "49.0769, 53.5194, 60.8843, 73.0347, 94.0193, 133.32, 210.751", \
            "52.8453, 57.288, 64.6494, 76.7869, 97.7727, 137.052, 214.543", \
            "57.7166, 62.1579, 69.5258, 81.6699, 102.649, 141.933, 219.407", \
            "63.9768, 68.4323, 75.7866, 87.9323, 108.846, 148.169, 225.658", \
            "71.5214, 75.959, 83.3106, 95.4471, 116.352, 155.663, 233.184" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.3525, 24.7091, 35.9255, 56.9069, 97.9014, 182.474, 354.526", \
            "18.3804, 24.6876, 35.9194, 56.6469, 97.9542, 182.424, 354.458", \
            "18.3524, 24.7848, 36.0678, 56.9505, 98.1769, 182.318, 354.536", \
            "18.33, 24.6604, 35.8769, 56.989, 98.1265, 182.473, 354.526", \
            "18.3509, 24.7374, 35.9692, 57.0067, 98.1874, 182.418, 354.449", \
            "18.4, 24.756, 36.1308, 56.5565, 97.9277, 182.38, 354.52", \
            "18.4149, 24.7564, 35.9901, 56.9979, 98.153, 182.332, 354.514" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "45.7475, 50.5437, 58.3483, 70.2577, 89.7722, 124.271, 190.537", \
            "47.2101, 52.0041, 59.8105, 71.7239, 91.237, 125.762, 191.983", \
            "49.9031, 54.6901, 62.5003, 74.4043, 93.9104, 128.429, 194.688", \
            "53.7849, 58.5674, 66.3741, 78.2883, 97.7999, 132.322, 198.545", \
            "58.8083, 63.5972, 71.3987, 83.314, 102.83, 137.306, 203.587", \
            "65.2939, 70.0619, 77.8383, 89.7729, 109.131, 143.634, 210.015", \
            "73.136, 77.9012, 85.6964, 97.6047, 117.039, 151.602, 217.891" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.4448, 26.0509, 35.5675, 52.8158, 85.5562, 151.706, 288.315", \
            "20.4725, 26.1171, 35.5088, 52.5963, 85.6016, 151.809, 288.387", \
            "20.4928, 26.1897, 35.5652, 52.8583, 85.5274, 151.741, 288.335", \
            "20.4664, 26.1023, 35.5153, 52.5898, 85.828, 151.754, 288.375", \
            "20.529, 26.0203, 35.5655, 52.6446, 85.6908, 151.584, 288.384", \
            "20.492, 26.0736, 35.5209, 52.6057, 85.2146, 151.517, 288.308", \
            "20.5655, 26.2288, 35.6502, 52.7958, 85.8051, 151.613, 288.343" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.475461;
      rise_capacitance : 0.475461;
      rise_capacitance_range (0.4737, 0.475461);
      fall_capacitance : 0.474056;
      fall_capacitance_range (0.47317, 0.474056);
      max_transition : 320;
      clock : true;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.07954;
      rise_capacitance : 1.07954;
      rise_capacitance_range (0.793803, 1.07954);
      fall_capacitance : 1.07833;
      fall_capacitance_range (0.840579, 1.07833);
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.532539;
      rise_capacitance : 0.529813;
      rise_capacitance_range (0.352171, 0.529813);
      fall_capacitance : 0.532539;
      fall_capacitance_range (0.364049, 0.532539);
      max_transition : 320;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5743;
      rise_capacitance : 0.5743;
      rise_capacitance_range (0.38054, 0.5743);
      fall_capacitance : 0.568881;
      fall_capacitance_range (0.370711, 0.568881);
      max_transition : 320;
    }
  }
}
