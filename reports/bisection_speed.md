# Constraint bisection: where its time goes, and the faster search (issue 13, part A)

Cells: `sg13g2_dfrbpq_1` (setup/hold of D, recovery/removal of RESET_B, three `min_pulse_width`),
`sky130_fd_sc_hd__dfxtp_1` (setup/hold of D, two `min_pulse_width`) and the scan-enable pin SCE of
`sky130_fd_sc_hd__sdfxtp_1` (setup/hold), at `signoff-check`, on the kits' full constraint grids
(sg13g2 4 x 4, sky130 3 x 3): 19 decks, 186 points. Every figure below is from our own ngspice 45 runs
on this machine (8 cores shared by four engineers, load average 15-19 during the runs: wall times are
inflated; CPU is the figure to compare).

## Commands

```
# before: main's edb1323 unpacked to /tmp/h13/base (git archive), run from a folder outside the worktree
# (measured before the stage restructure, when the tool was the module hapgem.bisect_bench)
PYTHONPATH=/tmp/h13/base  python -m hapgem.bisect_bench --tag before --jobs 3
# after (this branch; since the restructure the sub-command `hapgem bisect-bench`)
hapgem bisect-bench --tag after2 --jobs 1 --no-arc
hapgem bisect-bench --tag after2 --compare before          # the tables below
# the verdict at chosen offsets of one point, with the deck's step cap or a 0.5 ps one
hapgem bisect-bench --kits sg13g2 --tag fine --scan hold_rising:D_rise 0_3 -305.299 -286.094 -285.094 --tmax 0.5
# preconditioning settle, and the preconditioning's own CPU
hapgem bisect-bench --tag hold --settle-sweep 500 1000 2000 4000
hapgem bisect-bench --tag prep --prep 500
```
CSVs go to `build/bisect/` (git-ignored). The decks run without the cache, one ngspice thread each.

## 1. Measured first (before the change)

| | sg13g2 | sky130 |
|---|---|---|
| model load (parse, models, OSDI; no analysis), CPU s, best of 3 | 0.16-0.18 | 3.1-4.2 |
| arc deck CLK->Q of the flop: points, CPU s per point (transient length) | 72, 3.48 (35 ns) | 156, 0.95 (23 ns) |
| bisection decks: points, trials | 108, 1404 | 78, 990 |
| trials per point | 13.0 | 12.7 |
| CPU s per bisection trial (less model loads) | 1.64 | 0.50 |
| mean transient per trial (constant per point) | 18.7 ns | 12.8-13.0 ns |
| preconditioning share of a trial's simulated time | 8.7% | 10.5-11.4% |

A trial's CPU follows its simulated time: about 0.09-0.10 CPU s/ns for sg13g2 (PSP) in the arc and
the bisection decks alike, 0.04 for sky130. The model load is 0.05% of an sg13g2 bisection deck and
6% of a sky130 one (3 s of 48). So the time went to (a) 13 trials a point: the first and tightest trials, then
11 halvings of a range of +-(both ramps + 0.5 ns), or 8 from a +-100 ps window around the previous
related slew's answer when that held; and (b) the length of each trial: both edges stood at fixed times
placed for the widest offset in either direction, so a trial near the answer simulated up to
2 x (both ramps + 0.5 ns) of idle state: at the slowest sg13g2 slews (4.2 ns ramps) a 25 ns transient
for about 10 ns of events, with the step capped at 5 ps throughout. The preconditioning itself was
9-11% of it.

## 2. What changed (`hapgem/sim/constraint.py`, `hapgem/sim/decks/seq_bisect.sp.j2`)

- **Start from the neighbours** (`constraint.guess`): points run related slew outer, constrained slew
  inner, and each starts from answers already found in the same process: the plane through (i-1,j),
  (i,j-1), (i-1,j-1) inside the grid; on the first row or column the line through the two previous
  points at half its slope; with one previous point, that point. On the six 4 x 4 tables of
  `sg13g2_dfrbpq_1` (from the plain bisection's answers) the plane missed by 3 ps median (52 ps
  worst), the half-slope line by 16 ps median (54 worst; the line itself 17-129 ps, the nearest point
  31-176 ps).
