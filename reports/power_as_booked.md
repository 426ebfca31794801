# Power as the kits book it (issue 19)

Measured 2026-12-17, ngspice 45, `signoff-check`; sky130 from the extracted netlists, sg13g2 from its
TOML's schematic view; full grids. The libraries of this report:

```
hapgem characterize --kit sky130 --corner signoff-check --out build/i19 --tables build/i19/sky130/signoff-check --jobs 6 \
  --cells sky130_fd_sc_hd__{inv_1,buf_1,nand2_1,o21ai_2,mux2_4,fa_1,nor3_1,xor2_1,xnor2_1,a21oi_1,nand3_1,o22ai_1,mux2i_1,and2_1,a31oi_1}
hapgem characterize --kit sg13g2 --corner signoff-check --out build/i19 --tables build/i19/sg13g2/signoff-check --jobs 6 \
  --cells sg13g2_{inv_1,buf_1,nand2_1,a21oi_1,mux2_1,nor3_1,xor2_1,xnor2_1,a21o_1,nand3_1,o21ai_1,and2_1,a22oi_1,nor2_1}
hapgem compare build/i19/<kit>/signoff-check --kit <kit> --corner signoff-check [--cells ...]
```

## 1. The reading, stated and checked (not fitted)

Each kit's TOML `[energy]` names its reading; the engine takes C·V²/2 of the load out of every output
edge. Checked against the kits' own tables by the slope of every gate's `rise_power` / `fall_power`
against load, per V² (`tests/test_power.py`):

| kit | reading | predicted slope rise / fall | kit's tables, median over gates |
|---|---|---|---|
| sky130 | powered pins, VPWR + VPB | +0.5 / −0.5 | +0.496 / −0.496 (359 gates) |
| sg13g2 | mean of VDD and VSS | 0 / 0 | −0.001 / −0.001 (68 gates) |

## 2. Against the kits' tables (median |error|, internal power)

| set | rise_power | fall_power |
|---|---|---|
| sky130 default gates (6) | 11.9% | 31.7% |
| sky130 nine other gates | 7.9% | 22.1% |
| sg13g2 default gates (5) | 12.5% | 11.8% |
| sg13g2 nine other gates | 11.6% | 13.3% |

sky130's fall_power is not met (GAPS.md `sky130-internal-power`). What the study found: the kit's
tables of the single-stage multi-input gates hold the input source's energy on top of the powered
pins'; inv_1, buf_1 and xor2_1 do not (`hapgem power-study --kits sky130 --cells ...`, variants
`engine (issue 19)` and `input +`):

| sky130 cell | powered pins (ours) fall / rise | + input source's energy fall / rise |
|---|---|---|
| inv_1 | 1.8% / 1.3% | 26.0% / 15.7% |
| buf_1 | 1.9% / 2.4% | 20.5% / 22.2% |
| xor2_1 (its described state) | 2.2% / 2.6% | 72.6% / 26.4% |
| nand2_1 | 28.3% / 21.2% | 3.5% / 2.9% |
| nand3_1 | 38.5% / 22.8% | 5.8% / 4.4% |
| nor3_1 | 37.7% / 19.4% | 11.5% / 2.2% |
| a21oi_1 | 28.4% / 13.7% | 7.6% / 4.0% |
| o21ai_2 (per side state) | 84.8% / 23.5% | 5.3% / 3.6% |
| and2_1 | 23.6% / 7.4% | 1.3% / 2.9% |

The kit is not one convention; the input's energy belongs to the driving stage (OpenSTA counts it
as that net's switching power from the pin capacitance), so ours stays the powered pins. Rise + fall
at a point, which is all `report_power` reads (it averages the two tables), is within 9.9% median
(1.31 fJ) of the kit's over the 15 sky130 gates.

## 3. Non-unate pins: which sensitisation a table without `when` describes

Rule (`compare.described_side`, from the kit's function only): the sensitisation with the most side
inputs high, the last in pin order where several tie. Of 32 non-unate sky130 tables (xor2_1, xnor2_1,
xor2_2, xor3_1, xnor3_1, mux2_1, mux2_4, mux2i_1, mux2i_2) 17 sit within 15% of the state it names
(median of the tables' medians 11.4%); "the state in which the related pin rises, per edge" gives 19
and 11.5%, "the last negative-unate state" 16 and 13.4%: no rule from function and sense fits all.
xor2_1's and xnor2_1's are the other input high on both edges (the other state 33-200% off).

## 4. What keeps `report_power` right

`hapgem power-playback` (one cell, random inputs balanced over every side state, 200 cycles,
activity 0.3, the supplies integrated in ngspice) against OpenSTA `report_power` on our Liberty:

| cell | written as | error (sta vs spice) |
|---|---|---|
| sky130 o21ai_2 | a `when` group per side state | −5.84% |
| sky130 o21ai_2 | one group per related pin, the mean (now written) | −1.03% |
| sky130 xor2_1 | two `when` groups per pin | −1.06% |
| sky130 xor2_1 | the same plus one group without `when` | −3.40% |
| sky130 nand2_1 / sg13g2 xor2_1 / sg13g2 nand2_1 | | −0.01% / −0.45% / −0.09% |

OpenSTA gives every group of a related pin the pin's whole weight where the output's function holds
the pin (`when` unread), then normalises over all groups of the output: a pin with three groups
counts three times. So each related pin gets one group, the mean over its side states.

## 5. Leakage

reports/leakage_split.md: every state within 2% of an independent DC run once the leakage decks' gmin
went from 1e-15 to 1e-18 S (it had put sky130 nand2_1 `!A&!B` 19.6% high); nor3_1's C-high states are
99.7% VPB current, the GIDL of the PMOS that C drives (`igisl` 1.499 pA).
