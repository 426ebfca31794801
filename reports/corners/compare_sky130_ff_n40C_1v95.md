## sky130 ff_n40C_1v95: ours against the shipped tables

13530 points in 11 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-15, cap 1e-16, leakage 1e-11 (SI). Arcs matched on the same `when`; 19032 points of our `when` arcs that the kit does not ship are in the second table, 0 tables had no shipped counterpart at all.

| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 2496 | 30.1% | 260.0% | 9530.6% | 0 | 10.0% FAIL | sky130_fd_sc_hd__fa_1 pin SUM related_pin CIN timing_type combinational table cell_rise at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| cell_fall | 2496 | 17.5% | 72.6% | 8113.3% | 4 | 10.0% FAIL | sky130_fd_sc_hd__o21ai_2 pin Y related_pin B1 timing_type combinational table cell_fall at input_transition=8.018e-10 total_output_net_capacitance=9.828e-15 |
| rise_transition | 2496 | 28.8% | 46.9% | 95.2% | 0 | 10.0% FAIL | sky130_fd_sc_hd__o21ai_2 pin Y related_pin B1 timing_type combinational table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| fall_transition | 2496 | 7.6% | 21.6% | 101.1% | 0 | 10.0% ok | sky130_fd_sc_hd__o21ai_2 pin Y related_pin B1 timing_type combinational table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| internal_power rise_power | 1097 | 11.2% | 56.9% | 147.1% | 0 | 35.0% ok | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK table rise_power at input_transition=2.823e-10 total_output_net_capacitance=5e-16 |
| internal_power fall_power | 1097 | 17.4% | 151.4% | 774.1% | 41 | 35.0% ok | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK table fall_power at input_transition=2.823e-10 total_output_net_capacitance=1.039e-14 |
| hidden_power | 448 | 10.4% | 220.2% | 2439.5% | 38 | 25.0% ok | sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&D&!SCD&Q" table rise_power at input_transition=1e-11 |
| leakage_power | 96 | 66.8% | 143.6% | 285.0% | 19 | 25.0% FAIL | sky130_fd_sc_hd__fa_1 when "A&B&CIN" table leakage_power |
| cell_leakage_power | 11 | 52.8% | 164.1% | 176.0% | 5 | 25.0% FAIL | sky130_fd_sc_hd__dfxtp_1 table cell_leakage_power |
| pin capacitance | 78 | 8.4% | 14.4% | -18.5% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin SCE table rise_capacitance |
| clock_to_gclk cell_fall | 2 | 15.0% | 16.2% | 16.5% | 0 |  | sky130_fd_sc_hd__sdlclkp_2 pin GCLK related_pin CLK timing_type combinational table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk cell_rise | 2 | 12.0% | 12.6% | 12.7% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk fall_transition | 2 | 10.3% | 14.6% | 15.6% | 0 |  | sky130_fd_sc_hd__sdlclkp_2 pin GCLK related_pin CLK timing_type combinational table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk rise_transition | 2 | 28.6% | 28.7% | 28.8% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_q cell_fall | 157 | 16.2% | 21.6% | 23.0% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_fall at input_transition=1.217e-09 total_output_net_capacitance=5e-16 |
| clock_to_q cell_rise | 157 | 19.1% | 36.1% | 38.0% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_rise at input_transition=1e-11 total_output_net_capacitance=2.161e-13 |
| clock_to_q fall_transition | 157 | 4.0% | 20.5% | 23.9% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table fall_transition at input_transition=1.859e-10 total_output_net_capacitance=5e-16 |
| clock_to_q rise_transition | 157 | 39.5% | 40.2% | 40.5% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table rise_transition at input_transition=2.305e-11 total_output_net_capacitance=2.858e-14 |
| d_to_q cell_fall | 1 | 21.2% | 21.2% | 21.2% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q cell_rise | 1 | 20.9% | 20.9% | 20.9% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q fall_transition | 1 | 20.6% | 20.6% | 20.6% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q rise_transition | 1 | 24.6% | 24.6% | 24.6% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q cell_fall | 1 | 18.8% | 18.8% | 18.8% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q cell_rise | 1 | 16.7% | 16.7% | 16.7% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table cell_rise at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q fall_transition | 1 | 18.5% | 18.5% | 18.5% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q rise_transition | 1 | 26.8% | 26.8% | 26.8% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| hold_falling fall_constraint | 1 | 3.5% | 3.5% | -3.5% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type hold_falling table fall_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| hold_falling rise_constraint | 1 | 22.8% | 22.8% | -22.8% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type hold_falling table rise_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| hold_rising fall_constraint | 15 | 13.6% | 71.4% | 160.0% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin D related_pin CLK timing_type hold_rising table fall_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1e-11 |
| hold_rising rise_constraint | 15 | 14.9% | 135.6% | -986.5% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin D related_pin CLK timing_type hold_rising table rise_constraint at related_pin_transition=1e-11 constrained_pin_transition=1.5e-09 |
| min_pulse_width fall_constraint | 6 | 50.1% | 82.0% | 87.2% | 0 |  | sky130_fd_sc_hd__sdlclkp_2 pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint at related_pin_transition=1e-11 |
| min_pulse_width rise_constraint | 5 | 6.4% | 8.4% | 8.4% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint at related_pin_transition=1e-11 |
| setup_falling fall_constraint | 1 | 6.1% | 6.1% | -6.1% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table fall_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| setup_falling rise_constraint | 1 | 18.6% | 18.6% | 18.6% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table rise_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| setup_rising fall_constraint | 15 | 14.5% | 38.8% | 46.4% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GATE related_pin CLK timing_type setup_rising table fall_constraint at related_pin_transition=1e-11 constrained_pin_transition=1e-11 |
| setup_rising rise_constraint | 15 | 50.9% | 200.8% | 646.1% | 0 |  | sky130_fd_sc_hd__dfxtp_1 pin D related_pin CLK timing_type setup_rising table rise_constraint at related_pin_transition=5e-10 constrained_pin_transition=1.5e-09 |

