## sky130 signoff-check: ours against the shipped tables

19320 points in 11 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-15, cap 1e-16, leakage 1e-11 (SI). Arcs matched on the same `when`; 19032 points of our `when` arcs that the kit does not ship are in the second table, 18 tables had no shipped counterpart at all.

| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 2496 | 12.6% | 93.6% | 194.6% | 0 | 25.0% ok | sky130_fd_sc_hd__fa_1 pin SUM related_pin B timing_type combinational table cell_rise at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| cell_fall | 2496 | 14.8% | 40.2% | -629.0% | 0 | 25.0% ok | sky130_fd_sc_hd__o21ai_2 pin Y related_pin A2 timing_type combinational table cell_fall at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| rise_transition | 2496 | 10.0% | 25.0% | -57.1% | 0 | 25.0% ok | sky130_fd_sc_hd__fa_1 pin SUM related_pin CIN timing_type combinational table rise_transition at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| fall_transition | 2496 | 11.5% | 36.5% | -63.1% | 0 | 25.0% ok | sky130_fd_sc_hd__fa_1 pin SUM related_pin CIN timing_type combinational table fall_transition at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| internal_power rise_power | 1872 | 6.6% | 35.6% | -72.9% | 0 | 35.0% ok | sky130_fd_sc_hd__inv_1 pin Y related_pin A table rise_power at input_transition=5.313e-11 total_output_net_capacitance=5e-16 |
| internal_power fall_power | 1872 | 7.5% | 70.7% | -714.8% | 67 | 35.0% ok | sky130_fd_sc_hd__buf_1 pin X related_pin A table fall_power at input_transition=1.5e-09 total_output_net_capacitance=8.063e-15 |
| hidden_power | 1372 | 90.2% | 305.1% | 1505.2% | 142 |  | sky130_fd_sc_hd__sdfxtp_1 pin SCE when "!CLK&!D&SCD&!Q" table rise_power at input_transition=1.5e-09 |
| leakage_power | 78 | 467.8% | 620.4% | 697.3% | 66 |  | sky130_fd_sc_hd__sdfxtp_1 when "!CLK&D&!SCD&SCE&!Q" table leakage_power |
| cell_leakage_power | 11 | 287.3% | 507.4% | 607.1% | 10 |  | sky130_fd_sc_hd__sdfxtp_1 table cell_leakage_power |
| pin capacitance | 78 | 24.9% | 38.6% | -44.5% | 0 |  | sky130_fd_sc_hd__fa_1 pin B table rise_capacitance |
| clock_to_gclk cell_fall | 312 | 10.8% | 18.9% | -30.1% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk cell_rise | 312 | 14.5% | 25.7% | -35.3% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table cell_rise at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| clock_to_gclk fall_transition | 312 | 10.4% | 23.1% | -38.9% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_gclk rise_transition | 312 | 7.5% | 22.0% | -35.8% | 0 |  | sky130_fd_sc_hd__dlclkp_1 pin GCLK related_pin CLK timing_type combinational table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_q cell_fall | 312 | 37.7% | 44.0% | -49.6% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_fall at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| clock_to_q cell_rise | 312 | 29.5% | 39.1% | -45.2% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_rise at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| clock_to_q fall_transition | 312 | 15.4% | 32.3% | -38.2% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK timing_type rising_edge table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| clock_to_q rise_transition | 312 | 13.9% | 31.5% | -38.3% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin Q related_pin CLK timing_type rising_edge table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q cell_fall | 156 | 15.0% | 24.8% | -28.9% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table cell_fall at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q cell_rise | 156 | 22.9% | 33.4% | -40.3% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table cell_rise at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| d_to_q fall_transition | 156 | 14.5% | 29.9% | -34.8% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| d_to_q rise_transition | 156 | 12.6% | 30.6% | -37.3% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin D timing_type combinational table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q cell_fall | 156 | 34.4% | 42.0% | -48.7% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table cell_fall at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| enable_to_q cell_rise | 156 | 25.7% | 35.6% | -41.8% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table cell_rise at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| enable_to_q fall_transition | 156 | 14.8% | 30.8% | -36.2% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table fall_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| enable_to_q rise_transition | 156 | 12.6% | 30.3% | -36.4% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin Q related_pin GATE timing_type rising_edge table rise_transition at input_transition=1e-11 total_output_net_capacitance=5e-16 |
| hold_falling fall_constraint | 9 | 10.2% | 204.3% | -722.8% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type hold_falling table fall_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1.5e-09 |
| hold_falling rise_constraint | 9 | 44.9% | 360.5% | 1345.3% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type hold_falling table rise_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1e-11 |
| hold_rising fall_constraint | 63 | 20.9% | 154.9% | -3221.7% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin SCD related_pin CLK timing_type hold_rising table fall_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1e-11 |
| hold_rising rise_constraint | 63 | 32.1% | 305.4% | -2774.7% | 0 |  | sky130_fd_sc_hd__sdlclkp_2 pin GATE related_pin CLK timing_type hold_rising table rise_constraint at related_pin_transition=5e-10 constrained_pin_transition=1e-11 |
| min_pulse_width fall_constraint | 12 | 0.0% | 36.4% | -40.3% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint at related_pin_transition=1e-11 |
| min_pulse_width rise_constraint | 9 | 0.0% | 69.4% | -71.6% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin GATE related_pin GATE timing_type min_pulse_width table rise_constraint at related_pin_transition=1e-11 |
| setup_falling fall_constraint | 9 | 6.1% | 33.7% | 118.6% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table fall_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1.5e-09 |
| setup_falling rise_constraint | 9 | 44.0% | 61.3% | -74.7% | 0 |  | sky130_fd_sc_hd__dlxtp_1 pin D related_pin GATE timing_type setup_falling table rise_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1.5e-09 |
| setup_rising fall_constraint | 63 | 20.2% | 151.7% | 2186.3% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin D related_pin CLK timing_type setup_rising table fall_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1e-11 |
| setup_rising rise_constraint | 63 | 28.8% | 86.0% | 1154.7% | 0 |  | sky130_fd_sc_hd__sdfxtp_1 pin D related_pin CLK timing_type setup_rising table rise_constraint at related_pin_transition=1.5e-09 constrained_pin_transition=1e-11 |

