"""Checks of written libraries: against the shipped tables (compare.py), re-simulation (verify.py),
whole paths (paths.py), the summary, the internal-power study, and the OpenSTA/Yosys flows
(flows.py, templates/)."""
