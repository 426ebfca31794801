## sg13g2 slow_1p08V_125C: ours against the shipped tables

6440 points in 9 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-15, cap 1e-16, leakage 1e-11 (SI). Arcs matched on the same `when`; 1334 points of our `when` arcs that the kit does not ship are in the second table, 158 tables had no shipped counterpart at all.

| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 936 | 2.2% | 8.6% | 37.4% | 0 | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| cell_fall | 936 | 2.7% | 11.0% | 27.8% | 0 | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| rise_transition | 936 | 1.5% | 9.8% | -57.8% | 0 | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table rise_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| fall_transition | 936 | 1.7% | 12.9% | -54.8% | 0 | 10.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table fall_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| internal_power rise_power | 871 | 12.7% | 54.2% | 157.1% | 0 | 35.0% ok | sg13g2_nand2_1 pin Y related_pin B table rise_power at input_transition=9.66e-11 total_output_net_capacitance=3e-13 |
| internal_power fall_power | 943 | 9.3% | 34.4% | 84.5% | 0 | 35.0% ok | sg13g2_slgcp_1 pin GCLK related_pin CLK table fall_power at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| hidden_power | 132 | 25.0% | 83.4% | -100.2% | 28 | 25.0% ok | sg13g2_slgcp_1 pin SCE when "CLK&GATE&!GCLK" table rise_power at input_transition=1.86e-11 |
| leakage_power | 66 | 1.1% | 1.7% | -10.8% | 0 | 25.0% ok | sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N" table leakage_power |
| cell_leakage_power | 9 | 1.0% | 4.1% | -5.7% | 0 | 25.0% ok | sg13g2_sdfbbp_1 table cell_leakage_power |
| pin capacitance | 72 | 13.8% | 29.5% | 49.8% | 0 |  | sg13g2_dfrbpq_1 pin CLK table fall_capacitance |
| clear cell_fall | 74 | 8.0% | 16.1% | -19.9% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin RESET_B timing_type clear table cell_fall at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| clear fall_transition | 74 | 0.7% | 5.4% | 9.0% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin RESET_B timing_type clear table fall_transition at input_transition=1.74e-10 total_output_net_capacitance=1e-15 |
| clock_to_gclk cell_fall | 1 | 0.5% | 0.5% | -0.5% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_gclk cell_rise | 1 | 2.0% | 2.0% | -2.0% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_gclk fall_transition | 1 | 0.8% | 0.8% | -0.8% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_gclk rise_transition | 1 | 1.4% | 1.4% | -1.4% | 0 |  | sg13g2_slgcp_1 pin GCLK related_pin CLK timing_type combinational table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| clock_to_q cell_fall | 74 | 4.2% | 7.4% | -9.3% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin CLK timing_type rising_edge table cell_fall at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| clock_to_q cell_rise | 74 | 3.1% | 5.9% | -7.6% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin CLK timing_type rising_edge table cell_rise at input_transition=9.66e-11 total_output_net_capacitance=1e-15 |
| clock_to_q fall_transition | 74 | 0.9% | 3.6% | -4.5% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin CLK timing_type rising_edge table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| clock_to_q rise_transition | 74 | 0.6% | 4.9% | -6.3% | 0 |  | sg13g2_dfrbpq_1 pin Q related_pin CLK timing_type rising_edge table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| d_to_q cell_fall | 1 | 5.9% | 5.9% | -5.9% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q cell_rise | 1 | 5.0% | 5.0% | -5.0% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q fall_transition | 1 | 5.6% | 5.6% | -5.6% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| d_to_q rise_transition | 1 | 3.9% | 3.9% | -3.9% | 0 |  | sg13g2_dlhq_1 pin Q related_pin D timing_type combinational table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q cell_fall | 1 | 5.6% | 5.6% | -5.6% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q cell_rise | 1 | 2.5% | 2.5% | -2.5% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q fall_transition | 1 | 4.5% | 4.5% | -4.5% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table fall_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| enable_to_q rise_transition | 1 | 4.5% | 4.5% | -4.5% | 0 |  | sg13g2_dlhq_1 pin Q related_pin GATE timing_type rising_edge table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| hold_falling fall_constraint | 1 | 0.7% | 0.7% | -0.7% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type hold_falling table fall_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| hold_falling rise_constraint | 1 | 0.8% | 0.8% | 0.8% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type hold_falling table rise_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| hold_rising fall_constraint | 21 | 7.8% | 44.4% | 127.1% | 1 |  | sg13g2_dfrbpq_1 pin D related_pin CLK timing_type hold_rising table fall_constraint at related_pin_transition=1.263e-09 constrained_pin_transition=5.164e-10 |
| hold_rising rise_constraint | 21 | 9.7% | 26.5% | 43.3% | 0 |  | sg13g2_dfrbpq_1 pin D related_pin CLK timing_type hold_rising table rise_constraint at related_pin_transition=5.164e-10 constrained_pin_transition=1.86e-11 |
| min_pulse_width fall_constraint | 12 | 1.0% | 20.2% | 36.6% | 0 |  | sg13g2_sdfbbp_1 pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint at related_pin_transition=1.86e-11 |
| min_pulse_width rise_constraint | 7 | 6.4% | 51.4% | -75.7% | 0 |  | sg13g2_slgcp_1 pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint at related_pin_transition=1.86e-11 |
| preset cell_rise | 2 | 5.7% | 8.0% | -8.6% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin RESET_B timing_type preset table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| preset rise_transition | 2 | 4.6% | 5.7% | -5.9% | 0 |  | sg13g2_sdfbbp_1 pin Q_N related_pin RESET_B timing_type preset table rise_transition at input_transition=1.86e-11 total_output_net_capacitance=1e-15 |
| recovery_rising rise_constraint | 18 | 5.3% | 19.8% | 55.3% | 1 |  | sg13g2_sdfbbp_1 pin SET_B related_pin CLK timing_type recovery_rising table rise_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| removal_rising rise_constraint | 18 | 3.6% | 25.6% | -45.4% | 0 |  | sg13g2_dfrbpq_1 pin RESET_B related_pin CLK timing_type removal_rising table rise_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=1.86e-11 |
| setup_falling fall_constraint | 1 | 3.4% | 3.4% | 3.4% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type setup_falling table fall_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| setup_falling rise_constraint | 1 | 3.4% | 3.4% | -3.4% | 0 |  | sg13g2_dlhq_1 pin D related_pin GATE timing_type setup_falling table rise_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |
| setup_rising fall_constraint | 21 | 4.6% | 22.2% | -340.8% | 0 |  | sg13g2_dfrbpq_1 pin D related_pin CLK timing_type setup_rising table fall_constraint at related_pin_transition=2.507e-09 constrained_pin_transition=5.164e-10 |
| setup_rising rise_constraint | 21 | 5.4% | 37.3% | 53.5% | 0 |  | sg13g2_sdfbbp_1 pin SCE related_pin CLK timing_type setup_rising table rise_constraint at related_pin_transition=1.86e-11 constrained_pin_transition=1.86e-11 |

