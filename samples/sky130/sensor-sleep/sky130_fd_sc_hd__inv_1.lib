/* sky130_fd_sc_hd__hapgem_tt_025C_1v00: written by Hapgem from its own ngspice runs of sky130_fd_sc_hd (sky130).
 * Operating condition sensor-sleep: process section tt, 1.0 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sky130_fd_sc_hd__tt_025C_1v80.lib;
 * every value table comes from our simulations.
 * slew grid = shipped tt_025C_1v80 grid x 8.7020, the ratio of sky130_fd_sc_hd__inv_1 output transition (mean of rise and fall, input 0.122474, load 0.00952062) at 1 V to that at 1.8 V; input_net_transition index refined: 1 geometric point(s) in interval(s) 3, 4 (0 = first); input_net_transition index refined: 3 geometric point(s) in interval(s) 5 (0 = first); total_output_net_capacitance index refined: 1 geometric point(s) in interval(s) 0, 1, 2 (0 = first); total_output_net_capacitance index refined: 3 geometric point(s) in interval(s) 5 (0 = first)
 * Energy (internal_power), as the kit's own tables book it (sky130's TOML [energy], reading "power"):
 * the charge drawn from the powered pg_pins times their voltage,
 * from the start of the input ramp to the start of the next ramp, less settled leakage x window (the supply current
 * at the window's end less what the outputs' loads still draw; the load charge still to move added), less C*V^2/2
 * on every output edge; divided among the outputs that switch together. A window runs 52.2121 ns after its input ramp
 * (a sequential cell's input edge that moves no output: 17.404 ns or four of its ramps, the longer) and is checked
 * settled: its energy read again at 75% of its settling (with the load charge its outputs still had to move)
 * agrees within 5% (or 0.03 fJ), else the cell is measured again with every window twice as long (at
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
 * Setup, hold, recovery, removal, min_pulse_width: bisection to 8.7 ps on a 10% clock-to-output delay pushout (as the shipped library's violation_delay_degrade_pct), or the output failing to switch, or glitching through its threshold where it should hold; min_pulse_width the larger of the searches with the output ending high and low.
 * Limits as the kit's header and pins give them: each pin's max_transition and max_capacitance, the library's default_max_transition; every max_transition x the slew grid's scale where the grid is scaled.
 */
