/* sg13g2_stdcell__hapgem_tt_025C_0v80: written by Hapgem from its own ngspice runs of sg13g2_stdcell (sg13g2).
 * Operating condition sensor-sleep: process section tt, 0.8 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sg13g2_stdcell_typ_1p20V_25C.lib;
 * every value table comes from our simulations.
 * slew grid = shipped typ_1p20V_25C grid x 2.5993, the ratio of sg13g2_inv_1 output transition (mean of rise and fall, input 0.3294, load 0.0648) at 0.8 V to that at 1.2 V; total_output_net_capacitance index refined: 2 geometric point(s) in interval(s) 0 (0 = first); input_net_transition index refined: 1 geometric point(s) in interval(s) 0 (0 = first)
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
library ("sg13g2_stdcell__hapgem_tt_025C_0v80") {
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
  lu_table_template ("hapgem_delay_8x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  power_lut_template ("hapgem_power_8x9") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  cell ("sg13g2_inv_1") {
    area : 5.4432;
    cell_leakage_power : 19.5841;
    leakage_power () {
      when : "!A";
      value : 12.8542;
    }
    leakage_power () {
      when : "A";
      value : 26.314;
    }
    pg_pin ("VDD") {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin ("VSS") {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355338;
      rise_capacitance : 0.00355312;
      fall_capacitance : 0.00355363;
      max_transition : 6.51749;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      max_transition : 6.51749;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("hapgem_delay_8x9") {
          index_1 ("0.048347, 0.11018, 0.251093, 0.452279, 0.85621, 1.66563, 3.28292, 6.51749");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0566233, 0.0714128, 0.111646, 0.223816, 0.338155, 0.527014, 0.843093, 1.3698, 2.24757", \
            "0.0890665, 0.103899, 0.144138, 0.256692, 0.37119, 0.560182, 0.876344, 1.4031, 2.28091", \
            "0.145922, 0.172063, 0.219687, 0.332202, 0.446892, 0.636057, 0.952365, 1.47922, 2.3571", \
            "0.206319, 0.246544, 0.318871, 0.440799, 0.555403, 0.744624, 1.06103, 1.58799, 2.46594", \
            "0.296182, 0.360715, 0.475534, 0.654463, 0.774195, 0.963154, 1.27949, 1.80653, 2.68454", \
            "0.420884, 0.526428, 0.713405, 1.00126, 1.18509, 1.40268, 1.71836, 2.24497, 3.12281", \
            "0.578789, 0.751199, 1.05833, 1.52907, 1.82681, 2.17579, 2.58981, 3.1231, 3.99982", \
            "0.752851, 1.02846, 1.53, 2.30493, 2.79345, 3.36261, 4.03214, 4.81677, 5.75805" \
            );
        }
        rise_transition ("hapgem_delay_8x9") {
          index_1 ("0.048347, 0.11018, 0.251093, 0.452279, 0.85621, 1.66563, 3.28292, 6.51749");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273778, 0.046239, 0.100274, 0.25499, 0.413582, 0.675863, 1.11504, 1.84701, 3.06696", \
            "0.0339258, 0.0488891, 0.100413, 0.255024, 0.413597, 0.675886, 1.11506, 1.84701, 3.06695", \
            "0.0629342, 0.076007, 0.111536, 0.255075, 0.413653, 0.675897, 1.11507, 1.84702, 3.06696", \
            "0.099314, 0.117494, 0.15139, 0.265534, 0.41387, 0.675911, 1.11508, 1.84703, 3.06696", \
            "0.164736, 0.191457, 0.240701, 0.331106, 0.447619, 0.680968, 1.11508, 1.84703, 3.06696", \
            "0.279743, 0.321727, 0.396414, 0.518142, 0.603448, 0.775049, 1.14187, 1.84703, 3.06696", \
            "0.475151, 0.546004, 0.66609, 0.851379, 0.974773, 1.128, 1.37973, 1.94598, 3.07153", \
            "0.796353, 0.921512, 1.12747, 1.42528, 1.61467, 1.84345, 2.1277, 2.51545, 3.37418" \
            );
        }
        cell_fall ("hapgem_delay_8x9") {
          index_1 ("0.048347, 0.11018, 0.251093, 0.452279, 0.85621, 1.66563, 3.28292, 6.51749");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0555316, 0.0691536, 0.105826, 0.20764, 0.311351, 0.482638, 0.769292, 1.24695, 2.04299", \
            "0.0894755, 0.103123, 0.139918, 0.242187, 0.346086, 0.517504, 0.804247, 1.28196, 2.07804", \
            "0.151503, 0.175795, 0.219164, 0.321546, 0.425656, 0.597281, 0.88418, 1.362, 2.15815", \
            "0.219652, 0.257722, 0.324746, 0.435594, 0.539684, 0.711409, 0.998435, 1.47636, 2.27259", \
            "0.324975, 0.387207, 0.496049, 0.66119, 0.769646, 0.941098, 1.22812, 1.70613, 2.50243", \
            "0.480687, 0.583626, 0.764352, 1.03617, 1.20579, 1.40329, 1.68942, 2.16703, 2.9632", \
            "0.701899, 0.870106, 1.17022, 1.6238, 1.90504, 2.22935, 2.60758, 3.09021, 3.8851", \
            "1.00778, 1.27458, 1.76451, 2.52105, 2.99216, 3.53343, 4.15988, 4.8814, 5.73401" \
            );
        }
        fall_transition ("hapgem_delay_8x9") {
          index_1 ("0.048347, 0.11018, 0.251093, 0.452279, 0.85621, 1.66563, 3.28292, 6.51749");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239328, 0.0405161, 0.0881733, 0.224504, 0.364265, 0.595409, 0.982447, 1.62752, 2.70264", \
            "0.0299725, 0.0427471, 0.0882119, 0.224532, 0.364298, 0.595417, 0.982461, 1.62752, 2.70263", \
            "0.0580269, 0.068071, 0.0981326, 0.22464, 0.364335, 0.595444, 0.982483, 1.62753, 2.70262", \
            "0.0943648, 0.109187, 0.136325, 0.234003, 0.364498, 0.595431, 0.982479, 1.62752, 2.70262", \
            "0.161332, 0.184229, 0.224594, 0.296295, 0.395664, 0.599844, 0.982465, 1.62753, 2.70262", \
            "0.279726, 0.318371, 0.382353, 0.479823, 0.54601, 0.688556, 1.00686, 1.62754, 2.70263", \
            "0.47864, 0.548775, 0.659539, 0.815152, 0.913324, 1.03242, 1.23393, 1.71954, 2.7064", \
            "0.801017, 0.929987, 1.13376, 1.403, 1.56141, 1.74523, 1.96738, 2.26812, 2.99164" \
            );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hapgem_power_8x9") {
          index_1 ("0.048347, 0.11018, 0.251093, 0.452279, 0.85621, 1.66563, 3.28292, 6.51749");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000755945, 0.00080974, 0.000867036, 0.000903194, 0.000912828, 0.000918962, 0.0009228, 0.00092529, 0.000926798", \
            "0.000698503, 0.000747154, 0.000814459, 0.000873655, 0.000892428, 0.000905103, 0.000913365, 0.000918681, 0.000921872", \
            "0.000670593, 0.000697866, 0.000754138, 0.0008277, 0.000858451, 0.000881873, 0.00089839, 0.000909298, 0.000916004", \
            "0.00065007, 0.000674023, 0.000717251, 0.000786543, 0.000823162, 0.000855076, 0.000879935, 0.000897571, 0.000909037", \
            "0.000645246, 0.000658831, 0.000689328, 0.000742874, 0.000778082, 0.000814929, 0.000848585, 0.000875068, 0.00089432", \
            "0.00066556, 0.000666697, 0.000678387, 0.00071144, 0.000737103, 0.000769401, 0.000805648, 0.000840465, 0.000868853", \
            "0.000739192, 0.00072303, 0.000707604, 0.000708598, 0.000719364, 0.000738028, 0.000764968, 0.00079799, 0.000832355", \
            "0.000930216, 0.000886275, 0.000826947, 0.000773204, 0.000757118, 0.000750871, 0.000755553, 0.000771284, 0.000796972" \
            );
        }
        fall_power ("hapgem_power_8x9") {
          index_1 ("0.048347, 0.11018, 0.251093, 0.452279, 0.85621, 1.66563, 3.28292, 6.51749");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000674872, 0.000739441, 0.000806335, 0.000846857, 0.000857447, 0.000864144, 0.000868347, 0.000871052, 0.00087261", \
            "0.000599931, 0.000662629, 0.000744927, 0.000813795, 0.000834847, 0.000848891, 0.000857959, 0.000863797, 0.000867152", \
            "0.000572029, 0.000598899, 0.00067062, 0.00076028, 0.000796177, 0.000822799, 0.000841199, 0.00085311, 0.000860965", \
            "0.000543206, 0.000571336, 0.000622762, 0.000710821, 0.00075508, 0.000792518, 0.000820795, 0.000840308, 0.000853204", \
            "0.000540072, 0.000554414, 0.000589771, 0.000656319, 0.000700572, 0.000745521, 0.00078515, 0.000815878, 0.000837498", \
            "0.000566571, 0.000566824, 0.000578622, 0.000617579, 0.000649423, 0.000690086, 0.000734655, 0.000776003, 0.000808972", \
            "0.0006549, 0.000637566, 0.00061866, 0.00061703, 0.00062916, 0.000651753, 0.000685421, 0.000726239, 0.000767133", \
            "0.000871698, 0.000830184, 0.000767674, 0.000703363, 0.000681867, 0.000672092, 0.000676342, 0.000695376, 0.000726703" \
            );
        }
      }
    }
  }
}