- **Bracket, then bisect**: one trial at the start; then steps of 8 ps (plane), 16 ps (line) or 32 ps
  (one point), doubling, until the verdict changes (down to the tightest offset, where a pass is an
  error, or a ramp-limited `min_pulse_width`); then halving to the same 1 ps step (x the slew scale).
  The relaxed trial still runs first at every point: its clock-to-output delay sets that point's limit.
  The first point of a deck checks the tightest offset and bisects the whole range, as before.
- **Each trial laid out on its own**: the preconditioning, the earlier edge at once, the later one at the
  trial's offset, and the transient stops the slower ramp + 0.5 ns after the later edge ends (what the
  old layout gave its most extreme trial). The edge times go to `alter` as 6-digit numbers as before;
  the transients are shorter, so they resolve finer (0.01 ps at 10 ns).
- **The preconditioning is checked**: the relaxed trial reads the output where the preconditioning ends
  (`vprep`); more than 2% of the supply from the spec's level is an error naming cell, arc, point and
  deck. Every `RES` line now carries `trials` and `simulated`; `constraint.reduce` keeps them per point.
- **The output at the delay limit read interpolated** (`meas ... find v(out) at=tlim`): the old verdict
  took the minimum (maximum) of the output over the time points from the limit on, so the first time
  point after the limit decided, up to a step cap (5 ps at slow slews) late. Section 4 shows what that
  did. The criterion itself (10% clock-to-output pushout, or no switch, or a glitch) and the step are
  unchanged.
- Still one ngspice process per constraint table (one `.control` loop); every failure is still an error
  with cell, arc, point and deck.

## 3. Cost before and after, per deck

CPU and wall in seconds. Before: 3 jobs. After: 1 job (the shared machine; the same code at 3 jobs,
first run `after`, took 624 / 240 CPU s and 935 / 304 s of deck wall for sg13g2 / sky130). Trials per
point from the ngspice logs (one "Initial Transient Solution" per `tran`).

| kit | deck | points | CPU before | CPU after | CPU ratio | wall before | wall after | trials/point before | after |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2 | setup_rising:D_rise | 16 | 328 | 85.4 | 3.84 | 732 | 161 | 13.2 | 8.38 |
| sg13g2 | hold_rising:D_rise | 16 | 325 | 84.0 | 3.86 | 734 | 141 | 12.6 | 8.38 |
| sg13g2 | setup_rising:D_fall | 16 | 334 | 67.8 | 4.93 | 740 | 87.7 | 13.6 | 7.81 |
| sg13g2 | hold_rising:D_fall | 16 | 335 | 88.5 | 3.79 | 663 | 92.3 | 12.6 | 8.94 |
| sg13g2 | recovery_rising:RESET_B_rise | 16 | 353 | 89.0 | 3.97 | 687 | 129 | 12.9 | 8.25 |
| sg13g2 | removal_rising:RESET_B_rise | 16 | 344 | 82.9 | 4.15 | 674 | 166 | 12.6 | 7.75 |
| sg13g2 | min_pulse_width:CLK_fall | 4 | 93.8 | 14.3 | 6.57 | 179 | 25.7 | 13.5 | 5.25 |
| sg13g2 | min_pulse_width:CLK_rise | 4 | 96.7 | 15.1 | 6.41 | 184 | 20.1 | 13.5 | 5.25 |
| sg13g2 | min_pulse_width:RESET_B_fall | 4 | 96.9 | 16.6 | 5.85 | 193 | 29.8 | 13.5 | 5.25 |
| sky130 | dfxtp_1 setup_rising:D_rise | 9 | 47.7 | 20.0 | 2.39 | 76.1 | 38.5 | 12.7 | 9.00 |
| sky130 | dfxtp_1 hold_rising:D_rise | 9 | 48.6 | 21.9 | 2.22 | 73.5 | 43.6 | 12.7 | 9.00 |
| sky130 | dfxtp_1 setup_rising:D_fall | 9 | 50.2 | 19.5 | 2.58 | 85.6 | 33.8 | 12.7 | 9.00 |
| sky130 | dfxtp_1 hold_rising:D_fall | 9 | 52.9 | 20.3 | 2.61 | 86.7 | 29.5 | 12.7 | 9.11 |
| sky130 | dfxtp_1 min_pulse_width:CLK_fall | 3 | 24.6 | 9.26 | 2.65 | 47.4 | 10.5 | 13.0 | 6.00 |
| sky130 | dfxtp_1 min_pulse_width:CLK_rise | 3 | 24.5 | 9.71 | 2.53 | 45.1 | 15.5 | 13.0 | 6.00 |
| sky130 | sdfxtp_1 setup_rising:SCE_rise | 9 | 63.5 | 22.5 | 2.82 | 116 | 29.0 | 12.7 | 8.78 |
| sky130 | sdfxtp_1 hold_rising:SCE_rise | 9 | 69.7 | 26.4 | 2.64 | 129 | 36.5 | 12.7 | 8.67 |
| sky130 | sdfxtp_1 setup_rising:SCE_fall | 9 | 71.8 | 27.7 | 2.59 | 128 | 35.4 | 12.7 | 8.56 |
| sky130 | sdfxtp_1 hold_rising:SCE_fall | 9 | 72.4 | 25.8 | 2.80 | 119 | 28.6 | 12.7 | 8.44 |

