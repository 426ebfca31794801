## sky130 ss_100C_1v60: ours against the shipped tables

310 points in 4 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-15, cap 1e-16, leakage 1e-11 (SI). Arcs matched on the same `when`; 0 points of our `when` arcs that the kit does not ship are in the second table, 0 tables had no shipped counterpart at all.

| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---|
| internal_power rise_power | 5 | 90.2% | 113.7% | 119.3% | 0 | 35.0% FAIL | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK table rise_power at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| internal_power fall_power | 5 | 129.0% | 213.5% | 266.1% | 0 | 35.0% FAIL | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK table fall_power at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| hidden_power | 154 | 46.9% | 579.3% | 1652.0% | 16 | 25.0% FAIL | sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&!SCD&Q" table rise_power at input_transition=1e-11 |
| leakage_power | 56 | 99.8% | 99.9% | -99.9% | 0 | 25.0% FAIL | sky130_fd_sc_hd__sdlclkp_2 when "CLK&GATE&!SCE&!GCLK" table leakage_power |
| cell_leakage_power | 4 | 99.8% | 99.8% | -99.8% | 0 | 25.0% FAIL | sky130_fd_sc_hd__sdlclkp_2 table cell_leakage_power |
| pin capacitance | 33 | 9.3% | 14.1% | -16.8% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin SCE table rise_capacitance |
| clock_to_gclk cell_fall | 2 | 20.5% | 20.5% | -20.5% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk cell_rise | 2 | 11.3% | 11.5% | -11.6% | 0 |  | sky130_fd_sc_hd__sdlclkp_2 pin GCLK related_pin CLK timing_type combinational table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk fall_transition | 2 | 14.7% | 16.8% | -17.3% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk rise_transition | 2 | 5.5% | 5.6% | -5.6% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_q cell_fall | 1 | 8.0% | 8.0% | -8.0% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_q cell_rise | 1 | 20.1% | 20.1% | -20.1% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_q fall_transition | 1 | 13.9% | 13.9% | -13.9% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK timing_type rising_edge table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_q rise_transition | 1 | 12.6% | 12.6% | -12.6% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK timing_type rising_edge table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q cell_fall | 1 | 8.1% | 8.1% | -8.1% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q cell_rise | 1 | 16.7% | 16.7% | -16.7% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q fall_transition | 1 | 10.3% | 10.3% | -10.3% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q rise_transition | 1 | 9.9% | 9.9% | -9.9% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q cell_fall | 1 | 6.9% | 6.9% | -6.9% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q cell_rise | 1 | 18.0% | 18.0% | -18.0% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q fall_transition | 1 | 11.7% | 11.7% | -11.7% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q rise_transition | 1 | 9.6% | 9.6% | -9.6% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| hold_falling fall_constraint | 1 | 14.4% | 14.4% | -14.4% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type hold_falling table fall_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| hold_falling rise_constraint | 1 | 18.3% | 18.3% | 18.3% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type hold_falling table rise_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| hold_rising fall_constraint | 6 | 15.0% | 44.5% | 46.5% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin D related_pin CLK timing_type hold_rising table fall_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| hold_rising rise_constraint | 6 | 21.4% | 33.0% | 33.3% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin SCE related_pin CLK timing_type hold_rising table rise_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| min_pulse_width fall_constraint | 3 | 42.7% | 61.6% | 66.3% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint at related_pin_transition=1e-11 |
| min_pulse_width rise_constraint | 2 | 47.8% | 52.7% | -53.9% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin GATE related_pin GATE timing_type min_pulse_width table rise_constraint at related_pin_transition=1e-11 |
| setup_falling fall_constraint | 1 | 3.9% | 3.9% | 3.9% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table fall_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| setup_falling rise_constraint | 1 | 20.0% | 20.0% | -20.0% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table rise_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| setup_rising fall_constraint | 6 | 16.6% | 20.2% | -21.0% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin D related_pin CLK timing_type setup_rising table fall_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| setup_rising rise_constraint | 6 | 10.0% | 39.0% | 66.7% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin SCE related_pin CLK timing_type setup_rising table rise_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |

Per cell (median / p90 / worst of |error|):

