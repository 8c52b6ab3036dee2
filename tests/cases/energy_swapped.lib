library (energy_swapped) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  power_lut_template (POWER_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.001, 0.0234, 0.039");
    index_2 ("0.0966, 0.174, 0.3294");
  }
  cell (energy_latch) {
    area : 10;
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_3x3) {
          index_1 ("0.001, 0.0234, 0.039");
          index_2 ("0.0966, 0.174, 0.3294");
          values ( \
            "0.09, 0.09, 0.09", \
            "0.09, 0.09, 0.09", \
            "0.09, 0.09, 0.09" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.001, 0.0234, 0.039");
          index_2 ("0.0966, 0.174, 0.3294");
          values ( \
            "0.08, 0.08, 0.08", \
            "0.08, 0.08, 0.08", \
            "0.08, 0.08, 0.08" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_3x3) {
          index_1 ("0.001, 0.0234, 0.039");
          index_2 ("0.0966, 0.174, 0.3294");
          values ( \
            "0.048, 0.031, 0.021", \
            "0.05, 0.032, 0.022", \
            "0.052, 0.033, 0.023" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.001, 0.0234, 0.039");
          index_2 ("0.0966, 0.174, 0.3294");
          values ( \
            "0.038, 0.061, 0.071", \
            "0.04, 0.062, 0.072", \
            "0.042, 0.063, 0.073" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
