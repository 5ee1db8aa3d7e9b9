library (dacorner_typ_1p20V_25C) {
  comment : "written by dacorner (python tests/cases/grid/write_grid.py) from its own ngspice runs of the kit netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_sg13g2_inv_8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0573, 0.0963");
    index_2 ("0.001, 0.0125, 0.024");
  }
  lu_table_template (delay_sg13g2_nand2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0573, 0.0963");
    index_2 ("0.001, 0.0038, 0.0066");
  }
  cell (sg13g2_inv_8) {
    area : 18.144;
    cell_leakage_power : 481.057;
    leakage_power () {
      value : 321.259;
      when : "!A";
    }
    leakage_power () {
      value : 640.855;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0245426;
      rise_capacitance : 0.0245426;
      rise_capacitance_range (0.0245426, 0.0245426);
      fall_capacitance : 0.0245426;
      fall_capacitance_range (0.0245426, 0.0245426);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.024;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_inv_8) {
          values ( \
            "0.0142866, 0.0188856, 0.0231147", \
            "0.0219274, 0.0312227, 0.0378557", \
            "0.026317, 0.0387919, 0.0478169" \
          );
        }
        rise_transition (delay_sg13g2_inv_8) {
          values ( \
            "0.00704577, 0.0113443, 0.0167059", \
            "0.01507, 0.0206437, 0.0246375", \
            "0.0207798, 0.0284187, 0.0338655" \
          );
        }
        cell_fall (delay_sg13g2_inv_8) {
          values ( \
            "0.0135113, 0.0175336, 0.0209577", \
            "0.0218734, 0.0300351, 0.0358476", \
            "0.0270647, 0.038179, 0.0461593" \
          );
        }
        fall_transition (delay_sg13g2_inv_8) {
          values ( \
            "0.00551821, 0.00850618, 0.0123111", \
            "0.0124728, 0.0169244, 0.0201445", \
            "0.0179447, 0.0241352, 0.0284613" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 77.3711;
    leakage_power () {
      value : 47.1808;
      when : "!A&!B";
    }
    leakage_power () {
      value : 64.9355;
      when : "!A&B";
    }
    leakage_power () {
      value : 38.3106;
      when : "A&!B";
    }
    leakage_power () {
      value : 159.057;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.003749;
      rise_capacitance : 0.00374898;
      rise_capacitance_range (0.00374898, 0.00374898);
      fall_capacitance : 0.00374902;
      fall_capacitance_range (0.00374902, 0.00374902);
    }
    pin (B) {
      direction : input;
      capacitance : 0.00364117;
      rise_capacitance : 0.00369359;
      rise_capacitance_range (0.00369359, 0.00369359);
      fall_capacitance : 0.00358875;
      fall_capacitance_range (0.00358875, 0.00358875);
    }
    pin (Y) {
      direction : output;
      function : "!A|!B";
      max_capacitance : 0.0066;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand2_1) {
          values ( \
            "0.0221373, 0.0305196, 0.0385814", \
            "0.0359353, 0.0466071, 0.0547408", \
            "0.0447609, 0.0592881, 0.0702589" \
          );
        }
        rise_transition (delay_sg13g2_nand2_1) {
          values ( \
            "0.0140979, 0.0252846, 0.036494", \
            "0.0226725, 0.0298046, 0.0387735", \
            "0.0312826, 0.0399292, 0.0468874" \
          );
        }
        cell_fall (delay_sg13g2_nand2_1) {
          values ( \
            "0.0291307, 0.0414164, 0.0532557", \
            "0.0431155, 0.0557023, 0.0675213", \
            "0.0535336, 0.0699968, 0.0828652" \
          );
        }
        fall_transition (delay_sg13g2_nand2_1) {
          values ( \
            "0.0194756, 0.0346655, 0.0498235", \
            "0.0246062, 0.0365285, 0.050227", \
            "0.0332257, 0.0441235, 0.0554779" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand2_1) {
          values ( \
            "0.0261042, 0.0344378, 0.0424868", \
            "0.0417235, 0.0507854, 0.0588686", \
            "0.053156, 0.0654811, 0.0753085" \
          );
        }
        rise_transition (delay_sg13g2_nand2_1) {
          values ( \
            "0.0182268, 0.029492, 0.0407207", \
            "0.0239776, 0.0325569, 0.0422164", \
            "0.0329743, 0.0412799, 0.0491397" \
          );
        }
        cell_fall (delay_sg13g2_nand2_1) {
          values ( \
            "0.035065, 0.0470782, 0.0587663", \
            "0.0495136, 0.0615276, 0.0733028", \
            "0.0608622, 0.0751342, 0.0873648" \
          );
        }
        fall_transition (delay_sg13g2_nand2_1) {
          values ( \
            "0.0194727, 0.0346736, 0.0498219", \
            "0.0210831, 0.0350873, 0.0498487", \
            "0.0264234, 0.0390974, 0.0524594" \
          );
        }
      }
    }
  }
}
