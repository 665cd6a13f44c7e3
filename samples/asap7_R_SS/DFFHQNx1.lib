/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner SS.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_SS.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_R_SS_DFFHQNx1) {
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

  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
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
            "73.9121, 81.9514, 95.1214, 117.236, 156.898, 233.954, 387.456", \
            "75.8294, 83.8689, 97.0334, 119.139, 158.817, 235.858, 389.368", \
            "79.7082, 87.7476, 100.913, 123.04, 162.688, 239.754, 393.257", \
            "87.1039, 95.1432, 108.311, 130.431, 170.094, 247.148, 400.65", \
            "99.0409, 107.086, 120.253, 142.345, 182.023, 259.097, 412.601", \
            "116.242, 124.297, 137.467, 159.571, 199.207, 276.302, 429.814", \
            "140.979, 149.033, 162.214, 184.338, 223.941, 301.033, 454.582" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.6517, 41.1785, 62.2127, 101.54, 181.795, 346.174, 679.971", \
            "29.7337, 41.0634, 62.0641, 101.221, 181.797, 346.218, 679.979", \
            "29.7277, 41.1672, 62.0003, 101.45, 181.77, 346.167, 679.963", \
            "29.6897, 41.1807, 62.1154, 101.54, 181.81, 346.175, 679.968", \
            "29.7401, 41.1397, 61.9863, 101.292, 181.748, 346.144, 679.964", \
            "29.6982, 41.2435, 62.2178, 101.357, 181.636, 346.212, 679.979", \
            "29.7772, 41.3012, 62.1591, 101.237, 181.741, 346.232, 679.948" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "75.2246, 84.2015, 98.2332, 118.685, 152.281, 213.988, 335.057", \
            "77.162, 86.1427, 100.172, 120.637, 154.241, 215.925, 336.991", \
            "81.0944, 90.0687, 104.093, 124.554, 158.159, 219.861, 340.931", \
            "88.5631, 97.5413, 111.575, 132.044, 165.651, 227.34, 348.411", \
            "100.546, 109.513, 123.546, 144.022, 177.634, 239.325, 360.409", \
            "117.971, 126.925, 140.965, 161.45, 195.087, 256.778, 377.877", \
            "143.101, 152.024, 166.053, 186.534, 220.12, 281.827, 403.016" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.2426, 43.4023, 59.2126, 87.8856, 143.289, 258.778, 497.35", \
            "33.2379, 43.5099, 59.1034, 88.1126, 143.465, 258.741, 497.413", \
            "33.2735, 43.4723, 59.1776, 87.75, 143.401, 258.789, 497.356", \
            "33.3253, 43.5391, 59.1459, 88.1294, 143.477, 258.757, 497.413", \
            "33.2073, 43.3944, 59.143, 88.2139, 143.462, 258.751, 497.409", \
            "33.1509, 43.3728, 59.3104, 88.0775, 143.521, 258.77, 497.418", \
            "33.5381, 43.7358, 59.3054, 87.9375, 143.27, 258.709, 497.391" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.437783;
      rise_capacitance : 0.437783;
      rise_capacitance_range (0.437146, 0.437783);
      fall_capacitance : 0.430275;
      fall_capacitance_range (0.428492, 0.430275);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.507138;
      rise_capacitance : 0.507138;
      rise_capacitance_range (0.465143, 0.507138);
      fall_capacitance : 0.50076;
      fall_capacitance_range (0.405681, 0.50076);
      max_transition : 320;
    }
  }
}
