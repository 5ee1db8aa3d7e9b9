/* ----------------------------------------------------------------------------
 * dacorner_typ_1p50V_25C.lib
 * Two-by-two grids for short command-line builds
 * ---------------------------------------------------------------------------- */

library (dacorner_typ_1p50V_25C) {
  lu_table_template (delay_sg13g2_inv_8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.1872");
  }
  lu_table_template (delay_sg13g2_nand2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.0624");
  }
}
