/* sg13g2_stdcell__hapgem_tt_025C_0v80__ci_sample: written by Hapgem from its own ngspice runs of sg13g2_stdcell (sg13g2).
 * Operating condition sensor-sleep: process section tt, 0.8 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sg13g2_stdcell_typ_1p20V_25C.lib;
 * every value table comes from our simulations.
 * slew grid = shipped typ_1p20V_25C grid x 2.5993, the ratio of sg13g2_inv_1 output transition (mean of rise and fall, input 0.3294, load 0.0648) at 0.8 V to that at 1.2 V; total_output_net_capacitance index refined: 2 geometric point(s) in interval(s) 0 (0 = first); input_net_transition index refined: 1 geometric point(s) in interval(s) 0 (0 = first); CI sample: sequential cells on the first point of every delay, power and hidden-power index and the first point of every constraint index only (fastest slews, smallest loads), not a library to sign off with.
 * Energy (internal_power), as the kit's own tables book it (sg13g2's TOML [energy], reading "mean"):
 * the mean of the charge drawn from the powered pg_pins and the charge returned to the grounded ones, times the supply,
 * from the start of the input ramp to the start of the next ramp, less settled leakage x window (the supply current
 * at the window's end less what the outputs' loads still draw; the load charge still to move added), less C*V^2/2
 * on every output edge; divided among the outputs that switch together. A window runs 26.07 ns after its input ramp
 * (a sequential cell's input edge that moves no output: 5.1986 ns or four of its ramps, the longer) and is checked
 * settled: its energy read again at 75% of its settling (with the load charge its outputs still had to move)
 * agrees within 5% (or 0.024 fJ), else the cell is measured again with every window twice as long (at
 * most 3 times; the cell then says so).
 * Hidden power (internal_power on input pins): the same reading of an input edge that moves no output.
 * A sequential cell's clocked output arc (clock -> Q, enable -> Q, CLK -> GCLK) books the clock's edge as the
 * kit's tables do (sg13g2's TOML [energy.clocked]: ff whole, latch de-embedded, clock_gate de-embedded):
 * de-embedded: the clock edge that switches the output less the same edge with the output holding (same slew, load and reading), so that the clock pin's own group books every clock edge;
 * whole: the whole clock edge that switches the output; the clock pin's groups book 0 on that edge in the states where the output switches;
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
 * netlist view: schematic, /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
 * Setup, hold, recovery, removal, min_pulse_width: bisection to 2.6 ps on a 10% clock-to-output delay pushout (the shipped library states none), or the output failing to switch, or glitching through its threshold where it should hold; min_pulse_width the larger of the searches with the output ending high and low.
 * Limits as the kit's header and pins give them: each pin's max_transition and max_capacitance, the library's default_max_transition, default_max_capacitance, default_max_fanout; every max_transition x the slew grid's scale where the grid is scaled.
 */
library ("sg13g2_stdcell__hapgem_tt_025C_0v80__ci_sample") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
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
  nom_voltage : 0.8;
  nom_temperature : 25;
  default_max_transition : 6.51749;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("tt_025C_0v80") {
    process : 1;
    voltage : 0.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_0v80";
  voltage_map ("VDD", 0.8);
  voltage_map ("VSS", 0);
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
  cell ("sg13g2_dfrbpq_1") {
    area : 48.9888;
    cell_leakage_power : 146.5;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 124.991;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 119.745;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 126.702;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 130.448;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 174.692;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 121.456;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 127.503;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 164.397;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 180.523;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 160.953;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 160.456;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 166.132;
    }
    pg_pin ("VDD") {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin ("VSS") {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355331;
      rise_capacitance : 0.00355268;
      fall_capacitance : 0.00355395;
      max_transition : 6.51749;
      internal_power () {
        when : "!D&!Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.00440681");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.00430772");
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.00428308");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.00428308");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.00450619");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.00425843");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("hapgem_mpw_1") {
          index_1 ("0.048347");
          values ("0.259846");
        }
        fall_constraint ("hapgem_mpw_1") {
          index_1 ("0.048347");
          values ("0.490334");
        }
      }
    }
    pin ("D") {
      direction : input;
      nextstate_type : data;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00162827;
      rise_capacitance : 0.00162811;
      fall_capacitance : 0.00162844;
      max_transition : 6.51749;
      internal_power () {
        rise_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.00411043");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.0037815");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.048347");
          index_2 ("0.048347");
          values ( \
            "0.469342" \
            );
        }
        fall_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.048347");
          index_2 ("0.048347");
          values ( \
            "0.403719" \
            );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.048347");
          index_2 ("0.048347");
          values ( \
            "-0.0898739" \
            );
        }
        fall_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.048347");
          index_2 ("0.048347");
          values ( \
            "-0.0285314" \
            );
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00357682;
      rise_capacitance : 0.00342867;
      fall_capacitance : 0.00372496;
      max_transition : 6.51749;
      internal_power () {
        rise_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.0013729");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.048347");
          values ("0.00126185");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.048347");
          index_2 ("0.048347");
          values ( \
            "0.493593" \
            );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.048347");
          index_2 ("0.048347");
          values ( \
            "-0.369482" \
            );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint ("hapgem_mpw_1") {
          index_1 ("0.048347");
          values ("0.253107");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      max_transition : 6.51749;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("hapgem_delay_1x1") {
          index_1 ("0.048347");
          index_2 ("0.001");
          values ( \
            "0.456647" \
            );
        }
        rise_transition ("hapgem_delay_1x1") {
          index_1 ("0.048347");
          index_2 ("0.001");
          values ( \
            "0.0424145" \
            );
        }
        cell_fall ("hapgem_delay_1x1") {
          index_1 ("0.048347");
          index_2 ("0.001");
          values ( \
            "0.45513" \
            );
        }
        fall_transition ("hapgem_delay_1x1") {
          index_1 ("0.048347");
          index_2 ("0.001");
          values ( \
            "0.0399735" \
            );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("hapgem_delay_1x1") {
          index_1 ("0.048347");
          index_2 ("0.001");
          values ( \
            "0.657208" \
            );
        }
        fall_transition ("hapgem_delay_1x1") {
          index_1 ("0.048347");
          index_2 ("0.001");
          values ( \
            "0.0433856" \
            );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("hapgem_power_1x1") {
          index_1 ("0.048347");
          index_2 ("0.001");
          values ( \
            "0.0105267" \
            );
        }
        fall_power ("hapgem_power_1x1") {
          index_1 ("0.048347");
          index_2 ("0.001");
          values ( \
            "0.0106749" \
            );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&!D";
        fall_power ("hapgem_power_1x1") {
          index_1 ("0.048347");
          index_2 ("0.001");
          values ( \
            "0.00674898" \
            );
        }
      }
    }
  }
}
