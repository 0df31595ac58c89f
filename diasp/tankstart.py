"""Charge of the kick that starts the tank near its amplitude."""

import numpy as np


def _positive(value, name):
    if not (np.isscalar(value) and np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return float(value)


def tank_capacitance(inductance, frequency):
    """Differential capacitance that resonates with INDUCTANCE at FREQUENCY."""
    inductance = _positive(inductance, "inductance")
    frequency = _positive(frequency, "frequency")
    return 1.0 / ((2 * np.pi * frequency) ** 2 * inductance)


def kick_charge(inductance, frequency, amplitude):
    """Charge a short current pulse across the tank carries to start it at AMPLITUDE (peak differential)."""
    return _positive(amplitude, "amplitude") * tank_capacitance(inductance, frequency)
