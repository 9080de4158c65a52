/* Test input: a kit header with no time_unit, which the header reader must refuse */
library (garbled) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
}
