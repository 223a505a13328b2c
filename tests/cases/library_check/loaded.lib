library (sg13g2_dc_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (pulse_width_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (pulse_width_load_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_out_total_output_net_capacitance;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.3");
  }
  cell (sg13g2_slgcp_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!SCE";
        sdf_cond : "SCE == 1'b0";
        fall_constraint (pulse_width_template) {
          index_1 ("0.0186, 0.2, 2.5074");
          values ("0.09, 0.3, 4.2");
        }
      }
      timing () {
        related_pin : "CLK";
        related_output_pin : "GCLK";
        timing_type : min_pulse_width;
        when : "GATE&!SCE";
        sdf_cond : "GATE == 1'b1 && SCE == 1'b0";
        rise_constraint (pulse_width_load_template) {
          index_1 ("0.0186, 0.2, 2.5074");
          index_2 ("0.001, 0.0234, 0.3");
          values ("0.067, 0.201, 1.97", "0.3, 0.45, 2.2", "4.18, 4.3, 6.1");
        }
      }
    }
  }
}