| cell | arc type | count | median | p90 | worst |
|---|---|---:|---:|---:|---:|
| sky130_fd_sc_hd__dlclkp_1 | internal_power rise_power | 1 | 90.2% | 90.2% | 90.2% |
| sky130_fd_sc_hd__dlclkp_1 | internal_power fall_power | 1 | 266.1% | 266.1% | 266.1% |
| sky130_fd_sc_hd__dlclkp_1 | hidden_power | 8 | 68.3% | 121.2% | -121.3% |
| sky130_fd_sc_hd__dlclkp_1 | leakage_power | 6 | 99.8% | 99.9% | -99.9% |
| sky130_fd_sc_hd__dlclkp_1 | cell_leakage_power | 1 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__dlclkp_1 | pin capacitance | 6 | 3.6% | 6.8% | -8.6% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk cell_fall | 1 | 20.5% | 20.5% | -20.5% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk cell_rise | 1 | 10.9% | 10.9% | -10.9% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk fall_transition | 1 | 17.3% | 17.3% | -17.3% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk rise_transition | 1 | 5.6% | 5.6% | -5.6% |
| sky130_fd_sc_hd__dlclkp_1 | hold_rising fall_constraint | 1 | 14.7% | 14.7% | 14.7% |
| sky130_fd_sc_hd__dlclkp_1 | hold_rising rise_constraint | 1 | 11.3% | 11.3% | 11.3% |
| sky130_fd_sc_hd__dlclkp_1 | min_pulse_width fall_constraint | 1 | 66.3% | 66.3% | 66.3% |
| sky130_fd_sc_hd__dlclkp_1 | setup_rising fall_constraint | 1 | 7.5% | 7.5% | -7.5% |
| sky130_fd_sc_hd__dlclkp_1 | setup_rising rise_constraint | 1 | 11.3% | 11.3% | 11.3% |
| sky130_fd_sc_hd__dlxtp_1 | internal_power rise_power | 2 | 56.0% | 73.7% | 78.1% |
| sky130_fd_sc_hd__dlxtp_1 | internal_power fall_power | 2 | 56.3% | 75.4% | 80.2% |
| sky130_fd_sc_hd__dlxtp_1 | hidden_power | 8 | 8.1% | 21.8% | -25.7% |
| sky130_fd_sc_hd__dlxtp_1 | leakage_power | 6 | 99.8% | 99.8% | -99.9% |
| sky130_fd_sc_hd__dlxtp_1 | cell_leakage_power | 1 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__dlxtp_1 | pin capacitance | 6 | 8.7% | 10.4% | -10.9% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q cell_fall | 1 | 8.1% | 8.1% | -8.1% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q cell_rise | 1 | 16.7% | 16.7% | -16.7% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q fall_transition | 1 | 10.3% | 10.3% | -10.3% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q rise_transition | 1 | 9.9% | 9.9% | -9.9% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q cell_fall | 1 | 6.9% | 6.9% | -6.9% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q cell_rise | 1 | 18.0% | 18.0% | -18.0% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q fall_transition | 1 | 11.7% | 11.7% | -11.7% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q rise_transition | 1 | 9.6% | 9.6% | -9.6% |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling fall_constraint | 1 | 14.4% | 14.4% | -14.4% |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling rise_constraint | 1 | 18.3% | 18.3% | 18.3% |
| sky130_fd_sc_hd__dlxtp_1 | min_pulse_width rise_constraint | 1 | 53.9% | 53.9% | -53.9% |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling fall_constraint | 1 | 3.9% | 3.9% | 3.9% |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling rise_constraint | 1 | 20.0% | 20.0% | -20.0% |
| sky130_fd_sc_hd__sdfxtp_1 | internal_power rise_power | 1 | 119.3% | 119.3% | 119.3% |
| sky130_fd_sc_hd__sdfxtp_1 | internal_power fall_power | 1 | 134.6% | 134.6% | 134.6% |
| sky130_fd_sc_hd__sdfxtp_1 | hidden_power | 112 | 41.5% | 746.2% | 1652.0% |
| sky130_fd_sc_hd__sdfxtp_1 | leakage_power | 32 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__sdfxtp_1 | cell_leakage_power | 1 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__sdfxtp_1 | pin capacitance | 12 | 10.9% | 15.4% | -16.8% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q cell_fall | 1 | 8.0% | 8.0% | -8.0% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q cell_rise | 1 | 20.1% | 20.1% | -20.1% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q fall_transition | 1 | 13.9% | 13.9% | -13.9% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q rise_transition | 1 | 12.6% | 12.6% | -12.6% |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising fall_constraint | 3 | 42.5% | 45.7% | 46.5% |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising rise_constraint | 3 | 32.7% | 33.2% | 33.3% |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width fall_constraint | 1 | 15.1% | 15.1% | -15.1% |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width rise_constraint | 1 | 41.7% | 41.7% | -41.7% |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising fall_constraint | 3 | 19.4% | 20.7% | -21.0% |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising rise_constraint | 3 | 10.7% | 55.5% | 66.7% |
| sky130_fd_sc_hd__sdlclkp_2 | internal_power rise_power | 1 | 105.3% | 105.3% | 105.3% |
| sky130_fd_sc_hd__sdlclkp_2 | internal_power fall_power | 1 | 129.0% | 129.0% | 129.0% |
| sky130_fd_sc_hd__sdlclkp_2 | hidden_power | 26 | 89.1% | 113.1% | 118.5% |
| sky130_fd_sc_hd__sdlclkp_2 | leakage_power | 12 | 99.8% | 99.9% | -99.9% |
| sky130_fd_sc_hd__sdlclkp_2 | cell_leakage_power | 1 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__sdlclkp_2 | pin capacitance | 9 | 10.8% | 13.3% | -15.2% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk cell_fall | 1 | 20.4% | 20.4% | -20.4% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk cell_rise | 1 | 11.6% | 11.6% | -11.6% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk fall_transition | 1 | 12.2% | 12.2% | -12.2% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk rise_transition | 1 | 5.4% | 5.4% | -5.4% |
| sky130_fd_sc_hd__sdlclkp_2 | hold_rising fall_constraint | 2 | 15.0% | 15.3% | 15.4% |
| sky130_fd_sc_hd__sdlclkp_2 | hold_rising rise_constraint | 2 | 4.7% | 7.7% | -8.4% |
| sky130_fd_sc_hd__sdlclkp_2 | min_pulse_width fall_constraint | 1 | 42.7% | 42.7% | 42.7% |
| sky130_fd_sc_hd__sdlclkp_2 | setup_rising fall_constraint | 2 | 13.9% | 14.2% | -14.2% |
| sky130_fd_sc_hd__sdlclkp_2 | setup_rising rise_constraint | 2 | 6.7% | 8.8% | 9.3% |

![compare_sky130_by_arc_type](compare_sky130_by_arc_type.png)
![compare_sky130_by_cell](compare_sky130_by_cell.png)
