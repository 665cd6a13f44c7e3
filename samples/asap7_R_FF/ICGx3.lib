/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner FF.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_FF.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_FF_ICGx3) {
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

  cell (ICGx3_ASAP7_75t_R) {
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
            "11.983, 13.6085, 16.3266, 21.1516, 30.4368, 48.9241, 85.838", \
            "13.6534, 15.2711, 17.9892, 22.8216, 32.1204, 50.6073, 87.5322", \
            "16.7459, 18.3817, 21.0942, 25.9146, 35.2207, 53.72, 90.621", \
            "21.2458, 22.9427, 25.6725, 30.5012, 39.8226, 58.3082, 95.2311", \
            "27.5512, 29.2339, 31.932, 36.7213, 46.0503, 64.5776, 101.515", \
            "35.9107, 37.5334, 40.188, 44.9568, 54.281, 72.8041, 109.764", \
            "46.8271, 48.4114, 51.0426, 55.8244, 65.1561, 83.6603, 120.625" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "5.67538, 8.01394, 12.5891, 22.0181, 41.3467, 80.4313, 159.42", \
            "5.69784, 8.05918, 12.5941, 22.0305, 41.335, 80.4455, 159.438", \
            "6.09759, 8.34056, 12.7454, 22.0148, 41.3571, 80.461, 159.368", \
            "6.89886, 8.93293, 13.2012, 22.2976, 41.4026, 80.8792, 159.27", \
            "7.70092, 9.53635, 13.5553, 22.4575, 41.5912, 80.5839, 159.459", \
            "7.97225, 9.71417, 13.6297, 22.5283, 41.7056, 80.6835, 159.37", \
            "7.46851, 9.32849, 13.4109, 22.4904, 41.7778, 80.7814, 159.649" \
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
            "11.8334, 13.4528, 16.1749, 21.0447, 30.3768, 49.0082, 85.838", \
            "13.5021, 15.1169, 17.8421, 22.7287, 32.1167, 50.6468, 87.4848", \
            "16.5366, 18.1638, 20.9175, 25.8315, 35.2065, 53.7777, 90.6342", \
            "20.9279, 22.6681, 25.5336, 30.5283, 39.9515, 58.4735, 95.4209", \
            "27.1317, 29.0214, 32.0777, 37.2129, 46.6887, 65.221, 102.183", \
            "35.9318, 38.0667, 41.3935, 46.8048, 56.3412, 74.8196, 111.788", \
            "48.7462, 51.1744, 54.8974, 60.7479, 70.6245, 89.1316, 126.007" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "5.58101, 8.0183, 12.7333, 22.3058, 41.796, 81.3408, 159.685", \
            "5.58906, 7.99296, 12.7683, 22.3786, 41.8679, 81.1597, 159.644", \
            "5.97647, 8.34388, 12.9809, 22.4812, 41.7182, 81.1913, 159.561", \
            "6.82923, 9.15938, 13.6495, 22.884, 42.1887, 81.0853, 159.78", \
            "8.16353, 10.4398, 14.8296, 23.7916, 42.6401, 81.5257, 159.965", \
            "10.0897, 12.3697, 16.6747, 25.2356, 43.7268, 82.015, 159.992", \
            "12.8533, 15.2822, 19.5852, 27.9016, 45.5232, 83.0449, 160.587" \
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
            "12.1561, 13.9324, 16.9608, 22.4299, 32.9316, 53.7064, 94.8934", \
            "13.7331, 15.5025, 18.5358, 24.0152, 34.5054, 55.2387, 96.4798", \
            "16.3146, 18.1191, 21.1931, 26.7, 37.1998, 57.981, 99.248", \
            "19.7069, 21.5401, 24.6559, 30.2303, 40.8424, 61.6475, 102.867", \
            "24.1799, 26.0559, 29.2112, 34.7909, 45.4014, 66.2482, 107.626", \
            "29.6084, 31.7308, 35.0412, 40.6724, 51.1835, 71.9718, 113.424", \
            "35.7471, 38.198, 41.9432, 47.8557, 58.4112, 79.1473, 120.488" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.62592, 9.48602, 15.0145, 26.3722, 49.7209, 96.0632, 189.031", \
            "6.64384, 9.52322, 15.1002, 26.4245, 49.3683, 95.7402, 188.958", \
            "7.01382, 9.76675, 15.435, 26.6867, 49.5045, 96.0167, 189.135", \
            "7.57471, 10.3089, 15.7722, 27.1598, 49.8086, 96.1053, 189.022", \
            "8.68438, 11.3025, 16.523, 27.3721, 50.2781, 96.4229, 189.429", \
            "10.5948, 13.1351, 18.0597, 28.4103, 50.9767, 96.6348, 189.581", \
            "13.3591, 16.0768, 20.7154, 30.4775, 52.2003, 97.1671, 189.871" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.983, 13.6085, 16.3266, 21.1516, 30.4368, 49.0082, 85.838", \
            "13.6534, 15.2711, 17.9892, 22.8216, 32.1204, 50.6468, 87.5322", \
            "16.7459, 18.3817, 21.0942, 25.9146, 35.2207, 53.7777, 90.6342", \
            "21.2458, 22.9427, 25.6725, 30.5283, 39.9515, 58.4735, 95.4209", \
            "27.5512, 29.2339, 32.0777, 37.2129, 46.6887, 65.221, 102.183", \
            "35.9318, 38.0667, 41.3935, 46.8048, 56.3412, 74.8196, 111.788", \
            "48.7462, 51.1744, 54.8974, 60.7479, 70.6245, 89.1316, 126.007" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "5.67538, 8.0183, 12.7333, 22.3058, 41.796, 81.3408, 159.685", \
            "5.69784, 8.05918, 12.7683, 22.3786, 41.8679, 81.1597, 159.644", \
            "6.09759, 8.34388, 12.9809, 22.4812, 41.7182, 81.1913, 159.561", \
            "6.89886, 9.15938, 13.6495, 22.884, 42.1887, 81.0853, 159.78", \
            "8.16353, 10.4398, 14.8296, 23.7916, 42.6401, 81.5257, 159.965", \
            "10.0897, 12.3697, 16.6747, 25.2356, 43.7268, 82.015, 159.992", \
            "12.8533, 15.2822, 19.5852, 27.9016, 45.5232, 83.0449, 160.587" \
          );
        }

      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.463173;
      rise_capacitance : 0.463173;
      rise_capacitance_range (0.278797, 0.463173);
      fall_capacitance : 0.461684;
      fall_capacitance_range (0.277784, 0.461684);
      max_transition : 320;
      clock_gate_enable_pin : true;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.454156;
      rise_capacitance : 0.453332;
      rise_capacitance_range (0.367875, 0.453332);
      fall_capacitance : 0.454156;
      fall_capacitance_range (0.367062, 0.454156);
      max_transition : 320;
      clock_gate_test_pin : true;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.31061;
      rise_capacitance : 2.31061;
      rise_capacitance_range (1.73475, 2.31061);
      fall_capacitance : 2.30901;
      fall_capacitance_range (1.74964, 2.30901);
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
