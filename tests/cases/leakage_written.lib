/* ----------------------------------------------------------------------------
 * leakage_written.lib
 * Written leakage of two two-input cells
 * ---------------------------------------------------------------------------- */

library (dacorner_case) {
  leakage_power_unit : "1pW";

  cell (case_nand2) {
    leakage_power () { value :  96.0; when : "!A&!B"; }
    leakage_power () { value :  84.5; when : "!A&B";  }
    leakage_power () { value :  82.4; when : "A&!B";  }
    leakage_power () { value : 110.0; when : "A&B";   }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!A|!B"; }
  }

  cell (case_nor2) {
    leakage_power () { value :  70.0; when : "!A&!B"; }
    leakage_power () { value : 141.0; when : "!A&B";  }
    leakage_power () { value :  88.0; when : "A&!B";  }
    leakage_power () { value :  63.0; when : "A&B";   }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!A&!B"; }
  }
}
