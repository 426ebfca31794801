# Performance (issue 13)

Written by `make bench` (`hapgem bench`) from one run on this machine (8 cores, 8 jobs), 2026-12-16, every characterisation from an empty result cache. CPU is ngspice's own (user + system of its processes); the model-load share is the measured load CPU times the processes; the rest is split by deck kind. Busy share: the pool's ngspice CPU over its wall x jobs. Floor: the transient CPU (everything but the model loads) over the jobs.

## Model load

| kit | model load CPU s (best of 3) |
|---|---|
| sky130 | 3.65 |
| sg13g2 | 0.11 |

The kits' `[speed]` (`hapgem/kit/kits/*.toml`: model load, s per device step, bisection trials a point) orders the pool's work and sizes its parts (`PART_SECONDS`); the last column of the next table refits the step cost from this run, in the TOML's terms.

## The default set, per kit and operating condition

Cells: sky130: sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__o21ai_2, sky130_fd_sc_hd__mux2_4, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__dlclkp_1, sky130_fd_sc_hd__sdlclkp_2, sky130_fd_sc_hd__dlxtp_1, sky130_fd_sc_hd__sdfxtp_1, sky130_fd_sc_hd__dfxtp_1; sg13g2: sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_sdfbbp_1, sg13g2_dfrbpq_1

| kit | condition | cells | decks | parts | points | processes (model loads) | CPU load s | CPU DC / functional s | CPU arc transients s | CPU bisection s | trials / constraint point | CPU total s | wall s | pool busy | longest part s | parts > 60 s | floor s | wall / floor | fitted s per device step: arcs / bisection |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | signoff-check | 11 | 117 | 220 | 6207 | 231 | 844 | 19 | 2835 | 543 | 8.9 | 4241 | 639 | 84% | 82.0 | 4 | 425 | 1.51 | 5.12e-06 / 4.82e-06 |
| sky130 | sensor-sleep | 11 | 117 | 220 | 6207 | 233 | 851 | 3 | 3101 | 770 | 10.5 | 4726 | 737 | 81% | 92.6 | 4 | 484 | 1.52 | 5.82e-06 / 6.87e-06 |
| sg13g2 | signoff-check | 9 | 118 | 296 | 3260 | 305 | 35 | 3 | 3493 | 4448 | 9.9 | 7979 | 1199 | 83% | 99.4 | 29 | 993 | 1.21 | 1.17e-05 / 1.60e-05 |
| sg13g2 | sensor-sleep | 9 | 118 | 295 | 3260 | 306 | 35 | 3 | 3722 | 5427 | 11.9 | 9187 | 1188 | 97% | 90.8 | 32 | 1144 | 1.04 | 1.31e-05 / 1.96e-05 |

All four from an empty cache: **3763 s** wall (62.7 min) at 8 jobs.

## Cache-hit re-run

The same default set again, every condition, on the full cache: **25.7 s**, cache hits 514, misses 0.

## Ours against one ngspice process per point

Same cells, same points, 8 jobs, no cache either way. Ours: the deck in the parts the pool runs (one model load per part, the constraint search started from the neighbours' answers); naive: one process per point (one model load per point, the setup point bisecting its whole range). 'Naive serial' is the naive CPU run one process after another, as a script would.

| kit | case | points | ours processes | ours wall s | ours CPU s | naive processes | naive wall s | naive CPU s | wall ratio (same jobs) | CPU ratio | naive serial / ours wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | sky130_fd_sc_hd__o21ai_2 A1__A20_B11 (combinational arc) | 156 | 2 | 32.0 | 55.1 | 156 | 113.5 | 870.3 | 3.5x | 15.8x | 27.2x |
| sky130 | sky130_fd_sc_hd__dfxtp_1 setup_rising:D_rise (setup table, plain bisection a point) | 9 | 1 | 17.4 | 16.9 | 9 | 16.5 | 78.8 | 1.0x | 4.6x | 4.5x |
| sg13g2 | sg13g2_a21oi_1 A1__A21_B10 (combinational arc) | 72 | 2 | 19.1 | 33.0 | 72 | 6.3 | 45.1 | 0.3x | 1.4x | 2.4x |
| sg13g2 | sg13g2_dfrbpq_1 setup_rising:D_rise (setup table, plain bisection a point) | 16 | 3 | 42.3 | 102.5 | 16 | 35.4 | 198.8 | 0.8x | 1.9x | 4.7x |

## How the cost grows

Gates at signoff-check, each set from an empty cache (the first n of `hapgem.characterize.bench.GROWTH_CELLS`). CPU per point predicts a library: its points (gates: arcs x the grid) times this, over the cores; a second condition costs about as much again (the table above).

| kit | gates | decks | points | processes | CPU s | wall s | CPU s per point | pool busy |
|---|---|---|---|---|---|---|---|---|
| sky130 | 1 | 1 | 156 | 2 | 17 | 23 | 0.110 | 11% |
| sky130 | 4 | 18 | 1467 | 27 | 456 | 71 | 0.311 | 92% |
| sky130 | 16 | 162 | 11415 | 226 | 3949 | 731 | 0.346 | 68% |
| sg13g2 | 1 | 1 | 72 | 2 | 14 | 16 | 0.189 | 11% |
| sg13g2 | 4 | 18 | 711 | 27 | 320 | 78 | 0.450 | 54% |
| sg13g2 | 16 | 126 | 4522 | 198 | 2772 | 629 | 0.613 | 56% |
