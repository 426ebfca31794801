/* sky130_fd_sc_hd__hapgem_tt_025C_1v80__ci_sample: written by Hapgem from its own ngspice runs of sky130_fd_sc_hd (sky130).
 * Operating condition signoff-check: process section tt, 1.8 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sky130_fd_sc_hd__tt_025C_1v80.lib;
 * every value table comes from our simulations.
 * slew grid as shipped; input_net_transition index refined: 1 geometric point(s) in interval(s) 3, 4 (0 = first); input_net_transition index refined: 3 geometric point(s) in interval(s) 5 (0 = first); total_output_net_capacitance index refined: 1 geometric point(s) in interval(s) 0, 1, 2 (0 = first); total_output_net_capacitance index refined: 3 geometric point(s) in interval(s) 5 (0 = first); CI sample: gates on the first 2 points of every delay, power and hidden-power index and the first point of every constraint index only (fastest slews, smallest loads), not a library to sign off with.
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
  power_lut_template ("hapgem_passive_2") {
    variable_1 : input_transition_time;
    index_1 ("1, 2");
  }
  lu_table_template ("hapgem_delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template ("hapgem_power_2x2") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__o21ai_2") {
    area : 8.7584;
    cell_leakage_power : 0.00365031;
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 6.07827e-05;
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 0.000613956;
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.00040818;
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 0.0108272;
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.000408182;
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 0.00566273;
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 0.000408091;
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 0.0108133;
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
    pin ("A1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00514961;
      rise_capacitance : 0.00518384;
      fall_capacitance : 0.00511537;
      max_transition : 1.5;
      internal_power () {
        when : "!A2&!B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00758998, -0.00760291");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00759921, 0.00759461");
        }
      }
      internal_power () {
        when : "A2&!B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00714207, -0.00726377");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00716822, 0.0072386");
        }
      }
      internal_power () {
        when : "A2&B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.0065276, -0.00676655");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00673843, 0.00676728");
        }
      }
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00466653;
      rise_capacitance : 0.00469882;
      fall_capacitance : 0.00463424;
      max_transition : 1.5;
      internal_power () {
        when : "!A1&!B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00686201, -0.0068732");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00687027, 0.00686341");
        }
      }
      internal_power () {
        when : "A1&!B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00637654, -0.00644901");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00641714, 0.00644808");
        }
      }
      internal_power () {
        when : "A1&B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.0028158, -0.00282244");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00279553, 0.00279294");
        }
      }
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0048018;
      rise_capacitance : 0.00480736;
      fall_capacitance : 0.00479625;
      max_transition : 1.5;
      internal_power () {
        when : "!A1&!A2";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00318636, -0.00319644");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00839306, 0.00838992");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!A2) | !B1";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.13917;
      max_transition : 1.4998;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0881793, 0.0906331", \
            "0.0927483, 0.0952349" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0642719, 0.0674461", \
            "0.0642767, 0.0674574" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0335069, 0.034464", \
            "0.0381237, 0.0390863" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0201413, 0.0212288", \
            "0.0201357, 0.0212383" \
            );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0729075, 0.0753681", \
            "0.0762934, 0.0787861" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0642642, 0.0674395", \
            "0.0642722, 0.0674471" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0266276, 0.0274966", \
            "0.0312029, 0.0321048" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0133795, 0.0144514", \
            "0.0134628, 0.0145325" \
            );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0237074, 0.02501", \
            "0.028984, 0.0302234" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0251281, 0.0268943", \
            "0.0251459, 0.0268951" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0250952, 0.0260904", \
            "0.0292708, 0.030262" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0201514, 0.0212418", \
            "0.0196943, 0.0208408" \
            );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0233823, 0.0246784", \
            "0.028643, 0.0298817" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0178641, 0.0194333", \
            "0.017878, 0.019433" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0182575, 0.0191451", \
            "0.022208, 0.0230979" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0132214, 0.0143129", \
            "0.0134756, 0.0144976" \
            );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b1";
        cell_rise ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.023117, 0.0244007", \
            "0.0283923, 0.0296145" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0178402, 0.0194117", \
            "0.0178703, 0.0194273" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0156544, 0.0163488", \
            "0.0199975, 0.020692" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00975904, 0.010599", \
            "0.0106934, 0.0114159" \
            );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.027952, 0.0284453", \
            "0.0275477, 0.0280478" \
            );
        }
        fall_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00272411, 0.00224072", \
            "0.0024491, 0.00197084" \
            );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0231216, 0.0236164", \
            "0.0226824, 0.0231854" \
            );
        }
        fall_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "-0.000330155, -0.000778823", \
            "-0.00063864, -0.00106646" \
            );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0151947, 0.0157692", \
            "0.0147119, 0.015267" \
            );
        }
        fall_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00015039, -0.000294407", \
            "-0.000288821, -0.000724282" \
            );
        }
      }
    }
  }
}
