## sky130 signoff-check: ours against the shipped tables

12143 points in 6 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-15, cap 1e-16, leakage 1e-11 (SI). Arcs matched on the same `when`; 19032 points of our `when` arcs that the kit does not ship are in the second table, 0 tables had no shipped counterpart at all.

| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 2496 | 12.6% | 93.6% | 194.6% | 0 | 25.0% ok | sky130_fd_sc_hd__fa_1 pin SUM related_pin B timing_type combinational table cell_rise at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| cell_fall | 2496 | 14.8% | 40.2% | -629.0% | 0 | 25.0% ok | sky130_fd_sc_hd__o21ai_2 pin Y related_pin A2 timing_type combinational table cell_fall at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| rise_transition | 2496 | 10.0% | 25.0% | -57.1% | 0 | 25.0% ok | sky130_fd_sc_hd__fa_1 pin SUM related_pin CIN timing_type combinational table rise_transition at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| fall_transition | 2496 | 11.5% | 36.5% | -63.1% | 0 | 25.0% ok | sky130_fd_sc_hd__fa_1 pin SUM related_pin CIN timing_type combinational table fall_transition at input_transition=1.5e-09 total_output_net_capacitance=5e-16 |
| internal_power rise_power | 936 | 8.3% | 42.7% | -72.9% | 0 | 35.0% ok | sky130_fd_sc_hd__inv_1 pin Y related_pin A table rise_power at input_transition=5.313e-11 total_output_net_capacitance=5e-16 |
| internal_power fall_power | 936 | 7.1% | 76.3% | -714.8% | 55 | 35.0% ok | sky130_fd_sc_hd__buf_1 pin X related_pin A table fall_power at input_transition=1.5e-09 total_output_net_capacitance=8.063e-15 |
| hidden_power | 210 | 92.9% | 130.6% | 580.7% | 2 |  | sky130_fd_sc_hd__mux2_4 pin S when "!A0&!A1" table rise_power at input_transition=1.5e-09 |
| leakage_power | 32 | 217.3% | 318.7% | 399.6% | 29 |  | sky130_fd_sc_hd__fa_1 when "A&B&CIN" table leakage_power |
| cell_leakage_power | 6 | 108.5% | 282.1% | 298.7% | 6 |  | sky130_fd_sc_hd__fa_1 table cell_leakage_power |
| pin capacitance | 39 | 14.6% | 41.5% | -44.5% | 0 |  | sky130_fd_sc_hd__fa_1 pin B table rise_capacitance |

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

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst |
|---|---:|---:|---:|---:|
| cell_rise | 2652 | 12.9% | 71.3% | 185.8% |
| cell_fall | 2652 | 26.5% | 48.5% | -194.0% |
| rise_transition | 2652 | 10.2% | 33.3% | -58.2% |
| fall_transition | 2652 | 17.4% | 44.5% | -69.6% |
| internal_power rise_power | 4212 | 50.9% | 530.4% | 902.4% |
| internal_power fall_power | 4212 | 44.8% | 215.2% | -1073.0% |

![compare_sky130_by_arc_type](compare_sky130_by_arc_type.png)
![compare_sky130_by_cell](compare_sky130_by_cell.png)
