/* zx_sedfr_dice_1 from a typical-corner run, its 5 x 5 tables cut to rows and columns 1, 3 and 5 */
library (zexbar_seq_case) {
  time_unit : "1ns" ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.08, 0.5") ;
    index_2 ("0.001, 0.01, 0.06") ;
  }
  cell (zx_sedfr_dice_1) {
    area : 195.955 ;
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "(SE & SI) | (!SE & EN & D) | (!SE & !EN & IQ)" ;
      clear : "!RESET_B1 & !RESET_B2" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00781233 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (scalar) { values ("0.435723") ; }
        fall_constraint (scalar) { values ("0.462793") ; }
      }
    }
    pin (D) {
      direction : input ;
      capacitance : 0.0331149 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.475") ; }
        fall_constraint (scalar) { values ("0.618555") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.361719") ; }
        fall_constraint (scalar) { values ("-0.535547") ; }
      }
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.0063341 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.668359") ; }
        fall_constraint (scalar) { values ("0.606836") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.442773") ; }
        fall_constraint (scalar) { values ("-0.410547") ; }
      }
    }
    pin (SE) {
      direction : input ;
      capacitance : 0.00829243 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.677148") ; }
        fall_constraint (scalar) { values ("0.65957") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.408594") ; }
        fall_constraint (scalar) { values ("-0.410547") ; }
      }
    }
    pin (SI) {
      direction : input ;
      capacitance : 0.0330787 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.478906") ; }
        fall_constraint (scalar) { values ("0.613672") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("-0.365625") ; }
        fall_constraint (scalar) { values ("-0.531641") ; }
      }
    }
    pin (RESET_B1) {
      direction : input ;
      capacitance : 0.00246384 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : recovery_rising ;
        rise_constraint (scalar) { values ("0.116602") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : removal_rising ;
        rise_constraint (scalar) { values ("-0.0570312") ; }
      }
      timing () {
        related_pin : "RESET_B1" ;
        timing_type : min_pulse_width ;
        fall_constraint (scalar) { values ("0.260732") ; }
      }
    }
    pin (RESET_B2) {
      direction : input ;
      capacitance : 0.00247786 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : recovery_rising ;
        rise_constraint (scalar) { values ("0.116602") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : removal_rising ;
        rise_constraint (scalar) { values ("-0.0570312") ; }
      }
      timing () {
        related_pin : "RESET_B2" ;
        timing_type : min_pulse_width ;
        fall_constraint (scalar) { values ("0.260732") ; }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (delay_3x3) { values ("0.25655, 0.314582, 0.472326", \
                                        "0.287996, 0.346042, 0.503799", \
                                        "0.422738, 0.480706, 0.638515") ; }
        cell_fall (delay_3x3) { values ("0.419983, 0.486156, 0.635201", \
                                        "0.450121, 0.516278, 0.665262", \
                                        "0.599563, 0.665822, 0.814862") ; }
      }
      timing () {
        related_pin : "RESET_B1" ;
        timing_sense : positive_unate ;
        timing_type : clear ;
        cell_fall (delay_3x3) { values ("0.226747, 0.26337, 0.383028", \
                                        "0.260202, 0.296805, 0.416447", \
                                        "0.490517, 0.526409, 0.645771") ; }
        fall_transition (delay_3x3) { values ("0.0375912, 0.0637916, 0.193887", \
                                              "0.0375518, 0.0638432, 0.194031", \
                                              "0.0420727, 0.065469, 0.193904") ; }
      }
      timing () {
        related_pin : "RESET_B2" ;
        timing_sense : positive_unate ;
        timing_type : clear ;
        cell_fall (delay_3x3) { values ("0.226747, 0.26337, 0.383028", \
                                        "0.260202, 0.296805, 0.416447", \
                                        "0.490517, 0.526409, 0.645771") ; }
      }
    }
    pin (Q_N) {
      direction : output ;
      function : "IQN" ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (delay_3x3) { values ("0.556528, 0.592403, 0.730663", \
                                        "0.586748, 0.622539, 0.760854", \
                                        "0.73618, 0.772016, 0.910388") ; }
        cell_fall (delay_3x3) { values ("0.367547, 0.401068, 0.521131", \
                                        "0.398909, 0.432507, 0.552619", \
                                        "0.534259, 0.567875, 0.68804") ; }
      }
      timing () {
        related_pin : "RESET_B1" ;
        timing_sense : negative_unate ;
        timing_type : preset ;
        cell_rise (delay_3x3) { values ("0.31885, 0.353347, 0.493214", \
                                        "0.352298, 0.386792, 0.526771", \
                                        "0.582224, 0.616741, 0.756808") ; }
      }
      timing () {
        related_pin : "RESET_B2" ;
        timing_sense : negative_unate ;
        timing_type : preset ;
        cell_rise (delay_3x3) { values ("0.31885, 0.353347, 0.493214", \
                                        "0.352298, 0.386792, 0.526771", \
                                        "0.582224, 0.616741, 0.756808") ; }
      }
    }
  }
}
