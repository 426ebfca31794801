# Characterising from the kits' layouts: the extraction stage and what it changes (issue 11, part A)

Figures measured on 2026-12-16 with ngspice 45 and magic 8.3.629, at `signoff-check` against the
kits' shipped tables (sky130 `tt_025C_1v80`, sg13g2 `typ_1p20V_25C`), with `hapgem compare`'s matching
and floors (exact `when` matches only). Leakage and hidden power are the other half of the issue
(branch `issue-11-power`) and are only listed here as measured.

## 1. The stage (`hapgem/kit/extract.py`)

- **One magic session per library** (`magic -dnull -noconsole -rcfile <kit magicrc>`): sky130 loads
  `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag` per cell; sg13g2 does `gds readonly true; gds read
  libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` once. Per cell: `extract path <run-time>/ext`,
  `extract all`, `ext2spice format ngspice`, `ext2spice cthresh 0` (every capacitance, to ground and
  coupling), `ext2spice subcircuit top on`, `ext2spice -p <run-time>/ext -o <cell>.spice`. Device
  AD/AS/PD/PS come with the devices. The `.ext` files never land beside the layouts (a test looks).
- **Every cell the schematic netlist names** is extracted: sky130 437 cells in 3-6 s, sg13g2 84
  cells in 0.7-1.7 s (wall time on the shared machine, several runs).
- **Cache**: `cache/extract/<kit>/<key>/` (or under `$HAPGEM_CACHE`): one netlist per cell in
  `cells/`, the library netlist of the cells that passed, `check.json`, `magic.log`, the Tcl script.
  The key hashes the layouts (all `.mag` files, or the GDS), every tech file beside the magicrc
  (`*.tech`, `*.tcl`, the magicrc), the magic version, the commands, the clean-up code, the check's
  bounds and the schematic netlist. The decks inline each subcircuit, so the deck result cache stays
  exact on top.
- **Same text every run**: magic writes the capacitors in its hash tables' order, which changes from
  run to run (`C0 VPB VGND` one run, `C0 VGND VPB` the next); the stage sorts them, so a re-extraction
  gives identical decks and the result cache hits (found when a re-extraction missed every deck).
- **Units**: sky130's extracted sizes are microns without a unit (`w=0.65 l=0.15`), as are its
  schematic's (`w=650000u` read with `scale`): both need the `.option scale=1e-6` that the combined
  model library sets. The stage reads the scale from the files the model include reaches and checks
  every W and L in metres (10 nm .. 200 um); a deck without it fails the check (tested).
- **Pins by name**: sg13g2's extracted `.subckt` lines order the pins otherwise than the schematic in
  74 of 84 cells. Inputs and outputs (hence states, arcs, `when`) keep the schematic's order; the
  instance line follows the extracted subcircuit's own order.
- **Choice of view**: `view` in `hapgem/kits/<kit>.toml`, with the reason and figures (section 3):
  sky130 `extracted`, sg13g2 `schematic`. `hapgem characterize --view schematic|extracted` takes the
  other; `--netlist F` still takes a file of that view (the planted-fault copy). Each library's header
  says `netlist view: extracted from the kit's layouts by magic 8.3.629 (device AD/AS/PD/PS,
  capacitance to ground and coupling)` or `netlist view: schematic, <file>`; `verify`, `paths` and
  `playback` re-simulate a library in the view its header states.

## 2. The check before use

Each extracted cell against the kit's schematic subcircuit; a cell that fails is left out of the
library netlist, and asking for it is an error naming the reason:

| check | how | catches (tested in `tests/test_extract.py`) |
|---|---|---|
| pins | the same set of names | a lost or renamed pin |
| devices | total W per (model, L) within 0.1%; sg13g2's fingers summed; diodes by total area | a narrower device, a missing device |
| sizes | every W, L in metres once the model include's `.option scale` applies | sky130 without `scale=1e-6` |
| capacitors | at least one, total per cell area 0.02..7 fF/um^2 | a wrong command order (no capacitors) |

