"""The one pipeline that takes any cell through cells -> sim -> liberty (pipeline.py), with how each
kind is planned, measured and described (combinational.py, sequential.py); and `hapgem bench`."""
