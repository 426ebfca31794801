/* sky130_fd_sc_hd__hapgem_tt_025C_1v80__ci_sample: written by Hapgem from its own ngspice runs of sky130_fd_sc_hd (sky130).
 * Operating condition signoff-check: process section tt, 1.8 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sky130_fd_sc_hd__tt_025C_1v80.lib;
 * every value table comes from our simulations.
 * slew grid as shipped; input_net_transition index refined: 1 geometric point(s) in interval(s) 3, 4 (0 = first); input_net_transition index refined: 3 geometric point(s) in interval(s) 5 (0 = first); total_output_net_capacitance index refined: 1 geometric point(s) in interval(s) 0, 1, 2 (0 = first); total_output_net_capacitance index refined: 3 geometric point(s) in interval(s) 5 (0 = first); CI sample: sequential cells on the first point of every delay, power and hidden-power index and the first point of every constraint index only (fastest slews, smallest loads), not a library to sign off with.
 * Energy: the mean of the charge drawn from the supplies and returned to the grounds, times the supply
 * voltage, from the start of the input ramp to the start of the next ramp, less settled leakage x window,
 * minus the load share of C*V^2 (0.005 on a rising output, 0.999 on a falling one:
 * the shipped sky130_fd_sc_hd__inv_1's rise_power and fall_power slopes against load).
 * Hidden power (internal_power on input pins, per `when`): energy per input edge, the supplies' reading
 * weighted 0.997 on the powered pins and 0.003 on the grounded ones (1 - the rising share,
 * the falling share), as the kit's output energies weigh them; leakage x window taken out.
 * leakage_power (per `when`): the power every source delivers into the cell in the held state (powered
 * pg_pins, and inputs held high: their gate current), gmin 1e-15 S; cell_leakage_power: their mean.
 * netlist view: extracted from the kit's layouts by magic 8.3.629 (device AD/AS/PD/PS, capacitance to ground and coupling)
 * Setup, hold, recovery, removal, min_pulse_width: bisection to 1 ps on a 10% clock-to-output delay pushout (as the shipped library's violation_delay_degrade_pct), or the output failing to switch, or glitching through its threshold where it should hold.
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
  default_max_transition : 0.01;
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
    cell_leakage_power : 0.0152816;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0165118;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.01247;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0123812;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0101498;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0181819;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0139407;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.0205018;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0181159;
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
      capacitance : 0.00157794;
      rise_capacitance : 0.00160538;
      fall_capacitance : 0.00155051;
      max_transition : 1.5;
      internal_power () {
        when : "!D&!Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0193289");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0232697");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0180423");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0245812");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("hapgem_mpw_1") {
          index_1 ("0.01");
          values ("0.123128");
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
      capacitance : 0.0015173;
      rise_capacitance : 0.00154066;
      fall_capacitance : 0.00149394;
      max_transition : 1.5;
      internal_power () {
        when : "!CLK&!Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0134659");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0173256");
        }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0128412");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.0174462");
        }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("-0.000158119");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.00554363");
        }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("-0.000334476");
        }
        fall_power ("hapgem_passive_1") {
          index_1 ("0.01");
          values ("0.00565789");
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
            "-0.0276042" \
            );
        }
        fall_constraint ("hapgem_constraint_1x1") {
          index_1 ("0.01");
          index_2 ("0.01");
          values ( \
            "-0.0328125" \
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
            "0.271274" \
            );
        }
        rise_transition ("hapgem_delay_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.0255355" \
            );
        }
        cell_fall ("hapgem_delay_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.286853" \
            );
        }
        fall_transition ("hapgem_delay_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.0182263" \
            );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("hapgem_power_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.0414337" \
            );
        }
        fall_power ("hapgem_power_1x1") {
          index_1 ("0.01");
          index_2 ("0.0005");
          values ( \
            "0.0438568" \
            );
        }
      }
    }
  }
}
