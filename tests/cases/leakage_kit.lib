/* ----------------------------------------------------------------------------
 * leakage_kit.lib
 * Kit-style leakage of the same cells, outputs in conditions
 * ---------------------------------------------------------------------------- */

library (sg13g2_stdcell_case) {
  leakage_power_unit : "1pW";

  cell (case_nand2) {
    leakage_power () { value : 121.0; when : "A&B&!Y";  }
    leakage_power () { value : 123.6; when : "A&!B&Y";  }
    leakage_power () { value :  65.0; when : "!A&B&Y";  }
    leakage_power () { value : 104.0; when : "!A&!B&Y"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A*B)"; }
  }

  cell (case_nor2) {
    leakage_power () { value :  60.0; when : "A&B&!Y";  }
    leakage_power () { value :  80.0; when : "A&!B&!Y"; }
    leakage_power () { value :  94.0; when : "!A&B&!Y"; }
    leakage_power () { value :  91.0; when : "!A&!B&Y"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A+B)"; }
  }
}
