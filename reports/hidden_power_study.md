# Hidden power: why sky130 was 90% off (issue 11, study 3)

Hidden power is `internal_power` on an input pin: the energy of an input edge that moves no output,
one group per side state (`when`). Every default cell of both kits at signoff-check, the sequential
cells on the CI sample (`characterize(..., sample=True)`: the first hidden-power slew, 0.01 ns on
sky130, 0.0186 ns on sg13g2), against the kits' tables with `hapgem compare`'s matching: our `when`
against the kit's same state set, or against the kit's only group where it ships one without `when`
(sky130 ships no other kind). Floor 1 fJ.

![hidden power per edge, before and after](hidden_power_study.png)

## Liberty's convention

The energy of one input edge drawn from the cell's supplies, beyond the switching of the net itself
(C_pin·V²/2, which the tool adds from the pin capacitance). OpenSTA takes, per `when`, the mean of
`rise_power` and `fall_power` times the pin's toggle rate, weighted by the `when`'s probability. So
over a whole input cycle (rise + fall) the figure is physical and does not depend on how the supplies
are read; how it is split between the two edges is a convention, and it is the kit's: the charge of
the input's own gate capacitance leaves through the power pins on a rising input and is drawn back on
a falling one (or the other way for the ground pins), and each kit puts it where its output tables
put the load's charge.

## Cause

The engine read every window as the mean of the powered pins' and the grounded pins' energies, and
for output arcs took a kit-read share of C·V² out. For outputs that is the same as reading the supplies
with a weight w on the powered pins and 1−w on the grounded ones, less C·V²/2 on every edge, with
w = 1 − rising share = falling share (the shares read from the kit's inverter: sky130 0.005 / 0.999,
so w = 0.997; sg13g2 0.500 / 0.501, so w = 0.500). The hidden windows had no load term and kept the
plain mean (w = 0.5). For sky130 that is wrong: its tables read the power pins (w = 1; the shipped
file also says `switching_power_split_model : "true"`). With w = 0.5 the input's own gate charge
cancels between VPWR and VGND and every edge reads near 0 (o21ai_2 A1: ±0.5 fJ) where the kit reads
−8.2 fJ rising and +8.2 fJ falling: the 90%.

The window (input ramp start to the next ramp start, settled and checked) and the leakage subtraction
(settled current × window: pW × ns, 1e-21 J, six decades under the energies) were not the cause.

## Fix

`EnergyMethod.hidden_supplies = "kit"` in the engine's default: a window in which no output moves is
read with the kit's weight (`Setup.power_weight`, from the same load shares). Switching windows are
unchanged. The Liberty header states both.

## Figures (median |error|, p90, n)

| kit | cells | before: mean reading | after: the kit's weighting | power pins alone | ground pins alone |
|---|---|---|---|---|---|
| sky130 | every default cell (schematic) | 92.3%, 245.6%, 376 | **38.5%**, 133.8%, 376 | 38.3% | 156.0% |
| sky130 | combinational (schematic) | 92.9%, 130.6%, 210 | 21.7%, 67.4%, 210 | 21.4% | 164.4% |
| sky130 | sequential, CI sample (schematic) | 89.4%, 465.9%, 166 | 67.4%, 364.7%, 166 | 67.6% | 104.6% |
| sky130 | CI sample (comb. + seq.) | 92.7%, 104.1%, 180 | 23.2%, 92.0%, 180 | 22.8% | 161.2% |
| sky130 | combinational, extracted (check) | 95.4%, 135.2%, 210 | 13.1%, 63.3%, 210 | 12.9% | 178.6% |
| sky130 | dfxtp_1 + dlclkp_1, extracted (check) | 98.6%, 450.5%, 20 | 8.8%, 329.7%, 20 | 8.5% | 105.5% |
| sg13g2 | every default cell | 15.7%, 92.8%, 60 | **15.7%**, 92.8%, 60 | 73.9% | 82.8% |
| sg13g2 | CI sample | 53.4%, 99.4%, 32 | 53.4%, 99.4%, 32 | 62.1% | 67.7% |

The committed compare reports (full sequential grids) gave sky130 90.2% (n=1372) and sg13g2 41.0%
(n=252) before; sg13g2 is unchanged by the fix (w = 0.5 already), and its own reading is confirmed:
power alone or ground alone is 74-83% off.

## Findings that remain (GAPS.md)

1. **The view.** The gate charge that sky130's hidden power carries is the input's capacitance to the
   power rail, and the schematic netlist has no wiring capacitance (pin capacitance 25% low, issue 11):
   o21ai_2 A1 reads ±6.3 fJ on the schematic, ±7.4 fJ extracted, ±8.2 fJ shipped. Clock pins switch
   internal clock nets: dfxtp_1 CLK 6.8 / 10.7 fJ schematic, 19.3 / 23.3 fJ extracted, 17.8 / 22.7 fJ
   shipped. Hidden power depends on the view; leakage does not. On extracted netlists the sky130 checks
   above are at 8.8-13.1%.
2. **One table for every state.** sky130 ships one input-pin group without `when`, and sg13g2 does
   for some pins (slgcp_1 SCE). It is the energy of one state: on the extracted dfxtp_1, D with CLK
   high reads −0.2 / 5.5 fJ against −0.4 / 5.5 fJ shipped, but with CLK low (the master latch open,
   its nodes switching) 13 / 17 fJ; dlclkp_1 GATE with CLK low 14.1 / 21.3 fJ against 13.2 / 21.5 fJ,
   with CLK high −2.9 / 3.0 fJ. compare holds that one table against every hidden state of ours (its
   rule for a lone group without `when`), so the states the kit did not characterise count as errors
   of 50-1400%. That rule, not a reading, sets most of the remaining sequential error on both kits
   (sg13g2 CI sample 53.4%: slgcp_1 SCE in five states against the kit's one). Whether a lone group
   should be matched to one state (which one is not written in the file) or kept as now is a question
   for compare, not for the engine; we did not change it.
3. sg13g2 dfrbpq_1 RESET_B toggles read 0.1-2 fJ, at the 1 fJ floor, where the kit's are −0.9 to 1.3 fJ.

sky130 `hidden_power` over every default cell (38.5%) and sg13g2 `hidden_power` on the CI sample
(53.4%) are over the 25% bound and are rows of GAPS.md with these causes.
