library (strike_window) {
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
        rise_constraint (scalar) { values ("0.5") ; }
        fall_constraint (scalar) { values ("0.25") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.3") ; }
        fall_constraint (scalar) { values ("-0.45") ; }
      }
    }
    pin (SI) {
      direction : input ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.125") ; }
        fall_constraint (scalar) { values ("0.375") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.4") ; }
        fall_constraint (scalar) { values ("-0.35") ; }
      }
    }
    pin (RESET_B1) {
      direction : input ;
      capacitance : 0.005 ;
    }
    pin (RESET_B2) {
      direction : input ;
      capacitance : 0.005 ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
  }
  cell (probe_dice_swapped) {
    pin (D) {
      direction : input ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.125") ; }
        fall_constraint (scalar) { values ("0.375") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.35") ; }
        fall_constraint (scalar) { values ("-0.4") ; }
      }
    }
    pin (SI) {
      direction : input ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.25") ; }
        fall_constraint (scalar) { values ("0.5") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.45") ; }
        fall_constraint (scalar) { values ("-0.3") ; }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
  }
  cell (probe_nohold) {
    pin (D) {
      direction : input ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.5") ; }
        fall_constraint (scalar) { values ("0.25") ; }
      }
    }
    pin (SI) {
      direction : input ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.125") ; }
        fall_constraint (scalar) { values ("0.375") ; }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
  }
  cell (probe_nosetup) {
    pin (D) {
      direction : input ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("-0.125") ; }
        fall_constraint (scalar) { values ("-0.25") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.25") ; }
        fall_constraint (scalar) { values ("0.2") ; }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
  }
  cell (probe_early) {
    pin (D) {
      direction : input ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.5") ; }
        fall_constraint (scalar) { values ("0.25") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-1.0") ; }
        fall_constraint (scalar) { values ("-1.25") ; }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
  }
}
