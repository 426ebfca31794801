# Sequential cells played back in ngspice against the Liberty's power (issue 20)

`hapgem seq-playback` (hapgem/estimate/clocked.py): one instance of the kit's netlist of the cell (the
view its Liberty was written from), a real clock (duty 0.5, first edge rising), one data pin drawn
from numpy's default_rng(1), every other pin at its functional level; 200 cycles, 196 measured; the
energy drawn from the powered supplies (sky130 VPWR + VPB, sg13g2 VDD), leakage included. Against it:
the power our written Liberty books, computed from its tables the way OpenSTA's report_power does
(`predicted`; its error is the gate, 5%), and OpenSTA's own report_power on a one-instance netlist
with the same activities (`sta`). The kit's shipped Liberty beside it, never the mark.

Libraries: signoff-check, written on 2026-12-17 by this commit's code. "sample": the CI sample's
grid (first slew and load of every table; sky130 extracted, sg13g2 from the schematic, its TOML's
view), period 5 ns; "middle": the default cells' full grids (`make`), the middle point of the clocked
arc's power grid (sky130 0.43 ns and 9.0 / 8.7 fF, sg13g2 0.33 ns and 39 fF), period 10 ns (at 5 ns
the playback refuses it: a quarter period must hold the ramp and twice the slowest delay plus
transition). The five cases of issue 20 come first; the rest are the other sequential default cells.

| case | grid, period | measured per cycle (fJ) | predicted | sta | kit's Liberty: predicted / sta |
|---|---|---:|---:|---:|---:|
| sky130 dfxtp_1, D random, changing while CLK high | sample, 5 ns | 62.9 | -1.98% | -1.98% | -17.77% / -17.77% |
| sky130 dfxtp_1, D random, changing while CLK low | sample, 5 ns | 62.0 | -0.53% | -0.53% | -16.56% / -16.56% |
| sky130 dfxtp_1, D toggling 0.066 a cycle | sample, 5 ns | 44.5 | -0.04% | -0.04% | -6.46% / -6.46% |
| sky130 dlclkp_1, GATE random | sample, 5 ns | 48.2 | -0.32% | +5.92% | -5.05% / +0.39% |
| sg13g2 dfrbpq_1, D random (schematic) | sample, 5 ns | 32.5 | -0.56% | -0.56% | +75.71% / +75.71% |
| sky130 dfxtp_1, D random, changing while CLK high | middle, 10 ns | 68.0 | -1.44% | -1.44% | -13.07% / -13.07% |
| sky130 dfxtp_1, D random, changing while CLK low | middle, 10 ns | 67.0 | -0.03% | -0.03% | -11.83% / -11.83% |
| sky130 dfxtp_1, D toggling 0.066 a cycle | middle, 10 ns | 43.2 | +0.26% | +0.26% | -2.08% / -2.08% |
| sky130 dlclkp_1, GATE random | middle, 10 ns | 59.9 | -0.25% | +10.42% | -1.11% / +8.98% |
| sg13g2 dfrbpq_1, D random | middle, 10 ns | 47.0 | -0.22% | -0.22% | +51.75% / +51.75% |
| sky130 sdfxtp_1, D random (SCE low) | middle, 10 ns | 69.2 | -0.77% | -0.77% | -12.59% / -12.59% |
| sky130 dlxtp_1, D random (GATE the clock) | middle, 10 ns | 48.0 | -0.21% | -0.21% | -1.78% / -1.78% |
| sky130 sdlclkp_2, GATE random | middle, 10 ns | 75.3 | -1.69% | +10.42% | -4.03% / +7.44% |
| sg13g2 sdfbbp_1, D random | middle, 10 ns | 65.5 | -0.65% | -0.65% | +27.80% / +27.80% |
| sg13g2 dlhq_1, D random (GATE the clock) | middle, 10 ns | 38.9 | -1.28% | -1.28% | +37.49% / +37.49% |
| sg13g2 slgcp_1, GATE random | middle, 10 ns | 57.5 | -1.15% | +14.65% | +23.68% / +39.61% |

- Every case is within 2% (the bound is 5%); the five of issue 20 were, before it, -20.6%, -19.6%,
  -43.2%, -13.1% and -16.8% on our Liberty (issue 20's study).
- `sta` equals `predicted` on every flop and latch (to 3e-7 of each column). On the clock gates OpenSTA
  gives GCLK, which it takes for a clock, the clock's density plus the enable's density x the clock's
  duty, as for an AND gate, where the latch passes whole clock pulses (dlclkp_1 2.58e8 against
  2.07e8 transitions/s at 5 ns): +5.9% to +14.7% there, on OpenSTA's side.
- With the data changing while the clock is high, the master's capture happens on the clock's falling
  edge, not in the data window: dfxtp_1's data window is 6.4 fJ under its table and its fall window
  7.9 fJ over it (sample, 5 ns); the cycle's sum holds, which is what the Liberty's booking promises.

Reproduce (each 2-300 s on one core):

```
hapgem characterize --kit sky130 --corner signoff-check --cells sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlclkp_1 --sample 1 --out build/pb
hapgem characterize --kit sg13g2 --corner signoff-check --cells sg13g2_dfrbpq_1 --sample 1 --out build/pb
hapgem seq-playback build/pb/sky130/signoff-check/sky130_fd_sc_hd__dfxtp_1.lib --kit sky130 --corner signoff-check \
    --cell sky130_fd_sc_hd__dfxtp_1 --phase high --kit-liberty        # --phase low; --stream toggle --rate 0.066
hapgem seq-playback build/pb/sky130/signoff-check/sky130_fd_sc_hd__dlclkp_1.lib --kit sky130 --corner signoff-check \
    --cell sky130_fd_sc_hd__dlclkp_1 --kit-liberty
hapgem seq-playback build/pb/sg13g2/signoff-check/sg13g2_dfrbpq_1.lib --kit sg13g2 --corner signoff-check \
    --cell sg13g2_dfrbpq_1 --kit-liberty
# middle of the full grids: the same on build/lib/<kit>/signoff-check/<cell>.lib (after make) with --period 10,
# and --data D for the latches
```
