/* sky130_fd_sc_hd__hapgem_tt_025C_1v80: written by Hapgem from its own ngspice runs of sky130_fd_sc_hd (sky130).
 * Operating condition signoff-check: process section tt, 1.8 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sky130_fd_sc_hd__tt_025C_1v80.lib;
 * every value table comes from our simulations.
 * slew grid as shipped; input_net_transition index refined: 1 geometric point(s) in interval(s) 3, 4 (0 = first); input_net_transition index refined: 3 geometric point(s) in interval(s) 5 (0 = first); total_output_net_capacitance index refined: 1 geometric point(s) in interval(s) 0, 1, 2 (0 = first); total_output_net_capacitance index refined: 3 geometric point(s) in interval(s) 5 (0 = first)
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
library ("sky130_fd_sc_hd__hapgem_tt_025C_1v80") {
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
    cell_leakage_power : 0.00145634;
    leakage_power () {
      when : "!A";
      value : 0.000204913;
    }
    leakage_power () {
      when : "A";
      value : 0.00270776;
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
      capacitance : 0.00242384;
      rise_capacitance : 0.00242464;
      fall_capacitance : 0.00242303;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.181284;
      max_transition : 1.49835;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("hapgem_delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.0249013, 0.0274929, 0.0316461, 0.0382815, 0.0488842, 0.0659099, 0.0934159, 0.210838, 0.523503, 0.662567, 0.840327, 1.06756, 1.35801", \
            "0.0302171, 0.0327422, 0.0368293, 0.0434316, 0.0540752, 0.0712161, 0.0988843, 0.216619, 0.529462, 0.668554, 0.846336, 1.07358, 1.36405", \
            "0.0439525, 0.0464209, 0.0503634, 0.0568141, 0.0672954, 0.0843538, 0.112049, 0.230089, 0.543233, 0.682377, 0.860201, 1.08748, 1.37798", \
            "0.0681657, 0.0723115, 0.0784195, 0.0871637, 0.0993158, 0.116308, 0.143764, 0.26172, 0.575173, 0.714398, 0.892299, 1.11964, 1.4102", \
            "0.0855833, 0.0908457, 0.0985989, 0.109631, 0.124877, 0.145433, 0.1734, 0.29105, 0.604526, 0.74379, 0.92173, 1.14912, 1.43971", \
            "0.107852, 0.114522, 0.124367, 0.138393, 0.157705, 0.183563, 0.217578, 0.335968, 0.649261, 0.788537, 0.966504, 1.19392, 1.48455", \
            "0.136528, 0.144954, 0.15739, 0.175184, 0.199694, 0.232467, 0.275312, 0.404655, 0.717479, 0.856711, 1.03466, 1.26208, 1.55273", \
            "0.174141, 0.184592, 0.200135, 0.222473, 0.253474, 0.295065, 0.349349, 0.507829, 0.821527, 0.960619, 1.13847, 1.36583, 1.65645", \
            "0.197434, 0.209008, 0.226257, 0.251181, 0.285911, 0.33267, 0.393818, 0.571741, 0.892525, 1.0315, 1.20925, 1.43654, 1.7271", \
            "0.224556, 0.237304, 0.256392, 0.284086, 0.322854, 0.375314, 0.444136, 0.644202, 0.980191, 1.11901, 1.29662, 1.5238, 1.81428", \
            "0.256275, 0.270294, 0.291334, 0.321969, 0.365092, 0.423777, 0.501109, 0.726267, 1.08842, 1.22705, 1.40448, 1.63149, 1.92184", \
            "0.293579, 0.308945, 0.332063, 0.365833, 0.413615, 0.479026, 0.565729, 0.819157, 1.22147, 1.36041, 1.53761, 1.76441, 2.05456" \
            );
        }
        rise_transition ("hapgem_delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.0202009, 0.0235244, 0.0289629, 0.037848, 0.0523581, 0.0760743, 0.114828, 0.281621, 0.727008, 0.92518, 1.17851, 1.50236, 1.91633", \
            "0.0202308, 0.0235525, 0.0289835, 0.037864, 0.0523681, 0.0760751, 0.114831, 0.281622, 0.727009, 0.925181, 1.17852, 1.50236, 1.91633", \
            "0.0237687, 0.026292, 0.0309345, 0.0387629, 0.0524523, 0.0761232, 0.114862, 0.281636, 0.727014, 0.925186, 1.17852, 1.50236, 1.91633", \
            "0.0376965, 0.0404775, 0.0446854, 0.0504308, 0.0608486, 0.0803667, 0.115803, 0.281637, 0.727011, 0.925186, 1.17852, 1.50236, 1.91633", \
            "0.0481105, 0.0515336, 0.0565217, 0.0638129, 0.0740033, 0.0905019, 0.121962, 0.281641, 0.727016, 0.925187, 1.17852, 1.50236, 1.91633", \
            "0.0619764, 0.0661815, 0.0723236, 0.0812115, 0.0935937, 0.110895, 0.137566, 0.28362, 0.727015, 0.925187, 1.17852, 1.50237, 1.91633", \
            "0.0796557, 0.0850822, 0.092959, 0.104141, 0.11948, 0.140202, 0.168588, 0.297057, 0.727017, 0.925187, 1.17852, 1.50236, 1.91633", \
            "0.101976, 0.108989, 0.119239, 0.133661, 0.153224, 0.179131, 0.213339, 0.331695, 0.729188, 0.925187, 1.17852, 1.50237, 1.91633", \
            "0.115301, 0.123212, 0.134847, 0.151252, 0.173505, 0.202805, 0.240939, 0.361206, 0.737602, 0.927138, 1.17852, 1.50237, 1.91633", \
            "0.130458, 0.139288, 0.152395, 0.170994, 0.196337, 0.229636, 0.272491, 0.401531, 0.754585, 0.936521, 1.18012, 1.50236, 1.91633", \
            "0.147754, 0.157589, 0.172242, 0.193221, 0.221997, 0.259865, 0.308393, 0.4508, 0.783086, 0.956303, 1.19041, 1.50352, 1.91633", \
            "0.167713, 0.178562, 0.194811, 0.2183, 0.250823, 0.293912, 0.349055, 0.507627, 0.82682, 0.990091, 1.2133, 1.51455, 1.91699" \
            );
        }
        cell_fall ("hapgem_delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.0137078, 0.0148187, 0.0165945, 0.0194339, 0.0239901, 0.0313438, 0.0432789, 0.094426, 0.230821, 0.291499, 0.369063, 0.468215, 0.59496", \
            "0.0182633, 0.0194791, 0.0212716, 0.0241374, 0.0287423, 0.0361466, 0.0481285, 0.0993385, 0.235762, 0.296444, 0.374012, 0.473167, 0.599914", \
            "0.0247934, 0.0267127, 0.029644, 0.0338146, 0.0395678, 0.047428, 0.0594318, 0.110706, 0.247168, 0.307855, 0.385429, 0.484587, 0.611337", \
            "0.0320407, 0.0351925, 0.0397927, 0.0463914, 0.0555668, 0.0678769, 0.0841788, 0.137158, 0.273586, 0.334272, 0.411846, 0.511004, 0.637754", \
            "0.0350417, 0.03899, 0.044804, 0.0531568, 0.0646793, 0.0802192, 0.100684, 0.161585, 0.297843, 0.358511, 0.436069, 0.535217, 0.661958", \
            "0.0365026, 0.0414788, 0.0488241, 0.0593444, 0.0739115, 0.0935038, 0.11925, 0.195322, 0.334818, 0.395422, 0.472931, 0.572042, 0.698756", \
            "0.0348063, 0.0410855, 0.0503841, 0.0636558, 0.0820509, 0.106777, 0.139236, 0.234707, 0.391276, 0.451719, 0.5291, 0.628112, 0.754747", \
            "0.0274286, 0.0353529, 0.047038, 0.0637982, 0.0870122, 0.11823, 0.159195, 0.279314, 0.473016, 0.537712, 0.61483, 0.713598, 0.840038", \
            "0.02046, 0.0293282, 0.0424261, 0.061222, 0.0872806, 0.122347, 0.168374, 0.30321, 0.519923, 0.592081, 0.673437, 0.771982, 0.898244", \
            "0.0104281, 0.0203354, 0.0350156, 0.0560697, 0.0852989, 0.124669, 0.176364, 0.327782, 0.570448, 0.651027, 0.741732, 0.844176, 0.970168", \
            "-0.00350889, 0.00756043, 0.0239649, 0.0475345, 0.0802752, 0.12444, 0.182501, 0.352571, 0.62451, 0.714588, 0.815851, 0.929812, 1.0591", \
            "-0.0223931, -0.0100697, 0.00824724, 0.0345813, 0.0712345, 0.120733, 0.185892, 0.376928, 0.681888, 0.782683, 0.895854, 1.02305, 1.16617" \
            );
        }
        fall_transition ("hapgem_delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.00809616, 0.00943326, 0.0116058, 0.0151837, 0.0210186, 0.0305651, 0.0461676, 0.11334, 0.292716, 0.372529, 0.474558, 0.604986, 0.771711", \
            "0.00958991, 0.0106116, 0.012413, 0.0156, 0.0210862, 0.0305813, 0.0461862, 0.113346, 0.292718, 0.372531, 0.474559, 0.604986, 0.771712", \
            "0.0158213, 0.0171583, 0.0188886, 0.0216035, 0.0256544, 0.0332311, 0.0471159, 0.113371, 0.292732, 0.372535, 0.474566, 0.604991, 0.771718", \
            "0.026401, 0.0282941, 0.031087, 0.0351133, 0.0407966, 0.0486039, 0.0595142, 0.115626, 0.292725, 0.372544, 0.474566, 0.604993, 0.771713", \
            "0.0344895, 0.0368169, 0.0401968, 0.045213, 0.0521864, 0.0617274, 0.0746903, 0.124261, 0.292736, 0.372534, 0.474571, 0.604992, 0.771718", \
            "0.0452815, 0.0482709, 0.0526225, 0.0588494, 0.0674611, 0.0791359, 0.0948082, 0.144388, 0.296437, 0.373054, 0.47457, 0.604996, 0.77172", \
            "0.0598258, 0.0635507, 0.0690696, 0.0768708, 0.0876462, 0.102131, 0.12134, 0.180243, 0.314392, 0.384239, 0.478722, 0.605226, 0.77172", \
            "0.0794513, 0.0841757, 0.0910732, 0.100931, 0.114449, 0.132548, 0.156374, 0.228199, 0.357747, 0.418824, 0.503631, 0.619508, 0.775861", \
            "0.0916924, 0.0969828, 0.104786, 0.115827, 0.130995, 0.151285, 0.177918, 0.25756, 0.394039, 0.449922, 0.528876, 0.638305, 0.787573", \
            "0.106015, 0.111961, 0.120694, 0.133082, 0.150104, 0.172866, 0.20267, 0.29123, 0.440931, 0.493937, 0.566341, 0.668423, 0.809626", \
            "0.12273, 0.129395, 0.139191, 0.153107, 0.172219, 0.197761, 0.231161, 0.329842, 0.494855, 0.551988, 0.619621, 0.713448, 0.845464", \
            "0.142316, 0.149787, 0.160736, 0.176367, 0.197833, 0.226511, 0.263977, 0.374147, 0.55657, 0.619251, 0.691196, 0.777847, 0.899484" \
            );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hapgem_power_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.00762172, 0.00819385, 0.00910999, 0.0105724, 0.0129076, 0.0166556, 0.0227101, 0.0485591, 0.11739, 0.147998, 0.187149, 0.237129, 0.300973", \
            "0.00740019, 0.00795912, 0.00886407, 0.0103244, 0.0126742, 0.0164547, 0.0225523, 0.048479, 0.117354, 0.147969, 0.187127, 0.237113, 0.300949", \
            "0.00725844, 0.00779952, 0.00868203, 0.0101129, 0.0124367, 0.0162073, 0.0223201, 0.0483294, 0.117281, 0.147909, 0.187059, 0.237091, 0.300935", \
            "0.00725798, 0.00777981, 0.00863658, 0.0100309, 0.0123142, 0.0160408, 0.0221165, 0.0481299, 0.117166, 0.147815, 0.186989, 0.237033, 0.30091", \
            "0.00730147, 0.00781701, 0.00866248, 0.0100459, 0.0123066, 0.0160051, 0.022052, 0.0480216, 0.117076, 0.147736, 0.186924, 0.236977, 0.300866", \
            "0.00740797, 0.00791546, 0.00874782, 0.0101139, 0.012354, 0.016025, 0.0220369, 0.0479383, 0.116977, 0.147645, 0.186826, 0.236895, 0.300801", \
            "0.00761213, 0.00810918, 0.00892677, 0.0102723, 0.0124858, 0.0161243, 0.0220967, 0.0479076, 0.116886, 0.147552, 0.186761, 0.236816, 0.30076", \
            "0.00797116, 0.00845399, 0.00925211, 0.0105718, 0.0127517, 0.0163483, 0.0222717, 0.0479647, 0.116834, 0.147485, 0.186673, 0.23674, 0.300621", \
            "0.00823855, 0.00871208, 0.0094975, 0.0108007, 0.0129599, 0.0165312, 0.0224242, 0.0480445, 0.11684, 0.147477, 0.18664, 0.236698, 0.300577", \
            "0.00858552, 0.00904768, 0.00981764, 0.011101, 0.0132358, 0.0167776, 0.0226356, 0.0481715, 0.116878, 0.147493, 0.186649, 0.236711, 0.30057", \
            "0.00903379, 0.00948215, 0.0102332, 0.0114923, 0.0135977, 0.017105, 0.0229223, 0.0483594, 0.116957, 0.14755, 0.186688, 0.236685, 0.300551", \
            "0.00961098, 0.0100428, 0.0107709, 0.0120004, 0.0140697, 0.0175356, 0.0233054, 0.0486266, 0.117093, 0.147655, 0.186755, 0.236744, 0.300597" \
            );
        }
        fall_power ("hapgem_power_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "-0.0013832, -0.00185554, -0.00264517, -0.00396433, -0.0061571, -0.00978062, -0.0157378, -0.0414685, -0.110248, -0.140856, -0.179984, -0.230004, -0.293945", \
            "-0.00162279, -0.00208166, -0.00284965, -0.00414069, -0.0062984, -0.00988648, -0.0158127, -0.0415037, -0.110267, -0.140872, -0.179998, -0.230016, -0.293955", \
            "-0.00185581, -0.00231215, -0.00307662, -0.00437311, -0.00651082, -0.0100566, -0.0159389, -0.0415592, -0.110286, -0.140886, -0.180008, -0.230022, -0.293959", \
            "-0.00200466, -0.00248479, -0.00328763, -0.00459351, -0.00674586, -0.0102901, -0.0161439, -0.0416757, -0.110338, -0.140928, -0.180042, -0.23005, -0.293981", \
            "-0.00200801, -0.00250429, -0.0033226, -0.00465047, -0.006825, -0.0103922, -0.0162532, -0.0417579, -0.11038, -0.140962, -0.180069, -0.230072, -0.293998", \
            "-0.00194279, -0.00245266, -0.00328701, -0.00464159, -0.00685022, -0.0104503, -0.0163394, -0.0418496, -0.110433, -0.141006, -0.180105, -0.230101, -0.294022", \
            "-0.00176807, -0.00229589, -0.00315188, -0.00453721, -0.00678281, -0.0104288, -0.0163654, -0.0419281, -0.110493, -0.141058, -0.180149, -0.230137, -0.294052", \
            "-0.00142344, -0.00197204, -0.00285645, -0.00428047, -0.00657418, -0.0102788, -0.0162803, -0.0419555, -0.110547, -0.141107, -0.180193, -0.230175, -0.294084", \
            "-0.00115766, -0.00171756, -0.00261925, -0.00406752, -0.00639164, -0.0101321, -0.0161744, -0.0419301, -0.110561, -0.141124, -0.180209, -0.230191, -0.294098", \
            "-0.000805671, -0.00137952, -0.00230129, -0.00377683, -0.00613654, -0.00991939, -0.0160097, -0.0418642, -0.110558, -0.141127, -0.180216, -0.230199, -0.294106", \
            "-0.000345765, -0.000935339, -0.00187985, -0.00338712, -0.00578794, -0.00962125, -0.0157686, -0.0417437, -0.110527, -0.141109, -0.180206, -0.230195, -0.294105", \
            "0.000248499, -0.000358334, -0.00132833, -0.00287155, -0.0053204, -0.00921301, -0.0154286, -0.0415504, -0.110456, -0.141057, -0.18017, -0.230169, -0.294087" \
            );
        }
      }
    }
  }
}
