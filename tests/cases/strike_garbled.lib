library (strike_garbled) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell (probe_dice) {
    pin (D) {
      direction : input ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.5ns") ; }
        fall_constraint (scalar) { values ("0.25") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.3") ; }
        fall_constraint (scalar) { values ("-0.45") ; }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
  }
}
