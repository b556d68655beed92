library (crosscheck_garbled) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (isb_dor8_ss_1) {
    leakage_power () {
      value : 104.0
      when : "CLK&A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7";
    }
    pin (A0 {
      direction : input;
  }
}
