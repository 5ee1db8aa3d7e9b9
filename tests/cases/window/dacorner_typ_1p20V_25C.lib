/* ----------------------------------------------------------------------------
 * window/dacorner_typ_1p20V_25C.lib
 * Hand-made nand2_1 tables for the bench windows
 * ---------------------------------------------------------------------------- */

/* The values are near a tenth of the cell's real delays and slews, so that a
 * window sized from them is too short, and every table has four different
 * corners. */

library (dacorner_typ_1p20V_25C) {
  delay_model                   : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit                     : "1ns";
  voltage_unit                  : "1V";
  input_threshold_pct_rise      : 50;
  input_threshold_pct_fall      : 50;
  output_threshold_pct_rise     : 50;
  output_threshold_pct_fall     : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library      : 1;
  lu_table_template (delay_sg13g2_nand2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0066, 0.0234");
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand2_1) {
          values ("0.004, 0.007, 0.015", "0.008, 0.012, 0.020", "0.010, 0.016, 0.026");
        }
        rise_transition (delay_sg13g2_nand2_1) {
          values ("0.002, 0.006, 0.017", "0.005, 0.008, 0.018", "0.007, 0.011, 0.019");
        }
        cell_fall (delay_sg13g2_nand2_1) {
          values ("0.005, 0.009, 0.021", "0.009, 0.014, 0.026", "0.012, 0.019, 0.031");
        }
        fall_transition (delay_sg13g2_nand2_1) {
          values ("0.003, 0.008, 0.024", "0.006, 0.009, 0.023", "0.008, 0.012, 0.025");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand2_1) {
          values ("0.0045, 0.0075, 0.016", "0.009, 0.013, 0.021", "0.012, 0.017, 0.027");
        }
        rise_transition (delay_sg13g2_nand2_1) {
          values ("0.003, 0.007, 0.018", "0.0055, 0.0085, 0.0185", "0.008, 0.0115, 0.020");
        }
        cell_fall (delay_sg13g2_nand2_1) {
          values ("0.006, 0.010, 0.022", "0.010, 0.015, 0.027", "0.013, 0.0195, 0.032");
        }
        fall_transition (delay_sg13g2_nand2_1) {
          values ("0.0035, 0.0085, 0.0245", "0.0045, 0.0088, 0.0235", "0.006, 0.0105, 0.024");
        }
      }
    }
  }
}