Measured: sky130 0.20-0.67 fF/um^2 (median 0.49) over its checked cells, sg13g2 0.069-0.34 (median
0.24); inv_1 1.56 fF (sky130) and 0.89 fF (sg13g2), dfxtp_1 11.5 fF, dfrbpq_1 16.0 fF.

Result: **sky130 430 of 437 pass, sg13g2 84 of 84**. The seven sky130 failures: `sdfbbn_1`,
`sdfbbn_2`, `sdfbbp_1` and `lpflow_isobufsrckapwr_16`, whose schematic `.subckt` lines lack output
pins (a fault of the kit's schematic netlist, not of the layout); `macro_sparecell` (hierarchical:
instances of other cells); `probe_p_8` and `probec_p_8`, whose metal-5 resistors magic writes with
sizes that change from run to run (W = 0.165 m in one run, 10.3 m in another). Every default cell of
both kits passes.

## 3. Extracted beside schematic, against the kits' tables

What was run (3 jobs; the machine shared): every default cell of both kits in both views;
combinational cells on their full (refined) grids; sequential cells as the CI sample, the first
point of every grid (`--sample 1`: fastest slew, smallest load, first constraint point). The sg13g2
sequential cells were not run in the schematic view (time); their schematic figures are the
full-grid ones of `reports/accuracy/compare_sg13g2.md` (same engine; its combinational figures
are reproduced to the digit by today's schematic run), marked *. Figures: median and p90 of
|relative error|; constraints (setup, hold, recovery, removal) as |ours - shipped| in ps.

### sky130 (chosen: extracted)

| arc type | n | schematic median | p90 | extracted median | p90 | bound |
|---|---:|---:|---:|---:|---:|---|
| cell_rise | 2496 | 12.6% | 93.6% | **9.8%** | 163.7% | 10% |
| cell_fall | 2496 | 14.8% | 40.2% | **5.6%** | 17.7% | 10% |
| rise_transition | 2496 | 10.0% | 25.0% | **9.0%** | 19.5% | 10% |
| fall_transition | 2496 | 11.5% | 36.5% | **5.7%** | 16.4% | 10% |
| internal_power rise_power (comb) | 936 | 8.3% | 42.7% | 6.6% | 39.3% | 15% |
| internal_power fall_power (comb) | 936 | 7.1% | 76.3% | **18.1%** | 156.0% | 15% |
| internal_power rise_power (seq sample) | 6 | 17.7% | 25.4% | **111.7%** | 129.0% | 15% |
| internal_power fall_power (seq sample) | 6 | 14.1% | 55.0% | **131.5%** | 189.9% | 15% |
| pin capacitance (comb / seq) | 39 / 39 | 18.9% / 39.5% | | 5.1% / 10.6% | | 10% |
| clock_to_q cell_rise / cell_fall | 2 | 37.8% / 43.4% | | 0.4% / 7.8% | | 10% |
| clock_to_q rise / fall_transition | 2 | 37.8% / 37.5% | | 7.4% / 5.3% | | 10% |
| enable_to_q cell_rise / cell_fall | 1 | 31.3% / 39.0% | | 4.1% / 7.6% | | 10% |
| enable_to_q rise / fall_transition | 1 | 36.4% / 36.2% | | 9.5% / 6.3% | | 10% |
| d_to_q cell_rise / cell_fall | 1 | 27.2% / 28.9% | | 7.1% / 8.3% | | 10% |
| d_to_q rise / fall_transition | 1 | 37.3% / 34.8% | | 8.2% / 8.7% | | 10% |
| clock_to_gclk cell_rise / cell_fall | 2 | 28.2% / 26.1% | | 2.9% / 2.7% | | 10% |
| clock_to_gclk rise / fall_transition | 2 | 30.6% / 31.6% | | 9.9% / 6.5% | | 10% |
| setup_rising rise / fall_constraint | 7 | 34.3 / 53.5 ps | | **31.3** / 12.7 ps | | 15 ps |
| hold_rising rise / fall_constraint | 7 | 18.4 / 59.6 ps | | 8.3 / **21.6** ps | | 15 ps |
| setup_falling rise / fall_constraint | 1 | 52.2 / 1.7 ps | | 8.8 / 0.9 ps | | 15 ps |
| hold_falling rise / fall_constraint | 1 | 45.0 / 5.2 ps | | 13.8 / 1.0 ps | | 15 ps |
| hidden_power (issue-11-power) | 376 | | | 95.1% | | 25% |
| leakage_power (issue-11-power) | 78 | | | 465% | | 25% |

The layouts' wiring capacitance and diffusion areas bring every sky130 delay and transition class
within 10% (clock-to-Q from 38-43% fast to 0.4-7.8%), pin capacitance from 19-40% low to 5-11%, and
constraints from 18-60 ps to 1-31 ps. Internal power goes the other way (below).

### sg13g2 (chosen: schematic)

| arc type | n | schematic median | p90 | extracted median | p90 | bound |
|---|---:|---:|---:|---:|---:|---|
| cell_rise | 936 | **2.6%** | 10.2% | 5.0% | 17.8% | 10% |
| cell_fall | 936 | **3.2%** | 11.6% | 6.3% | 19.5% | 10% |
| rise_transition | 936 | 2.4% | 10.8% | 2.1% | 11.3% | 10% |
| fall_transition | 936 | 3.0% | 13.6% | 3.1% | 14.6% | 10% |
| internal_power rise_power (comb) | 792 | 14.9% | 66.0% | 24.6% | 80.0% | 15% |
| internal_power fall_power (comb) | 792 | 11.6% | 38.0% | 21.5% | 78.5% | 15% |
| internal_power rise / fall (seq) | * 1368 / 1440 all cells; 8 / 9 | 20.5% / 14.0% * | | 48.2% / 43.7% | | 15% |
| pin capacitance (comb / seq) | 30 / 42 | 18.5% / not run | | 42.9% / 11.4% | | 10% |
| clock_to_q cell_rise / cell_fall | * 216; 3 | 3.9% / 4.8% * | | 15.6% / 17.7% | | 10% |
| d_to_q cell_rise / cell_fall | * 72; 1 | 2.3% / 3.9% * | | 21.2% / 19.0% | | 10% |
| enable_to_q cell_rise / cell_fall | * 72; 1 | 1.4% / 2.7% * | | 27.9% / 27.6% | | 10% |
| clock_to_gclk cell_rise / cell_fall | * 72; 1 | 2.1% / 1.3% * | | 6.5% / 8.0% | | 10% |
| clear cell_fall, preset cell_rise | * 216, 144; 3, 2 | 6.3%, 3.9% * | | 10.6%, 13.1% | | 10% |
| setup_rising rise / fall_constraint | 6 | (relative: 9.5% / 5.9% *) | | 66.1 / 63.1 ps | | 15 ps |
| hold_rising rise / fall_constraint | 6 | (relative: 18.2% / 9.7% *) | | 27.8 / 33.2 ps | | 15 ps |
| recovery / removal_rising | 3 | (relative: 5.4% / 5.1% *) | | 20.4 / 10.8 ps | | 15 ps |

sg13g2's tables match its schematic netlist, which already carries ad/as/pd/ps: the extracted
view's wiring capacitance makes its sequential delays 15-28% slow and its internal power 22-48% high.
So sg13g2 characterises from the schematic; the extracted view stays for comparison and for CI.

## 4. Pin capacitance: window and view

Charge through the input source over the supply voltage, at the middle slew and smallest load of the
pin's default arc (sequential CI sample: the first slew, the only one it has), over two windows that
the decks both measure: **ramp** (the input ramp only) and **edge** (ramp start to the next ramp).
Error (ours - shipped) / shipped:

| kit | view | window | cells | n | median | median abs | p90 abs | range |
|---|---|---|---|---:|---:|---:|---:|---|
| sky130 | extracted | ramp | all default | 78 | -5.5% | **8.0%** | 13.6% | -16..+13% |
| sky130 | extracted | ramp | comb / seq | 39 / 39 | +4.4% / -10.6% | 5.1% / 10.6% | | |
| sky130 | extracted | edge | all default | 78 | +8.6% | 8.7% | 16.1% | -12..+21% |
| sky130 | extracted | edge | comb / seq | 39 / 39 | +6.7% / +9.6% | 6.7% / 10.5% | | |
| sky130 | schematic | ramp | comb / seq | 39 / 39 | | 18.9% / 39.5% | | |
| sky130 | schematic | edge * | all default | 78 | | 24.9% | 38.6% | |
| sg13g2 | extracted | ramp | comb / seq | 30 / 42 | +42.9% / +11.4% | 42.9% / 11.4% | | +1..+63% |
| sg13g2 | extracted | edge | comb / seq | 30 / 42 | +46.6% / +50.2% | 46.6% / 50.2% | | +4..+129% |
| sg13g2 | schematic | ramp | comb | 30 | | **18.5%** | 30.4% | |
| sg13g2 | schematic | edge * | all default | 72 | | 22.5% | 32.9% | |

Chosen: the **ramp** window on both kits (`measure.PIN_CAP_WINDOW`), in each kit's view. It is at
least as close as the whole window in every (kit, view) measured; the whole window also holds the
Miller charge that the output's swing pushes back through the gate-drain overlap after the ramp.
sky130 extracted meets the 10% bound (8.0%); **sg13g2 does not in either view** (schematic 18.5%,
ours high on every pin; cause not found: IHP's own window or threshold for pin capacitance is not
stated in its library).

## 5. Figures that miss the issue's bounds (for GAPS.md)

In each kit's chosen view:
- sky130 internal_power fall_power (combinational) 18.1% (bound 15%; schematic gave 7.1%). The load
  share of C·V² is read from the shipped inv_1's slopes, which suit the schematic's energy; the
  extracted netlist adds the switched wiring capacitance inside the cell. Not yet investigated.
- sky130 sequential internal power 112% / 132% on the CI sample's first point (n = 6; schematic
  14-18%). Cause not found; the first grid point (fastest slew, smallest load) has the smallest
  energies, where the added internal wiring weighs most.
