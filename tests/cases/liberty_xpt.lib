/* Written for the Verilog generator's tests: one tri-state cell, 3 x 3 tables */
library (zexbar_case) {
  time_unit : "1ns" ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1, 1") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  cell (zx_xpt_1) {
    area : 8.1648 ;
    pin (A) { direction : input ; capacitance : 0.0012 ; }
    pin (EN) { direction : input ; capacitance : 0.0008 ; }
    pin (EN_B) { direction : input ; capacitance : 0.0009 ; }
    pin (Z) {
      direction : output ;
      function : "!A" ;
      three_state : "!EN" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x3) { values ("0.01, 0.02, 0.03", \
                                        "0.04, 0.05, 0.06", \
                                        "0.07, 0.08, 0.09") ; }
        cell_fall (delay_3x3) { values ("0.11, 0.12, 0.13", "0.14, 0.15, 0.16", "0.17, 0.18, 0.19") ; }
      }
      timing () {
        related_pin : "EN" ;
        timing_type : three_state_enable ;
        cell_rise (delay_3x3) { values ("1, 1, 1", "1, 0.021, 1", "1, 1, 1") ; }
        cell_fall (delay_3x3) { values ("1, 1, 1", "1, 0.022, 1", "1, 1, 1") ; }
      }
      timing () {
        related_pin : "EN" ;
        timing_type : three_state_disable ;
        cell_rise (delay_3x3) { values ("1, 1, 1", "1, 0.031, 1", "1, 1, 1") ; }
        cell_fall (delay_3x3) { values ("1, 1, 1", "1, 0.032, 1", "1, 1, 1") ; }
      }
    }
  }
}
