library (crosscheck_or8) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (isb_dor8_ss_1) {
    area : 34.4736;
    leakage_power () {
      value : 82.5;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
    leakage_power () {
      value : 178.0;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!Z";
    }
    leakage_power () {
      value : 104.0;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0016;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00115;
      rise_capacitance : 0.0013;
      fall_capacitance : 0.001;
    }
    pin (Z) {
      direction : output;
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.02, 0.3, 2.5");
          index_2 ("0.001, 0.06, 0.3");
          values ( \
            "0.0095, 0.021, 0.054", \
            "0.015, 0.026, 0.059", \
            "0.054, 0.073, 0.11" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0096, 0.054", \
            "0.042, 0.097" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (energy_template) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0179, 0.0189", \
            "0.0219, 0.022" \
          );
        }
      }
    }
  }
}
