library (sg13g2_dc_typ) {
  delay_model : table_lookup;
  time_unit : "1ps";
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
          index_1 ("18.6, 200, 2507.4");
          values ("210, 300, 4179");
        }
        fall_constraint (pulse_width_template) {
          index_1 ("18.6, 100, 2507.4");
          values ("250, 250, 4179");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_width_template) {
          index_1 ("18.6, 2507.4");
          values ("120, 4179");
        }
      }
    }
  }
}
