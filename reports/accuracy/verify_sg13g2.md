## verify, sg13g2 signoff-check: 5 cells (sg13g2_a21oi_1, sg13g2_buf_1, sg13g2_inv_1, sg13g2_mux2_1, sg13g2_nand2_1)

12469 values and attributes checked, 0 out of tolerance.

| arc type | points | checked | out | median | worst | worst value |
|---|---|---:|---:|---:|---:|---|
| cell_rise | grid | 1080 | 0 | 0.00% | 0.00% | sg13g2_a21oi_1 pin Y related_pin A2 timing_type combinational table cell_rise at input_net_transition=0.042388 total_output_net_capacitance=0.001 (grid): measured 0.0642014, written 0.0642014 (+0.0%, tolerance 5% or 0.001) |
| cell_rise | off-grid | 900 | 0 | 0.46% | 4.87% | sg13g2_inv_1 pin Y related_pin A timing_type combinational table cell_rise at input_net_transition=1.7796 total_output_net_capacitance=0.013836 (midpoint): measured 0.330627, written 0.314525 (-4.9%, tolerance 5% or 0.001) |
| cell_fall | grid | 1080 | 0 | 0.00% | 0.00% | sg13g2_a21oi_1 pin Y related_pin B1 timing_type combinational table cell_fall at input_net_transition=2.5074 total_output_net_capacitance=0.0234 (grid): measured 0.52782, written 0.52782 (-0.0%, tolerance 5% or 0.001) |
| cell_fall | off-grid | 900 | 0 | 0.58% | 4.71% | sg13g2_a21oi_1 pin Y related_pin B1 timing_type combinational when "!A1&A2" table cell_fall at input_net_transition=1.7796 total_output_net_capacitance=0.013836 (midpoint): measured 0.348228, written 0.331828 (-4.7%, tolerance 5% or 0.001) |
| rise_transition | grid | 1080 | 0 | 0.00% | 0.00% | sg13g2_a21oi_1 pin Y related_pin B1 timing_type combinational when "!A1&!A2" table rise_transition at input_net_transition=0.3294 total_output_net_capacitance=0.039 (grid): measured 0.263007, written 0.263007 (+0.0%, tolerance 5% or 0.001) |
| rise_transition | off-grid | 900 | 0 | 0.26% | 3.89% | sg13g2_inv_1 pin Y related_pin A timing_type combinational table rise_transition at input_net_transition=0.89963 total_output_net_capacitance=0.013836 (midpoint): measured 0.222791, written 0.214123 (-3.9%, tolerance 5% or 0.001) |
| fall_transition | grid | 1080 | 0 | 0.00% | 0.00% | sg13g2_nand2_1 pin Y related_pin A timing_type combinational table fall_transition at input_net_transition=2.5074 total_output_net_capacitance=0.0234 (grid): measured 0.529206, written 0.529206 (-0.0%, tolerance 5% or 0.001) |
| fall_transition | off-grid | 900 | 0 | 0.34% | 4.29% | sg13g2_a21oi_1 pin Y related_pin B1 timing_type combinational table fall_transition at input_net_transition=0.06399 total_output_net_capacitance=0.0048371 (midpoint): measured 0.030988, written 0.0323163 (+4.3%, tolerance 5% or 0.001) |
| internal_power rise_power | grid | 1080 | 0 | 0.00% | 0.00% | sg13g2_mux2_1 pin X related_pin A0 when "A1&!S" table rise_power at input_transition_time=1.263 total_output_net_capacitance=0.008181 (grid): measured 0.0106464, written 0.0106464 (-0.0%, tolerance 5% or 0.0005) |
| internal_power rise_power | off-grid | 900 | 0 | 0.21% | 4.25% | sg13g2_a21oi_1 pin Y related_pin B1 when "A1&!A2" table rise_power at input_transition_time=0.028079 total_output_net_capacitance=0.23238 (midpoint): measured 0.00377702, written 0.00335246 (-4.2%, tolerance 5% or 0.0005) |
| internal_power fall_power | grid | 1080 | 0 | 0.00% | 0.00% | sg13g2_a21oi_1 pin Y related_pin B1 when "A1&!A2" table fall_power at input_transition_time=2.5074 total_output_net_capacitance=0.001 (grid): measured 0.010999, written 0.010999 (-0.0%, tolerance 5% or 0.0005) |
| internal_power fall_power | off-grid | 900 | 0 | 0.18% | 2.14% | sg13g2_inv_1 pin Y related_pin A table fall_power at input_transition_time=1.7796 total_output_net_capacitance=0.013836 (midpoint): measured 0.0058872, written 0.00610087 (+2.1%, tolerance 5% or 0.0005) |
| hidden_power | grid | 210 | 0 | 0.00% | 0.00% | sg13g2_nand2_1 pin A when "!B" table fall_power at input_transition_time=0.3294 (grid): measured 0.00129542, written 0.00129542 (-0.0%, tolerance 5% or 0.0005) |
| hidden_power | off-grid | 300 | 0 | 0.01% | 1.21% | sg13g2_mux2_1 pin S when "A0&A1" table rise_power at input_transition_time=0.042388 (midpoint): measured 0.00320756, written 0.00332894 (+1.2%, tolerance 5% or 0.0005) |
| leakage_power | - | 24 | 0 | 0.00% | 0.00% | sg13g2_buf_1 when "!A" table leakage_power: measured 108.237, written 108.237 (+0.0%, tolerance 5% or 1) |
| cell_leakage_power | - | 5 | 0 | 0.00% | 0.00% | sg13g2_inv_1 table cell_leakage_power: measured 47.3767, written 47.3767 (-0.0%, tolerance 5% or 1) |
| pin capacitance | - | 30 | 0 | 0.00% | 0.00% | sg13g2_nand2_1 pin A table fall_capacitance: measured 0.00374683, written 0.00374683 (+0.0%, tolerance 5% or 0.0001) |
| function | - | 5 | 0 | - | - |  |
| timing_sense | - | 15 | 0 | - | - |  |
