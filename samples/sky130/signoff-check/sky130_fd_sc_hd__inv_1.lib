/* sky130_fd_sc_hd__hapgem_tt_025C_1v80: written by Hapgem from its own ngspice runs of sky130_fd_sc_hd (sky130).
 * Operating condition signoff-check: process section tt, 1.8 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sky130_fd_sc_hd__tt_025C_1v80.lib;
 * every value table comes from our simulations.
 * slew grid as shipped; input_net_transition index refined: 1 geometric point(s) in interval(s) 3, 4 (0 = first); input_net_transition index refined: 3 geometric point(s) in interval(s) 5 (0 = first); total_output_net_capacitance index refined: 1 geometric point(s) in interval(s) 0, 1, 2 (0 = first); total_output_net_capacitance index refined: 3 geometric point(s) in interval(s) 5 (0 = first)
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
    cell_leakage_power : 0.00145957;
    leakage_power () {
      when : "!A";
      value : 0.000208132;
    }
    leakage_power () {
      when : "A";
      value : 0.002711;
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
      capacitance : 0.0024185;
      rise_capacitance : 0.00242238;
      fall_capacitance : 0.00241462;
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
            "0.00369884, 0.00426606, 0.00517425, 0.00662368, 0.00893764, 0.012651, 0.0186489, 0.0442533, 0.112431, 0.142752, 0.18143, 0.229897, 0.28533", \
            "0.00347908, 0.0040331, 0.00493008, 0.00637739, 0.00870598, 0.012452, 0.0184929, 0.0441752, 0.112398, 0.142725, 0.181409, 0.229883, 0.285332", \
            "0.00334077, 0.00387714, 0.00475132, 0.0061691, 0.00847166, 0.0122075, 0.0182636, 0.0440286, 0.112327, 0.142668, 0.181363, 0.229856, 0.285353", \
            "0.00332487, 0.0038414, 0.00469073, 0.00607355, 0.00833587, 0.0120278, 0.0180469, 0.043816, 0.112199, 0.142561, 0.181277, 0.2298, 0.285361", \
            "0.0033685, 0.00387906, 0.0047163, 0.0060866, 0.00832701, 0.0119916, 0.0179815, 0.043707, 0.112109, 0.142481, 0.18121, 0.229758, 0.285384", \
            "0.00347511, 0.00397766, 0.00480201, 0.00615497, 0.00837364, 0.0120103, 0.0179661, 0.0436231, 0.112009, 0.142389, 0.181129, 0.229709, 0.285431", \
            "0.00367903, 0.00417122, 0.00498082, 0.00631339, 0.00850541, 0.0121091, 0.0180251, 0.0435919, 0.111917, 0.142295, 0.181041, 0.229657, 0.285512", \
            "0.00403933, 0.00451726, 0.00530737, 0.00661401, 0.00877257, 0.0123344, 0.0182008, 0.0436498, 0.111867, 0.142228, 0.18097, 0.229624, 0.285657", \
            "0.00430645, 0.00477507, 0.00555249, 0.00684266, 0.0089805, 0.012517, 0.0183531, 0.0437292, 0.111872, 0.14222, 0.180953, 0.229629, 0.285801", \
            "0.00465323, 0.0051105, 0.00587247, 0.00714275, 0.00925619, 0.0127633, 0.0185644, 0.0438558, 0.111909, 0.142237, 0.180957, 0.22966, 0.286006", \
            "0.00510137, 0.00554484, 0.00628793, 0.00753398, 0.00961798, 0.0130905, 0.018851, 0.0440434, 0.111989, 0.142292, 0.180994, 0.229721, 0.28627", \
            "0.00567796, 0.00610486, 0.00682504, 0.00804144, 0.0100895, 0.0135206, 0.0192336, 0.0443101, 0.112124, 0.142396, 0.181074, 0.229831, 0.286649" \
            );
        }
        fall_power ("hapgem_power_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.00254203, 0.00207015, 0.00128116, -3.68549e-05, -0.0022275, -0.00584728, -0.0117982, -0.0375013, -0.106207, -0.136782, -0.175868, -0.225834, -0.289706", \
            "0.00230269, 0.00184717, 0.00107939, -0.000209524, -0.00236526, -0.00594938, -0.0118695, -0.0375332, -0.106222, -0.136795, -0.175879, -0.225843, -0.289713", \
            "0.00207456, 0.00162857, 0.000865552, -0.000452449, -0.00259983, -0.00612918, -0.0120056, -0.0375989, -0.106252, -0.136819, -0.175899, -0.22586, -0.289728", \
            "0.00192659, 0.00144424, 0.000635447, -0.000661596, -0.00281336, -0.00635035, -0.0122119, -0.0377112, -0.1063, -0.136856, -0.175929, -0.225882, -0.289745", \
            "0.00192097, 0.00142213, 0.000604728, -0.000723027, -0.00289417, -0.00645703, -0.0123083, -0.0377919, -0.106339, -0.136889, -0.175954, -0.225903, -0.289761", \
            "0.00198526, 0.00147413, 0.0006409, -0.000713662, -0.00291836, -0.00651498, -0.0123977, -0.0378826, -0.106392, -0.136931, -0.175989, -0.225931, -0.289784", \
            "0.00215787, 0.00163134, 0.000775773, -0.000608173, -0.00285124, -0.0064933, -0.0124237, -0.0379582, -0.106451, -0.136983, -0.176032, -0.225967, -0.289812", \
            "0.0025027, 0.00195478, 0.0010713, -0.000351221, -0.00264262, -0.00634329, -0.0123385, -0.0379858, -0.106505, -0.137031, -0.176075, -0.226004, -0.289843", \
            "0.00276855, 0.00220916, 0.00130832, -0.000138299, -0.00245998, -0.0061968, -0.0122326, -0.0379604, -0.106518, -0.137047, -0.176092, -0.226019, -0.289857", \
            "0.00312058, 0.00254726, 0.00162639, 0.00015235, -0.00220494, -0.0059839, -0.0120677, -0.0378946, -0.106514, -0.137051, -0.176098, -0.226027, -0.289865", \
            "0.00358048, 0.00299145, 0.00204781, 0.000542053, -0.00185644, -0.00568576, -0.0118267, -0.037774, -0.106483, -0.137032, -0.176088, -0.226022, -0.289864", \
            "0.00417472, 0.00356842, 0.00259934, 0.00105759, -0.0013888, -0.00527754, -0.0114867, -0.0375808, -0.106412, -0.136981, -0.176051, -0.225997, -0.289847" \
            );
        }
      }
    }
  }
}
