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
    cell_leakage_power : 0.00147637;
    leakage_power () {
      when : "!A";
      value : 0.000224948;
    }
    leakage_power () {
      when : "A";
      value : 0.00272779;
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
      capacitance : 0.00205555;
      rise_capacitance : 0.00205504;
      fall_capacitance : 0.00205606;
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
            "0.0172241, 0.0199552, 0.0242689, 0.0310617, 0.0417885, 0.0588881, 0.086428, 0.203861, 0.516519, 0.655581, 0.83334, 1.06057, 1.35102", \
            "0.0229726, 0.0255186, 0.0296481, 0.0363177, 0.0470168, 0.0642127, 0.0919161, 0.209657, 0.522488, 0.661576, 0.839355, 1.0666, 1.35707", \
            "0.0349283, 0.0384605, 0.0433567, 0.0499076, 0.0603779, 0.0774258, 0.105136, 0.223159, 0.536277, 0.675414, 0.853235, 1.08051, 1.37101", \
            "0.0540569, 0.0596978, 0.0674561, 0.0778885, 0.0916219, 0.109516, 0.136958, 0.25485, 0.568255, 0.707469, 0.885358, 1.1127, 1.40324", \
            "0.0677698, 0.0748968, 0.0847839, 0.098039, 0.115337, 0.137699, 0.166646, 0.284225, 0.597634, 0.736883, 0.914811, 1.14219, 1.43277", \
            "0.0853935, 0.0944105, 0.106952, 0.123758, 0.145734, 0.173946, 0.209886, 0.329187, 0.642403, 0.781662, 0.959612, 1.18702, 1.47763", \
            "0.108667, 0.11985, 0.135519, 0.156733, 0.184614, 0.220414, 0.265769, 0.397923, 0.710661, 0.849872, 1.0278, 1.25521, 1.54584", \
            "0.140142, 0.153733, 0.172999, 0.199423, 0.234508, 0.279868, 0.337382, 0.500468, 0.814749, 0.953821, 1.13165, 1.35899, 1.64958", \
            "0.160069, 0.175, 0.196235, 0.225532, 0.264703, 0.315625, 0.380393, 0.563561, 0.885768, 1.02472, 1.20245, 1.42972, 1.72026", \
            "0.183613, 0.199955, 0.223292, 0.255648, 0.29921, 0.356219, 0.429072, 0.635079, 0.973457, 1.11225, 1.28985, 1.517, 1.80745", \
            "0.211536, 0.229382, 0.254951, 0.290569, 0.338821, 0.40244, 0.484216, 0.71607, 1.0817, 1.22031, 1.39772, 1.62471, 1.91504", \
            "0.2448, 0.264242, 0.292194, 0.331281, 0.384531, 0.455252, 0.546812, 0.80774, 1.21453, 1.35369, 1.53088, 1.75765, 2.04778" \
            );
        }
        rise_transition ("hapgem_delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.0112954, 0.0146279, 0.0200695, 0.0289573, 0.0434723, 0.0671858, 0.105941, 0.272736, 0.718122, 0.916295, 1.16963, 1.49347, 1.90745", \
            "0.0116561, 0.014678, 0.0200661, 0.0289649, 0.0434767, 0.0671938, 0.105947, 0.272738, 0.718123, 0.916296, 1.16963, 1.49348, 1.90745", \
            "0.0181987, 0.0201213, 0.0238151, 0.0310645, 0.0440152, 0.0672479, 0.105969, 0.27275, 0.718124, 0.916299, 1.16963, 1.49348, 1.90745", \
            "0.0292373, 0.0326672, 0.0377196, 0.0448588, 0.0544962, 0.0729333, 0.107486, 0.272747, 0.71813, 0.916299, 1.16963, 1.49348, 1.90745", \
            "0.0374122, 0.0419393, 0.0481514, 0.0566217, 0.0681047, 0.0840747, 0.114473, 0.272746, 0.718124, 0.916299, 1.16963, 1.49348, 1.90745", \
            "0.0480359, 0.053975, 0.0619135, 0.0724646, 0.0863769, 0.1048, 0.131172, 0.275189, 0.718127, 0.916297, 1.16963, 1.49348, 1.90745", \
            "0.0616471, 0.0691756, 0.0794817, 0.0930669, 0.110551, 0.133011, 0.162599, 0.28945, 0.718126, 0.916301, 1.16963, 1.49348, 1.90745", \
            "0.0790987, 0.088569, 0.101758, 0.119314, 0.1418, 0.17016, 0.206226, 0.325099, 0.720592, 0.916297, 1.16963, 1.49348, 1.90745", \
            "0.089823, 0.100269, 0.115054, 0.134887, 0.160502, 0.192696, 0.23303, 0.355175, 0.729356, 0.918495, 1.16963, 1.49348, 1.90745", \
            "0.102266, 0.11378, 0.130142, 0.152438, 0.181506, 0.218126, 0.263639, 0.395853, 0.746737, 0.928225, 1.17144, 1.49348, 1.90745", \
            "0.116847, 0.129362, 0.147381, 0.172271, 0.205116, 0.246779, 0.298391, 0.444613, 0.77568, 0.948383, 1.18206, 1.49478, 1.90745", \
            "0.134082, 0.147607, 0.16731, 0.194814, 0.231684, 0.278959, 0.337671, 0.500838, 0.81992, 0.982614, 1.20532, 1.50614, 1.9082" \
            );
        }
        cell_fall ("hapgem_delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.0102671, 0.0114668, 0.0133374, 0.0162562, 0.0208664, 0.0282473, 0.0401931, 0.0913441, 0.227738, 0.288415, 0.36598, 0.465132, 0.591876", \
            "0.0138543, 0.0155264, 0.0178588, 0.020952, 0.025604, 0.0330436, 0.0450399, 0.0962584, 0.23268, 0.293362, 0.370929, 0.470084, 0.59683", \
            "0.0179303, 0.0206192, 0.0243298, 0.029276, 0.0357954, 0.0443422, 0.0563594, 0.107629, 0.244089, 0.304776, 0.382347, 0.481506, 0.608255", \
            "0.0214402, 0.0256643, 0.0314672, 0.0393454, 0.0497379, 0.0631603, 0.0804085, 0.134095, 0.270513, 0.331197, 0.408768, 0.507926, 0.634674", \
            "0.0217414, 0.0270455, 0.0343906, 0.0443397, 0.0574586, 0.0743592, 0.0959987, 0.158542, 0.294778, 0.355441, 0.432995, 0.532141, 0.658881", \
            "0.0197391, 0.0264522, 0.0357522, 0.0483241, 0.0648421, 0.0861968, 0.113434, 0.191678, 0.33176, 0.392358, 0.469865, 0.568972, 0.695683", \
            "0.0137622, 0.0222013, 0.0339518, 0.0498232, 0.0706964, 0.0976328, 0.13198, 0.230211, 0.388237, 0.448669, 0.526043, 0.625047, 0.751679", \
            "0.00110825, 0.0116947, 0.0264611, 0.0464306, 0.072747, 0.106771, 0.150132, 0.273738, 0.469572, 0.534647, 0.611791, 0.710547, 0.83698", \
            "-0.00894255, 0.00289304, 0.0194247, 0.041782, 0.0713074, 0.10952, 0.158221, 0.296994, 0.516103, 0.588691, 0.670408, 0.768941, 0.895191", \
            "-0.0223432, -0.00914946, 0.00931259, 0.0343429, 0.0674184, 0.110291, 0.165, 0.320845, 0.56621, 0.64727, 0.738396, 0.841146, 0.967126", \
            "-0.039964, -0.0252874, -0.00471984, 0.0232544, 0.0602796, 0.108352, 0.169767, 0.344819, 0.619803, 0.710421, 0.812157, 0.926529, 1.05606", \
            "-0.062858, -0.0465794, -0.0236989, 0.00749805, 0.0488904, 0.102734, 0.171639, 0.368262, 0.676651, 0.778054, 0.891757, 1.01942, 1.16294" \
            );
        }
        fall_transition ("hapgem_delay_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.00451755, 0.00582208, 0.00801234, 0.0115867, 0.0174228, 0.0269701, 0.0425744, 0.109748, 0.289124, 0.368938, 0.470967, 0.601395, 0.768121", \
            "0.00707417, 0.00805896, 0.0095963, 0.0124814, 0.0177141, 0.0269969, 0.0425874, 0.109753, 0.289125, 0.36894, 0.470969, 0.601396, 0.768122", \
            "0.0119131, 0.0137769, 0.0158981, 0.018976, 0.0231773, 0.0303341, 0.0439009, 0.109768, 0.289143, 0.368948, 0.470977, 0.601402, 0.768127", \
            "0.0202206, 0.0229478, 0.0265029, 0.0312416, 0.0375335, 0.0460036, 0.0571612, 0.112335, 0.289135, 0.368954, 0.470975, 0.601401, 0.768123", \
            "0.0269106, 0.0301575, 0.0345969, 0.0404047, 0.0482851, 0.0585404, 0.0720266, 0.121412, 0.289146, 0.368944, 0.47098, 0.601401, 0.768128", \
            "0.0357062, 0.0398136, 0.0453883, 0.0528007, 0.0625269, 0.0751888, 0.091606, 0.142009, 0.2931, 0.369556, 0.470979, 0.601406, 0.768129", \
            "0.0476877, 0.0528575, 0.0598665, 0.0692553, 0.0814791, 0.0972114, 0.117431, 0.177736, 0.311427, 0.381057, 0.475348, 0.601685, 0.768129", \
            "0.0641012, 0.0706338, 0.079509, 0.0913093, 0.106688, 0.126371, 0.151529, 0.225175, 0.35526, 0.416048, 0.500617, 0.616269, 0.77244", \
            "0.0745452, 0.0818294, 0.0917756, 0.10504, 0.122279, 0.144373, 0.172482, 0.254224, 0.391805, 0.447395, 0.526072, 0.635252, 0.784312", \
            "0.0868462, 0.0949511, 0.106061, 0.120955, 0.140312, 0.165106, 0.196589, 0.287513, 0.438582, 0.491672, 0.563777, 0.665588, 0.806547", \
            "0.101385, 0.110343, 0.122811, 0.13947, 0.161195, 0.189042, 0.22434, 0.325707, 0.492278, 0.549685, 0.617314, 0.710849, 0.842587", \
            "0.118617, 0.128542, 0.142406, 0.16106, 0.185444, 0.216708, 0.256322, 0.369535, 0.553735, 0.616724, 0.688924, 0.775499, 0.896842" \
            );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hapgem_power_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.00220592, 0.00280747, 0.00375498, 0.0052427, 0.00758695, 0.0113188, 0.0173255, 0.0429332, 0.11111, 0.141432, 0.180117, 0.228642, 0.284325", \
            "0.00207546, 0.00264144, 0.00355372, 0.0050179, 0.00736364, 0.0111241, 0.0171739, 0.0428596, 0.11108, 0.141407, 0.180097, 0.22863, 0.284328", \
            "0.00202459, 0.00255653, 0.00342807, 0.00485397, 0.00716052, 0.0108996, 0.0169579, 0.0427215, 0.111014, 0.141353, 0.180055, 0.228604, 0.28435", \
            "0.00206218, 0.00257438, 0.00342246, 0.00480391, 0.00705949, 0.0107496, 0.0167654, 0.0425249, 0.110897, 0.141256, 0.179977, 0.228554, 0.284361", \
            "0.00213337, 0.00263702, 0.00346849, 0.00483265, 0.00706804, 0.0107273, 0.0167124, 0.0424256, 0.110813, 0.141183, 0.179915, 0.228516, 0.284387", \
            "0.00227024, 0.00276304, 0.00357737, 0.00492061, 0.00713065, 0.0107601, 0.0167087, 0.0423522, 0.110721, 0.141096, 0.17984, 0.22847, 0.284435", \
            "0.00251284, 0.00298989, 0.00378366, 0.00510165, 0.0072807, 0.0108733, 0.0167802, 0.0423308, 0.110638, 0.141012, 0.17976, 0.228425, 0.284519", \
            "0.00292804, 0.00338121, 0.00414624, 0.00543016, 0.00756935, 0.0111153, 0.0169688, 0.0423985, 0.110598, 0.140954, 0.179697, 0.228398, 0.284667", \
            "0.00323179, 0.0036692, 0.00441484, 0.00567631, 0.00779032, 0.0113078, 0.0171286, 0.0424829, 0.110609, 0.140951, 0.179684, 0.228407, 0.284811", \
            "0.00362235, 0.00404102, 0.0047632, 0.00599734, 0.00808109, 0.0115651, 0.0173484, 0.0426147, 0.11065, 0.140974, 0.179694, 0.22844, 0.285014", \
            "0.00412204, 0.00451896, 0.00521306, 0.00641388, 0.00846079, 0.011905, 0.0176443, 0.042808, 0.110734, 0.141032, 0.179735, 0.228503, 0.285275", \
            "0.00475834, 0.0051305, 0.00579158, 0.00695216, 0.00895404, 0.01235, 0.0180375, 0.0430808, 0.110874, 0.141141, 0.17982, 0.228616, 0.28565" \
            );
        }
        fall_power ("hapgem_power_12x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21737, 1.5");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.00071481, 0.00029174, -0.000445228, -0.00171873, -0.00388057, -0.00748526, -0.0134294, -0.0391285, -0.107835, -0.138409, -0.177495, -0.227461, -0.291333", \
            "0.000502153, 5.95126e-05, -0.000672081, -0.00190988, -0.0040309, -0.00759292, -0.0135022, -0.0391597, -0.107848, -0.138421, -0.177505, -0.227469, -0.29134", \
            "0.000347881, -0.000136348, -0.000882795, -0.00210666, -0.00426439, -0.00777606, -0.0136394, -0.0392236, -0.107876, -0.138444, -0.177524, -0.227485, -0.291354", \
            "0.000281576, -0.000214183, -0.00100945, -0.00231942, -0.00445522, -0.00798574, -0.013838, -0.0393315, -0.107922, -0.138479, -0.177551, -0.227506, -0.291369", \
            "0.000318134, -0.00018491, -0.00100677, -0.00234414, -0.00451733, -0.00807679, -0.0139292, -0.0394085, -0.107959, -0.138509, -0.177575, -0.227525, -0.291384", \
            "0.000434561, -8.6033e-05, -0.000935829, -0.00230176, -0.00451225, -0.00811969, -0.0140044, -0.0394939, -0.108008, -0.13855, -0.177608, -0.227552, -0.291405", \
            "0.000666591, 0.000120142, -0.0007562, -0.00216088, -0.00441994, -0.00807579, -0.0140153, -0.0395614, -0.108064, -0.138597, -0.177648, -0.227584, -0.291432", \
            "0.00108328, 0.000507313, -0.000406723, -0.00186073, -0.00417896, -0.00790027, -0.0139113, -0.0395785, -0.10811, -0.138641, -0.177687, -0.227618, -0.29146", \
            "0.00139287, 0.000799836, -0.000138529, -0.00162192, -0.00397669, -0.00773903, -0.0137949, -0.0395472, -0.108121, -0.138654, -0.1777, -0.227631, -0.291471", \
            "0.0017922, 0.00118038, 0.00021591, -0.00130211, -0.00369896, -0.0075103, -0.0136182, -0.0394747, -0.108113, -0.138654, -0.177704, -0.227636, -0.291477", \
            "0.00230341, 0.00167117, 0.000678007, -0.000878875, -0.00332486, -0.00719325, -0.0133636, -0.039347, -0.108078, -0.13863, -0.177691, -0.227629, -0.291473", \
            "0.00295381, 0.00229953, 0.00127466, -0.000325714, -0.00282754, -0.00676309, -0.0130082, -0.0391458, -0.108002, -0.138574, -0.17765, -0.227599, -0.291452" \
            );
        }
      }
    }
  }
}
