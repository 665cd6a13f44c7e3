/*
  Written by Igra from the transistor netlist asap7sc7p5t_28_R.sp (extracted) of ASAP7 R, corner TT.
  Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, 7nm_TT.pm); none is copied from a shipped library.
  Inputs driven with the normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise.
  Units, trip points, table templates, PVT and driver waveform follow asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib.
  A timing group without `when` over several conditions holds the worst of the conditional tables.
*/
library (igra_asap7_R_TT_XNOR2xp5) {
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

  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.13122;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      function : "(A * B) + (!A * !B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1395, 14.113, 19.9577, 31.5187, 54.5335, 100.39, 192.091", \
            "12.5276, 15.5185, 21.3828, 32.9659, 56.0185, 101.845, 193.565", \
            "15.1949, 18.2692, 24.1559, 35.7748, 58.8299, 104.715, 196.433", \
            "19.1839, 22.8854, 29.4859, 41.2952, 64.4335, 110.355, 202.111", \
            "24.8798, 29.5519, 37.6864, 51.544, 75.5158, 121.607, 213.408", \
            "32.6433, 38.8831, 49.4348, 66.8189, 95.4647, 143.931, 235.956", \
            "43.433, 51.6639, 65.6518, 88.5284, 124.771, 183.127, 280.709" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.1019, 22.2924, 34.704, 59.4882, 108.512, 206.894, 403.71", \
            "16.3035, 22.5084, 34.6973, 59.3083, 108.54, 206.856, 403.753", \
            "17.8472, 23.6877, 35.4587, 59.7805, 108.494, 206.893, 403.769", \
            "21.5942, 27.1898, 38.4499, 61.9072, 109.509, 206.791, 403.795", \
            "28.1926, 34.6271, 45.9607, 68.4774, 114.237, 209.218, 403.917", \
            "38.858, 46.5927, 59.5534, 83.7873, 128.005, 219.205, 408.997", \
            "55.0466, 64.9218, 81.1141, 109.684, 158.545, 247.53, 429.527" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.07896, 11.3741, 15.8444, 24.632, 42.0465, 76.6404, 145.781", \
            "10.3831, 12.6896, 17.1755, 25.9706, 43.4217, 78.0467, 147.188", \
            "12.6423, 15.1521, 19.724, 28.5675, 46.0555, 80.7041, 149.863", \
            "16.0808, 19.0847, 24.391, 33.7443, 51.2684, 86.0373, 155.222", \
            "21.0853, 24.9744, 31.5679, 42.6647, 61.6954, 96.6658, 165.947", \
            "27.7428, 33.0772, 41.9586, 56.1629, 79.082, 117.538, 187.352", \
            "36.3395, 43.7096, 55.9098, 75.314, 105.109, 151.795, 229.148" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2133, 16.7057, 25.8803, 44.0313, 79.6703, 151.561, 294.946", \
            "12.6023, 16.9568, 25.8549, 43.8469, 80.0111, 151.418, 295.035", \
            "13.8029, 18.0404, 26.7455, 44.2629, 80.0717, 151.378, 295.027", \
            "16.8454, 21.1745, 29.4634, 46.2196, 81.2761, 151.807, 295.044", \
            "22.268, 27.1487, 35.9732, 52.5508, 85.6604, 154.401, 295.673", \
            "32.0955, 37.6226, 47.7269, 65.9844, 99.0868, 164.628, 301.604", \
            "48.5967, 55.4735, 67.5268, 89.0786, 125.359, 191.666, 322.131" \
          );
        }

      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.1844, 18.0201, 21.2742, 27.3671, 39.2091, 62.5265, 109.183", \
            "17.4549, 19.2927, 22.5671, 28.6788, 40.5467, 63.8395, 110.523", \
            "19.8451, 21.6997, 24.9964, 31.115, 42.9224, 66.3889, 113.013", \
            "23.5432, 25.4443, 28.8383, 35.0617, 46.9658, 70.4049, 117.066", \
            "28.9132, 30.8841, 34.3668, 40.6348, 52.6077, 76.1788, 122.841", \
            "36.0093, 38.1611, 41.8409, 48.1991, 60.1889, 83.7778, 130.579", \
            "44.6172, 47.1428, 51.1886, 57.8734, 69.9584, 93.5232, 140.326" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.41118, 12.4849, 18.5329, 31.3405, 56.4001, 107.194, 208.95", \
            "9.35589, 12.319, 18.6577, 31.3681, 56.1287, 107.18, 208.95", \
            "9.50309, 12.6674, 18.7291, 31.0092, 56.714, 107.187, 208.914", \
            "10.0088, 13.0145, 19.1284, 31.5547, 56.5399, 107.327, 209.008", \
            "10.9658, 13.8588, 19.7917, 31.8345, 57.2711, 107.345, 209.12", \
            "12.7151, 15.5361, 21.1149, 33.0375, 57.5961, 107.966, 209.413", \
            "15.9182, 18.8085, 23.9102, 35.1661, 59.0865, 108.469, 209.728" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.0737, 21.5814, 26.2329, 35.1692, 52.6467, 87.3148, 156.544", \
            "20.8999, 23.4085, 28.061, 36.9815, 54.4982, 89.174, 158.406", \
            "24.5698, 27.0599, 31.7004, 40.6472, 58.1603, 92.9049, 162.144", \
            "30.6374, 33.1641, 37.865, 46.8503, 64.3712, 99.1295, 168.39", \
            "39.2953, 41.9213, 46.6958, 55.6513, 73.2224, 108.031, 177.309", \
            "51.3149, 54.0972, 59.0121, 68.0496, 85.6455, 120.377, 189.72", \
            "67.9211, 71.0539, 76.2954, 85.4833, 102.942, 137.704, 207.024" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.9947, 16.4297, 25.0845, 42.8312, 78.6126, 150.276, 293.841", \
            "12.0281, 16.3275, 25.0823, 43.0507, 78.595, 150.306, 293.847", \
            "12.0354, 16.4427, 25.1355, 43.1893, 78.8238, 150.405, 293.854", \
            "12.7143, 16.9094, 25.4224, 42.9734, 78.9442, 150.46, 293.84", \
            "13.9485, 18.0247, 26.2812, 43.8163, 79.0071, 150.493, 293.929", \
            "16.0721, 20.0043, 27.8977, 44.7576, 79.5642, 150.764, 294.134", \
            "19.1322, 22.8278, 30.7473, 46.864, 80.611, 151.443, 294.402" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.205, 14.2332, 20.1135, 31.7207, 54.7229, 100.622, 192.321", \
            "12.7942, 15.8376, 21.7744, 33.3802, 56.4889, 102.323, 194.058", \
            "16.176, 19.2158, 25.1451, 36.7995, 59.9421, 105.827, 197.56", \
            "21.1404, 25.1861, 31.9901, 43.7179, 66.8159, 112.792, 204.556", \
            "27.8827, 33.2905, 42.364, 57.0118, 80.8242, 126.779, 218.57", \
            "36.9311, 44.201, 56.375, 76.0819, 106.735, 154.949, 246.728", \
            "49.2465, 58.7918, 75.1564, 101.677, 143.067, 205.972, 303.165" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.0082, 22.2681, 34.6309, 59.4477, 108.429, 206.892, 403.745", \
            "16.3519, 22.3857, 34.6135, 58.9261, 108.521, 206.774, 403.788", \
            "18.5986, 24.117, 35.725, 59.5369, 108.497, 206.809, 403.792", \
            "23.9614, 29.2258, 39.6293, 62.2535, 109.453, 206.724, 403.795", \
            "31.5527, 38.3552, 50.2534, 71.8305, 115.943, 209.64, 403.79", \
            "43.246, 52.1032, 67.0616, 91.7521, 135.32, 223.47, 409.994", \
            "60.1973, 71.729, 91.61, 123.172, 174.673, 261.88, 438.479" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.69984, 11.0277, 15.5554, 24.2995, 41.775, 76.3259, 145.477", \
            "9.95419, 12.3227, 16.8648, 25.7691, 43.1808, 77.7929, 146.934", \
            "12.043, 14.6903, 19.346, 28.287, 45.7983, 80.4637, 149.624", \
            "15.1281, 18.3382, 23.8522, 33.3751, 50.9525, 85.7782, 154.992", \
            "19.5527, 23.7604, 30.6771, 42.0648, 61.3027, 96.3304, 165.674", \
            "25.3311, 31.0944, 40.4816, 55.1719, 78.4378, 117.129, 187.04", \
            "32.4697, 40.4827, 53.4918, 73.568, 104.022, 151.117, 228.723" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9162, 15.556, 24.6888, 42.8356, 78.8201, 150.304, 293.734", \
            "11.2557, 15.6476, 24.7493, 42.616, 78.3926, 150.277, 293.8", \
            "12.5395, 16.7186, 25.4651, 43.1379, 78.8038, 150.363, 293.724", \
            "15.7327, 20.1228, 28.1244, 45.1275, 79.8126, 150.533, 293.795", \
            "21.3052, 25.9383, 34.7728, 51.3185, 84.1057, 153.156, 294.29", \
            "30.6153, 36.3582, 46.3302, 64.6525, 97.8737, 163.179, 300.253", \
            "47.2319, 54.1974, 66.5175, 87.5134, 124.203, 190.45, 320.768" \
          );
        }

      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.9743, 17.7782, 20.9829, 26.9668, 38.7125, 61.9475, 108.513", \
            "17.5557, 19.3564, 22.5946, 28.6037, 40.2789, 63.6304, 110.189", \
            "20.6126, 22.4428, 25.72, 31.7887, 43.5533, 66.8617, 113.425", \
            "25.0189, 26.894, 30.2533, 36.461, 48.2705, 71.6911, 118.258", \
            "31.1637, 33.098, 36.4809, 42.7531, 54.5984, 78.0896, 124.742", \
            "39.2487, 41.3348, 44.899, 51.0923, 63.046, 86.4758, 133.271", \
            "49.3182, 51.7674, 55.6245, 62.1154, 74.0155, 97.4414, 144.161" \
          );
        }

        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.25797, 12.3922, 18.826, 31.5381, 56.192, 107.096, 208.875", \
            "9.30354, 12.4614, 18.8742, 31.513, 56.7277, 107.229, 208.896", \
            "9.59436, 12.7235, 19.0752, 31.6682, 56.6314, 107.012, 208.893", \
            "10.0849, 13.0984, 19.4225, 31.4404, 56.8343, 107.335, 209.024", \
            "11.1939, 14.1659, 20.0492, 31.91, 57.3264, 107.449, 209.156", \
            "13.4036, 15.9637, 21.6094, 33.0385, 57.3278, 107.834, 209.425", \
            "16.8938, 19.3601, 24.2656, 35.0597, 58.8032, 108.506, 209.72" \
          );
        }

        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.8544, 21.106, 25.3981, 33.8761, 50.9767, 85.3402, 154.381", \
            "20.5462, 22.8301, 27.168, 35.6858, 52.8099, 87.1552, 156.193", \
            "23.8803, 26.2143, 30.6445, 39.2469, 56.4201, 90.7961, 159.832", \
            "29.2946, 31.6934, 36.2249, 44.9497, 62.1817, 96.6215, 165.622", \
            "37.0852, 39.6336, 44.2977, 53.0892, 70.306, 104.803, 173.797", \
            "47.7835, 50.5327, 55.3929, 64.3494, 81.7242, 116.165, 185.119", \
            "62.4758, 65.5739, 70.7993, 79.9714, 97.4149, 132.025, 200.959" \
          );
        }

        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0564, 17.4107, 26.3095, 44.2834, 80.0557, 151.438, 295.002", \
            "13.1087, 17.5564, 26.2313, 43.9874, 79.6606, 151.53, 294.948", \
            "13.3688, 17.7123, 26.3893, 44.0491, 79.9706, 151.485, 295.048", \
            "13.7791, 18.0789, 26.7449, 44.2769, 80.1466, 151.55, 295.047", \
            "14.5682, 18.6699, 26.9236, 44.6037, 79.8836, 151.295, 294.996", \
            "16.3349, 20.4378, 28.425, 45.3985, 80.1632, 151.498, 294.839", \
            "19.3535, 23.1724, 31.1399, 47.4089, 81.1938, 151.641, 294.854" \
          );
        }

      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.943974;
      rise_capacitance : 0.943974;
      rise_capacitance_range (0.891789, 0.943974);
      fall_capacitance : 0.939151;
      fall_capacitance_range (0.88292, 0.939151);
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.824717;
      rise_capacitance : 0.8195;
      rise_capacitance_range (0.79654, 0.8195);
      fall_capacitance : 0.824717;
      fall_capacitance_range (0.799724, 0.824717);
      max_transition : 320;
    }
  }
}
