# Accuracy of the written libraries (issue 3)

All figures are for the default cells at `signoff-check` (sky130 `tt_025C_1v80`: inv_1, buf_1,
nand2_1, o21ai_2, mux2_4, fa_1; sg13g2 `typ_1p20V_25C`: inv_1, buf_1, nand2_1, a21oi_1, mux2_1),
written by `make` on the grids below and measured by `make compare`, `make verify` and `make paths`.
The generated reports with every table are in `reports/accuracy/`:
[compare_sky130.md](accuracy/compare_sky130.md), [compare_sg13g2.md](accuracy/compare_sg13g2.md),
[verify_sky130.md](accuracy/verify_sky130.md), [verify_sg13g2.md](accuracy/verify_sg13g2.md),
[paths.md](accuracy/paths.md). The energy convention behind the power figures is the one the
internal-power study chose ([internal_power_study.md](internal_power_study.md)).

These figures were measured on the kits' schematic netlists, before issue 11. sky130 now
characterises from the netlists magic extracts from its layouts (sg13g2 stays on its schematic,
which its tables match); the extracted view beside the schematic one, per arc type and kit, is in
[extraction.md](extraction.md) section 3, leakage and hidden power in
[leakage_study.md](leakage_study.md) and [hidden_power_study.md](hidden_power_study.md), and what is
not yet met in `GAPS.md`. The `reports/accuracy/` files are re-made by `make compare` after `make`.

## 1. Against the kits' shipped tables

Relative error = (ours − shipped) / max(|shipped|, floor) at every grid point we wrote, the shipped
table looked up as OpenSTA does (bilinear) where the grids differ. Floors: 1 ps, 1 fJ, 0.1 fF, 10 pW.
Arcs are matched on their `when` as a set of input states; figures and bounds use exact matches only
(our default arc against the kit's default arc, our `when` arcs against the kit's same `when`). Our
`when` arcs that the kit does not ship are compared with its default arc in a second table of each
generated report (they are not the same side state, so they are not in the bound).

| arc type | sky130 n | median | p90 | worst | sg13g2 n | median | p90 | worst | bound (median) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| cell_rise | 2496 | 12.6% | 93.6% | +195% | 936 | 2.6% | 10.2% | +36% | 25% ok, ok |
| cell_fall | 2496 | 14.8% | 40.2% | −629% | 936 | 3.2% | 11.6% | +25% | 25% ok, ok |
| rise_transition | 2496 | 10.0% | 25.0% | −57% | 936 | 2.4% | 10.8% | −62% | 25% ok, ok |
| fall_transition | 2496 | 11.5% | 36.5% | −63% | 936 | 3.0% | 13.6% | −60% | 25% ok, ok |
| internal_power rise_power | 936 | 8.3% | 42.7% | −73% | 792 | 14.9% | 66.0% | +176% | 35% ok, ok |
| internal_power fall_power | 936 | 7.1% | 76.3% | −715% | 792 | 11.6% | 38.0% | +99% | 35% ok, ok |
| hidden_power | 210 | 92.9% | 131% | +581% | 28 | 12.9% | 19.8% | −22% | — |
| leakage_power | 32 | 217% | 319% | +400% | 24 | 22.3% | 40.8% | −77% | — |
| pin capacitance | 39 | 14.6% | 41.5% | −45% | 30 | 23.8% | 30.8% | +33% | — |

The floor touched 55 sky130 fall_power points (energies crossing zero where the load's share of
C·V² comes out), 2 hidden-power points and 29 of the 32 sky130 leakage values (the kit ships leakage
of 0.03–8 pW, ours is 3–30 pW); no delay or slew point. Histograms per arc type and per cell:
`accuracy/compare_<kit>_by_arc_type.png`, `accuracy/compare_<kit>_by_cell.png`.

Where the worst points are, and why:
- sky130 `fa_1` SUM `cell_rise` (+195%): SUM is non_unate; our default arc is the slowest side state
  (the engine's rule), the kit's default arc is a faster one. Its `when` arcs, against the kit's
  default, are in the second table.
- sky130 `o21ai_2` A2 `cell_fall` (−629%) and the delay and slew tails at 1.5 ns input transition and
  0.5 fF: the delay crosses zero there (slow input, light load), so any difference is a large fraction.
- sky130 hidden power (93%): the kit's hidden-power tables follow the VDD-only reading (21% with it,
  measured in the study), sg13g2's the mean of VDD and VSS (13% with it, 79% with VDD only). The
  chosen method is one reading for every table; hidden power has no bound.
- sky130 leakage: the kit's values are 10–1000× below what the same netlist and models give in
  ngspice (e.g. nand2_1 `!A&!B`: 0.03 pW shipped, 3.4 pW ours); sg13g2's agree to 22% (median).