Per cell (median / p90 / worst of |error|):

| cell | arc type | count | median | p90 | worst |
|---|---|---:|---:|---:|---:|
| sg13g2_a21oi_1 | cell_rise | 360 | 1.9% | 7.4% | 18.0% |
| sg13g2_a21oi_1 | cell_fall | 360 | 4.1% | 11.3% | 20.0% |
| sg13g2_a21oi_1 | rise_transition | 360 | 1.3% | 8.3% | -12.2% |
| sg13g2_a21oi_1 | fall_transition | 360 | 3.8% | 15.2% | -20.1% |
| sg13g2_a21oi_1 | internal_power rise_power | 360 | 10.8% | 44.3% | 66.0% |
| sg13g2_a21oi_1 | internal_power fall_power | 360 | 12.6% | 33.9% | 52.3% |
| sg13g2_a21oi_1 | leakage_power | 8 | 0.6% | 2.1% | -2.3% |
| sg13g2_a21oi_1 | cell_leakage_power | 1 | 0.8% | 0.8% | -0.8% |
| sg13g2_a21oi_1 | pin capacitance | 9 | 11.3% | 29.0% | 30.0% |
| sg13g2_buf_1 | cell_rise | 72 | 2.1% | 5.9% | -9.9% |
| sg13g2_buf_1 | cell_fall | 72 | 1.9% | 4.3% | -7.7% |
| sg13g2_buf_1 | rise_transition | 72 | 1.1% | 8.0% | -11.8% |
| sg13g2_buf_1 | fall_transition | 72 | 1.2% | 6.3% | -9.0% |
| sg13g2_buf_1 | internal_power rise_power | 72 | 2.2% | 3.6% | 9.4% |
| sg13g2_buf_1 | internal_power fall_power | 72 | 2.1% | 3.2% | 4.4% |
| sg13g2_buf_1 | leakage_power | 2 | 0.9% | 0.9% | -0.9% |
| sg13g2_buf_1 | cell_leakage_power | 1 | 0.9% | 0.9% | -0.9% |
| sg13g2_buf_1 | pin capacitance | 3 | 20.5% | 20.9% | 21.0% |
| sg13g2_dfrbpq_1 | internal_power rise_power | 72 | 3.6% | 4.0% | -4.2% |
| sg13g2_dfrbpq_1 | internal_power fall_power | 144 | 5.2% | 6.3% | -9.1% |
| sg13g2_dfrbpq_1 | hidden_power | 84 | 37.3% | 82.3% | -92.2% |
| sg13g2_dfrbpq_1 | leakage_power | 12 | 1.2% | 1.4% | -1.4% |
| sg13g2_dfrbpq_1 | cell_leakage_power | 1 | 1.2% | 1.2% | -1.2% |
| sg13g2_dfrbpq_1 | pin capacitance | 9 | 22.7% | 37.4% | 49.8% |
| sg13g2_dfrbpq_1 | clear cell_fall | 72 | 8.2% | 16.1% | -19.9% |
| sg13g2_dfrbpq_1 | clear fall_transition | 72 | 0.7% | 5.8% | 9.0% |
| sg13g2_dfrbpq_1 | clock_to_q cell_fall | 72 | 4.1% | 7.2% | -9.3% |
| sg13g2_dfrbpq_1 | clock_to_q cell_rise | 72 | 3.0% | 5.8% | -7.6% |
| sg13g2_dfrbpq_1 | clock_to_q fall_transition | 72 | 0.9% | 3.5% | -4.5% |
| sg13g2_dfrbpq_1 | clock_to_q rise_transition | 72 | 0.6% | 4.9% | -6.3% |
| sg13g2_dfrbpq_1 | hold_rising fall_constraint | 16 | 13.1% | 53.0% | 127.1% |
| sg13g2_dfrbpq_1 | hold_rising rise_constraint | 16 | 9.5% | 24.8% | 43.3% |
| sg13g2_dfrbpq_1 | min_pulse_width fall_constraint | 8 | 1.0% | 13.8% | -21.2% |
| sg13g2_dfrbpq_1 | min_pulse_width rise_constraint | 4 | 1.0% | 24.9% | -35.2% |
| sg13g2_dfrbpq_1 | recovery_rising rise_constraint | 16 | 5.1% | 11.5% | 38.4% |
| sg13g2_dfrbpq_1 | removal_rising rise_constraint | 16 | 3.6% | 13.8% | -45.4% |
| sg13g2_dfrbpq_1 | setup_rising fall_constraint | 16 | 4.3% | 110.5% | -340.8% |
| sg13g2_dfrbpq_1 | setup_rising rise_constraint | 16 | 4.7% | 13.4% | 22.9% |
| sg13g2_dlhq_1 | internal_power rise_power | 2 | 47.9% | 66.9% | 71.7% |
| sg13g2_dlhq_1 | internal_power fall_power | 2 | 39.6% | 57.5% | 62.0% |
| sg13g2_dlhq_1 | hidden_power | 6 | 16.9% | 36.1% | -51.8% |
| sg13g2_dlhq_1 | leakage_power | 6 | 1.1% | 1.2% | -1.3% |
| sg13g2_dlhq_1 | cell_leakage_power | 1 | 1.0% | 1.0% | -1.0% |
| sg13g2_dlhq_1 | pin capacitance | 6 | 11.6% | 25.2% | 37.8% |
| sg13g2_dlhq_1 | d_to_q cell_fall | 1 | 5.9% | 5.9% | -5.9% |
| sg13g2_dlhq_1 | d_to_q cell_rise | 1 | 5.0% | 5.0% | -5.0% |
| sg13g2_dlhq_1 | d_to_q fall_transition | 1 | 5.6% | 5.6% | -5.6% |
| sg13g2_dlhq_1 | d_to_q rise_transition | 1 | 3.9% | 3.9% | -3.9% |
| sg13g2_dlhq_1 | enable_to_q cell_fall | 1 | 5.6% | 5.6% | -5.6% |
| sg13g2_dlhq_1 | enable_to_q cell_rise | 1 | 2.5% | 2.5% | -2.5% |
| sg13g2_dlhq_1 | enable_to_q fall_transition | 1 | 4.5% | 4.5% | -4.5% |
| sg13g2_dlhq_1 | enable_to_q rise_transition | 1 | 4.5% | 4.5% | -4.5% |
| sg13g2_dlhq_1 | hold_falling fall_constraint | 1 | 0.7% | 0.7% | -0.7% |
| sg13g2_dlhq_1 | hold_falling rise_constraint | 1 | 0.8% | 0.8% | 0.8% |
| sg13g2_dlhq_1 | min_pulse_width rise_constraint | 1 | 24.4% | 24.4% | -24.4% |
| sg13g2_dlhq_1 | setup_falling fall_constraint | 1 | 3.4% | 3.4% | 3.4% |
| sg13g2_dlhq_1 | setup_falling rise_constraint | 1 | 3.4% | 3.4% | -3.4% |
| sg13g2_inv_1 | cell_rise | 72 | 3.4% | 9.6% | 20.4% |
| sg13g2_inv_1 | cell_fall | 72 | 4.9% | 11.8% | 19.5% |
| sg13g2_inv_1 | rise_transition | 72 | 3.5% | 13.0% | -16.6% |
| sg13g2_inv_1 | fall_transition | 72 | 5.6% | 17.8% | -20.6% |
| sg13g2_inv_1 | internal_power rise_power | 72 | 5.7% | 17.2% | 37.4% |
| sg13g2_inv_1 | internal_power fall_power | 72 | 5.4% | 11.2% | -20.1% |
| sg13g2_inv_1 | leakage_power | 2 | 1.1% | 1.6% | -1.7% |
| sg13g2_inv_1 | cell_leakage_power | 1 | 0.8% | 0.8% | -0.8% |
| sg13g2_inv_1 | pin capacitance | 3 | 31.0% | 33.1% | 33.6% |
| sg13g2_mux2_1 | cell_rise | 288 | 2.0% | 8.7% | 37.4% |
| sg13g2_mux2_1 | cell_fall | 288 | 1.7% | 9.8% | 27.8% |
| sg13g2_mux2_1 | rise_transition | 288 | 1.4% | 9.4% | -57.8% |
| sg13g2_mux2_1 | fall_transition | 288 | 1.3% | 6.5% | -54.8% |
| sg13g2_mux2_1 | internal_power rise_power | 144 | 39.3% | 52.8% | 72.1% |
| sg13g2_mux2_1 | internal_power fall_power | 144 | 33.0% | 50.5% | 58.5% |
| sg13g2_mux2_1 | hidden_power | 28 | 10.9% | 19.6% | -21.3% |
| sg13g2_mux2_1 | leakage_power | 8 | 0.9% | 1.2% | -1.3% |
| sg13g2_mux2_1 | cell_leakage_power | 1 | 0.9% | 0.9% | -0.9% |
| sg13g2_mux2_1 | pin capacitance | 9 | 7.2% | 18.6% | 18.7% |
| sg13g2_nand2_1 | cell_rise | 144 | 3.1% | 9.0% | 21.2% |
| sg13g2_nand2_1 | cell_fall | 144 | 2.8% | 9.2% | 17.7% |
| sg13g2_nand2_1 | rise_transition | 144 | 2.9% | 11.7% | -14.2% |
| sg13g2_nand2_1 | fall_transition | 144 | 2.7% | 10.8% | -15.2% |
| sg13g2_nand2_1 | internal_power rise_power | 144 | 46.3% | 87.0% | 157.1% |
| sg13g2_nand2_1 | internal_power fall_power | 144 | 12.5% | 17.6% | -19.2% |
| sg13g2_nand2_1 | leakage_power | 4 | 2.4% | 3.2% | -3.3% |
| sg13g2_nand2_1 | cell_leakage_power | 1 | 1.0% | 1.0% | -1.0% |
| sg13g2_nand2_1 | pin capacitance | 6 | 24.1% | 30.4% | 32.1% |
| sg13g2_sdfbbp_1 | internal_power rise_power | 4 | 31.0% | 59.4% | -61.6% |
| sg13g2_sdfbbp_1 | internal_power fall_power | 4 | 31.0% | 59.4% | -61.6% |
| sg13g2_sdfbbp_1 | leakage_power | 20 | 1.1% | 2.5% | -10.8% |
| sg13g2_sdfbbp_1 | cell_leakage_power | 1 | 5.7% | 5.7% | -5.7% |
| sg13g2_sdfbbp_1 | pin capacitance | 18 | 14.3% | 29.3% | -29.5% |
| sg13g2_sdfbbp_1 | clear cell_fall | 2 | 4.9% | 7.3% | -7.9% |
| sg13g2_sdfbbp_1 | clear fall_transition | 2 | 4.1% | 4.1% | -4.2% |
| sg13g2_sdfbbp_1 | clock_to_q cell_fall | 2 | 6.6% | 7.7% | -8.0% |
| sg13g2_sdfbbp_1 | clock_to_q cell_rise | 2 | 6.4% | 7.2% | -7.4% |
| sg13g2_sdfbbp_1 | clock_to_q fall_transition | 2 | 3.9% | 4.3% | -4.4% |
| sg13g2_sdfbbp_1 | clock_to_q rise_transition | 2 | 4.0% | 4.4% | -4.5% |
| sg13g2_sdfbbp_1 | hold_rising fall_constraint | 3 | 5.0% | 18.5% | -21.9% |
| sg13g2_sdfbbp_1 | hold_rising rise_constraint | 3 | 4.5% | 21.0% | -25.2% |
| sg13g2_sdfbbp_1 | min_pulse_width fall_constraint | 3 | 3.7% | 30.0% | 36.6% |
| sg13g2_sdfbbp_1 | min_pulse_width rise_constraint | 1 | 6.4% | 6.4% | 6.4% |
| sg13g2_sdfbbp_1 | preset cell_rise | 2 | 5.7% | 8.0% | -8.6% |
| sg13g2_sdfbbp_1 | preset rise_transition | 2 | 4.6% | 5.7% | -5.9% |
| sg13g2_sdfbbp_1 | recovery_rising rise_constraint | 2 | 31.4% | 50.5% | 55.3% |
| sg13g2_sdfbbp_1 | removal_rising rise_constraint | 2 | 18.2% | 32.4% | -35.9% |
| sg13g2_sdfbbp_1 | setup_rising fall_constraint | 3 | 8.7% | 9.6% | 9.8% |
| sg13g2_sdfbbp_1 | setup_rising rise_constraint | 3 | 5.4% | 43.9% | 53.5% |
| sg13g2_slgcp_1 | internal_power rise_power | 1 | 91.9% | 91.9% | 91.9% |
| sg13g2_slgcp_1 | internal_power fall_power | 1 | 84.5% | 84.5% | 84.5% |
| sg13g2_slgcp_1 | hidden_power | 14 | 78.2% | 100.0% | -100.2% |
| sg13g2_slgcp_1 | leakage_power | 4 | 1.1% | 1.1% | -1.1% |
| sg13g2_slgcp_1 | cell_leakage_power | 1 | 3.8% | 3.8% | 3.8% |
| sg13g2_slgcp_1 | pin capacitance | 9 | 12.3% | 13.7% | 17.5% |
| sg13g2_slgcp_1 | clock_to_gclk cell_fall | 1 | 0.5% | 0.5% | -0.5% |
| sg13g2_slgcp_1 | clock_to_gclk cell_rise | 1 | 2.0% | 2.0% | -2.0% |
| sg13g2_slgcp_1 | clock_to_gclk fall_transition | 1 | 0.8% | 0.8% | -0.8% |
| sg13g2_slgcp_1 | clock_to_gclk rise_transition | 1 | 1.4% | 1.4% | -1.4% |
| sg13g2_slgcp_1 | hold_rising fall_constraint | 2 | 6.4% | 6.6% | -6.7% |
| sg13g2_slgcp_1 | hold_rising rise_constraint | 2 | 26.1% | 26.4% | -26.5% |
| sg13g2_slgcp_1 | min_pulse_width fall_constraint | 1 | 3.7% | 3.7% | -3.7% |
| sg13g2_slgcp_1 | min_pulse_width rise_constraint | 1 | 75.7% | 75.7% | -75.7% |
| sg13g2_slgcp_1 | setup_rising fall_constraint | 2 | 21.7% | 22.1% | -22.2% |
| sg13g2_slgcp_1 | setup_rising rise_constraint | 2 | 38.6% | 39.7% | 39.9% |

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst |
|---|---:|---:|---:|---:|
| cell_rise | 144 | 2.1% | 6.6% | -12.4% |
| cell_fall | 144 | 1.9% | 6.6% | 9.2% |
| rise_transition | 144 | 1.1% | 15.7% | 38.2% |
| fall_transition | 144 | 4.6% | 25.3% | -32.1% |
| internal_power rise_power | 288 | 7.9% | 16.1% | 21.4% |
| internal_power fall_power | 288 | 8.6% | 14.8% | -15.8% |
| hidden_power | 182 | 74.8% | 418.8% | 599.2% |

