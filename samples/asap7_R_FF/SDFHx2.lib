/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_FF_SDFHx2) {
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

  cell (SDFHx2_ASAP7_75t_R) {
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
            "41.2477, 45.2009, 51.4599, 61.5115, 78.5534, 110.12, 171.827", \
            "42.858, 46.8078, 53.0721, 63.1225, 80.1588, 111.734, 173.471", \
            "45.7642, 49.7198, 55.9788, 66.0297, 83.0727, 114.599, 176.382", \
            "50.0452, 53.9926, 60.2606, 70.3132, 87.303, 118.868, 180.664", \
            "55.8064, 59.7678, 66.0311, 76.0766, 93.1445, 124.628, 186.419", \
            "63.4938, 67.4551, 73.7379, 83.7736, 100.799, 132.28, 194.098", \
            "73.3563, 77.3112, 83.5724, 93.6287, 110.627, 142.211, 203.938" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.4684, 20.764, 29.8435, 46.4625, 79.5791, 146.319, 282.757", \
            "15.4828, 20.6964, 29.8225, 46.7624, 79.2818, 146.301, 282.838", \
            "15.4882, 20.8059, 29.7956, 46.5423, 79.5528, 146.25, 282.83", \
            "15.5037, 20.7702, 29.9409, 46.7388, 79.387, 146.224, 282.831", \
            "15.4853, 20.7978, 30.0035, 46.578, 79.4146, 146.169, 282.782", \
            "15.4975, 20.8066, 29.9979, 46.4704, 79.4224, 146.247, 282.721", \
            "15.4817, 20.8019, 29.8012, 46.6218, 79.4734, 146.285, 282.712" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "42.4472, 46.6967, 53.386, 63.4305, 79.8302, 108.935, 164.598", \
            "44.0851, 48.3343, 55.0222, 65.0662, 81.4728, 110.573, 166.248", \
            "47.1114, 51.3603, 58.047, 68.0889, 84.5021, 113.594, 169.251", \
            "51.6083, 55.8517, 62.5411, 72.5826, 88.9849, 118.093, 173.764", \
            "57.6723, 61.9163, 68.6057, 78.6555, 95.0421, 124.119, 179.844", \
            "65.7476, 69.9764, 76.669, 86.7215, 103.049, 132.066, 187.88", \
            "76.1832, 80.4095, 87.0848, 97.1229, 113.516, 142.604, 198.282" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.8483, 21.7135, 29.5924, 44.0743, 71.874, 127.763, 242.96", \
            "16.8536, 21.7155, 29.6199, 44.1566, 72.1732, 127.826, 243.029", \
            "16.8671, 21.7255, 29.6451, 44.1629, 71.8136, 127.855, 243.042", \
            "16.7814, 21.6913, 29.5995, 44.1199, 72.2053, 127.774, 242.997", \
            "16.8394, 21.6253, 29.6719, 44.2326, 72.0499, 128.013, 243.143", \
            "16.8444, 21.7101, 29.685, 43.9385, 71.7302, 127.815, 243.041", \
            "16.8676, 21.795, 29.6755, 44.1318, 72.2693, 127.997, 243.097" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.501634;
      rise_capacitance : 0.501634;
      rise_capacitance_range (0.50011, 0.501634);
      fall_capacitance : 0.500474;
      fall_capacitance_range (0.499566, 0.500474);
      max_transition : 320;
      clock : true;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.12624;
      rise_capacitance : 1.12624;
      rise_capacitance_range (0.827786, 1.12624);
      fall_capacitance : 1.12332;
      fall_capacitance_range (0.874908, 1.12332);
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.564235;
      rise_capacitance : 0.564235;
      rise_capacitance_range (0.371687, 0.564235);
      fall_capacitance : 0.563931;
      fall_capacitance_range (0.38499, 0.563931);
      max_transition : 320;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.606686;
      rise_capacitance : 0.606686;
      rise_capacitance_range (0.40087, 0.606686);
      fall_capacitance : 0.599556;
      fall_capacitance_range (0.389332, 0.599556);
      max_transition : 320;
    }
  }
}
