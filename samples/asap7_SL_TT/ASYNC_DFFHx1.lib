/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_SL.sp (extracted) of ASAP7 SL, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
  Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed.
*/
library (igra_asap7_SL_TT_ASYNC_DFFHx1) {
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

  cell (ASYNC_DFFHx1_ASAP7_75t_SL) {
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
      clear : "RESET";
      preset : "SET";
      clear_preset_var1 : H;
      clear_preset_var2 : H;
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
            "17.5611, 20.5062, 25.6011, 34.5921, 51.6129, 85.3045, 152.575", \
            "18.3185, 21.2674, 26.3659, 35.3487, 52.3965, 86.0889, 153.336", \
            "19.313, 22.2568, 27.3539, 36.331, 53.3807, 87.0574, 154.288", \
            "20.5291, 23.4768, 28.5729, 37.5238, 54.5258, 88.2705, 155.54", \
            "21.8657, 24.8036, 29.8951, 38.8466, 55.8564, 89.5381, 156.854", \
            "22.8277, 25.7571, 30.8393, 39.8049, 56.8265, 90.5243, 157.776", \
            "22.3595, 25.2739, 30.3447, 39.2733, 56.2728, 90.0157, 157.249" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.47692, 14.3781, 23.6565, 41.8233, 79.1881, 154.64, 306.948", \
            "9.44747, 14.3763, 23.5865, 41.61, 79.2075, 154.662, 306.949", \
            "9.46058, 14.3591, 23.5439, 41.7967, 79.1995, 154.496, 306.974", \
            "9.42368, 14.3001, 23.6676, 42.1195, 79.0173, 154.643, 306.943", \
            "9.45284, 14.3478, 23.7173, 41.8112, 79.0648, 154.557, 306.959", \
            "9.50052, 14.2504, 23.6292, 41.6457, 78.9427, 154.585, 306.904", \
            "9.47917, 14.2673, 23.4562, 42.3222, 79.1606, 154.5, 306.933" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.1628, 20.1117, 24.9702, 33.1535, 48.1045, 77.2269, 135.16", \
            "18.1002, 21.0488, 25.907, 34.0965, 49.0384, 78.1662, 136.1", \
            "19.3319, 22.2725, 27.1268, 35.3255, 50.2505, 79.3151, 137.304", \
            "20.8551, 23.7986, 28.6513, 36.797, 51.7846, 80.8979, 138.832", \
            "22.6615, 25.6021, 30.4673, 38.6342, 53.558, 82.6913, 140.666", \
            "24.3677, 27.3073, 32.1827, 40.3908, 55.349, 84.4568, 142.412", \
            "25.1234, 28.0751, 32.9737, 41.2158, 56.1833, 85.328, 143.297" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.19973, 13.3289, 20.8346, 35.5124, 65.011, 125.287, 247.644", \
            "9.20258, 13.2518, 20.859, 35.5065, 65.0641, 125.33, 247.639", \
            "9.24106, 13.3279, 20.8515, 35.4555, 65.3315, 125.44, 247.585", \
            "9.22258, 13.2417, 20.6169, 35.4466, 64.8422, 125.271, 247.65", \
            "9.29264, 13.3179, 20.7844, 35.3507, 64.9243, 125.22, 247.658", \
            "9.48116, 13.4719, 21.1029, 35.3734, 65.0627, 125.408, 247.572", \
            "9.83326, 13.7912, 21.3149, 35.7646, 65.1636, 125.647, 247.777" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        when : "!CLK * !D * !SET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4266, 23.0664, 27.4825, 35.2671, 50.0021, 79.0837, 137.016", \
            "21.2284, 23.8651, 28.2805, 36.0724, 50.8011, 79.8804, 137.815", \
            "22.4569, 25.0912, 29.5051, 37.2968, 52.0307, 81.044, 139.028", \
            "24.4397, 27.0546, 31.4448, 39.2052, 53.9679, 83.0031, 140.965", \
            "27.6795, 30.3111, 34.7254, 42.5099, 57.1875, 86.2966, 144.274", \
            "32.9422, 35.5966, 40.0297, 47.8418, 62.5703, 91.6452, 149.59", \
            "41.3515, 44.0114, 48.4521, 56.2455, 71.0085, 100.017, 158.006" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.32348, 12.0945, 19.3465, 34.0355, 63.7801, 124.736, 247.361", \
            "8.31454, 12.0953, 19.3505, 33.9994, 63.7803, 124.699, 247.36", \
            "8.31155, 12.0666, 19.4216, 34.0645, 64.2759, 124.822, 247.293", \
            "8.30366, 11.9911, 19.245, 33.983, 64.0696, 124.798, 247.34", \
            "8.42904, 12.1235, 19.3537, 33.9778, 63.9143, 124.777, 247.361", \
            "8.54986, 12.326, 19.5926, 34.1651, 63.7659, 124.724, 247.319", \
            "8.75348, 12.5198, 19.6815, 34.1805, 64.2027, 124.803, 247.273" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        when : "!CLK * D * !SET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4232, 23.0665, 27.4865, 35.2907, 50.0107, 79.0797, 137.013", \
            "21.2255, 23.8634, 28.2799, 36.0729, 50.801, 79.8761, 137.809", \
            "22.4558, 25.0907, 29.5041, 37.2979, 52.0311, 81.0486, 139.038", \
            "24.4399, 27.0554, 31.4472, 39.2287, 53.9515, 83.0323, 140.994", \
            "27.6765, 30.307, 34.7218, 42.5042, 57.1893, 86.292, 144.261", \
            "32.95, 35.5998, 40.0317, 47.849, 62.5739, 91.6431, 149.586", \
            "41.3521, 44.0121, 48.4532, 56.2469, 71.0094, 100.016, 158.003" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.31624, 12.0908, 19.4444, 34.0451, 63.9406, 124.646, 247.352", \
            "8.3091, 12.0474, 19.3608, 33.9959, 63.7705, 124.633, 247.352", \
            "8.3131, 12.1025, 19.4026, 34.0605, 64.2825, 124.839, 247.226", \
            "8.30083, 11.9841, 19.1776, 33.8243, 64.2773, 124.872, 247.264", \
            "8.42649, 12.1221, 19.3503, 33.9769, 63.908, 124.675, 247.366", \
            "8.54411, 12.3246, 19.594, 34.1633, 63.7636, 124.719, 247.308", \
            "8.75041, 12.5172, 19.6811, 34.1794, 64.2004, 124.799, 247.264" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        when : "CLK * !SET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4531, 23.2169, 27.8095, 35.8115, 50.6954, 79.7919, 137.725", \
            "20.7664, 23.5261, 28.1241, 36.1329, 51.0022, 80.1114, 138.032", \
            "20.974, 23.7267, 28.324, 36.3381, 51.2009, 80.312, 138.252", \
            "20.6663, 23.4205, 27.997, 35.9567, 50.859, 80.006, 137.959", \
            "18.6838, 21.4585, 26.0735, 34.1474, 48.9897, 78.0551, 136.091", \
            "12.5023, 15.3337, 19.9964, 28.0548, 42.9954, 72.0087, 129.987", \
            "-2.91155, -0.0393489, 4.66738, 12.7427, 27.6345, 56.6981, 114.707" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.6874, 12.5732, 20.0647, 34.8221, 64.5817, 125.018, 247.6", \
            "8.666, 12.5457, 20.1399, 34.8347, 64.4961, 125.141, 247.597", \
            "8.70597, 12.5882, 20.1774, 34.8417, 64.8652, 125.268, 247.49", \
            "8.74556, 12.5611, 19.9061, 34.608, 64.7392, 125.248, 247.619", \
            "9.16148, 12.9463, 20.3214, 34.9183, 64.4481, 125.307, 247.559", \
            "9.50538, 13.3916, 20.6473, 35.0547, 64.9972, 125.388, 247.549", \
            "9.75141, 13.5801, 20.9161, 35.1794, 64.839, 125.272, 247.545" \
          );
        }

      }
      timing () {
        related_pin : "RESET";
        timing_type : clear;
        timing_sense : negative_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.4531, 23.2169, 27.8095, 35.8115, 50.6954, 79.7919, 137.725", \
            "21.2284, 23.8651, 28.2805, 36.1329, 51.0022, 80.1114, 138.032", \
            "22.4569, 25.0912, 29.5051, 37.2979, 52.0311, 81.0486, 139.038", \
            "24.4399, 27.0554, 31.4472, 39.2287, 53.9679, 83.0323, 140.994", \
            "27.6795, 30.3111, 34.7254, 42.5099, 57.1893, 86.2966, 144.274", \
            "32.95, 35.5998, 40.0317, 47.849, 62.5739, 91.6452, 149.59", \
            "41.3521, 44.0121, 48.4532, 56.2469, 71.0094, 100.017, 158.006" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.6874, 12.5732, 20.0647, 34.8221, 64.5817, 125.018, 247.6", \
            "8.666, 12.5457, 20.1399, 34.8347, 64.4961, 125.141, 247.597", \
            "8.70597, 12.5882, 20.1774, 34.8417, 64.8652, 125.268, 247.49", \
            "8.74556, 12.5611, 19.9061, 34.608, 64.7392, 125.248, 247.619", \
            "9.16148, 12.9463, 20.3214, 34.9183, 64.4481, 125.307, 247.559", \
            "9.50538, 13.3916, 20.6473, 35.0547, 64.9972, 125.388, 247.549", \
            "9.75141, 13.5801, 20.9161, 35.1794, 64.839, 125.272, 247.545" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7477, 14.37, 18.9121, 27.4344, 44.4031, 77.9805, 145.224", \
            "12.2822, 14.8875, 19.4181, 27.9147, 44.7788, 78.5002, 145.713", \
            "13.1821, 15.7812, 20.3002, 28.8125, 45.7467, 79.2882, 146.576", \
            "14.3885, 16.9831, 21.4598, 29.9199, 46.8438, 80.4606, 147.7", \
            "15.519, 18.0822, 22.5062, 30.8953, 47.6849, 81.2884, 148.495", \
            "15.4987, 17.9832, 22.2794, 30.5168, 47.0968, 80.6124, 147.824", \
            "12.0539, 14.4271, 18.5726, 26.5502, 42.8782, 76.1681, 143.205" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.11664, 12.5936, 21.4829, 40.1554, 77.8374, 153.858, 306.381", \
            "8.13258, 12.6078, 21.6311, 39.8663, 77.5345, 153.798, 306.424", \
            "8.42535, 12.7673, 21.4941, 40.2064, 77.9075, 153.785, 306.446", \
            "9.05279, 13.2358, 21.8935, 40.2178, 77.786, 153.895, 306.37", \
            "10.1507, 14.1341, 22.3615, 40.3709, 77.8727, 153.763, 306.494", \
            "11.8492, 15.5379, 23.4509, 41.0262, 77.8609, 153.931, 306.448", \
            "14.1695, 17.5134, 24.6457, 41.2584, 78.1692, 154.041, 306.529" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.1308, 13.5887, 18.019, 26.5688, 43.458, 77.1653, 144.398", \
            "11.6403, 14.0785, 18.5171, 27.0315, 43.9491, 77.6123, 144.861", \
            "12.4475, 14.894, 19.3339, 27.8878, 44.8233, 78.4343, 145.712", \
            "13.4596, 15.9826, 20.457, 28.9911, 45.9235, 79.5958, 146.852", \
            "14.3205, 16.9474, 21.5985, 30.2736, 47.2723, 80.9626, 148.208", \
            "14.1598, 17.0066, 21.9064, 30.9382, 48.3679, 82.3941, 149.719", \
            "11.139, 14.334, 19.6892, 29.2857, 47.5922, 82.8792, 150.963" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.52477, 12.0299, 21.0976, 40.0459, 77.751, 153.932, 306.479", \
            "7.56688, 11.9554, 21.1995, 39.6066, 77.7811, 153.752, 306.549", \
            "7.79442, 12.2863, 21.3702, 40.1199, 77.9363, 153.824, 306.541", \
            "8.47818, 12.7968, 21.6874, 40.4951, 77.992, 153.865, 306.579", \
            "9.80071, 14.1283, 22.9144, 41.0945, 78.5283, 154.211, 306.729", \
            "12.1305, 16.5331, 25.3751, 43.8186, 80.3651, 155.831, 307.499", \
            "16.5514, 21.0457, 29.898, 47.9951, 85.0791, 160.207, 310.986" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7895, 14.4106, 18.9524, 27.4773, 44.4127, 78.0059, 145.243", \
            "12.3082, 14.9134, 19.4422, 27.9581, 44.8712, 78.4883, 145.731", \
            "13.1995, 15.7974, 20.3151, 28.8268, 45.7679, 79.3097, 146.593", \
            "14.4062, 16.9985, 21.4719, 29.9342, 46.8191, 80.4363, 147.698", \
            "15.5314, 18.094, 22.5146, 30.9069, 47.6928, 81.2693, 148.501", \
            "15.5287, 18.0073, 22.3042, 30.5304, 47.1224, 80.6384, 147.849", \
            "12.0642, 14.4391, 18.58, 26.5481, 42.8853, 76.1652, 143.202" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.11918, 12.5938, 21.4961, 40.1469, 77.8573, 153.668, 306.455", \
            "8.12337, 12.6258, 21.6427, 40.0881, 77.6058, 153.834, 306.436", \
            "8.41647, 12.7759, 21.4774, 40.2061, 77.9113, 153.796, 306.443", \
            "9.047, 13.2316, 21.8907, 40.2738, 77.8628, 153.745, 306.469", \
            "10.1604, 14.1287, 22.372, 40.3691, 77.7945, 153.88, 306.484", \
            "11.8588, 15.523, 23.4827, 41.036, 77.8578, 153.938, 306.435", \
            "14.1782, 17.4955, 24.627, 41.2578, 78.1685, 154.041, 306.53" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.195, 13.6478, 18.0826, 26.6289, 43.5782, 77.1859, 144.456", \
            "11.6843, 14.1259, 18.5617, 27.0892, 44.0395, 77.6405, 144.918", \
            "12.4744, 14.9193, 19.3584, 27.9138, 44.842, 78.4685, 145.729", \
            "13.4803, 16.0014, 20.4715, 29.019, 45.9443, 79.615, 146.864", \
            "14.3345, 16.9669, 21.6123, 30.2841, 47.2968, 80.9883, 148.209", \
            "14.17, 17.0294, 21.9391, 30.9537, 48.3908, 82.4072, 149.73", \
            "11.1376, 14.3707, 19.7396, 29.3139, 47.5958, 82.9142, 150.995" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.52716, 12.0149, 21.151, 39.9892, 77.9033, 153.939, 306.505", \
            "7.52783, 12.0459, 21.1744, 40.0273, 77.8853, 153.927, 306.509", \
            "7.78668, 12.2401, 21.343, 40.1268, 77.9167, 153.804, 306.529", \
            "8.45936, 12.7979, 21.6933, 40.0117, 77.971, 153.847, 306.58", \
            "9.79992, 14.0993, 22.823, 41.0984, 78.4905, 154.288, 306.726", \
            "12.1188, 16.5447, 25.3748, 43.8244, 80.404, 155.821, 307.51", \
            "16.5797, 20.8999, 29.7559, 47.9356, 85.0542, 160.197, 310.98" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * !RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6868, 15.5693, 20.5032, 29.2809, 46.2289, 79.9475, 147.189", \
            "13.5962, 16.464, 21.3877, 30.1602, 47.0987, 80.812, 148.076", \
            "14.841, 17.6663, 22.5557, 31.314, 48.2549, 81.9931, 149.233", \
            "16.4669, 19.2255, 24.0324, 32.7231, 49.6612, 83.3663, 150.604", \
            "18.3273, 21.155, 25.9813, 34.6742, 51.5139, 85.2284, 152.459", \
            "19.8214, 22.8375, 27.7698, 36.4258, 53.1722, 86.7228, 153.962", \
            "19.5048, 22.8753, 28.0088, 36.5706, 53.0591, 86.4074, 153.489" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.78529, 13.5158, 22.7214, 41.1466, 78.543, 154.089, 306.683", \
            "8.79732, 13.5458, 22.7244, 41.1749, 78.4764, 154.057, 306.701", \
            "8.88153, 13.6135, 22.7216, 41.0667, 78.5257, 154.219, 306.637", \
            "9.18188, 13.7932, 22.7444, 41.0167, 78.3101, 154.224, 306.618", \
            "10.2078, 14.7132, 23.4138, 41.3436, 78.2414, 154.235, 306.675", \
            "12.3295, 16.626, 24.9676, 42.3135, 78.8194, 154.164, 306.729", \
            "16.0111, 20.1068, 27.8645, 44.6229, 79.7271, 154.601, 306.739" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * RESET";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.76, 14.2519, 18.709, 27.2388, 44.2149, 77.7838, 145.053", \
            "12.6509, 15.1284, 19.5825, 28.1068, 45.0551, 78.6418, 145.917", \
            "13.8665, 16.3365, 20.8048, 29.3466, 46.3036, 79.8913, 147.147", \
            "15.3727, 17.8763, 22.3542, 30.8645, 47.7845, 81.446, 148.668", \
            "16.9659, 19.5527, 24.1104, 32.6727, 49.5293, 83.2558, 150.475", \
            "17.9875, 20.7351, 25.4719, 34.204, 51.2669, 85.052, 152.322", \
            "17.0691, 20.135, 25.223, 34.2169, 51.6765, 86.0889, 153.696" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.73616, 12.2656, 21.1918, 40.1351, 78.0445, 154.098, 306.698", \
            "7.77691, 12.2027, 21.277, 39.9442, 77.9125, 154.067, 306.683", \
            "7.91845, 12.3619, 21.5235, 40.197, 77.9974, 154.092, 306.639", \
            "8.39983, 12.7177, 21.7384, 40.3806, 77.985, 153.974, 306.722", \
            "9.42107, 13.7408, 22.4739, 40.8541, 78.0528, 154.211, 306.775", \
            "11.2995, 15.7144, 24.367, 42.6116, 79.235, 154.892, 307.171", \
            "14.7766, 19.0486, 27.934, 45.6763, 82.1785, 157.433, 308.905" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6868, 15.5693, 20.5032, 29.2809, 46.2289, 79.9475, 147.189", \
            "13.5962, 16.464, 21.3877, 30.1602, 47.0987, 80.812, 148.076", \
            "14.841, 17.6663, 22.5557, 31.314, 48.2549, 81.9931, 149.233", \
            "16.4669, 19.2255, 24.0324, 32.7231, 49.6612, 83.3663, 150.604", \
            "18.3273, 21.155, 25.9813, 34.6742, 51.5139, 85.2284, 152.459", \
            "19.8214, 22.8375, 27.7698, 36.4258, 53.1722, 86.7228, 153.962", \
            "19.5048, 22.8753, 28.0088, 36.5706, 53.0591, 86.4074, 153.696" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.78529, 13.5158, 22.7214, 41.1466, 78.543, 154.098, 306.698", \
            "8.79732, 13.5458, 22.7244, 41.1749, 78.4764, 154.067, 306.701", \
            "8.88153, 13.6135, 22.7216, 41.0667, 78.5257, 154.219, 306.639", \
            "9.18188, 13.7932, 22.7444, 41.0167, 78.3101, 154.224, 306.722", \
            "10.2078, 14.7132, 23.4138, 41.3436, 78.5283, 154.288, 306.775", \
            "12.3295, 16.626, 25.3751, 43.8244, 80.404, 155.831, 307.51", \
            "16.5797, 21.0457, 29.898, 47.9951, 85.0791, 160.207, 310.986" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5888, 18.2251, 22.6379, 30.4239, 45.1434, 74.2644, 132.2", \
            "15.9658, 18.596, 23.0101, 30.8014, 45.5508, 74.6388, 132.577", \
            "16.8844, 19.5232, 23.9542, 31.7398, 46.4648, 75.5543, 133.505", \
            "19.0774, 21.7821, 26.2676, 34.1138, 48.8743, 78.0008, 135.941", \
            "23.6332, 26.4844, 31.198, 39.224, 54.0697, 83.2084, 141.159", \
            "31.5319, 34.7031, 39.8781, 48.5338, 63.9435, 93.2706, 151.338", \
            "44.5657, 48.2252, 54.1445, 63.8962, 80.8767, 111.729, 170.498" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.30026, 12.0994, 19.4079, 34.0425, 64.0742, 124.73, 247.356", \
            "8.29471, 12.1016, 19.3916, 34.0521, 63.7898, 124.748, 247.356", \
            "8.65382, 12.3284, 19.6448, 34.1651, 64.3471, 124.851, 247.339", \
            "9.2534, 12.9603, 20.0442, 34.3945, 64.5941, 124.931, 247.375", \
            "10.7958, 14.4145, 21.4567, 35.4931, 64.9091, 125.151, 247.558", \
            "13.6119, 17.5095, 24.5481, 38.5969, 67.2298, 126.849, 248.184", \
            "18.2482, 22.3774, 29.7441, 44.5782, 73.4979, 131.912, 251.933" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * RESET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5322, 18.1679, 22.5808, 30.3909, 45.117, 74.1931, 132.123", \
            "15.9146, 18.5461, 22.9573, 30.7624, 45.5026, 74.58, 132.512", \
            "16.8801, 19.5198, 23.9465, 31.7433, 46.4394, 75.5396, 133.464", \
            "19.0889, 21.7939, 26.2826, 34.1243, 48.9139, 78.0069, 135.918", \
            "23.6815, 26.5139, 31.2363, 39.268, 54.1101, 83.2159, 141.181", \
            "31.5772, 34.7596, 39.9379, 48.5845, 63.9931, 93.3237, 151.392", \
            "44.6509, 48.314, 54.2222, 63.9749, 80.9604, 111.813, 170.579" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.30414, 12.0953, 19.4128, 34.0692, 63.9146, 124.584, 247.352", \
            "8.31064, 12.1088, 19.3748, 33.9324, 64.2361, 124.694, 247.348", \
            "8.62543, 12.3805, 19.5449, 34.1004, 64.0845, 124.647, 247.354", \
            "9.26845, 12.9465, 19.9863, 34.4412, 64.5889, 124.834, 247.386", \
            "10.7631, 14.4551, 21.4483, 35.4868, 64.6888, 125.231, 247.499", \
            "13.7192, 17.3672, 24.4673, 38.6283, 67.2054, 126.838, 248.196", \
            "18.1606, 22.2003, 29.6177, 44.5226, 73.3535, 131.863, 251.875" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * RESET";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.9024, 17.6552, 22.2431, 30.2556, 45.1394, 74.2407, 132.181", \
            "15.6113, 18.3619, 22.951, 30.9604, 45.8313, 74.9661, 132.914", \
            "17.0924, 19.8645, 24.4821, 32.5006, 47.3919, 76.5001, 134.442", \
            "19.7734, 22.6097, 27.2886, 35.3644, 50.3188, 79.3914, 137.379", \
            "24.4566, 27.3984, 32.2941, 40.5571, 55.5861, 84.7545, 142.706", \
            "32.0303, 35.2567, 40.5314, 49.3172, 64.8693, 94.249, 152.252", \
            "44.2302, 47.8689, 53.6887, 63.3833, 80.2348, 110.865, 169.512" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.69486, 12.5986, 20.0904, 34.8467, 64.83, 125.121, 247.596", \
            "8.75058, 12.6234, 20.1061, 34.8302, 64.9441, 125.269, 247.514", \
            "9.0615, 12.904, 20.2841, 34.9743, 64.5915, 125.11, 247.603", \
            "9.63598, 13.4062, 20.7022, 35.3322, 65.1573, 125.437, 247.511", \
            "10.9432, 14.7533, 21.9077, 36.167, 65.544, 125.632, 247.773", \
            "13.3787, 17.2336, 24.4415, 38.8211, 67.5454, 127.038, 248.274", \
            "17.0495, 21.1908, 28.7817, 43.4187, 72.5843, 131.291, 251.378" \
          );
        }

      }
      timing () {
        related_pin : "SET";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.5888, 18.2251, 22.6379, 30.4239, 45.1434, 74.2644, 132.2", \
            "15.9658, 18.596, 23.0101, 30.9604, 45.8313, 74.9661, 132.914", \
            "17.0924, 19.8645, 24.4821, 32.5006, 47.3919, 76.5001, 134.442", \
            "19.7734, 22.6097, 27.2886, 35.3644, 50.3188, 79.3914, 137.379", \
            "24.4566, 27.3984, 32.2941, 40.5571, 55.5861, 84.7545, 142.706", \
            "32.0303, 35.2567, 40.5314, 49.3172, 64.8693, 94.249, 152.252", \
            "44.6509, 48.314, 54.2222, 63.9749, 80.9604, 111.813, 170.579" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.69486, 12.5986, 20.0904, 34.8467, 64.83, 125.121, 247.596", \
            "8.75058, 12.6234, 20.1061, 34.8302, 64.9441, 125.269, 247.514", \
            "9.0615, 12.904, 20.2841, 34.9743, 64.5915, 125.11, 247.603", \
            "9.63598, 13.4062, 20.7022, 35.3322, 65.1573, 125.437, 247.511", \
            "10.9432, 14.7533, 21.9077, 36.167, 65.544, 125.632, 247.773", \
            "13.7192, 17.5095, 24.5481, 38.8211, 67.5454, 127.038, 248.274", \
            "18.2482, 22.3774, 29.7441, 44.5782, 73.4979, 131.912, 251.933" \
          );
        }

      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.247557;
      rise_capacitance : 0.247557;
      rise_capacitance_range (0.246996, 0.247557);
      fall_capacitance : 0.247499;
      fall_capacitance_range (0.246999, 0.247499);
      max_transition : 320;
      clock : true;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.365193;
      rise_capacitance : 0.365193;
      rise_capacitance_range (0.300903, 0.365193);
      fall_capacitance : 0.36461;
      fall_capacitance_range (0.300186, 0.36461);
      max_transition : 320;
    }
    pin (RESET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.364401;
      rise_capacitance : 0.36388;
      rise_capacitance_range (0.31417, 0.36388);
      fall_capacitance : 0.364401;
      fall_capacitance_range (0.302013, 0.364401);
      max_transition : 320;
    }
    pin (SET) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.487164;
      rise_capacitance : 0.485333;
      rise_capacitance_range (0.403067, 0.485333);
      fall_capacitance : 0.487164;
      fall_capacitance_range (0.403967, 0.487164);
      max_transition : 320;
    }
  }
}
