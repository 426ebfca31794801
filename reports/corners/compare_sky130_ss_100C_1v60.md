## sky130 ss_100C_1v60: ours against the shipped tables

13530 points in 11 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-15, cap 1e-16, leakage 1e-11 (SI). Arcs matched on the same `when`; 19032 points of our `when` arcs that the kit does not ship are in the second table, 0 tables had no shipped counterpart at all.

| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 2496 | 12.8% | 109.1% | 288.2% | 0 | 10.0% FAIL | sky130_fd_sc_hd__fa_1 pin SUM related_pin A timing_type combinational table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| cell_fall | 2496 | 17.9% | 34.7% | -101.3% | 0 | 10.0% FAIL | sky130_fd_sc_hd__inv_1 pin Y related_pin A timing_type combinational table cell_fall at input_transition=5e-09 total_output_net_capacitance=5e-16 |
| rise_transition | 2496 | 4.2% | 17.0% | -52.7% | 0 | 10.0% ok | sky130_fd_sc_hd__fa_1 pin SUM related_pin CIN timing_type combinational table rise_transition at input_transition=5e-09 total_output_net_capacitance=5e-16 |
| fall_transition | 2496 | 20.1% | 33.7% | -55.7% | 0 | 10.0% FAIL | sky130_fd_sc_hd__fa_1 pin SUM related_pin CIN timing_type combinational table fall_transition at input_transition=5e-09 total_output_net_capacitance=5e-16 |
| internal_power rise_power | 1097 | 4.9% | 56.2% | 129.8% | 0 | 35.0% ok | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK table rise_power at input_transition=2.817e-11 total_output_net_capacitance=5e-16 |
| internal_power fall_power | 1097 | 21.1% | 164.1% | 1984.6% | 88 | 35.0% ok | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK table fall_power at input_transition=1e-11 total_output_net_capacitance=1.316e-14 |
| hidden_power | 448 | 21.0% | 232.2% | 1652.0% | 46 | 25.0% ok | sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&!SCD&Q" table rise_power at input_transition=1e-11 |
| leakage_power | 96 | 99.8% | 99.9% | -100.0% | 0 | 25.0% FAIL | sky130_fd_sc_hd__nand2_1 when "A&B" table leakage_power |
| cell_leakage_power | 11 | 99.8% | 99.8% | -99.9% | 0 | 25.0% FAIL | sky130_fd_sc_hd__inv_1 table cell_leakage_power |
| pin capacitance | 78 | 6.5% | 12.6% | -16.8% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin SCE table rise_capacitance |
| clock_to_gclk cell_fall | 2 | 20.5% | 20.5% | -20.5% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk cell_rise | 2 | 11.3% | 11.5% | -11.6% | 0 |  | sky130_fd_sc_hd__sdlclkp_2 pin GCLK related_pin CLK timing_type combinational table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk fall_transition | 2 | 14.7% | 16.8% | -17.3% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk rise_transition | 2 | 5.5% | 5.6% | -5.6% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_q cell_fall | 157 | 14.4% | 18.8% | -20.9% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_fall at input_transition=5e-09 total_output_net_capacitance=3.464e-13 |
| clock_to_q cell_rise | 157 | 16.3% | 19.7% | -24.2% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_rise at input_transition=5e-09 total_output_net_capacitance=5e-16 |
| clock_to_q fall_transition | 157 | 20.6% | 23.1% | -23.5% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table fall_transition at input_transition=6.3e-10 total_output_net_capacitance=1.164e-13 |
| clock_to_q rise_transition | 157 | 0.8% | 7.9% | -12.6% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK timing_type rising_edge table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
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
| hold_rising fall_constraint | 15 | 18.8% | 48.7% | -231.8% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin D related_pin CLK timing_type hold_rising table fall_constraint at related_pin_transition=5e-09 constrained_pin_transition=2.5e-09 |
| hold_rising rise_constraint | 15 | 30.9% | 54.8% | -672.3% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin D related_pin CLK timing_type hold_rising table rise_constraint at related_pin_transition=5e-09 constrained_pin_transition=2.5e-09 |
| min_pulse_width fall_constraint | 6 | 13.2% | 54.5% | 66.3% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint at related_pin_transition=1e-11 |
| min_pulse_width rise_constraint | 5 | 41.5% | 49.0% | -53.9% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin GATE related_pin GATE timing_type min_pulse_width table rise_constraint at related_pin_transition=1e-11 |
| setup_falling fall_constraint | 1 | 3.9% | 3.9% | 3.9% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table fall_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| setup_falling rise_constraint | 1 | 20.0% | 20.0% | -20.0% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table rise_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| setup_rising fall_constraint | 15 | 18.9% | 34.7% | 127.8% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin D related_pin CLK timing_type setup_rising table fall_constraint at related_pin_transition=5e-09 constrained_pin_transition=2.5e-09 |
| setup_rising rise_constraint | 15 | 14.6% | 63.9% | 248.3% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin D related_pin CLK timing_type setup_rising table rise_constraint at related_pin_transition=5e-09 constrained_pin_transition=2.5e-09 |

