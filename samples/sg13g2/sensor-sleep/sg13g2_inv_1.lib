/* sg13g2_stdcell__hapgem_tt_025C_0v80: written by Hapgem from its own ngspice runs of sg13g2_stdcell (sg13g2).
 * Operating condition sensor-sleep: process section tt, 0.8 V, 25.0 C.
 * Conventions (thresholds, units, index grids, limits) follow the kit's shipped Liberty sg13g2_stdcell_typ_1p20V_25C.lib;
 * every value table comes from our simulations.
 * slew grid = shipped typ_1p20V_25C grid x 2.5993, the ratio of sg13g2_inv_1 output transition (mean of rise and fall, input 0.3294, load 0.0648) at 0.8 V to that at 1.2 V; total_output_net_capacitance index refined: 2 geometric point(s) in interval(s) 0 (0 = first); input_net_transition index refined: 1 geometric point(s) in interval(s) 0 (0 = first)
 * Energy: the mean of the charge drawn from the supplies and returned to the grounds, times the supply
 * voltage, from the start of the input ramp to the start of the next ramp, less settled leakage x window,
 * minus the load share of C*V^2 (0.500 on a rising output, 0.501 on a falling one:
 * the shipped sg13g2_inv_1's rise_power and fall_power slopes against load).
 * Hidden power (internal_power on input pins, per `when`): energy per input edge, the supplies' reading
 * weighted 0.500 on the powered pins and 0.500 on the grounded ones (1 - the rising share,
 * the falling share), as the kit's output energies weigh them; leakage x window taken out.
 * leakage_power (per `when`): the power every source delivers into the cell in the held state (powered
 * pg_pins, and inputs held high: their gate current), gmin 1e-15 S; cell_leakage_power: their mean.
 * netlist view: schematic, /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
 * Setup, hold, recovery, removal, min_pulse_width: bisection to 2.6 ps on a 10% clock-to-output delay pushout (the shipped library states none), or the output failing to switch, or glitching through its threshold where it should hold.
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
      capacitance : 0.00354505;
      rise_capacitance : 0.00354646;
      fall_capacitance : 0.00354364;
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
            "0.000755644, 0.000808879, 0.000864574, 0.000896153, 0.000901092, 0.000899464, 0.000890302, 0.000871127, 0.000836526", \
            "0.000698202, 0.000746294, 0.000811997, 0.000866613, 0.000880693, 0.000885605, 0.000880867, 0.000864518, 0.0008316", \
            "0.000670292, 0.000697005, 0.000751677, 0.000820659, 0.000846716, 0.000862374, 0.000865892, 0.000855134, 0.000825732", \
            "0.000649769, 0.000673163, 0.00071479, 0.000779501, 0.000811427, 0.000835577, 0.000847437, 0.000843408, 0.000818765", \
            "0.000644945, 0.000657971, 0.000686866, 0.000735833, 0.000766347, 0.00079543, 0.000816087, 0.000820905, 0.000804048", \
            "0.000665259, 0.000665836, 0.000675925, 0.000704399, 0.000725368, 0.000749903, 0.00077315, 0.000786302, 0.000778581", \
            "0.000738891, 0.00072217, 0.000705142, 0.000701557, 0.000707628, 0.000718529, 0.000732471, 0.000743827, 0.000742084", \
            "0.000929915, 0.000885414, 0.000824485, 0.000766163, 0.000745383, 0.000731373, 0.000723055, 0.000717121, 0.000706701" \
            );
        }
        fall_power ("hapgem_power_8x9") {
          index_1 ("0.048347, 0.11018, 0.251093, 0.452279, 0.85621, 1.66563, 3.28292, 6.51749");
          index_2 ("0.001, 0.00286, 0.008181, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000674179, 0.000737457, 0.000800659, 0.000830621, 0.000830387, 0.000819184, 0.000793413, 0.000746162, 0.000664461", \
            "0.000599237, 0.000660645, 0.000739251, 0.000797559, 0.000807788, 0.000803931, 0.000783025, 0.000738907, 0.000659003", \
            "0.000571336, 0.000596915, 0.000664944, 0.000744044, 0.000769118, 0.000777839, 0.000766266, 0.00072822, 0.000652815", \
            "0.000542513, 0.000569352, 0.000617086, 0.000694585, 0.000728021, 0.000747557, 0.000745861, 0.000715418, 0.000645055", \
            "0.000539378, 0.000552429, 0.000584095, 0.000640083, 0.000673512, 0.000700561, 0.000710216, 0.000690989, 0.000629349", \
            "0.000565877, 0.00056484, 0.000572946, 0.000601343, 0.000622364, 0.000645126, 0.000659721, 0.000651114, 0.000600823", \
            "0.000654207, 0.000635582, 0.000612984, 0.000600794, 0.000602101, 0.000606793, 0.000610488, 0.00060135, 0.000558984", \
            "0.000871005, 0.000828199, 0.000761998, 0.000687128, 0.000654808, 0.000627132, 0.000601409, 0.000570487, 0.000518554" \
            );
        }
      }
    }
  }
}
