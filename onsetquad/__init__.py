"""Measurements, fits and bench scripts of the Onset-Quad clock macro."""
