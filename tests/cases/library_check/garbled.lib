library (sg13g2_dc_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_dfrbp_2) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "RESET_B";
        sdf_cond : "RESET_B == 1'b1";
        rise_constraint (pulse_width_template) {
          index_1 ("0.0186, 0.2, 2.5074");
          values ("0.21, 0.3, 4.179");
        }
        fall_constraint (pulse_width_template) {
          index_1 ("0.0186, 0.1, 2.5074");
          values ("0.25, 0.25, 4.179");
        }
      }
    }
