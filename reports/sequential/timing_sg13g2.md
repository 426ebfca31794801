# Sequential timing of sg13g2 at signoff-check against sg13g2_stdcell_typ_1p20V_25C.lib

Differences are ours minus the kit's at every grid point of ours (the kit's table looked up as OpenSTA does), in ps; delays also relative. Written by `python -m hapgem.seqcompare`.

## All cells

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| D-to-Q (latch open) | 144 | 12.76 | -19.23 | pin Q related_pin D timing_type combinational table cell_fall | 0.03266 | -0.07365 |
| clear/preset | 360 | 22.34 | -175.2 | pin Q related_pin RESET_B timing_type clear table cell_fall | 0.05235 | -0.2324 |
| clock-to-GCLK | 144 | 5.352 | 31.99 | pin GCLK related_pin CLK timing_type combinational table cell_rise | 0.01642 | 0.08891 |
| clock-to-Q | 432 | 19.43 | -48.46 | pin Q_N related_pin CLK timing_type rising_edge table cell_fall | 0.04386 | -0.09258 |
| enable-to-Q | 144 | 8.759 | -14.9 | pin Q related_pin GATE timing_type rising_edge table cell_fall | 0.02076 | -0.06651 |
| hold | 224 | 10.67 | 240.3 | pin SCE related_pin CLK timing_type hold_rising table rise_constraint | nan | nan |
| min_pulse_width | 40 | 20.04 | -173.5 | pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint | nan | nan |
| recovery | 48 | 8.551 | 120.1 | pin SET_B related_pin CLK timing_type recovery_rising table rise_constraint | nan | nan |
| removal | 48 | 9.675 | -41.14 | pin SET_B related_pin CLK timing_type removal_rising table rise_constraint | nan | nan |
| setup | 224 | 12.93 | -231.9 | pin SCE related_pin CLK timing_type setup_rising table rise_constraint | nan | nan |

## sg13g2_dfrbpq_1

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| clear/preset | 72 | 47.83 | -175.2 | pin Q related_pin RESET_B timing_type clear table cell_fall | 0.109 | -0.2324 |
| clock-to-Q | 144 | 13.1 | -21.96 | pin Q related_pin CLK timing_type rising_edge table cell_fall | 0.03128 | -0.08736 |
| hold | 32 | 7.469 | 98.89 | pin D related_pin CLK timing_type hold_rising table fall_constraint | nan | nan |
| min_pulse_width | 12 | 20.04 | 40.82 | pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint | nan | nan |
| recovery | 16 | 9.8 | 37.87 | pin RESET_B related_pin CLK timing_type recovery_rising table rise_constraint | nan | nan |
| removal | 16 | 5.159 | -15.95 | pin RESET_B related_pin CLK timing_type removal_rising table rise_constraint | nan | nan |
| setup | 32 | 4.947 | 46.77 | pin D related_pin CLK timing_type setup_rising table rise_constraint | nan | nan |

## sg13g2_dlhq_1

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| D-to-Q (latch open) | 144 | 12.76 | -19.23 | pin Q related_pin D timing_type combinational table cell_fall | 0.03266 | -0.07365 |
| enable-to-Q | 144 | 8.759 | -14.9 | pin Q related_pin GATE timing_type rising_edge table cell_fall | 0.02076 | -0.06651 |
| hold | 32 | 1.901 | -11.07 | pin D related_pin GATE timing_type hold_falling table rise_constraint | nan | nan |
| min_pulse_width | 4 | 22.24 | 40.82 | pin GATE related_pin GATE timing_type min_pulse_width table rise_constraint | nan | nan |
| setup | 32 | 2.856 | 91.19 | pin D related_pin GATE timing_type setup_falling table rise_constraint | nan | nan |

## sg13g2_sdfbbp_1

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| clear/preset | 288 | 17.21 | -61.27 | pin Q_N related_pin RESET_B timing_type preset table cell_rise | 0.04102 | -0.1089 |
| clock-to-Q | 288 | 24.06 | -48.46 | pin Q_N related_pin CLK timing_type rising_edge table cell_fall | 0.04842 | -0.09258 |
| hold | 96 | 9.845 | 240.3 | pin SCE related_pin CLK timing_type hold_rising table rise_constraint | nan | nan |
| min_pulse_width | 16 | 20.04 | 49.36 | pin CLK related_pin CLK timing_type min_pulse_width table fall_constraint | nan | nan |
| recovery | 32 | 8.474 | 120.1 | pin SET_B related_pin CLK timing_type recovery_rising table rise_constraint | nan | nan |
| removal | 32 | 14.55 | -41.14 | pin SET_B related_pin CLK timing_type removal_rising table rise_constraint | nan | nan |
| setup | 96 | 10.83 | -231.9 | pin SCE related_pin CLK timing_type setup_rising table rise_constraint | nan | nan |

## sg13g2_slgcp_1

| class | points | median abs diff ps | worst diff ps | worst at | median abs rel | worst rel |
|---|---|---|---|---|---|---|
| clock-to-GCLK | 144 | 5.352 | 31.99 | pin GCLK related_pin CLK timing_type combinational table cell_rise | 0.01642 | 0.08891 |
| hold | 64 | 26.82 | -81.5 | pin SCE related_pin CLK timing_type hold_rising table rise_constraint | nan | nan |
| min_pulse_width | 8 | 20.04 | -173.5 | pin CLK related_pin CLK timing_type min_pulse_width table rise_constraint | nan | nan |
| setup | 64 | 22.27 | -135.3 | pin GATE related_pin CLK timing_type setup_rising table rise_constraint | nan | nan |
