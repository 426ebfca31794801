/* sky130_fd_sc_hd__hapgem_tt_025C_1v80__ci_sample: written by Hapgem from its own ngspice runs of sky130_fd_sc_hd (sky130).
 * Operating condition signoff-check: process section tt, 1.8 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sky130_fd_sc_hd__tt_025C_1v80.lib;
 * every value table comes from our simulations.
 * slew grid as shipped; input_net_transition index refined: 1 geometric point(s) in interval(s) 3, 4 (0 = first); input_net_transition index refined: 3 geometric point(s) in interval(s) 5 (0 = first); total_output_net_capacitance index refined: 1 geometric point(s) in interval(s) 0, 1, 2 (0 = first); total_output_net_capacitance index refined: 3 geometric point(s) in interval(s) 5 (0 = first); CI sample: sequential cells on the first point of every delay, power and hidden-power index and the first point of every constraint index only (fastest slews, smallest loads), not a library to sign off with.
 * Energy (internal_power), as the kit's own tables book it (sky130's TOML [energy], reading "power"):
 * the charge drawn from the powered pg_pins times their voltage,
 * from the start of the input ramp to the start of the next ramp, less settled leakage x window (the supply current
 * at the window's end less what the outputs' loads still draw; the load charge still to move added), less C*V^2/2
 * on every output edge; divided among the outputs that switch together. A window runs 6 ns after its input ramp
 * (a sequential cell's input edge that moves no output: 2 ns or four of its ramps, the longer) and is checked
 * settled: its energy read again at 75% of its settling (with the load charge its outputs still had to move)
 * agrees within 5% (or 0.054 fJ), else the cell is measured again with every window twice as long (at
 * most 3 times; the cell then says so).
 * Hidden power (internal_power on input pins): the same reading of an input edge that moves no output.
 * A sequential cell's clocked output arc (clock -> Q, enable -> Q, CLK -> GCLK) books the clock's edge as the
 * kit's tables do (sky130's TOML [energy.clocked]: ff de-embedded, latch de-embedded, clock_gate de-embedded):
 * de-embedded: the clock edge that switches the output less the same edge with the output holding (same slew, load and reading), so that the clock pin's own group books every clock edge;
 * the clock pin's edges that move no output are one group without `when` (de-embedded), or a group per state of
 * the data pins and the first output (whole), `when`s that sum to one. A data, scan or enable pin's toggle is
 * measured with the latch that captures it open (the capture rides on the toggle, not on the clock edge that
 * opens the latch later), one group per state of the other data pins (`when`s that sum to one; none: no
 * `when`), the mean over the state; clear and preset pins one group without `when`. A clear or preset arc (timing
 * and internal_power) is measured in one state, the plainest in which the pin moves the output (other inputs low
 * where they can be); its internal_power group's `when` names that state, its timing group has none.
 * A gate's output has one internal_power group per related pin, without `when`: the mean over the pin's
 * sensitising side states (each state's own energies are in the measurement table). OpenSTA's report_power
 * gives every group of a related pin the pin's whole weight where the output's function holds the pin (its
 * Boolean difference; `when` is not read), so a group per side state, or one without `when` beside them, would
 * count that pin more than once (measured against ngspice with random inputs, hapgem power-playback:
 * sky130 o21ai_2 -5.84% with a group per side state, -1.03% with the mean).
 * leakage_power (per `when`): the power every source delivers into the cell in the held state (powered
 * pg_pins, and inputs held high: their gate current), gmin 1e-18 S; cell_leakage_power: their mean.
 * Pin capacitance, the same for every cell: the settled input charge (through the input source from the start of
 * its ramp to the start of the next) over the supply, rise_capacitance from a rising input and fall_capacitance
 * from a falling one, at the middle slew of the cell's written grid and the smallest load, in the pin's first
 * measured arc (its first hidden-power toggle where it moves no output); capacitance is their mean.
 * netlist view: extracted from the kit's layouts by magic 8.3.629 (device AD/AS/PD/PS, capacitance to ground and coupling)
 * Setup, hold, recovery, removal, min_pulse_width: bisection to 1 ps on a 10% clock-to-output delay pushout (as the shipped library's violation_delay_degrade_pct), or the output failing to switch, or glitching through its threshold where it should hold; min_pulse_width the larger of the searches with the output ending high and low.
 * Limits as the kit's header and pins give them: each pin's max_transition and max_capacitance, the library's default_max_transition; every max_transition x the slew grid's scale where the grid is scaled.
 */
library ("sky130_fd_sc_hd__hapgem_tt_025C_1v80__ci_sample") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);
  power_lut_template ("hapgem_passive_1") {
    variable_1 : input_transition_time;
    index_1 ("1");
  }
  lu_table_template ("hapgem_mpw_1") {
    variable_1 : related_pin_transition;
    index_1 ("1");
  }
  lu_table_template ("hapgem_constraint_1x1") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1");
    index_2 ("1");
  }
  lu_table_template ("hapgem_delay_1x1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1");
    index_2 ("1");
  }
  power_lut_template ("hapgem_power_1x1") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1");
    index_2 ("1");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    cell_leakage_power : 0.0152217;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0164677;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0123991;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0123164;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0100836;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0181245;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0138926;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.0204386;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.018051;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00203704;
      rise_capacitance : 0.00203693;
      fall_capacitance : 0.00203716;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0186268");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0239329");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("hapgem_mpw_1") {
          index_1 ("0.01");
          values ("0.161475");
        }
        fall_constraint ("hapgem_mpw_1") {
          index_1 ("0.01");
          values ("0.234635");
        }
      }
    }
    pin ("D") {
      direction : input;
      nextstate_type : data;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0018294;
      rise_capacitance : 0.00182939;
      fall_capacitance : 0.0018294;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0132562");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0174041");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.01");
          index_2 ("0.01");
          values ( \
            "0.0734375" \
            );
        }
        fall_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.01");
          index_2 ("0.01");
          values ( \
            "0.114062" \
            );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.01");
          index_2 ("0.01");
          values ( \
            "-0.03125" \
            );
        }
        fall_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.01");
          index_2 ("0.01");
          values ( \
            "-0.0333333" \
            );
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.162058;
      max_transition : 1.49795;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("hapgem_delay_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.271735" \
            );
        }
        rise_transition ("hapgem_delay_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.0255422" \
            );
        }
        cell_fall ("hapgem_delay_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.286981" \
            );
        }
        fall_transition ("hapgem_delay_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.0182398" \
            );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("hapgem_power_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.0203726" \
            );
        }
        fall_power ("hapgem_power_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.0209069" \
            );
        }
      }
    }
  }
}
