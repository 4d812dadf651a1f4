library (zexbar_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_max_transition : 0.5;
  default_operating_conditions : zexbar_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (zexbar_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
  }
  power_lut_template (energy_template_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
  }
  cell (zx_sedfr_dice_1) {
    area : 195.955;
    cell_leakage_power : 8.97266e+07;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(SE & SI) | (!SE & EN & D) | (!SE & !EN & IQ)";
      clear : "!RESET_B1 & !RESET_B2";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0119757;
      rise_capacitance : 0.0119757;
      fall_capacitance : 0.0119737;
      max_transition : 0.5;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0331049;
      rise_capacitance : 0.0331049;
      fall_capacitance : 0.0330972;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.475");
        }
        fall_constraint (scalar) {
          values ("0.618555");
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0110884;
      rise_capacitance : 0.0109893;
      fall_capacitance : 0.0110884;
      max_transition : 0.5;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.25655, 0.280829, 0.314582, 0.371156, 0.472326", \
            "0.26537, 0.289665, 0.323416, 0.379986, 0.481179", \
            "0.287998, 0.312301, 0.346039, 0.402613, 0.503799", \
            "0.338357, 0.362679, 0.396462, 0.453065, 0.554258", \
            "0.422754, 0.44697, 0.480714, 0.537308, 0.638518" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0512714, 0.0665989, 0.0881394, 0.134004, 0.257266", \
            "0.0512565, 0.0665724, 0.0881853, 0.134108, 0.257437", \
            "0.0512291, 0.0665941, 0.0881873, 0.134076, 0.25758", \
            "0.0513061, 0.0666574, 0.0882136, 0.134163, 0.257675", \
            "0.0510692, 0.066429, 0.0881284, 0.13415, 0.257672" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.419983, 0.448788, 0.486156, 0.544347, 0.635201", \
            "0.428078, 0.456782, 0.494027, 0.55218, 0.64307", \
            "0.450404, 0.479144, 0.516308, 0.574372, 0.665262", \
            "0.501353, 0.530117, 0.567332, 0.625432, 0.716265", \
            "0.599637, 0.628433, 0.665794, 0.723975, 0.814863" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0739634, 0.0855869, 0.100139, 0.130039, 0.20967", \
            "0.0740898, 0.0857368, 0.100409, 0.130224, 0.210006", \
            "0.0740932, 0.085714, 0.100248, 0.130174, 0.21", \
            "0.0740935, 0.0857368, 0.100382, 0.130203, 0.210058", \
            "0.0743255, 0.0859179, 0.100466, 0.130299, 0.210143" \
          );
        }
      }
    }
  }
}