Per cell (median / p90 / worst of |error|):

| cell | arc type | count | median | p90 | worst |
|---|---|---:|---:|---:|---:|
| sky130_fd_sc_hd__buf_1 | cell_rise | 156 | 14.3% | 31.4% | -51.2% |
| sky130_fd_sc_hd__buf_1 | cell_fall | 156 | 4.5% | 15.7% | -24.8% |
| sky130_fd_sc_hd__buf_1 | rise_transition | 156 | 14.5% | 21.3% | -32.1% |
| sky130_fd_sc_hd__buf_1 | fall_transition | 156 | 11.5% | 24.3% | -37.1% |
| sky130_fd_sc_hd__buf_1 | internal_power rise_power | 156 | 1.6% | 8.7% | 11.8% |
| sky130_fd_sc_hd__buf_1 | internal_power fall_power | 156 | 60.5% | 187.2% | -714.8% |
| sky130_fd_sc_hd__buf_1 | leakage_power | 2 | 80.8% | 80.8% | 80.8% |
| sky130_fd_sc_hd__buf_1 | cell_leakage_power | 1 | 80.8% | 80.8% | 80.8% |
| sky130_fd_sc_hd__buf_1 | pin capacitance | 3 | 22.0% | 24.4% | -25.1% |
| sky130_fd_sc_hd__dfxtp_1 | internal_power rise_power | 156 | 9.4% | 19.8% | 23.4% |
| sky130_fd_sc_hd__dfxtp_1 | internal_power fall_power | 156 | 12.4% | 21.6% | 41.7% |
| sky130_fd_sc_hd__dfxtp_1 | hidden_power | 84 | 66.0% | 970.2% | 1000.7% |
| sky130_fd_sc_hd__dfxtp_1 | leakage_power | 8 | 510.4% | 542.8% | 554.5% |
| sky130_fd_sc_hd__dfxtp_1 | cell_leakage_power | 1 | 507.4% | 507.4% | 507.4% |
| sky130_fd_sc_hd__dfxtp_1 | pin capacitance | 6 | 31.9% | 35.1% | -35.2% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q cell_fall | 156 | 37.6% | 43.8% | -49.5% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q cell_rise | 156 | 29.4% | 39.1% | -45.2% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q fall_transition | 156 | 15.1% | 31.1% | -36.7% |
| sky130_fd_sc_hd__dfxtp_1 | clock_to_q rise_transition | 156 | 13.9% | 30.6% | -37.2% |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising fall_constraint | 9 | 19.2% | 94.5% | -166.2% |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising rise_constraint | 9 | 41.9% | 176.7% | -186.8% |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width fall_constraint | 3 | 0.0% | 31.0% | -38.7% |
| sky130_fd_sc_hd__dfxtp_1 | min_pulse_width rise_constraint | 3 | 0.0% | 55.1% | -68.9% |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising fall_constraint | 9 | 15.8% | 132.8% | 244.6% |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising rise_constraint | 9 | 40.1% | 160.3% | 194.7% |
| sky130_fd_sc_hd__dlclkp_1 | internal_power rise_power | 156 | 12.7% | 25.3% | 31.4% |
| sky130_fd_sc_hd__dlclkp_1 | internal_power fall_power | 156 | 63.9% | 160.8% | 534.9% |
| sky130_fd_sc_hd__dlclkp_1 | hidden_power | 56 | 83.7% | 101.4% | -101.7% |
| sky130_fd_sc_hd__dlclkp_1 | cell_leakage_power | 1 | 306.0% | 306.0% | 306.0% |
| sky130_fd_sc_hd__dlclkp_1 | pin capacitance | 6 | 32.4% | 37.8% | -38.9% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk cell_fall | 156 | 13.5% | 22.9% | -30.1% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk cell_rise | 156 | 16.7% | 28.3% | -35.3% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk fall_transition | 156 | 16.5% | 29.5% | -38.9% |
| sky130_fd_sc_hd__dlclkp_1 | clock_to_gclk rise_transition | 156 | 7.7% | 25.1% | -35.8% |
| sky130_fd_sc_hd__dlclkp_1 | hold_rising fall_constraint | 9 | 21.1% | 163.5% | -164.2% |
| sky130_fd_sc_hd__dlclkp_1 | hold_rising rise_constraint | 9 | 32.1% | 233.9% | -391.6% |
| sky130_fd_sc_hd__dlclkp_1 | min_pulse_width fall_constraint | 3 | 0.0% | 12.4% | 15.5% |
| sky130_fd_sc_hd__dlclkp_1 | setup_rising fall_constraint | 9 | 22.8% | 167.1% | 181.9% |
| sky130_fd_sc_hd__dlclkp_1 | setup_rising rise_constraint | 9 | 23.3% | 95.7% | 121.5% |
| sky130_fd_sc_hd__dlxtp_1 | internal_power rise_power | 312 | 1.8% | 12.8% | -14.9% |
| sky130_fd_sc_hd__dlxtp_1 | internal_power fall_power | 312 | 2.3% | 19.2% | -54.4% |
| sky130_fd_sc_hd__dlxtp_1 | hidden_power | 56 | 50.7% | 67.4% | -68.1% |
| sky130_fd_sc_hd__dlxtp_1 | leakage_power | 6 | 288.2% | 306.1% | 311.5% |
| sky130_fd_sc_hd__dlxtp_1 | cell_leakage_power | 1 | 287.3% | 287.3% | 287.3% |
| sky130_fd_sc_hd__dlxtp_1 | pin capacitance | 6 | 24.5% | 27.5% | -28.0% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q cell_fall | 156 | 15.0% | 24.8% | -28.9% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q cell_rise | 156 | 22.9% | 33.4% | -40.3% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q fall_transition | 156 | 14.5% | 29.9% | -34.8% |
| sky130_fd_sc_hd__dlxtp_1 | d_to_q rise_transition | 156 | 12.6% | 30.6% | -37.3% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q cell_fall | 156 | 34.4% | 42.0% | -48.7% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q cell_rise | 156 | 25.7% | 35.6% | -41.8% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q fall_transition | 156 | 14.8% | 30.8% | -36.2% |
| sky130_fd_sc_hd__dlxtp_1 | enable_to_q rise_transition | 156 | 12.6% | 30.3% | -36.4% |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling fall_constraint | 9 | 10.2% | 204.3% | -722.8% |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling rise_constraint | 9 | 44.9% | 360.5% | 1345.3% |
| sky130_fd_sc_hd__dlxtp_1 | min_pulse_width rise_constraint | 3 | 0.0% | 57.2% | -71.6% |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling fall_constraint | 9 | 6.1% | 33.7% | 118.6% |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling rise_constraint | 9 | 44.0% | 61.3% | -74.7% |
| sky130_fd_sc_hd__fa_1 | cell_rise | 936 | 31.4% | 141.3% | 194.6% |
| sky130_fd_sc_hd__fa_1 | cell_fall | 936 | 29.1% | 45.5% | -58.4% |
| sky130_fd_sc_hd__fa_1 | rise_transition | 936 | 10.2% | 31.7% | -57.1% |
| sky130_fd_sc_hd__fa_1 | fall_transition | 936 | 20.5% | 48.7% | -63.1% |
| sky130_fd_sc_hd__fa_1 | leakage_power | 8 | 290.1% | 350.7% | 399.6% |
| sky130_fd_sc_hd__fa_1 | cell_leakage_power | 1 | 298.7% | 298.7% | 298.7% |
| sky130_fd_sc_hd__fa_1 | pin capacitance | 9 | 41.4% | 43.4% | -44.5% |
| sky130_fd_sc_hd__inv_1 | cell_rise | 156 | 21.6% | 30.0% | 35.4% |
| sky130_fd_sc_hd__inv_1 | cell_fall | 156 | 9.3% | 69.4% | -298.0% |
| sky130_fd_sc_hd__inv_1 | rise_transition | 156 | 13.9% | 29.1% | 29.9% |
| sky130_fd_sc_hd__inv_1 | fall_transition | 156 | 5.7% | 15.4% | -42.1% |
| sky130_fd_sc_hd__inv_1 | internal_power rise_power | 156 | 24.7% | 63.9% | -72.9% |
| sky130_fd_sc_hd__inv_1 | internal_power fall_power | 156 | 15.7% | 112.8% | 206.0% |
| sky130_fd_sc_hd__inv_1 | leakage_power | 2 | 37.8% | 41.9% | -43.0% |
| sky130_fd_sc_hd__inv_1 | cell_leakage_power | 1 | 6.1% | 6.1% | -6.1% |
| sky130_fd_sc_hd__inv_1 | pin capacitance | 3 | 10.7% | 13.4% | -14.0% |
| sky130_fd_sc_hd__mux2_4 | cell_rise | 468 | 7.0% | 14.3% | -20.2% |
| sky130_fd_sc_hd__mux2_4 | cell_fall | 468 | 9.2% | 17.0% | -24.0% |
| sky130_fd_sc_hd__mux2_4 | rise_transition | 468 | 10.1% | 21.3% | -26.5% |
| sky130_fd_sc_hd__mux2_4 | fall_transition | 468 | 13.2% | 20.7% | -24.7% |
| sky130_fd_sc_hd__mux2_4 | hidden_power | 84 | 94.0% | 319.4% | 580.7% |
| sky130_fd_sc_hd__mux2_4 | leakage_power | 8 | 251.8% | 322.1% | 327.7% |
| sky130_fd_sc_hd__mux2_4 | cell_leakage_power | 1 | 265.5% | 265.5% | 265.5% |
| sky130_fd_sc_hd__mux2_4 | pin capacitance | 9 | 14.6% | 22.1% | -24.6% |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 312 | 11.7% | 17.8% | 19.5% |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 312 | 5.1% | 32.6% | -182.5% |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 312 | 10.2% | 19.3% | -21.4% |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 312 | 4.7% | 11.3% | -27.9% |
| sky130_fd_sc_hd__nand2_1 | internal_power rise_power | 312 | 8.3% | 33.2% | -40.3% |
| sky130_fd_sc_hd__nand2_1 | internal_power fall_power | 312 | 1.5% | 53.1% | -149.2% |
| sky130_fd_sc_hd__nand2_1 | hidden_power | 28 | 80.4% | 92.9% | 92.9% |
| sky130_fd_sc_hd__nand2_1 | leakage_power | 4 | 36.6% | 70.0% | 82.9% |
| sky130_fd_sc_hd__nand2_1 | cell_leakage_power | 1 | 47.0% | 47.0% | 47.0% |
| sky130_fd_sc_hd__nand2_1 | pin capacitance | 6 | 12.3% | 15.1% | -16.8% |
| sky130_fd_sc_hd__o21ai_2 | cell_rise | 468 | 4.4% | 15.5% | -27.8% |
| sky130_fd_sc_hd__o21ai_2 | cell_fall | 468 | 5.7% | 21.1% | -629.0% |
| sky130_fd_sc_hd__o21ai_2 | rise_transition | 468 | 5.9% | 17.9% | -28.3% |
| sky130_fd_sc_hd__o21ai_2 | fall_transition | 468 | 5.2% | 16.4% | -33.4% |
| sky130_fd_sc_hd__o21ai_2 | internal_power rise_power | 312 | 23.9% | 43.1% | -46.1% |
| sky130_fd_sc_hd__o21ai_2 | internal_power fall_power | 312 | 9.3% | 36.9% | 136.6% |
| sky130_fd_sc_hd__o21ai_2 | hidden_power | 98 | 93.6% | 121.7% | 121.8% |
| sky130_fd_sc_hd__o21ai_2 | leakage_power | 8 | 129.5% | 215.9% | 232.8% |
| sky130_fd_sc_hd__o21ai_2 | cell_leakage_power | 1 | 136.2% | 136.2% | 136.2% |
| sky130_fd_sc_hd__o21ai_2 | pin capacitance | 9 | 9.1% | 18.6% | -21.4% |
| sky130_fd_sc_hd__sdfxtp_1 | internal_power rise_power | 156 | 5.9% | 13.2% | 16.3% |
| sky130_fd_sc_hd__sdfxtp_1 | internal_power fall_power | 156 | 12.1% | 21.3% | 41.2% |
| sky130_fd_sc_hd__sdfxtp_1 | hidden_power | 784 | 90.7% | 527.6% | 1505.2% |
| sky130_fd_sc_hd__sdfxtp_1 | leakage_power | 32 | 604.7% | 650.9% | 697.3% |
| sky130_fd_sc_hd__sdfxtp_1 | cell_leakage_power | 1 | 607.1% | 607.1% | 607.1% |
| sky130_fd_sc_hd__sdfxtp_1 | pin capacitance | 12 | 28.5% | 37.1% | -38.6% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q cell_fall | 156 | 37.7% | 43.9% | -49.6% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q cell_rise | 156 | 29.7% | 39.2% | -45.2% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q fall_transition | 156 | 15.7% | 32.9% | -38.2% |
| sky130_fd_sc_hd__sdfxtp_1 | clock_to_q rise_transition | 156 | 13.9% | 31.7% | -38.3% |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising fall_constraint | 27 | 22.8% | 98.3% | -3221.7% |
| sky130_fd_sc_hd__sdfxtp_1 | hold_rising rise_constraint | 27 | 32.3% | 234.9% | -1014.0% |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width fall_constraint | 3 | 0.0% | 32.2% | -40.3% |
| sky130_fd_sc_hd__sdfxtp_1 | min_pulse_width rise_constraint | 3 | 0.0% | 54.9% | -68.7% |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising fall_constraint | 27 | 21.9% | 68.1% | 2186.3% |
| sky130_fd_sc_hd__sdfxtp_1 | setup_rising rise_constraint | 27 | 30.4% | 57.4% | 1154.7% |
| sky130_fd_sc_hd__sdlclkp_2 | internal_power rise_power | 156 | 13.5% | 29.7% | 34.6% |
| sky130_fd_sc_hd__sdlclkp_2 | internal_power fall_power | 156 | 23.3% | 58.8% | 225.2% |
| sky130_fd_sc_hd__sdlclkp_2 | hidden_power | 182 | 92.7% | 102.0% | -102.2% |
| sky130_fd_sc_hd__sdlclkp_2 | cell_leakage_power | 1 | 437.2% | 437.2% | 437.2% |
| sky130_fd_sc_hd__sdlclkp_2 | pin capacitance | 9 | 28.2% | 32.1% | -35.5% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk cell_fall | 156 | 8.7% | 17.2% | -22.1% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk cell_rise | 156 | 13.7% | 20.1% | -24.7% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk fall_transition | 156 | 9.1% | 19.6% | -24.3% |
| sky130_fd_sc_hd__sdlclkp_2 | clock_to_gclk rise_transition | 156 | 6.1% | 17.8% | -25.5% |
| sky130_fd_sc_hd__sdlclkp_2 | hold_rising fall_constraint | 18 | 18.3% | 98.8% | -262.5% |
| sky130_fd_sc_hd__sdlclkp_2 | hold_rising rise_constraint | 18 | 30.5% | 855.1% | -2774.7% |
| sky130_fd_sc_hd__sdlclkp_2 | min_pulse_width fall_constraint | 3 | 0.0% | 3.6% | -4.5% |
| sky130_fd_sc_hd__sdlclkp_2 | setup_rising fall_constraint | 18 | 14.9% | 74.2% | 195.4% |
| sky130_fd_sc_hd__sdlclkp_2 | setup_rising rise_constraint | 18 | 27.8% | 41.2% | 72.8% |

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst |
|---|---:|---:|---:|---:|
| cell_rise | 2652 | 12.9% | 71.3% | 185.8% |
| cell_fall | 2652 | 26.5% | 48.5% | -194.0% |
| rise_transition | 2652 | 10.2% | 33.3% | -58.2% |
| fall_transition | 2652 | 17.4% | 44.5% | -69.6% |
| internal_power rise_power | 4212 | 50.9% | 530.4% | 902.4% |
| internal_power fall_power | 4212 | 44.8% | 215.2% | -1073.0% |

