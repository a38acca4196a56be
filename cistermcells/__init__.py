"""Analog primitive cells on IHP SG13G2."""
