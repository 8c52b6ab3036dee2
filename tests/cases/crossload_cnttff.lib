library (crossload_cnttff) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (sw_cnttff_1) {
    area : 40;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.63, 0.67, 0.70", \
            "0.68, 0.715, 0.74", \
            "0.71, 0.74, 0.77" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.03, 0.09, 0.13", \
            "0.03, 0.09, 0.13", \
            "0.03, 0.09, 0.13" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.53, 0.57, 0.60", \
            "0.58, 0.614, 0.64", \
            "0.61, 0.64, 0.67" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.02, 0.06, 0.09", \
            "0.02, 0.06, 0.09", \
            "0.02, 0.06, 0.09" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "3.7, 3.75, 3.78", \
            "3.7, 3.75, 3.78", \
            "3.7, 3.75, 3.78" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      min_capacitance : 0.001;
      max_capacitance : 0.25;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.59, 0.68, 0.74", \
            "0.65, 0.72, 0.78", \
            "0.70, 0.77, 0.83" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.69, 0.78, 0.85", \
            "0.75, 0.824, 0.88", \
            "0.80, 0.87, 0.93" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.021;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.006;
    }
  }
}
