library (dacorner_typ_1p50V_25C) {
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
  nom_voltage : 1.5;
  operating_conditions (typ_1p50V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  default_operating_conditions : typ_1p50V_25C;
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
    cell_leakage_power : 1314.33;
    leakage_power () {
      value : 703.658;
      when : "!A";
    }
    leakage_power () {
      value : 1925;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0251558;
      rise_capacitance : 0.0251557;
      rise_capacitance_range (0.0251557, 0.0251557);
      fall_capacitance : 0.0251559;
      fall_capacitance_range (0.0251559, 0.0251559);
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
            "0.010194, 0.0145673, 0.0176486", \
            "0.0145372, 0.021831, 0.0274331", \
            "0.0172494, 0.0263486, 0.0334009" \
          );
        }
        rise_transition (delay_sg13g2_inv_8) {
          values ( \
            "0.0071306, 0.00992135, 0.0131623", \
            "0.012651, 0.0180882, 0.0222887", \
            "0.017003, 0.023764, 0.0290576" \
          );
        }
        cell_fall (delay_sg13g2_inv_8) {
          values ( \
            "0.00954485, 0.0133868, 0.0161782", \
            "0.0136358, 0.0202081, 0.0252008", \
            "0.0160261, 0.0243698, 0.0307462" \
          );
        }
        fall_transition (delay_sg13g2_inv_8) {
          values ( \
            "0.00537036, 0.00770918, 0.00991804", \
            "0.010938, 0.0152047, 0.018426", \
            "0.0153915, 0.0209039, 0.0250352" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 228.386;
    leakage_power () {
      value : 125.841;
      when : "!A&!B";
    }
    leakage_power () {
      value : 228.284;
      when : "!A&B";
    }
    leakage_power () {
      value : 84.9383;
      when : "A&!B";
    }
    leakage_power () {
      value : 474.48;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00382568;
      rise_capacitance : 0.00382569;
      rise_capacitance_range (0.00382569, 0.00382569);
      fall_capacitance : 0.00382567;
      fall_capacitance_range (0.00382567, 0.00382567);
    }
    pin (B) {
      direction : input;
      capacitance : 0.00373487;
      rise_capacitance : 0.00377559;
      rise_capacitance_range (0.00377559, 0.00377559);
      fall_capacitance : 0.00369415;
      fall_capacitance_range (0.00369415, 0.00369415);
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
            "0.0169056, 0.0227827, 0.0285325", \
            "0.0253342, 0.0347977, 0.0422187", \
            "0.030239, 0.0422925, 0.0519015" \
          );
        }
        rise_transition (delay_sg13g2_nand2_1) {
          values ( \
            "0.0112645, 0.0184222, 0.0265269", \
            "0.0203939, 0.0271872, 0.0327124", \
            "0.0269901, 0.0356287, 0.0426207" \
          );
        }
        cell_fall (delay_sg13g2_nand2_1) {
          values ( \
            "0.0207426, 0.0289501, 0.0369376", \
            "0.0302928, 0.0410321, 0.0496428", \
            "0.0363688, 0.0497141, 0.0606057" \
          );
        }
        fall_transition (delay_sg13g2_nand2_1) {
          values ( \
            "0.0134106, 0.0236132, 0.0339738", \
            "0.021563, 0.0295686, 0.0376039", \
            "0.0278279, 0.0379391, 0.04629" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand2_1) {
          values ( \
            "0.019832, 0.0257578, 0.031493", \
            "0.0309198, 0.0390948, 0.0457956", \
            "0.0377543, 0.0482059, 0.0568795" \
          );
        }
        rise_transition (delay_sg13g2_nand2_1) {
          values ( \
            "0.0141798, 0.021984, 0.0301773", \
            "0.0228402, 0.0291184, 0.0352628", \
            "0.0299564, 0.0381199, 0.044877" \
          );
        }
        cell_fall (delay_sg13g2_nand2_1) {
          values ( \
            "0.0246861, 0.0328385, 0.0407635", \
            "0.0334661, 0.0431184, 0.0514878", \
            "0.038884, 0.05057, 0.0604933" \
          );
        }
        fall_transition (delay_sg13g2_nand2_1) {
          values ( \
            "0.0132811, 0.0236278, 0.0339697", \
            "0.0181589, 0.026862, 0.035957", \
            "0.0236427, 0.0330602, 0.0418642" \
          );
        }
      }
    }
  }
}
