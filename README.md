# Hapgem

Hapgem re-characterises standard cells of the open kits with ngspice and writes NLDM Liberty, so that a
sensor chip running from a supply below anything the kits ship can quote power per gate per MHz before
any RTL exists. Every number in a library it writes comes from its own ngspice runs; the kits' shipped
Liberty is read only for conventions (thresholds, units, index grids, limits) and for comparison.

Kits (read where they lie under `$PDK_ROOT`, default `/opt/pdk`): sky130 `sky130_fd_sc_hd` and IHP
`sg13g2_stdcell`. Operating conditions are data: `hapgem/kit/corners.toml` alone decides which exist
(the one place the supplies live; `--corner` takes any name it holds, and a shipped corner also by the
name the kit gives it, so `--corner tt_025C_1v80` is sky130's `signoff-check`). Each merged library is
named by its process section, temperature and supply (`sky130_fd_sc_hd__hapgem_ss_100C_1v60`):

| kit | `signoff-check` (shipped typical) | shipped slow / fast corners | `sensor-sleep` (our low supply) | `sensor-sleep-ss-hot` / `sensor-sleep-ff-cold` |
|---|---|---|---|---|
| sky130 | tt, 25 C, 1.80 V (`tt_025C_1v80`) | `ss_100C_1v60`, `ff_n40C_1v95` | tt, 25 C, 1.00 V | ss 100 C / ff -40 C, 1.00 V |
| sg13g2 | tt, 25 C, 1.20 V (`typ_1p20V_25C`) | `slow_1p08V_125C`, `fast_1p32V_m40C` (`mos_ss`, `mos_ff`) | tt, 25 C, 0.80 V | ss 125 C / ff -40 C, 0.80 V |

A shipped corner is compared with the kit's own tables of that corner, exactly as signoff-check is, and
takes its grids and conventions from them; a condition the kit ships nothing for takes signoff-check's,
its slew grid scaled by a measured ratio. What is timed in absolute terms (settling of every step, the
time-step cap, the bisection step) is stretched by the condition's measured slowdown (the reference
inverter's output transition against signoff-check's; at a shipped corner at least 1:
`pipeline.condition_setup`), and a sequential cell whose functional check fails with that
preconditioning is tried with its steps 2x and 4x longer before it is called not functional (sky130
`dlxtp_1`'s D->Q at `sensor-sleep-ss-hot` takes 3.48 ns where the inverter's slowdown allowed 3.5 ns). A cell that does not work at a condition (an output off the
rails, or a truth table other than the kit's `function`, or a sequential cell failing its functional
transient) is an error naming cell and condition; `hapgem function-check` surveys which cells of a
kit's library work where (`make corners`, `reports/corners/functional_<kit>.md`: at 1.0 V every sky130
cell the engine takes works at tt 25 C, ss 100 C and ff -40 C but `dlygate4sd3_1` at ss 100 C, whose
`pfet_01v8_hvt` bin fails BSIM4's parameter check there; at 0.8 V every sg13g2 cell works).

## Set-up: two commands

```
make        # installs what is missing (a venv in .venv), characterises the default cells of both kits at
            # every operating condition, merges one library per kit and condition, prints a summary
            # (signoff-check and sensor-sleep of both kits from an empty cache: 63 min on 8 cores,
            # reports/performance.md; the slow, fast and low-supply conditions of issue 15 add eight
            # more, not yet timed as a whole; a re-run with nothing changed is cache hits, 26 s)
make test   # installs what is missing and runs the tests (what CI runs, through .ci/run;
            # pytest 50 min 5 s on 2 cores from a clean clone, 2026-12-17, issue 20's
            # playbacks included; with issue 21's independent check, 30 min 41 s on 8 cores
            # from a clean clone (its own test 5 min of that, at 2 jobs), 2 cores not yet timed)
```

Other set-up targets: `make samples` writes the committed Liberty samples (below); `make release
VERSION=x.y.z` cuts a release, and refuses in one line while `GAPS.md` holds a row.

## Figures not yet met: `GAPS.md`

`GAPS.md` at the root is the one list of figures the project promises and does not meet today: one row
each, with its bound, the value measured now, the cause as far as it is known and the command that
measures it. A shortfall goes there, never into a wider bound or a skipped test. CI (`.ci/run`) prints
the list after the test summary, pass or fail. A test of a listed figure keeps its real bound and is
marked only through `gap("row-id")` of `tests/gaps.py` (strict: when the figure is met, CI fails until the
row is removed); any other skip or expected failure in `tests/` fails CI (`tests/test_gaps.py`).
`make release VERSION=x.y.z` writes `releases/x.y.z.md` with the figures of the reports, commits it and
tags `vx.y.z`; while `GAPS.md` holds a row it stops with
`make release refused: GAPS.md holds N figures not yet met`. No release has been cut.

## Liberty samples

`samples/<kit>/<condition>/<cell>.lib`, committed, written by `make samples` (`--jobs 3`, 6 min on this machine):
per kit and operating condition `inv_1` on its full grids and the flop (`sky130_fd_sc_hd__dfxtp_1`,
`sg13g2_dfrbpq_1`) on the CI sample's grids (`--sample 1`: the first point of every index, stated in its
header). Each file's header comment says how it was made (conditions, grids, slew scale, criteria).
`tests/test_samples.py` reads them in OpenSTA and Yosys and allows no warning; `tests/test_independent.py`
holds every entry type of each against `hapgem independent` (issue 21: the first and last point of every
index, two leakage states a cell), each type to a stated tolerance with the cases just past it.

