/* ----------------------------------------------------------------------------
 * garbled_header.lib
 * Kit-style Liberty header that has lost a colon
 * ---------------------------------------------------------------------------- */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model                   : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit                    "1uA";
  leakage_power_unit            : "1pW";
  pulling_resistance_unit       : "1kohm";
  time_unit                     : "1ns";
  voltage_unit                  : "1V";
  input_threshold_pct_fall      : 50;
  input_threshold_pct_rise      : 50;
  output_threshold_pct_fall     : 50;
  output_threshold_pct_rise     : 50;
  slew_derate_from_library      : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process     : 1;
    temperature : 25;
    voltage     : 1.2;
  }
}
