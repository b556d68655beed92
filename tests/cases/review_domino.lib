library (review_domino) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;

  /* domino compare bit as the plan describes it: statetable, window groups on A0 */
  cell (review_dcmp) {
    area : 10;
    statetable ("CLK A0", "IQ") {
      table : "L - : - : L, \
               H H : - : H, \
               H L : - : N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      max_transition : 0.5;
      min_pulse_width_low : 0.40;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.02"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_low;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (Z) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.02"); }
      }
    }
  }

  /* the same cell with the limit as a min_pulse_width timing group */
  cell (review_dcmp_group) {
    area : 10;
    statetable ("CLK A0", "IQ") {
      table : "L - : - : L, \
               H H : - : H, \
               H L : - : N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (scalar) { values ("0.40"); }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.02"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_low;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (Z) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.02"); }
      }
    }
  }

  /* the same CLK pin on a latch, for comparison */
  cell (review_latch) {
    area : 10;
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      max_transition : 0.5;
      min_pulse_width_low : 0.40;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.02"); }
        fall_transition (scalar) { values ("0.02"); }
      }
    }
  }
}
