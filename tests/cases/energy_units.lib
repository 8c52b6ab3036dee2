library (energy_units) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("96.6, 174");
    index_2 ("1, 23.4");
  }
  cell (energy_latch) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "D";
        rise_power (POWER_2x2) {
          values ("48, 50", "31, 32");
        }
        fall_power (POWER_2x2) {
          values ("38, 40", "61, 62");
        }
      }
    }
  }
}
