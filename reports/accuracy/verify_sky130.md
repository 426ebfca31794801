## verify, sky130 signoff-check: 6 cells (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_4, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__o21ai_2)

58443 values and attributes checked, 0 out of tolerance.

| arc type | points | checked | out | median | worst | worst value |
|---|---|---:|---:|---:|---:|---|
| cell_rise | grid | 5148 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__inv_1 pin Y related_pin A timing_type combinational table cell_rise at input_net_transition=1.2174 total_output_net_capacitance=0.0005 (grid): measured 0.211536, written 0.211535 (-0.0%, tolerance 5% or 0.001) |
| cell_rise | off-grid | 4488 | 0 | 0.13% | 2.85% | sky130_fd_sc_hd__inv_1 pin Y related_pin A timing_type combinational table cell_rise at input_net_transition=0.52813 total_output_net_capacitance=0.015558 (midpoint): measured 0.363645, written 0.353282 (-2.8%, tolerance 5% or 0.001) |
| cell_fall | grid | 5148 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__o21ai_2 pin Y related_pin A2 timing_type combinational table cell_fall at input_net_transition=1.2174 total_output_net_capacitance=0.0005 (grid): measured -0.000947306, written -0.000946963 (+0.0%, tolerance 5% or 0.001) |
| cell_fall | off-grid | 4488 | 0 | 0.14% | 4.89% | sky130_fd_sc_hd__inv_1 pin Y related_pin A timing_type combinational table cell_fall at input_net_transition=1.3513 total_output_net_capacitance=0.015558 (midpoint): measured 0.253385, written 0.240991 (-4.9%, tolerance 5% or 0.001) |
| rise_transition | grid | 5148 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__o21ai_2 pin Y related_pin B1 timing_type combinational when "!A1&A2" table rise_transition at input_net_transition=1.2174 total_output_net_capacitance=0.0005 (grid): measured 0.119609, written 0.119609 (-0.0%, tolerance 5% or 0.001) |
| rise_transition | off-grid | 4488 | 0 | 0.11% | 3.82% | sky130_fd_sc_hd__nand2_1 pin Y related_pin B timing_type combinational table rise_transition at input_net_transition=0.034996 total_output_net_capacitance=0.00063679 (midpoint): measured 0.0220961, written 0.0229396 (+3.8%, tolerance 5% or 0.001) |
| fall_transition | grid | 5148 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__o21ai_2 pin Y related_pin A2 timing_type combinational table fall_transition at input_net_transition=1.2174 total_output_net_capacitance=0.0005 (grid): measured 0.110607, written 0.110607 (-0.0%, tolerance 5% or 0.001) |
| fall_transition | off-grid | 4488 | 0 | 0.19% | 3.63% | sky130_fd_sc_hd__inv_1 pin Y related_pin A timing_type combinational table fall_transition at input_net_transition=0.080668 total_output_net_capacitance=0.015558 (midpoint): measured 0.0700171, written 0.07256 (+3.6%, tolerance 5% or 0.001) |
| internal_power rise_power | grid | 5148 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__o21ai_2 pin Y related_pin B1 when "A1&!A2" table rise_power at input_transition_time=1.2174 total_output_net_capacitance=0.002042 (grid): measured 0.011525, written 0.011525 (-0.0%, tolerance 5% or 0.0005) |
| internal_power rise_power | off-grid | 4488 | 0 | 0.04% | 3.74% | sky130_fd_sc_hd__fa_1 pin SUM related_pin B when "!A&CIN" table rise_power at input_transition_time=0.015182 total_output_net_capacitance=0.1381 (midpoint): measured 0.00680408, written 0.00643003 (-3.7%, tolerance 5% or 0.0005) |
| internal_power fall_power | grid | 5148 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__o21ai_2 pin Y related_pin A1 table fall_power at input_transition_time=1.2174 total_output_net_capacitance=0.000799 (grid): measured 0.0102886, written 0.0102886 (-0.0%, tolerance 5% or 0.0005) |
| internal_power fall_power | off-grid | 4488 | 0 | 0.05% | 3.74% | sky130_fd_sc_hd__fa_1 pin COUT related_pin B when "!A&CIN" table fall_power at input_transition_time=0.015182 total_output_net_capacitance=0.1389 (midpoint): measured 0.00680408, written 0.0064301 (-3.7%, tolerance 5% or 0.0005) |
| hidden_power | grid | 210 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__mux2_4 pin S when "A0&A1" table fall_power at input_transition_time=0.023051 (grid): measured 0.00448481, written 0.00448481 (-0.0%, tolerance 5% or 0.0005) |
| hidden_power | off-grid | 300 | 0 | 0.01% | 0.52% | sky130_fd_sc_hd__mux2_4 pin S when "A0&A1" table rise_power at input_transition_time=0.034996 (midpoint): measured 0.00449281, written 0.00454523 (+0.5%, tolerance 5% or 0.0005) |
| leakage_power | - | 32 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__o21ai_2 when "A1&!A2&B1" table leakage_power: measured 0.0281246, written 0.0281246 (+0.0%, tolerance 5% or 0.001) |
| cell_leakage_power | - | 6 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__o21ai_2 table cell_leakage_power: measured 0.0157049, written 0.0157049 (+0.0%, tolerance 5% or 0.001) |
| pin capacitance | - | 39 | 0 | 0.00% | 0.00% | sky130_fd_sc_hd__nand2_1 pin A table capacitance: measured 0.00205682, written 0.00205682 (-0.0%, tolerance 5% or 0.0001) |
| function | - | 7 | 0 | - | - |  |
| timing_sense | - | 33 | 0 | - | - |  |