Without a shipped counterpart: sg13g2_a21oi_1 pin A1 when "!A2&!B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&!B1" table rise_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table rise_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table rise_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table fall_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table rise_power; sg13g2_mux2_1 pin A0 when "!A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "!A1&S" table rise_power; sg13g2_mux2_1 pin A0 when "A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "A1&S" table rise_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table rise_power; sg13g2_mux2_1 pin A1 when "A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "A0&!S" table rise_power; sg13g2_nand2_1 pin A when "!B" table fall_power; sg13g2_nand2_1 pin A when "!B" table rise_power; sg13g2_nand2_1 pin B when "!A" table fall_power; sg13g2_nand2_1 pin B when "!A" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "!CLK&D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&!D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&!SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&!SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&SCE&SET_B&!Q&Q_N" table fall_power; sg13g2_sdfbbp_1 pin RESET_B when "CLK&D&SCD&SCE&SET_B&!Q&Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table fall_power; sg13g2_sdfbbp_1 pin SET_B when "CLK&D&RESET_B&SCD&SCE&Q&!Q_N" table rise_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N" table leakage_power; sg13g2_sdfbbp_1 when "CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N" table leakage_power; sg13g2_slgcp_1 when "!CLK&!GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "!CLK&!GATE&SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&!SCE&GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&!GATE&SCE&GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&GATE&!SCE&!GCLK" table leakage_power; sg13g2_slgcp_1 when "CLK&GATE&SCE&!GCLK" table leakage_power

![compare_sg13g2_slow_1p08V_125C_by_arc_type](compare_sg13g2_slow_1p08V_125C_by_arc_type.png)
![compare_sg13g2_slow_1p08V_125C_by_cell](compare_sg13g2_slow_1p08V_125C_by_cell.png)
