# Leakage per state: an independent DC run, split by source (issue 19, item 3)

Measured 2026-12-17, ngspice 45, `signoff-check` (sky130 tt 25 C 1.80 V, extracted netlists; sg13g2 tt
25 C 1.20 V, its TOML's schematic view), libraries written with `--sample 1` (leakage does not depend
on the grid). Reproduce:

```
hapgem characterize --kit sky130 --corner signoff-check --cells sky130_fd_sc_hd__{inv_1,nand2_1,nor3_1,o21ai_2,xor2_1} --out build/leak --jobs 2 --sample 1
hapgem characterize --kit sg13g2 --corner signoff-check --cells sg13g2_{inv_1,nand2_1,nor3_1} --out build/leak --jobs 2 --sample 1
hapgem leakage build/leak/sky130/signoff-check --kit sky130 --corner signoff-check --report MD --check
hapgem leakage build/leak/sg13g2/signoff-check --kit sg13g2 --corner signoff-check --report MD --check
```

**Method** (`hapgem/checks/leakage.py`, deck `hapgem/checks/templates/leakage_op.sp.j2`, written apart
from the engine's `dc_states` deck and `measure.Setup.static_power`). Per cell one deck: one instance
of the cell per `when` state of our Liberty (the state from `compare.when_states`), each with its own
supply and input sources written at their DC values, one `op`, gmin 1e-20 S, abstol 1e-18 A. Total =
power every source delivers, -Σ V·I over all sources of the instance (= powered pins + inputs held
high); Kirchhoff's law over the sources is checked (closes to 1.2e-16 A), the output must sit at the
rail the Liberty's `function` gives, and a log showing ngspice's transient fallback is an error.
Per transistor on the powered body pin (sky130 VPB; sg13g2 VDD, no separate well pin) the model's
`igidl + igisl` and junction leakage `-(ibd+ibs)` (BSIM4) / `-(ijd+ijs)` (PSP 103, OSDI: it exposes
`igidl`/`igisl` too), read as `@m.xs<k>.x4.msky130_fd_pr__pfet_01v8_hvt[igisl]` /
`@n.xs<k>.xp2.nsg13_lv_pmos[igidl]`. "kit" is the shipped Liberty's value of the same state (exact
match of the `when` as a set of states: sg13g2 ships `B&C` for nor3_1, so two states have none).
Bound: |ours − independent| ≤ 2% of independent per state, no floor.

## Finding 1: the engine's gmin 1e-15 is not below sky130's smallest states

(Fixed since: `measure.LEAKAGE_GMIN` is 1e-18 S; `tests/test_leakage.py` holds every state of the CI sample within 2%.)

