# Leakage: which currents count, gmin, operating point, temperature (issue 11, study 2)

Every default cell of both kits (`CELLS_*` and `SEQ_CELLS_*` of the Makefile) at signoff-check,
against the kits' tables with `hapgem compare`'s rules: `when` matched as a set of states, relative
error = (ours − shipped) / max(|shipped|, 10 pW). Combinational cells from the DC deck
(`decks/dc_states.sp.j2`, one `op` per input state); sequential cells from the leakage transient
(`sequential.leakage_deck`: the state set by a clocked preconditioning, held 1 ms under Gear, checked
settled). Measured on the kit's schematic netlists; five sky130 cells (inv_1, nand2_1, o21ai_2, dfxtp_1,
dlclkp_1) were also run on magic-extracted netlists (made in /tmp): every state within 2% of the
schematic's (0.1 pW at the smallest), so leakage does not depend on the view.

![leakage_power per state before and after](leakage_study.png)

## Liberty's convention

`leakage_power` with `when` is the static power of the cell in that state; `cell_leakage_power` the
figure used where no state probability is known (we write the mean over the states). OpenSTA sums
the `when` groups weighted by the probability of each `when` (`cell_leakage_power` where none
holds). Static power is the power every source delivers into the cell: Σ V·I over the powered
pg_pins (`primary_power`, `nwell`; the grounded ones deliver none) and over the inputs, which the
driving cell holds at the rail.

## Figures

| kit | gmin (S) | currents counted | `leakage_power` n | median | p90 | `cell_leakage_power` n | median | p90 |
|---|---|---|---:|---:|---:|---:|---:|---:|
| sky130 | 1e-12 (ngspice's default; before) | VPWR + VPB (before) | 96 | 391.0% | 617.8% | 11 | 287.3% | 507.4% |
| sky130 | 1e-12 | VPWR alone | 96 | 79.8% | 235.7% | 11 | 62.7% | 141.3% |
| sky130 | 1e-15 | VPWR alone | 96 | 80.7% | 95.8% | 11 | 74.4% | 88.9% |
| sky130 | 1e-15 | VPWR + VPB + inputs held high (after) | 96 | **41.8%** | 104.2% | 11 | **16.1%** | 69.5% |
| sky130 | 1e-18 | VPWR + VPB + inputs | 96 | 41.7% | 103.7% | 11 | 16.0% | 69.0% |
| sg13g2 | 1e-12 (before) | VDD (before) | 66 | 15.9% | 34.4% | 9 | 19.0% | 29.1% |
| sg13g2 | 1e-15 | VDD | 66 | 15.9% | 34.4% | 9 | 19.0% | 29.1% |
| sg13g2 | 1e-15 | VDD + inputs held high (after) | 66 | **6.1%** | 7.5% | 9 | **4.9%** | 8.0% |
| sg13g2 | 1e-18 | VDD + inputs | 66 | 6.1% | 7.5% | 9 | 4.9% | 8.0% |

Temperature, combinational cells only (the engine already sets `.option temp=25 tnom=25` from the
corner; 27 C is ngspice's default):

| kit | `.temp` | `leakage_power` n | median | `cell_leakage_power` median |
|---|---|---:|---:|---:|
| sky130 | 25 C | 32 | 12.9% | 16.1% |
| sky130 | 27 C | 32 | 13.1% | 16.5% |
| sg13g2 | 25 C | 24 | 4.8% | 4.8% |
| sg13g2 | 27 C | 24 | 1.4% | 0.9% |

The committed `reports/accuracy/compare_sky130.md` (written before this study) gives sky130 468%
(n=78) and 287% (n=11); the re-run here matches the same `when` sets on more states (n=96) and gives
391% for the same libraries' reading; `cell_leakage_power` and every sg13g2 figure reproduce exactly.

## Findings

1. **gmin.** ngspice puts 1e-12 S across every junction: 1.8 pA at 1.8 V. sky130 channel leakage
   is 0.03-0.3 pA in many states, so gmin set the answer: inv_1 with A=0 read 3.46 pW (VPWR 1.92 pA
   flowing to VNB through the gmin of the off NMOS drain) against 0.196 pW shipped; with 1e-15 it
   reads 0.225 pW. 1e-15 and 1e-18 agree to 1% in the medians (table), so 1e-15 was taken as converged;
   per state it is not (issue 19, reports/leakage_split.md: sky130 nand2_1 !A&!B +19.6% at 1e-15), and the
   engine now uses 1e-18. The
   leakage decks (DC and sequential) set `gmin=1e-15` (`measure.LEAKAGE_GMIN`); the transient decks
   keep the default, since their leakage is subtracted in the same deck. sg13g2's PSP devices do not
   take gmin across their junctions: no change there.
2. **Which currents.** The PMOS body current through VPB is real power drawn from a supply pin and
   counts: in an output-low state the off PMOS passes 1.5 pA from VPB to its drain (gate-induced drain
   leakage; the extracted AD/AS change it by under 1%). VPWR alone is 75-81% low on sky130. VNB and
   VGND are grounded and deliver nothing.
3. **Inputs held high.** sg13g2's PSP models carry gate tunnelling: 18-21 pA per input of nand2_1.
   An input held high delivers that current at V into the cell (the driver pays it from its supply,
   the cell dissipates it): nand2_1 `A&B` reads 108 pW from VDD alone and 159 pW with the inputs,
   against 165 pW shipped. Counting them takes sg13g2 from 15.9% to 6.1%. sky130's BSIM4 cards have
   no gate current: no change there.
4. **Operating point.** The DC deck's `op` finds the stacked nodes of the combinational cells; the
   sequential cells' state comes from the preconditioning transient and a 1 ms hold (stacked nodes
   settle through leakage itself), checked settled to 1% (unchanged; the input currents are checked
   settled too).
5. **Temperature.** At 25 C (the corner's) sg13g2 reads 4.8% low on every combinational state; at
   ngspice's default 27 C it reads within 1.4%: the kit's tables look run at 27 C. We keep the corner's
   25 C and report the offset; sky130 moves by under 0.5%.
6. **What remains (GAPS.md).** sky130 `leakage_power` median 41.8% over all default cells, 25.8% on
   the CI sample: the sequential cells read 1.2-2.4× the kit's tables (dfxtp_1 10-21 pW against 8-9
   pW), while inv_1 `A` reads 2.7 pW against 10.5 pW: the VPB current of our models differs from the
   kit's state by state, in both directions, on either view. The kit's tables were run in another
   simulator (`sim_opt : "runlvl=5 accurate=1"` in the shipped file); no convention of ours changes
   this, and none was fitted to it. `cell_leakage_power` meets its bound (16.1%).

Reproduced by the study scripts' readings: the DC deck at each gmin, the leakage transient at each
gmin, currents per source and per input; cells and grids as `make` characterises them, sequential
cells with `characterize(..., sample=True)` (leakage does not depend on the grid).
