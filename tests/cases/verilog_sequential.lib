/* values made up for the Verilog model tests of the compare partition and the latch, plausible in size but not characterised */
library (verilog_sequential) {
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
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1, 0.5");
    index_2 ("0.0186, 0.1, 0.5");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.5");
  }

  cell (isb_dcmp4_ss_1) {
    area : 99.79;
    cell_leakage_power : 120.5;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    statetable ("CLK A0 A1 A2 A3 B0 B1 B2 B3", "IQ") {
      table : "L - - - - - - - - : - : L, \
                 H H - - - L - - - : - : H, \
                 H L - - - H - - - : - : H, \
                 H - H - - - L - - : - : H, \
                 H - L - - - H - - : - : H, \
                 H - - H - - - L - : - : H, \
                 H - - L - - - H - : - : H, \
                 H - - - H - - - L : - : H, \
                 H - - - L - - - H : - : H, \
                 H L L L L L L L L : - : N, \
                 H L L L H L L L H : - : N, \
                 H L L H L L L H L : - : N, \
                 H L L H H L L H H : - : N, \
                 H L H L L L H L L : - : N, \
                 H L H L H L H L H : - : N, \
                 H L H H L L H H L : - : N, \
                 H L H H H L H H H : - : N, \
                 H H L L L H L L L : - : N, \
                 H H L L H H L L H : - : N, \
                 H H L H L H L H L : - : N, \
                 H H L H H H L H H : - : N, \
                 H H H L L H H L L : - : N, \
                 H H H L H H H L H : - : N, \
                 H H H H L H H H L : - : N, \
                 H H H H H H H H H : - : N";
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.15"); }
        fall_constraint (scalar) { values ("0.13"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.03"); }
        fall_constraint (scalar) { values ("-0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.15"); }
        fall_constraint (scalar) { values ("-0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_low_high;
        rise_constraint (scalar) { values ("0.13"); }
        fall_constraint (scalar) { values ("0.03"); }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.154"); }
        fall_constraint (scalar) { values ("0.134"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.032"); }
        fall_constraint (scalar) { values ("-0.018"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.154"); }
        fall_constraint (scalar) { values ("-0.018"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_low_high;
        rise_constraint (scalar) { values ("0.134"); }
        fall_constraint (scalar) { values ("0.032"); }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
          "0.16093, 0.15686, 0.13686", \
          "0.16907, 0.165, 0.145", \
          "0.20907, 0.205, 0.185" \
          );
        }
        fall_constraint (scalar) { values ("0.138"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.034"); }
        fall_constraint (scalar) { values ("-0.016"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.1625"); }
        fall_constraint (scalar) { values ("-0.016"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_low_high;
        rise_constraint (scalar) { values ("0.138"); }
        fall_constraint (scalar) { values ("0.034"); }
      }
    }
    pin (A3) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.162"); }
        fall_constraint (scalar) { values ("0.142"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.036"); }
        fall_constraint (scalar) { values ("-0.014"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.162"); }
        fall_constraint (scalar) { values ("-0.014"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_low_high;
        rise_constraint (scalar) { values ("0.142"); }
        fall_constraint (scalar) { values ("0.036"); }
      }
    }
    pin (B0) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.166"); }
        fall_constraint (scalar) { values ("0.146"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.038"); }
        fall_constraint (scalar) { values ("-0.012"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.166"); }
        fall_constraint (scalar) { values ("-0.012"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_low_high;
        rise_constraint (scalar) { values ("0.146"); }
        fall_constraint (scalar) { values ("0.038"); }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.17"); }
        fall_constraint (scalar) { values ("0.15"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.04"); }
        fall_constraint (scalar) { values ("-0.01"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.17"); }
        fall_constraint (scalar) { values ("-0.01"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_low_high;
        rise_constraint (scalar) { values ("0.15"); }
        fall_constraint (scalar) { values ("0.04"); }
      }
    }
    pin (B2) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.174"); }
        fall_constraint (scalar) { values ("0.154"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.042"); }
        fall_constraint (scalar) { values ("-0.008"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.174"); }
        fall_constraint (scalar) { values ("-0.008"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_low_high;
        rise_constraint (scalar) { values ("0.154"); }
        fall_constraint (scalar) { values ("0.042"); }
      }
    }
    pin (B3) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.178"); }
        fall_constraint (scalar) { values ("0.158"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.044"); }
        fall_constraint (scalar) { values ("-0.006"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (scalar) { values ("0.178"); }
        fall_constraint (scalar) { values ("-0.006"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : nochange_low_high;
        rise_constraint (scalar) { values ("0.158"); }
        fall_constraint (scalar) { values ("0.044"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0032;
      max_transition : 2.5074;
      min_pulse_width_low : 2.64;
    }
    pin (Z) {
      direction : output;
      state_function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!B0 & !(A1^B1) & !(A2^B2) & !(A3^B3)";
        sdf_cond : "!B0 & !(A1^B1) & !(A2^B2) & !(A3^B3)";
        cell_rise (delay_5x5) {
          values ( \
          "0.049164, 0.166935, 0.384602, 0.990285, 1.621204", \
          "0.065785, 0.188973, 0.416651, 1.050189, 1.710124", \
          "0.115395, 0.254749, 0.512304, 1.228979, 1.975516", \
          "0.314345, 0.518528, 0.895901, 1.945984, 3.03982", \
          "0.579527, 0.870121, 1.407201, 2.901683, 4.458436" \
          );
        }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "B0 & !(A1^B1) & !(A2^B2) & !(A3^B3)";
        sdf_cond : "B0 & !(A1^B1) & !(A2^B2) & !(A3^B3)";
        cell_rise (scalar) { values ("0.22"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!B1 & !(A0^B0) & !(A2^B2) & !(A3^B3)";
        sdf_cond : "!B1 & !(A0^B0) & !(A2^B2) & !(A3^B3)";
        cell_rise (scalar) { values ("0.213"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "B1 & !(A0^B0) & !(A2^B2) & !(A3^B3)";
        sdf_cond : "B1 & !(A0^B0) & !(A2^B2) & !(A3^B3)";
        cell_rise (scalar) { values ("0.223"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!B2 & !(A0^B0) & !(A1^B1) & !(A3^B3)";
        sdf_cond : "!B2 & !(A0^B0) & !(A1^B1) & !(A3^B3)";
        cell_rise (scalar) { values ("0.216"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "B2 & !(A0^B0) & !(A1^B1) & !(A3^B3)";
        sdf_cond : "B2 & !(A0^B0) & !(A1^B1) & !(A3^B3)";
        cell_rise (scalar) { values ("0.226"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "A3";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!B3 & !(A0^B0) & !(A1^B1) & !(A2^B2)";
        sdf_cond : "!B3 & !(A0^B0) & !(A1^B1) & !(A2^B2)";
        cell_rise (scalar) { values ("0.219"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "A3";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "B3 & !(A0^B0) & !(A1^B1) & !(A2^B2)";
        sdf_cond : "B3 & !(A0^B0) & !(A1^B1) & !(A2^B2)";
        cell_rise (scalar) { values ("0.229"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B0";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!A0 & !(A1^B1) & !(A2^B2) & !(A3^B3)";
        sdf_cond : "!A0 & !(A1^B1) & !(A2^B2) & !(A3^B3)";
        cell_rise (scalar) { values ("0.222"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B0";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A0 & !(A1^B1) & !(A2^B2) & !(A3^B3)";
        sdf_cond : "A0 & !(A1^B1) & !(A2^B2) & !(A3^B3)";
        cell_rise (scalar) { values ("0.232"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!A1 & !(A0^B0) & !(A2^B2) & !(A3^B3)";
        sdf_cond : "!A1 & !(A0^B0) & !(A2^B2) & !(A3^B3)";
        cell_rise (scalar) { values ("0.225"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A1 & !(A0^B0) & !(A2^B2) & !(A3^B3)";
        sdf_cond : "A1 & !(A0^B0) & !(A2^B2) & !(A3^B3)";
        cell_rise (scalar) { values ("0.235"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!A2 & !(A0^B0) & !(A1^B1) & !(A3^B3)";
        sdf_cond : "!A2 & !(A0^B0) & !(A1^B1) & !(A3^B3)";
        cell_rise (scalar) { values ("0.228"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A2 & !(A0^B0) & !(A1^B1) & !(A3^B3)";
        sdf_cond : "A2 & !(A0^B0) & !(A1^B1) & !(A3^B3)";
        cell_rise (scalar) { values ("0.238"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B3";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!A3 & !(A0^B0) & !(A1^B1) & !(A2^B2)";
        sdf_cond : "!A3 & !(A0^B0) & !(A1^B1) & !(A2^B2)";
        cell_rise (scalar) { values ("0.231"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B3";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A3 & !(A0^B0) & !(A1^B1) & !(A2^B2)";
        sdf_cond : "A3 & !(A0^B0) & !(A1^B1) & !(A2^B2)";
        cell_rise (scalar) { values ("0.241"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "(A0&!B0&!(A1^B1) & !(A2^B2) & !(A3^B3)) | (A1&!B1&!(A0^B0) & !(A2^B2) & !(A3^B3)) | (A2&!B2&!(A0^B0) & !(A1^B1) & !(A3^B3)) | (A3&!B3&!(A0^B0) & !(A1^B1) & !(A2^B2))";
        sdf_cond : "(A0&!B0&!(A1^B1) & !(A2^B2) & !(A3^B3)) | (A1&!B1&!(A0^B0) & !(A2^B2) & !(A3^B3)) | (A2&!B2&!(A0^B0) & !(A1^B1) & !(A3^B3)) | (A3&!B3&!(A0^B0) & !(A1^B1) & !(A2^B2))";
        cell_rise (scalar) { values ("0.262"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "(A0&!B0&A1&!B1)";
        sdf_cond : "(A0&!B0&A1&!B1)";
        cell_rise (scalar) { values ("0.241"); }
        rise_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (scalar) { values ("0.118"); }
        fall_transition (scalar) { values ("0.04"); }
      }
    }
  }

  cell (isb_dlat_1) {
    area : 27.22;
    cell_leakage_power : 210.4;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0019;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
          "0.06558, 0.07372, 0.11372", \
          "0.08186, 0.09, 0.13", \
          "0.16186, 0.17, 0.21" \
          );
        }
        fall_constraint (scalar) { values ("0.091"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.032"); }
        fall_constraint (constraint_3x3) {
          values ( \
          "-0.01186, -0.02814, -0.10814", \
          "-0.00372, -0.02, -0.1", \
          "0.03628, 0.02, -0.06" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0024;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.09, 0.11, 0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ( \
          "0.119164, 0.236935, 0.454602, 1.060285, 1.691204", \
          "0.135785, 0.258973, 0.486651, 1.120189, 1.780124", \
          "0.185395, 0.324749, 0.582304, 1.298979, 2.045516", \
          "0.384345, 0.588528, 0.965901, 2.015984, 3.10982", \
          "0.649527, 0.940121, 1.477201, 2.971683, 4.528436" \
          );
        }
        rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.162"); }
        fall_transition (scalar) { values ("0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.188"); }
        rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.201"); }
        fall_transition (scalar) { values ("0.04"); }
      }
    }
  }
}
