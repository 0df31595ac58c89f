#!/usr/bin/env python3
"""Writes sampler_cycles.csv: an ideal detector and pump with a 4 ps static error and 2 uA/rad."""
from pathlib import Path

import numpy as np

PERIOD = 1 / 3.2e9
errors = -0.4375 * PERIOD + np.arange(8) * PERIOD / 8
charges = -20e-15 * np.sin(2 * np.pi * (errors - 4e-12) / PERIOD)
lows = 0.8 - 0.5 * np.abs(np.sin(2 * np.pi * errors / PERIOD))
lags = np.full(8, 2.5e-12)
rows = "".join(",".join(f"{value:.6e}" for value in row) + "\n" for row in zip(errors, charges, lows, lags))
Path(__file__).with_name("sampler_cycles.csv").write_text(
    "# written by tests/cases/sampler_make_cycles.py\nerror_s,charge_c,held_low_v,lag_s\n" + rows)