| kit | points | trials before | after | CPU before | after | CPU s/trial before | after | transient/trial before | after |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2 | 108 | 1404 (13.0/pt) | 855 (7.9/pt) | 2307 | 543 (4.2x) | 1.64 | 0.63 | 18.7 ns | 7.2 ns |
| sky130 | 78 | 990 (12.7/pt) | 671 (8.6/pt) | 526 | 203 (2.6x) | 0.50 | 0.25 | 12.9 ns | 5.2 ns |

Whole runs, 3 jobs, the 19 decks plus one arc deck per kit: 2192 s wall before, 654 s after
(`after`, with the old verdict reading). sky130 gains less: its model load (3-4 s a deck) stays, and its
3 x 3 grid has 5 of 9 points on the first row or column, where the start is weakest. The longest deck
after is 89 CPU s (sg13g2 recovery); before, 353.

The preconditioning's own CPU (`--prep 500`: each point's transient stopped where the preconditioning
ends, 3 times, less the model load): 0.13-0.26 CPU s a trial for sg13g2, 0.06-0.14 for sky130 (the DC
point and its fast edges cost more per ns than idle state). That was 12% (sg13g2) and 18% (sky130) of
the bisection CPU before and is 32% and 35% after: it is now the largest share left in a trial.

## 4. Old against new tables (every point of the 19 tables)

Two comparisons, value by value (`--compare`):

| | points | within 1 ps (the step) | within 2 ps | largest difference | mean |
|---|---|---|---|---|---|
| `after` (new search and layout, old verdict reading) vs before | 186 | 157 | 174 | 8.3 ps (sg13g2 hold D fall, 3_3) | +0.4 ps |
| `after2` (as committed) vs before | 186 | 97 | 128 | 20.2 ps (sg13g2 hold D rise, 0_3) | +1.9 ps |

