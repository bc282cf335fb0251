"""Pohreu: measurement, design and bench post-processing code for the 2.45 GHz current-reuse LNA."""
