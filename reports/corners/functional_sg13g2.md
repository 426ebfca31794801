# Which cells work where (`hapgem function-check`)

Per operating condition of `hapgem/kit/corners.toml`: the functional check that planning runs first (gates: the DC truth table at the rails and equal to the kit's `function`; cells with a spec: the functional transient against the spec's model), on its own. A cell that fails here stops `hapgem characterize` at that condition with the same message.

| kit | condition | process section | temperature C | supply V | cells checked | not functional |
|---|---|---|---:|---:|---:|---:|
| sg13g2 | sensor-sleep | tt | 25 | 0.8 | 58 | 0 |
| sg13g2 | sensor-sleep-ss-hot | ss | 125 | 0.8 | 58 | 0 |
| sg13g2 | sensor-sleep-ff-cold | ff | -40 | 0.8 | 58 | 0 |

## Not functional

None: every cell checked works at every condition checked.
