"""Kits and operating conditions: kit descriptors (kit.py, kits/*.toml: netlists, models, shipped
Liberty, refine rules) and the supplies of each operating condition (corners.toml)."""
