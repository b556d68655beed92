/* tables made up for the Verilog model tests, plausible in size but not characterised */
library (verilog_or8) {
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
        timing_type : falling_edge;
        cell_fall (delay_5x5) {
          values ("0.0514, 0.1362, 0.2891, 0.7112, 1.1493", \
                  "0.0668, 0.1562, 0.3130, 0.7417, 1.1845", \
                  "0.1110, 0.2074, 0.3701, 0.8086, 1.2586", \
                  "0.2848, 0.3959, 0.5708, 1.0298, 1.4948", \
                  "0.5145, 0.6378, 0.8231, 1.2992, 1.7766");
        }
        fall_transition (delay_5x5) {
          values ("0.0272, 0.1823, 0.4673, 1.2587, 2.0824", \
                  "0.0314, 0.1886, 0.4753, 1.2697, 2.0956", \
                  "0.0429, 0.2033, 0.4927, 1.2916, 2.1207", \
                  "0.0876, 0.2547, 0.5497, 1.3579, 2.1938", \
                  "0.1463, 0.3190, 0.6186, 1.4346, 2.2762");
        }
      }
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.0666, 0.1874, 0.4059, 1.0093, 1.6358", \
                  "0.0848, 0.2117, 0.4353, 1.0474, 1.6801", \
                  "0.1368, 0.2730, 0.5044, 1.1293, 1.7715", \
                  "0.3407, 0.4962, 0.7438, 1.3959, 2.0577", \
                  "0.6099, 0.7817, 1.0428, 1.7175, 2.3958");
        }
        rise_transition (delay_5x5) {
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.0675, 0.1884, 0.4068, 1.0103, 1.6368", \
                  "0.0858, 0.2127, 0.4363, 1.0484, 1.6811", \
                  "0.1378, 0.2740, 0.5053, 1.1303, 1.7725", \
                  "0.3417, 0.4972, 0.7448, 1.3968, 2.0587", \
                  "0.6109, 0.7827, 1.0438, 1.7185, 2.3967");
        }
        rise_transition (delay_5x5) {
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.0685, 0.1894, 0.4078, 1.0113, 1.6378", \
                  "0.0867, 0.2137, 0.4373, 1.0494, 1.6821", \
                  "0.1387, 0.2750, 0.5063, 1.1313, 1.7735", \
                  "0.3426, 0.4982, 0.7458, 1.3978, 2.0597", \
                  "0.6119, 0.7837, 1.0448, 1.7194, 2.3977");
        }
        rise_transition (delay_5x5) {
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.0695, 0.1904, 0.4088, 1.0123, 1.6388", \
                  "0.0877, 0.2147, 0.4383, 1.0503, 1.6831", \
                  "0.1397, 0.2760, 0.5073, 1.1323, 1.7745", \
                  "0.3436, 0.4992, 0.7468, 1.3988, 2.0607", \
                  "0.6129, 0.7847, 1.0458, 1.7204, 2.3987");
        }
        rise_transition (delay_5x5) {
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A4";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.0705, 0.1913, 0.4098, 1.0133, 1.6397", \
                  "0.0887, 0.2157, 0.4393, 1.0513, 1.6841", \
                  "0.1407, 0.2770, 0.5083, 1.1333, 1.7754", \
                  "0.3446, 0.5002, 0.7478, 1.3998, 2.0616", \
                  "0.6139, 0.7857, 1.0468, 1.7214, 2.3997");
        }
        rise_transition (delay_5x5) {
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A5";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.0715, 0.1923, 0.4108, 1.0143, 1.6407", \
                  "0.0897, 0.2167, 0.4403, 1.0523, 1.6851", \
                  "0.1417, 0.2779, 0.5093, 1.1343, 1.7764", \
                  "0.3456, 0.5012, 0.7488, 1.4008, 2.0626", \
                  "0.6149, 0.7866, 1.0477, 1.7224, 2.4007");
        }
        rise_transition (delay_5x5) {
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A6";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.0725, 0.1933, 0.4118, 1.0152, 1.6417", \
                  "0.0907, 0.2177, 0.4413, 1.0533, 1.6860", \
                  "0.1427, 0.2789, 0.5103, 1.1353, 1.7774", \
                  "0.3466, 0.5022, 0.7497, 1.4018, 2.0636", \
                  "0.6159, 0.7876, 1.0487, 1.7234, 2.4017");
        }
        rise_transition (delay_5x5) {
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A7";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.0735, 0.1943, 0.4128, 1.0162, 1.6427", \
                  "0.0917, 0.2187, 0.4423, 1.0543, 1.6870", \
                  "0.1437, 0.2799, 0.5113, 1.1363, 1.7784", \
                  "0.3476, 0.5032, 0.7507, 1.4028, 2.0646", \
                  "0.6169, 0.7886, 1.0497, 1.7244, 2.4027");
        }
        rise_transition (delay_5x5) {
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("0.0031, 0.0032, 0.0032, 0.0035, 0.0037", \
                  "0.0031, 0.0032, 0.0033, 0.0035, 0.0037", \
                  "0.0032, 0.0033, 0.0034, 0.0036, 0.0038", \
                  "0.0036, 0.0037, 0.0037, 0.0040, 0.0042", \
                  "0.0041, 0.0041, 0.0042, 0.0045, 0.0047");
        }
        fall_power (power_5x5) {
          values ("0.0027, 0.0027, 0.0028, 0.0029, 0.0030", \
                  "0.0027, 0.0028, 0.0028, 0.0029, 0.0030", \
                  "0.0028, 0.0028, 0.0029, 0.0030, 0.0031", \
                  "0.0031, 0.0031, 0.0031, 0.0033, 0.0034", \
                  "0.0035, 0.0035, 0.0035, 0.0036, 0.0038");
        }
      }
    }
  }

  cell (isb_dor8_ss_1) {
    area : 34.47;
    cell_leakage_power : 93.6;
    leakage_power () { when : "!CLK"; value : 93.6; related_pg_pin : VDD; }
    leakage_power () { when : "CLK"; value : 102.7; related_pg_pin : VDD; }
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
      capacitance : 0.0034;
      max_transition : 2.5074;
      min_pulse_width_low : 0.214;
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
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("-0.0213"); }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00113;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("-0.0205"); }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00114;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("-0.0198"); }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00115;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("-0.019"); }
      }
    }
    pin (A4) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00116;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("-0.0176"); }
      }
    }
    pin (A5) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00117;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("-0.0162"); }
      }
    }
    pin (A6) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00118;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("-0.015"); }
      }
    }
    pin (A7) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00119;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.0035"); }
      }
    }
    pin (Z) {
      direction : output;
      state_function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.1292, 0.2511, 0.4711, 1.0784, 1.7088", \
                  "0.1497, 0.2781, 0.5036, 1.1202, 1.7573", \
                  "0.2084, 0.3467, 0.5805, 1.2109, 1.8580", \
                  "0.4388, 0.5978, 0.8489, 1.5082, 2.1764", \
                  "0.7432, 0.9195, 1.1850, 1.8685, 2.5543");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0356, 0.2495, 0.6428, 1.7354, 2.8726", \
                  "0.0404, 0.2568, 0.6522, 1.7483, 2.8882", \
                  "0.0535, 0.2737, 0.6724, 1.7738, 2.9176", \
                  "0.1041, 0.3324, 0.7377, 1.8504, 3.0022", \
                  "0.1706, 0.4055, 0.8165, 1.9385, 3.0972");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0563, 0.1410, 0.2939, 0.7160, 1.1541", \
                  "0.0717, 0.1610, 0.3179, 0.7465, 1.1893", \
                  "0.1159, 0.2123, 0.3750, 0.8134, 1.2634", \
                  "0.2896, 0.4007, 0.5757, 1.0347, 1.4996", \
                  "0.5193, 0.6426, 0.8279, 1.3040, 1.7815");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0272, 0.1823, 0.4673, 1.2587, 2.0824", \
                  "0.0314, 0.1886, 0.4753, 1.2697, 2.0956", \
                  "0.0429, 0.2033, 0.4927, 1.2916, 2.1207", \
                  "0.0876, 0.2547, 0.5497, 1.3579, 2.1938", \
                  "0.1463, 0.3190, 0.6186, 1.4346, 2.2762");
        }
      }
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0728, 0.1936, 0.4121, 1.0155, 1.6420", \
                  "0.0910, 0.2180, 0.4416, 1.0536, 1.6863", \
                  "0.1430, 0.2792, 0.5106, 1.1356, 1.7777", \
                  "0.3469, 0.5025, 0.7500, 1.4021, 2.0639", \
                  "0.6162, 0.7879, 1.0490, 1.7237, 2.4020");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0739, 0.1947, 0.4132, 1.0166, 1.6431", \
                  "0.0921, 0.2191, 0.4427, 1.0547, 1.6874", \
                  "0.1441, 0.2803, 0.5117, 1.1367, 1.7788", \
                  "0.3480, 0.5036, 0.7511, 1.4032, 2.0650", \
                  "0.6173, 0.7890, 1.0501, 1.7248, 2.4031");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0750, 0.1958, 0.4143, 1.0177, 1.6442", \
                  "0.0932, 0.2202, 0.4438, 1.0558, 1.6885", \
                  "0.1452, 0.2814, 0.5128, 1.1378, 1.7799", \
                  "0.3491, 0.5047, 0.7522, 1.4043, 2.0661", \
                  "0.6184, 0.7901, 1.0512, 1.7259, 2.4042");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0761, 0.1969, 0.4154, 1.0188, 1.6453", \
                  "0.0943, 0.2213, 0.4449, 1.0569, 1.6896", \
                  "0.1463, 0.2825, 0.5139, 1.1389, 1.7810", \
                  "0.3502, 0.5058, 0.7533, 1.4054, 2.0672", \
                  "0.6195, 0.7912, 1.0523, 1.7270, 2.4053");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A4";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0772, 0.1980, 0.4165, 1.0199, 1.6464", \
                  "0.0954, 0.2224, 0.4460, 1.0580, 1.6907", \
                  "0.1474, 0.2836, 0.5150, 1.1400, 1.7821", \
                  "0.3513, 0.5069, 0.7544, 1.4065, 2.0683", \
                  "0.6206, 0.7923, 1.0534, 1.7281, 2.4064");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A5";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0783, 0.1991, 0.4176, 1.0210, 1.6475", \
                  "0.0965, 0.2235, 0.4471, 1.0591, 1.6918", \
                  "0.1485, 0.2847, 0.5161, 1.1411, 1.7832", \
                  "0.3524, 0.5080, 0.7555, 1.4076, 2.0694", \
                  "0.6217, 0.7934, 1.0545, 1.7292, 2.4075");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A6";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0794, 0.2002, 0.4187, 1.0221, 1.6486", \
                  "0.0976, 0.2246, 0.4482, 1.0602, 1.6929", \
                  "0.1496, 0.2858, 0.5172, 1.1422, 1.7843", \
                  "0.3535, 0.5091, 0.7566, 1.4087, 2.0705", \
                  "0.6228, 0.7945, 1.0556, 1.7303, 2.4086");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      timing () {
        related_pin : "A7";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0805, 0.2013, 0.4198, 1.0232, 1.6497", \
                  "0.0987, 0.2257, 0.4493, 1.0613, 1.6940", \
                  "0.1507, 0.2869, 0.5183, 1.1433, 1.7854", \
                  "0.3546, 0.5102, 0.7577, 1.4098, 2.0716", \
                  "0.6239, 0.7956, 1.0567, 1.7314, 2.4097");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ("0.0353, 0.2480, 0.6393, 1.7261, 2.8573", \
                  "0.0398, 0.2551, 0.6485, 1.7389, 2.8727", \
                  "0.0525, 0.2716, 0.6682, 1.7639, 2.9016", \
                  "0.1012, 0.3284, 0.7316, 1.8386, 2.9844", \
                  "0.1652, 0.3990, 0.8079, 1.9242, 3.0768");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("0.0031, 0.0032, 0.0032, 0.0035, 0.0037", \
                  "0.0031, 0.0032, 0.0033, 0.0035, 0.0037", \
                  "0.0032, 0.0033, 0.0034, 0.0036, 0.0038", \
                  "0.0036, 0.0037, 0.0037, 0.0040, 0.0042", \
                  "0.0041, 0.0041, 0.0042, 0.0045, 0.0047");
        }
        fall_power (power_5x5) {
          values ("0.0027, 0.0027, 0.0028, 0.0029, 0.0030", \
                  "0.0027, 0.0028, 0.0028, 0.0029, 0.0030", \
                  "0.0028, 0.0028, 0.0029, 0.0030, 0.0031", \
                  "0.0031, 0.0031, 0.0031, 0.0033, 0.0034", \
                  "0.0035, 0.0035, 0.0035, 0.0036, 0.0038");
        }
      }
    }
  }
}
