"""Detector tables: the sampling pump's charge a reference cycle against the oscillator's phase, by pw code."""
import numpy as np

from diasp import sampler, waveform

# A code's own points must reach round the period, so no gap between neighbours (across the wrap
# too) may exceed MAX_GAP cycles, and the falling zero must lie within ZERO_REACH of zero phase.
MIN_PHASES = 4
MAX_GAP = 0.4
ZERO_REACH = 0.15
DISTINCT = 1e-4


def cycle_record(t, tank, current, instants, lead, tail):
    """Phase error (s), charge into vctrl (C) and oscillator period (s) of each cycle of a stepped run.

    The error is the sampling instant minus the nearest rising zero crossing of the tank, so it is
    positive when the oscillator is ahead. The charge runs from LEAD before each instant to LEAD
    before the next (TAIL long for the last), with window edges on the tank's rising crossings."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size < 1 or not np.all(np.isfinite(instants)):
        raise ValueError("no sampling instants")
    rising = waveform.crossings(t, tank, 0.0, rising=True)
    stepped = rising[(rising > instants[0] - lead) & (rising < instants[-1] + tail)]
    if stepped.size < 3:
        raise ValueError("the tank does not cross zero in the stepped cycles")
    period = float(np.median(np.diff(stepped)))
    errors = waveform.phase_errors(instants, rising)
    charges = sampler.cycle_charges(t, current, instants, lead, tail, rising)
    return errors, charges, period


def phases(errors, period):
    """Phase errors in oscillator cycles, folded into [-0.5, 0.5)."""
    if not (np.isfinite(period) and period > 0):
        raise ValueError("the oscillator period is not positive")
    return sampler.wrap(errors, period) / period


def code_curve(phase, charge):
    """One code's cycles sorted by phase, checked for coverage of the period and for the loop's sign."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if phase.ndim != 1 or phase.shape != charge.shape:
        raise ValueError(f"{charge.size} charges for {phase.size} phases")
    if phase.size < MIN_PHASES:
        raise ValueError(f"{phase.size} phases, at least {MIN_PHASES} needed")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge))):
        raise ValueError("phases or charges are not all finite")
    if np.any(phase < -0.5) or np.any(phase >= 0.5):
        raise ValueError("a phase lies outside [-0.5, 0.5)")
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    if np.any(np.diff(phase) < DISTINCT):
        raise ValueError("two cycles share a phase")
    gaps = np.diff(np.append(phase, phase[0] + 1))
    if gaps.max() > MAX_GAP:
        raise ValueError(f"the phases leave a gap of {gaps.max():.3f} of a period")

    # the charge must fall through zero near zero phase, and pull the phase back over the period
    ahead = np.append(phase, phase[0] + 1)
    after = np.append(charge, charge[0])
    falls = [ahead[i] - after[i] * (ahead[i + 1] - ahead[i]) / (after[i + 1] - after[i])
             for i in range(phase.size) if after[i] > 0 >= after[i + 1]]
    falls = [(x + 0.5) % 1 - 0.5 for x in falls]
    if not any(abs(x) <= ZERO_REACH for x in falls):
        raise ValueError("the charge does not fall through zero near zero phase")
    if not np.sum(charge * np.sin(2 * np.pi * phase)) < 0:
        raise ValueError("the charge does not oppose the phase over the period")
    return phase, charge


def at_phases(curve_phase, curve_charge, phase):
    """A code's charge at PHASE, linear between its points and across the wrap at half a period."""
    x = np.concatenate([[curve_phase[-1] - 1], curve_phase, [curve_phase[0] + 1]])
    y = np.concatenate([[curve_charge[-1]], curve_charge, [curve_charge[0]]])
    return np.interp((np.asarray(phase, dtype=float) + 0.5) % 1 - 0.5, x, y)


def table(phase, charge, codes, grid_code):
    """The model's detector table: ascending codes, the grid code's phases, and each code's charge there.

    Every code's charge comes from its own cycles, read at the grid code's phases between its points."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    codes = np.asarray(codes)
    if not (phase.shape == charge.shape == codes.shape) or phase.ndim != 1:
        raise ValueError("phases, charges and codes differ in length")
    if not np.all(np.isin(codes, np.arange(16))):
        raise ValueError("a pw code lies outside 0 to 15")
    names = sorted(int(c) for c in set(codes.tolist()))
    if len(names) < 2 or grid_code not in names:
        raise ValueError(f"codes {names} must be two or more and hold {grid_code}")
    curves = {c: code_curve(phase[codes == c], charge[codes == c]) for c in names}
    grid = curves[grid_code][0]
    return {"codes": names, "phase": [float(x) for x in grid],
            "charge": [[float(q) for q in at_phases(*curves[c], grid)] for c in names]}


def repeat_error(curve_phase, curve_charge, phase, charge):
    """A repeated cycle's charge less its code's curve at the same phase."""
    return float(charge - at_phases(curve_phase, curve_charge, phase))


def check_widths(widths, codes, relative):
    """Raise unless every cycle's gate pulse lies within RELATIVE of the median of its code's cycles."""
    widths = np.asarray(widths, dtype=float)
    codes = np.asarray(codes)
    if widths.ndim != 1 or widths.shape != codes.shape or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise ValueError("a gate pulse width is missing or not positive")
    for code in set(codes.tolist()):
        own = widths[codes == code]
        middle = float(np.median(own))
        worst = float(np.max(np.abs(own / middle - 1)))
        if worst > relative:
            raise ValueError(f"a gate pulse at code {code} is {worst:.1%} off the code's median {middle * 1e9:.3f} ns")
