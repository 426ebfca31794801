## sg13g2 fast_1p32V_m40C: ours against the shipped tables

6440 points in 9 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-15, cap 1e-16, leakage 1e-11 (SI). Arcs matched on the same `when`; 1334 points of our `when` arcs that the kit does not ship are in the second table, 158 tables had no shipped counterpart at all.

| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 936 | 2.9% | 11.2% | 32.2% | 0 | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| cell_fall | 936 | 3.2% | 11.3% | 25.6% | 0 | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_fall at input_transition=4.239e-11 total_output_net_capacitance=2.86e-15 |
| rise_transition | 936 | 2.9% | 11.8% | -61.2% | 0 | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table rise_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| fall_transition | 936 | 3.0% | 12.6% | -60.3% | 0 | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table fall_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| internal_power rise_power | 871 | 10.5% | 63.7% | 218.7% | 0 | 35.0% ok | sg13g2_mux2_1 pin X related_pin S when "A0&!A1" table rise_power at input_transition=2.507e-09 total_output_net_capacitance=6.48e-14 |
| internal_power fall_power | 943 | 8.5% | 40.1% | 191.8% | 0 | 35.0% ok | sg13g2_mux2_1 pin X related_pin S when "A0&!A1" table fall_power at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| hidden_power | 132 | 14.5% | 83.6% | -100.3% | 28 | 25.0% ok | sg13g2_slgcp_1 pin SCE when "CLK&GATE&!GCLK" table rise_power at input_transition=1.86e-11 |
| leakage_power | 66 | 3.6% | 4.6% | -7.6% | 0 | 25.0% ok | sg13g2_nand2_1 when "A&!B" table leakage_power |
| cell_leakage_power | 9 | 3.4% | 4.6% | -6.3% | 0 | 25.0% ok | sg13g2_sdfbbp_1 table cell_leakage_power |
| pin capacitance | 72 | 17.7% | 28.6% | 42.9% | 0 |  | sg13g2_dfrbpq_1 pin CLK table fall_capacitance |
| clear cell_fall | 74 | 10.7% | 18.8% | -21.0% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin RESET_B timing_type clear table cell_fall at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| clear fall_transition | 74 | 1.3% | 6.3% | 11.7% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin RESET_B timing_type clear table fall_transition at input_transition=6.408e-10 total_output_net_capacitance=1e-15 |
| clock_to_gclk cell_fall | 1 | 4.3% | 4.3% | -4.3% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_gclk cell_rise | 1 | 7.1% | 7.1% | -7.1% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_gclk fall_transition | 1 | 1.2% | 1.2% | -1.2% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_gclk rise_transition | 1 | 2.1% | 2.1% | -2.1% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_q cell_fall | 74 | 3.6% | 6.8% | -9.5% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin CLK timing_type rising_edge table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_q cell_rise | 74 | 2.4% | 5.6% | -8.7% | 0 |  | sg13g2_sdfbbp_1 pin Q related_pin CLK timing_type rising_edge table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_q fall_transition | 74 | 1.4% | 3.9% | -5.0% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin CLK timing_type rising_edge table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_q rise_transition | 74 | 0.9% | 5.4% | -6.8% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin CLK timing_type rising_edge table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| d_to_q cell_fall | 1 | 8.1% | 8.1% | -8.1% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q cell_rise | 1 | 6.6% | 6.6% | -6.6% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q fall_transition | 1 | 7.0% | 7.0% | -7.0% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q rise_transition | 1 | 4.6% | 4.6% | -4.6% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q cell_fall | 1 | 7.3% | 7.3% | -7.3% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q cell_rise | 1 | 4.7% | 4.7% | -4.7% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q fall_transition | 1 | 6.3% | 6.3% | -6.3% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q rise_transition | 1 | 4.2% | 4.2% | -4.2% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| hold_falling fall_constraint | 1 | 0.0% | 0.0% | 0.0% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type hold_falling table fall_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| hold_falling rise_constraint | 1 | 4.2% | 4.2% | 4.2% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type hold_falling table rise_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| hold_rising fall_constraint | 21 | 9.0% | 25.3% | 44.4% | 0 |  | sg13g2_dfrbpq_1 pin D related_pin CLK timing_type hold_rising table fall_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=5.164e-10 |
| hold_rising rise_constraint | 21 | 7.0% | 25.1% | -179.2% | 1 |  | sg13g2_dfrbpq_1 pin D related_pin CLK timing_type hold_rising table rise_constraint at related_pin_transition=5.164e-10 constrained_pin_transition=1.86e-11 |
| min_pulse_width fall_constraint | 12 | 1.0% | 24.3% | 36.0% | 0 |  | sg13g2_sdfbbp_1 pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint at related_pin_transition=1.86e-11 |
| min_pulse_width rise_constraint | 7 | 5.1% | 48.7% | -72.8% | 0 |  | sg13g2_slgcp_1 pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint at related_pin_transition=1.86e-11 |
| preset cell_rise | 2 | 7.2% | 9.4% | -10.0% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin RESET_B timing_type preset table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| preset rise_transition | 2 | 4.9% | 6.1% | -6.4% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin RESET_B timing_type preset table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| recovery_rising rise_constraint | 18 | 8.4% | 47.1% | 228.6% | 1 |  | sg13g2_dfrbpq_1 pin RESET_B related_pin CLK timing_type recovery_rising table rise_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=1.86e-11 |
| removal_rising rise_constraint | 18 | 6.0% | 11.2% | -37.2% | 0 |  | sg13g2_sdfbbp_1 pin SET_B related_pin CLK timing_type removal_rising table rise_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| setup_falling fall_constraint | 1 | 0.1% | 0.1% | 0.1% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type setup_falling table fall_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| setup_falling rise_constraint | 1 | 7.8% | 7.8% | -7.8% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type setup_falling table rise_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| setup_rising fall_constraint | 21 | 4.9% | 19.5% | 122.7% | 0 |  | sg13g2_dfrbpq_1 pin D related_pin CLK timing_type setup_rising table fall_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=5.164e-10 |
| setup_rising rise_constraint | 21 | 7.2% | 35.0% | 54.0% | 0 |  | sg13g2_sdfbbp_1 pin SCE related_pin CLK timing_type setup_rising table rise_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |

