"""Sizing of the 528 MHz reference loop on IHP SG13G2."""

__version__ = "0.1.0"
