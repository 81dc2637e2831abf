/* =============================================================================
   axes_cells.lib      Two made-up cells on index axes of their own
   ============================================================================= */

library (axes_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.6);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 30;
  nom_voltage : 0.6;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (made_up) {
    process : 1;
    temperature : 30;
    voltage : 0.6;
  }
  default_operating_conditions : made_up;
  lu_table_template (setup_hold_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("4, 8, 16");
    index_2 ("4, 8, 16");
  }
  lu_table_template (clock_to_q_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 8, 16");
    index_2 ("0.5, 1, 2");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("4, 8, 16");
  }
  power_lut_template (input_energy_3) {
    variable_1 : input_transition_time;
    index_1 ("4, 8, 16");
  }
  power_lut_template (output_energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 8, 16");
    index_2 ("0.5, 1, 2");
  }
  normalized_driver_waveform (driver_shape) {
    index_1 ("4, 8, 16");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 2, 5", \
      "0, 4, 10", \
      "0, 8, 20" \
    );
  }
  cell (SMALLx1) {
    area : 0.1;
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        rise_power (input_energy_3) {
          index_1 ("4, 8, 16");
          values ("0.11, 0.12, 0.13");
        }
        fall_power (input_energy_3) {
          index_1 ("4, 8, 16");
          values ("0.21, 0.22, 0.23");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("4, 8, 16");
          values ("31, 32, 33");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        rise_power (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (setup_hold_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("4, 8, 16");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clock_to_q_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("0.5, 1, 2");
          values ("10, 11, 12", "13, 14, 15", "16, 17, 18");
        }
        rise_transition (clock_to_q_3x3) {
          index_1 ("4, 8, 16");
          values ("5, 6, 7", "5, 6, 7", "5, 6, 7");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (output_energy_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("0.5, 1, 2");
          values ("0.4, 0.5, 0.6", "0.4, 0.5, 0.6", "0.4, 0.5, 0.6");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (LARGEx2) {
    area : 0.2;
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        rise_power (input_energy_3) {
          values ("0.31, 0.32, 0.33");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clock_to_q_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("1, 2, 4");
          values ("20, 21, 22", "23, 24, 25", "26, 27, 28");
        }
        rise_transition (clock_to_q_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("1, 2, 4");
          values ("8, 9, 10", "8, 9, 10", "8, 9, 10");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (output_energy_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("1, 2, 4");
          values ("0.7, 0.8, 0.9", "0.7, 0.8, 0.9", "0.7, 0.8, 0.9");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (clock_to_q_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("1, 2, 4");
          values ("19, 20, 21", "22, 23, 24", "25, 26, 27");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