Per cell (median / p90 / worst of |error|):

| cell | arc type | count | median | p90 | worst |
|---|---|---:|---:|---:|---:|
| sg13g2_a21oi_1 | cell_rise | 360 | 3.2% | 9.9% | 18.9% |
| sg13g2_a21oi_1 | cell_fall | 360 | 4.6% | 11.5% | 22.0% |
| sg13g2_a21oi_1 | rise_transition | 360 | 3.2% | 9.5% | 12.0% |
| sg13g2_a21oi_1 | fall_transition | 360 | 4.8% | 13.9% | -17.5% |
| sg13g2_a21oi_1 | internal_power rise_power | 360 | 8.0% | 40.5% | 75.8% |
| sg13g2_a21oi_1 | internal_power fall_power | 360 | 10.2% | 38.3% | 71.5% |
| sg13g2_a21oi_1 | leakage_power | 8 | 1.8% | 3.8% | -6.0% |
| sg13g2_a21oi_1 | cell_leakage_power | 1 | 1.9% | 1.9% | -1.9% |
| sg13g2_a21oi_1 | pin capacitance | 9 | 17.1% | 29.3% | 32.0% |
| sg13g2_buf_1 | cell_rise | 72 | 1.8% | 4.3% | -9.8% |
| sg13g2_buf_1 | cell_fall | 72 | 1.9% | 3.9% | -7.7% |
| sg13g2_buf_1 | rise_transition | 72 | 1.6% | 6.7% | -10.6% |
| sg13g2_buf_1 | fall_transition | 72 | 2.0% | 5.6% | -9.0% |
| sg13g2_buf_1 | internal_power rise_power | 72 | 2.4% | 5.7% | 10.9% |
| sg13g2_buf_1 | internal_power fall_power | 72 | 1.8% | 5.3% | 7.6% |
| sg13g2_buf_1 | leakage_power | 2 | 3.4% | 3.6% | -3.6% |
| sg13g2_buf_1 | cell_leakage_power | 1 | 3.4% | 3.4% | -3.4% |
| sg13g2_buf_1 | pin capacitance | 3 | 20.3% | 21.1% | 21.2% |
| sg13g2_dfrbpq_1 | internal_power rise_power | 72 | 3.4% | 4.6% | -5.0% |
| sg13g2_dfrbpq_1 | internal_power fall_power | 144 | 5.4% | 14.7% | -18.4% |
| sg13g2_dfrbpq_1 | hidden_power | 84 | 34.3% | 78.0% | -92.5% |
| sg13g2_dfrbpq_1 | leakage_power | 12 | 4.3% | 4.6% | -4.6% |
| sg13g2_dfrbpq_1 | cell_leakage_power | 1 | 4.2% | 4.2% | -4.2% |
| sg13g2_dfrbpq_1 | pin capacitance | 9 | 23.0% | 34.0% | 42.9% |
| sg13g2_dfrbpq_1 | clear cell_fall | 72 | 11.1% | 18.8% | -21.0% |
| sg13g2_dfrbpq_1 | clear fall_transition | 72 | 1.3% | 6.3% | 11.7% |
| sg13g2_dfrbpq_1 | clock_to_q cell_fall | 72 | 3.4% | 6.4% | -8.9% |
| sg13g2_dfrbpq_1 | clock_to_q cell_rise | 72 | 2.4% | 5.4% | -7.4% |
| sg13g2_dfrbpq_1 | clock_to_q fall_transition | 72 | 1.4% | 3.7% | -5.0% |
| sg13g2_dfrbpq_1 | clock_to_q rise_transition | 72 | 0.9% | 5.4% | -6.8% |
| sg13g2_dfrbpq_1 | hold_rising fall_constraint | 16 | 8.8% | 32.7% | 44.4% |
| sg13g2_dfrbpq_1 | hold_rising rise_constraint | 16 | 3.1% | 19.8% | -179.2% |
| sg13g2_dfrbpq_1 | min_pulse_width fall_constraint | 8 | 1.0% | 11.9% | -26.4% |
| sg13g2_dfrbpq_1 | min_pulse_width rise_constraint | 4 | 1.0% | 23.2% | -32.7% |
| sg13g2_dfrbpq_1 | recovery_rising rise_constraint | 16 | 8.4% | 19.8% | 228.6% |
| sg13g2_dfrbpq_1 | removal_rising rise_constraint | 16 | 5.9% | 9.8% | -14.3% |
| sg13g2_dfrbpq_1 | setup_rising fall_constraint | 16 | 4.8% | 14.2% | 122.7% |
| sg13g2_dfrbpq_1 | setup_rising rise_constraint | 16 | 6.7% | 19.7% | 31.1% |
| sg13g2_dlhq_1 | internal_power rise_power | 2 | 36.8% | 51.6% | 55.3% |
| sg13g2_dlhq_1 | internal_power fall_power | 2 | 30.4% | 44.0% | 47.4% |
| sg13g2_dlhq_1 | hidden_power | 6 | 10.5% | 34.4% | -53.3% |
| sg13g2_dlhq_1 | leakage_power | 6 | 3.5% | 3.9% | -3.9% |
| sg13g2_dlhq_1 | cell_leakage_power | 1 | 3.5% | 3.5% | -3.5% |
| sg13g2_dlhq_1 | pin capacitance | 6 | 4.5% | 25.2% | 42.7% |
| sg13g2_dlhq_1 | d_to_q cell_fall | 1 | 8.1% | 8.1% | -8.1% |
| sg13g2_dlhq_1 | d_to_q cell_rise | 1 | 6.6% | 6.6% | -6.6% |
| sg13g2_dlhq_1 | d_to_q fall_transition | 1 | 7.0% | 7.0% | -7.0% |
| sg13g2_dlhq_1 | d_to_q rise_transition | 1 | 4.6% | 4.6% | -4.6% |
| sg13g2_dlhq_1 | enable_to_q cell_fall | 1 | 7.3% | 7.3% | -7.3% |
| sg13g2_dlhq_1 | enable_to_q cell_rise | 1 | 4.7% | 4.7% | -4.7% |
| sg13g2_dlhq_1 | enable_to_q fall_transition | 1 | 6.3% | 6.3% | -6.3% |
| sg13g2_dlhq_1 | enable_to_q rise_transition | 1 | 4.2% | 4.2% | -4.2% |
| sg13g2_dlhq_1 | hold_falling fall_constraint | 1 | 0.0% | 0.0% | 0.0% |
| sg13g2_dlhq_1 | hold_falling rise_constraint | 1 | 4.2% | 4.2% | 4.2% |
| sg13g2_dlhq_1 | min_pulse_width rise_constraint | 1 | 26.5% | 26.5% | -26.5% |
| sg13g2_dlhq_1 | setup_falling fall_constraint | 1 | 0.1% | 0.1% | 0.1% |
| sg13g2_dlhq_1 | setup_falling rise_constraint | 1 | 7.8% | 7.8% | -7.8% |
| sg13g2_inv_1 | cell_rise | 72 | 4.1% | 14.4% | 21.5% |
| sg13g2_inv_1 | cell_fall | 72 | 5.6% | 12.2% | 18.9% |
| sg13g2_inv_1 | rise_transition | 72 | 5.7% | 12.6% | -14.6% |
| sg13g2_inv_1 | fall_transition | 72 | 5.6% | 15.6% | -17.9% |
| sg13g2_inv_1 | internal_power rise_power | 72 | 6.4% | 18.7% | 60.2% |
| sg13g2_inv_1 | internal_power fall_power | 72 | 4.6% | 11.2% | 28.3% |
| sg13g2_inv_1 | leakage_power | 2 | 3.3% | 4.2% | -4.4% |
| sg13g2_inv_1 | cell_leakage_power | 1 | 3.0% | 3.0% | -3.0% |
| sg13g2_inv_1 | pin capacitance | 3 | 29.1% | 30.4% | 30.8% |
| sg13g2_mux2_1 | cell_rise | 288 | 2.2% | 11.2% | 32.2% |
| sg13g2_mux2_1 | cell_fall | 288 | 2.1% | 10.5% | 25.6% |
| sg13g2_mux2_1 | rise_transition | 288 | 2.0% | 19.3% | -61.2% |
| sg13g2_mux2_1 | fall_transition | 288 | 2.4% | 9.2% | -60.3% |
| sg13g2_mux2_1 | internal_power rise_power | 144 | 41.7% | 120.7% | 218.7% |
| sg13g2_mux2_1 | internal_power fall_power | 144 | 35.4% | 98.7% | 191.8% |
| sg13g2_mux2_1 | hidden_power | 28 | 5.7% | 9.8% | -14.8% |
| sg13g2_mux2_1 | leakage_power | 8 | 2.7% | 3.3% | -3.4% |
| sg13g2_mux2_1 | cell_leakage_power | 1 | 2.6% | 2.6% | -2.6% |
| sg13g2_mux2_1 | pin capacitance | 9 | 15.9% | 20.2% | 21.0% |
| sg13g2_nand2_1 | cell_rise | 144 | 4.6% | 14.2% | -30.6% |
| sg13g2_nand2_1 | cell_fall | 144 | 4.0% | 11.2% | 17.3% |
| sg13g2_nand2_1 | rise_transition | 144 | 5.5% | 12.7% | 14.9% |
| sg13g2_nand2_1 | fall_transition | 144 | 3.7% | 10.4% | -13.4% |
| sg13g2_nand2_1 | internal_power rise_power | 144 | 27.2% | 82.0% | 164.5% |
| sg13g2_nand2_1 | internal_power fall_power | 144 | 7.7% | 21.4% | -24.4% |
| sg13g2_nand2_1 | leakage_power | 4 | 2.0% | 6.0% | -7.6% |
| sg13g2_nand2_1 | cell_leakage_power | 1 | 2.6% | 2.6% | -2.6% |
| sg13g2_nand2_1 | pin capacitance | 6 | 25.6% | 28.6% | 29.0% |
| sg13g2_sdfbbp_1 | internal_power rise_power | 4 | 30.9% | 59.8% | -61.9% |
| sg13g2_sdfbbp_1 | internal_power fall_power | 4 | 30.9% | 59.8% | -61.9% |
| sg13g2_sdfbbp_1 | leakage_power | 20 | 3.8% | 4.7% | -5.7% |
| sg13g2_sdfbbp_1 | cell_leakage_power | 1 | 6.3% | 6.3% | -6.3% |
| sg13g2_sdfbbp_1 | pin capacitance | 18 | 11.3% | 26.5% | -27.3% |
| sg13g2_sdfbbp_1 | clear cell_fall | 2 | 6.7% | 8.5% | -9.0% |
| sg13g2_sdfbbp_1 | clear fall_transition | 2 | 3.8% | 4.4% | -4.5% |
| sg13g2_sdfbbp_1 | clock_to_q cell_fall | 2 | 8.3% | 9.3% | -9.5% |
| sg13g2_sdfbbp_1 | clock_to_q cell_rise | 2 | 8.2% | 8.6% | -8.7% |
| sg13g2_sdfbbp_1 | clock_to_q fall_transition | 2 | 4.3% | 4.7% | -4.9% |
| sg13g2_sdfbbp_1 | clock_to_q rise_transition | 2 | 4.1% | 4.5% | -4.6% |
| sg13g2_sdfbbp_1 | hold_rising fall_constraint | 3 | 7.7% | 19.3% | -22.2% |
| sg13g2_sdfbbp_1 | hold_rising rise_constraint | 3 | 7.7% | 28.0% | -33.0% |
| sg13g2_sdfbbp_1 | min_pulse_width fall_constraint | 3 | 2.5% | 29.3% | 36.0% |
| sg13g2_sdfbbp_1 | min_pulse_width rise_constraint | 1 | 5.1% | 5.1% | 5.1% |
| sg13g2_sdfbbp_1 | preset cell_rise | 2 | 7.2% | 9.4% | -10.0% |
| sg13g2_sdfbbp_1 | preset rise_transition | 2 | 4.9% | 6.1% | -6.4% |
| sg13g2_sdfbbp_1 | recovery_rising rise_constraint | 2 | 47.9% | 80.4% | 88.5% |
| sg13g2_sdfbbp_1 | removal_rising rise_constraint | 2 | 21.8% | 34.1% | -37.2% |
| sg13g2_sdfbbp_1 | setup_rising fall_constraint | 3 | 4.3% | 5.5% | 5.8% |
| sg13g2_sdfbbp_1 | setup_rising rise_constraint | 3 | 4.0% | 44.0% | 54.0% |
| sg13g2_slgcp_1 | internal_power rise_power | 1 | 61.4% | 61.4% | 61.4% |
| sg13g2_slgcp_1 | internal_power fall_power | 1 | 114.6% | 114.6% | 114.6% |
| sg13g2_slgcp_1 | hidden_power | 14 | 84.0% | 100.3% | -100.3% |
| sg13g2_slgcp_1 | leakage_power | 4 | 3.5% | 3.6% | -3.6% |
| sg13g2_slgcp_1 | cell_leakage_power | 1 | 3.5% | 3.5% | -3.5% |
| sg13g2_slgcp_1 | pin capacitance | 9 | 8.5% | 11.4% | 21.7% |
| sg13g2_slgcp_1 | clock_to_gclk cell_fall | 1 | 4.3% | 4.3% | -4.3% |
| sg13g2_slgcp_1 | clock_to_gclk cell_rise | 1 | 7.1% | 7.1% | -7.1% |
| sg13g2_slgcp_1 | clock_to_gclk fall_transition | 1 | 1.2% | 1.2% | -1.2% |
| sg13g2_slgcp_1 | clock_to_gclk rise_transition | 1 | 2.1% | 2.1% | -2.1% |
| sg13g2_slgcp_1 | hold_rising fall_constraint | 2 | 11.8% | 12.0% | -12.0% |
| sg13g2_slgcp_1 | hold_rising rise_constraint | 2 | 23.3% | 24.7% | -25.1% |
| sg13g2_slgcp_1 | min_pulse_width fall_constraint | 1 | 5.0% | 5.0% | -5.0% |
| sg13g2_slgcp_1 | min_pulse_width rise_constraint | 1 | 72.8% | 72.8% | -72.8% |
| sg13g2_slgcp_1 | setup_rising fall_constraint | 2 | 18.8% | 19.4% | -19.5% |
| sg13g2_slgcp_1 | setup_rising rise_constraint | 2 | 36.3% | 37.4% | 37.6% |

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst |
|---|---:|---:|---:|---:|
| cell_rise | 144 | 1.7% | 5.0% | 8.7% |
| cell_fall | 144 | 2.5% | 6.9% | 8.5% |
| rise_transition | 144 | 1.3% | 6.3% | -11.4% |
| fall_transition | 144 | 6.4% | 22.4% | -28.2% |
| internal_power rise_power | 288 | 4.2% | 12.6% | -16.2% |
| internal_power fall_power | 288 | 7.5% | 14.4% | -17.6% |
| hidden_power | 182 | 77.8% | 263.0% | 742.3% |

Without a shipped counterpart: sg13g2_a21oi_1 pin A1 when "!A2&!B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&!B1" table rise_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table rise_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table rise_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table fall_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table rise_power; sg13g2_mux2_1 pin A0 when "!A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "!A1&S" table rise_power; sg13g2_mux2_1 pin A0 when "A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "A1&S" table rise_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table rise_power; sg13g2_mux2_1 pin A1 when "A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "A0&!S" table rise_power; sg13g2_nand2_1 pin A when "!B" table fall_power; sg13g2_nand2_1 pin A when "!B" table rise_power; sg13g2_nand2_1 pin B when "!A" table fall_power; sg13g2_nand2_1 pin B when "!A" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_slgcp_1 when "!CLK&!GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "!CLK&!GATE&SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&!SCE&GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&SCE&GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&GATE&SCE&!GCLK" table leakage_power

![compare_sg13g2_fast_1p32V_m40C_by_arc_type](compare_sg13g2_fast_1p32V_m40C_by_arc_type.png)
![compare_sg13g2_fast_1p32V_m40C_by_cell](compare_sg13g2_fast_1p32V_m40C_by_cell.png)