library ("sky130_fd_sc_hd__hapgem_tt_025C_1v00") {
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
  nom_voltage : 1;
  nom_temperature : 25;
  default_max_transition : 13.053;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  operating_conditions ("tt_025C_1v00") {
    process : 1;
    voltage : 1;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v00";
  voltage_map ("VPWR", 1);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1);
  voltage_map ("VNB", 0);
  lu_table_template ("hapgem_delay_12x13") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  power_lut_template ("hapgem_power_12x13") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    cell_leakage_power : 2.67043e-05;
    leakage_power () {
      when : "!A";
      value : 5.04297e-05;
    }
    leakage_power () {
      when : "A";
      value : 2.97895e-06;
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
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00205495;
      rise_capacitance : 0.00205658;
      fall_capacitance : 0.00205332;
      max_transition : 13.053;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.181284;
      max_transition : 13.0387;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("hapgem_delay_12x13") {
          index_1 ("0.08702, 0.200587, 0.462363, 1.06577, 1.6181, 2.45667, 3.72982, 5.66277, 6.9775, 8.59746, 10.5935, 13.053");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.282562, 0.311034, 0.357107, 0.431569, 0.551931, 0.746941, 1.06382, 2.42197, 6.04317, 7.65407, 9.71329, 12.3456, 15.7104", \
            "0.355497, 0.383773, 0.429627, 0.504024, 0.624575, 0.820167, 1.13788, 2.4977, 6.11994, 7.73099, 9.79033, 12.4227, 15.7876", \
            "0.531017, 0.558719, 0.604358, 0.678209, 0.798348, 0.9937, 1.31164, 2.6731, 6.29701, 7.90838, 9.96797, 12.6006, 15.9657", \
            "0.943805, 0.971495, 1.01639, 1.08949, 1.20888, 1.40354, 1.72081, 3.08229, 6.70803, 8.31987, 10.3799, 13.0129, 16.3783", \
            "1.3213, 1.35103, 1.39562, 1.46829, 1.58695, 1.78111, 2.09784, 3.45855, 7.08469, 8.69676, 10.757, 13.3903, 16.7559", \
            "1.86139, 1.90329, 1.96303, 2.04502, 2.16291, 2.35601, 2.67188, 4.03134, 7.65718, 9.2694, 11.3299, 13.9634, 17.3293", \
            "2.62295, 2.6831, 2.76844, 2.88421, 3.0344, 3.23122, 3.54556, 4.90283, 8.52753, 10.1397, 12.2003, 14.8339, 18.2001", \
            "3.69185, 3.77975, 3.90341, 4.06966, 4.2832, 4.54737, 4.8751, 6.22823, 9.85074, 11.4626, 13.523, 16.1566, 19.5228", \
            "4.37634, 4.48308, 4.63278, 4.83324, 5.08928, 5.40388, 5.78036, 7.13079, 10.7515, 12.3631, 14.4233, 17.0568, 20.4229", \
            "5.1838, 5.31374, 5.49558, 5.73809, 6.04607, 6.42226, 6.86911, 8.24384, 11.8621, 13.4733, 15.5332, 18.1664, 21.5323", \
            "6.13454, 6.29325, 6.51468, 6.8088, 7.18064, 7.63214, 8.1645, 9.61657, 13.2312, 14.8419, 16.9013, 19.5341, 22.8998", \
            "7.25182, 7.44581, 7.71616, 8.07406, 8.52447, 9.06819, 9.70471, 11.3098, 14.9191, 16.529, 18.5878, 21.2201, 24.5854" \
            );
        }
        rise_transition ("hapgem_delay_12x13") {
          index_1 ("0.08702, 0.200587, 0.462363, 1.06577, 1.6181, 2.45667, 3.72982, 5.66277, 6.9775, 8.59746, 10.5935, 13.053");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.236547, 0.274926, 0.337682, 0.440237, 0.607766, 0.881559, 1.32902, 3.25502, 8.39809, 10.6865, 13.6118, 17.3514, 22.1318", \
            "0.236589, 0.274991, 0.337728, 0.440277, 0.607756, 0.881571, 1.32904, 3.25503, 8.39809, 10.6865, 13.6118, 17.3514, 22.1318", \
            "0.236916, 0.274874, 0.337615, 0.440562, 0.607717, 0.881543, 1.32908, 3.25505, 8.39809, 10.6865, 13.6118, 17.3514, 22.1318", \
            "0.250168, 0.283824, 0.341815, 0.440546, 0.607952, 0.881663, 1.32914, 3.25505, 8.3981, 10.6865, 13.6118, 17.3514, 22.1318", \
            "0.297954, 0.324956, 0.372316, 0.458112, 0.611902, 0.881678, 1.32911, 3.25506, 8.3981, 10.6865, 13.6118, 17.3514, 22.1318", \
            "0.413675, 0.429739, 0.461483, 0.525993, 0.653377, 0.894112, 1.3291, 3.25506, 8.3981, 10.6865, 13.6118, 17.3514, 22.1318", \
            "0.608297, 0.627333, 0.654336, 0.692828, 0.78076, 0.973177, 1.35458, 3.25504, 8.3981, 10.6865, 13.6118, 17.3514, 22.1318", \
            "0.908674, 0.931094, 0.963367, 1.00748, 1.0667, 1.1871, 1.48624, 3.25507, 8.3981, 10.6865, 13.6118, 17.3514, 22.1318", \
            "1.11519, 1.13995, 1.17498, 1.22283, 1.28679, 1.37821, 1.62154, 3.26425, 8.3981, 10.6865, 13.6118, 17.3514, 22.1318", \
            "1.37184, 1.39894, 1.43726, 1.48906, 1.55785, 1.64863, 1.82651, 3.31342, 8.3981, 10.6865, 13.6118, 17.3514, 22.1318", \
            "1.69044, 1.72065, 1.76246, 1.81854, 1.89225, 1.9894, 2.1262, 3.42209, 8.3981, 10.6865, 13.6118, 17.3514, 22.1318", \
            "2.08563, 2.11936, 2.16547, 2.22641, 2.30555, 2.40884, 2.54615, 3.61414, 8.3981, 10.6865, 13.6118, 17.3514, 22.1318" \
            );
        }
        cell_fall ("hapgem_delay_12x13") {
          index_1 ("0.08702, 0.200587, 0.462363, 1.06577, 1.6181, 2.45667, 3.72982, 5.66277, 6.9775, 8.59746, 10.5935, 13.053");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.0916456, 0.095968, 0.102946, 0.114249, 0.132597, 0.162456, 0.211156, 0.420425, 0.97898, 1.22749, 1.54518, 1.95128, 2.47039", \
            "0.162654, 0.167357, 0.174326, 0.185676, 0.204003, 0.233844, 0.282506, 0.491736, 1.0503, 1.29881, 1.61649, 2.02259, 2.54171", \
            "0.305607, 0.31415, 0.327569, 0.343846, 0.368002, 0.399, 0.447478, 0.65643, 1.21475, 1.46328, 1.78093, 2.18702, 2.70613", \
            "0.583566, 0.60004, 0.623792, 0.656866, 0.699895, 0.754436, 0.823359, 1.03797, 1.59562, 1.84402, 2.16158, 2.56759, 3.08665", \
            "0.806071, 0.829717, 0.862867, 0.908411, 0.96777, 1.04355, 1.13638, 1.38826, 1.94447, 2.19263, 2.5101, 2.916, 3.43497", \
            "1.11186, 1.14504, 1.19221, 1.25674, 1.34009, 1.44452, 1.57204, 1.90767, 2.47477, 2.72247, 3.03958, 3.44521, 3.96395", \
            "1.52964, 1.57741, 1.64499, 1.73636, 1.85459, 2.00105, 2.17783, 2.63373, 3.28161, 3.52824, 3.84448, 4.24944, 4.76766", \
            "2.09669, 2.1658, 2.26327, 2.39452, 2.56299, 2.77062, 3.01845, 3.6452, 4.49489, 4.75479, 5.06905, 5.47242, 5.98941", \
            "2.45053, 2.5338, 2.65109, 2.80881, 3.01065, 3.2583, 3.55279, 4.29119, 5.27821, 5.57691, 5.90371, 6.30563, 6.82148", \
            "2.8597, 2.96033, 3.10196, 3.29154, 3.53376, 3.82995, 4.18067, 5.05292, 6.20299, 6.54802, 6.9219, 7.33384, 7.84794", \
            "3.33202, 3.45365, 3.62451, 3.85302, 4.14404, 4.4989, 4.91749, 5.95045, 7.29493, 7.69469, 8.12625, 8.59381, 9.11454", \
            "3.87528, 4.0224, 4.2289, 4.50456, 4.85472, 5.28054, 5.78098, 7.00737, 8.58395, 9.04864, 9.54833, 10.0878, 10.6722" \
            );
        }
        fall_transition ("hapgem_delay_12x13") {
          index_1 ("0.08702, 0.200587, 0.462363, 1.06577, 1.6181, 2.45667, 3.72982, 5.66277, 6.9775, 8.59746, 10.5935, 13.053");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.0352065, 0.0408484, 0.0501353, 0.0652011, 0.0899879, 0.130428, 0.196574, 0.481342, 1.24181, 1.58017, 2.01273, 2.56568, 3.27251", \
            "0.0429293, 0.0467771, 0.0552331, 0.0681323, 0.090866, 0.130649, 0.196704, 0.481399, 1.24183, 1.58019, 2.01274, 2.56569, 3.27253", \
            "0.084251, 0.0872849, 0.0913732, 0.0981588, 0.116032, 0.145035, 0.202546, 0.481713, 1.24195, 1.58027, 2.01274, 2.56574, 3.27256", \
            "0.158469, 0.167227, 0.17466, 0.189885, 0.208173, 0.233498, 0.268271, 0.492976, 1.24193, 1.58026, 2.01279, 2.56571, 3.27256", \
            "0.228336, 0.236847, 0.250779, 0.268091, 0.291257, 0.321312, 0.360369, 0.538123, 1.24196, 1.58028, 2.01285, 2.56576, 3.27259", \
            "0.332182, 0.343793, 0.36076, 0.383037, 0.41253, 0.44982, 0.49735, 0.647451, 1.2595, 1.58226, 2.01285, 2.56576, 3.27259", \
            "0.487444, 0.502912, 0.525095, 0.553841, 0.591363, 0.638252, 0.696636, 0.865393, 1.35154, 1.63749, 2.03183, 2.56647, 3.27259", \
            "0.719223, 0.740236, 0.769063, 0.807278, 0.855491, 0.9152, 0.98838, 1.19349, 1.58687, 1.8196, 2.1588, 2.63564, 3.2908", \
            "0.875216, 0.899017, 0.932466, 0.976276, 1.03144, 1.09931, 1.18145, 1.40895, 1.79191, 1.98968, 2.2928, 2.73219, 3.34827", \
            "1.06577, 1.09353, 1.13183, 1.18237, 1.24547, 1.32259, 1.41546, 1.66839, 2.07837, 2.23749, 2.49704, 2.89154, 3.46096", \
            "1.29895, 1.33106, 1.37518, 1.43321, 1.50573, 1.59373, 1.69889, 1.98153, 2.4323, 2.58698, 2.79575, 3.13622, 3.64982", \
            "1.58423, 1.62126, 1.67225, 1.739, 1.82224, 1.92298, 2.04251, 2.35941, 2.85614, 3.02569, 3.2198, 3.49578, 3.94225" \
            );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hapgem_power_12x13") {
          index_1 ("0.08702, 0.200587, 0.462363, 1.06577, 1.6181, 2.45667, 3.72982, 5.66277, 6.9775, 8.59746, 10.5935, 13.053");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.00215421, 0.00232055, 0.00259003, 0.00302603, 0.00373124, 0.00487439, 0.0067325, 0.0146976, 0.0359363, 0.0453845, 0.0574644, 0.0728999, 0.0925957", \
            "0.00211853, 0.00228369, 0.00255215, 0.00298808, 0.00369519, 0.00484269, 0.00670672, 0.0146835, 0.0359292, 0.0453784, 0.0574594, 0.0728961, 0.0925954", \
            "0.00208732, 0.0022508, 0.00251727, 0.0029505, 0.00365511, 0.00480163, 0.00666781, 0.0146563, 0.0359136, 0.045365, 0.0574474, 0.0728801, 0.0925802", \
            "0.00206778, 0.00223053, 0.0024956, 0.00292709, 0.00362906, 0.00477231, 0.00663533, 0.0146257, 0.0358959, 0.0453506, 0.0574369, 0.072877, 0.0925857", \
            "0.002059, 0.00222098, 0.00248606, 0.00291694, 0.00361816, 0.00476019, 0.00662147, 0.0146089, 0.0358827, 0.0453391, 0.0574271, 0.0728665, 0.0925863", \
            "0.00204873, 0.00221198, 0.00247685, 0.0029073, 0.00360783, 0.00474885, 0.00660886, 0.0145925, 0.0358664, 0.0453242, 0.0574144, 0.0728604, 0.0925652", \
            "0.00204273, 0.00220545, 0.00246755, 0.00289804, 0.00359795, 0.00473814, 0.00659708, 0.0145774, 0.0358486, 0.0453067, 0.0573978, 0.0728406, 0.0925615", \
            "0.00203416, 0.00219622, 0.00246028, 0.00289016, 0.00358842, 0.00472819, 0.00658619, 0.0145638, 0.0358312, 0.0452888, 0.0573735, 0.0728288, 0.0925261", \
            "0.00203006, 0.00219194, 0.00245573, 0.00288551, 0.00358385, 0.00472315, 0.00658079, 0.0145572, 0.0358227, 0.0452799, 0.0573644, 0.0728124, 0.0925341", \
            "0.00202673, 0.00218848, 0.00245203, 0.00288131, 0.00358049, 0.00471861, 0.00657609, 0.0145514, 0.0358152, 0.0452718, 0.0573557, 0.0728057, 0.0925201", \
            "0.00202334, 0.00218493, 0.00244831, 0.00287733, 0.00357604, 0.00471475, 0.00657129, 0.0145457, 0.0358078, 0.0452639, 0.0573479, 0.0727924, 0.0925189", \
            "0.0020202, 0.00218163, 0.0024448, 0.00287359, 0.00357198, 0.00471043, 0.0065666, 0.0145402, 0.0358008, 0.0452565, 0.0573401, 0.0727901, 0.0924998" \
            );
        }
        fall_power ("hapgem_power_12x13") {
          index_1 ("0.08702, 0.200587, 0.462363, 1.06577, 1.6181, 2.45667, 3.72982, 5.66277, 6.9775, 8.59746, 10.5935, 13.053");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "-0.000249163, -0.000403408, -0.000658458, -0.00107753, -0.00176536, -0.00289266, -0.00473775, -0.0126865, -0.033918, -0.0433651, -0.0554419, -0.0708804, -0.0906153", \
            "-0.000278897, -0.000431059, -0.000678757, -0.00109191, -0.00177665, -0.00290059, -0.00474309, -0.0126887, -0.0339189, -0.0433659, -0.0554426, -0.0708809, -0.0906157", \
            "-0.000288664, -0.000447933, -0.000702725, -0.00111782, -0.00180351, -0.0029169, -0.00475486, -0.0126937, -0.0339209, -0.0433675, -0.0554439, -0.070882, -0.0906166", \
            "-0.000340261, -0.000487434, -0.000743793, -0.00115834, -0.00182347, -0.00294066, -0.00477532, -0.0127032, -0.0339249, -0.0433708, -0.0554465, -0.0708841, -0.0906183", \
            "-0.000367665, -0.000514437, -0.000762471, -0.0011765, -0.00184722, -0.00295915, -0.00478878, -0.0127111, -0.0339284, -0.0433735, -0.0554487, -0.0708858, -0.0906196", \
            "-0.000382141, -0.000533632, -0.000785113, -0.00119392, -0.0018695, -0.00298065, -0.00480688, -0.0127223, -0.0339337, -0.0433778, -0.0554522, -0.0708886, -0.090622", \
            "-0.000398802, -0.000551699, -0.000801508, -0.00121334, -0.00188977, -0.00300137, -0.00482748, -0.0127367, -0.0339409, -0.0433837, -0.055457, -0.0708925, -0.090625", \
            "-0.000413684, -0.000566852, -0.000817865, -0.00123036, -0.00190822, -0.00302133, -0.00484832, -0.0127544, -0.0339511, -0.0433921, -0.0554639, -0.070898, -0.0906295", \
            "-0.000420839, -0.000573846, -0.000825245, -0.00123842, -0.00191675, -0.00303071, -0.00485847, -0.0127643, -0.0339573, -0.0433974, -0.0554683, -0.0709017, -0.0906325", \
            "-0.000427237, -0.000580651, -0.000832395, -0.00124599, -0.00192495, -0.00303963, -0.00486826, -0.0127746, -0.0339645, -0.0434036, -0.0554735, -0.070906, -0.090636", \
            "-0.000433337, -0.000586963, -0.000839129, -0.00125318, -0.00193275, -0.00304814, -0.0048776, -0.0127851, -0.0339725, -0.0434106, -0.0554795, -0.0709111, -0.0906402", \
            "-0.00043898, -0.000592818, -0.000845345, -0.00125996, -0.00194011, -0.00305618, -0.00488645, -0.0127956, -0.0339814, -0.0434185, -0.0554864, -0.0709169, -0.0906451" \
            );
        }
      }
    }
  }
}