## 2. Internal power

See [internal_power_study.md](internal_power_study.md): the mean of supply and ground charge, times
V, over the ramp-to-ramp window, leakage out, with the load's share of C·V² matched to the kit's own
slopes, is the method; it brought the sg13g2 medians from 109% / 106% (rise / fall) to 15% / 12% and
the sky130 fall median from 30% to 7% on the same points. The 35% bound is met with a margin on both kits (table above).

## 3. Against our own direct runs at points the grid never saw

`hapgem verify` re-simulates, from the kit's netlist, every arc of every written table at every grid
point, at the geometric midpoint of every grid cell, and at 4 random in-range points per arc (fixed
seed), and compares with the written table looked up as OpenSTA does. Bound: worst delay and slew
error 5%, or 1 ps where 5% of the delay is less (see below).

| | sky130 | sg13g2 |
|---|---|---|
| off-grid delay and slew values | 17952 | 3600 |
| worst cell_rise / cell_fall | 2.85% / 4.89% | 4.87% / 4.71% |
| worst rise_transition / fall_transition | 3.82% / 3.63% | 3.89% / 4.29% |
| worst internal_power rise / fall (5% or 0.5 fJ) | 3.74% / 3.74% | 4.25% / 2.14% |
| grid points (same decks, the identity check) | 0.00% | 0.00% |
| out of tolerance, all checks | 0 of 58443 | 0 of 12469 |

The worst sky130 cell_fall is inv_1 at 1.35 ns, 15.6 fF (0.2534 ns simulated, 0.2410 written); the
worst sg13g2 cell_rise is inv_1 at 1.78 ns, 13.8 fF (0.3306 / 0.3145).

**Grid refinement (where, and why).** On the shipped 7×7 grids the bound failed:
- sky130: cell_fall at the midpoints of the slew intervals 0.122–0.282, 0.282–0.651 and 0.651–1.5 ns
  missed by up to 5.9%, 10.7% and 30 ps (163% where the delay crosses zero); with points added there,
  cell_fall under slow inputs still missed by up to 7 ps in the first three load intervals (the delay
  bends with load while the input is still ramping); fa_1's internal energy (two outputs switching)
  missed by 10.6% in the last load interval (7.2% with one point there). Points added (geometric):
  one in slew intervals 0.122–0.282 and 0.282–0.651, three in 0.651–1.5; one in each of the first
  three load intervals, three in the last. Grid: 12 slews × 13 loads.
- sg13g2: every delay and slew over 5% (up to 18%) sat in the first load interval, 0.001–0.0234 pF
  (a 23× step, the others 1.7×); with two points there, the first slew interval, 0.0186–0.0966 ns
  (5.2×), still missed by up to 10%. Points added: two in the first load interval, one in the first
  slew interval. Grid: 8 slews × 9 loads.
The rules are `[[refine]]` in `hapgem/kits/<kit>.toml`, applied by `characterize.refined`, and stated
in each library's header comment. Cost: sky130 characterisation runs 3.2× the points of the shipped
grid, sg13g2 1.5×.

**The 1 ps (measured reason, a wider bound than 5% alone).** Where sky130 cell_fall crosses zero
(input transition ≥ 0.7 ns, load ≤ 2.6 fF) no grid meets a relative bound: a 17×17 grid of that corner
(slews 0.28–1.5 ns, loads 0.5–9.5 fF; 4× the shipped density on both axes) still missed by 0.65 ps
at a 10 ps delay and by up to 2 ps elsewhere, and the time step is not the cause (5 ps, 1 ps and
0.25 ps caps agree to 0.01 ps there). So the bound is 5% or 1 ps, whichever is larger. It was needed
at 17 of 17952 sky130 off-grid values (183 were under 20 ps, where it applies); the largest miss among
them is 0.94 ps (inv_1, 1.35 ns, 1.7 fF, a 0.17 ps delay written as −0.77 ps). No sg13g2 value
needed it (largest miss under 20 ps: 0.80 ps, within 5%).

Energy tolerance of the verifier (not an issue bound): 5% or 0.5 fJ; internal energies cross zero
where the load's share of C·V² comes out. After refinement the largest off-grid energy miss is 3.7%
(sky130 fa_1) and 4.3% (sg13g2 a21oi_1).

## 4. Whole timed paths

Verilog chains of written cells with fan-out loads (`tests/cases/path_<kit>.v`, seven stages through
five cell kinds; `tests/cases/ci_path_<kit>.v`, six stages of inv_1 and nand2_1, the CI sample), their
constraints in Tcl beside them (`.tcl`: case analysis on the tie ports, input transition, output
load). OpenSTA times them with the merged written library; ngspice simulates the same instances from
the kit's netlists with the same ramp and load (`hapgem/decks/path_tran.sp.j2`). Arrival at the path
end, from a rising and a falling start:

