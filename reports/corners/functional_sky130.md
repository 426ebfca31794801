# Which cells work where (`hapgem function-check`)

Per operating condition of `hapgem/kit/corners.toml`: the functional check that planning runs first (gates: the DC truth table at the rails and equal to the kit's `function`; cells with a spec: the functional transient against the spec's model), on its own. A cell that fails here stops `hapgem characterize` at that condition with the same message.

| kit | condition | process section | temperature C | supply V | cells checked | not functional |
|---|---|---|---:|---:|---:|---:|
| sky130 | sensor-sleep | tt | 25 | 1 | 318 | 0 |
| sky130 | sensor-sleep-ss-hot | ss | 100 | 1 | 318 | 1 |
| sky130 | sensor-sleep-ff-cold | ff | -40 | 1 | 318 | 0 |

## Not functional

- sky130 / sensor-sleep-ss-hot: `sky130_fd_sc_hd__dlygate4sd3_1`: ngspice failed at point 0: measurement v_X failed; first ngspice complaint: Fatal error: detected during BSIM4v5.5.0 parameter checking for (cell sky130_fd_sc_hd__dlygate4sd3_1, arc dc_states, sky130/sensor-sleep-ss-hot, deck /work/main/build/decks/sky130/sensor-sleep-ss-hot/sky130_fd_sc_hd__dlygate4sd3_1/dc_states.sp)
