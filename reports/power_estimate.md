# Early power estimate: liberty-based per-gate-per-MHz

Written by `hapgem estimate --report` (`make estimate`); the method is issue 5 after Verma (`docs/references/001_418a34b13c863ade.txt`), the arithmetic in `hapgem/estimate.py`'s docstring.

Design `pe_mix` (`tests/cases/pe_mix.v`: counter, 8x8 multiply-accumulate, 16-bit ALU), mapped by yosys (`hapgem/flows/map.ys.j2`), clock `clk` at 10 ns (100 MHz); OpenSTA `report_power` (`hapgem/flows/report_power.tcl.j2`) with `set_power_activity -global -activity 0.1` and `-input -activity 0.1`, no parasitics, no output load; the clock net toggles at its own rate. Liberty figure: six bounding points, S = 0.1, f = 1 MHz. Per-gate-per-MHz from report_power = (internal + switching) / mapped cells / clock MHz (leakage left out, as the Liberty figure has none).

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

| kit | condition | supply | mapped cells | Plib-new (W/MHz) | predicted (W/MHz) | report_power (W/MHz) | predicted / report_power |
|---|---|---:|---:|---:|---:|---:|---:|
| sky130 | sensor-sleep | 1 V | 1946 | 4.298e-09 | 2.228e-09 | 3.393e-10 | 6.566 |
| sky130 | signoff-check | 1.8 V | 1946 | 1.403e-08 | 7.271e-09 | 1.283e-09 | 5.669 |
| sg13g2 | sensor-sleep | 0.8 V | 1749 | 4.991e-09 | 2.587e-09 | 4.475e-10 | 5.782 |
| sg13g2 | signoff-check | 1.2 V | 1749 | 1.142e-08 | 5.92e-09 | 1.042e-09 | 5.681 |

- sky130 sensor-sleep (`sky130_fd_sc_hd__hapgem_tt_025C_1v00.lib`): report_power internal 3.537e-05 W, switching 3.066e-05 W, leakage 3.961e-09 W; mix: nand2_1 1148, inv_1 589, o21ai_2 138, dfxtp_1 69, mux2_4 2
  - dont_use `sky130_fd_sc_hd__dlclkp_*`: dlclkp_1
  - dont_use `sky130_fd_sc_hd__sdlclkp_*`: sdlclkp_2
- sky130 signoff-check (`sky130_fd_sc_hd__hapgem_tt_025C_1v80.lib`): report_power internal 0.0001279 W, switching 0.0001217 W, leakage 1.692e-08 W; mix: nand2_1 1148, inv_1 589, o21ai_2 138, dfxtp_1 69, mux2_4 2
  - dont_use `sky130_fd_sc_hd__dlclkp_*`: dlclkp_1
  - dont_use `sky130_fd_sc_hd__sdlclkp_*`: sdlclkp_2
- sg13g2 sensor-sleep (`sg13g2_stdcell__hapgem_tt_025C_0v80.lib`): report_power internal 4.287e-05 W, switching 3.539e-05 W, leakage 4.607e-08 W; mix: nand2_1 925, inv_1 466, a21oi_1 283, dfrbpq_1 69, mux2_1 6
  - dont_use `sg13g2_slgcp_*`: slgcp_1
- sg13g2 signoff-check (`sg13g2_stdcell__hapgem_tt_025C_1v20.lib`): report_power internal 9.796e-05 W, switching 8.429e-05 W, leakage 1.289e-07 W; mix: nand2_1 925, inv_1 466, a21oi_1 283, dfrbpq_1 69, mux2_1 6
  - dont_use `sg13g2_slgcp_*`: slgcp_1

- sky130, sensor-sleep / signoff-check: predicted 0.306, report_power 0.265
- sg13g2, sensor-sleep / signoff-check: predicted 0.437, report_power 0.429

For orientation, the mix difference taken out: the reference library cut down to the cells of our library (every other cell dont_use), so that both mappings use the same cells. Pref-mat' and Plib-mat' are that mapping's figures; predicted' = Plib-new x Pref-mat' / Plib-mat'.

| kit | condition | mapped cells on the cut reference | Pref-mat' (W/MHz) | Plib-mat' (W/MHz) | predicted' (W/MHz) | report_power (W/MHz) | predicted' / report_power |
|---|---|---:|---:|---:|---:|---:|---:|
| sky130 | sensor-sleep | 1946 | 2.667e-09 | 1.433e-08 | 7.999e-10 | 3.393e-10 | 2.358 |
| sky130 | signoff-check | 1946 | 2.667e-09 | 1.433e-08 | 2.611e-09 | 1.283e-09 | 2.035 |

## Per cell

Slews fast / mid / slow in the library's time unit, loads min / max per output in its load unit (ns, pF); the six totals (internal + switching, nW at S and 1 MHz) in the order (fast, min), (fast, max), (mid, min), (mid, max), (slow, min), (slow, max); their mean is the figure. `in mix` counts the cell in the design mapped onto that library.

