/* sg13g2_stdcell__hapgem_tt_025C_1v20: written by Hapgem from its own ngspice runs of sg13g2_stdcell (sg13g2).
 * Operating condition signoff-check: process section tt, 1.2 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sg13g2_stdcell_typ_1p20V_25C.lib;
 * every value table comes from our simulations.
 * slew grid as shipped; total_output_net_capacitance index refined: 2 geometric point(s) in interval(s) 0 (0 = first); input_net_transition index refined: 1 geometric point(s) in interval(s) 0 (0 = first)
 * Energy (internal_power), as the kit's own tables book it (sg13g2's TOML [energy], reading "mean"):
 * the mean of the charge drawn from the powered pg_pins and the charge returned to the grounded ones, times the supply,
 * from the start of the input ramp to the start of the next ramp, less settled leakage x window (the supply current
 * at the window's end less what the outputs' loads still draw; the load charge still to move added), less C*V^2/2
 * on every output edge; divided among the outputs that switch together. A window runs 10.0296 ns after its input ramp
 * (a sequential cell's input edge that moves no output: 2 ns or four of its ramps, the longer) and is checked
 * settled: its energy read again at 75% of its settling (with the load charge its outputs still had to move)
 * agrees within 5% (or 0.036 fJ), else the cell is measured again with every window twice as long (at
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
 * Setup, hold, recovery, removal, min_pulse_width: bisection to 1 ps on a 10% clock-to-output delay pushout (the shipped library states none), or the output failing to switch, or glitching through its threshold where it should hold; min_pulse_width the larger of the searches with the output ending high and low.
 * Limits as the kit's header and pins give them: each pin's max_transition and max_capacitance, the library's default_max_transition, default_max_capacitance, default_max_fanout; every max_transition x the slew grid's scale where the grid is scaled.
 */
