## sg13g2 signoff-check: ours against the shipped tables

5415 points in 5 cells; relative error = (ours - shipped) / max(|shipped|, floor), floors time 1e-12, energy 1e-15, cap 1e-16, leakage 1e-11 (SI). Arcs matched on the same `when`; 1152 points of our `when` arcs that the kit does not ship are in the second table, 26 tables had no shipped counterpart at all.

| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |
|---|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 936 | 2.6% | 10.2% | 36.0% | 0 | 25.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_rise at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| cell_fall | 936 | 3.2% | 11.6% | 25.3% | 0 | 25.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table cell_fall at input_transition=1.86e-11 total_output_net_capacitance=2.86e-15 |
| rise_transition | 936 | 2.4% | 10.8% | -61.9% | 0 | 25.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table rise_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| fall_transition | 936 | 3.0% | 13.6% | -59.8% | 0 | 25.0% ok | sg13g2_mux2_1 pin X related_pin S timing_type combinational table fall_transition at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| internal_power rise_power | 792 | 14.9% | 66.0% | 175.8% | 0 | 35.0% ok | sg13g2_nand2_1 pin Y related_pin B table rise_power at input_transition=3.294e-10 total_output_net_capacitance=3e-13 |
| internal_power fall_power | 792 | 11.6% | 38.0% | 98.5% | 0 | 35.0% ok | sg13g2_mux2_1 pin X related_pin S when "A0&!A1" table fall_power at input_transition=2.507e-09 total_output_net_capacitance=1e-15 |
| hidden_power | 28 | 12.9% | 19.8% | -22.1% | 0 |  | sg13g2_mux2_1 pin S when "!A0&!A1" table fall_power at input_transition=9.66e-11 |
| leakage_power | 24 | 22.3% | 40.8% | -77.4% | 0 |  | sg13g2_a21oi_1 when "A1&A2&B1" table leakage_power |
| cell_leakage_power | 5 | 24.8% | 31.4% | -33.8% | 0 |  | sg13g2_a21oi_1 table cell_leakage_power |
| pin capacitance | 30 | 23.8% | 30.8% | 33.4% | 0 |  | sg13g2_a21oi_1 pin B1 table fall_capacitance |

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

Our `when` arcs against the kit's default arc (not in the figures above):

| arc type | count | median | p90 | worst |
|---|---:|---:|---:|---:|
| cell_rise | 144 | 1.9% | 5.9% | -12.0% |
| cell_fall | 144 | 2.1% | 6.7% | 8.2% |
| rise_transition | 144 | 1.3% | 10.7% | 32.9% |
| fall_transition | 144 | 6.2% | 26.3% | -31.6% |
| internal_power rise_power | 288 | 4.4% | 12.8% | -15.4% |
| internal_power fall_power | 288 | 8.5% | 15.1% | -17.8% |

Without a shipped counterpart: sg13g2_a21oi_1 pin A1 when "!A2&!B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&!B1" table rise_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "!A2&B1" table rise_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table fall_power; sg13g2_a21oi_1 pin A1 when "A2&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&!B1" table rise_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "!A1&B1" table rise_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table fall_power; sg13g2_a21oi_1 pin A2 when "A1&B1" table rise_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table fall_power; sg13g2_a21oi_1 pin B1 when "A1&A2" table rise_power; sg13g2_mux2_1 pin A0 when "!A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "!A1&S" table rise_power; sg13g2_mux2_1 pin A0 when "A1&S" table fall_power; sg13g2_mux2_1 pin A0 when "A1&S" table rise_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "!A0&!S" table rise_power; sg13g2_mux2_1 pin A1 when "A0&!S" table fall_power; sg13g2_mux2_1 pin A1 when "A0&!S" table rise_power; sg13g2_nand2_1 pin A when "!B" table fall_power; sg13g2_nand2_1 pin A when "!B" table rise_power; sg13g2_nand2_1 pin B when "!A" table fall_power; sg13g2_nand2_1 pin B when "!A" table rise_power

![compare_sg13g2_by_arc_type](compare_sg13g2_by_arc_type.png)
![compare_sg13g2_by_cell](compare_sg13g2_by_cell.png)
