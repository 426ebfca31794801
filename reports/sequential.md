# Sequential cells at `signoff-check` against the kits' tables (issue 4)

Written by `make` (full grids: the combinational cells' delay and power grids, the kits' constraint
grids), compared by `make sequential` (`python -m hapgem.seqcompare`, every grid point of ours against the
kit's table of the same pin, related_pin, timing_type and table, looked up as OpenSTA does) and by
`make compare` (the same points as relative errors, in `accuracy/compare_<kit>.md`). Constraints cross
zero, so they are compared as differences in ps. Bisection: 1 ps step on a 10% clock-to-output pushout
(sky130 states `violation_delay_degrade_pct : 10`; sg13g2 states none, so 10), or the output failing
to switch; the library header says so. Per-cell tables: [timing_sky130.md](sequential/timing_sky130.md),
[timing_sg13g2.md](sequential/timing_sg13g2.md).

| class | sky130 median | sky130 worst | sg13g2 median | sg13g2 worst |
|---|---:|---:|---:|---:|
| clock-to-Q (`rising_edge`) | 133 ps (33%) | −273 ps (−50%) | 19 ps (4.4%) | −48 ps (−9.3%) |
| enable-to-Q (latch, `rising_edge`) | 111 ps (29%) | −229 ps (−49%) | 8.8 ps (2.1%) | −15 ps (−6.7%) |
| D-to-Q, latch open (`combinational`) | 73 ps (16%) | −164 ps (−40%) | 13 ps (3.3%) | −19 ps (−7.4%) |
| CLK-to-GCLK (`combinational`) | 34 ps (12%) | −109 ps (−35%) | 5.4 ps (1.6%) | 32 ps (8.9%) |
| clear / preset | — | — | 22 ps (5.2%) | −175 ps (−23%) |
| setup | 51 ps | −274 ps | 13 ps | −232 ps |
| hold | 45 ps | 190 ps | 11 ps | 240 ps |
| recovery / removal | — | — | 8.6 / 9.7 ps | 120 / −41 ps |
| min_pulse_width | 0.0003 ps | −127 ps | 20 ps | −174 ps |

Medians are of |ours − kit's|; worst is signed (ours − kit's). sg13g2's sequential delays agree with
its tables to 2–5% (median), as its combinational cells do (2.6–3.2%): the method is sound. sky130's
are 30–50% faster than its tables, where its combinational cells are 10–15% off: the kit's netlists
in `libs.ref/sky130_fd_sc_hd/spice` carry no parasitics, and a flop's clock-to-Q runs through more
internal wiring than a gate's delay (the issue's own note: these netlists are not extracted). At the
slowest slews the worst setup and hold differences (±190–274 ps) come from the scan and enable pins,
where the constrained edge's own slope dominates. Most sky130 `min_pulse_width` points are
ramp-limited on both sides: the pulse works at one full ramp wide (slew / 0.6), the shortest a
full-swing pulse can be, which is also what the kit's table holds there.

OpenSTA on the written libraries (`tests/cases/seq_sta.tcl`, reports `sequential/sta_*.rpt`):
- borrowing through the written latch: sky130 `0.28 0.28 time borrowed from endpoint` (max time
  borrow 4.85 ns, library setup time −0.15 ns); sg13g2 `0.25 0.25 time borrowed from endpoint`;
- clock-gating checks on the written clock gates: sky130 icg1/icg2 (`dlclkp_1`, `sdlclkp_2`)
  `rising clock gating-check end-point`, library setup time −0.10 / −0.13 ns, hold −0.04 / −0.04 ns;
  sg13g2 icg1 (`slgcp_1`) library setup time −0.09 ns, hold −0.05 ns.
