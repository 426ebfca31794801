## sg13g2 signoff-check: ours against the shipped tables

9983 points in 9 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-15, cap 1e-16, leakage 1e-11 (SI). Arcs matched on the same `when`; 2090 points of our `when` arcs that the kit does not ship are in the second table, 158 tables had no shipped counterpart at all.

| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 936 | 2.6% | 10.2% | 36.0% | 0 | 25.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| cell_fall | 936 | 3.2% | 11.6% | 25.3% | 0 | 25.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| rise_transition | 936 | 2.4% | 10.8% | -61.9% | 0 | 25.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table rise_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| fall_transition | 936 | 3.0% | 13.6% | -59.8% | 0 | 25.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table fall_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| internal_power rise_power | 1368 | 20.5% | 80.5% | 175.8% | 0 | 35.0% ok | sg13g2_nand2_1 pin Y related_pin B table rise_power at input_transition=3.294e-10 total_output_net_capacitance=3e-13 |
| internal_power fall_power | 1440 | 14.0% | 82.6% | 134.9% | 0 | 35.0% ok | sg13g2_slgcp_1 pin GCLK related_pin CLK table fall_power at input_transition=1.86e-11 total_output_net_capacitance=3e-13 |
| hidden_power | 252 | 41.0% | 99.6% | -101.0% | 12 |  | sg13g2_slgcp_1 pin SCE when "CLK&GATE&!GCLK" table rise_power at input_transition=3.294e-10 |
| leakage_power | 66 | 15.9% | 34.4% | -77.4% | 0 |  | sg13g2_a21oi_1 when "A1&A2&B1" table leakage_power |
| cell_leakage_power | 9 | 19.0% | 29.1% | -33.8% | 0 |  | sg13g2_a21oi_1 table cell_leakage_power |
| pin capacitance | 72 | 22.5% | 32.9% | 91.0% | 0 |  | sg13g2_dlhq_1 pin GATE table fall_capacitance |
| clear cell_fall | 216 | 6.3% | 14.3% | -23.2% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin RESET_B timing_type clear table cell_fall at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| clear fall_transition | 216 | 1.1% | 5.4% | 21.4% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin SET_B timing_type clear table fall_transition at input_transition=2.507e-09 total_output_net_capacitance=3.9e-14 |
| clock_to_gclk cell_fall | 72 | 1.3% | 3.8% | 7.0% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table cell_fall at input_transition=2.507e-09 total_output_net_capacitance=8.181e-15 |
| clock_to_gclk cell_rise | 72 | 2.1% | 5.0% | 8.9% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table cell_rise at input_transition=2.507e-09 total_output_net_capacitance=8.181e-15 |
| clock_to_gclk fall_transition | 72 | 1.2% | 5.4% | -8.2% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table fall_transition at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| clock_to_gclk rise_transition | 72 | 0.9% | 4.4% | -7.0% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table rise_transition at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| clock_to_q cell_fall | 216 | 4.8% | 6.9% | -9.3% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin CLK timing_type rising_edge table cell_fall at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| clock_to_q cell_rise | 216 | 3.9% | 6.9% | -8.6% | 0 |  | sg13g2_sdfbbp_1 pin Q related_pin CLK timing_type rising_edge table cell_rise at input_transition=9.66e-11 total_output_net_capacitance=2.86e-15 |
| clock_to_q fall_transition | 216 | 1.5% | 3.9% | 5.0% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin CLK timing_type rising_edge table fall_transition at input_transition=9.66e-11 total_output_net_capacitance=8.181e-15 |
| clock_to_q rise_transition | 216 | 1.1% | 5.3% | -7.0% | 0 |  | sg13g2_sdfbbp_1 pin Q related_pin CLK timing_type rising_edge table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=8.181e-15 |
| d_to_q cell_fall | 72 | 3.9% | 6.0% | -7.4% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q cell_rise | 72 | 2.3% | 4.5% | -5.7% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table cell_rise at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| d_to_q fall_transition | 72 | 0.4% | 4.9% | -7.5% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q rise_transition | 72 | 0.8% | 5.5% | -6.8% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| enable_to_q cell_fall | 72 | 2.7% | 5.4% | -6.7% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q cell_rise | 72 | 1.4% | 3.0% | -4.3% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table cell_rise at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| enable_to_q fall_transition | 72 | 0.5% | 4.2% | -6.3% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q rise_transition | 72 | 0.7% | 5.3% | -6.9% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table rise_transition at input_transition=2.507e-09 total_output_net_capacitance=2.86e-15 |
| hold_falling fall_constraint | 16 | 1.7% | 3.5% | -14.0% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type hold_falling table fall_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=1.263e-09 |
| hold_falling rise_constraint | 16 | 2.3% | 5.0% | -15.0% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type hold_falling table rise_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=1.86e-11 |
| hold_rising fall_constraint | 96 | 9.7% | 68.7% | -1019.3% | 0 |  | sg13g2_slgcp_1 pin SCE related_pin CLK timing_type hold_rising table fall_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=5.164e-10 |
| hold_rising rise_constraint | 96 | 18.2% | 99.2% | 1451.5% | 0 |  | sg13g2_sdfbbp_1 pin SCE related_pin CLK timing_type hold_rising table rise_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=1.86e-11 |
| min_pulse_width fall_constraint | 24 | 1.0% | 9.0% | 38.6% | 0 |  | sg13g2_sdfbbp_1 pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint at related_pin_transition=1.86e-11 |
| min_pulse_width rise_constraint | 16 | 1.0% | 33.5% | -75.3% | 0 |  | sg13g2_slgcp_1 pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint at related_pin_transition=1.86e-11 |
| preset cell_rise | 144 | 3.9% | 7.7% | -10.9% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin RESET_B timing_type preset table cell_rise at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| preset rise_transition | 144 | 1.3% | 5.8% | -12.4% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin RESET_B timing_type preset table rise_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| recovery_rising rise_constraint | 48 | 5.4% | 23.2% | 613.3% | 0 |  | sg13g2_sdfbbp_1 pin SET_B related_pin CLK timing_type recovery_rising table rise_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=1.263e-09 |
| removal_rising rise_constraint | 48 | 5.1% | 34.7% | -141.2% | 0 |  | sg13g2_dfrbpq_1 pin RESET_B related_pin CLK timing_type removal_rising table rise_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=1.86e-11 |
| setup_falling fall_constraint | 16 | 1.6% | 9.6% | -32.9% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type setup_falling table fall_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=2.507e-09 |
| setup_falling rise_constraint | 16 | 5.9% | 31.7% | 65.9% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type setup_falling table rise_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=1.86e-11 |
| setup_rising fall_constraint | 96 | 5.9% | 43.8% | 375.9% | 0 |  | sg13g2_sdfbbp_1 pin SCE related_pin CLK timing_type setup_rising table fall_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=5.164e-10 |
| setup_rising rise_constraint | 96 | 9.5% | 58.5% | -256.0% | 0 |  | sg13g2_sdfbbp_1 pin SCE related_pin CLK timing_type setup_rising table rise_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=1.86e-11 |

