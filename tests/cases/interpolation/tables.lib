/*
  Written for Igra's tests (tests/unit/test_bite_interpolation.py): one inverter whose every
  table is 4 slews (index_1) by 3 loads (index_2), both unequally spaced, all twelve values distinct
  and no plane through them, so index_1 read as index_2, rows read as columns or an extrapolation
  taken for an interpolation gives other numbers. The driver waveform's rows are not proportional to
  their transitions, and the input thresholds lie in different intervals of its voltage axis (rise
  80 %: the last; fall 60 %: done 40 %, the second). No value was measured.
*/
library (interpolation_tables) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 60;
  input_threshold_pct_rise : 80;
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
  lu_table_template (delay_template_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 11, 37, 96");
    index_2 ("0.6, 2.3, 8.1");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000, 2000");
    index_2 ("0, 1, 2, 3, 4");
  }
  normalized_driver_waveform (waveform_template_name) {
    index_1 ("3, 14, 50");
    index_2 ("0, 0.2, 0.45, 0.7, 1");
    values ( \
      "0.05, 1.4, 3.2, 5.3, 8.9", \
      "0.15, 3.1, 8.4, 14.9, 27.3", \
      "0.45, 10.6, 27.9, 52.4, 95.1" \
    );
  }

  cell (TBLINVx1) {
    area : 0.05;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_4x3) {
          index_1 ("4, 11, 37, 96");
          index_2 ("0.6, 2.3, 8.1");
          values ( \
            "6.1, 9.7, 21.3", \
            "8.4, 12.9, 25.8", \
            "15.2, 20.6, 35.9", \
            "27.5, 34.8, 53.4" \
          );
        }
        rise_transition (delay_template_4x3) {
          index_1 ("4, 11, 37, 96");
          index_2 ("0.6, 2.3, 8.1");
          values ( \
            "5.3, 11.8, 33.6", \
            "7.9, 13.1, 35.2", \
            "18.7, 22.4, 41.9", \
            "42.6, 45.3, 58.1" \
          );
        }
        cell_fall (delay_template_4x3) {
          index_1 ("4, 11, 37, 96");
          index_2 ("0.6, 2.3, 8.1");
          values ( \
            "5.2, 8.3, 17.9", \
            "7.6, 11.1, 21.4", \
            "13.8, 18.2, 29.7", \
            "24.9, 30.3, 44.6" \
          );
        }
        fall_transition (delay_template_4x3) {
          index_1 ("4, 11, 37, 96");
          index_2 ("0.6, 2.3, 8.1");
          values ( \
            "4.4, 9.6, 27.1", \
            "6.8, 11.2, 28.9", \
            "16.1, 19.5, 35.4", \
            "37.2, 39.8, 50.7" \
          );
        }
      }
    }
  }
}
