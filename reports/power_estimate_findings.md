# Why the prediction is about 5.7× report_power (findings for `power_estimate.md`)

The estimate's arithmetic is checked: six-point unit test, the OpenSTA guide's 1.50e-07 W, and the
per-cell figures played back in ngspice against the netlist (within 0.42%, `tests/test_playback.py`).
The ratio of prediction to report_power on our libraries is 5.7 at both conditions of both kits.
Since it is the same at signoff-check, where the supply does not change, the ratio does not come from
the low supply. The supply step itself comes out close:

| kit | sensor-sleep / signoff-check, predicted | report_power |
|---|---:|---:|
| sky130 | 0.306 | 0.265 |
| sg13g2 | 0.437 | 0.429 |

Two causes were measured on sky130 at signoff-check:

1. **The cell mix.**
   - On the shipped library pe_mix maps to 852 cells of 53 kinds; on ours it maps to 1946 cells of 5
     kinds.
   - We cut the shipped library down to our cells (every other cell `dont_use`). Pref-mat / Plib-mat
     then falls from 0.518 to 0.186. That is a factor of 2.8, and it is in the mature reference, not
     in our library.
   - With that cut reference, predicted / report_power becomes 2.04 at signoff-check and 2.36 at
     sensor-sleep (the orientation table in the report).
2. **Our flop's clock power, about ×2 on the whole design.**
   - The same mapped netlist gives report_power 1.28e-9 W/MHz on our library and 2.67e-9 on the
     shipped one.
   - Most of the difference is in dfxtp_1: internal power 7.95e-5 W on ours against 2.96e-4 W shipped.
   - Our CLK hidden power is 0.0085 pJ per edge (sky130 signoff-check, every slew). It is written only
     under `when "D&Q"` and `"!D&!Q"`: the toggles in which Q does not move.
   - OpenSTA weights those groups by the probability of their state, 0.5. The kit writes 0.018–0.023 pJ
     on every clock edge with no `when`.
   - Part of this is the missing parasitics again: our gates' light-load energies are about half the
     kit's, e.g. inv_1 at 0.5 fF rise 0.0022 pJ against 0.0077.
   - Part is ours to fix: a clock edge in the D≠Q state still burns the flop's clock energy. The falling
     edge there switches nothing and is not characterised as hidden power. The rising edge is charged
     to the Q arc, at Q's toggle rate, not the clock's.

Open: characterise the clock's falling edge in every state (hidden `fall_power` under `when "D&!Q"`
and `"!D&Q"`). Then measure the clock energy a rising edge spends when Q does not move. Both need new
decks for every flop and latch at every condition (about 3 h of `make` on this machine), so they were
not done in this session.
