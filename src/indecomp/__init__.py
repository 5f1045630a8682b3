"""Sizing and generation of continuous-time comparators on IHP SG13G2.

The modules units, devices, comparator and netlist use the standard library only, because the
layout generator imports them inside KLayout's own Python.
"""