Without a shipped counterpart: sky130_fd_sc_hd__dlclkp_1 when "!CLK&!GATE&!GCLK" table leakage_power; sky130_fd_sc_hd__dlclkp_1 when "!CLK&GATE&!GCLK" table leakage_power; sky130_fd_sc_hd__dlclkp_1 when "CLK&!GATE&!GCLK" table leakage_power; sky130_fd_sc_hd__dlclkp_1 when "CLK&!GATE&GCLK" table leakage_power; sky130_fd_sc_hd__dlclkp_1 when "CLK&GATE&!GCLK" table leakage_power; sky130_fd_sc_hd__dlclkp_1 when "CLK&GATE&GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "!CLK&!GATE&!SCE&!GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "!CLK&!GATE&SCE&!GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "!CLK&GATE&!SCE&!GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "!CLK&GATE&SCE&!GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "CLK&!GATE&!SCE&!GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "CLK&!GATE&!SCE&GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "CLK&!GATE&SCE&!GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "CLK&!GATE&SCE&GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "CLK&GATE&!SCE&!GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "CLK&GATE&!SCE&GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "CLK&GATE&SCE&!GCLK" table leakage_power; sky130_fd_sc_hd__sdlclkp_2 when "CLK&GATE&SCE&GCLK" table leakage_power

![compare_sky130_by_arc_type](compare_sky130_by_arc_type.png)
![compare_sky130_by_cell](compare_sky130_by_cell.png)