- sky130 setup_rising rise_constraint 31.3 ps and hold_rising fall_constraint 21.6 ps (bound 15 ps),
  on 7 points of the sample only.
- sg13g2 pin capacitance 18.5% (bound 10%), internal_power rise_power 20.5% over all default cells
  (bound 15%; combinational 14.9%); constraints not measured in ps in the schematic view.
- CI's sample on extracted netlists, bound 10% (`test_accuracy.py::test_median_error_against_the_shipped_tables`):
  sky130 cell_rise 10.8% (inv_1 27.2%, nand2_1 18.0%, buf_1 11.8%, o21ai_2 2.5%; ours slow, signed
  median +10.8%); cell_fall 5.0%, rise_transition 7.9%, fall_transition 2.8%. sg13g2: 3.9%, 5.2%,
  2.8%, and within bound. Cause of the small cells' slow rise not found yet.
- Not run today: sg13g2 sequential in the schematic view on the sample, and the sequential default
  cells on full grids in either view; `hapgem verify` and whole paths on full extracted libraries
  (the CI sample's are in `make test`).
- Leakage and hidden power: the other half of issue 11.

## 6. Commands

```
make views ACC_JOBS=3        # both views, every default cell (comb full grids, seq --sample 1),
                             # then per kit:
hapgem view-study --kit sky130 --lib schematic=DIR ... --lib extracted=DIR ... \
       --pin-cap COMB,CELLS SEQ,CELLS [--netlist extracted=FILE]
hapgem characterize --kit sky130 --corner signoff-check --view schematic --cells ... --out ...
```
`hapgem view-study` prints the tables above (arc types side by side, then window x view); `--netlist`
names the netlist file a view's libraries were written from when it is not the view's own (today's
extracted libraries were written from the first extraction, before the capacitor order was fixed).
