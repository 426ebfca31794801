"""The early power estimate: the six-point figure (figure.py), the design flow through Yosys and
OpenSTA (design.py), the report and the command (report.py), and playback of the figures in ngspice
(playback.py)."""