library ("sg13g2_stdcell__hapgem_tt_025C_1v20") {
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("tt_025C_1v20") {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v20";
  voltage_map ("VDD", 1.2);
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
    cell_leakage_power : 60.0937;
    leakage_power () {
      when : "!A";
      value : 40.6588;
    }
    leakage_power () {
      when : "A";
      value : 79.5287;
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
      capacitance : 0.00374728;
      rise_capacitance : 0.00374828;
      fall_capacitance : 0.00374629;
      max_transition : 2.5074;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("hapgem_delay_8x9") {
          index_1 ("0.0186, 0.042388, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193963, 0.0249675, 0.0402537, 0.0826478, 0.125732, 0.196834, 0.315786, 0.513974, 0.844246", \
            "0.0279561, 0.0349713, 0.0501569, 0.0926736, 0.135849, 0.207032, 0.326043, 0.524269, 0.854565", \
            "0.0392556, 0.0507018, 0.0726818, 0.115937, 0.159158, 0.230423, 0.349515, 0.547806, 0.878147", \
            "0.0492433, 0.0651987, 0.0963176, 0.149544, 0.192731, 0.263999, 0.383127, 0.581468, 0.911851", \
            "0.0618324, 0.084046, 0.12864, 0.206247, 0.259787, 0.331763, 0.450856, 0.649193, 0.979596", \
            "0.0765267, 0.107103, 0.169985, 0.283602, 0.36294, 0.461292, 0.587036, 0.785301, 1.1156", \
            "0.0916774, 0.133224, 0.220293, 0.382889, 0.499988, 0.646716, 0.83017, 1.05767, 1.38806", \
            "0.103229, 0.158962, 0.27775, 0.504948, 0.67301, 0.888601, 1.16263, 1.50333, 1.92457" \
            );
        }
        rise_transition ("hapgem_delay_8x9") {
          index_1 ("0.0186, 0.042388, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109495, 0.018178, 0.0394174, 0.100235, 0.162576, 0.265679, 0.43831, 0.726043, 1.2056", \
            "0.016887, 0.0216513, 0.0397908, 0.100236, 0.162587, 0.265683, 0.43832, 0.726046, 1.20559", \
            "0.0283105, 0.0350889, 0.0493919, 0.101138, 0.162592, 0.265686, 0.438327, 0.726048, 1.20559", \
            "0.0404294, 0.0501631, 0.0690677, 0.111864, 0.165905, 0.265694, 0.438324, 0.726051, 1.20559", \
            "0.059472, 0.0738349, 0.101402, 0.149115, 0.19171, 0.276743, 0.438781, 0.726054, 1.20559", \
            "0.0898937, 0.11037, 0.15117, 0.221131, 0.269701, 0.337476, 0.471553, 0.731391, 1.20559", \
            "0.139654, 0.168402, 0.227138, 0.331743, 0.403796, 0.493101, 0.609108, 0.817854, 1.23137", \
            "0.225226, 0.264288, 0.346869, 0.499166, 0.607551, 0.741982, 0.908913, 1.11913, 1.44392" \
            );
        }
        cell_fall ("hapgem_delay_8x9") {
          index_1 ("0.0186, 0.042388, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180515, 0.0225581, 0.0347639, 0.0684832, 0.102761, 0.159346, 0.254022, 0.411773, 0.674664", \
            "0.0266016, 0.0326764, 0.0452199, 0.0790815, 0.113439, 0.170081, 0.264798, 0.422574, 0.685481", \
            "0.0386562, 0.0487542, 0.0680361, 0.103557, 0.137957, 0.19467, 0.289446, 0.447262, 0.710198", \
            "0.0500433, 0.0643587, 0.0919562, 0.138582, 0.173245, 0.229935, 0.324727, 0.482568, 0.745526", \
            "0.0654796, 0.0858489, 0.126035, 0.19478, 0.241701, 0.301124, 0.395788, 0.553576, 0.816513", \
            "0.0857427, 0.114399, 0.172309, 0.274483, 0.344804, 0.431294, 0.538936, 0.696369, 0.959069", \
            "0.111732, 0.151405, 0.233265, 0.382483, 0.487869, 0.618484, 0.780346, 0.979552, 1.24498", \
            "0.144624, 0.198568, 0.312183, 0.525062, 0.679468, 0.8747, 1.11974, 1.42135, 1.79124" \
            );
        }
        fall_transition ("hapgem_delay_8x9") {
          index_1 ("0.0186, 0.042388, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00825106, 0.013409, 0.0291841, 0.0743454, 0.120646, 0.19722, 0.325434, 0.539135, 0.895302", \
            "0.0136959, 0.0169953, 0.0299081, 0.0743755, 0.120662, 0.197226, 0.325444, 0.539141, 0.895296", \
            "0.0241755, 0.0293539, 0.0400829, 0.0761135, 0.120675, 0.197233, 0.325449, 0.539146, 0.895298", \
            "0.0356874, 0.0435271, 0.0583118, 0.0881254, 0.125794, 0.197454, 0.325443, 0.539143, 0.895298", \
            "0.0543194, 0.0662349, 0.0884468, 0.125494, 0.154166, 0.21239, 0.327726, 0.539144, 0.895297", \
            "0.0845828, 0.10237, 0.136259, 0.191996, 0.229695, 0.277902, 0.36747, 0.55033, 0.895298", \
            "0.134519, 0.160475, 0.211269, 0.297172, 0.354503, 0.424289, 0.512427, 0.649208, 0.935924", \
            "0.220509, 0.25702, 0.33121, 0.461238, 0.550112, 0.657861, 0.789185, 0.951393, 1.1706" \
            );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hapgem_power_8x9") {
          index_1 ("0.0186, 0.042388, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00157748, 0.0017084, 0.00189138, 0.00203289, 0.00207413, 0.00210108, 0.00211815, 0.00212891, 0.00213493", \
            "0.00150396, 0.00157405, 0.00173349, 0.00192516, 0.00199686, 0.00204833, 0.00208337, 0.00210542, 0.00211946", \
            "0.00156819, 0.00158038, 0.00163657, 0.00179502, 0.00188617, 0.00196548, 0.00202667, 0.00206902, 0.00209671", \
            "0.0017633, 0.00171982, 0.00169259, 0.00174761, 0.0018168, 0.00189653, 0.00197083, 0.00202956, 0.00207067", \
            "0.00227073, 0.00214998, 0.00198804, 0.0018653, 0.00185317, 0.0018793, 0.0019312, 0.00198899, 0.00203853", \
            "0.00345117, 0.00321428, 0.00284215, 0.00242183, 0.00224755, 0.00212168, 0.00205411, 0.00203775, 0.0020513", \
            "0.00602995, 0.00563633, 0.00493847, 0.00401749, 0.00355354, 0.00312442, 0.00276141, 0.00249318, 0.00232315", \
            "0.011449, 0.0108678, 0.00972748, 0.0079894, 0.00701648, 0.00603156, 0.0050785, 0.00422777, 0.00353566" \
            );
        }
        fall_power ("hapgem_power_8x9") {
          index_1 ("0.0186, 0.042388, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00145023, 0.0016051, 0.00179418, 0.00192166, 0.00195615, 0.00197828, 0.00199211, 0.00200057, 0.00200615", \
            "0.0013394, 0.00142439, 0.00162868, 0.0018248, 0.00188966, 0.00193404, 0.00196302, 0.00198124, 0.00199301", \
            "0.00135441, 0.00138537, 0.00148409, 0.00169051, 0.00178577, 0.00186087, 0.00191505, 0.00195111, 0.00197353", \
            "0.00152879, 0.00149828, 0.0015068, 0.00161885, 0.00170911, 0.00179577, 0.00186712, 0.00191894, 0.00195397", \
            "0.00201517, 0.0019009, 0.00175933, 0.00168869, 0.00170966, 0.00176297, 0.00182716, 0.00188568, 0.00192964", \
            "0.00317724, 0.00293921, 0.00257134, 0.00218194, 0.00203977, 0.00195294, 0.00192174, 0.00192675, 0.00194637", \
            "0.00574026, 0.00533826, 0.00462622, 0.00370335, 0.00325687, 0.00286221, 0.0025474, 0.00232853, 0.0021942", \
            "0.011149, 0.0105514, 0.00937805, 0.0075905, 0.00660409, 0.00562931, 0.00471444, 0.00392626, 0.00330619" \
            );
        }
      }
    }
  }
}