Per cell (median / p90 / worst of |error|):

| cell | arc type | count | median | p90 | worst |
|---|---|---:|---:|---:|---:|
| sky130_fd_sc_hd__buf_1 | cell_rise | 156 | 37.4% | 228.5% | 1983.4% |
| sky130_fd_sc_hd__buf_1 | cell_fall | 156 | 10.8% | 20.1% | 30.2% |
| sky130_fd_sc_hd__buf_1 | rise_transition | 156 | 29.2% | 30.8% | 33.7% |
| sky130_fd_sc_hd__buf_1 | fall_transition | 156 | 6.6% | 17.8% | 22.6% |
| sky130_fd_sc_hd__buf_1 | internal_power rise_power | 156 | 6.3% | 59.9% | 93.3% |
| sky130_fd_sc_hd__buf_1 | internal_power fall_power | 156 | 30.3% | 95.9% | -660.8% |
| sky130_fd_sc_hd__buf_1 | leakage_power | 2 | 83.1% | 83.1% | 83.1% |
| sky130_fd_sc_hd__buf_1 | cell_leakage_power | 1 | 83.1% | 83.1% | 83.1% |
| sky130_fd_sc_hd__buf_1 | pin capacitance | 3 | 4.6% | 8.3% | 9.2% |
| sky130_fd_sc_hd__dfxtp_1 | internal_power rise_power | 156 | 68.5% | 129.4% | 147.1% |
| sky130_fd_sc_hd__dfxtp_1 | internal_power fall_power | 156 | 123.2% | 238.3% | 774.1% |
| sky130_fd_sc_hd__dfxtp_1 | hidden_power | 84 | 17.1% | 1504.9% | 1625.3% |
| sky130_fd_sc_hd__dfxtp_1 | leakage_power | 8 | 177.8% | 230.5% | 266.0% |
| sky130_fd_sc_hd__dfxtp_1 | cell_leakage_power | 1 | 176.0% | 176.0% | 176.0% |
| sky130_fd_sc_hd__dfxtp_1 | pin capacitance | 6 | 4.6% | 7.2% | -7.7% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q cell_fall | 156 | 16.2% | 21.6% | 23.0% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q cell_rise | 156 | 19.2% | 36.1% | 38.0% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q fall_transition | 156 | 4.0% | 20.5% | 23.9% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q rise_transition | 156 | 39.5% | 40.2% | 40.5% |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising fall_constraint | 9 | 4.3% | 106.9% | 160.0% |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising rise_constraint | 9 | 14.9% | 288.6% | -986.5% |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width fall_constraint | 3 | 0.0% | 53.6% | 67.0% |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width rise_constraint | 3 | 0.0% | 6.7% | 8.4% |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising fall_constraint | 9 | 13.4% | 20.2% | 27.7% |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising rise_constraint | 9 | 24.9% | 287.7% | 646.1% |
| sky130_fd_sc_hd__dlclkp_1 | internal_power rise_power | 1 | 120.3% | 120.3% | 120.3% |
| sky130_fd_sc_hd__dlclkp_1 | internal_power fall_power | 1 | 210.6% | 210.6% | 210.6% |
| sky130_fd_sc_hd__dlclkp_1 | hidden_power | 8 | 46.9% | 123.1% | -123.2% |
| sky130_fd_sc_hd__dlclkp_1 | leakage_power | 6 | 32.4% | 56.5% | 80.5% |
| sky130_fd_sc_hd__dlclkp_1 | cell_leakage_power | 1 | 37.7% | 37.7% | 37.7% |
| sky130_fd_sc_hd__dlclkp_1 | pin capacitance | 6 | 6.3% | 10.0% | -10.4% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk cell_fall | 1 | 13.5% | 13.5% | 13.5% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk cell_rise | 1 | 12.7% | 12.7% | 12.7% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk fall_transition | 1 | 5.1% | 5.1% | 5.1% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk rise_transition | 1 | 28.8% | 28.8% | 28.8% |
| sky130_fd_sc_hd__dlclkp_1 | hold_rising fall_constraint | 1 | 38.0% | 38.0% | -38.0% |
| sky130_fd_sc_hd__dlclkp_1 | hold_rising rise_constraint | 1 | 13.3% | 13.3% | -13.3% |
| sky130_fd_sc_hd__dlclkp_1 | min_pulse_width fall_constraint | 1 | 33.1% | 33.1% | 33.1% |
| sky130_fd_sc_hd__dlclkp_1 | setup_rising fall_constraint | 1 | 46.4% | 46.4% | 46.4% |
| sky130_fd_sc_hd__dlclkp_1 | setup_rising rise_constraint | 1 | 83.6% | 83.6% | 83.6% |
| sky130_fd_sc_hd__dlxtp_1 | internal_power rise_power | 2 | 62.2% | 80.3% | 84.9% |
| sky130_fd_sc_hd__dlxtp_1 | internal_power fall_power | 2 | 65.7% | 86.0% | 91.1% |
| sky130_fd_sc_hd__dlxtp_1 | hidden_power | 8 | 4.7% | 8.8% | -9.0% |
| sky130_fd_sc_hd__dlxtp_1 | leakage_power | 6 | 36.5% | 83.8% | 86.9% |
| sky130_fd_sc_hd__dlxtp_1 | cell_leakage_power | 1 | 39.8% | 39.8% | 39.8% |
| sky130_fd_sc_hd__dlxtp_1 | pin capacitance | 6 | 12.7% | 14.4% | -14.5% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q cell_fall | 1 | 21.2% | 21.2% | 21.2% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q cell_rise | 1 | 20.9% | 20.9% | 20.9% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q fall_transition | 1 | 20.6% | 20.6% | 20.6% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q rise_transition | 1 | 24.6% | 24.6% | 24.6% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q cell_fall | 1 | 18.8% | 18.8% | 18.8% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q cell_rise | 1 | 16.7% | 16.7% | 16.7% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q fall_transition | 1 | 18.5% | 18.5% | 18.5% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q rise_transition | 1 | 26.8% | 26.8% | 26.8% |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling fall_constraint | 1 | 3.5% | 3.5% | -3.5% |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling rise_constraint | 1 | 22.8% | 22.8% | -22.8% |
| sky130_fd_sc_hd__dlxtp_1 | min_pulse_width rise_constraint | 1 | 6.4% | 6.4% | 6.4% |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling fall_constraint | 1 | 6.1% | 6.1% | -6.1% |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling rise_constraint | 1 | 18.6% | 18.6% | 18.6% |
| sky130_fd_sc_hd__fa_1 | cell_rise | 936 | 61.7% | 452.0% | 9530.6% |
| sky130_fd_sc_hd__fa_1 | cell_fall | 936 | 17.9% | 38.3% | 75.9% |
| sky130_fd_sc_hd__fa_1 | rise_transition | 936 | 33.1% | 36.8% | 77.6% |
| sky130_fd_sc_hd__fa_1 | fall_transition | 936 | 5.6% | 24.2% | 41.8% |
| sky130_fd_sc_hd__fa_1 | leakage_power | 8 | 130.0% | 239.8% | 285.0% |
| sky130_fd_sc_hd__fa_1 | cell_leakage_power | 1 | 164.1% | 164.1% | 164.1% |
| sky130_fd_sc_hd__fa_1 | pin capacitance | 9 | 2.7% | 7.2% | 8.6% |
| sky130_fd_sc_hd__inv_1 | cell_rise | 156 | 30.4% | 57.1% | 60.0% |
| sky130_fd_sc_hd__inv_1 | cell_fall | 156 | 10.7% | 76.6% | 915.2% |
| sky130_fd_sc_hd__inv_1 | rise_transition | 156 | 41.9% | 58.6% | 68.8% |
| sky130_fd_sc_hd__inv_1 | fall_transition | 156 | 1.9% | 4.3% | -5.8% |
| sky130_fd_sc_hd__inv_1 | internal_power rise_power | 156 | 19.7% | 54.8% | -57.8% |
| sky130_fd_sc_hd__inv_1 | internal_power fall_power | 156 | 10.8% | 154.3% | -314.9% |
| sky130_fd_sc_hd__inv_1 | leakage_power | 2 | 18.1% | 32.5% | 36.1% |
| sky130_fd_sc_hd__inv_1 | cell_leakage_power | 1 | 18.0% | 18.0% | 18.0% |
| sky130_fd_sc_hd__inv_1 | pin capacitance | 3 | 6.7% | 10.0% | 10.8% |
| sky130_fd_sc_hd__mux2_4 | cell_rise | 468 | 21.2% | 79.1% | 182.9% |
| sky130_fd_sc_hd__mux2_4 | cell_fall | 468 | 15.1% | 31.0% | 45.9% |
| sky130_fd_sc_hd__mux2_4 | rise_transition | 468 | 14.9% | 32.2% | 38.2% |
| sky130_fd_sc_hd__mux2_4 | fall_transition | 468 | 11.1% | 23.0% | 36.4% |
| sky130_fd_sc_hd__mux2_4 | hidden_power | 84 | 21.2% | 67.3% | -217.6% |
| sky130_fd_sc_hd__mux2_4 | leakage_power | 8 | 58.5% | 59.0% | 59.1% |
| sky130_fd_sc_hd__mux2_4 | cell_leakage_power | 1 | 57.8% | 57.8% | 57.8% |
| sky130_fd_sc_hd__mux2_4 | pin capacitance | 9 | 2.5% | 8.7% | 9.9% |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 312 | 23.9% | 46.0% | 48.4% |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 312 | 19.8% | 157.2% | 2215.8% |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 312 | 36.4% | 48.9% | 65.7% |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 312 | 10.1% | 17.0% | 31.3% |
| sky130_fd_sc_hd__nand2_1 | internal_power rise_power | 312 | 5.2% | 28.6% | -44.1% |
| sky130_fd_sc_hd__nand2_1 | internal_power fall_power | 312 | 7.1% | 115.9% | -538.5% |
| sky130_fd_sc_hd__nand2_1 | hidden_power | 28 | 5.6% | 6.5% | -6.9% |
| sky130_fd_sc_hd__nand2_1 | leakage_power | 4 | 0.1% | 41.3% | 59.0% |
| sky130_fd_sc_hd__nand2_1 | cell_leakage_power | 1 | 18.3% | 18.3% | 18.3% |
| sky130_fd_sc_hd__nand2_1 | pin capacitance | 6 | 6.9% | 10.3% | 11.3% |
| sky130_fd_sc_hd__o21ai_2 | cell_rise | 468 | 11.1% | 21.0% | 24.7% |
| sky130_fd_sc_hd__o21ai_2 | cell_fall | 468 | 37.0% | 249.0% | 8113.3% |
| sky130_fd_sc_hd__o21ai_2 | rise_transition | 468 | 19.0% | 50.9% | 95.2% |
| sky130_fd_sc_hd__o21ai_2 | fall_transition | 468 | 4.0% | 20.5% | 101.1% |
| sky130_fd_sc_hd__o21ai_2 | internal_power rise_power | 312 | 13.1% | 27.4% | -35.6% |
| sky130_fd_sc_hd__o21ai_2 | internal_power fall_power | 312 | 11.3% | 131.6% | 739.0% |
| sky130_fd_sc_hd__o21ai_2 | hidden_power | 98 | 5.7% | 61.8% | -62.2% |
| sky130_fd_sc_hd__o21ai_2 | leakage_power | 8 | 27.3% | 71.6% | -99.9% |
| sky130_fd_sc_hd__o21ai_2 | cell_leakage_power | 1 | 31.2% | 31.2% | 31.2% |
| sky130_fd_sc_hd__o21ai_2 | pin capacitance | 9 | 7.0% | 12.0% | 14.1% |
| sky130_fd_sc_hd__sdfxtp_1 | internal_power rise_power | 1 | 134.7% | 134.7% | 134.7% |
| sky130_fd_sc_hd__sdfxtp_1 | internal_power fall_power | 1 | 134.2% | 134.2% | 134.2% |
| sky130_fd_sc_hd__sdfxtp_1 | hidden_power | 112 | 42.7% | 689.1% | 2439.5% |
| sky130_fd_sc_hd__sdfxtp_1 | leakage_power | 32 | 86.9% | 135.0% | 204.3% |
| sky130_fd_sc_hd__sdfxtp_1 | cell_leakage_power | 1 | 85.3% | 85.3% | 85.3% |
| sky130_fd_sc_hd__sdfxtp_1 | pin capacitance | 12 | 14.2% | 17.5% | -18.5% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q cell_fall | 1 | 17.5% | 17.5% | 17.5% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q cell_rise | 1 | 12.3% | 12.3% | 12.3% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q fall_transition | 1 | 15.7% | 15.7% | 15.7% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q rise_transition | 1 | 23.6% | 23.6% | 23.6% |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising fall_constraint | 3 | 13.6% | 18.1% | 19.3% |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising rise_constraint | 3 | 16.6% | 123.3% | -149.9% |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width fall_constraint | 1 | 76.8% | 76.8% | 76.8% |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width rise_constraint | 1 | 8.4% | 8.4% | 8.4% |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising fall_constraint | 3 | 16.1% | 34.7% | 39.4% |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising rise_constraint | 3 | 67.0% | 175.5% | 202.6% |
| sky130_fd_sc_hd__sdlclkp_2 | internal_power rise_power | 1 | 118.9% | 118.9% | 118.9% |
| sky130_fd_sc_hd__sdlclkp_2 | internal_power fall_power | 1 | 84.0% | 84.0% | 84.0% |
| sky130_fd_sc_hd__sdlclkp_2 | hidden_power | 26 | 91.5% | 111.8% | -114.5% |
| sky130_fd_sc_hd__sdlclkp_2 | leakage_power | 12 | 53.7% | 69.8% | 75.1% |
| sky130_fd_sc_hd__sdlclkp_2 | cell_leakage_power | 1 | 52.8% | 52.8% | 52.8% |
| sky130_fd_sc_hd__sdlclkp_2 | pin capacitance | 9 | 13.2% | 15.3% | -15.9% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk cell_fall | 1 | 16.5% | 16.5% | 16.5% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk cell_rise | 1 | 11.4% | 11.4% | 11.4% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk fall_transition | 1 | 15.6% | 15.6% | 15.6% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk rise_transition | 1 | 28.4% | 28.4% | 28.4% |
| sky130_fd_sc_hd__sdlclkp_2 | hold_rising fall_constraint | 2 | 29.7% | 30.7% | -30.9% |
| sky130_fd_sc_hd__sdlclkp_2 | hold_rising rise_constraint | 2 | 15.6% | 19.8% | -20.8% |
| sky130_fd_sc_hd__sdlclkp_2 | min_pulse_width fall_constraint | 1 | 87.2% | 87.2% | 87.2% |
| sky130_fd_sc_hd__sdlclkp_2 | setup_rising fall_constraint | 2 | 36.6% | 37.6% | 37.9% |
| sky130_fd_sc_hd__sdlclkp_2 | setup_rising rise_constraint | 2 | 45.1% | 48.6% | 49.5% |

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst |
|---|---:|---:|---:|---:|
| cell_rise | 2652 | 35.4% | 248.8% | 9164.7% |
| cell_fall | 2652 | 14.3% | 53.7% | 5701.2% |
| rise_transition | 2652 | 28.9% | 33.9% | 60.0% |
| fall_transition | 2652 | 8.0% | 26.2% | 82.7% |
| internal_power rise_power | 4212 | 67.7% | 1328.2% | 1676.2% |
| internal_power fall_power | 4212 | 80.5% | 372.7% | 1289.9% |

![compare_sky130_ff_n40C_1v95_by_arc_type](compare_sky130_ff_n40C_1v95_by_arc_type.png)
![compare_sky130_ff_n40C_1v95_by_cell](compare_sky130_ff_n40C_1v95_by_cell.png)