| kit | path | stages (+ loads) | edge | OpenSTA | ngspice | error |
|---|---|---:|---|---:|---:|---:|
| sky130 | path_sky130 | 7 (7) | rise | 0.8342 ns | 0.8302 ns | +0.5% |
| sky130 | path_sky130 | 7 (7) | fall | 0.7071 ns | 0.7172 ns | −1.4% |
| sky130 | ci_path_sky130 | 6 (7) | rise | 0.5223 ns | 0.5191 ns | +0.6% |
| sky130 | ci_path_sky130 | 6 (7) | fall | 0.5135 ns | 0.5179 ns | −0.9% |
| sg13g2 | path_sg13g2 | 7 (8) | rise | 0.5808 ns | 0.5615 ns | +3.5% |
| sg13g2 | path_sg13g2 | 7 (8) | fall | 0.6490 ns | 0.6259 ns | +3.7% |
| sg13g2 | ci_path_sg13g2 | 6 (7) | rise | 0.4572 ns | 0.4518 ns | +1.2% |
| sg13g2 | ci_path_sg13g2 | 6 (7) | fall | 0.5102 ns | 0.4975 ns | +2.6% |

Worst 3.7% against the 10% bound. The sg13g2 paths run late in OpenSTA from the first stage on
(per-stage arrivals in `accuracy/paths.md`); our sg13g2 pin capacitances are 24% above the kit's
(median, table above), and OpenSTA loads each net with them. On the shipped 7×7 grid the same sg13g2
path was −1.5% / −0.1%: the coarse first load interval happened to offset it.

## 5. The verifier

`hapgem verify LIB|DIR ... --kit K --corner C` prints one `OUT` line per value out of tolerance, naming
cell, pin, related_pin, timing_type, `when`, table and point, with the measured and written values,
then a summary per arc type, and exits non-zero. It also checks each output's `function` against the
DC truth table and each `timing_sense` against the simulated edge. Its decks come from the netlist's
own truth table and the kit's pristine netlist, never from the file under test, so a wrong value or
attribute changes no deck and shows up only as a line on its arc. Planted in a copy of
`sky130_fd_sc_hd__nand2_1` (tests/test_accuracy.py), each is caught on its arc:

- one `cell_rise` value ×1.3 (3 lines: the point and the two midpoints beside it):
  `sky130_fd_sc_hd__nand2_1 pin Y related_pin A timing_type combinational table cell_rise at input_net_transition=0.42862 total_output_net_capacitance=0.0005 (grid): measured 0.116808, written 0.15185 (+30.0%, tolerance 5% or 0.001)`
- rise and fall power swapped (584 lines), first:
  `sky130_fd_sc_hd__nand2_1 pin Y related_pin A table rise_power at input_transition_time=0.01 total_output_net_capacitance=0.0005 (grid): measured 0.00254729, written 0.00148725 (-10.6%, tolerance 5% or 0.0005)`
- energies ×1000 (584 lines), first:
  `sky130_fd_sc_hd__nand2_1 pin Y related_pin A table rise_power at input_transition_time=0.01 total_output_net_capacitance=0.0005 (grid): measured 0.00254729, written 2.54729 (+25447.4%, tolerance 5% or 0.0005)`
- `timing_sense` flipped:
  `sky130_fd_sc_hd__nand2_1 pin Y related_pin A timing_type combinational timing_sense: written positive_unate, simulated negative_unate`
- a wrong `function`:
  `sky130_fd_sc_hd__nand2_1 pin Y function "!A & !B" at A=0 B=1: written 0, simulated 1`

Sequential cells (ff, latch, clock gate) are measured by `hapgem/verify_seq.py`, registered in
`verify.MEASURERS`: it rebuilds the characterisation's own decks from the spec and the netlist over
the written grids (delay arcs, clear/preset, hidden power, leakage, pin capacitance, constraints), adds
grid-cell midpoints and 4 random points where a table has more than one point on an axis, and holds
constraints to twice the bisection step at grid points. The faults of issue 6 it catches are in
`tests/test_faults.py` and the closing note of issue 6.

## 6. Sequential cells against the kits' tables

`make compare` now also groups the sequential arcs (`clock_to_q`, `enable_to_q`, `d_to_q`,
`clock_to_gclk`, `clear`, `preset`, `setup_*`, `hold_*`, `recovery_*`, `removal_*`,
`min_pulse_width`); the 25% and 35% bounds above are on the combinational arc types and are
unchanged. Summary and explanation in [sequential.md](sequential.md): sg13g2's sequential delays agree
with its tables to 1–5% (median); sky130's clock-to-Q and enable-to-Q are 29–38% faster than its
tables (median), which we attribute to its netlists carrying no parasitics.
