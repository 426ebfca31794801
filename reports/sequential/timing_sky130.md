# Sequential timing of sky130 at signoff-check against sky130_fd_sc_hd__tt_025C_1v80.lib

Differences are ours minus the kit's at every grid point of ours (the kit's table looked up as OpenSTA does), in ps; delays also relative. Written by `python -m hapgem.seqcompare`.

## All cells

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| D-to-Q (latch open) | 312 | 72.82 | -164.3 | pin Q related_pin D timing_type combinational table cell_rise | 0.1639 | -0.4029 |
| clock-to-GCLK | 624 | 33.5 | -109.1 | pin GCLK related_pin CLK timing_type combinational table cell_fall | 0.1173 | -0.3534 |
| clock-to-Q | 624 | 132.9 | -272.7 | pin Q related_pin CLK timing_type rising_edge table cell_fall | 0.333 | -0.496 |
| enable-to-Q | 312 | 110.9 | -229 | pin Q related_pin GATE timing_type rising_edge table cell_fall | 0.2919 | -0.4872 |
| hold | 144 | 45.45 | 190.2 | pin SCE related_pin CLK timing_type hold_rising table fall_constraint | nan | nan |
| min_pulse_width | 21 | 0.0003 | -127 | pin GATE related_pin GATE timing_type min_pulse_width table rise_constraint | nan | nan |
| setup | 144 | 51.17 | -273.6 | pin SCE related_pin CLK timing_type setup_rising table fall_constraint | nan | nan |

## sky130_fd_sc_hd__dfxtp_1

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| clock-to-Q | 312 | 132.8 | -271.3 | pin Q related_pin CLK timing_type rising_edge table cell_fall | 0.3326 | -0.4952 |
| hold | 18 | 41.63 | -107.9 | pin D related_pin CLK timing_type hold_rising table fall_constraint | nan | nan |
| min_pulse_width | 6 | 0.0003 | -116.2 | pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint | nan | nan |
| setup | 18 | 38.5 | 101.4 | pin D related_pin CLK timing_type setup_rising table fall_constraint | nan | nan |

## sky130_fd_sc_hd__dlclkp_1

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| clock-to-GCLK | 312 | 40.01 | -109.1 | pin GCLK related_pin CLK timing_type combinational table cell_fall | 0.1385 | -0.3534 |
| hold | 18 | 35.91 | 112.7 | pin GATE related_pin CLK timing_type hold_rising table rise_constraint | nan | nan |
| min_pulse_width | 3 | 0.0003 | 20.6 | pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint | nan | nan |
| setup | 18 | 41.28 | -110.5 | pin GATE related_pin CLK timing_type setup_rising table rise_constraint | nan | nan |

## sky130_fd_sc_hd__dlxtp_1

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| D-to-Q (latch open) | 312 | 72.82 | -164.3 | pin Q related_pin D timing_type combinational table cell_rise | 0.1639 | -0.4029 |
| enable-to-Q | 312 | 110.9 | -229 | pin Q related_pin GATE timing_type rising_edge table cell_fall | 0.2919 | -0.4872 |
| hold | 18 | 35.68 | 133 | pin D related_pin GATE timing_type hold_falling table rise_constraint | nan | nan |
| min_pulse_width | 3 | 0.0003 | -127 | pin GATE related_pin GATE timing_type min_pulse_width table rise_constraint | nan | nan |
| setup | 18 | 23.02 | -137.3 | pin D related_pin GATE timing_type setup_falling table rise_constraint | nan | nan |

## sky130_fd_sc_hd__sdfxtp_1

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| clock-to-Q | 312 | 133.1 | -272.7 | pin Q related_pin CLK timing_type rising_edge table cell_fall | 0.3335 | -0.496 |
| hold | 54 | 50.09 | 190.2 | pin SCE related_pin CLK timing_type hold_rising table fall_constraint | nan | nan |
| min_pulse_width | 6 | 0.0003 | -115.1 | pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint | nan | nan |
| setup | 54 | 60.76 | -273.6 | pin SCE related_pin CLK timing_type setup_rising table fall_constraint | nan | nan |

## sky130_fd_sc_hd__sdlclkp_2

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| clock-to-GCLK | 312 | 31.57 | -68.77 | pin GCLK related_pin CLK timing_type combinational table cell_fall | 0.09204 | -0.2471 |
| hold | 36 | 45.67 | 130.8 | pin GATE related_pin CLK timing_type hold_rising table fall_constraint | nan | nan |
| min_pulse_width | 3 | 0.0003 | -5.931 | pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint | nan | nan |
| setup | 36 | 48.38 | -129.4 | pin SCE related_pin CLK timing_type setup_rising table rise_constraint | nan | nan |