| kit | cell | condition | slews | loads | six totals (nW) | figure (W/MHz) | in mix |
|---|---|---|---|---|---|---:|---:|
| sky130 | buf_1 | sensor-sleep | 0.08509 / 2.402 / 12.76 | X 0.0005 / 0.13 | 0.169 / 6.61 / 0.153 / 6.6 / 0.148 / 6.61 | 3.382e-09 | 0 |
| sky130 | dfxtp_1 | sensor-sleep | 0.08509 / 2.402 / 12.76 | Q 0.0005 / 0.1621 | 0.97 / 8.97 / 0.966 / 8.97 / 0.954 / 8.99 | 4.969e-09 | 69 |
| sky130 | dlclkp_1 | sensor-sleep | 0.08509 / 2.402 / 12.76 | GCLK 0.0005 / 0.1529 | 0.587 / 8.17 / 0.636 / 8.22 / 0.618 / 8.21 | 4.407e-09 | 0 |
| sky130 | dlxtp_1 | sensor-sleep | 0.08509 / 2.402 / 12.76 | Q 0.0005 / 0.1602 | 0.768 / 8.68 / 0.738 / 8.65 / 0.723 / 8.67 | 4.705e-09 | 0 |
| sky130 | fa_1 | sensor-sleep | 0.08509 / 2.402 / 12.76 | COUT 0.0005 / 0.1566; SUM 0.0005 / 0.1557 | 0.474 / 15.9 / 0.463 / 15.9 / 0.454 / 15.9 | 8.196e-09 | 0 |
| sky130 | inv_1 | sensor-sleep | 0.08509 / 2.402 / 12.76 | Y 0.0005 / 0.1813 | 0.0704 / 8.93 / 0.0603 / 8.93 / 0.057 / 8.94 | 4.496e-09 | 589 |
| sky130 | mux2_4 | sensor-sleep | 0.08509 / 2.402 / 12.76 | X 0.0005 / 0.5365 | 0.798 / 27.5 / 0.77 / 27.5 / 0.753 / 27.5 | 1.415e-08 | 2 |
| sky130 | nand2_1 | sensor-sleep | 0.08509 / 2.402 / 12.76 | Y 0.0005 / 0.1666 | 0.108 / 8.33 / 0.0966 / 8.33 / 0.0928 / 8.33 | 4.213e-09 | 1148 |
| sky130 | o21ai_2 | sensor-sleep | 0.08509 / 2.402 / 12.76 | Y 0.0005 / 0.1392 | 0.247 / 7.14 / 0.226 / 7.13 / 0.218 / 7.13 | 3.682e-09 | 138 |
| sky130 | sdfxtp_1 | sensor-sleep | 0.08509 / 2.402 / 12.76 | Q 0.0005 / 0.163 | 1.1 / 9.14 / 1.18 / 9.22 / 1.17 / 9.25 | 5.177e-09 | 0 |
| sky130 | sdlclkp_2 | sensor-sleep | 0.08509 / 2.402 / 12.76 | GCLK 0.0005 / 0.3012 | 0.761 / 15.7 / 0.8 / 15.8 / 0.776 / 15.8 | 8.267e-09 | 0 |
| sky130 | buf_1 | signoff-check | 0.01 / 0.2823 / 1.5 | X 0.0005 / 0.13 | 0.597 / 21.4 / 0.546 / 21.4 / 0.724 / 21.6 | 1.104e-08 | 0 |
| sky130 | dfxtp_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Q 0.0005 / 0.1621 | 3.62 / 29.5 / 3.5 / 29.4 / 3.84 / 29.9 | 1.664e-08 | 69 |
| sky130 | dlclkp_1 | signoff-check | 0.01 / 0.2823 / 1.5 | GCLK 0.0005 / 0.1529 | 2.44 / 27 / 2.3 / 26.9 / 2.69 / 27.3 | 1.477e-08 | 0 |
| sky130 | dlxtp_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Q 0.0005 / 0.1602 | 2.82 / 28.5 / 2.7 / 28.4 / 3.11 / 28.9 | 1.573e-08 | 0 |
| sky130 | fa_1 | signoff-check | 0.01 / 0.2823 / 1.5 | COUT 0.0005 / 0.1566; SUM 0.0005 / 0.1557 | 1.78 / 51.8 / 1.71 / 51.8 / 1.77 / 52 | 2.68e-08 | 0 |
| sky130 | inv_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Y 0.0005 / 0.1813 | 0.227 / 29 / 0.216 / 29 / 0.467 / 29.1 | 1.467e-08 | 589 |
| sky130 | mux2_4 | signoff-check | 0.01 / 0.2823 / 1.5 | X 0.0005 / 0.5365 | 3.06 / 89.7 / 2.94 / 89.6 / 3.45 / 90 | 4.645e-08 | 2 |
| sky130 | nand2_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Y 0.0005 / 0.1666 | 0.382 / 27 / 0.341 / 27 / 0.54 / 27 | 1.371e-08 | 1148 |
| sky130 | o21ai_2 | signoff-check | 0.01 / 0.2823 / 1.5 | Y 0.0005 / 0.1392 | 0.958 / 23.4 / 0.864 / 23.3 / 1.17 / 23.3 | 1.216e-08 | 138 |
| sky130 | sdfxtp_1 | signoff-check | 0.01 / 0.2823 / 1.5 | Q 0.0005 / 0.163 | 4.51 / 30.6 / 4.33 / 30.4 / 4.83 / 31.1 | 1.762e-08 | 0 |
| sky130 | sdlclkp_2 | signoff-check | 0.01 / 0.2823 / 1.5 | GCLK 0.0005 / 0.3012 | 3.04 / 51.5 / 2.89 / 51.4 / 3.41 / 52 | 2.737e-08 | 0 |
| sg13g2 | a21oi_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Y 0.001 / 0.3 | 0.204 / 9.76 / 0.189 / 9.76 / 0.199 / 9.75 | 4.976e-09 | 283 |
| sg13g2 | buf_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | X 0.001 / 0.3 | 0.278 / 9.85 / 0.258 / 9.84 / 0.267 / 9.84 | 5.055e-09 | 0 |
| sg13g2 | dfrbpq_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Q 0.001 / 0.3 | 1.53 / 11.1 / 1.48 / 11.1 / 1.5 / 11.1 | 6.292e-09 | 69 |
| sg13g2 | dlhq_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Q 0.001 / 0.3 | 1.32 / 10.9 / 1.27 / 10.8 / 1.3 / 10.9 | 6.082e-09 | 0 |
| sg13g2 | inv_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Y 0.001 / 0.3 | 0.103 / 9.68 / 0.0916 / 9.67 / 0.122 / 9.66 | 4.888e-09 | 466 |
| sg13g2 | mux2_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | X 0.001 / 0.3 | 0.598 / 10.2 / 0.564 / 10.1 / 0.585 / 10.2 | 5.371e-09 | 6 |
| sg13g2 | nand2_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Y 0.001 / 0.3 | 0.171 / 9.74 / 0.155 / 9.73 / 0.172 / 9.72 | 4.948e-09 | 925 |
| sg13g2 | sdfbbp_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | Q 0.001 / 0.3; Q_N 0.001 / 0.3 | 2.2 / 21.3 / 2.13 / 21.3 / 2.18 / 21.3 | 1.174e-08 | 0 |
| sg13g2 | slgcp_1 | sensor-sleep | 0.04835 / 0.4523 / 6.517 | GCLK 0.001 / 0.3 | 1.22 / 10.8 / 1.16 / 10.7 / 1.19 / 10.8 | 5.979e-09 | 0 |
| sg13g2 | a21oi_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.473 / 21.9 / 0.448 / 21.9 / 1.15 / 22.1 | 1.133e-08 | 283 |
| sg13g2 | buf_1 | signoff-check | 0.0186 / 0.174 / 2.507 | X 0.001 / 0.3 | 0.622 / 22.2 / 0.603 / 22.2 / 1.32 / 22.8 | 1.161e-08 | 0 |
| sg13g2 | dfrbpq_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Q 0.001 / 0.3 | 3.5 / 25.1 / 3.43 / 25 / 5.43 / 27 | 1.489e-08 | 69 |
| sg13g2 | dlhq_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Q 0.001 / 0.3 | 3.02 / 24.6 / 2.97 / 24.5 / 5.11 / 26.7 | 1.448e-08 | 0 |
| sg13g2 | inv_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.223 / 21.8 / 0.236 / 21.8 / 1.2 / 21.9 | 1.119e-08 | 466 |
| sg13g2 | mux2_1 | signoff-check | 0.0186 / 0.174 / 2.507 | X 0.001 / 0.3 | 1.39 / 22.9 / 1.34 / 22.9 / 2.8 / 24.3 | 1.261e-08 | 6 |
| sg13g2 | nand2_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Y 0.001 / 0.3 | 0.385 / 21.9 / 0.37 / 21.9 / 1.19 / 22 | 1.13e-08 | 925 |
| sg13g2 | sdfbbp_1 | signoff-check | 0.0186 / 0.174 / 2.507 | Q 0.001 / 0.3; Q_N 0.001 / 0.3 | 5.1 / 48.2 / 5 / 48.1 / 7.97 / 51 | 2.757e-08 | 0 |
| sg13g2 | slgcp_1 | signoff-check | 0.0186 / 0.174 / 2.507 | GCLK 0.001 / 0.3 | 2.78 / 24.3 / 2.7 / 24.3 / 5.5 / 27 | 1.443e-08 | 0 |

![per-cell figures](power_estimate.png)
