/* Written for the cross-check's tests: zx_xpt_1 with 3 x 3 tables from 80 ps and 10 fF */
library (zexbar_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  cell (zx_xpt_1) {
    pin (EN) {
      direction : input;
      internal_power () {
        when : "!A";
        rise_power (energy_template_3) {
          index_1 ("0.03, 0.08, 0.2");
          values ("0.0021, 0.0022, 0.0023");
        }
        fall_power (energy_template_3) {
          index_1 ("0.03, 0.08, 0.2");
          values ("-0.0012, -0.0013, -0.0014");
        }
      }
      internal_power () {
        when : "A";
        rise_power (energy_template_3) {
          index_1 ("0.03, 0.08, 0.2");
          values ("0.0011, 0.0012, 0.0013");
        }
        fall_power (energy_template_3) {
          index_1 ("0.03, 0.08, 0.2");
          values ("-0.0007, -0.0008, -0.0009");
        }
      }
    }
    pin (EN_B) {
      direction : input;
      internal_power () {
        when : "! A";
        rise_power (energy_template_3) {
          index_1 ("0.03, 0.08, 0.2");
          values ("-0.0012, -0.0013, -0.0014");
        }
        fall_power (energy_template_3) {
          index_1 ("0.03, 0.08, 0.2");
          values ("0.0021, 0.0022, 0.0023");
        }
      }
      internal_power () {
        when : "A";
        rise_power (energy_template_3) {
          index_1 ("0.03, 0.08, 0.2");
          values ("-0.0007, -0.0008, -0.0009");
        }
        fall_power (energy_template_3) {
          index_1 ("0.03, 0.08, 0.2");
          values ("0.0011, 0.0012, 0.0013");
        }
      }
    }
    pin (Z) {
      direction : output;
      capacitance : 0.0018;
      timing () {
        related_pin : "A";
        cell_fall (delay_template_3x3) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.01, 0.025, 0.06");
          values ("0.01, 0.02, 0.03", "0.096, 0.2304, 0.5664", "0.07, 0.08, 0.09");
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.01, 0.025, 0.06");
          values ("0.01, 0.02, 0.03", "0.071, 0.1704, 0.4189", "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        cell_rise (delay_template_3x3) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.01, 0.025, 0.06");
          values ("0.01, 0.02, 0.03", "0.053, 0.1272, 0.3127", "0.07, 0.08, 0.09");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.01, 0.025, 0.06");
          values ("0.01, 0.02, 0.03", "0.066, 0.1584, 0.3894", "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "EN_B";
        timing_type : three_state_disable;
        cell_rise (delay_template_3x3) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.01, 0.025, 0.06");
          values ("0.01, 0.02, 0.03", "0.053, 0.1272, 0.3127", "0.07, 0.08, 0.09");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.01, 0.025, 0.06");
          values ("0.01, 0.02, 0.03", "0.066, 0.1584, 0.3894", "0.07, 0.08, 0.09");
        }
      }
    }
  }
}
