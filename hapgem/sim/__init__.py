"""Simulation: decks and their templates (spice.py, decks/), ngspice and the result cache, stimulus
and measurement (stimulus.py, measure.py), the functional check of a spec (functional.py) and the
constraint bisection (constraint.py)."""
