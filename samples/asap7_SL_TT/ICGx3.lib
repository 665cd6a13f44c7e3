/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_SL.sp (extracted) of ASAP7 SL, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, temperature) are the kit's, as asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib states them; each cell's area is the kit's LEF's (asap7sc7p5t_28_SL_1x_220121a.lef). default_max_transition is the largest transition Igra characterised; no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.
  A timing group without `when` over several conditions holds the worst of the conditional tables; a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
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
            "11.1316, 12.7733, 15.6173, 20.7534, 30.6574, 50.2607, 89.3315", \
            "12.398, 14.0194, 16.8493, 21.9826, 31.8998, 51.5615, 90.6061", \
            "14.5672, 16.2143, 19.0746, 24.2261, 34.1118, 53.771, 92.8296", \
            "17.8529, 19.5466, 22.4924, 27.7107, 37.6227, 57.2971, 96.3192", \
            "23.0033, 24.7994, 27.8719, 33.2613, 43.2347, 62.785, 101.917", \
            "30.8937, 32.8719, 36.232, 41.9443, 52.2013, 71.9691, 111.105", \
            "43.1994, 45.3911, 49.1214, 55.3528, 66.3171, 86.8724, 126.689" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.26356, 8.79044, 13.7758, 24.0124, 45.0664, 87.6729, 172.631", \
            "6.35933, 8.87573, 13.7852, 24.0389, 45.0693, 87.6488, 172.653", \
            "6.97643, 9.4002, 14.2335, 24.3056, 45.0818, 87.6677, 172.574", \
            "8.06407, 10.3869, 15.0568, 24.904, 45.5727, 87.7215, 172.577", \
            "9.88543, 12.1254, 16.6954, 26.181, 46.3676, 87.8439, 172.869", \
            "13.0184, 15.1832, 19.6452, 28.7778, 48.6653, 89.5165, 173.43", \
            "17.8041, 19.9248, 24.4312, 33.5283, 52.8066, 92.993, 176.357" \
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
            "11.1078, 12.9181, 16.1239, 22.0573, 33.5461, 56.2979, 101.7", \
            "12.2298, 14.0181, 17.2035, 23.1281, 34.6264, 57.45, 102.784", \
            "13.6822, 15.4719, 18.7129, 24.6513, 36.1386, 58.9151, 104.305", \
            "15.5656, 17.3475, 20.5412, 26.4964, 38.0356, 60.8425, 106.209", \
            "17.88, 19.6969, 22.9478, 28.8789, 40.3879, 63.2111, 108.649", \
            "20.1456, 22.0879, 25.4524, 31.5018, 43.1735, 66.1181, 111.656", \
            "21.2957, 23.4006, 27.0235, 33.3717, 45.3008, 68.8484, 115.039" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.25995, 10.3334, 16.5503, 29.3644, 55.1321, 106.855, 211.399", \
            "7.30797, 10.3658, 16.6218, 29.1133, 55.2342, 107.017, 211.387", \
            "7.80771, 10.89, 17.0662, 29.4916, 55.0078, 107.063, 211.43", \
            "8.56031, 11.4601, 17.4383, 29.9277, 55.1212, 107.306, 211.428", \
            "10.057, 12.8871, 18.6842, 30.8031, 56.0337, 107.588, 211.657", \
            "12.6926, 15.3533, 20.8679, 32.7313, 57.5319, 108.796, 212.37", \
            "17.014, 19.5213, 24.9321, 36.3621, 61.049, 111.951, 215.151" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.2421, 12.8644, 15.6385, 20.7534, 30.6574, 50.2607, 89.3315", \
            "12.5075, 14.1012, 16.857, 21.9826, 31.8998, 51.5615, 90.6061", \
            "14.705, 16.2983, 19.0746, 24.2261, 34.1118, 53.771, 92.8296", \
            "18.0372, 19.6415, 22.4924, 27.7107, 37.6227, 57.2971, 96.3192", \
            "23.109, 24.7994, 27.8719, 33.2613, 43.2347, 62.785, 101.917", \
            "30.8937, 32.8719, 36.232, 41.9443, 52.2013, 71.9691, 111.105", \
            "43.1994, 45.3911, 49.1214, 55.3528, 66.3171, 86.8724, 126.689" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.28418, 8.79044, 13.7758, 24.0124, 45.0664, 87.6729, 172.631", \
            "6.35933, 8.87573, 13.7852, 24.0389, 45.0693, 87.6488, 172.653", \
            "6.97643, 9.4002, 14.2335, 24.3056, 45.0818, 87.6677, 172.574", \
            "8.06407, 10.3869, 15.0568, 24.904, 45.5727, 87.7215, 172.577", \
            "9.88543, 12.1254, 16.6954, 26.181, 46.3676, 87.8439, 172.869", \
            "13.0184, 15.1832, 19.6452, 28.7778, 48.6653, 89.5165, 173.43", \
            "17.8041, 19.9248, 24.4312, 33.5283, 52.8066, 92.993, 176.357" \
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
      rise_capacitance_range (0.272127, 0.452329);
      fall_capacitance : 0.450757;
      fall_capacitance_range (0.271341, 0.450757);
      max_transition : 320;
      clock_gate_enable_pin : true;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.448217;
      rise_capacitance : 0.447646;
      rise_capacitance_range (0.36321, 0.447646);
      fall_capacitance : 0.448217;
      fall_capacitance_range (0.36353, 0.448217);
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
