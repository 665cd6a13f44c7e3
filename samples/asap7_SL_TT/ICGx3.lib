/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_SL.sp (extracted) of ASAP7 SL, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_SL_TT_ICGx3) {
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

  cell (ICGx3_ASAP7_75t_SL) {
    area : 0.2916;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N";
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_type : combinational_fall;
        timing_sense : positive_unate;
        when : "!ENA * !SE";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.2421, 12.8644, 15.6385, 20.6682, 30.4908, 50.0672, 89.2179", \
            "12.5075, 14.1012, 16.857, 21.8927, 31.7149, 51.3087, 90.4153", \
            "14.705, 16.2983, 19.0433, 24.0555, 33.8644, 53.4432, 92.5687", \
            "18.0372, 19.6415, 22.4013, 27.4036, 37.2099, 56.7777, 95.9111", \
            "23.109, 24.722, 27.468, 32.4358, 42.2006, 61.7438, 100.872", \
            "30.3842, 31.987, 34.7052, 39.5992, 49.2616, 68.7513, 107.817", \
            "40.5535, 42.149, 44.8394, 49.6736, 59.2403, 78.6486, 117.68" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.28418, 8.65137, 13.4846, 23.5693, 44.5249, 86.9255, 172.319", \
            "6.34181, 8.70434, 13.4866, 23.5591, 44.4247, 87.1875, 172.23", \
            "6.90836, 9.12216, 13.795, 23.78, 44.5091, 87.0549, 172.391", \
            "7.78753, 9.95188, 14.4149, 24.1648, 44.7842, 87.0801, 172.409", \
            "9.14093, 11.0558, 15.2566, 24.7152, 45.0494, 87.0829, 172.459", \
            "10.3671, 12.2096, 16.0951, 25.1664, 45.2455, 87.3319, 172.379", \
            "11.2124, 13.0169, 16.8161, 25.6399, 45.4634, 87.3141, 172.418" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational_fall;
        timing_sense : positive_unate;
        when : "(ENA) + (SE)";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.1038, 12.7445, 15.5855, 20.7412, 30.5934, 50.2608, 89.3192", \
            "12.3651, 13.9904, 16.8243, 21.9761, 31.8665, 51.5615, 90.5928", \
            "14.531, 16.1773, 19.0413, 24.2046, 34.0926, 53.7411, 92.8075", \
            "17.8085, 19.5039, 22.4521, 27.6784, 37.5939, 57.2801, 96.304", \
            "22.9577, 24.7596, 27.836, 33.2312, 43.1914, 62.7639, 101.886", \
            "30.8711, 32.8506, 36.1964, 41.9268, 52.1788, 71.9543, 111.098", \
            "43.1746, 45.3742, 49.1092, 55.3497, 66.3171, 86.8505, 126.673" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.26338, 8.75483, 13.7412, 24.0123, 44.9282, 87.6341, 172.631", \
            "6.35894, 8.87553, 13.7747, 24.0328, 45.0291, 87.3747, 172.653", \
            "6.97453, 9.36731, 14.2286, 24.3051, 45.0871, 87.6677, 172.574", \
            "8.06463, 10.387, 15.0561, 24.9042, 45.4733, 87.6366, 172.575", \
            "9.88471, 12.1253, 16.6946, 26.1822, 46.3666, 87.8388, 172.886", \
            "13.0156, 15.152, 19.612, 28.7761, 48.6651, 89.5125, 173.43", \
            "17.8041, 19.9248, 24.4312, 33.5283, 52.8065, 92.993, 176.367" \
          );
        }

      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.1075, 12.9178, 16.1236, 22.0569, 33.5457, 56.2922, 101.7", \
            "12.2296, 14.018, 17.2034, 23.1275, 34.6262, 57.4491, 102.784", \
            "13.6822, 15.4716, 18.7129, 24.6513, 36.1386, 58.9151, 104.254", \
            "15.5656, 17.3475, 20.5412, 26.4964, 38.0347, 60.8425, 106.209", \
            "17.8793, 19.6969, 22.9425, 28.8787, 40.3879, 63.2111, 108.647", \
            "20.1456, 22.0879, 25.4524, 31.5018, 43.1731, 66.1151, 111.656", \
            "21.2957, 23.4005, 27.022, 33.3717, 45.3008, 68.8481, 115.039" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.25978, 10.3328, 16.5472, 29.3642, 55.1318, 106.855, 211.399", \
            "7.30795, 10.365, 16.618, 29.1009, 55.2342, 107.011, 211.386", \
            "7.80659, 10.8891, 17.0606, 29.478, 55.0078, 107.063, 211.43", \
            "8.56031, 11.4601, 17.4381, 29.9246, 55.1212, 107.306, 211.428", \
            "10.057, 12.8867, 18.6832, 30.8031, 56.0337, 107.588, 211.657", \
            "12.6918, 15.3502, 20.8678, 32.7313, 57.5313, 108.795, 212.369", \
            "17.0139, 19.5207, 24.9024, 36.3621, 61.049, 111.951, 215.151" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.2421, 12.8644, 15.6385, 20.7412, 30.5934, 50.2608, 89.3192", \
            "12.5075, 14.1012, 16.857, 21.9761, 31.8665, 51.5615, 90.5928", \
            "14.705, 16.2983, 19.0433, 24.2046, 34.0926, 53.7411, 92.8075", \
            "18.0372, 19.6415, 22.4521, 27.6784, 37.5939, 57.2801, 96.304", \
            "23.109, 24.7596, 27.836, 33.2312, 43.1914, 62.7639, 101.886", \
            "30.8711, 32.8506, 36.1964, 41.9268, 52.1788, 71.9543, 111.098", \
            "43.1746, 45.3742, 49.1092, 55.3497, 66.3171, 86.8505, 126.673" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.28418, 8.75483, 13.7412, 24.0123, 44.9282, 87.6341, 172.631", \
            "6.35894, 8.87553, 13.7747, 24.0328, 45.0291, 87.3747, 172.653", \
            "6.97453, 9.36731, 14.2286, 24.3051, 45.0871, 87.6677, 172.574", \
            "8.06463, 10.387, 15.0561, 24.9042, 45.4733, 87.6366, 172.575", \
            "9.88471, 12.1253, 16.6946, 26.1822, 46.3666, 87.8388, 172.886", \
            "13.0156, 15.152, 19.612, 28.7761, 48.6651, 89.5125, 173.43", \
            "17.8041, 19.9248, 24.4312, 33.5283, 52.8065, 92.993, 176.367" \
          );
        }

      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.452329;
      rise_capacitance : 0.452329;
      rise_capacitance_range (0.272109, 0.452329);
      fall_capacitance : 0.450584;
      fall_capacitance_range (0.271559, 0.450584);
      max_transition : 320;
      clock_gate_enable_pin : true;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.447856;
      rise_capacitance : 0.447646;
      rise_capacitance_range (0.362387, 0.447646);
      fall_capacitance : 0.447856;
      fall_capacitance_range (0.362674, 0.447856);
      max_transition : 320;
      clock_gate_test_pin : true;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.2553;
      rise_capacitance : 2.25296;
      rise_capacitance_range (1.70163, 2.25296);
      fall_capacitance : 2.2553;
      fall_capacitance_range (1.71119, 2.2553);
      max_transition : 320;
      clock : true;
      clock_gate_clock_pin : true;
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
  }
}
