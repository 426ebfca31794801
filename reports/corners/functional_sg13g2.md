# Which cells work where (`hapgem function-check`)

Per operating condition of `hapgem/kit/corners.toml`: the functional check that planning runs first (gates: the DC truth table at the rails and equal to the kit's `function`; cells with a spec: the functional transient against the spec's model), on its own. A cell that fails here stops `hapgem characterize` at that condition with the same message.

| kit | condition | process section | temperature C | supply V | cells checked | not functional |
|---|---|---|---:|---:|---:|---:|
| sg13g2 | sensor-sleep | tt | 25 | 0.8 | 64 | 6 |
| sg13g2 | sensor-sleep-ss-hot | ss | 125 | 0.8 | 64 | 6 |
| sg13g2 | sensor-sleep-ff-cold | ff | -40 | 0.8 | 64 | 6 |

## Not functional

- sg13g2 / sensor-sleep: `sg13g2_ebufn_2`: cell sg13g2_ebufn_2 is not functional at sg13g2/sensor-sleep: output Z sits at 0.512 V of 0.8 V in state !A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep/sg13g2_ebufn_2/dc_states.sp)
- sg13g2 / sensor-sleep: `sg13g2_ebufn_4`: cell sg13g2_ebufn_4 is not functional at sg13g2/sensor-sleep: output Z sits at 0.512 V of 0.8 V in state !A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep/sg13g2_ebufn_4/dc_states.sp)
- sg13g2 / sensor-sleep: `sg13g2_ebufn_8`: cell sg13g2_ebufn_8 is not functional at sg13g2/sensor-sleep: output Z sits at 0.512 V of 0.8 V in state !A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep/sg13g2_ebufn_8/dc_states.sp)
- sg13g2 / sensor-sleep: `sg13g2_einvn_2`: cell sg13g2_einvn_2 is not functional at sg13g2/sensor-sleep: output Z sits at 0.512 V of 0.8 V in state A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep/sg13g2_einvn_2/dc_states.sp)
- sg13g2 / sensor-sleep: `sg13g2_einvn_4`: cell sg13g2_einvn_4 is not functional at sg13g2/sensor-sleep: output Z sits at 0.512 V of 0.8 V in state A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep/sg13g2_einvn_4/dc_states.sp)
- sg13g2 / sensor-sleep: `sg13g2_einvn_8`: cell sg13g2_einvn_8 is not functional at sg13g2/sensor-sleep: output Z sits at 0.512 V of 0.8 V in state A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep/sg13g2_einvn_8/dc_states.sp)
- sg13g2 / sensor-sleep-ss-hot: `sg13g2_ebufn_2`: cell sg13g2_ebufn_2 is not functional at sg13g2/sensor-sleep-ss-hot: output Z sits at 0.702 V of 0.8 V in state !A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ss-hot/sg13g2_ebufn_2/dc_states.sp)
- sg13g2 / sensor-sleep-ss-hot: `sg13g2_ebufn_4`: cell sg13g2_ebufn_4 is not functional at sg13g2/sensor-sleep-ss-hot: output Z sits at 0.702 V of 0.8 V in state !A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ss-hot/sg13g2_ebufn_4/dc_states.sp)
- sg13g2 / sensor-sleep-ss-hot: `sg13g2_ebufn_8`: cell sg13g2_ebufn_8 is not functional at sg13g2/sensor-sleep-ss-hot: output Z sits at 0.702 V of 0.8 V in state !A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ss-hot/sg13g2_ebufn_8/dc_states.sp)
- sg13g2 / sensor-sleep-ss-hot: `sg13g2_einvn_2`: cell sg13g2_einvn_2 is not functional at sg13g2/sensor-sleep-ss-hot: output Z sits at 0.702 V of 0.8 V in state A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ss-hot/sg13g2_einvn_2/dc_states.sp)
- sg13g2 / sensor-sleep-ss-hot: `sg13g2_einvn_4`: cell sg13g2_einvn_4 is not functional at sg13g2/sensor-sleep-ss-hot: output Z sits at 0.702 V of 0.8 V in state A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ss-hot/sg13g2_einvn_4/dc_states.sp)
- sg13g2 / sensor-sleep-ss-hot: `sg13g2_einvn_8`: cell sg13g2_einvn_8 is not functional at sg13g2/sensor-sleep-ss-hot: output Z sits at 0.702 V of 0.8 V in state A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ss-hot/sg13g2_einvn_8/dc_states.sp)
- sg13g2 / sensor-sleep-ff-cold: `sg13g2_ebufn_2`: cell sg13g2_ebufn_2 is not functional at sg13g2/sensor-sleep-ff-cold: output Z sits at 0.673 V of 0.8 V in state A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ff-cold/sg13g2_ebufn_2/dc_states.sp)
- sg13g2 / sensor-sleep-ff-cold: `sg13g2_ebufn_4`: cell sg13g2_ebufn_4 is not functional at sg13g2/sensor-sleep-ff-cold: output Z sits at 0.674 V of 0.8 V in state A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ff-cold/sg13g2_ebufn_4/dc_states.sp)
- sg13g2 / sensor-sleep-ff-cold: `sg13g2_ebufn_8`: cell sg13g2_ebufn_8 is not functional at sg13g2/sensor-sleep-ff-cold: output Z sits at 0.674 V of 0.8 V in state A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ff-cold/sg13g2_ebufn_8/dc_states.sp)
- sg13g2 / sensor-sleep-ff-cold: `sg13g2_einvn_2`: cell sg13g2_einvn_2 is not functional at sg13g2/sensor-sleep-ff-cold: output Z sits at 0.673 V of 0.8 V in state !A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ff-cold/sg13g2_einvn_2/dc_states.sp)
- sg13g2 / sensor-sleep-ff-cold: `sg13g2_einvn_4`: cell sg13g2_einvn_4 is not functional at sg13g2/sensor-sleep-ff-cold: output Z sits at 0.674 V of 0.8 V in state !A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ff-cold/sg13g2_einvn_4/dc_states.sp)
- sg13g2 / sensor-sleep-ff-cold: `sg13g2_einvn_8`: cell sg13g2_einvn_8 is not functional at sg13g2/sensor-sleep-ff-cold: output Z sits at 0.674 V of 0.8 V in state !A&TE_B (deck /work/main/build/decks/sg13g2/sensor-sleep-ff-cold/sg13g2_einvn_8/dc_states.sp)