The search and layout alone kept 84% of points within the step and 94% within two; the rest differ
because the old verdict was not sharp to a step. A scan of one point (sg13g2 `hold_rising:D_fall` 3_3,
offsets -234 to -224 ps in 0.25 ps, one process, the deck's own trial lines) showed it: the output's
minimum after the limit rose smoothly with the offset (about 0.04 V/ps) but jumped at single offsets
(0.77 V at -227.00 ps between 0.558 and 0.574 V either side), so the verdict passed at -227.00 and
failed at -226.75; in the old layout the same reading sat about 0.3 V higher at every offset, and the
old answer (-234.15 ps) was 9 ps looser than where the smooth reading crosses 0.6 V (-225.9 ps). The
reading was the first time point after the limit, up to the 5 ps step cap late on an output moving
0.03-0.04 V/ps.

Reading the output at the limit interpolated (`after2`) moved the answers the one way the old reading
erred: tighter (setup and hold both larger), by +1.9 ps on average and up to 20 ps where a slow
constrained edge makes the output at the limit move slowly with the offset (sg13g2 hold, constrained
slew 2.5 ns). Held to a 0.5 ps step cap (the fine step the engine's own time-step test uses), at the
three points that moved most:

| sg13g2 point | old answer | new failing / passing | verdict at 0.5 ps cap: old answer | new failing | new passing | fine-step boundary |
|---|---|---|---|---|---|---|
| hold_rising:D_rise 0_3 | -305.30 ps | -286.09 / -285.09 | fails | fails | fails | between -285.09 and -284.0 (-284.0 passes) |
| hold_rising:D_fall 3_3 | -234.15 ps | -226.13 / -225.13 | fails | fails | passes | as the new answer |
| setup_rising:D_rise 0_3 | 564.03 ps | 569.04 / 570.04 | fails | fails | passes | as the new answer |

So the old answers were up to 20 ps optimistic (a constraint the cell does not meet at a fine step),
and the new ones agree with the fine step to 1 ps at two points and to 1.1 ps at the third. This is
the "better, with the reason stated" case of the issue; the table values that move are exactly those
(a `make compare` against the kits' tables will show sg13g2 hold up to 20 ps tighter).

The neighbour start alone changes nothing beyond the step: `tests/test_bisection.py` runs the same
2 x 3 grid of sg13g2 `setup_rising:D_rise` both ways in the committed deck; started minus plain was
0.00, -0.03, -0.07, -0.03, -0.15, +0.10 ps, in 13, 12, 10, 11, 8, 8 trials against 13, 14, 15, 14,
15, 15. (With the old verdict reading the same comparison differed by up to 1.5 ps.)

## 5. The preconditioning

Before each trial's two edges the preconditioning vectors set the state (sg13g2 dfrbpq_1: 2-3 clocked
steps, 1.1-2.2 ns; sky130: 1.1-1.6 ns), each step settling 0.5 ns. With the idle time gone it is now
22% (sg13g2) and 26-28% (sky130) of a trial's simulated time. Settle per step against the answer
(plain bisection, hold D fall, first and last grid point, old verdict reading):

| settle | sg13g2 0_0 | sg13g2 3_3 | relaxed delay 3_3 | sky130 0_0 | sky130 2_2 | relaxed delay 2_2 |
|---|---|---|---|---|---|---|
| 0.5 ns | -20.31 ps | -227.07 | 486.93 ps | -37.50 | -407.53 | 286.60 ps |
| 1 ns | -20.31 | -225.99 | 486.94 | -38.02 | -408.20 | 286.64 |
| 2 ns | -20.31 | -227.07 | 486.99 | -38.02 | -408.20 | 286.72 |
| 4 ns | -20.31 | -227.07 | 487.04 | -38.54 | -408.88 | 286.79 |

Up to 4 ns the answers moved by no more than 1.3 ps (the verdict's own scatter, section 4) and the
relaxed delay by 0.1-0.2 ps, so 0.5 ns sets the state; every point's `vprep` was within 2% of the
spec's level. Shorter settles were not measured: the preconditioning stays at 0.5 ns a step.

## 6. Tests

- `tests/test_bisection.py` (new): the neighbour-started bracket against plain bisection on a 2 x 3 grid
  of sg13g2 dfrbpq_1 setup (D rise): every point within the 1 ps step, fewer trials at every point
  after the first. Passed (73 s).
- The whole suite (`pytest -v -rA tests`, pinned to 2 cores): 67 passed in 20 min 31 s, including
  `test_setup_bisection_holds_up_outside_its_deck` for both kits (the written setup re-simulated in a
  plain transient, +-5 ps).

## 7. Left for the later parts

- The step cap (5 ps at slow slews) limits the verdict: at sg13g2 hold D rise 0_3 the 5 ps-cap answer
  is 1.1 ps from the 0.5 ps-cap boundary. The issue's time-step bullet should hold constraints, not only
  delays, to the fine step.
- A deck is still one constraint table: 16 sg13g2 points now run 85-90 CPU s (the issue's 60 s a deck
  needs chunking; points depend on their neighbours, so a chunk should be a run of rows, each chunk's
  first point bisecting the whole range: 13 trials, against 8).
- The first point of every deck and the first row and column carry most of the remaining trials
  (12-15 against 6-9 inside).
- The preconditioning is a third of each trial's CPU and is the same in every trial of a point; running
  it once per point and starting each trial from its state would take most of that third.
