# Figures not yet met

One row per figure that Hapgem promises and does not meet today. A shortfall is listed here, never
hidden by a wider bound or a skipped test. CI (`.ci/run`) prints this file after every run; a test of a
listed figure keeps its bound and is marked only through `gap("<id>")` of `tests/gaps.py`, strictly, so
a row must go as soon as its figure is met; `make release` refuses while a row is left.

Errors are median |error| against the kit's shipped tables at its shipped corner (`hapgem compare`,
exactly matched arcs, sky130 `tt_025C_1v80`, sg13g2 `typ_1p20V_25C`). The power rows were re-measured
on 2026-12-17 with issue 19's energy readings, floors and matching (README, 'Comparing with the
kits' tables), and the sequential ones again with issue 20's booking of the clock edge (each kit's
TOML `[energy.clocked]`; hidden power per measured state against the kit's table of that state);
sky130's leakage is no longer held against the kit's tables, which were not made
with the models installed here, but against an independent DC simulation of the same netlist
(`hapgem leakage`, 2% per state: met, reports/leakage_split.md). "Default cells" is the set
`make` characterises (reports of 2026-12-15 under `reports/`); "CI sample" is `tests/conftest.py`'s
(sequential cells on the first point of every grid), measured again on 2026-12-16, since issue 11 on
the netlists magic extracts from the kits' layouts. "Extracted default cells" is `make views`
(issue 11, `reports/extraction.md`: combinational cells on full grids, sequential cells on the first
grid point; sky130 extracted, sg13g2 in the view its TOML names unless stated); issue 11's bounds on
extracted netlists are 10% for delay, transition and pin capacitance, 15% for internal power and
15 ps for constraints.

| id | figure | bound | measured now | cause, as far as known | command that measures it |
|---|---|---|---|---|---|
| `sg13g2-hidden-power` | sg13g2 hidden power (input `internal_power` with no output switching), median error on the CI sample (sequential cells on the first grid point, extracted netlists) | 25% (issues 11, 20) | CI sample 45.1% (n=36: dfrbpq_1 55%, slgcp_1 39%, dlhq_1 18%; the combinational sample has no hidden state the kit ships); the default cells meet it on full grids from the schematic view `make` uses (issue 20, 2026-12-17: 11.7%, n=560; combinational 12.9% n=28, sequential per measured state 11.6% n=532) | the extracted wiring capacitance, which sg13g2's tables hold none of (ours +25-50% on the flop's latch-open D and clock edges); and on every view `slgcp_1`'s GATE toggle with the latch open, 10.6 / 11.9 fJ against the kit's `!CLK` table's 18.7 / 15.9 fJ, not studied | CI: `pytest tests/test_power.py -k 'sg13g2-hidden'`; default cells: `hapgem compare build/lib/sg13g2/signoff-check --kit sg13g2 --corner signoff-check` after `make` |
| `sg13g2-pin-capacitance` | sg13g2 input pin `capacitance` / `rise_capacitance` / `fall_capacitance`, median error | 10% (as sky130's) | default cells 22.5%; with the input-ramp window of issue 11, 18.5% on the default cells in both views, ours high on every pin; CI sample on extracted netlists 31.2% (23.6% from the schematic before issue 11); sequential default cells on full grids (slgcp_1, dlhq_1, sdfbbp_1, dfrbpq_1, schematic view, after the neighbour-started bisection, 2026-12-16): 20.5% (n=42) | ours above the kit's; not yet studied (it makes sg13g2 paths run late in OpenSTA, reports/accuracy.md section 4) | `make compare`; CI: `pytest tests/test_gaps.py -k sg13g2-pin-capacitance` |
| `sky130-extracted-cell-rise` | sky130 `cell_rise` median error on extracted netlists (issue 11's CI bound) | 10% | CI sample 10.8% (inv_1 27%, nand2_1 18%, buf_1 12%, o21ai_2 2.5%); sg13g2's CI sample meets it (3.9% / 5.2% / 2.8% / 4.2%) | ours slow, worst on the smallest cells; cause not found | `hapgem compare` on the CI sample; CI: `pytest tests/test_accuracy.py -k 'median and sky130-cell_rise'` |
| `sky130-internal-power` | sky130 combinational `internal_power` `rise_power` and `fall_power`, median error each, default gates and other gates (issue 19) | 15% | (issue 19 reading: each kit's TOML `[energy]`, floors 0.01 fJ / 0.01 pW, our energy per sensitisation from the measurement table; full grids, sky130 extracted, sg13g2 schematic, 2026-12-17): default gates rise 11.9% (met) / fall 31.7% (n=2496 each; fa_1 91% / 118%, o21ai_2 27% / 82%, nand2_1 21% / 28%; inv_1 1.3% / 1.8%, buf_1 2.4% / 1.9%, mux2_4 2.3% / 12.0%); nine other gates (nor3_1, xor2_1, xnor2_1, a21oi_1, nand3_1, o22ai_1, mux2i_1, and2_1, a31oi_1) 7.9% (met) / 22.1% (n=4056); rise + fall at a point against the kit's 9.9% (1.31 fJ); CI sample (inv_1, buf_1, nand2_1, o21ai_2, full grids, extracted) 7.9% / 9.0% (met) | the kit's tables of the single-stage multi-input gates hold the input source's energy on top of the powered pins' (VPWR + VPB): with it added a21oi_1 is 7.6% / 4.0% (fall / rise), nand2_1 3.5% / 2.9%, nand3_1 5.8% / 4.4%, nor3_1 11.5% / 2.2%, o21ai_2 5.3% / 3.6%, and2_1 1.3% / 2.9%, without it 14-85%; inv_1, buf_1 and xor2_1 match the powered pins alone (1.3-2.6%) and not with it (16-73%): the kit is not one convention, and the input's energy is the driving stage's (OpenSTA counts it as that net's switching power), so ours stays the powered pins (`hapgem power-study --kits sky130 --cells ...`, variant `input +`); fa_1's two outputs (ours splits the toggle's energy between them, the kit books each table as if the other output were unloaded); mux S tables that follow no single sensitisation (README, 'Comparing with the kits' tables') | `make compare` after `make` (reports/accuracy/compare_sky130.md) |
| `sky130-sequential-fall-power-sample` | sky130 sequential cells' `internal_power` `fall_power` median error on the CI sample (the sequential cells on the first grid point: fastest slew, smallest load) | 15% (issue 20) | 30.6% (n=5: dlxtp_1 D->Q 54.9%, dlclkp_1 GCLK 32.4%, sdlclkp_2 GCLK 30.6%, dfxtp_1 Q 12.7%, dlxtp_1 GATE->Q 8.0%; 2.2-10.2 fJ above the kit's 2-19 fJ); rise_power meets it; on full grids the default cells meet both (rise 3.3%, fall 10.3%, n=936 each, 2026-12-17) | the first grid point is where the kit's fall tables are smallest and ours lie a near-constant 2-4 fJ above them (dlclkp_1 GCLK fall +1.3 to +2.2 fJ over the whole grid, issue 20's study); not studied further | CI: `pytest tests/test_power.py -k 'sequential_power and sky130-internal_power-fall'`; full grids: `hapgem compare build/lib/sky130/signoff-check --kit sky130 --corner signoff-check` after `make` |
| `sky130-constraints` | sky130 setup and hold (`setup_rising`/`setup_falling`, `hold_rising`/`hold_falling`), median absolute difference ours − shipped | 15 ps (issue 11) | setup 36.0 ps, hold 21.8 ps (n=144 each; min_pulse_width 0.0 ps, n=21), sequential default cells on full grids from the extracted netlists (dlclkp_1, sdlclkp_2, dlxtp_1, sdfxtp_1, dfxtp_1; 2026-12-16, after the neighbour-started bisection); worst: dlclkp_1 / sdlclkp_2 GATE setup (+136 ps), sdfxtp_1 SCE hold (−145 ps) | not found | `hapgem compare build/lib/sky130/signoff-check --kit sky130 --corner signoff-check --timing-report MD` after the characterisation of `sky130-sequential-internal-power` |
| `sky130-sequential-rise-transition` | sky130 sequential `rise_transition` median error (clock_to_q, enable_to_q, d_to_q) on extracted netlists | 10% (issue 11) | clock_to_q 14.4% (n=312), enable_to_q 13.3% (n=156), d_to_q 13.3% (n=156), sequential default cells on full grids from the extracted netlists (dlclkp_1, sdlclkp_2, dlxtp_1, sdfxtp_1, dfxtp_1; 2026-12-16, after the neighbour-started bisection); every delay class meets it (clock_to_q 3.0% / 2.4%, enable_to_q 4.3% / 2.2%, d_to_q 7.0% / 7.0%, clock_to_gclk 3.3% / 1.6%) and fall_transition does (4.3-4.5%) | ours slower on every point by a near-constant 13-15% (p90 within 1.5% of the median), on Q's rising edge only; cause not yet studied | `hapgem compare build/lib/sky130/signoff-check --kit sky130 --corner signoff-check` after the characterisation of `sky130-sequential-internal-power` |
| `sg13g2-internal-rise-power` | sg13g2 `internal_power` `rise_power`, median error at `slow_1p08V_125C` (CI's extra corner, inv_1 + nand2_1, schematic) | 15% (issues 11, 19) | 27.9% (fall 7.3%); at signoff-check the default cells meet it since issue 20 (full grids, schematic, 2026-12-17: rise 8.7% n=1584, fall 9.4% n=1656; sequential 4.8% / 5.5%, combinational 12.5% / 11.8%) | nand2_1's B rise_power (42.7% at signoff-check too) and the three-input gates of the held-out set (nand3_1 83% rise, nor3_1 71% fall), not studied | CI: `pytest tests/test_corners.py -k 'sg13g2 and rise_power'`; `make corners` |
| `unmeasured-verify-paths` | issue 11 figures not yet measured: `verify` (off-grid, 5%) and `paths` (10%) on the whole default libraries as `make` now writes them (sky130 from extracted netlists) | measured and within issue 11's bounds | 2 of 2 not yet run on the whole libraries (the CI sample's verify and paths pass, worst off-grid 0.3% on dlxtp_1); measured since: sequential cells on full grids in both kits, and sg13g2's setup / hold / recovery / removal median absolute difference 14.3 / 11.3 / 11.3 / 11.7 ps (met) | not run yet: both need the whole default set characterised afresh (`make`, hours until issue 13's deck chunking) | `make verify` and `make paths` (after `make`) |
| `power-prediction-ratio` | the early power prediction (Plib-new × Pref-mat / Plib-mat) over OpenSTA `report_power` of pe_mix on our library | 0.85–1.15 (the method's own correlation, "within 15%", docs/references/001) | `make estimate` of 2026-12-16 at every condition: sky130 3.51 (signoff-check), 0.97 (ss_100C_1v60), 4.54 (ff_n40C_1v95), 4.64 / 4.07 / 5.35 (sensor-sleep tt / ss hot / ff cold); sg13g2 5.70, 5.84 (slow), 5.67 (fast), 5.83 / 5.95 / 5.67 | the cell mix (our libraries hold 5-11 cells: a factor 2.8 in the mature reference), our flop's clock power about half the kit's (reports/power_estimate_findings.md; issue 20 changed the flops' clock energy since, not re-measured); the six points come from each library's own index bounds, and sky130's ss library bounds the load at 0.04 pF where tt's reaches 0.17 pF, so its Plib-new falls 4.5x where report_power falls 0.8x (its 0.97 is that accident, not agreement) | `make estimate` (reports/power_estimate.md) |
| `sky130-ss-ff-tables` | sky130 at its shipped slow and fast corners (`ss_100C_1v60`, `ff_n40C_1v95`, issue 15): delay and slew median error 10%, internal power 15%, against the kit's tables of those corners | 10% / 15% (issue 15: as signoff-check on the extracted netlists) | default gates and dfxtp_1 on full grids, extracted netlists, the other sequential cells on the CI sample's grid (reports/corners/, 2026-12-16): ss cell_rise 12.8%, cell_fall 17.9%, rise_transition 4.2% (met), fall_transition 20.1%, rise_power 4.9% (met), fall_power 21.1%, leakage_power 99.8% (ours 1/100 to 1/2000 of the kit's); ff cell_rise 30.1%, cell_fall 17.5%, rise_transition 28.8%, fall_transition 7.6% (met), rise_power 11.2% (met), fall_power 17.4%, leakage_power 66.8%; CI (inv_1 + nand2_1 at ss): cell_rise, cell_fall, fall_transition over 10% | ours slower than the kit's ss table by a near-constant 18-20% at every load above 10 fF on inv_1 (a drive-strength offset, not a slew or capacitance one), and the kit's ss leakage is 100-2000x what the combined library's `ss` section gives at 100 C; at ff the PMOS-driven edges are 30% slow. At tt the same netlists and decks agree (rows above aside), and sg13g2's slow and fast corners agree (delay and slew 1.5-3.2%, internal power 8.5-12.7%, leakage 1.1-3.6%): the kit's ss/ff tables do not follow the `ss`/`ff` sections of the model library installed here; the files do not state their provenance | `make corners` (reports/corners/compare_sky130_*.md); CI: `pytest tests/test_corners.py -k sky130` |
| `design-total-power` | `hapgem design --spice N` total power (internal + switching + leakage): OpenSTA's report_power on our library against ngspice on the same mapped netlist (the kit's cell netlists in our libraries' views, random inputs at the design's activity, every register and output level held to a logic simulation); the kit's library is reported beside, never the mark (issue 20: the kits' libraries are no reference for clock energy) | within 10% (issues 14, 20), each kit and design | design_tiny at signoff-check, 10 ns, activity 0.1, 100 cycles, seed 1 (2026-12-17, the flop's Liberty being reworked): sky130 spice 9.623 uW, ours +1.23% (met), kit -6.39%; sg13g2 spice 5.227 uW, ours -9.87% (met, at the bound), kit +160%; seeds 2-5: sky130 -0.36 / +1.74 / +6.42 / +0.98%, sg13g2 -9.69 / -10.27 / +2.40 / -4.57%; 400 cycles: +1.47% / -7.67%; the clock alone (inputs held): ours +0.09 to +0.39% on both kits (kit: sky130 -3.2%, sg13g2 +191 to +217%); pe_mix and ctrl_fifo not measured (`make designs`: sky130's pe_mix maps onto 53 kinds, 2,228 decks, about 2.5 h at 8 jobs, not run; sg13g2's stopped on `sg13g2_nor4_1` A->Y at the largest load, its window sized from the reference inverter's slew grid) | OpenSTA's independence of signals: it propagates design_tiny's NAND output at 0.127 toggles a period where the played netlist toggles it 0.102 (its inputs are correlated through a register), and weighs a flop's `when` states by the product of its pins' duties (P(D != Q) 0.44-0.50) where the netlist holds D != Q only from a data toggle to the next edge; sg13g2's dfrbpq_1 books the rising clock edge that switches Q on CLK -> Q and 0 on CLK in those states, so its figure moves with that weight (every input toggling every cycle: sg13g2 +7.5%, sky130 -1.2%); the designs of `make designs` not run | `hapgem design tests/cases/design_tiny.v --top design_tiny --kit K --spice 100 --seed 1 --jobs 2`; `make designs`; CI: `pytest tests/test_design.py` |
| `make-run-time` | `make` from an empty cache (both kits, signoff-check and sensor-sleep, the default cells), 8 cores | 20 min (issue 13) | 62.7 min (3763 s: sky130 639 + 737 s, sg13g2 1199 + 1188 s), 8 jobs, `make bench` of 2026-12-16 (reports/performance.md); the machine shared 2 cores with a test run for about 10 of those minutes. With issue 15's conditions `make` now runs 12 conditions, not timed | sg13g2's constraint bisection: 4448 / 5427 CPU s of 7979 / 9187 (9.9-11.9 trials a point on sdfbbp_1's many setup/hold tables); the pool is not the limit (busy 81-97%, wall within 1.04-1.52 of the CPU floor) | `make bench` (reports/performance.md) |
| `deck-part-length` | no deck part longer than 60 s, so that long arcs spread over the workers (issue 13) | 60 s | longest part 82 s (sky130 signoff-check) to 99 s (sg13g2 signoff-check); parts over 60 s: sky130 4 + 4, sg13g2 29 + 32 of 295 (make bench, 2026-12-16) | the parts are sized by each kit's `[speed]`, fitted on nand2_1 and dfrbpq_1 before the run; the run's refit puts sg13g2's bisection at 1.6-2.0e-5 s per device step (5.0 trials a point in the TOML; about 7 fit) and sky130's at 4.8-6.9e-6. Refitting re-splits the decks, which re-runs every split deck: not done in the session that measured it | `make bench` (the longest-part and refit columns) |
| `naive-speedup` | ours against one ngspice process per point, same cells and points: at least 20x on wall (issue 13) | 20x | sky130 o21ai_2 arc (156 points): 15.8x CPU, 3.5x wall at 8 jobs (ours 2 processes against 156 on 8 workers), 27x against the naive processes run one after another; sky130 dfxtp_1 setup table (9 points): 4.6x CPU; sg13g2 a21oi_1 arc: 1.4x CPU, sg13g2 dfrbpq_1 setup table: 1.9x CPU (make bench, 2026-12-16) | what one process per point costs is the model load: sky130 3.65 CPU s against about 0.3 s a point, sg13g2 0.11 s against 0.3-0.5 s a point, so sg13g2 cannot gain more than (load + point) / point, about 1.3x, on combinational arcs; the bisection gains from the neighbour-started search, 1.9-4.6x in CPU. The wall ratio at equal jobs compares one busy worker with eight | `make bench` (reports/performance.md) |
| `sg13g2-extracted-internal-power` | sg13g2 `internal_power` `rise_power` / `fall_power` median error on the CI sample's extracted netlists (issues 19, 20: 15%) | 15% | CI sample, 2026-12-17: combinational (inv_1, buf_1, nand2_1, a21oi_1, full grids) and sequential (dfrbpq_1, dlhq_1, slgcp_1, first grid point) together 19.8% / 21.8% (n=724 / 725; median abs diff 0.58 / 0.81 fJ on the gates); the sequential ones alone 24.8% / 23.1% (n=4 / 5: dlhq_1 D->Q +45%, dfrbpq_1 Q +21% / +18%, slgcp_1 GCLK +11% / +3%) | the extracted wiring capacitance: sg13g2's tables hold none (the schematic view meets it: all default cells 8.7% / 9.4%, and `make` characterises sg13g2 from the schematic, its TOML's view) | CI: `pytest tests/test_accuracy.py -k 'median and sg13g2-internal_power'`; `pytest tests/test_power.py -k 'sequential_power and sg13g2'` |
| `sky130-xor2-energy-1fj` | sky130 `xor2_1`: every point of the tables of the sensitisation the kit's describe (the other input high) within 1 fJ of the kit's (issue 19) | 1 fJ | full grids, extracted, 2026-12-17: 139 of 624 points over 1 fJ, worst 3.72 fJ (B related, rise_power, largest load 0.077 pF, 2.7% of the point's 139 fJ); median 0.37 fJ fall, 0.91 fJ rise; on the CI sample's grid (first two slews and loads) 1.47 fJ worst (B related, rise_power), A's within 0.90 fJ | ours lower on the rising edge of B, by 1.5 fJ at the smallest loads and 2.7-3.7 fJ of 135-139 fJ at the largest; not studied | `make compare` after `make` with xor2_1 in the cells; CI: `pytest tests/test_power.py -k xor2` |
| `unbuilt-sequential-leakage-check` | sequential cells' `leakage_power` against an independent simulation (issue 19's 2% per state is built for gates: `hapgem leakage`) | built, and within 2% per state | built since issue 21 (`hapgem independent`, its own 1 ms hold and settled read): the samples' flops (sky130 dfxtp_1, sg13g2 dfrbpq_1) within 0.0-0.5% in every state at signoff-check and sensor-sleep, 2 of the 9 sequential default cells; the other 7 not run on their full libraries | not run: the default cells' libraries need `make` (hours) | `hapgem independent build/lib/<kit>/signoff-check --kit K --corner signoff-check --points 1` after `make` |
| `unbuilt-verify-independent` | `hapgem verify` re-simulating on-grid points and sequential cells with the independent check of issue 21 instead of the characterisation's own decks and result cache | built | not built (0 of 2 parts: on-grid points, sequential cells): verify still runs the characterisation's decks at grid points (from the cache where characterisation filled it) and only its off-grid points afresh; the independent check stands apart as `hapgem independent` (every entry type, tests/test_independent.py on the samples) | time: the planted-fault tests (tests/test_faults.py) call verify on the sequential CI sample about ten times, and the independent check of those seven cells costs some 10 CPU minutes, which CI's 60 minutes on 2 cores do not hold; it needs the check to reuse its simulations across planted copies of one file (`independent.recheck` does, for one file) | `hapgem verify LIB --kit K --corner C` |
| `sg13g2-reset-rise-capacitance` | sg13g2 dfrbpq_1 RESET_B `rise_capacitance` against the independent check (issue 21, tests/test_independent.py) | 2% (the pin capacitances' tolerance there) | -2.9% at signoff-check, -2.7% at sensor-sleep (written 0.003760 / 0.003429 pF against 0.003873 / 0.003523); every other pin capacitance of the samples within 1.1% | ours from the engine's first hidden RESET_B toggle (a 2 ns hidden-power window), the check's from the release right after the clear arc, in the same state; not studied further | `pytest tests/test_independent.py -k 'dfrbpq_1-rise_capacitance'`; `hapgem independent samples/sg13g2/signoff-check --kit sg13g2 --corner signoff-check` |