8 of 26 sky130 states are off by more than 2%, all high: nand2_1 `!A&!B` +19.6% (0.02099 against
0.01756 pW), nor3_1 `A&!B&!C` +12.0%, o21ai_2 `!A1&!A2&!B1` +11.2%, nor3_1 `A&B&!C` / `!A&B&!C`
+6.0 / +5.9%, nand2_1 `A&!B` +5.4%, o21ai_2 `!A1&!A2&B1` +3.6%, xor2_1 `A&!B` +2.6%; every other
state +0.1 to +1.6%. It is gmin and nothing else: the same check run at the engine's 1e-15 S agrees
with the engine to 0.067% worst (median 0.005%); from 1e-17 to 1e-20 S the check's values stay within
ngspice's floor (nand2_1 `!A&!B` 0.01753–0.01759 pW; at 1e-16 S it is still 1.7% high). With the
engine's `measure.LEAKAGE_GMIN` set to 1e-20 (or 1e-18) in a scratch run, every state of the five
sky130 cells plus buf_1 is within 0.2% (worst −0.19%, nand2_1 `!A&!B` / o21ai_2 `!A1&!A2&!B1`:
ngspice's floor on a source current, about 3e-17 A). reports/leakage_study.md's "1e-15 and 1e-18
agree to 1% on every state" does not hold per state: its table compared medians against the kit with
a 10 pW floor. sg13g2 is
untouched (PSP takes no gmin): all 14 states agree to 1e-5.

## Finding 2: nor3_1 with C=1 is the GIDL of the PMOS that C drives

In each of the four states with C=1 the leakage is 2.701–2.708 pW, of which VPB 2.699–2.700 pW
(99.7–99.97%): VPB delivers 1.4997–1.5002 pA, and `igisl` of X4 (`a_109_297# C Y VPB`, the
`pfet_01v8_hvt` whose gate C holds high and whose source-side terminal is Y at 0 V) is 1.4991 pA,
X4's `igidl` 0 (ngspice names the Y-side terminal the source here), the other PMOS none; junction
leakage on VPB 0.7–1.0 fA; VPWR (channel) 4.57 fA with A=B=0 and 0.19–0.46 fA with A or B high (the
issue's 3.6–4.6 fA holds only for `!A&!B&C`). The schematic view gives 2.72 pW, igisl the same
1.4991 pA. The same 1.4991 pA per device recurs in the other cells (inv_1 `A`; nand2_1 `A&B` 2×;
o21ai_2 `!A1&A2&B1` and `A1&A2&B1` 4×; xor2_1 `!A&!B`, `!A&B`): the kit's values show no such term
(inv_1 `A` 10.46 pW, nor3_1 `A&B&C` 0.076 pW). Held in `tests/test_leakage.py` (VPB ≥ 99% of the state, igidl + igisl within 10% of the VPB current).

## sky130 (extracted), ours from the engine as it stands (gmin 1e-15)

Parts in pW delivered; ground pins as pA taken in; GIDL and junction in pA.

| cell | when | independent (pW) | VPWR (pW) | VPB (pW) | VGND (pA in) | VNB (pA in) | inputs (pW) | GIDL on VPB (pA) | junction on VPB (pA) | ours (pW) | kit (pW) | ours vs independent |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | `!A` | 0.2049 | 0.2049 | 0.0000 | 0.1131 | 0.0007 | 0.0000 | 0.0000 | 0.0000 | 0.2081 | 0.1958 | +1.596% |
| inv_1 | `A` | 2.708 | 0.0082 | 2.6995 | 1.5043 | 0.0000 | 0.0000 | 1.4991 | 0.0007 | 2.711 | 10.46 | +0.120% |
| nand2_1 | `!A&!B` | 0.01756 | 0.0176 | 0.0000 | 0.0087 | 0.0010 | 0.0000 | 0.0000 | 0.0000 | 0.02099 | 0.03006 | +19.582% |
| nand2_1 | `!A&B` | 0.2048 | 0.2049 | 0.0000 | 0.1131 | 0.0007 | 0.0000 | 0.0000 | 0.0000 | 0.2081 | 0.2796 | +1.573% |
| nand2_1 | `A&!B` | 0.157 | 0.1571 | 0.0000 | 0.0862 | 0.0011 | 0.0000 | 0.0000 | 0.0000 | 0.1655 | 0.2199 | +5.416% |
| nand2_1 | `A&B` | 5.414 | 0.0165 | 5.3971 | 3.0075 | 0.0000 | 0.0000 | 2.9982 | 0.0002 | 5.42 | 7.942 | +0.120% |
| nor3_1 | `!A&!B&!C` | 0.6133 | 0.6131 | 0.0001 | 0.3393 | 0.0013 | 0.0000 | 0.0000 | 0.0000 | 0.6229 | 1.008 | +1.578% |
| nor3_1 | `!A&!B&C` | 2.708 | 0.0082 | 2.6995 | 1.5043 | 0.0000 | 0.0000 | 1.4991 | 0.0007 | 2.711 | 2.996 | +0.119% |
| nor3_1 | `!A&B&!C` | 0.1255 | 0.0058 | 0.1197 | 0.0697 | 0.0000 | 0.0000 | 0.0656 | 0.0009 | 0.1329 | 0.9729 | +5.864% |
| nor3_1 | `!A&B&C` | 2.701 | 0.0008 | 2.7000 | 1.5004 | 0.0000 | 0.0000 | 1.4991 | 0.0008 | 2.704 | 0.1104 | +0.120% |
| nor3_1 | `A&!B&!C` | 0.09976 | 0.0057 | 0.0941 | 0.0554 | 0.0000 | 0.0000 | 0.0511 | 0.0011 | 0.1117 | 1.833 | +11.998% |
| nor3_1 | `A&!B&C` | 2.701 | 0.0008 | 2.7003 | 1.5005 | 0.0000 | 0.0000 | 1.4991 | 0.0010 | 2.705 | 0.2132 | +0.130% |
| nor3_1 | `A&B&!C` | 0.1219 | 0.0008 | 0.1211 | 0.0676 | 0.0000 | 0.0000 | 0.0661 | 0.0011 | 0.1292 | 0.1922 | +6.026% |
| nor3_1 | `A&B&C` | 2.701 | 0.0003 | 2.7002 | 1.5002 | 0.0000 | 0.0000 | 1.4991 | 0.0009 | 2.704 | 0.07615 | +0.125% |
| o21ai_2 | `!A1&!A2&!B1` | 0.0609 | 0.0609 | 0.0000 | 0.0316 | 0.0022 | 0.0000 | 0.0000 | 0.0000 | 0.06773 | 0.145 | +11.210% |
| o21ai_2 | `!A1&!A2&B1` | 0.614 | 0.6140 | 0.0000 | 0.3385 | 0.0027 | 0.0000 | 0.0000 | 0.0000 | 0.636 | 1.4 | +3.583% |
| o21ai_2 | `!A1&A2&!B1` | 0.4082 | 0.4083 | -0.0001 | 0.2262 | 0.0006 | 0.0000 | 0.0000 | 0.0000 | 0.4146 | 0.8215 | +1.567% |
| o21ai_2 | `!A1&A2&B1` | 10.83 | 0.0329 | 10.7943 | 6.0151 | 0.0000 | 0.0000 | 5.9963 | 0.0005 | 10.84 | 4.564 | +0.120% |
| o21ai_2 | `A1&!A2&!B1` | 0.4082 | 0.4083 | 0.0000 | 0.2262 | 0.0006 | 0.0000 | 0.0000 | 0.0000 | 0.4147 | 0.8205 | +1.573% |
| o21ai_2 | `A1&!A2&B1` | 5.663 | 0.0281 | 5.6345 | 3.1460 | 0.0000 | 0.0000 | 3.1293 | 0.0010 | 5.684 | 4.849 | +0.375% |
| o21ai_2 | `A1&A2&!B1` | 0.4083 | 0.4083 | 0.0000 | 0.2262 | 0.0006 | 0.0000 | 0.0000 | 0.0000 | 0.4146 | 0.8215 | +1.550% |
| o21ai_2 | `A1&A2&B1` | 10.81 | 0.0181 | 10.7952 | 6.0073 | 0.0000 | 0.0000 | 5.9963 | 0.0009 | 10.83 | 3.231 | +0.120% |
| xor2_1 | `!A&!B` | 3.116 | 0.4165 | 2.6995 | 1.7306 | 0.0006 | 0.0000 | 1.4991 | 0.0007 | 3.126 | 9.526 | +0.315% |
| xor2_1 | `!A&B` | 3.069 | 0.3701 | 2.6993 | 1.7036 | 0.0018 | 0.0000 | 1.4991 | 0.0007 | 3.085 | 3.39 | +0.501% |
| xor2_1 | `A&!B` | 0.5351 | 0.4155 | 0.1195 | 0.2959 | 0.0014 | 0.0000 | 0.0656 | 0.0009 | 0.5491 | 1.623 | +2.615% |
| xor2_1 | `A&B` | 2.919 | 0.0123 | 2.9063 | 1.6214 | 0.0000 | 0.0000 | 1.6122 | 0.0024 | 2.931 | 2.572 | +0.425% |

## sg13g2 (schematic)

| cell | when | independent (pW) | VDD (pW) | VSS (pA in) | inputs (pW) | GIDL on VDD (pA) | junction on VDD (pA) | ours (pW) | kit (pW) | ours vs independent |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | `!A` | 40.66 | 40.6588 | 15.4259 | 0.0000 | 0.0000 | 0.0000 | 40.66 | 43.54 | +0.000% |
| sg13g2_inv_1 | `A` | 79.53 | 54.0947 | 66.2738 | 25.4340 | 0.1478 | 0.0211 | 79.53 | 82.47 | +0.000% |
| sg13g2_nand2_1 | `!A&!B` | 47.18 | 47.1808 | 3.2072 | 0.0000 | 0.0000 | 0.0000 | 47.18 | 49.06 | +0.000% |
| sg13g2_nand2_1 | `!A&B` | 64.94 | 40.6588 | 35.6565 | 24.2766 | 0.0000 | 0.0000 | 64.94 | 67.78 | +0.000% |
| sg13g2_nand2_1 | `A&!B` | 38.31 | 38.3088 | 13.8375 | 0.0018 | 0.0000 | 0.0000 | 38.31 | 43.35 | +0.000% |
| sg13g2_nand2_1 | `A&B` | 159.1 | 108.1894 | 132.5480 | 50.8680 | 0.2956 | 0.0423 | 159.1 | 164.8 | +0.000% |
| sg13g2_nor3_1 | `!A&!B&!C` | 125 | 125.0304 | 48.7280 | 0.0000 | 0.0000 | 0.0000 | 125 | 133.7 | +0.000% |
| sg13g2_nor3_1 | `!A&!B&C` | 123.2 | 96.4614 | 67.3223 | 26.6926 | 0.1478 | 0.0211 | 123.2 | 126 | +0.000% |
| sg13g2_nor3_1 | `!A&B&!C` | 92.77 | 66.4409 | 59.5763 | 26.3327 | 0.0066 | 0.0569 | 92.77 | 97.74 | +0.000% |
| sg13g2_nor3_1 | `!A&B&C` | 87.46 | 35.1856 | 55.2320 | 52.2763 | 0.1478 | 0.0232 | 87.46 | — | +0.000% |
| sg13g2_nor3_1 | `A&!B&!C` | 70.57 | 44.2811 | 58.5542 | 26.2931 | 0.0041 | 0.0919 | 70.57 | 77.84 | +0.000% |
| sg13g2_nor3_1 | `A&!B&C` | 70.6 | 18.2627 | 45.7747 | 52.3384 | 0.1478 | 0.0293 | 70.6 | 72.82 | +0.000% |
| sg13g2_nor3_1 | `A&B&!C` | 65.33 | 13.3543 | 54.3746 | 51.9736 | 0.0129 | 0.0601 | 65.33 | 69.67 | +0.000% |
| sg13g2_nor3_1 | `A&B&C` | 86 | 8.1464 | 71.6651 | 77.8514 | 0.1478 | 0.0248 | 86 | — | +0.000% |
