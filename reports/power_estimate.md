# Early power estimate: liberty-based per-gate-per-MHz

Written by `hapgem estimate --report` (`make estimate`); the method is issue 5 after Verma (`docs/references/001_418a34b13c863ade.txt`), the arithmetic in `hapgem/estimate/figure.py`'s docstring.

Design `pe_mix` (`tests/cases/pe_mix.v`: counter, 8x8 multiply-accumulate, 16-bit ALU), mapped by yosys (`hapgem/checks/templates/map.ys.j2`), clock `clk` at 10 ns (100 MHz); OpenSTA `report_power` (`hapgem/checks/templates/report_power.tcl.j2`) with `set_power_activity -global -activity 0.1` and `-input -activity 0.1`, no parasitics, no output load; the clock net toggles at its own rate. Liberty figure: six bounding points, S = 0.1, f = 1 MHz. Per-gate-per-MHz from report_power = (internal + switching) / mapped cells / clock MHz (leakage left out, as the Liberty figure has none).

## Mature reference: shipped `sky130_fd_sc_hd__tt_025C_1v80.lib`

- mapped cells: 852; report_power: internal 0.0003622 W, switching 8.643e-05 W, leakage 2.506e-09 W
- **Pref-mat = 5.266e-09 W/MHz**, **Plib-mat = 1.016e-08 W/MHz** (over 852 cells), Pref-mat / Plib-mat = 0.5184
- mix: nand2_1 119, nor2_1 74, a21oi_1 72, xnor2_1 72, dfxtp_1 69, o21ai_0 64, maj3_1 52, xor2_1 39, nand3_1 29, a211oi_1 23, nor3_1 23, nor2b_1 20, inv_1 16, and2_0 15, xnor3_1 13, a21o_1 12, a31oi_1 11, nand2b_1 11, o22ai_1 10, and3_1 9, o21a_1 9, mux2i_1 8, nand4_1 8, o211ai_1 8, o221ai_1 6, xor3_1 6, a22o_1 5, a22oi_1 4, or2_0 4, or3_1 4, a221oi_1 3, a32oi_1 3, mux2_1 3, o21bai_1 3, o32ai_1 3, a21boi_0 2, and3b_1 2, nor4_1 2, o2111ai_1 2, a221o_1 1, a311o_1 1, and4_1 1, mux4_2 1, nand3b_1 1, nand4b_1 1, nor3b_1 1, nor4b_1 1, o211a_1 1, o311ai_0 1, o31ai_1 1, or3b_1 1, or4_1 1, or4b_1 1
- dont_use `sky130_fd_sc_hd__lpflow_*`: lpflow_bleeder_1, lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_16, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_16, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_decapkapwr_12, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_inputiso1p_1, lpflow_inputisolatch_1, lpflow_isobufsrc_1, lpflow_isobufsrc_16, lpflow_isobufsrc_2, lpflow_isobufsrc_4, lpflow_isobufsrc_8, lpflow_isobufsrckapwr_16, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4
- dont_use `sky130_fd_sc_hd__probe*`: probe_p_8, probec_p_8
- dont_use `sky130_fd_sc_hd__dlygate*`: dlygate4sd1_1, dlygate4sd2_1, dlygate4sd3_1
- dont_use `sky130_fd_sc_hd__dlymetal*`: dlymetal6s2s_1, dlymetal6s4s_1, dlymetal6s6s_1
- dont_use `sky130_fd_sc_hd__clkdlybuf*`: clkdlybuf4s15_1, clkdlybuf4s15_2, clkdlybuf4s18_1, clkdlybuf4s18_2, clkdlybuf4s25_1, clkdlybuf4s25_2, clkdlybuf4s50_1, clkdlybuf4s50_2
- dont_use `sky130_fd_sc_hd__clkbuf_*`: clkbuf_1, clkbuf_16, clkbuf_2, clkbuf_4, clkbuf_8
- dont_use `sky130_fd_sc_hd__clkinv*`: clkinv_1, clkinv_16, clkinv_2, clkinv_4, clkinv_8, clkinvlp_2, clkinvlp_4
- dont_use `sky130_fd_sc_hd__dlclkp_*`: dlclkp_1, dlclkp_2, dlclkp_4
- dont_use `sky130_fd_sc_hd__sdlclkp_*`: sdlclkp_1, sdlclkp_2, sdlclkp_4

## Prediction against report_power, on our libraries

Predicted = Plib-new x Pref-mat / Plib-mat; report_power is of the same design mapped onto our library, per mapped cell per MHz. The ratio is reported, not a pass mark. Our libraries hold only the characterised cells, so the design maps onto far fewer cell types than on the shipped library.

Per gate per MHz against supply, process and temperature: every operating condition of `hapgem/kit/corners.toml` (issue 15).

