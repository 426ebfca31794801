/* sky130_fd_sc_hd__hapgem_tt_025C_1v80__ci_sample: written by Hapgem from its own ngspice runs of sky130_fd_sc_hd (sky130).
 * Operating condition signoff-check: process section tt, 1.8 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sky130_fd_sc_hd__tt_025C_1v80.lib;
 * every value table comes from our simulations.
 * slew grid as shipped; input_net_transition index refined: 1 geometric point(s) in interval(s) 3, 4 (0 = first); input_net_transition index refined: 3 geometric point(s) in interval(s) 5 (0 = first); total_output_net_capacitance index refined: 1 geometric point(s) in interval(s) 0, 1, 2 (0 = first); total_output_net_capacitance index refined: 3 geometric point(s) in interval(s) 5 (0 = first); CI sample: gates on the first 2 points of every delay, power and hidden-power index and the first point of every constraint index only (fastest slews, smallest loads), not a library to sign off with.
 * Energy: the mean of the charge drawn from the supplies and returned to the grounds, times the supply
 * voltage, from the start of the input ramp to the start of the next ramp, less settled leakage x window,
 * minus the load share of C*V^2 (0.005 on a rising output, 0.999 on a falling one:
 * the shipped sky130_fd_sc_hd__inv_1's rise_power and fall_power slopes against load).
 * Hidden power (internal_power on input pins, per `when`): energy per input edge, the supplies' reading
 * weighted 0.997 on the powered pins and 0.003 on the grounded ones (1 - the rising share,
 * the falling share), as the kit's output energies weigh them; leakage x window taken out.
 * leakage_power (per `when`): the power every source delivers into the cell in the held state (powered
 * pg_pins, and inputs held high: their gate current), gmin 1e-15 S; cell_leakage_power: their mean.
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
  default_max_transition : 0.0230506;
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
    cell_leakage_power : 0.00373942;
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 0.000161205;
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 0.000772752;
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.000449828;
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 0.0109109;
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.000449832;
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 0.0058135;
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 0.00044983;
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 0.0109075;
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
      capacitance : 0.00396156;
      rise_capacitance : 0.00398446;
      fall_capacitance : 0.00393866;
      max_transition : 1.5;
      internal_power () {
        when : "!A2&!B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00647131, -0.00647988");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00647581, 0.00644744");
        }
      }
      internal_power () {
        when : "A2&!B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00612313, -0.00613631");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00615721, 0.0061479");
        }
      }
      internal_power () {
        when : "A2&B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00583721, -0.00598511");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00619556, 0.00619207");
        }
      }
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00401877;
      rise_capacitance : 0.00404157;
      fall_capacitance : 0.00399598;
      max_transition : 1.5;
      internal_power () {
        when : "!A1&!B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00647282, -0.00648134");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00647455, 0.00644441");
        }
      }
      internal_power () {
        when : "A1&!B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00612108, -0.00613092");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00615216, 0.00616134");
        }
      }
      internal_power () {
        when : "A1&B1";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00247274, -0.0024783");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00245423, 0.00245193");
        }
      }
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00410821;
      rise_capacitance : 0.00411171;
      fall_capacitance : 0.00410472;
      max_transition : 1.5;
      internal_power () {
        when : "!A1&!A2";
        rise_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("-0.00527626, -0.00528699");
        }
        fall_power ("hapgem_passive_2") {
          index_1 ("0.01, 0.0230506");
          values ("0.00751334, 0.00751065");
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
            "0.0629798, 0.065442", \
            "0.0679773, 0.0704538" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0435723, 0.0467362", \
            "0.0435899, 0.0467574" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0250335, 0.0260183", \
            "0.0292848, 0.0302802" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0144043, 0.0155017", \
            "0.0143923, 0.0155012" \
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
            "0.0525596, 0.0550629", \
            "0.0560079, 0.0585507" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0435622, 0.0467282", \
            "0.0435518, 0.0467284" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0195757, 0.0205505", \
            "0.0235638, 0.024569" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00870672, 0.00976994", \
            "0.00897367, 0.00997377" \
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
            "0.0178016, 0.019185", \
            "0.0234267, 0.0246836" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0182484, 0.0200292", \
            "0.0185241, 0.0200936" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0206009, 0.0216379", \
            "0.0247764, 0.0257989" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0144089, 0.0155062", \
            "0.0141307, 0.0151984" \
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
            "0.0174573, 0.0188318", \
            "0.0230601, 0.0243111" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0113528, 0.0129185", \
            "0.0116183, 0.0130188" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0141909, 0.0151552", \
            "0.0180961, 0.0191518" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00865334, 0.00973655", \
            "0.00991557, 0.0107456" \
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
            "0.0172433, 0.0185927", \
            "0.0229142, 0.0241349" \
            );
        }
        rise_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0113506, 0.0129091", \
            "0.0116909, 0.0130574" \
            );
        }
        cell_fall ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0122276, 0.012979", \
            "0.0161389, 0.0170596" \
            );
        }
        fall_transition ("hapgem_delay_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0063105, 0.00712832", \
            "0.00823221, 0.0088324" \
            );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0107015, 0.0111954", \
            "0.0103968, 0.010895" \
            );
        }
        fall_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0109301, 0.0104494", \
            "0.0106745, 0.0101974" \
            );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00860326, 0.0091064", \
            "0.00818432, 0.00869333" \
            );
        }
        fall_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00653284, 0.00614569", \
            "0.00608713, 0.0057196" \
            );
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "A1&!A2";
        rise_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00602862, 0.00664092", \
            "0.00568911, 0.00625106" \
            );
        }
        fall_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00865282, 0.0082055", \
            "0.00833144, 0.00787958" \
            );
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00407009, 0.00468099", \
            "0.00372692, 0.00428893" \
            );
        }
        fall_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00363476, 0.00324568", \
            "0.00316317, 0.0027635" \
            );
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "A1&A2";
        rise_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.00395375, 0.00455127", \
            "0.0036453, 0.0041953" \
            );
        }
        fall_power ("hapgem_power_2x2") {
          index_1 ("0.01, 0.0230506");
          index_2 ("0.0005, 0.000799");
          values ( \
            "0.0036436, 0.00325222", \
            "0.00318241, 0.00278096" \
            );
        }
      }
    }
  }
}
