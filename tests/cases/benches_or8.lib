/* values made up for the setup and pulse bench tests, not characterised */
library (benches_or8) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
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
  cell (isb_dor8_fl_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 2.5074;
      min_pulse_width_low : 2.6;
    }
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (A3) {
      direction : input;
    }
    pin (A4) {
      direction : input;
    }
    pin (A5) {
      direction : input;
    }
    pin (A6) {
      direction : input;
    }
    pin (A7) {
      direction : input;
    }
    pin (Z) {
      direction : output;
    }
  }
  cell (isb_dor8_ss_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 2.5074;
      min_pulse_width_low : 2.9;
    }
    pin (A0) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.195"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("3.5"); }
      }
    }
    pin (A1) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.195"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("3.5"); }
      }
    }
    pin (A2) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.195"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("3.5"); }
      }
    }
    pin (A3) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.195"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("3.5"); }
      }
    }
    pin (A4) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.195"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("3.5"); }
      }
    }
    pin (A5) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.195"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("3.5"); }
      }
    }
    pin (A6) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.195"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("3.5"); }
      }
    }
    pin (A7) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.195"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("3.5"); }
      }
    }
    pin (Z) {
      direction : output;
    }
  }
}
