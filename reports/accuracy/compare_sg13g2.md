## sg13g2 signoff-check: ours against the shipped tables

10723 points in 9 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-17, cap 1e-17, leakage 1e-14 (SI), each below the quantity it guards; the median without floors and the absolute difference stand beside it. Arcs matched on the same `when`; 0 points of our `when` groups held against a kit table without `when` of the sensitisation it describes (README, 'Comparing with the kits' tables'); 1152 points of our `when` arcs that the kit does not ship are in the second table, 248 tables had no shipped counterpart at all.

| arc type | count | median | median without floors | p90 | worst | floor used | median abs diff | worst diff | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 936 | 2.6% | 2.6% | 10.2% | 36.0% | 0 | 9.05 ps | -225 ps | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| cell_fall | 936 | 3.2% | 3.2% | 11.6% | 25.3% | 0 | 8.84 ps | -220 ps | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| rise_transition | 936 | 2.4% | 2.4% | 10.8% | -61.9% | 0 | 5.2 ps | -236 ps | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table rise_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| fall_transition | 936 | 3.0% | 3.0% | 13.6% | -59.8% | 0 | 5.8 ps | -277 ps | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table fall_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| internal_power rise_power | 1584 | 8.7% | 8.7% | 70.1% | 192.8% | 0 | 0.62 fJ | -239 fJ | 15.0% ok | sg13g2_nand2_1 pin Y related_pin B table rise_power at input_transition=3.294e-10 total_output_net_capacitance=3e-13 |
| internal_power fall_power | 1656 | 9.4% | 9.4% | 58.2% | 98.5% | 0 | 0.701 fJ | -238 fJ | 15.0% ok | sg13g2_mux2_1 pin X related_pin S when "A0&!A1" table fall_power at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| hidden_power | 560 | 11.7% | 11.7% | 67.0% | -92.5% | 0 | 1.02 fJ | -28.2 fJ | 25.0% ok | sg13g2_dfrbpq_1 pin RESET_B when "CLK&D&!Q" table fall_power at input_transition=9.66e-11 |
| leakage_power | 66 | 6.1% | 6.1% | 7.5% | -15.1% | 0 | 27.5 pW | -140 pW | 25.0% ok | sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N" table leakage_power |
| cell_leakage_power | 9 | 4.9% | 4.9% | 8.0% | -11.2% | 0 | 9.55 pW | -91.4 pW | 25.0% ok | sg13g2_sdfbbp_1 table cell_leakage_power |
| pin capacitance | 72 | 20.4% | 20.4% | 32.3% | 90.6% | 0 | 0.522 fF | 1.53 fF |  | sg13g2_dlhq_1 pin GATE table fall_capacitance |
| clear cell_fall | 216 | 6.3% | 6.3% | 14.3% | -23.2% | 0 | 25.8 ps | -175 ps |  | sg13g2_dfrbpq_1 pin Q related_pin RESET_B timing_type clear table cell_fall at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| clear fall_transition | 216 | 1.1% | 1.1% | 5.4% | 21.4% | 0 | 1.86 ps | 33.4 ps |  | sg13g2_sdfbbp_1 pin Q_N related_pin SET_B timing_type clear table fall_transition at input_transition=2.507e-09 total_output_net_capacitance=3.9e-14 |
| clock_to_gclk cell_fall | 72 | 1.3% | 1.3% | 3.8% | 7.0% | 0 | 3.86 ps | 25 ps |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table cell_fall at input_transition=2.507e-09 total_output_net_capacitance=8.181e-15 |
| clock_to_gclk cell_rise | 72 | 2.1% | 2.1% | 5.0% | 8.9% | 0 | 6.16 ps | 32 ps |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table cell_rise at input_transition=2.507e-09 total_output_net_capacitance=8.181e-15 |
| clock_to_gclk fall_transition | 72 | 1.2% | 1.2% | 5.4% | -8.2% | 0 | 2.15 ps | -8.51 ps |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table fall_transition at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| clock_to_gclk rise_transition | 72 | 0.9% | 0.9% | 4.4% | -7.0% | 0 | 1.9 ps | -8.72 ps |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table rise_transition at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| clock_to_q cell_fall | 216 | 4.8% | 4.8% | 6.9% | -9.3% | 0 | 20.2 ps | -48.5 ps |  | sg13g2_sdfbbp_1 pin Q_N related_pin CLK timing_type rising_edge table cell_fall at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| clock_to_q cell_rise | 216 | 3.9% | 3.9% | 6.9% | -8.6% | 0 | 18.5 ps | -47 ps |  | sg13g2_sdfbbp_1 pin Q related_pin CLK timing_type rising_edge table cell_rise at input_transition=9.66e-11 total_output_net_capacitance=2.86e-15 |
| clock_to_q fall_transition | 216 | 1.5% | 1.5% | 3.9% | 5.0% | 0 | 2.09 ps | -14.5 ps |  | sg13g2_sdfbbp_1 pin Q_N related_pin CLK timing_type rising_edge table fall_transition at input_transition=9.66e-11 total_output_net_capacitance=8.181e-15 |
| clock_to_q rise_transition | 216 | 1.1% | 1.1% | 5.3% | -7.0% | 0 | 2.32 ps | -18.1 ps |  | sg13g2_sdfbbp_1 pin Q related_pin CLK timing_type rising_edge table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=8.181e-15 |
| d_to_q cell_fall | 72 | 3.9% | 3.9% | 6.0% | -7.4% | 0 | 14.1 ps | -19.2 ps |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q cell_rise | 72 | 2.3% | 2.3% | 4.5% | -5.7% | 0 | 10.5 ps | -17.8 ps |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table cell_rise at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| d_to_q fall_transition | 72 | 0.4% | 0.4% | 4.9% | -7.5% | 0 | 1.07 ps | -3.63 ps |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q rise_transition | 72 | 0.8% | 0.8% | 5.5% | -6.8% | 0 | 2.27 ps | -12.6 ps |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| enable_to_q cell_fall | 72 | 2.7% | 2.7% | 5.4% | -6.6% | 0 | 11.2 ps | -14.9 ps |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q cell_rise | 72 | 1.4% | 1.4% | 3.0% | -4.3% | 0 | 5.84 ps | -14.2 ps |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table cell_rise at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| enable_to_q fall_transition | 72 | 0.5% | 0.5% | 4.2% | -6.2% | 0 | 0.893 ps | -4.24 ps |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q rise_transition | 72 | 0.7% | 0.7% | 5.3% | -6.9% | 0 | 1.83 ps | -10.5 ps |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table rise_transition at input_transition=2.507e-09 total_output_net_capacitance=2.86e-15 |
| hold_falling fall_constraint | 16 | 1.8% | 1.8% | 3.4% | -15.1% | 0 | 1.27 ps | -3.23 ps |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type hold_falling table fall_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=1.263e-09 |
| hold_falling rise_constraint | 16 | 2.3% | 2.3% | 5.8% | -16.9% | 0 | 3.73 ps | -11.5 ps |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type hold_falling table rise_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=1.86e-11 |
| hold_rising fall_constraint | 96 | 11.0% | 11.0% | 68.3% | -997.1% | 0 | 13.4 ps | -174 ps |  | sg13g2_slgcp_1 pin SCE related_pin CLK timing_type hold_rising table fall_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=5.164e-10 |
| hold_rising rise_constraint | 96 | 18.6% | 18.6% | 99.5% | 1449.9% | 0 | 19.8 ps | 241 ps |  | sg13g2_sdfbbp_1 pin SCE related_pin CLK timing_type hold_rising table rise_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=1.86e-11 |
| min_pulse_width fall_constraint | 24 | 1.0% | 1.0% | 9.3% | 39.0% | 0 | 20 ps | 49.9 ps |  | sg13g2_sdfbbp_1 pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint at related_pin_transition=1.86e-11 |
| min_pulse_width rise_constraint | 16 | 1.0% | 1.0% | 33.1% | -75.5% | 0 | 20 ps | -174 ps |  | sg13g2_slgcp_1 pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint at related_pin_transition=1.86e-11 |
| preset cell_rise | 144 | 3.9% | 3.9% | 7.7% | -10.9% | 0 | 14 ps | -61.3 ps |  | sg13g2_sdfbbp_1 pin Q_N related_pin RESET_B timing_type preset table cell_rise at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| preset rise_transition | 144 | 1.3% | 1.3% | 5.8% | -12.4% | 0 | 2.82 ps | -16 ps |  | sg13g2_sdfbbp_1 pin Q_N related_pin RESET_B timing_type preset table rise_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| recovery_rising rise_constraint | 48 | 6.2% | 6.2% | 28.4% | 1169.6% | 0 | 11.3 ps | 154 ps |  | sg13g2_sdfbbp_1 pin SET_B related_pin CLK timing_type recovery_rising table rise_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=1.263e-09 |
| removal_rising rise_constraint | 48 | 6.2% | 6.2% | 39.4% | -145.5% | 0 | 11.7 ps | -41.4 ps |  | sg13g2_dfrbpq_1 pin RESET_B related_pin CLK timing_type removal_rising table rise_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=1.86e-11 |
| setup_falling fall_constraint | 16 | 1.7% | 1.7% | 7.9% | -28.4% | 0 | 1.51 ps | 8.68 ps |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type setup_falling table fall_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=2.507e-09 |
| setup_falling rise_constraint | 16 | 6.4% | 6.4% | 46.7% | 95.8% | 0 | 12.4 ps | 133 ps |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type setup_falling table rise_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=1.86e-11 |
| setup_rising fall_constraint | 96 | 6.2% | 6.2% | 50.1% | 376.0% | 0 | 13.3 ps | -141 ps |  | sg13g2_sdfbbp_1 pin SCE related_pin CLK timing_type setup_rising table fall_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=5.164e-10 |
| setup_rising rise_constraint | 96 | 11.6% | 11.6% | 57.4% | 317.4% | 0 | 20.8 ps | -229 ps |  | sg13g2_dfrbpq_1 pin D related_pin CLK timing_type setup_rising table rise_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=1.86e-11 |

Per cell (median / p90 / worst of |error|, median |difference|):

| cell | arc type | count | median | p90 | worst | median abs diff |
|---|---|---:|---:|---:|---:|---:|
| sg13g2_a21oi_1 | cell_rise | 360 | 2.6% | 9.0% | 16.9% | 11.9 ps |
| sg13g2_a21oi_1 | cell_fall | 360 | 5.0% | 11.8% | 20.8% | 12.1 ps |
| sg13g2_a21oi_1 | rise_transition | 360 | 2.8% | 8.7% | -11.7% | 8.65 ps |
| sg13g2_a21oi_1 | fall_transition | 360 | 5.1% | 14.8% | -19.0% | 8.99 ps |
| sg13g2_a21oi_1 | internal_power rise_power | 432 | 11.9% | 41.3% | 71.4% | 0.451 fJ |
| sg13g2_a21oi_1 | internal_power fall_power | 432 | 14.9% | 40.7% | 79.2% | 0.494 fJ |
| sg13g2_a21oi_1 | leakage_power | 8 | 3.6% | 6.4% | -9.1% | 3.84 pW |
| sg13g2_a21oi_1 | cell_leakage_power | 1 | 4.0% | 4.0% | -4.0% | 4.56 pW |
| sg13g2_a21oi_1 | pin capacitance | 9 | 17.3% | 30.1% | 32.4% | 0.521 fF |
| sg13g2_buf_1 | cell_rise | 72 | 1.9% | 5.5% | -9.2% | 5.33 ps |
| sg13g2_buf_1 | cell_fall | 72 | 1.8% | 3.9% | -6.2% | 4.9 ps |
| sg13g2_buf_1 | rise_transition | 72 | 1.3% | 8.2% | -10.8% | 3.29 ps |
| sg13g2_buf_1 | fall_transition | 72 | 1.8% | 6.6% | -9.2% | 3.13 ps |
| sg13g2_buf_1 | internal_power rise_power | 72 | 2.3% | 6.4% | 13.3% | 0.13 fJ |
| sg13g2_buf_1 | internal_power fall_power | 72 | 1.5% | 4.5% | 13.6% | 0.108 fJ |
| sg13g2_buf_1 | leakage_power | 2 | 5.2% | 5.4% | -5.4% | 5.75 pW |
| sg13g2_buf_1 | cell_leakage_power | 1 | 5.2% | 5.2% | -5.2% | 5.75 pW |
| sg13g2_buf_1 | pin capacitance | 3 | 23.0% | 24.0% | 24.2% | 0.52 fF |
| sg13g2_dfrbpq_1 | internal_power rise_power | 72 | 3.2% | 4.1% | -4.6% | 0.833 fJ |
| sg13g2_dfrbpq_1 | internal_power fall_power | 144 | 4.7% | 9.1% | -12.7% | 1.08 fJ |
| sg13g2_dfrbpq_1 | hidden_power | 140 | 19.0% | 87.6% | -92.5% | 0.782 fJ |
| sg13g2_dfrbpq_1 | leakage_power | 12 | 7.0% | 7.6% | -7.6% | 36.3 pW |
| sg13g2_dfrbpq_1 | cell_leakage_power | 1 | 7.1% | 7.1% | -7.1% | 36.5 pW |
| sg13g2_dfrbpq_1 | pin capacitance | 9 | 22.6% | 37.2% | 47.5% | 0.959 fF |
| sg13g2_dfrbpq_1 | clear cell_fall | 72 | 10.9% | 20.1% | -23.2% | 47.8 ps |
| sg13g2_dfrbpq_1 | clear fall_transition | 72 | 0.9% | 4.3% | 8.2% | 1.02 ps |
| sg13g2_dfrbpq_1 | clock_to_q cell_fall | 72 | 3.6% | 7.0% | -8.7% | 14.5 ps |
| sg13g2_dfrbpq_1 | clock_to_q cell_rise | 72 | 2.6% | 5.6% | -7.3% | 11.1 ps |
| sg13g2_dfrbpq_1 | clock_to_q fall_transition | 72 | 1.1% | 3.7% | -4.4% | 1.41 ps |
| sg13g2_dfrbpq_1 | clock_to_q rise_transition | 72 | 0.8% | 5.6% | -7.0% | 1.75 ps |
| sg13g2_dfrbpq_1 | hold_rising fall_constraint | 16 | 12.0% | 35.1% | 50.4% | 15.6 ps |
| sg13g2_dfrbpq_1 | hold_rising rise_constraint | 16 | 3.3% | 21.1% | 48.1% | 5.79 ps |
| sg13g2_dfrbpq_1 | min_pulse_width fall_constraint | 8 | 1.0% | 16.5% | -26.4% | 20 ps |
| sg13g2_dfrbpq_1 | min_pulse_width rise_constraint | 4 | 1.0% | 25.7% | -36.3% | 26.8 ps |
| sg13g2_dfrbpq_1 | recovery_rising rise_constraint | 16 | 5.6% | 10.7% | 24.8% | 11.7 ps |
| sg13g2_dfrbpq_1 | removal_rising rise_constraint | 16 | 3.0% | 6.4% | -145.5% | 4.73 ps |
| sg13g2_dfrbpq_1 | setup_rising fall_constraint | 16 | 1.6% | 4.0% | 44.6% | 4.26 ps |
| sg13g2_dfrbpq_1 | setup_rising rise_constraint | 16 | 5.5% | 14.3% | 317.4% | 11.6 ps |
| sg13g2_dlhq_1 | internal_power rise_power | 144 | 11.9% | 37.6% | 65.3% | 1.69 fJ |
| sg13g2_dlhq_1 | internal_power fall_power | 144 | 10.1% | 31.3% | 58.7% | 1.53 fJ |
| sg13g2_dlhq_1 | hidden_power | 42 | 9.7% | 48.9% | -54.4% | 0.507 fJ |
| sg13g2_dlhq_1 | leakage_power | 6 | 5.9% | 6.3% | -6.6% | 21.4 pW |
| sg13g2_dlhq_1 | cell_leakage_power | 1 | 5.9% | 5.9% | -5.9% | 21.7 pW |
| sg13g2_dlhq_1 | pin capacitance | 6 | 23.7% | 65.6% | 90.6% | 0.572 fF |
| sg13g2_dlhq_1 | d_to_q cell_fall | 72 | 3.9% | 6.0% | -7.4% | 14.1 ps |
| sg13g2_dlhq_1 | d_to_q cell_rise | 72 | 2.3% | 4.5% | -5.7% | 10.5 ps |
| sg13g2_dlhq_1 | d_to_q fall_transition | 72 | 0.4% | 4.9% | -7.5% | 1.07 ps |
| sg13g2_dlhq_1 | d_to_q rise_transition | 72 | 0.8% | 5.5% | -6.8% | 2.27 ps |
| sg13g2_dlhq_1 | enable_to_q cell_fall | 72 | 2.7% | 5.4% | -6.6% | 11.2 ps |
| sg13g2_dlhq_1 | enable_to_q cell_rise | 72 | 1.4% | 3.0% | -4.3% | 5.84 ps |
| sg13g2_dlhq_1 | enable_to_q fall_transition | 72 | 0.5% | 4.2% | -6.2% | 0.893 ps |
| sg13g2_dlhq_1 | enable_to_q rise_transition | 72 | 0.7% | 5.3% | -6.9% | 1.83 ps |
| sg13g2_dlhq_1 | hold_falling fall_constraint | 16 | 1.8% | 3.4% | -15.1% | 1.27 ps |
| sg13g2_dlhq_1 | hold_falling rise_constraint | 16 | 2.3% | 5.8% | -16.9% | 3.73 ps |
| sg13g2_dlhq_1 | min_pulse_width rise_constraint | 4 | 1.0% | 21.3% | -30.0% | 22 ps |
| sg13g2_dlhq_1 | setup_falling fall_constraint | 16 | 1.7% | 7.9% | -28.4% | 1.51 ps |
| sg13g2_dlhq_1 | setup_falling rise_constraint | 16 | 6.4% | 46.7% | 95.8% | 12.4 ps |
| sg13g2_inv_1 | cell_rise | 72 | 4.3% | 13.5% | 19.4% | 11.3 ps |
| sg13g2_inv_1 | cell_fall | 72 | 5.6% | 13.6% | 19.9% | 11.4 ps |
| sg13g2_inv_1 | rise_transition | 72 | 4.6% | 12.6% | -13.5% | 7.53 ps |
| sg13g2_inv_1 | fall_transition | 72 | 7.0% | 16.9% | -20.4% | 9.98 ps |
| sg13g2_inv_1 | internal_power rise_power | 72 | 6.1% | 29.4% | 44.3% | 0.171 fJ |
| sg13g2_inv_1 | internal_power fall_power | 72 | 5.0% | 20.9% | 51.3% | 0.103 fJ |
| sg13g2_inv_1 | leakage_power | 2 | 5.1% | 6.3% | -6.6% | 2.91 pW |
| sg13g2_inv_1 | cell_leakage_power | 1 | 4.6% | 4.6% | -4.6% | 2.91 pW |
| sg13g2_inv_1 | pin capacitance | 3 | 30.3% | 32.2% | 32.6% | 0.87 fF |
| sg13g2_mux2_1 | cell_rise | 288 | 2.0% | 11.1% | 36.0% | 6.75 ps |
| sg13g2_mux2_1 | cell_fall | 288 | 1.7% | 8.5% | 25.3% | 6.41 ps |
| sg13g2_mux2_1 | rise_transition | 288 | 1.6% | 19.0% | -61.9% | 3.95 ps |
| sg13g2_mux2_1 | fall_transition | 288 | 2.0% | 9.6% | -59.8% | 4.52 ps |
| sg13g2_mux2_1 | internal_power rise_power | 288 | 21.7% | 55.6% | 111.3% | 2.05 fJ |
| sg13g2_mux2_1 | internal_power fall_power | 288 | 19.4% | 55.5% | 98.5% | 2.02 fJ |
| sg13g2_mux2_1 | hidden_power | 28 | 12.9% | 19.8% | -22.1% | 0.529 fJ |
| sg13g2_mux2_1 | leakage_power | 8 | 4.8% | 5.8% | -6.2% | 12.1 pW |
| sg13g2_mux2_1 | cell_leakage_power | 1 | 4.9% | 4.9% | -4.9% | 12.1 pW |
| sg13g2_mux2_1 | pin capacitance | 9 | 14.3% | 17.7% | 17.9% | 0.398 fF |
| sg13g2_nand2_1 | cell_rise | 144 | 4.5% | 12.7% | 20.8% | 11.5 ps |
| sg13g2_nand2_1 | cell_fall | 144 | 3.6% | 12.3% | 18.5% | 12.8 ps |
| sg13g2_nand2_1 | rise_transition | 144 | 4.5% | 12.2% | -13.4% | 6.81 ps |
| sg13g2_nand2_1 | fall_transition | 144 | 3.9% | 10.9% | -14.7% | 7.49 ps |
| sg13g2_nand2_1 | internal_power rise_power | 144 | 42.7% | 91.2% | 192.8% | 1.28 fJ |
| sg13g2_nand2_1 | internal_power fall_power | 144 | 10.7% | 20.1% | 40.7% | 0.449 fJ |
| sg13g2_nand2_1 | leakage_power | 4 | 4.0% | 9.4% | -11.6% | 3.94 pW |
| sg13g2_nand2_1 | cell_leakage_power | 1 | 4.8% | 4.8% | -4.8% | 3.87 pW |
| sg13g2_nand2_1 | pin capacitance | 6 | 25.8% | 30.3% | 31.3% | 0.746 fF |
| sg13g2_sdfbbp_1 | internal_power rise_power | 288 | 29.2% | 90.6% | -94.5% | 8.85 fJ |
| sg13g2_sdfbbp_1 | internal_power fall_power | 288 | 29.1% | 90.6% | -94.4% | 8.84 fJ |
| sg13g2_sdfbbp_1 | hidden_power | 280 | 10.3% | 19.2% | 68.0% | 1.29 fJ |
| sg13g2_sdfbbp_1 | leakage_power | 20 | 6.2% | 7.3% | -15.1% | 51.4 pW |
| sg13g2_sdfbbp_1 | cell_leakage_power | 1 | 11.2% | 11.2% | -11.2% | 91.4 pW |
| sg13g2_sdfbbp_1 | pin capacitance | 18 | 15.3% | 22.9% | 26.0% | 0.374 fF |
| sg13g2_sdfbbp_1 | clear cell_fall | 144 | 4.4% | 8.3% | -10.0% | 19.6 ps |
| sg13g2_sdfbbp_1 | clear fall_transition | 144 | 1.3% | 5.7% | 21.4% | 2.16 ps |
| sg13g2_sdfbbp_1 | clock_to_q cell_fall | 144 | 5.0% | 6.9% | -9.3% | 23.1 ps |
| sg13g2_sdfbbp_1 | clock_to_q cell_rise | 144 | 4.6% | 7.4% | -8.6% | 25.7 ps |
| sg13g2_sdfbbp_1 | clock_to_q fall_transition | 144 | 1.7% | 4.2% | 5.0% | 2.53 ps |
| sg13g2_sdfbbp_1 | clock_to_q rise_transition | 144 | 1.2% | 4.8% | -7.0% | 2.52 ps |
| sg13g2_sdfbbp_1 | hold_rising fall_constraint | 48 | 5.8% | 142.1% | -430.8% | 9.11 ps |
| sg13g2_sdfbbp_1 | hold_rising rise_constraint | 48 | 5.8% | 70.5% | 1449.9% | 10.1 ps |
| sg13g2_sdfbbp_1 | min_pulse_width fall_constraint | 12 | 1.0% | 2.2% | 39.0% | 20 ps |
| sg13g2_sdfbbp_1 | min_pulse_width rise_constraint | 4 | 1.0% | 7.9% | 10.8% | 15.2 ps |
| sg13g2_sdfbbp_1 | preset cell_rise | 144 | 3.9% | 7.7% | -10.9% | 14 ps |
| sg13g2_sdfbbp_1 | preset rise_transition | 144 | 1.3% | 5.8% | -12.4% | 2.82 ps |
| sg13g2_sdfbbp_1 | recovery_rising rise_constraint | 32 | 7.8% | 44.3% | 1169.6% | 11.3 ps |
| sg13g2_sdfbbp_1 | removal_rising rise_constraint | 32 | 9.3% | 44.4% | -120.7% | 15.5 ps |
| sg13g2_sdfbbp_1 | setup_rising fall_constraint | 48 | 5.5% | 72.1% | 376.0% | 10.1 ps |
| sg13g2_sdfbbp_1 | setup_rising rise_constraint | 48 | 6.0% | 67.1% | -226.0% | 13.1 ps |
| sg13g2_slgcp_1 | internal_power rise_power | 72 | 3.0% | 4.9% | 7.3% | 0.272 fJ |
| sg13g2_slgcp_1 | internal_power fall_power | 72 | 3.3% | 5.0% | 8.8% | 0.206 fJ |
| sg13g2_slgcp_1 | hidden_power | 70 | 53.8% | 87.8% | -89.2% | 7.3 fJ |
| sg13g2_slgcp_1 | leakage_power | 4 | 6.3% | 6.5% | -6.6% | 25.7 pW |
| sg13g2_slgcp_1 | cell_leakage_power | 1 | 2.3% | 2.3% | -2.3% | 9.55 pW |
| sg13g2_slgcp_1 | pin capacitance | 9 | 20.3% | 45.5% | 69.8% | 0.761 fF |
| sg13g2_slgcp_1 | clock_to_gclk cell_fall | 72 | 1.3% | 3.8% | 7.0% | 3.86 ps |
| sg13g2_slgcp_1 | clock_to_gclk cell_rise | 72 | 2.1% | 5.0% | 8.9% | 6.16 ps |
| sg13g2_slgcp_1 | clock_to_gclk fall_transition | 72 | 1.2% | 5.4% | -8.2% | 2.15 ps |
| sg13g2_slgcp_1 | clock_to_gclk rise_transition | 72 | 0.9% | 4.4% | -7.0% | 1.9 ps |
| sg13g2_slgcp_1 | hold_rising fall_constraint | 32 | 12.6% | 58.5% | -997.1% | 16.3 ps |
| sg13g2_slgcp_1 | hold_rising rise_constraint | 32 | 24.6% | 144.7% | -982.9% | 43.5 ps |
| sg13g2_slgcp_1 | min_pulse_width fall_constraint | 4 | 1.0% | 1.9% | -2.2% | 14.3 ps |
| sg13g2_slgcp_1 | min_pulse_width rise_constraint | 4 | 1.0% | 53.2% | -75.5% | 30.4 ps |
| sg13g2_slgcp_1 | setup_rising fall_constraint | 32 | 9.4% | 44.5% | -134.1% | 19.6 ps |
| sg13g2_slgcp_1 | setup_rising rise_constraint | 32 | 15.6% | 41.3% | -61.8% | 39.8 ps |

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst | median abs diff |
|---|---:|---:|---:|---:|---:|
| cell_rise | 144 | 1.9% | 5.9% | -12.0% | 6.48 ps |
| cell_fall | 144 | 2.1% | 6.7% | 8.2% | 9.21 ps |
| rise_transition | 144 | 1.3% | 10.7% | 32.9% | 3.81 ps |
| fall_transition | 144 | 6.2% | 26.3% | -31.6% | 9 ps |
| internal_power rise_power | 288 | 4.3% | 12.4% | -15.4% | 0.472 fJ |
| internal_power fall_power | 288 | 7.4% | 13.9% | -16.7% | 0.778 fJ |

Without a shipped counterpart: sg13g2_a21oi_1 pin A1 when "!A2&!B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&!B1" table rise_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table rise_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table rise_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table fall_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table rise_power; sg13g2_dlhq_1 pin GATE when "D&Q" table fall_power; sg13g2_dlhq_1 pin GATE when "D&Q" table rise_power; sg13g2_mux2_1 pin A0 when "!A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "!A1&S" table rise_power; sg13g2_mux2_1 pin A0 when "A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "A1&S" table rise_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table rise_power; sg13g2_mux2_1 pin A1 when "A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "A0&!S" table rise_power; sg13g2_nand2_1 pin A when "!B" table fall_power; sg13g2_nand2_1 pin A when "!B" table rise_power; sg13g2_nand2_1 pin B when "!A" table fall_power; sg13g2_nand2_1 pin B when "!A" table rise_power; sg13g2_sdfbbp_1 pin D when "!CLK&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "!CLK&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "!CLK&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "!CLK&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "!CLK&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "!CLK&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "!CLK&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "!CLK&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin D when "CLK&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "!CLK&!D&RESET_B&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "!CLK&!D&RESET_B&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "!CLK&!D&RESET_B&!SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "!CLK&!D&RESET_B&!SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "!CLK&D&RESET_B&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "!CLK&D&RESET_B&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "!CLK&D&RESET_B&!SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "!CLK&D&RESET_B&!SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "CLK&!D&RESET_B&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "CLK&!D&RESET_B&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "CLK&!D&RESET_B&!SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "CLK&!D&RESET_B&!SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "CLK&!D&RESET_B&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "CLK&!D&RESET_B&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "CLK&!D&RESET_B&SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "CLK&!D&RESET_B&SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "CLK&D&RESET_B&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "CLK&D&RESET_B&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "CLK&D&RESET_B&!SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "CLK&D&RESET_B&!SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "CLK&D&RESET_B&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "CLK&D&RESET_B&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCD when "CLK&D&RESET_B&SCE&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCD when "CLK&D&RESET_B&SCE&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "!CLK&!D&RESET_B&!SCD&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "!CLK&!D&RESET_B&!SCD&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "!CLK&!D&RESET_B&!SCD&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "!CLK&!D&RESET_B&!SCD&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "!CLK&D&RESET_B&SCD&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "!CLK&D&RESET_B&SCD&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "!CLK&D&RESET_B&SCD&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "!CLK&D&RESET_B&SCD&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "CLK&!D&RESET_B&!SCD&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "CLK&!D&RESET_B&!SCD&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "CLK&!D&RESET_B&!SCD&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "CLK&!D&RESET_B&!SCD&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "CLK&!D&RESET_B&SCD&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "CLK&!D&RESET_B&SCD&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "CLK&!D&RESET_B&SCD&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "CLK&!D&RESET_B&SCD&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "CLK&D&RESET_B&!SCD&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "CLK&D&RESET_B&!SCD&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "CLK&D&RESET_B&!SCD&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "CLK&D&RESET_B&!SCD&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "CLK&D&RESET_B&SCD&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "CLK&D&RESET_B&SCD&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SCE when "CLK&D&RESET_B&SCD&SET_B&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SCE when "CLK&D&RESET_B&SCD&SET_B&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_slgcp_1 pin GATE when "!CLK&SCE&!GCLK" table fall_power; sg13g2_slgcp_1 pin GATE when "!CLK&SCE&!GCLK" table rise_power; sg13g2_slgcp_1 pin GATE when "CLK&!SCE&!GCLK" table fall_power; sg13g2_slgcp_1 pin GATE when "CLK&!SCE&!GCLK" table rise_power; sg13g2_slgcp_1 pin GATE when "CLK&!SCE&GCLK" table fall_power; sg13g2_slgcp_1 pin GATE when "CLK&!SCE&GCLK" table rise_power; sg13g2_slgcp_1 pin GATE when "CLK&SCE&!GCLK" table fall_power; sg13g2_slgcp_1 pin GATE when "CLK&SCE&!GCLK" table rise_power; sg13g2_slgcp_1 pin GATE when "CLK&SCE&GCLK" table fall_power; sg13g2_slgcp_1 pin GATE when "CLK&SCE&GCLK" table rise_power; sg13g2_slgcp_1 pin SCE when "!CLK&GATE&!GCLK" table fall_power; sg13g2_slgcp_1 pin SCE when "!CLK&GATE&!GCLK" table rise_power; sg13g2_slgcp_1 pin SCE when "CLK&GATE&!GCLK" table fall_power; sg13g2_slgcp_1 pin SCE when "CLK&GATE&!GCLK" table rise_power; sg13g2_slgcp_1 pin SCE when "CLK&GATE&GCLK" table fall_power; sg13g2_slgcp_1 pin SCE when "CLK&GATE&GCLK" table rise_power; sg13g2_slgcp_1 when "!CLK&!GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "!CLK&!GATE&SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&!SCE&GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&SCE&GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&GATE&SCE&!GCLK" table leakage_power

The kit's hidden-power tables of sequential cells that describe an edge we book elsewhere (no measured state of ours is held against them; compared through `hapgem seq-playback`): sg13g2_dfrbpq_1 pin CLK when "(D * RESET_B * !Q)" table rise_power; sg13g2_dfrbpq_1 pin CLK when "(D * RESET_B * !Q)" table fall_power; sg13g2_dfrbpq_1 pin CLK when "(D * !RESET_B * !Q)" table rise_power; sg13g2_dfrbpq_1 pin CLK when "(D * !RESET_B * !Q)" table fall_power; sg13g2_dfrbpq_1 pin CLK when "(!D * RESET_B * Q)" table rise_power; sg13g2_dfrbpq_1 pin CLK when "(!D * RESET_B * Q)" table fall_power; sg13g2_dfrbpq_1 pin CLK when "(!D * !RESET_B * !Q)" table rise_power; sg13g2_dfrbpq_1 pin CLK when "(!D * !RESET_B * !Q)" table fall_power; sg13g2_dfrbpq_1 pin CLK table rise_power; sg13g2_dfrbpq_1 pin CLK table fall_power; sg13g2_dfrbpq_1 pin D when "(!CLK * !RESET_B)" table rise_power; sg13g2_dfrbpq_1 pin D when "(!CLK * !RESET_B)" table fall_power; sg13g2_dfrbpq_1 pin D table rise_power; sg13g2_dfrbpq_1 pin D table fall_power; sg13g2_dfrbpq_1 pin RESET_B table rise_power; sg13g2_dfrbpq_1 pin RESET_B table fall_power; sg13g2_dlhq_1 pin D table rise_power; sg13g2_dlhq_1 pin D table fall_power; sg13g2_dlhq_1 pin GATE table rise_power; sg13g2_dlhq_1 pin GATE table fall_power; sg13g2_sdfbbp_1 pin CLK when "(RESET_B * SCD * SCE * SET_B * !Q * Q_N)" table rise_power; sg13g2_sdfbbp_1 pin CLK when "(RESET_B * SCD * SCE * SET_B * !Q * Q_N)" table fall_power; sg13g2_sdfbbp_1 pin CLK when "(RESET_B * !SET_B * Q * !Q_N)" table rise_power; sg13g2_sdfbbp_1 pin CLK when "(RESET_B * !SET_B * Q * !Q_N)" table fall_power; sg13g2_sdfbbp_1 pin CLK when "(RESET_B * !SCD * SCE * SET_B * Q * !Q_N)" table rise_power; sg13g2_sdfbbp_1 pin CLK when "(RESET_B * !SCD * SCE * SET_B * Q * !Q_N)" table fall_power; sg13g2_sdfbbp_1 pin CLK when "(!RESET_B * !Q * Q_N)" table rise_power; sg13g2_sdfbbp_1 pin CLK when "(!RESET_B * !Q * Q_N)" table fall_power; sg13g2_sdfbbp_1 pin CLK table rise_power; sg13g2_sdfbbp_1 pin CLK table fall_power; sg13g2_sdfbbp_1 pin D when "(!CLK * RESET_B * !SCE * !SET_B)" table rise_power; sg13g2_sdfbbp_1 pin D when "(!CLK * RESET_B * !SCE * !SET_B)" table fall_power; sg13g2_sdfbbp_1 pin D table rise_power; sg13g2_sdfbbp_1 pin D table fall_power; sg13g2_sdfbbp_1 pin SCD when "(!CLK * RESET_B * SCE * !SET_B)" table rise_power; sg13g2_sdfbbp_1 pin SCD when "(!CLK * RESET_B * SCE * !SET_B)" table fall_power; sg13g2_sdfbbp_1 pin SCD table rise_power; sg13g2_sdfbbp_1 pin SCD table fall_power; sg13g2_sdfbbp_1 pin SCE when "(!CLK * D * RESET_B * !SCD * !SET_B)" table rise_power; sg13g2_sdfbbp_1 pin SCE when "(!CLK * D * RESET_B * !SCD * !SET_B)" table fall_power; sg13g2_sdfbbp_1 pin SCE when "(!CLK * !D * RESET_B * SCD * !SET_B)" table rise_power; sg13g2_sdfbbp_1 pin SCE when "(!CLK * !D * RESET_B * SCD * !SET_B)" table fall_power; sg13g2_sdfbbp_1 pin SCE table rise_power; sg13g2_sdfbbp_1 pin SCE table fall_power; sg13g2_slgcp_1 pin GATE table rise_power; sg13g2_slgcp_1 pin GATE table fall_power

![compare_sg13g2_by_arc_type](compare_sg13g2_by_arc_type.png)
![compare_sg13g2_by_cell](compare_sg13g2_by_cell.png)