| kit | condition | process section | temperature | supply | mapped cells | Plib-new (W/MHz) | predicted (W/MHz) | report_power (W/MHz) | predicted / report_power |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| sky130 | signoff-check | tt | 25 C | 1.8 V | 1946 | 1.434e-08 | 7.435e-09 | 2.119e-09 | 3.509 |
| sky130 | ss_100C_1v60 | ss | 100 C | 1.6 V | 1946 | 3.15e-09 | 1.633e-09 | 1.682e-09 | 0.971 |
| sky130 | ff_n40C_1v95 | ff | -40 C | 1.95 V | 1946 | 2.173e-08 | 1.126e-08 | 2.48e-09 | 4.542 |
| sky130 | sensor-sleep | tt | 25 C | 1 V | 1946 | 4.403e-09 | 2.282e-09 | 4.917e-10 | 4.641 |
| sky130 | sensor-sleep-ss-hot | ss | 100 C | 1 V | 1946 | 4.431e-09 | 2.297e-09 | 5.644e-10 | 4.069 |
| sky130 | sensor-sleep-ff-cold | ff | -40 C | 1 V | 1946 | 4.32e-09 | 2.239e-09 | 4.186e-10 | 5.350 |
| sg13g2 | signoff-check | tt | 25 C | 1.2 V | 1749 | 1.142e-08 | 5.92e-09 | 1.038e-09 | 5.702 |
| sg13g2 | slow_1p08V_125C | ss | 125 C | 1.08 V | 1749 | 9.165e-09 | 4.751e-09 | 8.129e-10 | 5.844 |
| sg13g2 | fast_1p32V_m40C | ff | -40 C | 1.32 V | 1749 | 1.427e-08 | 7.4e-09 | 1.306e-09 | 5.666 |
| sg13g2 | sensor-sleep | tt | 25 C | 0.8 V | 1749 | 4.991e-09 | 2.587e-09 | 4.435e-10 | 5.833 |
| sg13g2 | sensor-sleep-ss-hot | ss | 125 C | 0.8 V | 1749 | 5.002e-09 | 2.593e-09 | 4.361e-10 | 5.945 |
| sg13g2 | sensor-sleep-ff-cold | ff | -40 C | 0.8 V | 1749 | 4.991e-09 | 2.587e-09 | 4.565e-10 | 5.668 |

- sky130 signoff-check (`sky130_fd_sc_hd__hapgem_tt_025C_1v80.lib`): report_power internal 0.0002661 W, switching 0.0001463 W, leakage 4.106e-09 W; mix: nand2_1 1148, inv_1 589, o21ai_2 138, dfxtp_1 69, mux2_4 2
  - dont_use `sky130_fd_sc_hd__dlclkp_*`: dlclkp_1
  - dont_use `sky130_fd_sc_hd__sdlclkp_*`: sdlclkp_2
- sky130 ss_100C_1v60 (`sky130_fd_sc_hd__hapgem_ss_100C_1v60.lib`): report_power internal 0.000214 W, switching 0.0001133 W, leakage 1.216e-08 W; mix: nand2_1 1148, inv_1 589, o21ai_2 138, dfxtp_1 69, mux2_4 2
  - dont_use: no cell of the library matched
- sky130 ff_n40C_1v95 (`sky130_fd_sc_hd__hapgem_ff_n40C_1v95.lib`): report_power internal 0.0003082 W, switching 0.0001744 W, leakage 1.314e-08 W; mix: nand2_1 1148, inv_1 589, o21ai_2 138, dfxtp_1 69, mux2_4 2
  - dont_use: no cell of the library matched
- sky130 sensor-sleep (`sky130_fd_sc_hd__hapgem_tt_025C_1v00.lib`): report_power internal 5.743e-05 W, switching 3.826e-05 W, leakage 6.684e-11 W; mix: nand2_1 1148, inv_1 589, o21ai_2 138, dfxtp_1 69, mux2_4 2
  - dont_use `sky130_fd_sc_hd__dlclkp_*`: dlclkp_1
  - dont_use `sky130_fd_sc_hd__sdlclkp_*`: sdlclkp_2
- sky130 sensor-sleep-ss-hot (`sky130_fd_sc_hd__hapgem_ss_100C_1v00.lib`): report_power internal 7.076e-05 W, switching 3.906e-05 W, leakage 5.612e-09 W; mix: nand2_1 1148, inv_1 589, o21ai_2 138, dfxtp_1 69, mux2_4 2
  - dont_use: no cell of the library matched
- sky130 sensor-sleep-ff-cold (`sky130_fd_sc_hd__hapgem_ff_n40C_1v00.lib`): report_power internal 4.399e-05 W, switching 3.747e-05 W, leakage 5.647e-12 W; mix: nand2_1 1148, inv_1 589, o21ai_2 138, dfxtp_1 69, mux2_4 2
  - dont_use: no cell of the library matched
