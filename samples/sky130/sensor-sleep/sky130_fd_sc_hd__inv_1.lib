/* sky130_fd_sc_hd__hapgem_tt_025C_1v00: written by Hapgem from its own ngspice runs of sky130_fd_sc_hd (sky130).
 * Operating condition sensor-sleep: process section tt, 1.0 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sky130_fd_sc_hd__tt_025C_1v80.lib;
 * every value table comes from our simulations.
 * slew grid = shipped tt_025C_1v80 grid x 8.5091, the ratio of sky130_fd_sc_hd__inv_1 output transition (mean of rise and fall, input 0.122474, load 0.00952062) at 1 V to that at 1.8 V; input_net_transition index refined: 1 geometric point(s) in interval(s) 3, 4 (0 = first); input_net_transition index refined: 3 geometric point(s) in interval(s) 5 (0 = first); total_output_net_capacitance index refined: 1 geometric point(s) in interval(s) 0, 1, 2 (0 = first); total_output_net_capacitance index refined: 3 geometric point(s) in interval(s) 5 (0 = first)
 * Energy: the mean of the charge drawn from the supplies and returned to the grounds, times the supply
 * voltage, from the start of the input ramp to the start of the next ramp, less settled leakage x window,
 * minus the load share of C*V^2 (0.005 on a rising output, 0.999 on a falling one:
 * the shipped sky130_fd_sc_hd__inv_1's rise_power and fall_power slopes against load).
 * Hidden power (internal_power on input pins, per `when`): energy per input edge, the supplies' reading
 * weighted 0.997 on the powered pins and 0.003 on the grounded ones (1 - the rising share,
 * the falling share), as the kit's output energies weigh them; leakage x window taken out.
 * leakage_power (per `when`): the power every source delivers into the cell in the held state (powered
 * pg_pins, and inputs held high: their gate current), gmin 1e-15 S; cell_leakage_power: their mean.
 * Setup, hold, recovery, removal, min_pulse_width: bisection to 8.51 ps on a 10% clock-to-output delay pushout (as the shipped library's violation_delay_degrade_pct), or the output failing to switch, or glitching through its threshold where it should hold.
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
  default_max_transition : 12.7637;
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
    cell_leakage_power : 3.70522e-05;
    leakage_power () {
      when : "!A";
      value : 6.07999e-05;
    }
    leakage_power () {
      when : "A";
      value : 1.33044e-05;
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
      capacitance : 0.00168817;
      rise_capacitance : 0.00169002;
      fall_capacitance : 0.00168631;
      max_transition : 12.7637;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.181284;
      max_transition : 12.7497;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("hapgem_delay_12x13") {
          index_1 ("0.085091, 0.19614, 0.452115, 1.04215, 1.58224, 2.40222, 3.64715, 5.53726, 6.82284, 8.40689, 10.3587, 12.7637");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.193659, 0.223147, 0.270236, 0.345577, 0.46658, 0.661955, 0.978973, 2.33709, 5.95822, 7.5691, 9.6283, 12.2606, 15.6254", \
            "0.266277, 0.295327, 0.34187, 0.416766, 0.537784, 0.733642, 1.05148, 2.41124, 6.03333, 7.64435, 9.70367, 12.3361, 15.701", \
            "0.439357, 0.467675, 0.513652, 0.587877, 0.708263, 0.903707, 1.22161, 2.58293, 6.2066, 7.8179, 9.87745, 12.51, 15.8751", \
            "0.840859, 0.872546, 0.917733, 0.99106, 1.11034, 1.30493, 1.62214, 2.98337, 6.60872, 8.22046, 10.2804, 12.9133, 16.2787", \
            "1.18326, 1.22769, 1.28603, 1.362, 1.48057, 1.67439, 1.99106, 3.35148, 6.97717, 8.58913, 10.6493, 13.2825, 16.648", \
            "1.66481, 1.72912, 1.81246, 1.9164, 2.04433, 2.23688, 2.55266, 3.91174, 7.53713, 9.14924, 11.2096, 13.843, 17.2088", \
            "2.33928, 2.43338, 2.55433, 2.70318, 2.88175, 3.09339, 3.40724, 4.76405, 8.38837, 10.0005, 12.0609, 14.6944, 18.0604", \
            "3.27768, 3.41739, 3.59521, 3.81194, 4.06773, 4.36402, 4.70793, 6.06029, 9.68241, 11.2942, 13.3545, 15.9879, 19.354", \
            "3.87404, 4.04517, 4.26189, 4.52452, 4.8324, 5.18633, 5.5895, 6.94292, 10.5633, 12.1748, 14.2349, 16.8682, 20.2342", \
            "4.5736, 4.78339, 5.04823, 5.36748, 5.73938, 6.16351, 6.64287, 8.03143, 11.6493, 13.2604, 15.3202, 17.9533, 21.3191", \
            "5.39235, 5.64985, 5.97397, 6.36317, 6.81361, 7.3238, 7.89599, 9.37384, 12.9881, 14.5987, 16.658, 19.2908, 22.6564", \
            "6.34812, 6.66445, 7.06169, 7.53702, 8.08449, 8.7004, 9.38554, 11.0297, 14.6387, 16.2485, 18.3072, 20.9395, 24.3046" \
            );
        }
        rise_transition ("hapgem_delay_12x13") {
          index_1 ("0.085091, 0.19614, 0.452115, 1.04215, 1.58224, 2.40222, 3.64715, 5.53726, 6.82284, 8.40689, 10.3587, 12.7637");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.12793, 0.166304, 0.229084, 0.331635, 0.49918, 0.772969, 1.22043, 3.14643, 8.2895, 10.5779, 13.5033, 17.2428, 22.0232", \
            "0.128003, 0.166451, 0.229129, 0.3317, 0.499203, 0.772981, 1.22044, 3.14644, 8.2895, 10.5779, 13.5033, 17.2428, 22.0232", \
            "0.128363, 0.167402, 0.229636, 0.331518, 0.499286, 0.772964, 1.22042, 3.14646, 8.28951, 10.5779, 13.5033, 17.2428, 22.0232", \
            "0.170172, 0.194787, 0.245167, 0.336579, 0.49944, 0.772983, 1.22042, 3.14645, 8.28951, 10.5779, 13.5033, 17.2428, 22.0232", \
            "0.241779, 0.259133, 0.293944, 0.367486, 0.510357, 0.773015, 1.22045, 3.14646, 8.28952, 10.5779, 13.5033, 17.2428, 22.0232", \
            "0.358717, 0.380194, 0.409999, 0.456651, 0.567151, 0.794468, 1.22056, 3.14646, 8.28952, 10.5779, 13.5033, 17.2428, 22.0232", \
            "0.540212, 0.567444, 0.602908, 0.647793, 0.714875, 0.887389, 1.25463, 3.14644, 8.28951, 10.5779, 13.5033, 17.2428, 22.0232", \
            "0.822931, 0.856852, 0.899635, 0.952978, 1.0191, 1.1201, 1.39786, 3.14647, 8.28952, 10.5779, 13.5033, 17.2428, 22.0232", \
            "1.01855, 1.05669, 1.10399, 1.16192, 1.23324, 1.32281, 1.53961, 3.15714, 8.28951, 10.5779, 13.5033, 17.2428, 22.0232", \
            "1.26212, 1.30513, 1.35775, 1.42091, 1.49744, 1.59335, 1.75165, 3.20821, 8.28952, 10.5779, 13.5033, 17.2428, 22.0232", \
            "1.56443, 1.61355, 1.67252, 1.74176, 1.8241, 1.92611, 2.05936, 3.31764, 8.28951, 10.5779, 13.5032, 17.2428, 22.0232", \
            "1.93839, 1.99545, 2.06256, 2.13912, 2.22791, 2.33632, 2.47611, 3.50946, 8.28952, 10.5779, 13.5033, 17.2428, 22.0232" \
            );
        }
        cell_fall ("hapgem_delay_12x13") {
          index_1 ("0.085091, 0.19614, 0.452115, 1.04215, 1.58224, 2.40222, 3.64715, 5.53726, 6.82284, 8.40689, 10.3587, 12.7637");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.0767721, 0.0812885, 0.0884607, 0.0999347, 0.118337, 0.148233, 0.196927, 0.40619, 0.96474, 1.21325, 1.53093, 1.93703, 2.45615", \
            "0.141921, 0.148921, 0.157587, 0.169753, 0.188095, 0.218008, 0.266684, 0.475933, 1.03447, 1.28297, 1.60066, 2.00676, 2.52587", \
            "0.267307, 0.280881, 0.296808, 0.319144, 0.345321, 0.379636, 0.42807, 0.636978, 1.19532, 1.4438, 1.76147, 2.16754, 2.68666", \
            "0.509731, 0.534233, 0.567135, 0.608404, 0.658749, 0.720024, 0.792861, 1.01015, 1.56769, 1.8161, 2.13368, 2.5397, 3.05875", \
            "0.701293, 0.737036, 0.783378, 0.841623, 0.91188, 0.995825, 1.09507, 1.35264, 1.90885, 2.15704, 2.47446, 2.88038, 3.39935", \
            "0.962772, 1.01446, 1.08066, 1.16319, 1.26251, 1.37926, 1.51546, 1.8594, 2.42737, 2.67512, 2.99219, 3.39784, 3.91659", \
            "1.31607, 1.3909, 1.48681, 1.60525, 1.7462, 1.91059, 2.09991, 2.56747, 3.21629, 3.46298, 3.77921, 4.18421, 4.70246", \
            "1.78928, 1.89848, 2.03794, 2.20886, 2.41105, 2.64438, 2.91028, 3.55407, 4.40384, 4.66224, 4.97653, 5.38002, 5.89706", \
            "2.081, 2.21309, 2.38167, 2.58752, 2.83015, 3.10909, 3.42526, 4.18403, 5.17102, 5.4677, 5.7926, 6.19468, 6.71062", \
            "2.41542, 2.57552, 2.77948, 3.02772, 3.31925, 3.65324, 4.03008, 4.9267, 6.07694, 6.41951, 6.79018, 7.19996, 7.71423", \
            "2.79722, 2.9914, 3.2383, 3.53808, 3.889, 4.2896, 4.73964, 5.80197, 7.14663, 7.54344, 7.97119, 8.4341, 8.9526", \
            "3.23103, 3.46668, 3.76581, 4.1283, 4.55133, 5.03242, 5.57096, 6.83253, 8.40929, 8.87048, 9.36572, 9.89963, 10.4776" \
            );
        }
        fall_transition ("hapgem_delay_12x13") {
          index_1 ("0.085091, 0.19614, 0.452115, 1.04215, 1.58224, 2.40222, 3.64715, 5.53726, 6.82284, 8.40689, 10.3587, 12.7637");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.0198616, 0.0249358, 0.0341698, 0.0492332, 0.0738931, 0.114376, 0.180505, 0.465293, 1.22576, 1.56413, 1.99668, 2.54964, 3.25647", \
            "0.0337293, 0.0356792, 0.0423196, 0.0546218, 0.0761497, 0.114674, 0.180626, 0.465294, 1.22578, 1.56414, 1.9967, 2.54964, 3.25647", \
            "0.0703529, 0.0713592, 0.0831771, 0.0906648, 0.10354, 0.13337, 0.188573, 0.465477, 1.22583, 1.56423, 1.99672, 2.54971, 3.25652", \
            "0.135239, 0.144172, 0.156929, 0.173638, 0.196394, 0.221569, 0.255646, 0.477603, 1.22594, 1.56427, 1.99678, 2.5497, 3.25655", \
            "0.195181, 0.209486, 0.226558, 0.248625, 0.274807, 0.307179, 0.346998, 0.522622, 1.22589, 1.56423, 1.99676, 2.5497, 3.25648", \
            "0.288186, 0.306325, 0.329013, 0.357592, 0.391196, 0.431488, 0.480542, 0.630926, 1.24238, 1.56588, 1.99676, 2.5497, 3.25648", \
            "0.428477, 0.452452, 0.482979, 0.519775, 0.563131, 0.613828, 0.674979, 0.844883, 1.33147, 1.61822, 2.0139, 2.55015, 3.25648", \
            "0.639017, 0.671632, 0.712473, 0.760788, 0.817232, 0.882451, 0.958729, 1.16608, 1.55998, 1.79402, 2.13498, 2.61397, 3.27195", \
            "0.781818, 0.819604, 0.866436, 0.92234, 0.987008, 1.06072, 1.14674, 1.37672, 1.75929, 1.95891, 2.26399, 2.70613, 3.32545", \
            "0.957065, 1.00067, 1.05493, 1.1193, 1.19326, 1.27751, 1.37464, 1.63051, 2.03885, 2.19924, 2.46134, 2.85922, 3.43252", \
            "1.17203, 1.22264, 1.28526, 1.35937, 1.44435, 1.54069, 1.65085, 1.93654, 2.38554, 2.53915, 2.7506, 3.09506, 3.61333", \
            "1.43634, 1.49474, 1.56692, 1.65231, 1.74991, 1.86036, 1.98573, 2.30618, 2.80086, 2.9692, 3.16198, 3.44257, 3.89473" \
            );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("hapgem_power_12x13") {
          index_1 ("0.085091, 0.19614, 0.452115, 1.04215, 1.58224, 2.40222, 3.64715, 5.53726, 6.82284, 8.40689, 10.3587, 12.7637");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.000677994, 0.000848003, 0.00112029, 0.00155708, 0.0022595, 0.00339423, 0.00523574, 0.0131255, 0.0341623, 0.0435207, 0.0554812, 0.0706479, 0.08728", \
            "0.000651287, 0.000818754, 0.00108818, 0.00152303, 0.00222605, 0.00336465, 0.00521217, 0.0131133, 0.0341567, 0.0435161, 0.0554778, 0.0706448, 0.0872776", \
            "0.000627892, 0.000793571, 0.00106042, 0.00149242, 0.00219205, 0.00332877, 0.00517772, 0.0130901, 0.0341443, 0.0435056, 0.0554686, 0.0706383, 0.0872854", \
            "0.000611362, 0.000777285, 0.00104186, 0.00147164, 0.00216845, 0.00330162, 0.0051471, 0.0130606, 0.0341269, 0.0434912, 0.0554571, 0.0706291, 0.0872734", \
            "0.000605334, 0.000767752, 0.0010341, 0.00146273, 0.00215859, 0.00329044, 0.00513425, 0.0130447, 0.0341142, 0.0434801, 0.0554479, 0.0706222, 0.0872674", \
            "0.00059953, 0.000763388, 0.00102486, 0.00145399, 0.00214912, 0.00327998, 0.00512243, 0.0130292, 0.0340988, 0.043466, 0.055435, 0.0706123, 0.0872702", \
            "0.000591918, 0.000754869, 0.00101915, 0.00144533, 0.00214029, 0.0032703, 0.00511163, 0.0130152, 0.0340822, 0.0434499, 0.0554198, 0.0706014, 0.0872854", \
            "0.000585544, 0.000748115, 0.00101139, 0.0014387, 0.00213215, 0.00326136, 0.00510176, 0.0130027, 0.0340661, 0.0434332, 0.0554034, 0.0705887, 0.0873016", \
            "0.000582745, 0.000744965, 0.00100799, 0.00143488, 0.00212869, 0.00325702, 0.00509711, 0.0129969, 0.0340585, 0.0434252, 0.0553953, 0.0705827, 0.0873225", \
            "0.00058014, 0.000742048, 0.00100479, 0.00143135, 0.00212464, 0.00325298, 0.00509264, 0.0129914, 0.0340513, 0.0434175, 0.0553873, 0.0705782, 0.0873601", \
            "0.000577766, 0.000739362, 0.00100176, 0.00142802, 0.00212093, 0.00324928, 0.00508836, 0.0129861, 0.0340445, 0.0434102, 0.0553795, 0.0705738, 0.087405", \
            "0.000575713, 0.000736975, 0.000999018, 0.00142491, 0.00211747, 0.00324543, 0.00508424, 0.0129811, 0.0340381, 0.0434033, 0.0553724, 0.070571, 0.087469" \
            );
        }
        fall_power ("hapgem_power_12x13") {
          index_1 ("0.085091, 0.19614, 0.452115, 1.04215, 1.58224, 2.40222, 3.64715, 5.53726, 6.82284, 8.40689, 10.3587, 12.7637");
          index_2 ("0.0005, 0.000817, 0.00133517, 0.002182, 0.00356533, 0.005826, 0.00952062, 0.0254232, 0.0678883, 0.086783, 0.110937, 0.141814, 0.181284");
          values ( \
            "0.000229172, 8.44473e-05, -0.000164661, -0.000579353, -0.0012643, -0.0023895, -0.00423233, -0.0121725, -0.0333812, -0.0428183, -0.0548824, -0.0703042, -0.090018", \
            "0.000203008, 5.64182e-05, -0.000198614, -0.000600278, -0.00128022, -0.00240065, -0.00424057, -0.0121779, -0.0333856, -0.0428225, -0.0548865, -0.0703078, -0.0900215", \
            "0.000186511, 6.20604e-05, -0.000191565, -0.000619248, -0.00131688, -0.00243544, -0.00426405, -0.012192, -0.0333971, -0.0428337, -0.0548969, -0.0703186, -0.0900322", \
            "0.000127079, -2.19509e-05, -0.000242916, -0.00065917, -0.00132685, -0.00241779, -0.00428678, -0.0121936, -0.0333934, -0.0428293, -0.054892, -0.0703135, -0.0900264", \
            "0.000122153, -2.65344e-05, -0.000275498, -0.000672413, -0.00134361, -0.00245839, -0.00427638, -0.0121982, -0.0333934, -0.0428286, -0.054891, -0.0703117, -0.0900245", \
            "0.000106084, -4.22941e-05, -0.000285533, -0.000696618, -0.001369, -0.00247595, -0.00429682, -0.0122065, -0.033396, -0.0428303, -0.0548921, -0.0703121, -0.0900241", \
            "9.23056e-05, -5.54381e-05, -0.000301576, -0.000709496, -0.00138353, -0.00249325, -0.00431579, -0.0122171, -0.0334014, -0.0428344, -0.0548948, -0.0703143, -0.0900254", \
            "8.16244e-05, -6.80667e-05, -0.000315693, -0.000724977, -0.00140026, -0.00251094, -0.00433513, -0.0122323, -0.0334099, -0.0428412, -0.0549005, -0.0703184, -0.0900285", \
            "7.65748e-05, -7.35549e-05, -0.000322018, -0.000731904, -0.00140769, -0.00251927, -0.00434455, -0.0122423, -0.0334156, -0.0428458, -0.0549041, -0.0703216, -0.0900314", \
            "7.17931e-05, -7.88538e-05, -0.000327771, -0.000738474, -0.00141495, -0.00252724, -0.00435351, -0.012252, -0.0334219, -0.0428513, -0.0549085, -0.0703251, -0.090034", \
            "6.75094e-05, -8.36874e-05, -0.000333241, -0.000744587, -0.00142173, -0.0025349, -0.00436203, -0.0122618, -0.0334282, -0.042858, -0.0549143, -0.0703294, -0.090038", \
            "6.37256e-05, -8.80934e-05, -0.000338249, -0.000750315, -0.00142817, -0.00254212, -0.00437016, -0.0122715, -0.0334365, -0.0428643, -0.0549205, -0.0703346, -0.0900422" \
            );
        }
      }
    }
  }
}
