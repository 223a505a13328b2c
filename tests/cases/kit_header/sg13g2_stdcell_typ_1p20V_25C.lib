/* A small library header in the layout of the kit's shipped Liberty, written for the kit tests. */
library (header_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 31;
  nom_voltage : 1.17;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (header_case) {
    process : 1;
    temperature : 31;
    voltage : 1.17;
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.5, 1.25, 2.5");
  }
  cell (sg13g2_inv_1) {
    area : 5.4;
  }
}
