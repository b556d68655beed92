library (isobleed_slow_1p08V_125C) {
  comment : "written by python3 -m isobleed.characterise from ngspice runs on the extracted netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (isobleed_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : isobleed_slow_1p08V_125C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (isb_dor8_fl_1) {
    area : 29.0304;
    cell_leakage_power : 808.109;
    leakage_power () {
      value : 1017.59;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
    leakage_power () {
      value : 1015.55;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!Z";
    }
    leakage_power () {
      value : 391.185;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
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
      max_transition : 2.5074;
      min_pulse_width_low : 4.3536;
      capacitance : 0.000726517;
      rise_capacitance : 0.000727692;
      fall_capacitance : 0.000725343;
      internal_power () {
        rise_power (scalar) { values ("-0.000721215"); }
        fall_power (scalar) { values ("0.000716465"); }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.000941443;
      rise_capacitance : 0.00105844;
      fall_capacitance : 0.000824442;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00102707;
      rise_capacitance : 0.00115847;
      fall_capacitance : 0.00089567;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00101433;
      rise_capacitance : 0.00115501;
      fall_capacitance : 0.000873652;
    }
    pin (A3) {
      direction : input;
      capacitance : 0.00103228;
      rise_capacitance : 0.00116305;
      fall_capacitance : 0.000901507;
    }
    pin (A4) {
      direction : input;
      capacitance : 0.0010132;
      rise_capacitance : 0.00115396;
      fall_capacitance : 0.000872444;
    }
    pin (A5) {
      direction : input;
      capacitance : 0.00102918;
      rise_capacitance : 0.00116024;
      fall_capacitance : 0.000898121;
    }
    pin (A6) {
      direction : input;
      capacitance : 0.0010249;
      rise_capacitance : 0.00116794;
      fall_capacitance : 0.000881862;
    }
    pin (A7) {
      direction : input;
      capacitance : 0.00102844;
      rise_capacitance : 0.00116125;
      fall_capacitance : 0.000895624;
    }
    pin (Z) {
      direction : output;
      state_function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.114762, 0.244781, 0.466044, 1.07891, 1.71682", \
            "0.154945, 0.284981, 0.506425, 1.11947, 1.7574", \
            "0.285018, 0.417117, 0.639178, 1.25249, 1.89058", \
            "0.722369, 0.894411, 1.12933, 1.75086, 2.39129", \
            "1.23617, 1.45334, 1.71409, 2.36425, 3.01572" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0358649, 0.18686, 0.478401, 1.28939, 2.13438", \
            "0.0358807, 0.186697, 0.477999, 1.28943, 2.13448", \
            "0.0385232, 0.186872, 0.478319, 1.28921, 2.13439", \
            "0.057991, 0.194293, 0.480421, 1.28926, 2.1345", \
            "0.06977, 0.204083, 0.48694, 1.29264, 2.13461" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00594898, 0.00865281, 0.0124492, 0.0228156, 0.0334883", \
            "0.0063015, 0.00899982, 0.0128202, 0.0232032, 0.0338817", \
            "0.00848783, 0.0113391, 0.0152528, 0.0256792, 0.0363731", \
            "0.0165065, 0.0206283, 0.0251937, 0.036147, 0.0470039", \
            "0.0260486, 0.0313668, 0.0368301, 0.0488195, 0.0601728" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115026, 0.245035, 0.466231, 1.07914, 1.71702", \
            "0.155062, 0.285166, 0.506591, 1.11962, 1.75757", \
            "0.285166, 0.417264, 0.639326, 1.25264, 1.89073", \
            "0.722528, 0.894576, 1.12949, 1.75104, 2.39147", \
            "1.23633, 1.4535, 1.71426, 2.36445, 3.01592" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0360065, 0.186878, 0.477945, 1.28932, 2.13451", \
            "0.0359971, 0.186746, 0.478, 1.28942, 2.13448", \
            "0.0385176, 0.186821, 0.478291, 1.28924, 2.13444", \
            "0.057985, 0.194306, 0.48014, 1.28925, 2.1345", \
            "0.069768, 0.204091, 0.487063, 1.29266, 2.13461" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00590438, 0.00860756, 0.0124016, 0.0227692, 0.0334408", \
            "0.00623975, 0.00894387, 0.0127657, 0.0231482, 0.0338277", \
            "0.00842962, 0.0112806, 0.0151949, 0.0256209, 0.0363147", \
            "0.0164481, 0.0205698, 0.0251343, 0.0360897, 0.0469456", \
            "0.0259902, 0.0313085, 0.0367696, 0.0487612, 0.0601156" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115223, 0.245193, 0.466398, 1.07929, 1.7172", \
            "0.155212, 0.285284, 0.506715, 1.11972, 1.75767", \
            "0.28526, 0.417359, 0.639419, 1.25274, 1.89082", \
            "0.722628, 0.894682, 1.12958, 1.75115, 2.39159", \
            "1.23643, 1.45361, 1.71437, 2.36457, 3.01604" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0361397, 0.186871, 0.478171, 1.28929, 2.13446", \
            "0.0359748, 0.186741, 0.478142, 1.28942, 2.13449", \
            "0.0385153, 0.186809, 0.478264, 1.28925, 2.13445", \
            "0.057982, 0.194315, 0.479997, 1.28924, 2.1345", \
            "0.069768, 0.204098, 0.487079, 1.29267, 2.13461" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00595067, 0.0086513, 0.0124464, 0.0228124, 0.033484", \
            "0.00628033, 0.00898211, 0.0128041, 0.023187, 0.0338655", \
            "0.00846543, 0.0113166, 0.015231, 0.0256576, 0.0363515", \
            "0.016484, 0.0206056, 0.0251703, 0.0361254, 0.0469823", \
            "0.026026, 0.0313443, 0.0368053, 0.0487979, 0.0601523" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115014, 0.245024, 0.466223, 1.07913, 1.71701", \
            "0.155056, 0.285157, 0.506583, 1.11961, 1.75756", \
            "0.285159, 0.417258, 0.63932, 1.25263, 1.89072", \
            "0.722521, 0.894569, 1.12948, 1.75103, 2.39147", \
            "1.23632, 1.4535, 1.71425, 2.36444, 3.01591" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0360004, 0.186878, 0.477924, 1.28932, 2.13451", \
            "0.0359795, 0.186763, 0.477996, 1.28942, 2.13449", \
            "0.0385181, 0.186822, 0.478292, 1.28924, 2.13444", \
            "0.057986, 0.194306, 0.480149, 1.28925, 2.1345", \
            "0.069769, 0.20409, 0.487062, 1.29266, 2.13461" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00591102, 0.00861393, 0.0124083, 0.0227768, 0.0334472", \
            "0.00624698, 0.00895122, 0.0127728, 0.0231557, 0.0338342", \
            "0.00843686, 0.0112879, 0.0152021, 0.0256284, 0.0363223", \
            "0.0164554, 0.0205771, 0.0251415, 0.0360973, 0.0469531", \
            "0.0259974, 0.0313157, 0.0367761, 0.0487687, 0.0601231" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115224, 0.245195, 0.4664, 1.07929, 1.71721", \
            "0.155213, 0.285285, 0.506716, 1.11973, 1.75767", \
            "0.28526, 0.41736, 0.639419, 1.25274, 1.89082", \
            "0.722629, 0.894683, 1.12959, 1.75116, 2.39159", \
            "1.23643, 1.45361, 1.71437, 2.36457, 3.01604" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03614, 0.186871, 0.478174, 1.28929, 2.13446", \
            "0.0359749, 0.186741, 0.478142, 1.28942, 2.13449", \
            "0.0385145, 0.186809, 0.478264, 1.28925, 2.13445", \
            "0.057982, 0.194315, 0.479995, 1.28924, 2.1345", \
            "0.069767, 0.204097, 0.487079, 1.29267, 2.13461" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00595007, 0.00865076, 0.0124458, 0.0228124, 0.033484", \
            "0.0062797, 0.00898157, 0.0128035, 0.023186, 0.0338645", \
            "0.00846477, 0.0113159, 0.0152303, 0.0256565, 0.0363504", \
            "0.0164833, 0.0206049, 0.0251696, 0.0361254, 0.0469812", \
            "0.0260254, 0.0313436, 0.0368042, 0.0487968, 0.0601512" \
          );
        }
      }
      timing () {
        related_pin : "A5";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115019, 0.245029, 0.466227, 1.07913, 1.71701", \
            "0.155059, 0.285162, 0.506587, 1.11962, 1.75756", \
            "0.285162, 0.417261, 0.639322, 1.25264, 1.89072", \
            "0.722524, 0.894572, 1.12948, 1.75103, 2.39147", \
            "1.23633, 1.4535, 1.71426, 2.36444, 3.01591" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0360032, 0.186878, 0.477934, 1.28932, 2.13451", \
            "0.0359877, 0.186747, 0.477998, 1.28942, 2.13448", \
            "0.0385181, 0.186822, 0.478292, 1.28924, 2.13444", \
            "0.057985, 0.194306, 0.480144, 1.28925, 2.1345", \
            "0.069768, 0.204091, 0.487063, 1.29266, 2.13461" \
          );
        }
      }
      internal_power () {
        related_pin : "A5";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00591027, 0.00861318, 0.0124075, 0.0227757, 0.0334462", \
            "0.00624596, 0.00895003, 0.0127718, 0.0231546, 0.0338331", \
            "0.00843583, 0.0112869, 0.0152012, 0.0256273, 0.0363212", \
            "0.0164544, 0.0205761, 0.0251405, 0.0360962, 0.0469521", \
            "0.0259964, 0.0313146, 0.036775, 0.0487677, 0.0601221" \
          );
        }
      }
      timing () {
        related_pin : "A6";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115251, 0.245233, 0.466444, 1.0793, 1.71724", \
            "0.155242, 0.285313, 0.506745, 1.11975, 1.7577", \
            "0.285284, 0.417383, 0.639442, 1.25276, 1.89084", \
            "0.722654, 0.89471, 1.12961, 1.75118, 2.39162", \
            "1.23646, 1.45364, 1.7144, 2.3646, 3.01607" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0361431, 0.186868, 0.478242, 1.28935, 2.13446", \
            "0.0359777, 0.186739, 0.478161, 1.28941, 2.1345", \
            "0.0385141, 0.186806, 0.478257, 1.28925, 2.13445", \
            "0.057981, 0.194332, 0.479958, 1.28924, 2.1345", \
            "0.069767, 0.2041, 0.487083, 1.29267, 2.13461" \
          );
        }
      }
      internal_power () {
        related_pin : "A6";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00594602, 0.00864731, 0.0124424, 0.0228092, 0.0334807", \
            "0.00627499, 0.00897671, 0.0127988, 0.0231816, 0.0338601", \
            "0.00845947, 0.0113107, 0.015225, 0.0256511, 0.036345", \
            "0.0164779, 0.0205995, 0.0251643, 0.03612, 0.0469758", \
            "0.02602, 0.0313383, 0.0367988, 0.0487914, 0.0601458" \
          );
        }
      }
      timing () {
        related_pin : "A7";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115051, 0.245059, 0.466251, 1.07916, 1.71708", \
            "0.155084, 0.285187, 0.506607, 1.11964, 1.75758", \
            "0.28518, 0.417279, 0.63934, 1.25266, 1.89074", \
            "0.722543, 0.894592, 1.1295, 1.75106, 2.39149", \
            "1.23635, 1.45352, 1.71428, 2.36447, 3.01593" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0360202, 0.186878, 0.477983, 1.28931, 2.13441", \
            "0.0359457, 0.186705, 0.478, 1.28942, 2.13449", \
            "0.0385179, 0.18682, 0.478287, 1.28924, 2.13444", \
            "0.057985, 0.194308, 0.480119, 1.28925, 2.1345", \
            "0.069768, 0.204092, 0.487066, 1.29266, 2.13461" \
          );
        }
      }
      internal_power () {
        related_pin : "A7";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00589448, 0.00859752, 0.0123927, 0.0227595, 0.033431", \
            "0.00622896, 0.00893221, 0.0127549, 0.0231374, 0.0338169", \
            "0.00841836, 0.0112694, 0.0151837, 0.0256101, 0.0363039", \
            "0.0164369, 0.0205586, 0.0251231, 0.0360779, 0.0469348", \
            "0.0259789, 0.0312972, 0.0367578, 0.0487504, 0.0601048" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.147988, 0.291439, 0.52557, 1.17264, 1.8465", \
            "0.184323, 0.327659, 0.561922, 1.20918, 1.88289", \
            "0.289682, 0.43319, 0.667694, 1.31533, 1.98916", \
            "0.530038, 0.699745, 0.93474, 1.58157, 2.25515", \
            "0.666897, 0.87434, 1.11259, 1.75826, 2.43128" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.044866, 0.204908, 0.516704, 1.39051, 2.30096", \
            "0.04494, 0.204947, 0.516695, 1.39058, 2.30096", \
            "0.047588, 0.205171, 0.516734, 1.39059, 2.301", \
            "0.085057, 0.221234, 0.520549, 1.39098, 2.3009", \
            "0.122952, 0.251695, 0.53124, 1.39376, 2.30254" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0085739, 0.00868836, 0.00855783, 0.00830654, 0.00807869", \
            "0.00856134, 0.00863528, 0.00851953, 0.00828278, 0.00806149", \
            "0.00850973, 0.00845245, 0.00838957, 0.00822301, 0.00802153", \
            "0.00853177, 0.00801866, 0.00800299, 0.00801264, 0.00787907", \
            "0.00863279, 0.00756996, 0.00755681, 0.00771521, 0.00765419" \
          );
        }
      }
    }
  }
  cell (isb_dor8_ss_1) {
    area : 34.4736;
    cell_leakage_power : 632.495;
    leakage_power () {
      value : 470.933;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
    leakage_power () {
      value : 1065.96;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!Z";
    }
    leakage_power () {
      value : 472.574;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
    leakage_power () {
      value : 520.514;
      when : "!CLK&A0&A1&A2&A3&A4&A5&A6&A7";
    }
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
      max_transition : 2.5074;
      min_pulse_width_low : 4.64837;
      capacitance : 0.00161893;
      rise_capacitance : 0.00165486;
      fall_capacitance : 0.001583;
      internal_power () {
        rise_power (scalar) { values ("-0.000511195"); }
        fall_power (scalar) { values ("0.000875219"); }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00111478;
      rise_capacitance : 0.00128334;
      fall_capacitance : 0.000946213;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.101441"); }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00105455;
      rise_capacitance : 0.00119129;
      fall_capacitance : 0.000917814;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.101441"); }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00112665;
      rise_capacitance : 0.0013003;
      fall_capacitance : 0.000953009;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.101441"); }
      }
    }
    pin (A3) {
      direction : input;
      capacitance : 0.00106806;
      rise_capacitance : 0.001204;
      fall_capacitance : 0.00093213;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.101441"); }
      }
    }
    pin (A4) {
      direction : input;
      capacitance : 0.00111504;
      rise_capacitance : 0.00128438;
      fall_capacitance : 0.000945704;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.101441"); }
      }
    }
    pin (A5) {
      direction : input;
      capacitance : 0.00106533;
      rise_capacitance : 0.0012019;
      fall_capacitance : 0.000928759;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.101441"); }
      }
    }
    pin (A6) {
      direction : input;
      capacitance : 0.00111163;
      rise_capacitance : 0.0012822;
      fall_capacitance : 0.000941065;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.101441"); }
      }
    }
    pin (A7) {
      direction : input;
      capacitance : 0.00105509;
      rise_capacitance : 0.00119315;
      fall_capacitance : 0.00091703;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.101441"); }
      }
    }
    pin (Z) {
      direction : output;
      state_function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.214483, 0.396695, 0.65312, 1.34146, 2.05379", \
            "0.251286, 0.432937, 0.689544, 1.37799, 2.09038", \
            "0.381296, 0.562147, 0.819581, 1.50863, 2.22116", \
            "0.922504, 1.12962, 1.39471, 2.08861, 2.80253", \
            "1.57663, 1.83423, 2.12773, 2.8432, 3.56418" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0576617, 0.209294, 0.500957, 1.32691, 2.18858", \
            "0.0574341, 0.209287, 0.501422, 1.32683, 2.18856", \
            "0.057766, 0.209356, 0.501392, 1.32695, 2.18857", \
            "0.069333, 0.212214, 0.501212, 1.32676, 2.18863", \
            "0.080855, 0.222998, 0.505671, 1.32682, 2.18855" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00813993, 0.0123548, 0.0171473, 0.0292213, 0.041446", \
            "0.00834077, 0.0125097, 0.0173187, 0.0294028, 0.0416306", \
            "0.0101699, 0.0142451, 0.0191123, 0.0312592, 0.0435087", \
            "0.0198173, 0.0247069, 0.0299601, 0.0424054, 0.0547501", \
            "0.0314806, 0.0377071, 0.0439338, 0.0573229, 0.0700155" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.213533, 0.395488, 0.651901, 1.34025, 2.05259", \
            "0.250473, 0.432031, 0.688653, 1.3771, 2.08947", \
            "0.380572, 0.561397, 0.818833, 1.50787, 2.2204", \
            "0.921809, 1.12887, 1.39395, 2.08785, 2.80177", \
            "1.57593, 1.8335, 2.12692, 2.84239, 3.56337" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0576882, 0.209246, 0.501357, 1.32692, 2.18864", \
            "0.0576797, 0.209346, 0.501335, 1.3268, 2.18863", \
            "0.057759, 0.209364, 0.501408, 1.32695, 2.18864", \
            "0.069333, 0.21218, 0.501208, 1.32677, 2.18864", \
            "0.080846, 0.22296, 0.505409, 1.3268, 2.18858" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00811906, 0.0123184, 0.0171108, 0.0291857, 0.0414114", \
            "0.00831773, 0.0124847, 0.0172978, 0.0293822, 0.041609", \
            "0.0101663, 0.0142411, 0.0191012, 0.0312484, 0.0434979", \
            "0.0198086, 0.0246971, 0.0299496, 0.0423936, 0.0547393", \
            "0.0314718, 0.0376978, 0.0439241, 0.0573111, 0.0700037" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.214534, 0.396515, 0.652915, 1.34126, 2.0536", \
            "0.251229, 0.432806, 0.689417, 1.37791, 2.09023", \
            "0.381154, 0.562015, 0.819451, 1.50847, 2.221", \
            "0.9224, 1.1295, 1.39458, 2.08848, 2.8024", \
            "1.57653, 1.83412, 2.12761, 2.84307, 3.56405" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0576762, 0.20927, 0.501284, 1.32688, 2.18864", \
            "0.0576422, 0.20928, 0.501123, 1.32698, 2.18851", \
            "0.05772, 0.209357, 0.501412, 1.3269, 2.18865", \
            "0.06933, 0.212203, 0.5012, 1.32675, 2.18863", \
            "0.080854, 0.222989, 0.5057, 1.32681, 2.18855" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00815259, 0.0123539, 0.0171457, 0.0292203, 0.0414449", \
            "0.00833395, 0.0125039, 0.0173158, 0.0294006, 0.0416263", \
            "0.0101636, 0.0142393, 0.0191075, 0.0312538, 0.0435033", \
            "0.0198116, 0.0247009, 0.0299538, 0.042399, 0.0547436", \
            "0.031475, 0.0377013, 0.0439284, 0.0573165, 0.0700091" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.213494, 0.395446, 0.651858, 1.34021, 2.05254", \
            "0.250448, 0.432003, 0.688621, 1.37708, 2.08944", \
            "0.380547, 0.561371, 0.818807, 1.50785, 2.22037", \
            "0.921787, 1.12885, 1.39392, 2.08782, 2.80175", \
            "1.57591, 1.83347, 2.1269, 2.84236, 3.56334" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0576761, 0.209242, 0.501339, 1.32691, 2.18864", \
            "0.0576761, 0.209345, 0.501297, 1.32684, 2.18864", \
            "0.057758, 0.209364, 0.501474, 1.32695, 2.18864", \
            "0.069333, 0.212178, 0.501211, 1.32677, 2.18864", \
            "0.080846, 0.222958, 0.505404, 1.3268, 2.18858" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00812762, 0.0123268, 0.0171193, 0.0291943, 0.04142", \
            "0.0083268, 0.0124938, 0.0173068, 0.029392, 0.0416177", \
            "0.0101755, 0.0142501, 0.0191105, 0.031257, 0.0435076", \
            "0.0198178, 0.0247062, 0.0299587, 0.0424022, 0.0547479", \
            "0.0314811, 0.037707, 0.0439327, 0.0573197, 0.0700123" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.214417, 0.396394, 0.652795, 1.34114, 2.05348", \
            "0.251141, 0.432715, 0.689325, 1.37782, 2.09014", \
            "0.381086, 0.561935, 0.819378, 1.5084, 2.22093", \
            "0.92233, 1.12942, 1.39451, 2.08841, 2.80233", \
            "1.57646, 1.83405, 2.12752, 2.84299, 3.56397" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0576754, 0.20927, 0.501291, 1.32689, 2.18864", \
            "0.0576452, 0.209289, 0.501143, 1.32697, 2.18853", \
            "0.057725, 0.20936, 0.501418, 1.32691, 2.18865", \
            "0.069329, 0.212197, 0.501186, 1.32675, 2.18863", \
            "0.080853, 0.222985, 0.505669, 1.32681, 2.18855" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0081574, 0.0123585, 0.0171504, 0.0292246, 0.0414503", \
            "0.00834077, 0.0125104, 0.0173224, 0.0294071, 0.0416328", \
            "0.0101717, 0.014247, 0.0191154, 0.0312613, 0.0435119", \
            "0.01982, 0.0247091, 0.029962, 0.0424065, 0.0547523", \
            "0.0314834, 0.0377097, 0.043936, 0.057324, 0.0700166" \
          );
        }
      }
      timing () {
        related_pin : "A5";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.213512, 0.395465, 0.651876, 1.34023, 2.05256", \
            "0.250462, 0.432017, 0.688635, 1.37709, 2.08945", \
            "0.380558, 0.561382, 0.818818, 1.50786, 2.22038", \
            "0.921797, 1.12886, 1.39393, 2.08783, 2.80176", \
            "1.57592, 1.83348, 2.12691, 2.84237, 3.56335" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.057676, 0.209242, 0.501339, 1.32691, 2.18864", \
            "0.0576758, 0.209345, 0.501294, 1.32684, 2.18864", \
            "0.057758, 0.209364, 0.501473, 1.32695, 2.18864", \
            "0.069332, 0.212179, 0.501209, 1.32677, 2.18864", \
            "0.080846, 0.222959, 0.505409, 1.3268, 2.18858" \
          );
        }
      }
      internal_power () {
        related_pin : "A5";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00812683, 0.012326, 0.0171185, 0.0291933, 0.041419", \
            "0.0083257, 0.0124927, 0.0173057, 0.0293909, 0.0416166", \
            "0.0101742, 0.0142488, 0.0191092, 0.0312559, 0.0435054", \
            "0.0198165, 0.0247049, 0.0299574, 0.0424011, 0.0547469", \
            "0.0314797, 0.0377057, 0.0439317, 0.0573186, 0.0700112" \
          );
        }
      }
      timing () {
        related_pin : "A6";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.21445, 0.396429, 0.65283, 1.34117, 2.05351", \
            "0.251166, 0.432741, 0.689351, 1.37784, 2.09017", \
            "0.381105, 0.561956, 0.819399, 1.50842, 2.22095", \
            "0.92235, 1.12944, 1.39453, 2.08843, 2.80235", \
            "1.57648, 1.83407, 2.12755, 2.84301, 3.56399" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0576757, 0.20927, 0.501289, 1.32688, 2.18864", \
            "0.0576443, 0.209286, 0.501135, 1.32697, 2.18852", \
            "0.057724, 0.209359, 0.501416, 1.3269, 2.18865", \
            "0.06933, 0.212199, 0.501191, 1.32675, 2.18863", \
            "0.080853, 0.222986, 0.505677, 1.32681, 2.18855" \
          );
        }
      }
      internal_power () {
        related_pin : "A6";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00815473, 0.0123558, 0.0171478, 0.0292224, 0.041447", \
            "0.00833751, 0.0125073, 0.0173191, 0.0294038, 0.0416295", \
            "0.010168, 0.0142434, 0.0191118, 0.0312581, 0.0435076", \
            "0.0198163, 0.0247054, 0.0299584, 0.0424033, 0.0547479", \
            "0.0314797, 0.037706, 0.0439327, 0.0573208, 0.0700134" \
          );
        }
      }
      timing () {
        related_pin : "A7";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.213566, 0.395521, 0.651933, 1.34028, 2.05262", \
            "0.250498, 0.432056, 0.688678, 1.37712, 2.08949", \
            "0.38059, 0.561416, 0.818852, 1.50789, 2.22042", \
            "0.921829, 1.12889, 1.39397, 2.08787, 2.80179", \
            "1.57595, 1.83352, 2.12695, 2.84241, 3.56339" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0576853, 0.209244, 0.501351, 1.32692, 2.18864", \
            "0.057679, 0.209345, 0.501323, 1.32681, 2.18864", \
            "0.057758, 0.209363, 0.501427, 1.32695, 2.18864", \
            "0.069333, 0.212181, 0.501205, 1.32677, 2.18864", \
            "0.080846, 0.222961, 0.50542, 1.3268, 2.18858" \
          );
        }
      }
      internal_power () {
        related_pin : "A7";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00811226, 0.0123116, 0.0171041, 0.0291792, 0.0414038", \
            "0.00831031, 0.0124774, 0.0172904, 0.0293758, 0.0416015", \
            "0.0101584, 0.0142332, 0.0190934, 0.0312408, 0.0434903", \
            "0.0198007, 0.0246891, 0.0299417, 0.042386, 0.0547317", \
            "0.0314639, 0.0376899, 0.0439165, 0.0573035, 0.069995" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "(A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7) | (!A0&A1&!A2&!A3&!A4&!A5&!A6&!A7) | (!A0&!A1&A2&!A3&!A4&!A5&!A6&!A7) | (!A0&!A1&!A2&A3&!A4&!A5&!A6&!A7) | (!A0&!A1&!A2&!A3&A4&!A5&!A6&!A7) | (!A0&!A1&!A2&!A3&!A4&A5&!A6&!A7) | (!A0&!A1&!A2&!A3&!A4&!A5&A6&!A7) | (!A0&!A1&!A2&!A3&!A4&!A5&!A6&A7)";
        sdf_cond : "(A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7) | (!A0&A1&!A2&!A3&!A4&!A5&!A6&!A7) | (!A0&!A1&A2&!A3&!A4&!A5&!A6&!A7) | (!A0&!A1&!A2&A3&!A4&!A5&!A6&!A7) | (!A0&!A1&!A2&!A3&A4&!A5&!A6&!A7) | (!A0&!A1&!A2&!A3&!A4&A5&!A6&!A7) | (!A0&!A1&!A2&!A3&!A4&!A5&A6&!A7) | (!A0&!A1&!A2&!A3&!A4&!A5&!A6&A7)";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.252658, 0.434385, 0.690897, 1.37927, 2.09166", \
            "0.289504, 0.471157, 0.727797, 1.41624, 2.12859", \
            "0.400279, 0.581404, 0.838389, 1.52706, 2.23947", \
            "0.827692, 1.0372, 1.30439, 1.99936, 2.71357", \
            "1.35861, 1.60933, 1.90343, 2.62347, 3.34671" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0576845, 0.209245, 0.50143, 1.32674, 2.18855", \
            "0.0576255, 0.209278, 0.501003, 1.32694, 2.18862", \
            "0.057674, 0.209227, 0.501424, 1.32689, 2.18853", \
            "0.06878, 0.214952, 0.501808, 1.32693, 2.18859", \
            "0.078381, 0.226435, 0.51008, 1.32772, 2.18858" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00822855, 0.0124072, 0.0172155, 0.0293222, 0.0415815", \
            "0.00820607, 0.0123789, 0.0171979, 0.029307, 0.0415642", \
            "0.00892818, 0.0130474, 0.0178963, 0.0300315, 0.0422952", \
            "0.0152769, 0.0201919, 0.0255588, 0.0380929, 0.0504807", \
            "0.0244273, 0.0303794, 0.0365805, 0.05015, 0.0629818" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.233406, 0.386007, 0.62266, 1.27248, 1.94763", \
            "0.267742, 0.420343, 0.656969, 1.30679, 1.98203", \
            "0.375425, 0.527626, 0.764362, 1.41447, 2.08967", \
            "0.727762, 0.895843, 1.13313, 1.78282, 2.45819", \
            "1.01933, 1.21537, 1.45564, 2.10532, 2.78008" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.053976, 0.210809, 0.520357, 1.39432, 2.30481", \
            "0.053826, 0.210826, 0.520446, 1.39432, 2.30481", \
            "0.054062, 0.210894, 0.520439, 1.39428, 2.30487", \
            "0.077805, 0.220556, 0.522338, 1.3941, 2.30476", \
            "0.106797, 0.241173, 0.530053, 1.39623, 2.30571" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014262, 0.0147189, 0.0149447, 0.0150212, 0.0149359", \
            "0.0141452, 0.0145914, 0.014811, 0.014886, 0.0147971", \
            "0.0140682, 0.0144519, 0.0146702, 0.0147584, 0.0146725", \
            "0.0145692, 0.0147407, 0.0149353, 0.0150275, 0.0149457", \
            "0.0154678, 0.0154744, 0.0155975, 0.0156333, 0.0155392" \
          );
        }
      }
    }
  }
}
