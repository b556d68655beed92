library (isobleed_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (isobleed_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : isobleed_typ_1p20V_25C;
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
    cell_leakage_power : 137.639;
    leakage_power () {
      value : 167.141;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
    leakage_power () {
      value : 160.021;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!Z";
    }
    leakage_power () {
      value : 85.7563;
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
      min_pulse_width_low : 2.6109;
      capacitance : 0.000750319;
      rise_capacitance : 0.000752408;
      fall_capacitance : 0.000748231;
      internal_power () {
        rise_power (scalar) { values ("-0.000925858"); }
        fall_power (scalar) { values ("0.000920731"); }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.000979804;
      rise_capacitance : 0.00109883;
      fall_capacitance : 0.000860775;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00106539;
      rise_capacitance : 0.00119886;
      fall_capacitance : 0.000931917;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00105257;
      rise_capacitance : 0.00119538;
      fall_capacitance : 0.000909767;
    }
    pin (A3) {
      direction : input;
      capacitance : 0.00107059;
      rise_capacitance : 0.00120344;
      fall_capacitance : 0.000937733;
    }
    pin (A4) {
      direction : input;
      capacitance : 0.00105144;
      rise_capacitance : 0.00119432;
      fall_capacitance : 0.00090855;
    }
    pin (A5) {
      direction : input;
      capacitance : 0.0010675;
      rise_capacitance : 0.00120064;
      fall_capacitance : 0.000934358;
    }
    pin (A6) {
      direction : input;
      capacitance : 0.00106307;
      rise_capacitance : 0.00120831;
      fall_capacitance : 0.000917833;
    }
    pin (A7) {
      direction : input;
      capacitance : 0.00106675;
      rise_capacitance : 0.00120163;
      fall_capacitance : 0.000931858;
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
            "0.0704729, 0.15335, 0.294614, 0.686172, 1.09329", \
            "0.110962, 0.193924, 0.335436, 0.727076, 1.13426", \
            "0.226455, 0.316107, 0.458672, 0.850902, 1.25826", \
            "0.593735, 0.720934, 0.881405, 1.28965, 1.70268", \
            "1.03542, 1.19753, 1.38191, 1.82183, 2.25187" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0224814, 0.120631, 0.309686, 0.835888, 1.38361", \
            "0.0226259, 0.120637, 0.30979, 0.835866, 1.38361", \
            "0.0289629, 0.12134, 0.309819, 0.83596, 1.3836", \
            "0.042462, 0.130614, 0.314114, 0.837163, 1.38346", \
            "0.049277, 0.138725, 0.319623, 0.844073, 1.38865" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00708189, 0.0106689, 0.0157009, 0.0294774, 0.0437124", \
            "0.00810652, 0.0116958, 0.0167928, 0.0306046, 0.0448455", \
            "0.012339, 0.0165007, 0.0218275, 0.0357719, 0.0500558", \
            "0.0265132, 0.0327115, 0.0393738, 0.0546879, 0.0695661", \
            "0.0436263, 0.0516274, 0.0597598, 0.0770124, 0.0930726" \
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
            "0.0706287, 0.153484, 0.294762, 0.686305, 1.09343", \
            "0.111082, 0.194021, 0.335523, 0.727183, 1.13437", \
            "0.226552, 0.316171, 0.458776, 0.851003, 1.25837", \
            "0.593838, 0.721039, 0.881517, 1.28978, 1.70279", \
            "1.03552, 1.19763, 1.38201, 1.82201, 2.25199" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0224338, 0.120682, 0.309805, 0.835922, 1.38361", \
            "0.0226501, 0.12062, 0.309752, 0.835818, 1.38358", \
            "0.0289654, 0.121317, 0.309818, 0.835988, 1.38359", \
            "0.042463, 0.130612, 0.314129, 0.837161, 1.3835", \
            "0.049276, 0.138729, 0.319986, 0.844037, 1.38866" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00702446, 0.0106109, 0.0156418, 0.0294186, 0.0436524", \
            "0.00803626, 0.0116269, 0.0167302, 0.0305386, 0.0447771", \
            "0.0122676, 0.0164242, 0.0217569, 0.0357011, 0.049985", \
            "0.026442, 0.0326404, 0.039303, 0.0546183, 0.0694953", \
            "0.0435551, 0.0515562, 0.0596878, 0.0769404, 0.0930018" \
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
            "0.0707229, 0.153577, 0.294852, 0.686389, 1.09351", \
            "0.111146, 0.19408, 0.335588, 0.727248, 1.13442", \
            "0.226613, 0.316241, 0.458842, 0.851066, 1.25843", \
            "0.593903, 0.721106, 0.881589, 1.28986, 1.70287", \
            "1.03559, 1.1977, 1.38208, 1.82203, 2.25208" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0224746, 0.120647, 0.30983, 0.83594, 1.38361", \
            "0.0226444, 0.120568, 0.309739, 0.835782, 1.38359", \
            "0.0289671, 0.121314, 0.309816, 0.836003, 1.38359", \
            "0.042464, 0.130615, 0.314139, 0.83716, 1.38352", \
            "0.049275, 0.138731, 0.319991, 0.844101, 1.38867" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00707886, 0.0106641, 0.0156942, 0.0294702, 0.0437052", \
            "0.00808095, 0.0116731, 0.0167752, 0.0305878, 0.0448239", \
            "0.0123123, 0.0164695, 0.0218019, 0.0357455, 0.0500306", \
            "0.0264867, 0.0326851, 0.0393474, 0.0546627, 0.0695409", \
            "0.0435999, 0.0516011, 0.0597334, 0.0769872, 0.0930474" \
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
            "0.0706224, 0.153478, 0.294756, 0.686299, 1.09343", \
            "0.111077, 0.194017, 0.335519, 0.727175, 1.13436", \
            "0.226547, 0.316166, 0.458772, 0.850998, 1.25836", \
            "0.593833, 0.721035, 0.881512, 1.28977, 1.70279", \
            "1.03552, 1.19763, 1.38201, 1.82195, 2.25199" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0224319, 0.12068, 0.309802, 0.83592, 1.38361", \
            "0.0226502, 0.120621, 0.309754, 0.835816, 1.38358", \
            "0.0289653, 0.121317, 0.309818, 0.835986, 1.38359", \
            "0.042463, 0.130612, 0.314128, 0.837161, 1.3835", \
            "0.049276, 0.138728, 0.319986, 0.844089, 1.38866" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00703283, 0.0106193, 0.0156502, 0.029427, 0.0436608", \
            "0.00804513, 0.0116358, 0.0167391, 0.0305458, 0.0447855", \
            "0.0122766, 0.016433, 0.0217658, 0.0357095, 0.0499934", \
            "0.0264508, 0.0326493, 0.0393114, 0.0546267, 0.0695049", \
            "0.043564, 0.0515652, 0.0596974, 0.0769512, 0.0930102" \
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
            "0.0707237, 0.153578, 0.294853, 0.686389, 1.09351", \
            "0.111146, 0.19408, 0.335589, 0.727249, 1.13442", \
            "0.226613, 0.316242, 0.458843, 0.851067, 1.25843", \
            "0.593904, 0.721106, 0.881589, 1.28986, 1.70287", \
            "1.03559, 1.1977, 1.38208, 1.82203, 2.25208" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0224751, 0.120646, 0.30983, 0.83594, 1.38361", \
            "0.0226444, 0.120568, 0.309739, 0.835783, 1.38359", \
            "0.028967, 0.121315, 0.309816, 0.836003, 1.38359", \
            "0.042463, 0.130615, 0.314139, 0.83716, 1.38352", \
            "0.049275, 0.138731, 0.319991, 0.844101, 1.38867" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00707814, 0.0106634, 0.0156935, 0.0294702, 0.043704", \
            "0.00808016, 0.0116722, 0.0167744, 0.0305866, 0.0448227", \
            "0.0123116, 0.0164688, 0.0218011, 0.0357455, 0.0500294", \
            "0.0264859, 0.0326844, 0.0393474, 0.0546627, 0.0695397", \
            "0.0435991, 0.0516002, 0.0597322, 0.076986, 0.0930462" \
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
            "0.0706253, 0.153481, 0.294759, 0.686302, 1.09343", \
            "0.111079, 0.194019, 0.335521, 0.727177, 1.13436", \
            "0.226549, 0.316168, 0.458774, 0.851, 1.25836", \
            "0.593835, 0.721037, 0.881515, 1.28978, 1.70279", \
            "1.03552, 1.19763, 1.38201, 1.82195, 2.25199" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0224328, 0.120681, 0.309803, 0.835921, 1.38361", \
            "0.0226502, 0.12062, 0.309754, 0.835815, 1.38358", \
            "0.0289654, 0.121317, 0.309818, 0.835987, 1.38359", \
            "0.042463, 0.130612, 0.314129, 0.837162, 1.3835", \
            "0.049276, 0.138729, 0.319986, 0.84409, 1.38866" \
          );
        }
      }
      internal_power () {
        related_pin : "A5";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00703183, 0.0106184, 0.0156492, 0.0294258, 0.0436596", \
            "0.0080439, 0.0116344, 0.0167378, 0.0305446, 0.0447843", \
            "0.0122753, 0.0164318, 0.0217646, 0.0357083, 0.0499922", \
            "0.0264496, 0.0326481, 0.0393102, 0.0546255, 0.0695037", \
            "0.0435628, 0.0515639, 0.0596962, 0.07695, 0.093009" \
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
            "0.0707472, 0.153601, 0.294875, 0.68641, 1.09353", \
            "0.111161, 0.194095, 0.335604, 0.727265, 1.13444", \
            "0.226628, 0.316259, 0.458859, 0.851082, 1.25845", \
            "0.59392, 0.721122, 0.881607, 1.28988, 1.70288", \
            "1.03561, 1.19772, 1.3821, 1.82205, 2.2521" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0224916, 0.12063, 0.309832, 0.835944, 1.38361", \
            "0.0226445, 0.120568, 0.309735, 0.835775, 1.38359", \
            "0.0289675, 0.121313, 0.309815, 0.836006, 1.38358", \
            "0.042463, 0.130616, 0.314141, 0.83716, 1.38352", \
            "0.049274, 0.138731, 0.319993, 0.844103, 1.38867" \
          );
        }
      }
      internal_power () {
        related_pin : "A6";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.007074, 0.0106589, 0.0156889, 0.0294654, 0.0436992", \
            "0.00807393, 0.0116661, 0.016768, 0.0305806, 0.0448167", \
            "0.0123051, 0.0164625, 0.0217947, 0.0357383, 0.0500234", \
            "0.0264794, 0.0326779, 0.0393402, 0.0546555, 0.0695337", \
            "0.0435927, 0.0515938, 0.0597262, 0.07698, 0.0930402" \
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
            "0.070643, 0.153497, 0.294776, 0.686318, 1.09344", \
            "0.111091, 0.19403, 0.335533, 0.727192, 1.13437", \
            "0.226561, 0.316181, 0.458786, 0.851012, 1.25838", \
            "0.593848, 0.721049, 0.881528, 1.28979, 1.7028", \
            "1.03553, 1.19764, 1.38202, 1.82196, 2.25201" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0224376, 0.120684, 0.309811, 0.835925, 1.38361", \
            "0.0226497, 0.120618, 0.309751, 0.835808, 1.38358", \
            "0.0289657, 0.121316, 0.309818, 0.83599, 1.38359", \
            "0.042463, 0.130612, 0.31413, 0.837161, 1.3835", \
            "0.049275, 0.138728, 0.319987, 0.844091, 1.38866" \
          );
        }
      }
      internal_power () {
        related_pin : "A7";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00701186, 0.0105984, 0.0156292, 0.0294054, 0.0436392", \
            "0.00802254, 0.0116132, 0.0167164, 0.030529, 0.0447627", \
            "0.0122538, 0.0164104, 0.0217431, 0.0356867, 0.0499718", \
            "0.0264282, 0.0326266, 0.0392898, 0.0546039, 0.0694821", \
            "0.0435413, 0.0515424, 0.0596746, 0.0769284, 0.0929886" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.093758, 0.180587, 0.319679, 0.703738, 1.10342", \
            "0.128371, 0.215079, 0.354323, 0.738493, 1.13824", \
            "0.176484, 0.263649, 0.403064, 0.787278, 1.18704", \
            "0.213165, 0.30351, 0.442797, 0.827186, 1.2269", \
            "0.300238, 0.404757, 0.544793, 0.928588, 1.32809", \
            "0.34299, 0.46125, 0.602583, 0.986154, 1.38531", \
            "0.364573, 0.500157, 0.644542, 1.02734, 1.42637", \
            "0.361292, 0.512603, 0.661483, 1.04337, 1.44229" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.027657, 0.123139, 0.309015, 0.831721, 1.37584", \
            "0.027751, 0.123171, 0.309027, 0.831683, 1.37585", \
            "0.030274, 0.123461, 0.309056, 0.831662, 1.37588", \
            "0.035421, 0.12491, 0.309193, 0.831729, 1.37583", \
            "0.052781, 0.134757, 0.312104, 0.832142, 1.37575", \
            "0.066483, 0.146082, 0.316098, 0.833228, 1.37639", \
            "0.081841, 0.162456, 0.322879, 0.834796, 1.37758", \
            "0.095479, 0.179612, 0.33112, 0.836421, 1.37872" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.213, 0.3294, 0.7962, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0105348, 0.010705, 0.0104388, 0.0101432, 0.0100572", \
            "0.0105133, 0.0106144, 0.0103737, 0.0101051, 0.0100326", \
            "0.010493, 0.0104775, 0.010273, 0.0100676, 0.0100073", \
            "0.0104973, 0.0103717, 0.0101833, 0.0100286, 0.00999208", \
            "0.0105939, 0.010094, 0.00987761, 0.00984284, 0.00986918", \
            "0.0107598, 0.00991468, 0.00964615, 0.00970353, 0.00978568", \
            "0.0109838, 0.00970484, 0.00935748, 0.00950992, 0.00965456", \
            "0.0112057, 0.00951524, 0.0090871, 0.00931746, 0.00952471" \
          );
        }
      }
    }
  }
  cell (isb_dor8_ss_1) {
    area : 34.4736;
    cell_leakage_power : 113.177;
    leakage_power () {
      value : 82.1662;
      when : "!CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
    leakage_power () {
      value : 178.737;
      when : "CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!Z";
    }
    leakage_power () {
      value : 103.762;
      when : "CLK&A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
    leakage_power () {
      value : 88.0427;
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
      min_pulse_width_low : 2.93251;
      capacitance : 0.00167248;
      rise_capacitance : 0.00169201;
      fall_capacitance : 0.00165295;
      internal_power () {
        rise_power (scalar) { values ("-0.000881198"); }
        fall_power (scalar) { values ("0.00111467"); }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00115328;
      rise_capacitance : 0.00132277;
      fall_capacitance : 0.0009838;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.194629"); }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00109282;
      rise_capacitance : 0.00123084;
      fall_capacitance : 0.0009548;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.194629"); }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0011657;
      rise_capacitance : 0.00133969;
      fall_capacitance : 0.000991717;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.194629"); }
      }
    }
    pin (A3) {
      direction : input;
      capacitance : 0.00110624;
      rise_capacitance : 0.00124355;
      fall_capacitance : 0.000968933;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.194629"); }
      }
    }
    pin (A4) {
      direction : input;
      capacitance : 0.001154;
      rise_capacitance : 0.00132378;
      fall_capacitance : 0.000984225;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.194629"); }
      }
    }
    pin (A5) {
      direction : input;
      capacitance : 0.00110351;
      rise_capacitance : 0.00124144;
      fall_capacitance : 0.000965575;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.194629"); }
      }
    }
    pin (A6) {
      direction : input;
      capacitance : 0.00115062;
      rise_capacitance : 0.00132159;
      fall_capacitance : 0.000979642;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.194629"); }
      }
    }
    pin (A7) {
      direction : input;
      capacitance : 0.00109339;
      rise_capacitance : 0.00123269;
      fall_capacitance : 0.000954092;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("0.194629"); }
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
            "0.125651, 0.238251, 0.400706, 0.838775, 1.29232", \
            "0.163607, 0.275763, 0.438427, 0.876665, 1.33025", \
            "0.295743, 0.408546, 0.571944, 1.01082, 1.46451", \
            "0.773652, 0.924535, 1.10472, 1.55503, 2.01236", \
            "1.35372, 1.54315, 1.75201, 2.23583, 2.70724" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0355159, 0.134602, 0.324517, 0.861372, 1.42057", \
            "0.0354969, 0.134642, 0.32439, 0.861517, 1.42058", \
            "0.0361668, 0.134704, 0.324732, 0.861382, 1.42065", \
            "0.049208, 0.142808, 0.327062, 0.861423, 1.42053", \
            "0.056039, 0.15161, 0.333433, 0.864194, 1.42078" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00954982, 0.0148363, 0.0211834, 0.0374151, 0.0539313", \
            "0.0102345, 0.0154447, 0.0218278, 0.0380879, 0.0546098", \
            "0.0148511, 0.0200229, 0.0264977, 0.0428624, 0.0594137", \
            "0.0327189, 0.0399541, 0.04767, 0.0651095, 0.0820483", \
            "0.0543201, 0.0635227, 0.0729384, 0.092535, 0.110584" \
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
            "0.125055, 0.237565, 0.399998, 0.838148, 1.29165", \
            "0.163157, 0.275265, 0.437939, 0.876157, 1.32976", \
            "0.295294, 0.408089, 0.571483, 1.01035, 1.46407", \
            "0.773214, 0.924074, 1.1042, 1.55452, 2.01184", \
            "1.35328, 1.5427, 1.75154, 2.2353, 2.7067" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0355027, 0.134626, 0.324393, 0.861476, 1.42051", \
            "0.0354685, 0.134643, 0.324593, 0.861465, 1.42063", \
            "0.0361545, 0.134725, 0.324721, 0.861416, 1.42065", \
            "0.049203, 0.142768, 0.326721, 0.861414, 1.42057", \
            "0.056037, 0.151592, 0.333389, 0.864134, 1.42084" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00951707, 0.0147942, 0.02114, 0.0373755, 0.0538905", \
            "0.0102225, 0.015422, 0.0218044, 0.0380687, 0.0545942", \
            "0.0148381, 0.0200091, 0.0264831, 0.0428528, 0.0594017", \
            "0.0327067, 0.0399405, 0.0476556, 0.0650927, 0.0820315", \
            "0.0543076, 0.0635098, 0.0729252, 0.0925194, 0.110565" \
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
            "0.125604, 0.238156, 0.400591, 0.838727, 1.29224", \
            "0.163576, 0.275691, 0.438353, 0.876554, 1.33018", \
            "0.295673, 0.408465, 0.571862, 1.01073, 1.46445", \
            "0.773591, 0.924467, 1.10463, 1.55494, 2.01227", \
            "1.35366, 1.54309, 1.75194, 2.23575, 2.70715" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0354802, 0.134628, 0.324392, 0.861483, 1.42059", \
            "0.0355187, 0.134641, 0.324414, 0.861423, 1.42052", \
            "0.0361581, 0.134701, 0.324688, 0.861378, 1.42065", \
            "0.04921, 0.14281, 0.327108, 0.861422, 1.42054", \
            "0.056039, 0.151606, 0.333423, 0.864181, 1.42077" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00955247, 0.0148351, 0.0211803, 0.0374139, 0.0539301", \
            "0.0102386, 0.0154388, 0.0218217, 0.0380867, 0.0546098", \
            "0.0148451, 0.0200157, 0.0264909, 0.0428612, 0.0594089", \
            "0.0327124, 0.0399474, 0.0476616, 0.0651023, 0.0820411", \
            "0.0543137, 0.0635161, 0.0729312, 0.0925278, 0.110576" \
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
            "0.12504, 0.237545, 0.399984, 0.838124, 1.29163", \
            "0.163139, 0.275248, 0.437923, 0.876183, 1.32974", \
            "0.295279, 0.408073, 0.571467, 1.01034, 1.46406", \
            "0.7732, 0.924059, 1.10418, 1.5545, 2.01182", \
            "1.35327, 1.54269, 1.75152, 2.23528, 2.70668" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0355141, 0.134628, 0.324307, 0.861485, 1.42052", \
            "0.0355215, 0.134642, 0.324587, 0.861518, 1.4206", \
            "0.036153, 0.134725, 0.32472, 0.86134, 1.42065", \
            "0.049202, 0.142774, 0.326728, 0.861414, 1.42057", \
            "0.056037, 0.151593, 0.333386, 0.864132, 1.42084" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00952813, 0.0148053, 0.0211514, 0.0373863, 0.0539013", \
            "0.010235, 0.015433, 0.0218154, 0.0380795, 0.0546062", \
            "0.0148493, 0.0200203, 0.0264942, 0.0428648, 0.0594125", \
            "0.0327179, 0.0399519, 0.0476664, 0.0651047, 0.0820423", \
            "0.0543189, 0.0635212, 0.072936, 0.0925302, 0.110576" \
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
            "0.125538, 0.238087, 0.400522, 0.838664, 1.29217", \
            "0.163527, 0.275641, 0.4383, 0.876504, 1.33013", \
            "0.295629, 0.40842, 0.571817, 1.01069, 1.4644", \
            "0.773547, 0.924419, 1.10458, 1.55489, 2.01222", \
            "1.35362, 1.54304, 1.7519, 2.23569, 2.7071" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0354842, 0.134628, 0.324374, 0.861448, 1.42058", \
            "0.035519, 0.134642, 0.324481, 0.861423, 1.4205", \
            "0.0361579, 0.134703, 0.32473, 0.861374, 1.42065", \
            "0.049209, 0.142799, 0.327025, 0.861421, 1.42054", \
            "0.056039, 0.151605, 0.333418, 0.864175, 1.42078" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00955876, 0.0148413, 0.0211864, 0.0374211, 0.0539361", \
            "0.0102476, 0.0154476, 0.0218306, 0.0380951, 0.0546182", \
            "0.014855, 0.0200257, 0.0265003, 0.0428708, 0.0594185", \
            "0.0327224, 0.0399572, 0.0476724, 0.0651119, 0.0820507", \
            "0.0543237, 0.0635261, 0.0729396, 0.0925374, 0.110585" \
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
            "0.125049, 0.237556, 0.399994, 0.838135, 1.29164", \
            "0.163147, 0.275256, 0.43793, 0.876185, 1.32975", \
            "0.295286, 0.40808, 0.571473, 1.01034, 1.46406", \
            "0.773206, 0.924066, 1.10419, 1.55451, 2.01183", \
            "1.35328, 1.5427, 1.75153, 2.23529, 2.70668" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0355127, 0.134628, 0.324308, 0.861483, 1.42052", \
            "0.0355214, 0.134643, 0.324583, 0.861521, 1.42059", \
            "0.0361534, 0.134725, 0.32472, 0.861415, 1.42065", \
            "0.049203, 0.142776, 0.326722, 0.861415, 1.42057", \
            "0.056037, 0.151593, 0.333388, 0.864132, 1.42084" \
          );
        }
      }
      internal_power () {
        related_pin : "A5";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00952705, 0.0148043, 0.0211504, 0.0373851, 0.0539001", \
            "0.0102336, 0.0154316, 0.021814, 0.0380783, 0.0546038", \
            "0.0148478, 0.0200187, 0.0264927, 0.0428624, 0.0594113", \
            "0.0327164, 0.0399504, 0.0476652, 0.0651023, 0.0820411", \
            "0.0543173, 0.0635196, 0.0729348, 0.092529, 0.110574" \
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
            "0.125557, 0.238107, 0.400542, 0.838682, 1.29219", \
            "0.163541, 0.275655, 0.438314, 0.876519, 1.33014", \
            "0.295642, 0.408433, 0.57183, 1.0107, 1.46442", \
            "0.773559, 0.924433, 1.1046, 1.55491, 2.01223", \
            "1.35363, 1.54306, 1.75191, 2.23571, 2.70711" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0354831, 0.134628, 0.32438, 0.861459, 1.42058", \
            "0.0355189, 0.134642, 0.32446, 0.861423, 1.42051", \
            "0.036158, 0.134703, 0.324731, 0.861376, 1.42065", \
            "0.049209, 0.142808, 0.327034, 0.861422, 1.42054", \
            "0.056039, 0.151605, 0.333419, 0.864177, 1.42077" \
          );
        }
      }
      internal_power () {
        related_pin : "A6";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00955537, 0.0148379, 0.0211831, 0.0374175, 0.0539325", \
            "0.0102434, 0.0154435, 0.0218265, 0.0380915, 0.0546146", \
            "0.0148505, 0.0200212, 0.0264959, 0.042866, 0.0594137", \
            "0.0327179, 0.0399529, 0.0476676, 0.0651071, 0.0820459", \
            "0.0543192, 0.0635217, 0.072936, 0.0925326, 0.11058" \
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
            "0.125074, 0.237584, 0.400019, 0.838167, 1.29167", \
            "0.163174, 0.275279, 0.437953, 0.876168, 1.32974", \
            "0.295306, 0.408101, 0.571495, 1.01036, 1.46408", \
            "0.773226, 0.924087, 1.10421, 1.55454, 2.01186", \
            "1.3533, 1.54272, 1.75155, 2.23531, 2.70671" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0355013, 0.134626, 0.324371, 0.861472, 1.42051", \
            "0.0355238, 0.134643, 0.324582, 0.861459, 1.42065", \
            "0.0361545, 0.134723, 0.324721, 0.861416, 1.42065", \
            "0.049203, 0.142777, 0.32671, 0.861415, 1.42057", \
            "0.056037, 0.151593, 0.333389, 0.864135, 1.42083" \
          );
        }
      }
      internal_power () {
        related_pin : "A7";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00950852, 0.0147858, 0.0211322, 0.0373671, 0.0538821", \
            "0.0102148, 0.0154126, 0.021795, 0.0380591, 0.0545858", \
            "0.0148285, 0.0199994, 0.0264733, 0.0428432, 0.0593921", \
            "0.0326969, 0.0399309, 0.047646, 0.0650831, 0.0820219", \
            "0.0542979, 0.0635001, 0.0729156, 0.0925098, 0.110555" \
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
            "0.147881, 0.260353, 0.422856, 0.86099, 1.31454", \
            "0.183847, 0.296155, 0.45873, 0.896905, 1.35049", \
            "0.286497, 0.400144, 0.563367, 1.00193, 1.45562", \
            "0.652477, 0.799863, 0.980661, 1.43302, 1.89129", \
            "1.10357, 1.28227, 1.4863, 1.96969, 2.44334" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0355348, 0.134602, 0.324304, 0.861521, 1.42061", \
            "0.0353509, 0.13452, 0.324358, 0.861517, 1.42053", \
            "0.0366654, 0.13473, 0.324556, 0.861498, 1.42056", \
            "0.047816, 0.144841, 0.329184, 0.86164, 1.42053", \
            "0.053922, 0.153559, 0.336818, 0.868046, 1.42353" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00957732, 0.0148105, 0.0211439, 0.0373555, 0.0538383", \
            "0.00970731, 0.0149125, 0.0212593, 0.0374802, 0.0539667", \
            "0.0119835, 0.017248, 0.0236882, 0.0399822, 0.0564879", \
            "0.024871, 0.0317665, 0.0394628, 0.0570509, 0.0740509", \
            "0.0417284, 0.0501414, 0.0591846, 0.0786627, 0.0968279" \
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
            "0.149435, 0.242264, 0.382852, 0.768211, 1.16861", \
            "0.182544, 0.275332, 0.415899, 0.801257, 1.20167", \
            "0.284888, 0.377579, 0.518231, 0.903671, 1.30418", \
            "0.540533, 0.653832, 0.796356, 1.1817, 1.58179", \
            "0.742871, 0.877898, 1.0247, 1.40975, 1.81006" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.033866, 0.126973, 0.311031, 0.833519, 1.37764", \
            "0.033578, 0.126985, 0.311064, 0.83351, 1.3777", \
            "0.035035, 0.127211, 0.311082, 0.833512, 1.37772", \
            "0.059114, 0.141475, 0.315802, 0.834379, 1.37792", \
            "0.079298, 0.160736, 0.323978, 0.836585, 1.37991" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0178978, 0.0183976, 0.0186495, 0.0188469, 0.0189377", \
            "0.017715, 0.0181883, 0.0184392, 0.0186409, 0.0187328", \
            "0.0177933, 0.0181338, 0.0184003, 0.0186349, 0.0187437", \
            "0.0193515, 0.0193337, 0.0195208, 0.0197776, 0.0198978", \
            "0.0218875, 0.0215746, 0.0216516, 0.0218628, 0.0219827" \
          );
        }
      }
    }
  }
}
