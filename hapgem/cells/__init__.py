"""What a cell is: its function and the arcs found from it (logic.py), sequential specs (spec.py,
specs/*.toml) and the arcs, toggles and leakage states found from a spec's model (seqarcs.py)."""