Per cell (median / p90 / worst of |error|):

| cell | arc type | count | median | p90 | worst |
|---|---|---:|---:|---:|---:|
| sky130_fd_sc_hd__buf_1 | cell_rise | 156 | 8.9% | 30.7% | -44.6% |
| sky130_fd_sc_hd__buf_1 | cell_fall | 156 | 8.8% | 17.0% | 18.7% |
| sky130_fd_sc_hd__buf_1 | rise_transition | 156 | 1.5% | 4.2% | -6.9% |
| sky130_fd_sc_hd__buf_1 | fall_transition | 156 | 18.2% | 20.6% | -21.4% |
| sky130_fd_sc_hd__buf_1 | internal_power rise_power | 156 | 17.9% | 68.1% | 82.5% |
| sky130_fd_sc_hd__buf_1 | internal_power fall_power | 156 | 25.5% | 61.8% | -267.2% |
| sky130_fd_sc_hd__buf_1 | leakage_power | 2 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__buf_1 | cell_leakage_power | 1 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__buf_1 | pin capacitance | 3 | 6.0% | 8.6% | 9.3% |
| sky130_fd_sc_hd__dfxtp_1 | internal_power rise_power | 156 | 54.5% | 116.3% | 129.8% |
| sky130_fd_sc_hd__dfxtp_1 | internal_power fall_power | 156 | 117.5% | 262.6% | 1984.6% |
| sky130_fd_sc_hd__dfxtp_1 | hidden_power | 84 | 13.0% | 1101.1% | 1260.2% |
| sky130_fd_sc_hd__dfxtp_1 | leakage_power | 8 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__dfxtp_1 | cell_leakage_power | 1 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__dfxtp_1 | pin capacitance | 6 | 7.6% | 14.0% | 15.1% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q cell_fall | 156 | 14.4% | 18.8% | -20.9% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q cell_rise | 156 | 16.3% | 19.6% | -24.2% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q fall_transition | 156 | 20.6% | 23.1% | -23.5% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q rise_transition | 156 | 0.8% | 7.8% | -9.9% |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising fall_constraint | 9 | 19.4% | 86.5% | -231.8% |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising rise_constraint | 9 | 30.9% | 181.5% | -672.3% |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width fall_constraint | 3 | 0.0% | 9.0% | -11.2% |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width rise_constraint | 3 | 0.0% | 33.2% | -41.5% |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising fall_constraint | 9 | 21.9% | 53.9% | 127.8% |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising rise_constraint | 9 | 17.3% | 97.5% | 248.3% |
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
| sky130_fd_sc_hd__fa_1 | cell_rise | 936 | 14.1% | 156.7% | 288.2% |
| sky130_fd_sc_hd__fa_1 | cell_fall | 936 | 19.8% | 33.8% | -45.9% |
| sky130_fd_sc_hd__fa_1 | rise_transition | 936 | 2.6% | 14.1% | -52.7% |
| sky130_fd_sc_hd__fa_1 | fall_transition | 936 | 23.0% | 36.8% | -55.7% |
| sky130_fd_sc_hd__fa_1 | leakage_power | 8 | 99.8% | 99.9% | -99.9% |
| sky130_fd_sc_hd__fa_1 | cell_leakage_power | 1 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__fa_1 | pin capacitance | 9 | 5.5% | 9.7% | 11.8% |
| sky130_fd_sc_hd__inv_1 | cell_rise | 156 | 19.1% | 72.7% | 178.7% |
| sky130_fd_sc_hd__inv_1 | cell_fall | 156 | 21.1% | 61.4% | -101.3% |
| sky130_fd_sc_hd__inv_1 | rise_transition | 156 | 10.4% | 18.9% | 19.2% |
| sky130_fd_sc_hd__inv_1 | fall_transition | 156 | 13.3% | 22.7% | -23.2% |
| sky130_fd_sc_hd__inv_1 | internal_power rise_power | 156 | 14.1% | 46.2% | -56.1% |
| sky130_fd_sc_hd__inv_1 | internal_power fall_power | 156 | 18.3% | 194.8% | 410.8% |
| sky130_fd_sc_hd__inv_1 | leakage_power | 2 | 99.2% | 99.8% | -100.0% |
| sky130_fd_sc_hd__inv_1 | cell_leakage_power | 1 | 99.9% | 99.9% | -99.9% |
| sky130_fd_sc_hd__inv_1 | pin capacitance | 3 | 5.7% | 8.2% | 8.9% |
| sky130_fd_sc_hd__mux2_4 | cell_rise | 468 | 16.7% | 20.8% | -27.4% |
| sky130_fd_sc_hd__mux2_4 | cell_fall | 468 | 9.1% | 16.4% | -18.0% |
| sky130_fd_sc_hd__mux2_4 | rise_transition | 468 | 15.7% | 17.1% | -17.3% |
| sky130_fd_sc_hd__mux2_4 | fall_transition | 468 | 13.9% | 21.4% | -21.6% |
| sky130_fd_sc_hd__mux2_4 | hidden_power | 84 | 41.8% | 66.3% | 242.6% |
| sky130_fd_sc_hd__mux2_4 | leakage_power | 8 | 99.7% | 99.8% | -99.8% |
| sky130_fd_sc_hd__mux2_4 | cell_leakage_power | 1 | 99.7% | 99.7% | -99.7% |
| sky130_fd_sc_hd__mux2_4 | pin capacitance | 9 | 5.9% | 8.2% | -8.7% |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 312 | 4.9% | 34.7% | 75.6% |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 312 | 22.4% | 45.9% | -81.6% |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 312 | 2.9% | 6.3% | 14.2% |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 312 | 16.9% | 23.0% | -23.6% |
| sky130_fd_sc_hd__nand2_1 | internal_power rise_power | 312 | 1.1% | 12.3% | 27.3% |
| sky130_fd_sc_hd__nand2_1 | internal_power fall_power | 312 | 9.8% | 117.8% | 201.6% |
| sky130_fd_sc_hd__nand2_1 | hidden_power | 28 | 15.8% | 24.6% | 24.9% |
| sky130_fd_sc_hd__nand2_1 | leakage_power | 4 | 98.6% | 99.6% | -100.0% |
| sky130_fd_sc_hd__nand2_1 | cell_leakage_power | 1 | 99.8% | 99.8% | -99.8% |
| sky130_fd_sc_hd__nand2_1 | pin capacitance | 6 | 3.6% | 6.0% | 7.1% |
| sky130_fd_sc_hd__o21ai_2 | cell_rise | 468 | 7.5% | 12.4% | 27.9% |
| sky130_fd_sc_hd__o21ai_2 | cell_fall | 468 | 20.6% | 39.5% | -72.4% |
| sky130_fd_sc_hd__o21ai_2 | rise_transition | 468 | 9.9% | 13.0% | -15.4% |
| sky130_fd_sc_hd__o21ai_2 | fall_transition | 468 | 14.3% | 22.5% | -24.2% |
| sky130_fd_sc_hd__o21ai_2 | internal_power rise_power | 312 | 3.0% | 14.5% | -18.7% |
| sky130_fd_sc_hd__o21ai_2 | internal_power fall_power | 312 | 50.0% | 182.3% | 549.2% |
| sky130_fd_sc_hd__o21ai_2 | hidden_power | 98 | 16.4% | 64.1% | 64.6% |
| sky130_fd_sc_hd__o21ai_2 | leakage_power | 8 | 99.3% | 99.9% | -99.9% |
| sky130_fd_sc_hd__o21ai_2 | cell_leakage_power | 1 | 99.7% | 99.7% | -99.7% |
| sky130_fd_sc_hd__o21ai_2 | pin capacitance | 9 | 4.0% | 7.5% | 10.0% |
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

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst |
|---|---:|---:|---:|---:|
| cell_rise | 2652 | 8.6% | 81.7% | 282.4% |
| cell_fall | 2652 | 21.5% | 41.7% | -100.8% |
| rise_transition | 2652 | 4.7% | 23.9% | -59.4% |
| fall_transition | 2652 | 22.1% | 36.3% | -62.0% |
| internal_power rise_power | 4212 | 74.9% | 1043.4% | 1242.9% |
| internal_power fall_power | 4212 | 77.1% | 342.9% | 1026.9% |

![compare_sky130_ss_100C_1v60_by_arc_type](compare_sky130_ss_100C_1v60_by_arc_type.png)
![compare_sky130_ss_100C_1v60_by_cell](compare_sky130_ss_100C_1v60_by_cell.png)
