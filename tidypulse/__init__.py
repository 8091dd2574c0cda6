"""Measurement and bench scripts of the tidypulse pulse-envelope generator."""
