| variant | what changes | sky130 median (rise / fall) | sky130 p90 | sky130 hidden median | sg13g2 median (rise / fall) | sg13g2 p90 | sg13g2 hidden median |
|---|---|---:|---:|---:|---:|---:|---:|
| previous engine | ramp start to next ramp, VDD only, leakage out, load shares from the shipped inverter's fall slope | 11.4% (8.5% / 29.9%) | 189.1% | 21.4% | 106.5% (108.5% / 105.9%) | 181.1% | 79.3% |
| engine (chosen) | as 'both', load shares from the shipped inverter's rise and fall slopes | 8.0% (8.3% / 7.1%) | 59.1% | 92.9% | 13.8% (14.9% / 11.6%) | 48.5% | 12.9% |
| slopes | VDD only, load shares matched to the median shipped rise and fall slopes | 10.9% (8.3% / 28.9%) | 188.8% | 21.4% | 104.9% (102.7% / 105.5%) | 176.0% | 79.3% |
| window win | input threshold crossing to next ramp start | 5.0% (2.2% / 22.5%) | 131.9% | - | 71.4% (56.4% / 76.8%) | 125.8% | - |
| window ws2 | input ramp start to output within 2% of its rail | 7.1% (5.4% / 23.0%) | 171.2% | - | 91.1% (66.9% / 103.7%) | 159.4% | - |
| window ws10 | input ramp start to output within 10% of its rail | 17.8% (17.7% / 24.2%) | 171.5% | - | 105.3% (113.7% / 104.0%) | 511.8% | - |
| window wis2 | input threshold crossing to output within 2% of its rail | 6.3% (5.1% / 22.4%) | 120.8% | - | 68.5% (52.1% / 77.9%) | 128.1% | - |
| window wk3 | input ramp start to output threshold crossing + 3 output transitions | 9.7% (6.8% / 26.6%) | 173.9% | - | 104.0% (97.8% / 105.0%) | 173.2% | - |
| no leakage | leakage x window left in | 11.1% (8.7% / 28.9%) | 188.8% | 21.3% | 106.2% (109.5% / 105.2%) | 179.3% | 80.0% |
| no leakage, ws2 | leakage left in, window to output within 2% | 6.9% (5.0% / 23.0%) | 171.2% | - | 90.3% (67.1% / 103.6%) | 157.2% | - |
| split 0.5/0.5 | half of C*V^2 out of each edge | 11.4% (8.6% / 30.0%) | 189.2% | 21.4% | 748.4% (773.4% / 735.3%) | 5597.6% | 79.3% |
| split 1/0 | all of C*V^2 out of the rising edge | 92.1% (70.0% / 99.3%) | 109.4% | 21.4% | 104.3% (107.8% / 103.4%) | 176.2% | 79.3% |
| input - | input source energy subtracted | 19.6% (11.1% / 24.6%) | 325.4% | - | 163.8% (153.7% / 180.6%) | 319.9% | - |
| input + | input source energy added | 7.3% (5.4% / 13.2%) | 67.5% | - | 31.1% (41.1% / 27.6%) | 83.4% | - |
| ground | VSS with load shares matched | 37.7% (32.5% / 49.4%) | 214.0% | 164.4% | 99.3% (102.7% / 90.4%) | 158.2% | 90.0% |
| both | mean of VDD and VSS with load shares matched | 8.0% (8.3% / 7.3%) | 58.7% | 92.9% | 13.3% (14.7% / 11.6%) | 48.4% | 12.9% |
| both, input - | mean of VDD and VSS, input source energy subtracted | 6.2% (3.6% / 21.4%) | 136.4% | - | 76.0% (75.2% / 78.3%) | 159.9% | - |
| both, input + | mean of VDD and VSS, input source energy added | 32.8% (27.0% / 41.4%) | 176.5% | - | 67.2% (53.5% / 77.2%) | 155.1% | - |
| both, win | mean of VDD and VSS, from the input threshold crossing | 9.0% (10.4% / 7.9%) | 61.7% | - | 21.7% (26.2% / 20.5%) | 50.6% | - |
| both, ws2 | mean of VDD and VSS, to output within 2% | 7.3% (9.3% / 5.5%) | 62.3% | - | 23.3% (24.9% / 22.5%) | 103.4% | - |
| both, no leakage | mean of VDD and VSS, leakage x window left in | 8.0% (8.2% / 7.3%) | 58.9% | 92.9% | 13.1% (14.4% / 11.9%) | 49.7% | 11.9% |
| both, split 0.5/0.5 | mean of VDD and VSS, half of C*V^2 out of each edge | 96.7% (84.5% / 105.3%) | 147.7% | 92.9% | 14.4% (16.1% / 13.2%) | 53.5% | 12.9% |

Shipped slope of energy against load, per V^2 (median over every row of every 2-D internal-power table of the cells studied):

- sky130: rise_power +0.495, fall_power -0.495; the chosen method's load shares, from the reference inverter sky130_fd_sc_hd__inv_1: 0.005 (rise) / 0.999 (fall) of C*V^2
- sg13g2: rise_power -0.001, fall_power -0.001; the chosen method's load shares, from the reference inverter sg13g2_inv_1: 0.500 (rise) / 0.501 (fall) of C*V^2

Points per kit (exactly matched arcs, every grid point): sky130 1872, sg13g2 1584.

![internal-power study](internal_power_study.png)