Outputs go to `build/lib/` (per-cell files in `build/lib/<kit>/<corner>/`, each with the writer's input beside it:
measurement table, description and header, `--tables`, which `compare` reads; merged libraries beside them,
`build/lib/summary.md`); rendered decks and ngspice logs to `build/decks/`; the result cache to `cache/`.
All three are git-ignored. Other targets: `make bench` (what the default run costs, accounted, into
`reports/performance.md`: per kit and condition decks, parts, processes, CPU by kind, pool busy share,
longest part, the floor, the cache-hit re-run, ours against one process per point, growth with cells),
`make designs` (pe_mix and a controller with a FIFO, `tests/cases/`, on both kits: `hapgem design`
into `reports/designs.md`; it characterises every cell kind the mappings use, about 50 per kit, which
for sky130's pe_mix is 2,228 decks: hours), `make corners` (every shipped slow and fast corner against the kit's tables, and which cells work at
which condition, into `reports/corners/`),
`make references` (copies `../shared/references/` into `docs/references/`).

Python packages: numpy, scipy, pandas, jinja2, joblib, liberty-parser, matplotlib, pytest, all served
by PyPI as named (none replaced).

## Command line

```
hapgem characterize --kit {sky130,sg13g2} --corner CONDITION --cells CELL [CELL ...] \
                    --out DIR [--jobs N] [--no-cache]        # writes DIR/<kit>/<corner>/<cell>.lib
                    [--view schematic|extracted] [--netlist F]   # netlist view (default the kit's); a netlist file of it
                    [--sample N]     # every grid cut to its first N points (a CI sample; the header says so)
                    [--tables DIR]   # also the writer's input: measurement table and description per cell
hapgem merge DIR --kit K --corner C                          # writes DIR/<library>.lib
hapgem summary DIR
hapgem bench --kit K --corner C --cell CELL [--jobs N]
hapgem bisect-bench --tag T [--kits K ...] [--jobs N] [--compare BEFORE | --scan ... | --settle-sweep PS ... | --prep PS ...]
    # cost of the constraint bisection decks, CSVs in build/bisect/ (reports/bisection_speed.md)
hapgem estimate LIB ... [--mix NETLIST|CSV]                 # per-cell six-point figures (and a mix)
hapgem function-check --kit K [--corners C ...] [--cells ...] [--report MD] [--csv F]   # which cells work where
hapgem estimate --report MD [--lib-dir build/lib] [--kits K ...] [--corners C ...] [--plot PNG]
    # pe_mix mapped onto shipped sky130 tt_025C_1v80 (Pref-mat, Plib-mat) and onto our merged library
    # of each kit at every condition; prediction Plib-new x Pref-mat / Plib-mat beside report_power
hapgem design RTL.v ... --top TOP --kit K [--corner SHIPPED] [--clock-period NS] [--activity A] [--dont-use P ...]
                    [--spice N [--seed S]]
    # the design mapped onto the kit's library, missing cells characterised, OpenSTA with the kit's
    # library and with ours; prints `total_power kit= ours= error=` and `worst_arrival ...`; with
    # --spice also the mapped netlist played N cycles in ngspice on the kit's cell netlists (random
    # inputs at the activity, supplies integrated): `total_power spice= ours= kit= error=` (ours
    # against spice; issue 20: the kits' libraries are no reference for clock energy)
hapgem playback LIB --kit K --corner C [--cells ...] [--check]   # estimate's figures vs ngspice
hapgem power-playback LIB --kit K --corner C --cell CELL [--cycles N] [--activity A] [--seed S] [--slew NS]
                    [--load PF] [--independent] [--kit-liberty] [--whenless-copy] [--jobs N] [--check]
    # one cell's report_power against ngspice with random inputs: `total_power spice= sta= error=`
hapgem seq-playback LIB --kit K --corner C --cell CELL [--data PIN] [--stream random|toggle] [--rate P]
                    [--phase high|low] [--cycles N] [--period NS] [--seed S] [--slew NS] [--load PF]
                    [--kit-liberty] [--jobs N] [--check]
    # a flop, latch or clock gate with a real clock and random data in ngspice, against the power
    # the Liberty books as OpenSTA reads it: `total_power spice= predicted= sta= error=` (issue 20)
hapgem compare LIB|DIR ... --kit K --corner SHIPPED [--report MD] [--check]   # vs the kit's tables of that corner
hapgem compare DIR ... --kit K --corner SHIPPED --timing-report MD   # sequential timing vs shipped
hapgem verify LIB|DIR ... --kit K --corner C [--jobs N] [--netlist F]   # re-simulate grid and off-grid points
hapgem independent LIB|DIR ... --kit K --corner C [--cells ...] [--points N] [--holding] [--jobs N]
                    [--report MD] [--csv F] [--work DIR]
    # every entry type of a written Liberty against decks, stimulus, measurement and searches of its own
    # (hapgem/checks/independent/, issue 21): delay, transition, internal and hidden power, leakage per
    # state and cell_leakage_power, pin capacitance, setup/hold/recovery/removal/min_pulse_width (every
    # output polarity), timing_type/timing_sense/function by logic, units and limits against the kit's
    # header; N points per index axis, first to last; one row per value (tests/test_independent.py)
hapgem leakage LIB|DIR ... --kit K --corner C [--cells ...] [--report MD] [--check] [--jobs N]
    # every leakage_power state against an independent DC run of the same netlist (2% per state, no
    # floor; its own deck, gmin 1e-20 S), split by source: VPWR, VPB / VDD, ground pins, inputs, and
    # igidl + igisl of the transistors on the body pin; the kit's value beside (reports/leakage_split.md)
hapgem paths [--kits K ...]                                  # whole paths: OpenSTA vs ngspice
hapgem power-study [--kits K ...]                            # internal-energy conventions
hapgem view-study --kit K --lib VIEW=DIR ... [--pin-cap COMB SEQ]   # netlist views side by side (issue 11)
```
`make estimate` writes `reports/power_estimate.md` and its plot (the mature reference: pe_mix on shipped
sky130 tt, with lpflow, probe, delay, clock-tree and clock-gate cells `dont_use`; the prediction for each
kit at every condition, with its process section, temperature and supply, beside OpenSTA
`report_power` of the design on our library, reported, not a pass mark; the plot shows per gate per
MHz against the conditions; `reports/power_estimate_findings.md` explains the ratio). `make sequential` writes
`reports/sequential/`. `make compare`, `make verify`, `make paths` and `make power-study` run them on the default cells and write
their reports under `reports/` (`reports/accuracy.md` and `reports/internal_power_study.md` explain them).
`make views` characterises the default cells from both netlist views and runs `hapgem view-study` on
them (tables on stdout, per-point CSV under `build/views/`; `reports/extraction.md` explains them).
(`python -m hapgem` is the same entry point.) Any combinational cell of a kit's netlist can be named; an
unknown cell, a missing kit or a malformed Liberty is a one-line error, and nothing already written is
lost (every file, deck, log and cache entry is written to a temporary name unique to its writer and
renamed, so two runs may share a cache). Also one line each, exit 1: a Liberty that is not one whole
`library` group (empty, binary, cut in its header or after a cell's `}`), one with no cell, a missing
file, an `--out` that cannot be written (checked before any simulation), `--jobs` below 1, and a cell
whose shipped Liberty gives it an `ff`, `latch` or `statetable` group but which has no spec in
`hapgem/cells/specs/`. Ctrl-C prints one line and exits 130; the ngspice scratch folders (`hapgem-*`,
under one `hapgem-run-*` folder per command) are removed on every exit. If the command is killed
outright, its pool workers end within about a second (each watches its parent) and ngspice with them
(`PR_SET_PDEATHSIG`).

## How a cell is characterised

One pipeline takes every cell, gate or sequential, through the same stages; each stage is a folder of
`hapgem/`, and imports run one way, from the bottom of this list to the top (`tests/test_layout.py`
fails on a circle, on a lower stage importing a higher one, on an import hidden in a function and on a
private helper used from another module):

| stage | folder | what it owns |
|---|---|---|
| Liberty | `liberty/` | `read.py`: the one reader and table model (`Table`, looked up as OpenSTA does), conventions, grids; `write.py`: the one writer (jinja2 `templates/`, one cell template and one macro file `tables.j2` for every table); `merge.py` |
| kit | `kit/` | `kit.py`, `kits/*.toml` (netlists, netlist view, models, shipped Liberty, `[[refine]]`), `corners.toml`, `extract.py` (the extracted view: magic over the kit's layouts, checked against the schematic) |
| cells | `cells/` | `logic.py` (functions, arcs from a truth table), `spec.py` and `specs/*.toml` (sequential specs and their model), `seqarcs.py` (arcs, toggles and leakage states from a spec) |
| simulation | `sim/` | `spice.py` and `decks/*.sp.j2` (decks, ngspice, the result cache), `measure.py`, `stimulus.py`, `functional.py` (a spec's functional check), `constraint.py` (bisection) |
| characterisation | `characterize/` | `pipeline.py` (the driver, `hapgem characterize` and `merge`), `combinational.py` and `sequential.py` (how each kind's arcs are found, measured and described), `bench.py`, `bisect_bench.py` |
| checks | `checks/` | `compare.py`, `verify.py`, `paths.py`, `summary.py`, `power_study.py`, `view_study.py`, `flows.py` and `templates/` (OpenSTA, Yosys) |
| estimate | `estimate/` | `figure.py` (six-point figure), `design.py` (Yosys/OpenSTA flow), `report.py` (`hapgem estimate`), `playback.py`, `activity.py` (`hapgem power-playback`), `clocked.py` (`hapgem seq-playback`), `design_check.py` (`hapgem design`) |

kit + operating condition + cell → the cell's netlist in the kit's view → its arcs (from the DC truth table for gates, from the spec for
sequential cells) → decks → ngspice, all decks of all cells in one joblib pool → one measurement table
per cell (a pandas table: one row per Liberty quantity, grid point and arc, leakage and constraints
included) → a plain description of the cell's groups → the one Liberty writer → per-cell files →
merged library → checks → estimate. A cell's kind (`characterize/pipeline.py`, `KINDS`) decides how
its arcs are found and measured, not which pipeline it goes through; `verify` and `compare` likewise
read and check both kinds with the same code. The writer's input can be saved (`--tables`);
`tests/test_golden.py` renders saved inputs (`tests/cases/golden/`) without ngspice and diffs the text
against `tests/golden/*.lib`, so that a change of format shows as a diff.

- **Netlist view** (issue 11, `reports/extraction.md`). Each kit's TOML names the view it characterises
  from, and why, with the measured figures: sky130 `extracted` (its schematic netlist has neither
  wiring capacitance nor diffusion areas, and its clock-to-Q came out 30-38% fast), sg13g2
  `schematic` (its netlist carries diffusion areas, and its tables match it: the extracted view's
  wiring capacitance made its sequential delays 15-28% slow). Re-simulating a written library
  (`verify`, `paths`, `playback`) reads the view its header states. `kit/extract.py` runs one `magic` session per library over the
  kit's layouts (sky130: `libs.ref/sky130_fd_sc_hd/mag`; sg13g2: `gds read` of the library's GDS),
  with device AD/AS/PD/PS and every capacitance to ground and between nets (`ext2spice cthresh 0`),
  `.ext` files kept in a run-time folder (`extract path`, `ext2spice -p`), never beside the layouts.
  The netlists go to the cache folder (`cache/extract/<kit>/<key>/`, one file per cell, the library
  file of the cells that passed, `check.json`, `magic.log`), keyed by a hash of the layouts, the tech
  files, the magic version, the commands and the schematic netlist. Before use every cell is checked
  against the kit's schematic netlist: the same pins by name (sg13g2's extracted pin order differs in
  74 of 84 cells: inputs and outputs keep the schematic's order, the instance the extracted
  subcircuit's), total W per model and length (sg13g2's layouts split fingers), every W and L in
  metres once the model include's `.option scale` applies (sky130's `1e-6`), capacitors present and
  their total per cell area plausible. A cell that fails is left out and naming it gives the reason
  (sky130: 430 of 437 pass, the failures are the kit's own schematic faults, one hierarchical layout
  and the probe cells' metal-5 resistors; sg13g2: 84 of 84). Magic writes capacitors in a
  different order each run: the stage sorts them, so that a re-extraction gives the same decks. `--view schematic` characterises from the kit's cell netlist for
  comparison; `--netlist F` takes a netlist file of the view (a planted-fault copy). Every library's
  header states the view and the extractor with its version.
- **Function and arcs.** One DC deck sets every input state and reads the outputs (hence the Liberty
  `function`, a minimal sum of products) and the current of every supply and input source (hence one
  `leakage_power` with `when` per state, and `cell_leakage_power`, their mean). Leakage is the power
  every source delivers into the cell: the powered pg_pins (`primary_power`, `nwell`: the PMOS body
  current counts) and the inputs held high (sg13g2's gate current), with `gmin` 1e-18 S in the leakage
  decks, since ngspice's default 1e-12 S across every junction outweighs sky130's picoamperes
  (reports/leakage_study.md). An input is related to
  an output under every side-input state in which flipping it flips the output; `timing_sense` follows
  from the function and is confirmed by the simulated edge (the `meas` looks for the output edge the
  function predicts; if it is not there the run fails). Where several side states sensitise an arc,
  all are characterised: the worst (largest mean delay) is the default `timing` group, the others carry
  `when` and `sdf_cond`. `internal_power` has one group per related pin, without `when`: the mean over
  the pin's sensitising side states (their own energies stay in the measurement table). That is what
  OpenSTA's `report_power` reads right: it gives every group of a related pin the pin's whole weight
  where the function holds the pin (its Boolean difference; `when` unread) and normalises over all the
  output's groups, so a pin written as three `when` groups counted three times (issue 19, `hapgem
  power-playback` against a transistor-level run: sky130 `o21ai_2` −5.84% with a group per side state,
  −1.03% with the mean; a group without `when` beside `when` groups counts once more, `xor2_1` −1.06% →
  −3.40%). Input toggles that switch no output give hidden power: `internal_power` on the input pin
  with `when`.
- **Grids and limits** are each cell's own, read from the kit's shipped Liberty (`index_1`/`index_2` per
  table kind, `max_transition`, `max_capacitance`), with index points added where the off-grid check
  measured more than 5% error (`[[refine]]` in `kit/kits/*.toml`, stated in each library's header): sky130
  gets points in its slow slew intervals and its light load intervals, sg13g2 in its first slew and
  first load interval (reports/accuracy.md has the measurements). At `sensor-sleep` the load grid stays and the slew
  grid is scaled by a measured ratio: the kit's `inv_1` output transition at the low supply over that
  at signoff, at the mid grid point; the ratio is stated in the library's header comment.
- **Measurement conventions** (`sim/measure.py`, stated in the deck template too): delay between the
  library's `input_threshold_pct_*` and `output_threshold_pct_*`; transition between
  `slew_lower/upper_threshold_pct_*`, divided by `slew_derate_from_library`; the input is a linear
  full-swing ramp whose threshold-to-threshold time is the index value times the derate.
- **Energy** (`internal_power`, in voltage_unit × capacitive_load_unit), as each kit's own tables book it
  (issue 19; the kit's TOML `[energy]` says which, with the measurement behind it, and every library
  header states it): each transient has two windows, the input rising then falling, each from the start
  of the input ramp to the start of the next ramp. Every window is checked settled (issue 21): its energy
  is read again at three quarters of its settling time, and where the two readings differ by more than
  5% of the window's energy (or 0.03 fJ per volt of supply) the cell is measured again with every window twice as long, at
  most three times, then it is an error naming the point (`measure.check_settled`: for a current that
  settles exponentially no window that misses more than about 2.5% of the edge's charge passes; at
  1.0 V sky130's supply needs 1.4-4.1 ns after a flop's clock edge, and a fixed 2 ns window had written
  the clock's hidden `fall_power` 74-84% low). A node the edge leaves floating (between stacked
  transistors) relaxes with a 1/t current for microseconds and adds 1-2.5% of the energy at every
  doubling of the window: no window takes it whole, so the header states each window's length.
  sky130 (`reading = "power"`) books the charge drawn from the powered pins (VPWR + VPB) times
  the supply; sg13g2 (`reading = "mean"`) the mean of that and the charge returned to the grounded pins
  (VSS). Each pin less its settled current at the window's end times the window (leakage); then C·V²/2
  of the external load is taken out of every output edge, rising or falling. No share is fitted from a
  kit's table: `tests/test_power.py` checks the convention against the kits' tables instead, by the
  slope of every gate's `rise_power` and `fall_power` against load (sky130 +0.496 / −0.496 V², what the
  powered pins less C·V²/2 give, ±0.5; sg13g2 −0.001 / −0.001, what the mean less C·V²/2 gives, 0).
  Over a whole rise-and-fall cycle both readings are the energy the supplies deliver, so rise + fall +
  C·V² is the cycle's energy whichever reading a kit uses. Where one toggle switches two outputs
  (`fa_1`), the internal energy is split equally between them. Hidden power (no output moves, so no
  load term) is the same reading of the input's window.
- **Pin capacitance** by charge integration, one convention for every cell (issue 21, stated in every
  header): the settled input charge, through the input source from the start of its ramp to the start
  of the next, over the supply voltage, at the middle slew and smallest load of the pin's first measured
  arc (`rise_capacitance` from a rising input, `fall_capacitance` from a falling one, `capacitance`
  their mean). The charge during the input ramp alone, which the pin-capacitance study of issue 11
  (`reports/extraction.md`) had found 0.7-4 points closer to the kits' tables, depends on the slew: a
  flop's clock and data stages switch after a fast ramp ends, so at the CI sample's fastest slew it came
  out 15-33% below the settled charge, while a gate's middle slew gave the settled charge.
- **Limits**: each pin's `max_transition` and `max_capacitance`, and the library's
  `default_max_transition`, `default_max_capacitance` and `default_max_fanout`, as the kit's Liberty
  gives them (where it states them), every `max_transition` times the slew grid's scale where the grid
  is scaled (our low supply); the header says so.
- **Liberty** also carries `pg_pin` groups (`voltage_name`, `pg_type`), `related_power_pin`/
  `related_ground_pin` on every pin, `voltage_map`, `area` from the kit's LEF.

## Comparing with the kits' tables

`hapgem compare` holds every table of ours against the kit's table of the same arc (cell, pin,
related_pin, timing_type, `when` as a set of input states), the kit's looked up as OpenSTA does.
- Relative error = (ours − kit) / max(|kit|, floor). The floors sit below the quantities they guard
  (issue 19): time 1 ps, energy 0.01 fJ, capacitance 0.01 fF, leakage 0.01 pW. The report shows each
  median with and without the floors, how many points a floor touched, and the absolute difference
  (ps, fJ, fF, pW) beside every relative error, since the kits' energy tables cross zero.
  `--check` fails on a median over its bound and on a bounded arc type with no point compared.
- Energy per sensitisation: our Liberty's group averages the side states of a related pin, the
  kits' tables do not, so compare reads our per-state energies from the measurement table beside the
  Liberty file (`hapgem characterize --tables` into the `--out` folder, as `make` and CI do). sg13g2
  ships a group per state with `when` (held against ours exactly). sky130 ships one group without
  `when` per related pin: of a unate pin it is held against our mean; of a non-unate pin against one
  sensitisation, found from the kit's `function` alone, never from its numbers
  (`compare.described_side`): the one with the most side inputs high, the last in the kit's pin order
  where several tie. Measured on the kit's tables: that is `xor2_1`'s and `xnor2_1`'s state (the other
  input high, both edges; the other state is 33-200% off); of 32 non-unate tables of nine cells
  (`xor2`, `xnor2`, `xor3`, `xnor3`, `mux2`, `mux2i`) 17 lie within 15% of the state it names, and no
  other rule from the function and the sense did better (the kit's mux `S` tables follow, edge by
  edge, the state in which `S` rises; its `xor3` tables no single state). A `when` group of ours the
  kit does not ship is reported apart, against the kit's default group, never in the figures.
- Sequential hidden power per measured state (`compare.with_measured_states`, from the measurement
  table): each state of ours against the kit's table that describes it (`compare.kit_state_table`):
  the kit's `when` group with the fewest states that holds in ours, clear and preset inactive on both
  sides; the kit's one table without `when` where it writes no other, but of a data pin only at the
  latch level it describes (`KIT_DATA_LATCH`: sky130's flops book the data toggle with the master
  closed, its clock gates the enable toggle with the latch open). The kit's tables no state of ours
  is held against book an edge we book elsewhere (a flop's capture, on its data pin; a switching clock
  edge, on the output's arc); the report lists them, and `hapgem seq-playback` holds the whole
  against a transistor-level run instead.

## Sequential cells

Clock gates, latches and flip-flops cannot be read off a DC truth table, so each has a short spec in
`hapgem/cells/specs/<cell>.toml`, in Liberty's own terms (`kind` = `ff`, `latch` or `clock_gate`;
`clocked_on`/`next_state`, `enable`/`data_in`, `clear`/`preset`/`clear_preset_var1/2`, the scan pins'
`nextstate_type`, the clock gate's `clock`, `enable`, `test` and `internal_node`, and each output's
function of the state). `cells/spec.py` turns the spec into a behavioural model; `sim/functional.py` runs one
functional transient of the netlist (a seeded vector walk through every clock phase, until every input
has toggled and every output taken both values) and stops with an error if any output disagrees with
the model. Then (`cells/seqarcs.py`, `characterize/sequential.py`, `sim/constraint.py`, the one writer):

- **Arcs** are found from the model, not written by hand: clock → Q/Q_N (`rising_edge`), clear/preset
  → outputs (`clear`, `preset`), latch D → Q with the latch open (`combinational`) and enable → Q
  (`rising_edge`), clock gate CLK → GCLK with the latch holding 1 (`combinational`, `positive_unate`),
  all with delay, transition and `internal_power` over the same grids as the combinational cells.
- **Clock energy as the kits book it** (issue 20; the kit's TOML `[energy] clocked` says which, with the
  measurement behind it, and every header states it). A clocked output arc (clock → Q, enable → Q,
  CLK → GCLK) measures, right after each switching edge and at the same slew and load, the same pin
  and edge in the nearest state where no output moves (`seqarcs.hold_edge`; its share is kept in the
  measurement table's `clock_edge` column). `de-embedded` books the switching edge less that holding
  edge less C·V²/2, `whole` the whole edge less C·V²/2: sky130 de-embeds every kind (median |error|
  against its tables, de-embedded / whole: `dfxtp_1` 8.2% / 78.9%, `dlxtp_1` 3.1% / 43.4%, `dlclkp_1`
  4.0% / 34.1%), sg13g2 keeps the whole edge on its flops (`dfrbpq_1` 3.7% / 44.2%) and de-embeds its
  latch and clock gate (`dlhq_1` 3.8% / 60.6%, `slgcp_1` 3.1% / 115.7%). A clock gate cannot book
  the whole edge: its latch's state is no pin a `when` could name (the TOML is refused so).
- **Hidden power**: every input toggle that moves no output is measured in every side state (the
  measurement table keeps each), and written in groups that OpenSTA's `report_power` counts once each
  (it weighs a `when` group by the product of its literals' probabilities, a group without `when` by 1,
  and gives a pin tied constant duty 0; `seqarcs.hidden_groups`, and a test that every input's groups
  weigh 1 in all for any duties): the clock pin's edges that move no output in one group without
  `when` (de-embedded), or one group per state of the data pins and the first output (`whole`:
  `rise_power` 0 where the clock's rise moves the output, whose arc books it); a data, scan or enable
  pin measured with the latch that captures it open, so that the capture rides on the pin's own toggle
  rather than on the clock edge that would open the latch later, in one group per state of the other
  data pins (none: without `when`); clear and preset pins in one group without `when`. No `when` names
  a clear or preset pin. A clear or preset arc (its timing and `internal_power`) is measured in one
  state, the plainest in which the pin moves the output (other inputs low where they can be); its
  `internal_power` group's `when` names that state (sg13g2 `dfrbpq_1` RESET_B → Q: `!CLK&!D`; the
  states with CLK or D high draw 51-65% more, issue 21), its timing group has none.
- **Leakage**: every input vector with every state the cell can hold, set by a clocked
  preconditioning and held 1 ms (stacked nodes settle through leakage itself), checked settled; the
  same sources and `gmin` as the combinational cells.
- **Constraints** by bisection on the kit's constraint grids (`related_pin_transition` ×
  `constrained_pin_transition`): setup/hold of every data, scan and enable pin, recovery/removal of
  asynchronous pins, `min_pulse_width` where the kit's library has it, searched once for each level the
  output can end at and written as the larger (a flop's high clock pulse with Q rising needs 32-53%
  more than with Q falling, issue 21). Criterion: the constrained edge
  moves toward the clock until the clock-to-output delay exceeds its relaxed value by the kit's
  `violation_delay_degrade_pct` (sky130 states 10; sg13g2 states none, so 10), or the output fails to
  switch (or glitches through its threshold where it should hold). Step: 1 ps on the shipped slew
  grid, times the slew scale at `sensor-sleep` (there the transients are 8× longer and a 6-digit time
  resolves 1 ps only). All points of one constraint run in one ngspice process (`decks/seq_bisect.sp.j2`,
  a `.control` loop of `alter`, `tran`, `meas`), so the models load once. Each point after the
  first starts from its neighbours' answers, brackets the answer (a first step about the start's
  error, doubling) and bisects the bracket; each trial simulates only the preconditioning, the two
  edges and a tail (`reports/bisection_speed.md` has the measurements). The header states the
  criterion and the step.
- **Liberty**: `ff`/`latch` groups, the clock gate's `clock_gating_integrated_cell` (`latch_posedge`,
  or `latch_posedge_precontrol` with a scan enable), its `clock_gate_*_pin` flags, a `statetable` with
  the internal node and `state_function` on GCLK; `pg_pin`, pin capacitance, `when` leakage.

`make sequential` compares the sequential timing with the kits' tables (`reports/sequential/`) and runs
the OpenSTA checks of `tests/cases/seq_sta.tcl` (time borrowed through each written latch, clock-gating
setup and hold on each written clock gate).

## Simulation and job control

- One ngspice batch process per cell, arc and operating condition loads the models once and runs all
  grid points in a `.control` block (`alter` of the input PWL and the load capacitors, `tran`, `meas`),
  printing `RES` lines that Python parses. A failed run, a missing `meas` or a non-converged point is an
  error naming the cell, arc, point and deck path; never a default.
- A joblib pool runs decks in parallel, one ngspice thread each (`set num_threads=1` in the
  `.spiceinit` written beside every deck; for sg13g2 the kit's `.spiceinit` is copied there first and
  `PDK=ihp-sg13g2` is set).
- Time step: adaptive with the ramp corners as breakpoints, capped at a twentieth of the ramp and at
  5 ps (times the slew scale at `sensor-sleep`); a test checks it against a 0.5 ps fixed step.
- Result cache (`cache/`, or `$HAPGEM_CACHE`): keyed by a hash of the rendered deck (which inlines the
  cell's subcircuit), the contents of every model file the deck's `.lib` line reaches (followed through
  `.lib`/`.include`, plus the `.spiceinit` and its OSDI files) and the ngspice version. A re-run with
  nothing changed is served from the cache; an edited model file invalidates exactly the decks that read
  it. Hits and misses are printed. Each entry holds the key it answers and a sha256 of its points; an
  entry that fails the check (cut short, empty, binary, another shape, a changed number) is named in
  one line on stderr, removed and recomputed.
- Progress on long runs: decks and points done, elapsed and time left, on stderr.

## Tests

`make test` prints `GAPS.md` (the figures not yet met, with their measured values and causes) and runs
pytest (what CI runs, through `.ci/run`). One fixed sample is characterised from
scratch (no cache, the extraction included) once per session (`tests/conftest.py`), from the extracted
netlists (sky130; sg13g2 in its TOML's view), and every test module reads it:
- combinational, full grids: per kit an inverter, a buffer, a NAND2 and a gate with several
  sensitising side states (`o21ai_2`, `a21oi_1`) at `signoff-check`, and `sg13g2_nand2_1` at
  `sensor-sleep`;
- sequential, on the first point of every grid (the header says so): sky130 `dfxtp_1`, `dlxtp_1`,
  `dlclkp_1`, `sdlclkp_2`; sg13g2 `dfrbpq_1`, `dlhq_1`, `slgcp_1`.

What is held (each test prints its figure and bound; `-rA` shows them):
- `test_engine.py`: every written Liberty (per cell and merged) read by OpenSTA and Yosys with no
  warning; functions and senses as the kit's; Yosys maps a small design onto each merged library;
  the cache hits on a re-run and misses exactly where a model file changed; the time step agrees with a
  0.5 ps fixed step on both kits; bad input gives one line and writes nothing.
- `test_extract.py`: every layout of both kits extracted in one magic run per library and checked
  (cells, capacitors, nothing written beside the layouts); the cache key follows contents and a cached
  extraction runs no magic; the check catches no capacitors, a missing `.option scale`, a lost pin
  and a narrower device; pins mapped by name; a cell that failed the check is named with the reason;
  every written library's header states the view and magic's version.
- `test_accuracy.py`: median error against the shipped tables, per kit and arc type (delay and slew
  10%, issue 11's bound for extracted netlists, sky130 `cell_rise` marked `gap()`; internal power 15%,
  issue 19's); worst error at points the grid never saw (`hapgem verify` on the inverter and NAND2: 5% or
  1 ps); a six-stage path of those cells in OpenSTA against ngspice (10%, `tests/cases/ci_path_*`);
  faults planted in a copy of a written library caught on their arcs.
- `test_sequential.py`: the spec model and a wrong spec refused; the Liberty groups (`ff`, `latch`,
  `clock_gating_integrated_cell`, `statetable`, constraint and `when` groups); OpenSTA borrows time
  through each written latch and checks gating on each written clock gate; Yosys maps a flop design;
  the setup bisection re-simulated outside its deck.
- `test_faults.py` (issue 6): `hapgem verify` catches, as an out-of-tolerance line on the arc it
  touches, rise and fall power swapped on `sg13g2_slgcp_1` CLK→GCLK, energies off by 1000, CLK→GCLK
  marked `negative_unate`, the GCLK pull-up's length doubled in a run-time copy of the
  extracted `sky130_fd_sc_hd__dlclkp_1` netlist (re-characterised, then verified against the pristine netlist),
  and one latch D→Q value ×1.3; the unplanted sample verifies clean.
- `test_playback.py`: the estimate's per-cell figures played back in ngspice against the netlist (5%
  per point and per figure), and a library with energies ×1.3 refused.
- `test_layout.py`: every stage folder says what it owns; imports run one way (stage order above), at
  module level, with no circle; no private helper (`_name`) is used from another module.
- `test_golden.py`: saved writer inputs of the CI sample (`tests/cases/golden/<kit>/`: a gate with
  `when` arcs, a flip-flop, a clock gate) rendered without ngspice, diffed against `tests/golden/*.lib`
  (`HAPGEM_UPDATE_GOLDEN=1` rewrites them where a format change is meant).
- `test_reliability.py` (issue 10): damaged cache entries (cut short, empty, binary, wrong shape, a value
  ×1000, another deck's) named, discarded and recomputed; two processes writing one cache entry or deck
  2,000 times with no failed rename or partial read; damaged Liberty files (empty, binary, no cell, cut
  in the header or after a cell) refused by `estimate`, `compare` and `verify`; `--out` a file or on a
  read-only file system refused before simulating; `--jobs 0`, Ctrl-C and a killed parent (workers,
  ngspice and scratch folders gone within seconds); sequential cells without a spec.
- `test_gaps.py`: `GAPS.md` well formed; no skip or expected failure outside `tests/gaps.py`; `make
  release` refuses; the listed figures the CI sample measures, with their real bounds, marked `gap()`;
  the figures met since the sample runs on extracted netlists (sky130 clock→Q, enable→Q, D→Q, pin
  capacitance), unmarked.
- `test_samples.py`: the committed samples complete, and read by OpenSTA and Yosys with no warning.
- `test_power.py` (issue 11): medians of `leakage_power`, `cell_leakage_power` and hidden power
  against the shipped tables on both samples (25%; a figure with a row in `GAPS.md` is marked
  `gap("id")`, strictly, so the test fails once it is met); sky130 inv_1 `!A` leakage free of gmin;
  sg13g2 nand2_1 `A&B` with its inputs' gate current (10%); the leakage decks' gmin. Issue 19: each
  kit's energy reading (its TOML `[energy]`) against the slopes of every gate table of its Liberty (and
  the other reading refused); the fall_power check fed the kit's own tables ×1.16 / ×0.84 (fail) and
  ×1.14 / ×0.86 (pass); `--check` failing an arc type with no data; the floors under 1% of the kits'
  values; sky130 `xor2_1`'s energies of the sensitisation the kit describes within 1 fJ of the kit's on
  the sample's grid (`gap()`: 1.47 fJ), the 1 fJ gate fed the kit's tables shifted by ±1.01 / ±0.99 fJ.
- `test_leakage.py` (issue 19): every `leakage_power` state of the sample within 2% of an independent
  DC simulation (`hapgem leakage`, its own deck and reduction), with values ×1.021 / ×0.979 caught;
  sky130 `nor3_1`'s C-high states carried by VPB, the PMOS's GIDL (`igidl` + `igisl`).
- `test_activity.py` (issue 19): `hapgem power-playback`, one cell with random inputs in ngspice
  against OpenSTA `report_power` on our Liberty (5%; energies scaled to land 5.5% high and low caught).
- `test_clocked.py` (issue 20): `hapgem seq-playback` on the sequential sample's grid, 200 cycles at
  5 ns: sky130 `dfxtp_1` with D random changing while CLK is high and while it is low, and toggling
  0.066 a cycle, sg13g2 `dfrbpq_1` with D random, each within 5% of the supplies' energy (clock energies
  scaled in memory to land 5.5% high and low caught, 4.5% passing); the prediction against OpenSTA's
  own report_power (each column within 1e-4); the output check and the period check at their edges.
- `test_sequential.py` and `test_power.py` (issue 20): every input's hidden-power groups weigh 1 in all
  under OpenSTA's rule for any duties; each kit's clock-edge convention per sequential kind ([energy.clocked])
  closer to the kit's tables than the other; a TOML with a wrong one refused; the sequential sample's
  clocked `internal_power` (15%) and hidden power per state (25%) against the kits' tables.
- `test_corners.py` (issue 15): every shipped condition of `corners.toml` is the kit's own (its
  Liberty at the same supply and temperature, its process section in the model include); the low
  supply at tt, at ss hot and at ff cold; library names by process, voltage and temperature; a
  shipped corner by the kit's own name; an unknown condition one line; a gate whose truth table is not
  the kit's function refused, naming cell and condition; `hapgem function-check` naming the cells that
  fail where. CI's extra corner: the inverter and NAND2 of sg13g2 at `slow_1p08V_125C` and of sky130 at
  `ss_100C_1v60` (full grids, each kit's own view), read clean by OpenSTA and Yosys and held to issue
  15's medians against the kit's tables of that corner (delay and slew 10%, internal power 15%; the
  figures with a `GAPS.md` row marked `gap()`).
- `test_design.py` (issues 14, 20): `hapgem design --spice 100` on `tests/cases/design_tiny.v`, sky130
  and sg13g2 (the CI sample's gates plus what the mapping needs beyond them, characterised by the
  command): the script lines, the table by cell kind, the kit's side equal to OpenSTA on the shipped
  library, worst arrival within 10% of the kit's; total power on our library within 10% of the
  transistor-level run of the same mapped netlist (the kit's reported beside, never the mark), the gate
  fed ±10.5% (fail) and ±9.5% (pass); the run's own checks (a stopped clock equal to the Liberty's
  leakage sum within 1%, a wrong cell function, a wrong expected level and a floating net refused); bad
  options and a non-shipped corner refused.
- `test_estimate.py`, `test_flows.py`: the six-point arithmetic on a hand-written library, the
  OpenSTA `report_power` figure of the reference guide (1.50e-07 W), the estimate end to end.

Reference documents: `docs/references/` is a copy of `../shared/references/`, made by `make references`.
