/* a Liberty file cut off inside a table, as a writer that stops part way leaves it */
library (verilog_garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ) { process : 1; temperature : 25; voltage : 1.2; }
  default_operating_conditions : typ;

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (power_1d) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }

  cell (isb_dor8_fl_1) {
    area : 29.03;
    cell_leakage_power : 71.4;
    leakage_power () { when : "!CLK"; value : 71.4; related_pg_pin : VDD; }
    leakage_power () { when : "CLK"; value : 88.9; related_pg_pin : VDD; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    statetable ("CLK A0 A1 A2 A3 A4 A5 A6 A7", "IQ") {
      table : "L - - - - - - - - : - : L, \
               H H - - - - - - - : - : H, \
               H - H - - - - - - : - : H, \
               H - - H - - - - - : - : H, \
               H - - - H - - - - : - : H, \
               H - - - - H - - - : - : H, \
               H - - - - - H - - : - : H, \
               H - - - - - - H - : - : H, \
               H - - - - - - - H : - : H, \
               H L L L L L L L L : - : N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      max_transition : 2.5074;
      min_pulse_width_low : 0.182;
      internal_power () {
        rise_power (power_1d) { values ("0.00152, 0.00155, 0.00171, 0.00246, 0.00342"); }
        fall_power (power_1d) { values ("0.00098, 0.00101, 0.00117, 0.00189, 0.00281"); }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00112;
      max_transition : 2.5074;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00113;
      max_transition : 2.5074;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00114;
      max_transition : 2.5074;
    }
    pin (A3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00115;
      max_transition : 2.5074;
    }
    pin (A4) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00116;
      max_transition : 2.5074;
    }
    pin (A5) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00117;
      max_transition : 2.5074;
    }
    pin (A6) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00118;
      max_transition : 2.5074;
    }
    pin (A7) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00119;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      state_function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          values ("0.0514, 0.1362, 0.2891, 0.7112, 1.1493", \
                  "0.0668, 0.1562, 0.3130, 0.7417, 1.1845", \
