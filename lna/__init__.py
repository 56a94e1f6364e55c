"""Concurrent 2.4/5.2 GHz low-noise amplifier on IHP SG13G2: sizing, bench driver, RF figures, trim and model."""
