## sky130 signoff-check: ours against the shipped tables

21758 points in 11 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-17, cap 1e-17, leakage 1e-14 (SI), each below the quantity it guards; the median without floors and the absolute difference stand beside it. Arcs matched on the same `when`; 1248 points of our `when` groups held against a kit table without `when` of the sensitisation it describes (README, 'Comparing with the kits' tables'); 17784 points of our `when` arcs that the kit does not ship are in the second table, 100 tables had no shipped counterpart at all.

| arc type | count | median | median without floors | p90 | worst | floor used | median abs diff | worst diff | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 2496 | 9.8% | 9.8% | 163.7% | 361.5% | 0 | 28.9 ps | 891 ps | 10.0% ok | sky130_fd_sc_hd__fa_1 pin SUM related_pin A timing_type combinational table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| cell_fall | 2496 | 5.6% | 5.6% | 17.7% | 1004.2% | 0 | 25.7 ps | -428 ps | 10.0% ok | sky130_fd_sc_hd__o21ai_2 pin Y related_pin A2 timing_type combinational table cell_fall at input_transition=1.5e-09 total_output_net_capacitance=7.99e-16 |
| rise_transition | 2496 | 9.0% | 9.0% | 19.5% | 38.9% | 0 | 9.77 ps | 448 ps | 10.0% ok | sky130_fd_sc_hd__inv_1 pin Y related_pin A timing_type combinational table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| fall_transition | 2496 | 5.7% | 5.7% | 16.4% | -37.7% | 0 | 7.13 ps | 78.8 ps | 10.0% ok | sky130_fd_sc_hd__fa_1 pin SUM related_pin CIN timing_type combinational table fall_transition at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| internal_power rise_power | 3432 | 6.5% | 6.5% | 97.5% | 24274.9% | 0 | 3.83 fJ | -235 fJ | 15.0% ok | sky130_fd_sc_hd__fa_1 pin COUT related_pin B table rise_power at input_transition=6.507e-10 total_output_net_capacitance=5e-16 |
| internal_power fall_power | 3432 | 20.7% | 20.7% | 262.5% | 35808.7% | 1 | 4.7 fJ | 209 fJ | 15.0% FAIL | sky130_fd_sc_hd__mux2_4 pin X related_pin A1 table fall_power at input_transition=1.225e-10 total_output_net_capacitance=1.638e-14 |
| hidden_power | 672 | 9.3% | 9.3% | 209.6% | 71036.9% | 0 | 0.729 fJ | 9.96 fJ | 25.0% ok | sky130_fd_sc_hd__sdfxtp_1 pin SCE when "CLK&D&!SCD&Q" table rise_power at input_transition=5.313e-11 |
| leakage_power | 96 | 52.7% | 52.7% | 130.4% | 700.6% | 0 | 4.02 pW | 13.5 pW |  | sky130_fd_sc_hd__fa_1 when "A&B&CIN" table leakage_power |
| cell_leakage_power | 11 | 47.6% | 47.6% | 80.4% | 132.9% | 0 | 1.57 pW | 6.78 pW |  | sky130_fd_sc_hd__buf_1 table cell_leakage_power |
| pin capacitance | 78 | 5.5% | 5.5% | 9.6% | 18.2% | 0 | 0.135 fF | 0.554 fF |  | sky130_fd_sc_hd__dlxtp_1 pin D table fall_capacitance |
| clock_to_gclk cell_fall | 312 | 1.6% | 1.6% | 3.0% | 3.8% | 0 | 4.26 ps | -22.5 ps |  | sky130_fd_sc_hd__sdlclkp_2 pin GCLK related_pin CLK timing_type combinational table cell_fall at input_transition=9.88e-10 total_output_net_capacitance=7.199e-15 |
| clock_to_gclk cell_rise | 312 | 3.3% | 3.3% | 7.0% | 8.3% | 0 | 7.81 ps | 93.5 ps |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table cell_rise at input_transition=1e-11 total_output_net_capacitance=1.529e-13 |
| clock_to_gclk fall_transition | 312 | 3.5% | 3.5% | 7.9% | 11.0% | 0 | 2.78 ps | -43.5 ps |  | sky130_fd_sc_hd__sdlclkp_2 pin GCLK related_pin CLK timing_type combinational table fall_transition at input_transition=5.313e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk rise_transition | 312 | 7.4% | 7.4% | 9.1% | 11.3% | 0 | 6.48 ps | 127 ps |  | sky130_fd_sc_hd__sdlclkp_2 pin GCLK related_pin CLK timing_type combinational table rise_transition at input_transition=1.225e-10 total_output_net_capacitance=5e-16 |
| clock_to_q cell_fall | 312 | 2.4% | 2.4% | 7.0% | 8.1% | 0 | 12.1 ps | -24.4 ps |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_q cell_rise | 312 | 3.0% | 3.0% | 10.3% | 12.0% | 0 | 15.3 ps | 159 ps |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_rise at input_transition=2.305e-11 total_output_net_capacitance=1.621e-13 |
| clock_to_q fall_transition | 312 | 4.4% | 4.4% | 6.3% | 10.2% | 0 | 1.52 ps | -41 ps |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table fall_transition at input_transition=1.225e-10 total_output_net_capacitance=5e-16 |
| clock_to_q rise_transition | 312 | 14.4% | 14.4% | 15.2% | 15.5% | 0 | 14.2 ps | 227 ps |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table rise_transition at input_transition=2.305e-11 total_output_net_capacitance=2.359e-14 |
| d_to_q cell_fall | 156 | 7.0% | 7.0% | 11.3% | 12.1% | 0 | 22.2 ps | 62.9 ps |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table cell_fall at input_transition=1.217e-09 total_output_net_capacitance=5e-16 |
| d_to_q cell_rise | 156 | 7.0% | 7.0% | 11.4% | 12.5% | 0 | 23.6 ps | 166 ps |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table cell_rise at input_transition=2.305e-11 total_output_net_capacitance=1.602e-13 |
| d_to_q fall_transition | 156 | 4.5% | 4.5% | 8.5% | 11.7% | 0 | 1.79 ps | -39.7 ps |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table fall_transition at input_transition=6.507e-10 total_output_net_capacitance=5e-16 |
| d_to_q rise_transition | 156 | 13.3% | 13.3% | 13.9% | 14.3% | 0 | 13.3 ps | 206 ps |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table rise_transition at input_transition=6.507e-10 total_output_net_capacitance=2.341e-14 |
| enable_to_q cell_fall | 156 | 2.2% | 2.2% | 6.9% | 7.6% | 0 | 9.72 ps | -25.1 ps |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table cell_fall at input_transition=1e-11 total_output_net_capacitance=8.09e-16 |
| enable_to_q cell_rise | 156 | 4.3% | 4.3% | 10.5% | 11.9% | 0 | 18 ps | 156 ps |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table cell_rise at input_transition=2.305e-11 total_output_net_capacitance=1.602e-13 |
| enable_to_q fall_transition | 156 | 4.4% | 4.4% | 7.6% | 10.1% | 0 | 1.54 ps | -39.9 ps |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table fall_transition at input_transition=8.018e-10 total_output_net_capacitance=5e-16 |
| enable_to_q rise_transition | 156 | 13.3% | 13.3% | 13.9% | 14.1% | 0 | 13.3 ps | 204 ps |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table rise_transition at input_transition=2.823e-10 total_output_net_capacitance=2.341e-14 |
| hold_falling fall_constraint | 9 | 13.7% | 13.7% | 138.8% | 586.1% | 0 | 15.5 ps | 60.3 ps |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type hold_falling table fall_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1.5e-09 |
| hold_falling rise_constraint | 9 | 11.6% | 11.6% | 397.8% | 1697.7% | 0 | 18.7 ps | 80 ps |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type hold_falling table rise_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1e-11 |
| hold_rising fall_constraint | 63 | 14.8% | 14.8% | 100.0% | -367.7% | 0 | 33.1 ps | -145 ps |  | sky130_fd_sc_hd__sdfxtp_1 pin SCE related_pin CLK timing_type hold_rising table fall_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1e-11 |
| hold_rising rise_constraint | 63 | 13.4% | 13.4% | 151.7% | -1769.3% | 0 | 18.8 ps | 93.8 ps |  | sky130_fd_sc_hd__sdlclkp_2 pin GATE related_pin CLK timing_type hold_rising table rise_constraint at related_pin_transition=5e-10 constrained_pin_transition=1e-11 |
| min_pulse_width fall_constraint | 12 | 0.0% | 0.0% | 63.1% | 98.7% | 0 | 0.0003 ps | 131 ps |  | sky130_fd_sc_hd__dlclkp_1 pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint at related_pin_transition=1e-11 |
| min_pulse_width rise_constraint | 9 | 0.0% | 0.0% | 30.6% | -44.8% | 0 | 0.0003 ps | -79.6 ps |  | sky130_fd_sc_hd__dlxtp_1 pin GATE related_pin GATE timing_type min_pulse_width table rise_constraint at related_pin_transition=1e-11 |
| setup_falling fall_constraint | 9 | 12.4% | 12.4% | 67.8% | -214.5% | 0 | 16 ps | -60.7 ps |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table fall_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1.5e-09 |
| setup_falling rise_constraint | 9 | 9.9% | 9.9% | 24.7% | -31.9% | 0 | 18.7 ps | -49.7 ps |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table rise_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1.5e-09 |
| setup_rising fall_constraint | 63 | 17.3% | 17.3% | 157.8% | 1282.5% | 0 | 42.8 ps | 136 ps |  | sky130_fd_sc_hd__sdfxtp_1 pin D related_pin CLK timing_type setup_rising table fall_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1e-11 |
| setup_rising rise_constraint | 63 | 22.5% | 22.5% | 92.7% | 798.6% | 0 | 34.4 ps | 117 ps |  | sky130_fd_sc_hd__sdfxtp_1 pin D related_pin CLK timing_type setup_rising table rise_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1e-11 |

Per cell (median / p90 / worst of |error|, median |difference|):

| cell | arc type | count | median | p90 | worst | median abs diff |
|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__buf_1 | cell_rise | 156 | 11.8% | 16.7% | 17.6% | 17.1 ps |
| sky130_fd_sc_hd__buf_1 | cell_fall | 156 | 10.0% | 16.9% | 18.5% | 21.6 ps |
| sky130_fd_sc_hd__buf_1 | rise_transition | 156 | 15.8% | 17.5% | 19.5% | 17.5 ps |
| sky130_fd_sc_hd__buf_1 | fall_transition | 156 | 1.5% | 7.3% | 12.5% | 2.1 ps |
| sky130_fd_sc_hd__buf_1 | internal_power rise_power | 156 | 2.4% | 9.8% | 12.8% | 0.8 fJ |
| sky130_fd_sc_hd__buf_1 | internal_power fall_power | 156 | 1.9% | 12.7% | -198.5% | 0.453 fJ |
| sky130_fd_sc_hd__buf_1 | leakage_power | 2 | 132.9% | 132.9% | 132.9% | 1.57 pW |
| sky130_fd_sc_hd__buf_1 | cell_leakage_power | 1 | 132.9% | 132.9% | 132.9% | 1.57 pW |
| sky130_fd_sc_hd__buf_1 | pin capacitance | 3 | 5.5% | 8.6% | 9.4% | 0.115 fF |
| sky130_fd_sc_hd__dfxtp_1 | internal_power rise_power | 156 | 6.8% | 15.1% | 19.4% | 2.8 fJ |
| sky130_fd_sc_hd__dfxtp_1 | internal_power fall_power | 156 | 10.7% | 18.9% | 37.9% | 2.07 fJ |
| sky130_fd_sc_hd__dfxtp_1 | hidden_power | 56 | 3.9% | 29.0% | -90.6% | 0.229 fJ |
| sky130_fd_sc_hd__dfxtp_1 | leakage_power | 8 | 83.4% | 124.1% | 124.5% | 7.08 pW |
| sky130_fd_sc_hd__dfxtp_1 | cell_leakage_power | 1 | 80.4% | 80.4% | 80.4% | 6.78 pW |
| sky130_fd_sc_hd__dfxtp_1 | pin capacitance | 6 | 4.6% | 6.7% | 7.6% | 0.079 fF |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q cell_fall | 156 | 2.6% | 7.5% | 8.1% | 12.8 ps |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q cell_rise | 156 | 3.0% | 10.4% | 12.0% | 15 ps |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q fall_transition | 156 | 4.5% | 8.1% | 10.2% | 1.65 ps |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q rise_transition | 156 | 14.6% | 15.2% | 15.5% | 14.4 ps |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising fall_constraint | 9 | 7.2% | 27.2% | 29.9% | 14 ps |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising rise_constraint | 9 | 11.2% | 59.0% | -70.8% | 10.2 ps |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width fall_constraint | 3 | 0.0% | 10.1% | 12.7% | 0.0003 ps |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width rise_constraint | 3 | 0.0% | 21.6% | -27.0% | 0.0003 ps |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising fall_constraint | 9 | 12.7% | 67.1% | 174.6% | 33.6 ps |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising rise_constraint | 9 | 22.7% | 89.8% | 102.4% | 19.5 ps |
| sky130_fd_sc_hd__dlclkp_1 | internal_power rise_power | 156 | 3.2% | 9.7% | 16.3% | 1.4 fJ |
| sky130_fd_sc_hd__dlclkp_1 | internal_power fall_power | 156 | 13.2% | 47.7% | 3053.3% | 1.21 fJ |
| sky130_fd_sc_hd__dlclkp_1 | hidden_power | 28 | 5.0% | 12.4% | -20.9% | 0.608 fJ |
| sky130_fd_sc_hd__dlclkp_1 | leakage_power | 6 | 29.3% | 149.5% | 155.5% | 3.4 pW |
| sky130_fd_sc_hd__dlclkp_1 | cell_leakage_power | 1 | 11.7% | 11.7% | 11.7% | 1.03 pW |
| sky130_fd_sc_hd__dlclkp_1 | pin capacitance | 6 | 6.8% | 9.3% | 9.9% | 0.221 fF |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk cell_fall | 156 | 1.6% | 2.5% | -3.3% | 5 ps |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk cell_rise | 156 | 3.6% | 7.7% | 8.3% | 7.6 ps |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk fall_transition | 156 | 4.2% | 5.8% | 6.3% | 1.91 ps |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk rise_transition | 156 | 8.5% | 9.2% | 10.5% | 9.01 ps |
| sky130_fd_sc_hd__dlclkp_1 | hold_rising fall_constraint | 9 | 26.7% | 110.6% | -188.2% | 45.1 ps |
| sky130_fd_sc_hd__dlclkp_1 | hold_rising rise_constraint | 9 | 13.3% | 104.5% | -175.6% | 11.5 ps |
| sky130_fd_sc_hd__dlclkp_1 | min_pulse_width fall_constraint | 3 | 0.0% | 79.0% | 98.7% | 0.0003 ps |
| sky130_fd_sc_hd__dlclkp_1 | setup_rising fall_constraint | 9 | 44.0% | 210.2% | 335.4% | 79 ps |
| sky130_fd_sc_hd__dlclkp_1 | setup_rising rise_constraint | 9 | 36.6% | 137.3% | 151.4% | 55.6 ps |
| sky130_fd_sc_hd__dlxtp_1 | internal_power rise_power | 312 | 4.1% | 15.5% | 19.7% | 3.18 fJ |
| sky130_fd_sc_hd__dlxtp_1 | internal_power fall_power | 312 | 8.5% | 63.8% | 168.8% | 5.51 fJ |
| sky130_fd_sc_hd__dlxtp_1 | hidden_power | 56 | 2.9% | 14.2% | -28.0% | 0.265 fJ |
| sky130_fd_sc_hd__dlxtp_1 | leakage_power | 6 | 29.4% | 39.9% | 43.0% | 2.17 pW |
| sky130_fd_sc_hd__dlxtp_1 | cell_leakage_power | 1 | 13.5% | 13.5% | 13.5% | 1.07 pW |
| sky130_fd_sc_hd__dlxtp_1 | pin capacitance | 6 | 9.4% | 16.2% | 18.2% | 0.172 fF |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q cell_fall | 156 | 7.0% | 11.3% | 12.1% | 22.2 ps |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q cell_rise | 156 | 7.0% | 11.4% | 12.5% | 23.6 ps |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q fall_transition | 156 | 4.5% | 8.5% | 11.7% | 1.79 ps |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q rise_transition | 156 | 13.3% | 13.9% | 14.3% | 13.3 ps |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q cell_fall | 156 | 2.2% | 6.9% | 7.6% | 9.72 ps |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q cell_rise | 156 | 4.3% | 10.5% | 11.9% | 18 ps |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q fall_transition | 156 | 4.4% | 7.6% | 10.1% | 1.54 ps |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q rise_transition | 156 | 13.3% | 13.9% | 14.1% | 13.3 ps |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling fall_constraint | 9 | 13.7% | 138.8% | 586.1% | 15.5 ps |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling rise_constraint | 9 | 11.6% | 397.8% | 1697.7% | 18.7 ps |
| sky130_fd_sc_hd__dlxtp_1 | min_pulse_width rise_constraint | 3 | 0.0% | 35.9% | -44.8% | 0.0003 ps |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling fall_constraint | 9 | 12.4% | 67.8% | -214.5% | 16 ps |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling rise_constraint | 9 | 9.9% | 24.7% | -31.9% | 18.7 ps |
| sky130_fd_sc_hd__fa_1 | cell_rise | 936 | 25.6% | 245.7% | 361.5% | 259 ps |
| sky130_fd_sc_hd__fa_1 | cell_fall | 936 | 7.2% | 23.6% | -36.5% | 43.1 ps |
| sky130_fd_sc_hd__fa_1 | rise_transition | 936 | 10.4% | 14.4% | -30.7% | 11.1 ps |
| sky130_fd_sc_hd__fa_1 | fall_transition | 936 | 9.6% | 20.7% | -37.7% | 12.9 ps |
| sky130_fd_sc_hd__fa_1 | internal_power rise_power | 936 | 91.1% | 1963.2% | 24274.9% | 5.55 fJ |
| sky130_fd_sc_hd__fa_1 | internal_power fall_power | 936 | 117.6% | 601.7% | 1450.9% | 15.1 fJ |
| sky130_fd_sc_hd__fa_1 | leakage_power | 8 | 28.5% | 249.4% | 700.6% | 2.11 pW |
| sky130_fd_sc_hd__fa_1 | cell_leakage_power | 1 | 19.2% | 19.2% | 19.2% | 1.4 pW |
| sky130_fd_sc_hd__fa_1 | pin capacitance | 9 | 4.2% | 8.4% | 10.4% | 0.258 fF |
| sky130_fd_sc_hd__inv_1 | cell_rise | 156 | 27.2% | 44.9% | 60.1% | 96.9 ps |
| sky130_fd_sc_hd__inv_1 | cell_fall | 156 | 3.6% | 34.1% | -170.5% | 11.1 ps |
| sky130_fd_sc_hd__inv_1 | rise_transition | 156 | 20.5% | 30.5% | 38.9% | 23 ps |
| sky130_fd_sc_hd__inv_1 | fall_transition | 156 | 4.1% | 5.8% | -6.9% | 5.69 ps |
| sky130_fd_sc_hd__inv_1 | internal_power rise_power | 156 | 1.3% | 9.8% | -19.3% | 0.588 fJ |
| sky130_fd_sc_hd__inv_1 | internal_power fall_power | 156 | 1.8% | 29.8% | -734.1% | 0.455 fJ |
| sky130_fd_sc_hd__inv_1 | leakage_power | 2 | 39.4% | 67.2% | -74.1% | 3.88 pW |
| sky130_fd_sc_hd__inv_1 | cell_leakage_power | 1 | 72.7% | 72.7% | -72.7% | 3.87 pW |
| sky130_fd_sc_hd__inv_1 | pin capacitance | 3 | 5.1% | 8.3% | 9.1% | 0.117 fF |
| sky130_fd_sc_hd__mux2_4 | cell_rise | 468 | 5.2% | 12.4% | 16.0% | 13.1 ps |
| sky130_fd_sc_hd__mux2_4 | cell_fall | 468 | 3.1% | 7.3% | 9.2% | 16.7 ps |
| sky130_fd_sc_hd__mux2_4 | rise_transition | 468 | 5.0% | 9.3% | 13.2% | 5.14 ps |
| sky130_fd_sc_hd__mux2_4 | fall_transition | 468 | 7.0% | 8.7% | 14.5% | 5.25 ps |
| sky130_fd_sc_hd__mux2_4 | internal_power rise_power | 468 | 2.3% | 47.2% | 57.1% | 3.68 fJ |
| sky130_fd_sc_hd__mux2_4 | internal_power fall_power | 468 | 12.0% | 83.6% | 35808.7% | 5.75 fJ |
| sky130_fd_sc_hd__mux2_4 | hidden_power | 84 | 20.8% | 67.3% | -177.2% | 0.976 fJ |
| sky130_fd_sc_hd__mux2_4 | leakage_power | 8 | 43.5% | 77.6% | 84.1% | 4.19 pW |
| sky130_fd_sc_hd__mux2_4 | cell_leakage_power | 1 | 15.5% | 15.5% | 15.5% | 1.27 pW |
| sky130_fd_sc_hd__mux2_4 | pin capacitance | 9 | 5.4% | 6.6% | 7.6% | 0.122 fF |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 312 | 18.0% | 24.8% | 32.8% | 67.9 ps |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 312 | 5.0% | 7.5% | -43.5% | 7.49 ps |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 312 | 15.2% | 23.3% | 34.8% | 18.4 ps |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 312 | 6.4% | 11.1% | 19.9% | 10.6 ps |
| sky130_fd_sc_hd__nand2_1 | internal_power rise_power | 312 | 21.2% | 72.3% | 147.2% | 4.6 fJ |
| sky130_fd_sc_hd__nand2_1 | internal_power fall_power | 312 | 28.3% | 369.0% | -32550.8% | 3.28 fJ |
| sky130_fd_sc_hd__nand2_1 | hidden_power | 28 | 10.5% | 14.1% | 14.3% | 0.451 fJ |
| sky130_fd_sc_hd__nand2_1 | leakage_power | 4 | 30.2% | 38.7% | -41.6% | 0.0688 pW |
| sky130_fd_sc_hd__nand2_1 | cell_leakage_power | 1 | 31.6% | 31.6% | -31.6% | 0.67 pW |
| sky130_fd_sc_hd__nand2_1 | pin capacitance | 6 | 5.6% | 8.5% | 9.8% | 0.131 fF |
| sky130_fd_sc_hd__o21ai_2 | cell_rise | 468 | 2.5% | 5.5% | 8.8% | 10.3 ps |
| sky130_fd_sc_hd__o21ai_2 | cell_fall | 468 | 4.5% | 16.5% | 1004.2% | 8.76 ps |
| sky130_fd_sc_hd__o21ai_2 | rise_transition | 468 | 2.2% | 4.7% | 8.1% | 4.37 ps |
| sky130_fd_sc_hd__o21ai_2 | fall_transition | 468 | 1.4% | 4.1% | -6.2% | 1.86 ps |
| sky130_fd_sc_hd__o21ai_2 | internal_power rise_power | 468 | 27.1% | 51.0% | 70.3% | 8.17 fJ |
| sky130_fd_sc_hd__o21ai_2 | internal_power fall_power | 468 | 82.2% | 286.1% | -6971.4% | 6.46 fJ |
| sky130_fd_sc_hd__o21ai_2 | hidden_power | 98 | 11.3% | 62.8% | -63.2% | 0.853 fJ |
| sky130_fd_sc_hd__o21ai_2 | leakage_power | 8 | 53.2% | 166.4% | 234.6% | 0.6 pW |
| sky130_fd_sc_hd__o21ai_2 | cell_leakage_power | 1 | 75.4% | 75.4% | 75.4% | 1.57 pW |
| sky130_fd_sc_hd__o21ai_2 | pin capacitance | 9 | 6.1% | 10.2% | 13.1% | 0.251 fF |
| sky130_fd_sc_hd__sdfxtp_1 | internal_power rise_power | 156 | 2.7% | 7.6% | 10.9% | 1.53 fJ |
| sky130_fd_sc_hd__sdfxtp_1 | internal_power fall_power | 156 | 14.2% | 24.5% | 47.6% | 2.69 fJ |
| sky130_fd_sc_hd__sdfxtp_1 | hidden_power | 280 | 8.9% | 342.6% | 71036.9% | 1.21 fJ |
| sky130_fd_sc_hd__sdfxtp_1 | leakage_power | 32 | 67.7% | 115.2% | 128.0% | 6.29 pW |
| sky130_fd_sc_hd__sdfxtp_1 | cell_leakage_power | 1 | 68.6% | 68.6% | 68.6% | 6.59 pW |
| sky130_fd_sc_hd__sdfxtp_1 | pin capacitance | 12 | 7.2% | 8.7% | -11.3% | 0.136 fF |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q cell_fall | 156 | 2.3% | 6.8% | 7.4% | 11.6 ps |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q cell_rise | 156 | 3.1% | 10.1% | 11.9% | 16 ps |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q fall_transition | 156 | 4.0% | 5.2% | 6.7% | 1.3 ps |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q rise_transition | 156 | 14.3% | 15.1% | 15.4% | 13.9 ps |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising fall_constraint | 27 | 9.9% | 120.7% | -367.7% | 21.4 ps |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising rise_constraint | 27 | 15.4% | 143.8% | -470.8% | 22 ps |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width fall_constraint | 3 | 0.0% | 7.4% | 9.3% | 0.0003 ps |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width rise_constraint | 3 | 0.0% | 21.5% | -26.8% | 0.0003 ps |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising fall_constraint | 27 | 7.4% | 63.2% | 1282.5% | 27 ps |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising rise_constraint | 27 | 20.1% | 80.4% | 798.6% | 25.9 ps |
| sky130_fd_sc_hd__sdlclkp_2 | internal_power rise_power | 156 | 2.1% | 6.1% | 10.3% | 1.2 fJ |
| sky130_fd_sc_hd__sdlclkp_2 | internal_power fall_power | 156 | 11.5% | 48.9% | 201.5% | 2.32 fJ |
| sky130_fd_sc_hd__sdlclkp_2 | hidden_power | 42 | 4.0% | 7.0% | 7.8% | 0.735 fJ |
| sky130_fd_sc_hd__sdlclkp_2 | leakage_power | 12 | 58.1% | 195.9% | 238.0% | 4.69 pW |
| sky130_fd_sc_hd__sdlclkp_2 | cell_leakage_power | 1 | 47.6% | 47.6% | 47.6% | 4.9 pW |
| sky130_fd_sc_hd__sdlclkp_2 | pin capacitance | 9 | 4.6% | 6.2% | 6.4% | 0.0804 fF |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk cell_fall | 156 | 1.7% | 3.3% | 3.8% | 4.17 ps |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk cell_rise | 156 | 3.0% | 6.4% | 7.1% | 8.34 ps |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk fall_transition | 156 | 3.0% | 9.4% | 11.0% | 3.07 ps |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk rise_transition | 156 | 6.6% | 8.8% | 11.3% | 5.36 ps |
| sky130_fd_sc_hd__sdlclkp_2 | hold_rising fall_constraint | 18 | 19.8% | 135.2% | -358.3% | 55 ps |
| sky130_fd_sc_hd__sdlclkp_2 | hold_rising rise_constraint | 18 | 15.0% | 422.0% | -1769.3% | 16.3 ps |
| sky130_fd_sc_hd__sdlclkp_2 | min_pulse_width fall_constraint | 3 | 0.0% | 55.0% | 68.7% | 0.0003 ps |
| sky130_fd_sc_hd__sdlclkp_2 | setup_rising fall_constraint | 18 | 19.0% | 105.8% | 257.9% | 63.5 ps |
| sky130_fd_sc_hd__sdlclkp_2 | setup_rising rise_constraint | 18 | 24.8% | 81.1% | 100.0% | 45 ps |

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst | median abs diff |
|---|---:|---:|---:|---:|---:|
| cell_rise | 2652 | 10.3% | 131.1% | 353.7% | 36.9 ps |
| cell_fall | 2652 | 7.6% | 28.4% | -134.6% | 35.2 ps |
| rise_transition | 2652 | 10.2% | 15.5% | -39.3% | 12.1 ps |
| fall_transition | 2652 | 7.9% | 20.4% | -53.0% | 11.2 ps |
| internal_power rise_power | 3588 | 66.4% | 968.4% | 24872.2% | 7.2 fJ |
| internal_power fall_power | 3588 | 104.1% | 394.6% | 39281.2% | 10.2 fJ |

Without a shipped counterpart: sky130_fd_sc_hd__dfxtp_1 pin D when "!CLK&!Q" table fall_power; sky130_fd_sc_hd__dfxtp_1 pin D when "!CLK&!Q" table rise_power; sky130_fd_sc_hd__dfxtp_1 pin D when "!CLK&Q" table fall_power; sky130_fd_sc_hd__dfxtp_1 pin D when "!CLK&Q" table rise_power; sky130_fd_sc_hd__dlclkp_1 pin GATE when "CLK&!GCLK" table fall_power; sky130_fd_sc_hd__dlclkp_1 pin GATE when "CLK&!GCLK" table rise_power; sky130_fd_sc_hd__dlclkp_1 pin GATE when "CLK&GCLK" table fall_power; sky130_fd_sc_hd__dlclkp_1 pin GATE when "CLK&GCLK" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&!SCD&!SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&!SCD&!SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&!SCD&!SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&!SCD&!SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&!SCD&SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&!SCD&SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&!SCD&SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&!SCD&SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&SCD&!SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&SCD&!SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&SCD&!SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&SCD&!SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&SCD&SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&SCD&SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&SCD&SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "!CLK&SCD&SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "CLK&!SCD&SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "CLK&!SCD&SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "CLK&!SCD&SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "CLK&!SCD&SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "CLK&SCD&SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "CLK&SCD&SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "CLK&SCD&SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin D when "CLK&SCD&SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&!D&!SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&!D&!SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&!D&!SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&!D&!SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&!D&SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&!D&SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&!D&SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&!D&SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&D&!SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&D&!SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&D&!SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&D&!SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&D&SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&D&SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&D&SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "!CLK&D&SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "CLK&!D&!SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "CLK&!D&!SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "CLK&!D&!SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "CLK&!D&!SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "CLK&D&!SCE&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "CLK&D&!SCE&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "CLK&D&!SCE&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCD when "CLK&D&!SCE&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&!D&!SCD&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&!D&!SCD&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&!D&!SCD&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&!D&!SCD&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&!D&SCD&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&!D&SCD&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&!D&SCD&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&!D&SCD&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&!SCD&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&!SCD&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&!SCD&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&!SCD&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&SCD&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&SCD&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&SCD&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&SCD&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "CLK&!D&!SCD&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "CLK&!D&!SCD&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "CLK&!D&!SCD&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "CLK&!D&!SCD&Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "CLK&D&SCD&!Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "CLK&D&SCD&!Q" table rise_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "CLK&D&SCD&Q" table fall_power; sky130_fd_sc_hd__sdfxtp_1 pin SCE when "CLK&D&SCD&Q" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "!CLK&SCE&!GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "!CLK&SCE&!GCLK" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "CLK&!SCE&!GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "CLK&!SCE&!GCLK" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "CLK&!SCE&GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "CLK&!SCE&GCLK" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "CLK&SCE&!GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "CLK&SCE&!GCLK" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "CLK&SCE&GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin GATE when "CLK&SCE&GCLK" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "!CLK&GATE&!GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "!CLK&GATE&!GCLK" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "CLK&!GATE&!GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "CLK&!GATE&!GCLK" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "CLK&!GATE&GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "CLK&!GATE&GCLK" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "CLK&GATE&!GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "CLK&GATE&!GCLK" table rise_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "CLK&GATE&GCLK" table fall_power; sky130_fd_sc_hd__sdlclkp_2 pin SCE when "CLK&GATE&GCLK" table rise_power

![compare_sky130_by_arc_type](compare_sky130_by_arc_type.png)
![compare_sky130_by_cell](compare_sky130_by_cell.png)
