/* Hand-written for Hapgem's tests: the one-cell example of the OpenSTA power guide
   (docs/references/002): at 0.1 ps input slew and 0.1 fF load the fall energy is 1 fJ and
   the rise energy 2 fJ (2 and 4 fJ at 100 ps); leakage 0.15 nW; 1 V. */
library (hg_onecell) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.0;
  nom_temperature : 25;
  nom_process : 1;
  operating_conditions (typ) { process : 1; temperature : 25; voltage : 1.0; }
  default_operating_conditions : typ;
  power_lut_template (pwr_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0001, 0.1");
    index_2 ("0.0001, 0.01");
  }
  lu_table_template (del_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0001, 0.1");
    index_2 ("0.0001, 0.01");
  }
  cell (hg_inv) {
    area : 1;
    cell_leakage_power : 0.15;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.01;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (del_2x2) { values ("0.01, 0.02", "0.01, 0.02"); }
        cell_fall (del_2x2) { values ("0.01, 0.02", "0.01, 0.02"); }
        rise_transition (del_2x2) { values ("0.01, 0.02", "0.01, 0.02"); }
        fall_transition (del_2x2) { values ("0.01, 0.02", "0.01, 0.02"); }
      }
      internal_power () {
        related_pin : "A";
        fall_power (pwr_2x2) { values ("0.001, 0.001", "0.002, 0.002"); }
        rise_power (pwr_2x2) { values ("0.002, 0.002", "0.004, 0.004"); }
      }
    }
  }
}
