library (strike_window_ps) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  capacitive_load_unit (1, pf) ;
  cell (probe_dice) {
    pin (D) {
      direction : input ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("500") ; }
        fall_constraint (scalar) { values ("250") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-300") ; }
        fall_constraint (scalar) { values ("-450") ; }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
  }
}
