"""Measurements and loop equations for the DIASP sub-sampling PLL."""
