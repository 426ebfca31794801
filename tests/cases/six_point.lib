/* Hand-written for Hapgem's test of the six-point arithmetic (tests/test_estimate.py works the
   expected figures out by hand). Energies in V x pF = pJ; nom_voltage 2 V. */
library (hg_six_point) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 2.0;
  nom_temperature : 25;
  nom_process : 1;
  default_max_transition : 0.3;
  power_lut_template (pwr_4x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4, 0.8");
    index_2 ("0.01, 0.02, 0.04");
  }
  /* load first: the reader must transpose */
  power_lut_template (pwr_load_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.01, 0.03");
    index_2 ("0.1, 0.3");
  }
  power_lut_template (pwr_in) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.4");
  }
  power_lut_template (pwr_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.05");
  }
  cell (hg_nand2) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      max_transition : 0.5;
      /* 0.01 * slew, both edges */
      internal_power () {
        rise_power (pwr_in) { values ("0.001, 0.004"); }
        fall_power (pwr_in) { values ("0.001, 0.004"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      max_transition : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.03;
      /* rise = 0.01 + 0.02 s + 1.0 l ; fall = 0.002 */
      internal_power () {
        related_pin : "A";
        rise_power (pwr_4x3) {
          values ("0.022, 0.032, 0.052", \
                  "0.024, 0.034, 0.054", \
                  "0.028, 0.038, 0.058", \
                  "0.036, 0.046, 0.066");
        }
        fall_power (pwr_4x3) {
          values ("0.002, 0.002, 0.002", \
                  "0.002, 0.002, 0.002", \
                  "0.002, 0.002, 0.002", \
                  "0.002, 0.002, 0.002");
        }
      }
      /* rise = 0.004 + 0.04 s + 1.0 l, rows are loads 0.01 and 0.03 ; fall scalar 0.002 */
      internal_power () {
        related_pin : "B";
        rise_power (pwr_load_slew) {
          values ("0.018, 0.026", \
                  "0.038, 0.046");
        }
        fall_power (scalar) { values ("0.002"); }
      }
    }
  }
  cell (hg_inv) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (pwr_2x2) { values ("0.01, 0.01", "0.01, 0.01"); }
        fall_power (pwr_2x2) { values ("0.01, 0.01", "0.01, 0.01"); }
      }
    }
  }
  cell (hg_tie) {
    area : 1;
    pin (Y) { direction : output; function : "0"; }
  }
}