- sg13g2 signoff-check (`sg13g2_stdcell__hapgem_tt_025C_1v20.lib`): report_power internal 9.795e-05 W, switching 8.366e-05 W, leakage 1.648e-07 W; mix: nand2_1 925, inv_1 466, a21oi_1 283, dfrbpq_1 69, mux2_1 6
  - dont_use `sg13g2_slgcp_*`: slgcp_1
- sg13g2 slow_1p08V_125C (`sg13g2_stdcell__hapgem_ss_125C_1v08.lib`): report_power internal 7.906e-05 W, switching 6.311e-05 W, leakage 7.234e-07 W; mix: nand2_1 925, inv_1 466, a21oi_1 283, dfrbpq_1 69, mux2_1 6
  - dont_use: no cell of the library matched
- sg13g2 fast_1p32V_m40C (`sg13g2_stdcell__hapgem_ff_n40C_1v32.lib`): report_power internal 0.0001212 W, switching 0.0001072 W, leakage 3.74e-07 W; mix: nand2_1 925, inv_1 466, a21oi_1 283, dfrbpq_1 69, mux2_1 6
  - dont_use: no cell of the library matched
- sg13g2 sensor-sleep (`sg13g2_stdcell__hapgem_tt_025C_0v80.lib`): report_power internal 4.287e-05 W, switching 3.47e-05 W, leakage 4.816e-08 W; mix: nand2_1 925, inv_1 466, a21oi_1 283, dfrbpq_1 69, mux2_1 6
  - dont_use `sg13g2_slgcp_*`: slgcp_1
- sg13g2 sensor-sleep-ss-hot (`sg13g2_stdcell__hapgem_ss_125C_0v80.lib`): report_power internal 4.289e-05 W, switching 3.338e-05 W, leakage 4.214e-07 W; mix: nand2_1 925, inv_1 466, a21oi_1 283, dfrbpq_1 69, mux2_1 6
  - dont_use: no cell of the library matched
- sg13g2 sensor-sleep-ff-cold (`sg13g2_stdcell__hapgem_ff_n40C_0v80.lib`): report_power internal 4.338e-05 W, switching 3.645e-05 W, leakage 3.478e-08 W; mix: nand2_1 925, inv_1 466, a21oi_1 283, dfrbpq_1 69, mux2_1 6
  - dont_use: no cell of the library matched

- sky130, ss_100C_1v60 / signoff-check: predicted 0.220, report_power 0.794
- sky130, ff_n40C_1v95 / signoff-check: predicted 1.515, report_power 1.170
- sky130, sensor-sleep / signoff-check: predicted 0.307, report_power 0.232
- sky130, sensor-sleep-ss-hot / signoff-check: predicted 0.309, report_power 0.266
- sky130, sensor-sleep-ff-cold / signoff-check: predicted 0.301, report_power 0.198
- sg13g2, slow_1p08V_125C / signoff-check: predicted 0.802, report_power 0.783
- sg13g2, fast_1p32V_m40C / signoff-check: predicted 1.250, report_power 1.258
- sg13g2, sensor-sleep / signoff-check: predicted 0.437, report_power 0.427
- sg13g2, sensor-sleep-ss-hot / signoff-check: predicted 0.438, report_power 0.420
- sg13g2, sensor-sleep-ff-cold / signoff-check: predicted 0.437, report_power 0.440

For orientation, the mix difference taken out: the reference library cut down to the cells of our library (every other cell dont_use), so that both mappings use the same cells. Pref-mat' and Plib-mat' are that mapping's figures; predicted' = Plib-new x Pref-mat' / Plib-mat'.

| kit | condition | mapped cells on the cut reference | Pref-mat' (W/MHz) | Plib-mat' (W/MHz) | predicted' (W/MHz) | report_power (W/MHz) | predicted' / report_power |
|---|---|---:|---:|---:|---:|---:|---:|
| sky130 | signoff-check | 1946 | 2.667e-09 | 1.433e-08 | 2.67e-09 | 2.119e-09 | 1.260 |
| sky130 | ss_100C_1v60 | 1946 | 2.667e-09 | 1.433e-08 | 5.863e-10 | 1.682e-09 | 0.349 |
| sky130 | ff_n40C_1v95 | 1946 | 2.667e-09 | 1.433e-08 | 4.044e-09 | 2.48e-09 | 1.631 |
| sky130 | sensor-sleep | 1946 | 2.667e-09 | 1.433e-08 | 8.195e-10 | 4.917e-10 | 1.666 |
| sky130 | sensor-sleep-ss-hot | 1946 | 2.667e-09 | 1.433e-08 | 8.246e-10 | 5.644e-10 | 1.461 |
| sky130 | sensor-sleep-ff-cold | 1946 | 2.667e-09 | 1.433e-08 | 8.04e-10 | 4.186e-10 | 1.921 |