Per cell (median / p90 / worst of |error|):

| cell | arc type | count | median | p90 | worst |
|---|---|---:|---:|---:|---:|
| sg13g2_a21oi_1 | cell_rise | 360 | 2.6% | 9.0% | 16.9% |
| sg13g2_a21oi_1 | cell_fall | 360 | 5.0% | 11.8% | 20.8% |
| sg13g2_a21oi_1 | rise_transition | 360 | 2.8% | 8.7% | -11.7% |
| sg13g2_a21oi_1 | fall_transition | 360 | 5.1% | 14.8% | -19.0% |
| sg13g2_a21oi_1 | internal_power rise_power | 360 | 9.6% | 42.8% | 66.0% |
| sg13g2_a21oi_1 | internal_power fall_power | 360 | 10.7% | 36.1% | 59.3% |
| sg13g2_a21oi_1 | leakage_power | 8 | 33.1% | 52.0% | -77.4% |
| sg13g2_a21oi_1 | cell_leakage_power | 1 | 33.8% | 33.8% | -33.8% |
| sg13g2_a21oi_1 | pin capacitance | 9 | 20.1% | 30.9% | 33.4% |
| sg13g2_buf_1 | cell_rise | 72 | 1.9% | 5.5% | -9.2% |
| sg13g2_buf_1 | cell_fall | 72 | 1.8% | 3.9% | -6.2% |
| sg13g2_buf_1 | rise_transition | 72 | 1.3% | 8.2% | -10.8% |
| sg13g2_buf_1 | fall_transition | 72 | 1.8% | 6.6% | -9.2% |
| sg13g2_buf_1 | internal_power rise_power | 72 | 2.0% | 4.2% | 10.6% |
| sg13g2_buf_1 | internal_power fall_power | 72 | 1.7% | 3.4% | -9.5% |
| sg13g2_buf_1 | leakage_power | 2 | 13.3% | 19.9% | -21.5% |
| sg13g2_buf_1 | cell_leakage_power | 1 | 13.0% | 13.0% | -13.0% |
| sg13g2_buf_1 | pin capacitance | 3 | 23.6% | 24.8% | 25.2% |
| sg13g2_dfrbpq_1 | internal_power rise_power | 72 | 3.4% | 4.2% | -4.6% |
| sg13g2_dfrbpq_1 | internal_power fall_power | 144 | 5.2% | 9.6% | -13.2% |
| sg13g2_dfrbpq_1 | hidden_power | 84 | 41.9% | 88.0% | -92.5% |
| sg13g2_dfrbpq_1 | leakage_power | 12 | 14.3% | 19.5% | -19.9% |
| sg13g2_dfrbpq_1 | cell_leakage_power | 1 | 14.8% | 14.8% | -14.8% |
| sg13g2_dfrbpq_1 | pin capacitance | 9 | 22.9% | 37.8% | 47.7% |
| sg13g2_dfrbpq_1 | clear cell_fall | 72 | 10.9% | 20.1% | -23.2% |
| sg13g2_dfrbpq_1 | clear fall_transition | 72 | 0.9% | 4.3% | 8.2% |
| sg13g2_dfrbpq_1 | clock_to_q cell_fall | 72 | 3.6% | 7.0% | -8.7% |
| sg13g2_dfrbpq_1 | clock_to_q cell_rise | 72 | 2.6% | 5.6% | -7.3% |
| sg13g2_dfrbpq_1 | clock_to_q fall_transition | 72 | 1.1% | 3.7% | -4.4% |
| sg13g2_dfrbpq_1 | clock_to_q rise_transition | 72 | 0.8% | 5.6% | -7.0% |
| sg13g2_dfrbpq_1 | hold_rising fall_constraint | 16 | 8.7% | 27.2% | 40.7% |
| sg13g2_dfrbpq_1 | hold_rising rise_constraint | 16 | 3.0% | 16.4% | 23.7% |
| sg13g2_dfrbpq_1 | min_pulse_width fall_constraint | 8 | 1.0% | 16.1% | -25.9% |
| sg13g2_dfrbpq_1 | min_pulse_width rise_constraint | 4 | 1.0% | 25.7% | -36.3% |
| sg13g2_dfrbpq_1 | recovery_rising rise_constraint | 16 | 4.9% | 10.7% | 15.9% |
| sg13g2_dfrbpq_1 | removal_rising rise_constraint | 16 | 3.0% | 7.1% | -141.2% |
| sg13g2_dfrbpq_1 | setup_rising fall_constraint | 16 | 1.1% | 14.9% | 42.0% |
| sg13g2_dfrbpq_1 | setup_rising rise_constraint | 16 | 4.5% | 12.3% | 250.8% |
| sg13g2_dlhq_1 | internal_power rise_power | 144 | 59.4% | 84.8% | 122.4% |
| sg13g2_dlhq_1 | internal_power fall_power | 144 | 49.2% | 69.1% | 105.6% |
| sg13g2_dlhq_1 | hidden_power | 42 | 9.7% | 48.9% | -54.4% |
| sg13g2_dlhq_1 | leakage_power | 6 | 10.2% | 14.7% | -17.3% |
| sg13g2_dlhq_1 | cell_leakage_power | 1 | 10.5% | 10.5% | -10.5% |
| sg13g2_dlhq_1 | pin capacitance | 6 | 24.5% | 66.0% | 91.0% |
| sg13g2_dlhq_1 | d_to_q cell_fall | 72 | 3.9% | 6.0% | -7.4% |
| sg13g2_dlhq_1 | d_to_q cell_rise | 72 | 2.3% | 4.5% | -5.7% |
| sg13g2_dlhq_1 | d_to_q fall_transition | 72 | 0.4% | 4.9% | -7.5% |
| sg13g2_dlhq_1 | d_to_q rise_transition | 72 | 0.8% | 5.5% | -6.8% |
| sg13g2_dlhq_1 | enable_to_q cell_fall | 72 | 2.7% | 5.4% | -6.7% |
| sg13g2_dlhq_1 | enable_to_q cell_rise | 72 | 1.4% | 3.0% | -4.3% |
| sg13g2_dlhq_1 | enable_to_q fall_transition | 72 | 0.5% | 4.2% | -6.3% |
| sg13g2_dlhq_1 | enable_to_q rise_transition | 72 | 0.7% | 5.3% | -6.9% |
| sg13g2_dlhq_1 | hold_falling fall_constraint | 16 | 1.7% | 3.5% | -14.0% |
| sg13g2_dlhq_1 | hold_falling rise_constraint | 16 | 2.3% | 5.0% | -15.0% |
| sg13g2_dlhq_1 | min_pulse_width rise_constraint | 4 | 1.0% | 21.7% | -30.6% |
| sg13g2_dlhq_1 | setup_falling fall_constraint | 16 | 1.6% | 9.6% | -32.9% |
| sg13g2_dlhq_1 | setup_falling rise_constraint | 16 | 5.9% | 31.7% | 65.9% |
| sg13g2_inv_1 | cell_rise | 72 | 4.3% | 13.5% | 19.4% |
| sg13g2_inv_1 | cell_fall | 72 | 5.6% | 13.6% | 19.9% |
| sg13g2_inv_1 | rise_transition | 72 | 4.6% | 12.6% | -13.5% |
| sg13g2_inv_1 | fall_transition | 72 | 7.0% | 16.9% | -20.4% |
| sg13g2_inv_1 | internal_power rise_power | 72 | 4.9% | 20.6% | 29.9% |
| sg13g2_inv_1 | internal_power fall_power | 72 | 5.0% | 11.4% | -17.7% |
| sg13g2_inv_1 | leakage_power | 2 | 20.5% | 31.6% | -34.4% |
| sg13g2_inv_1 | cell_leakage_power | 1 | 24.8% | 24.8% | -24.8% |
| sg13g2_inv_1 | pin capacitance | 3 | 30.7% | 32.6% | 33.0% |
| sg13g2_mux2_1 | cell_rise | 288 | 2.0% | 11.1% | 36.0% |
| sg13g2_mux2_1 | cell_fall | 288 | 1.7% | 8.5% | 25.3% |
| sg13g2_mux2_1 | rise_transition | 288 | 1.6% | 19.0% | -61.9% |
| sg13g2_mux2_1 | fall_transition | 288 | 2.0% | 9.6% | -59.8% |
| sg13g2_mux2_1 | internal_power rise_power | 144 | 42.2% | 70.2% | 111.3% |
| sg13g2_mux2_1 | internal_power fall_power | 144 | 35.3% | 68.2% | 98.5% |
| sg13g2_mux2_1 | hidden_power | 28 | 12.9% | 19.8% | -22.1% |
| sg13g2_mux2_1 | leakage_power | 8 | 21.2% | 32.2% | -38.4% |
| sg13g2_mux2_1 | cell_leakage_power | 1 | 21.1% | 21.1% | -21.1% |
| sg13g2_mux2_1 | pin capacitance | 9 | 22.1% | 27.1% | 28.6% |
| sg13g2_nand2_1 | cell_rise | 144 | 4.5% | 12.7% | 20.8% |
| sg13g2_nand2_1 | cell_fall | 144 | 3.6% | 12.3% | 18.5% |
| sg13g2_nand2_1 | rise_transition | 144 | 4.5% | 12.2% | -13.4% |
| sg13g2_nand2_1 | fall_transition | 144 | 3.9% | 10.9% | -14.7% |
| sg13g2_nand2_1 | internal_power rise_power | 144 | 38.5% | 83.1% | 175.8% |
| sg13g2_nand2_1 | internal_power fall_power | 144 | 12.1% | 20.2% | -23.7% |
| sg13g2_nand2_1 | leakage_power | 4 | 23.0% | 38.3% | -40.0% |
| sg13g2_nand2_1 | cell_leakage_power | 1 | 27.9% | 27.9% | -27.9% |
| sg13g2_nand2_1 | pin capacitance | 6 | 27.6% | 30.8% | 31.7% |
| sg13g2_sdfbbp_1 | internal_power rise_power | 288 | 29.6% | 90.8% | -94.6% |
| sg13g2_sdfbbp_1 | internal_power fall_power | 288 | 29.4% | 90.7% | -94.6% |
| sg13g2_sdfbbp_1 | leakage_power | 20 | 14.8% | 18.9% | -24.7% |
| sg13g2_sdfbbp_1 | cell_leakage_power | 1 | 19.0% | 19.0% | -19.0% |
| sg13g2_sdfbbp_1 | pin capacitance | 18 | 18.5% | 23.1% | 26.2% |
| sg13g2_sdfbbp_1 | clear cell_fall | 144 | 4.4% | 8.3% | -10.0% |
| sg13g2_sdfbbp_1 | clear fall_transition | 144 | 1.3% | 5.7% | 21.4% |
| sg13g2_sdfbbp_1 | clock_to_q cell_fall | 144 | 5.0% | 6.9% | -9.3% |
| sg13g2_sdfbbp_1 | clock_to_q cell_rise | 144 | 4.6% | 7.5% | -8.6% |
| sg13g2_sdfbbp_1 | clock_to_q fall_transition | 144 | 1.7% | 4.2% | 5.0% |
| sg13g2_sdfbbp_1 | clock_to_q rise_transition | 144 | 1.2% | 4.8% | -7.0% |
| sg13g2_sdfbbp_1 | hold_rising fall_constraint | 48 | 6.6% | 145.4% | -432.2% |
| sg13g2_sdfbbp_1 | hold_rising rise_constraint | 48 | 5.9% | 70.0% | 1451.5% |
| sg13g2_sdfbbp_1 | min_pulse_width fall_constraint | 12 | 1.0% | 2.2% | 38.6% |
| sg13g2_sdfbbp_1 | min_pulse_width rise_constraint | 4 | 1.0% | 7.5% | 10.3% |
| sg13g2_sdfbbp_1 | preset cell_rise | 144 | 3.9% | 7.7% | -10.9% |
| sg13g2_sdfbbp_1 | preset rise_transition | 144 | 1.3% | 5.8% | -12.4% |
| sg13g2_sdfbbp_1 | recovery_rising rise_constraint | 32 | 7.1% | 43.9% | 613.3% |
| sg13g2_sdfbbp_1 | removal_rising rise_constraint | 32 | 8.6% | 37.8% | -124.0% |
| sg13g2_sdfbbp_1 | setup_rising fall_constraint | 48 | 5.4% | 64.4% | 375.9% |
| sg13g2_sdfbbp_1 | setup_rising rise_constraint | 48 | 5.7% | 70.7% | -256.0% |
| sg13g2_slgcp_1 | internal_power rise_power | 72 | 77.0% | 112.0% | 116.6% |
| sg13g2_slgcp_1 | internal_power fall_power | 72 | 123.2% | 128.8% | 134.9% |
| sg13g2_slgcp_1 | hidden_power | 98 | 87.8% | 100.8% | -101.0% |
| sg13g2_slgcp_1 | leakage_power | 4 | 17.9% | 23.4% | -24.9% |
| sg13g2_slgcp_1 | cell_leakage_power | 1 | 13.7% | 13.7% | -13.7% |
| sg13g2_slgcp_1 | pin capacitance | 9 | 21.5% | 52.6% | 83.2% |
| sg13g2_slgcp_1 | clock_to_gclk cell_fall | 72 | 1.3% | 3.8% | 7.0% |
| sg13g2_slgcp_1 | clock_to_gclk cell_rise | 72 | 2.1% | 5.0% | 8.9% |
| sg13g2_slgcp_1 | clock_to_gclk fall_transition | 72 | 1.2% | 5.4% | -8.2% |
| sg13g2_slgcp_1 | clock_to_gclk rise_transition | 72 | 0.9% | 4.4% | -7.0% |
| sg13g2_slgcp_1 | hold_rising fall_constraint | 32 | 13.2% | 58.7% | -1019.3% |
| sg13g2_slgcp_1 | hold_rising rise_constraint | 32 | 24.6% | 142.5% | -1007.0% |
| sg13g2_slgcp_1 | min_pulse_width fall_constraint | 4 | 1.0% | 1.9% | -2.2% |
| sg13g2_slgcp_1 | min_pulse_width rise_constraint | 4 | 1.0% | 53.0% | -75.3% |
| sg13g2_slgcp_1 | setup_rising fall_constraint | 32 | 9.4% | 45.1% | -148.0% |
| sg13g2_slgcp_1 | setup_rising rise_constraint | 32 | 14.2% | 45.4% | -66.0% |

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst |
|---|---:|---:|---:|---:|
| cell_rise | 144 | 1.9% | 5.9% | -12.0% |
| cell_fall | 144 | 2.1% | 6.7% | 8.2% |
| rise_transition | 144 | 1.3% | 10.7% | 32.9% |
| fall_transition | 144 | 6.2% | 26.3% | -31.6% |
| internal_power rise_power | 288 | 4.4% | 12.8% | -15.4% |
| internal_power fall_power | 288 | 8.5% | 15.1% | -17.8% |
| hidden_power | 938 | 71.5% | 100.6% | 711.2% |

Without a shipped counterpart: sg13g2_a21oi_1 pin A1 when "!A2&!B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&!B1" table rise_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table rise_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table rise_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table fall_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table rise_power; sg13g2_mux2_1 pin A0 when "!A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "!A1&S" table rise_power; sg13g2_mux2_1 pin A0 when "A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "A1&S" table rise_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table rise_power; sg13g2_mux2_1 pin A1 when "A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "A0&!S" table rise_power; sg13g2_nand2_1 pin A when "!B" table fall_power; sg13g2_nand2_1 pin A when "!B" table rise_power; sg13g2_nand2_1 pin B when "!A" table fall_power; sg13g2_nand2_1 pin B when "!A" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_slgcp_1 when "!CLK&!GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "!CLK&!GATE&SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&!SCE&GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&SCE&GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&GATE&SCE&!GCLK" table leakage_power

![compare_sg13g2_by_arc_type](compare_sg13g2_by_arc_type.png)
![compare_sg13g2_by_cell](compare_sg13g2_by_cell.png)