## Per cell

Slews fast / mid / slow in the library's time unit, loads min / max per output in its load unit (ns, pF); the six totals (internal + switching, nW at S and 1 MHz) in the order (fast, min), (fast, max), (mid, min), (mid, max), (slow, min), (slow, max); their mean is the figure. `in mix` counts the cell in the design mapped onto that library.

| kit | cell | condition | slews | loads | six totals (nW) | figure (W/MHz) | in mix |
|---|---|---|---|---|---|---:|---:|
| sky130 | buf_1 | signoff-check | 0.01 / 0.2823 / 1.5 | X 0.0005 / 0.13 | 0.97 / 21.7 / 0.887 / 21.7 / 1.03 / 21.9 | 1.138e-08 | 0 |
| sky130 | dfxtp_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Q 0.0005 / 0.1621 | 7.37 / 33.3 / 7.15 / 33.1 / 7.34 / 33.4 | 2.026e-08 | 69 |
| sky130 | dlclkp_1 | signoff-check | 0.01 / 0.2823 / 1.5 | GCLK 0.0005 / 0.1529 | 4.45 / 29 / 4.2 / 28.8 / 4.47 / 29.1 | 1.666e-08 | 0 |
| sky130 | dlxtp_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Q 0.0005 / 0.1602 | 5.06 / 30.7 / 4.83 / 30.5 / 5.13 / 30.9 | 1.784e-08 | 0 |
| sky130 | fa_1 | signoff-check | 0.01 / 0.2823 / 1.5 | COUT 0.0005 / 0.1566; SUM 0.0005 / 0.1557 | 2.89 / 52.9 / 2.8 / 52.8 / 2.81 / 53 | 2.786e-08 | 0 |
| sky130 | inv_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Y 0.0005 / 0.1813 | 0.393 / 29.1 / 0.354 / 29.2 / 0.574 / 29.2 | 1.48e-08 | 589 |
| sky130 | mux2_4 | signoff-check | 0.01 / 0.2823 / 1.5 | X 0.0005 / 0.5365 | 4.21 / 90.9 / 4.07 / 90.7 / 4.5 / 91 | 4.757e-08 | 2 |
| sky130 | nand2_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Y 0.0005 / 0.1666 | 0.592 / 27.2 / 0.533 / 27.2 / 0.704 / 27.2 | 1.39e-08 | 1148 |
| sky130 | o21ai_2 | signoff-check | 0.01 / 0.2823 / 1.5 | Y 0.0005 / 0.1392 | 1.5 / 23.9 / 1.38 / 23.8 / 1.62 / 23.8 | 1.267e-08 | 138 |
| sky130 | sdfxtp_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Q 0.0005 / 0.163 | 9.14 / 35.2 / 8.85 / 34.9 / 9.17 / 35.4 | 2.209e-08 | 0 |
| sky130 | sdlclkp_2 | signoff-check | 0.01 / 0.2823 / 1.5 | GCLK 0.0005 / 0.3012 | 5.53 / 54 / 5.26 / 53.8 / 5.63 / 54.2 | 2.973e-08 | 0 |
| sky130 | buf_1 | ss_100C_1v60 | 0.01 / 0.2236 / 1.057 | X 0.0005 / 0.03354 | 0.789 / 5.04 / 0.719 / 4.98 / 0.722 / 4.98 | 2.872e-09 | 0 |
| sky130 | dfxtp_1 | ss_100C_1v60 | 0.01 / 0.2236 / 1.057 | Q 0.0005 / 0.03915 | 5.9 / 10.9 / 5.78 / 10.8 / 5.7 / 10.7 | 8.283e-09 | 69 |
| sky130 | fa_1 | ss_100C_1v60 | 0.01 / 0.2236 / 1.057 | COUT 0.0005 / 0.03874; SUM 0.0005 / 0.03863 | 2.31 / 12.2 / 2.26 / 12.1 / 2.22 / 12 | 7.182e-09 | 0 |
| sky130 | inv_1 | ss_100C_1v60 | 0.01 / 0.2236 / 1.057 | Y 0.0005 / 0.04378 | 0.332 / 5.87 / 0.282 / 5.85 / 0.317 / 5.83 | 3.081e-09 | 589 |
| sky130 | mux2_4 | ss_100C_1v60 | 0.01 / 0.2236 / 1.057 | X 0.0005 / 0.3179 | 3.37 / 44.1 / 3.25 / 44 / 3.28 / 43.9 | 2.365e-08 | 2 |
| sky130 | nand2_1 | ss_100C_1v60 | 0.01 / 0.2236 / 1.057 | Y 0.0005 / 0.03711 | 0.501 / 5.18 / 0.44 / 5.16 / 0.46 / 5.13 | 2.813e-09 | 1148 |
| sky130 | o21ai_2 | ss_100C_1v60 | 0.01 / 0.2236 / 1.057 | Y 0.0005 / 0.03452 | 1.27 / 5.63 / 1.16 / 5.57 / 1.17 / 5.52 | 3.388e-09 | 138 |
| sky130 | buf_1 | ff_n40C_1v95 | 0.01 / 0.2823 / 1.5 | X 0.0005 / 0.1749 | 1.1 / 33.6 / 1.05 / 33.6 / 1.57 / 34.5 | 1.756e-08 | 0 |
| sky130 | dfxtp_1 | ff_n40C_1v95 | 0.01 / 0.2823 / 1.5 | Q 0.0005 / 0.2161 | 8.56 / 48.3 / 8.35 / 48.2 / 9.37 / 49.8 | 2.878e-08 | 69 |
| sky130 | fa_1 | ff_n40C_1v95 | 0.01 / 0.2823 / 1.5 | COUT 0.0005 / 0.2051; SUM 0.0005 / 0.2042 | 3.4 / 79.2 / 3.29 / 79.3 / 3.54 / 80.2 | 4.149e-08 | 0 |
| sky130 | inv_1 | ff_n40C_1v95 | 0.01 / 0.2823 / 1.5 | Y 0.0005 / 0.2371 | 0.431 / 43.5 / 0.459 / 43.6 / 1.22 / 43.9 | 2.219e-08 | 589 |
| sky130 | mux2_4 | ff_n40C_1v95 | 0.01 / 0.2823 / 1.5 | X 0.0005 / 0.705 | 5.02 / 138 / 4.96 / 138 / 6.57 / 139 | 7.19e-08 | 2 |
| sky130 | nand2_1 | ff_n40C_1v95 | 0.01 / 0.2823 / 1.5 | Y 0.0005 / 0.2216 | 0.656 / 41.4 / 0.641 / 41.4 / 1.28 / 41.7 | 2.119e-08 | 1148 |
| sky130 | o21ai_2 | ff_n40C_1v95 | 0.01 / 0.2823 / 1.5 | Y 0.0005 / 0.1932 | 1.68 / 38 / 1.61 / 38 / 2.57 / 38.1 | 2e-08 | 138 |
| sky130 | buf_1 | sensor-sleep | 0.08702 / 2.457 / 13.05 | X 0.0005 / 0.13 | 0.288 / 6.73 / 0.269 / 6.72 / 0.259 / 6.72 | 3.498e-09 | 0 |
| sky130 | dfxtp_1 | sensor-sleep | 0.08702 / 2.457 / 13.05 | Q 0.0005 / 0.1621 | 1.8 / 9.8 / 2.17 / 10.2 / 2.14 / 10.2 | 6.041e-09 | 69 |
| sky130 | dlclkp_1 | sensor-sleep | 0.08702 / 2.457 / 13.05 | GCLK 0.0005 / 0.1529 | 1.21 / 8.79 / 1.26 / 8.85 / 1.23 / 8.82 | 5.027e-09 | 0 |
| sky130 | dlxtp_1 | sensor-sleep | 0.08702 / 2.457 / 13.05 | Q 0.0005 / 0.1602 | 1.48 / 9.38 / 1.44 / 9.35 / 1.41 / 9.35 | 5.4e-09 | 0 |
| sky130 | fa_1 | sensor-sleep | 0.08702 / 2.457 / 13.05 | COUT 0.0005 / 0.1566; SUM 0.0005 / 0.1557 | 0.819 / 16.3 / 0.803 / 16.2 / 0.789 / 16.3 | 8.53e-09 | 0 |
| sky130 | inv_1 | sensor-sleep | 0.08702 / 2.457 / 13.05 | Y 0.0005 / 0.1813 | 0.12 / 9 / 0.108 / 9 / 0.104 / 9.01 | 4.556e-09 | 589 |
| sky130 | mux2_4 | sensor-sleep | 0.08702 / 2.457 / 13.05 | X 0.0005 / 0.5365 | 1.16 / 27.9 / 1.13 / 27.9 / 1.1 / 27.9 | 1.45e-08 | 2 |
| sky130 | nand2_1 | sensor-sleep | 0.08702 / 2.457 / 13.05 | Y 0.0005 / 0.1666 | 0.17 / 8.4 / 0.157 / 8.4 / 0.153 / 8.4 | 4.278e-09 | 1148 |
| sky130 | o21ai_2 | sensor-sleep | 0.08702 / 2.457 / 13.05 | Y 0.0005 / 0.1392 | 0.391 / 7.28 / 0.368 / 7.28 / 0.357 / 7.27 | 3.824e-09 | 138 |
| sky130 | sdfxtp_1 | sensor-sleep | 0.08702 / 2.457 / 13.05 | Q 0.0005 / 0.163 | 2.16 / 10.2 / 2.72 / 10.8 / 2.7 / 10.8 | 6.554e-09 | 0 |
| sky130 | sdlclkp_2 | sensor-sleep | 0.08702 / 2.457 / 13.05 | GCLK 0.0005 / 0.3012 | 1.51 / 16.5 / 1.57 / 16.6 / 1.53 / 16.5 | 9.029e-09 | 0 |
| sky130 | buf_1 | sensor-sleep-ss-hot | 0.06707 / 1.893 / 10.06 | X 0.0005 / 0.13 | 0.298 / 6.73 / 0.277 / 6.72 / 0.266 / 6.72 | 3.503e-09 | 0 |
| sky130 | dfxtp_1 | sensor-sleep-ss-hot | 0.06707 / 1.893 / 10.06 | Q 0.0005 / 0.1621 | 2.07 / 10.1 / 2.31 / 10.3 / 2.28 / 10.3 | 6.225e-09 | 69 |
| sky130 | fa_1 | sensor-sleep-ss-hot | 0.06707 / 1.893 / 10.06 | COUT 0.0005 / 0.1566; SUM 0.0005 / 0.1557 | 0.838 / 16.3 / 0.826 / 16.3 / 0.811 / 16.3 | 8.546e-09 | 0 |
| sky130 | inv_1 | sensor-sleep-ss-hot | 0.06707 / 1.893 / 10.06 | Y 0.0005 / 0.1813 | 0.127 / 9.05 / 0.112 / 9.05 / 0.109 / 9.05 | 4.583e-09 | 589 |
| sky130 | mux2_4 | sensor-sleep-ss-hot | 0.06707 / 1.893 / 10.06 | X 0.0005 / 0.5365 | 1.21 / 28 / 1.17 / 27.9 / 1.15 / 27.9 | 1.456e-08 | 2 |
| sky130 | nand2_1 | sensor-sleep-ss-hot | 0.06707 / 1.893 / 10.06 | Y 0.0005 / 0.1666 | 0.181 / 8.42 / 0.166 / 8.42 / 0.162 / 8.42 | 4.295e-09 | 1148 |
| sky130 | o21ai_2 | sensor-sleep-ss-hot | 0.06707 / 1.893 / 10.06 | Y 0.0005 / 0.1392 | 0.429 / 7.33 / 0.401 / 7.32 / 0.39 / 7.31 | 3.863e-09 | 138 |
| sky130 | buf_1 | sensor-sleep-ff-cold | 0.1243 / 3.509 / 18.64 | X 0.0005 / 0.13 | 0.277 / 6.73 / 0.261 / 6.72 / 0.253 / 6.71 | 3.492e-09 | 0 |
| sky130 | dfxtp_1 | sensor-sleep-ff-cold | 0.1243 / 3.509 / 18.64 | Q 0.0005 / 0.1621 | 1.54 / 9.45 / 2.13 / 10.1 / 2.1 / 10.1 | 5.893e-09 | 69 |
| sky130 | fa_1 | sensor-sleep-ff-cold | 0.1243 / 3.509 / 18.64 | COUT 0.0005 / 0.1566; SUM 0.0005 / 0.1557 | 0.799 / 16.1 / 0.781 / 16.1 / 0.767 / 16.2 | 8.465e-09 | 0 |
| sky130 | inv_1 | sensor-sleep-ff-cold | 0.1243 / 3.509 / 18.64 | Y 0.0005 / 0.1813 | 0.112 / 8.79 / 0.105 / 8.78 / 0.1 / 8.78 | 4.446e-09 | 589 |
| sky130 | mux2_4 | sensor-sleep-ff-cold | 0.1243 / 3.509 / 18.64 | X 0.0005 / 0.5365 | 1.11 / 27.8 / 1.08 / 27.8 / 1.06 / 27.8 | 1.444e-08 | 2 |
| sky130 | nand2_1 | sensor-sleep-ff-cold | 0.1243 / 3.509 / 18.64 | Y 0.0005 / 0.1666 | 0.158 / 8.3 / 0.149 / 8.3 / 0.145 / 8.3 | 4.224e-09 | 1148 |
| sky130 | o21ai_2 | sensor-sleep-ff-cold | 0.1243 / 3.509 / 18.64 | Y 0.0005 / 0.1392 | 0.356 / 6.95 / 0.339 / 6.95 / 0.33 / 6.98 | 3.649e-09 | 138 |
| sg13g2 | a21oi_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.473 / 21.9 / 0.448 / 21.9 / 1.15 / 22.1 | 1.133e-08 | 283 |
| sg13g2 | buf_1 | signoff-check | 0.0186 / 0.174 / 2.507 | X 0.001 / 0.3 | 0.622 / 22.2 / 0.603 / 22.2 / 1.32 / 22.8 | 1.161e-08 | 0 |
| sg13g2 | dfrbpq_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Q 0.001 / 0.3 | 3.5 / 25.1 / 3.43 / 25 / 5.43 / 27 | 1.489e-08 | 69 |
| sg13g2 | dlhq_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Q 0.001 / 0.3 | 3.02 / 24.6 / 2.97 / 24.5 / 5.11 / 26.7 | 1.448e-08 | 0 |
| sg13g2 | inv_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.223 / 21.8 / 0.236 / 21.8 / 1.2 / 21.9 | 1.119e-08 | 466 |
| sg13g2 | mux2_1 | signoff-check | 0.0186 / 0.174 / 2.507 | X 0.001 / 0.3 | 1.39 / 22.9 / 1.34 / 22.9 / 2.8 / 24.3 | 1.261e-08 | 6 |
| sg13g2 | nand2_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.385 / 21.9 / 0.37 / 21.9 / 1.19 / 22 | 1.13e-08 | 925 |
| sg13g2 | sdfbbp_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Q 0.001 / 0.3; Q_N 0.001 / 0.3 | 5.1 / 48.2 / 5 / 48.1 / 7.97 / 51 | 2.757e-08 | 0 |
| sg13g2 | slgcp_1 | signoff-check | 0.0186 / 0.174 / 2.507 | GCLK 0.001 / 0.3 | 2.78 / 24.3 / 2.7 / 24.3 / 5.5 / 27 | 1.443e-08 | 0 |
| sg13g2 | a21oi_1 | slow_1p08V_125C | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.396 / 17.8 / 0.368 / 17.8 / 0.601 / 17.8 | 9.12e-09 | 283 |
| sg13g2 | buf_1 | slow_1p08V_125C | 0.0186 / 0.174 / 2.507 | X 0.001 / 0.3 | 0.503 / 18 / 0.474 / 17.9 / 0.726 / 18.1 | 9.289e-09 | 0 |
| sg13g2 | dfrbpq_1 | slow_1p08V_125C | 0.0186 / 0.174 / 2.507 | Q 0.001 / 0.3 | 2.81 / 20.3 / 2.72 / 20.2 / 3.41 / 20.9 | 1.17e-08 | 69 |
| sg13g2 | inv_1 | slow_1p08V_125C | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.191 / 17.6 / 0.178 / 17.6 / 0.545 / 17.7 | 8.971e-09 | 466 |
| sg13g2 | mux2_1 | slow_1p08V_125C | 0.0186 / 0.174 / 2.507 | X 0.001 / 0.3 | 1.13 / 18.6 / 1.07 / 18.5 / 1.58 / 19 | 9.978e-09 | 6 |
| sg13g2 | nand2_1 | slow_1p08V_125C | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.327 / 17.8 / 0.3 / 17.7 / 0.592 / 17.8 | 9.081e-09 | 925 |
| sg13g2 | a21oi_1 | fast_1p32V_m40C | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.567 / 26.6 / 0.589 / 26.6 / 2.93 / 27.2 | 1.409e-08 | 283 |
| sg13g2 | buf_1 | fast_1p32V_m40C | 0.0186 / 0.174 / 2.507 | X 0.001 / 0.3 | 0.759 / 26.8 / 0.817 / 26.9 / 3.17 / 28.9 | 1.457e-08 | 0 |
| sg13g2 | dfrbpq_1 | fast_1p32V_m40C | 0.0186 / 0.174 / 2.507 | Q 0.001 / 0.3 | 4.34 / 30.4 / 4.45 / 30.5 / 11.1 / 37.2 | 1.969e-08 | 69 |
| sg13g2 | inv_1 | fast_1p32V_m40C | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.262 / 26.4 / 0.384 / 26.3 / 3.33 / 27.2 | 1.398e-08 | 466 |
| sg13g2 | mux2_1 | fast_1p32V_m40C | 0.0186 / 0.174 / 2.507 | X 0.001 / 0.3 | 1.71 / 27.8 / 1.8 / 27.9 / 6.57 / 32.3 | 1.635e-08 | 6 |
| sg13g2 | nand2_1 | fast_1p32V_m40C | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.453 / 26.5 / 0.514 / 26.5 / 3.14 / 27.2 | 1.406e-08 | 925 |
| sg13g2 | a21oi_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Y 0.001 / 0.3 | 0.204 / 9.76 / 0.189 / 9.76 / 0.199 / 9.75 | 4.976e-09 | 283 |
| sg13g2 | buf_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | X 0.001 / 0.3 | 0.278 / 9.85 / 0.258 / 9.84 / 0.267 / 9.84 | 5.055e-09 | 0 |
| sg13g2 | dfrbpq_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Q 0.001 / 0.3 | 1.53 / 11.1 / 1.48 / 11.1 / 1.5 / 11.1 | 6.292e-09 | 69 |
| sg13g2 | dlhq_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Q 0.001 / 0.3 | 1.32 / 10.9 / 1.27 / 10.8 / 1.3 / 10.9 | 6.082e-09 | 0 |
| sg13g2 | inv_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Y 0.001 / 0.3 | 0.103 / 9.68 / 0.0916 / 9.67 / 0.122 / 9.66 | 4.888e-09 | 466 |
| sg13g2 | mux2_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | X 0.001 / 0.3 | 0.598 / 10.2 / 0.564 / 10.1 / 0.585 / 10.2 | 5.371e-09 | 6 |
| sg13g2 | nand2_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Y 0.001 / 0.3 | 0.171 / 9.74 / 0.155 / 9.73 / 0.172 / 9.72 | 4.948e-09 | 925 |
| sg13g2 | sdfbbp_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Q 0.001 / 0.3; Q_N 0.001 / 0.3 | 2.2 / 21.3 / 2.13 / 21.3 / 2.18 / 21.3 | 1.174e-08 | 0 |
| sg13g2 | slgcp_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | GCLK 0.001 / 0.3 | 1.22 / 10.8 / 1.16 / 10.7 / 1.19 / 10.8 | 5.979e-09 | 0 |
| sg13g2 | a21oi_1 | sensor-sleep-ss-hot | 0.06055 / 0.5664 / 8.162 | Y 0.001 / 0.3 | 0.211 / 9.77 / 0.196 / 9.76 / 0.235 / 9.76 | 4.988e-09 | 283 |
| sg13g2 | buf_1 | sensor-sleep-ss-hot | 0.06055 / 0.5664 / 8.162 | X 0.001 / 0.3 | 0.274 / 9.84 / 0.255 / 9.83 / 0.298 / 9.87 | 5.062e-09 | 0 |
| sg13g2 | dfrbpq_1 | sensor-sleep-ss-hot | 0.06055 / 0.5664 / 8.162 | Q 0.001 / 0.3 | 1.51 / 11.1 / 1.47 / 11 / 1.58 / 11.2 | 6.307e-09 | 69 |
| sg13g2 | inv_1 | sensor-sleep-ss-hot | 0.06055 / 0.5664 / 8.162 | Y 0.001 / 0.3 | 0.104 / 9.68 / 0.094 / 9.67 / 0.17 / 9.67 | 4.897e-09 | 466 |
| sg13g2 | mux2_1 | sensor-sleep-ss-hot | 0.06055 / 0.5664 / 8.162 | X 0.001 / 0.3 | 0.6 / 10.2 / 0.567 / 10.1 / 0.656 / 10.2 | 5.395e-09 | 6 |
| sg13g2 | nand2_1 | sensor-sleep-ss-hot | 0.06055 / 0.5664 / 8.162 | Y 0.001 / 0.3 | 0.176 / 9.74 / 0.161 / 9.74 / 0.214 / 9.73 | 4.959e-09 | 925 |
| sg13g2 | a21oi_1 | sensor-sleep-ff-cold | 0.03644 / 0.3409 / 4.912 | Y 0.001 / 0.3 | 0.203 / 9.76 / 0.187 / 9.76 / 0.197 / 9.75 | 4.976e-09 | 283 |
| sg13g2 | buf_1 | sensor-sleep-ff-cold | 0.03644 / 0.3409 / 4.912 | X 0.001 / 0.3 | 0.283 / 9.86 / 0.262 / 9.84 / 0.273 / 9.85 | 5.061e-09 | 0 |
| sg13g2 | dfrbpq_1 | sensor-sleep-ff-cold | 0.03644 / 0.3409 / 4.912 | Q 0.001 / 0.3 | 1.56 / 11.1 / 1.51 / 11.1 / 1.53 / 11.1 | 6.323e-09 | 69 |
| sg13g2 | inv_1 | sensor-sleep-ff-cold | 0.03644 / 0.3409 / 4.912 | Y 0.001 / 0.3 | 0.103 / 9.68 / 0.0906 / 9.67 / 0.122 / 9.66 | 4.888e-09 | 466 |
| sg13g2 | mux2_1 | sensor-sleep-ff-cold | 0.03644 / 0.3409 / 4.912 | X 0.001 / 0.3 | 0.608 / 10.2 / 0.571 / 10.2 / 0.594 / 10.2 | 5.381e-09 | 6 |
| sg13g2 | nand2_1 | sensor-sleep-ff-cold | 0.03644 / 0.3409 / 4.912 | Y 0.001 / 0.3 | 0.169 / 9.73 / 0.153 / 9.73 / 0.17 / 9.72 | 4.946e-09 | 925 |

![per gate per MHz at every condition, and per cell](power_estimate.png)
