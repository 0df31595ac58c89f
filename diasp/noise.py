"""Phase noise and jitter estimate from simulated sensitivities and device noise."""

import re
from pathlib import Path

import numpy as np

from diasp import loopcalc
from diasp import settle
from diasp import waveform

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def _array(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    return values


def _positive(value, name):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return float(value)


def _spectrum(f, psd, name="psd"):
    f = _array(f, "frequencies", 2)
    psd = _array(psd, name, f.size)
    if psd.size != f.size:
        raise ValueError(f"{name} has {psd.size} points, the frequencies {f.size}")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise ValueError(f"{name} is negative somewhere")
    return f, psd


# ngspice ascii raw files

def read_raw(path):
    """Every plot of an ascii rawfile: a list of dicts of name to real vector."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        if "real" not in header.get("Flags", ""):
            raise ValueError(f"{path}: only real plots are read")
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise ValueError(f"{path}: plot header without its sizes") from None
        names = []
        for line in lines[index + 1:index + 1 + count]:
            parts = line.split()
            if len(parts) < 2:
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise ValueError(f"{path}: no values after the variables")
        index += 1
        numbers = []
        while index < len(lines) and len(numbers) < count * points:
            parts = lines[index].split()
            if parts and not lines[index].startswith(("\t", " ")) and ":" in lines[index]:
                break
            if len(parts) == 2 and len(numbers) % count == 0:
                parts = parts[1:]
            numbers += [float(x) for x in parts]
            index += 1
        if len(numbers) != count * points:
            raise ValueError(f"{path}: {len(numbers)} values for {count} variables at {points} points")
        table = np.array(numbers).reshape(points, count)
        plots.append({name: table[:, k] for k, name in enumerate(names)})
    if not plots:
        raise ValueError(f"{path} holds no plot")
    return plots


def contributions(plot, prefix="onoise"):
    """Per-device noise power densities (squares of ngspice's densities), split into flicker
    and the rest: {device: (flicker, other)}.

    ngspice names a resistor's parts onoise_DEVICE_PART and a MOSFET's onoise.DEVICE.PART,
    beside the device's own total.
    """
    if "frequency" not in plot:
        raise ValueError("the noise plot has no frequency")
    totals = {name[len(prefix) + 1:] for name in plot
              if name.startswith(prefix) and name[len(prefix):len(prefix) + 1] in "._"}
    devices = {}
    for name, values in plot.items():
        if not (name.startswith(prefix) and name[len(prefix):len(prefix) + 1] in "._"):
            continue
        rest = name[len(prefix) + 1:]
        for separator in "._":
            device, found, part = rest.rpartition(separator)
            if found and device in totals:
                flicker, other = devices.setdefault(device, [np.zeros_like(values), np.zeros_like(values)])
                if part == "1overf":
                    flicker += values**2
                else:
                    other += values**2
                break
    if not devices:
        raise ValueError("the noise plot has no per-device contributions")
    for device, (flicker, other) in devices.items():
        if not (np.all(np.isfinite(flicker)) and np.all(np.isfinite(other))):
            raise ValueError(f"{device}: noise contribution is not finite")
    spectrum = plot.get(f"{prefix}_spectrum")
    if spectrum is not None:
        total = sum(flicker + other for flicker, other in devices.values())
        if not np.allclose(total, spectrum**2, rtol=1e-6, atol=0):
            raise ValueError("the device contributions do not add up to the spectrum")
    return {device: (flicker, other) for device, (flicker, other) in devices.items()}


def stage_devices(netlist, cell, gate, output):
    """Names of the MOSFETs of a subcircuit whose gate is gate and whose source or drain is output.

    Devices are found by their nodes, so the same stage is found in the schematic and in an extracted
    netlist, where devices are renumbered.
    """
    names = []
    for line in settle.subckt(netlist, cell).splitlines()[1:]:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xXmM":
            continue
        model = words[5].lower()
        if "fet" not in model:
            continue
        drain, node, source = (word.lower() for word in words[1:4])
        if node == gate.lower() and output.lower() in (drain, source):
            names.append(words[0].lower())
    if not names:
        raise ValueError(f"no device of {cell} has its gate on {gate} and a channel on {output}")
    return names


def device_pattern(instance, names):
    """Regular expression for the noise parts of the named devices inside an instance."""
    return rf"{re.escape(instance.lower())}\.({'|'.join(re.escape(name) for name in names)})\."


def group_sum(parts, pattern):
    """Flicker and other densities summed over the devices whose name matches pattern."""
    found = [value for device, value in parts.items() if re.search(pattern, device)]
    if not found:
        raise ValueError(f"no device matches {pattern!r}")
    flicker = np.sum([value[0] for value in found], axis=0)
    other = np.sum([value[1] for value in found], axis=0)
    return flicker, other


def log_interp(f_new, f, psd):
    """PSD at f_new, interpolated on log-log axes; fails outside the simulated span."""
    f, psd = _spectrum(f, psd)
    f_new = _array(f_new, "new frequencies")
    if np.any(f_new < f[0] * (1 - 1e-9)) or np.any(f_new > f[-1] * (1 + 1e-9)):
        raise ValueError("frequency outside the simulated span")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(psd, floor))))


# oscillator impulse sensitivity

def kick_steps(t, vdiff, kick_times, start, gap, guard, minimum=6):
    """Phase of each kick after the rising zero crossing of vdiff, and the phase step it caused.

    The crossing times on each side of a kick are fitted together with a parabola, which takes
    up the slow drift of the free-running frequency, and a step after the kick. A positive step
    is a phase advance. Returns (phases in rad, steps in rad, period in s).
    """
    kicks = _array(kick_times, "kick times", 2)
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must increase")
    gap = _positive(gap, "gap")
    guard = _positive(guard, "guard")
    if not (np.isfinite(start) and start < kicks[0]):
        raise ValueError("the fits must start before the first kick")
    rising = waveform.crossings(t, vdiff, rising=True)
    falling = waveform.crossings(t, vdiff, rising=False)
    edges = np.concatenate((rising, falling))
    order = np.argsort(edges)
    edges = edges[order]
    is_rising = (order < rising.size)
    if edges.size < 4:
        raise ValueError("too few zero crossings")

    phases, steps, periods = [], [], []
    bounds = np.concatenate(([start - gap], kicks, [edges[-1] + 1.0]))
    for k, kick in enumerate(kicks):
        before = (edges > bounds[k] + gap) & (edges < kick - guard)
        after = (edges > kick + gap) & (edges < bounds[k + 2] - guard)
        if before.sum() < minimum or after.sum() < minimum:
            raise ValueError(f"kick at {kick:.6g} s has too few crossings either side")
        index = np.flatnonzero(before | after).astype(float)
        centre = np.flatnonzero(before)[-1]
        n = index - centre
        jump = (index > centre).astype(float)
        design = np.column_stack((np.ones_like(n), n, n**2, jump))
        coef, *_ = np.linalg.lstsq(design, edges[index.astype(int)], rcond=None)
        half = coef[1]
        if half <= 0:
            raise ValueError(f"kick at {kick:.6g} s: crossings do not advance")
        period = 2 * half

        # rising crossings of the unkicked waveform lie one half period apart from the falling ones
        last = int(centre)
        last_rising = edges[last] if is_rising[last] else edges[last] - half
        phases.append(np.mod(2 * np.pi * (kick - last_rising) / period, 2 * np.pi))
        steps.append(-2 * np.pi * coef[3] / period)
        periods.append(period)
    return np.array(phases), np.array(steps), float(np.median(periods))


def cycle_points(t, vdiff, v_p, v_n, before, count):
    """Tank node voltages at count equally spaced phases of the last whole cycle that ends
    before the given time, with the phases (rad after the rising crossing), the cycle's
    differential peak amplitude and the common mode at its rising crossing."""
    t, vdiff = waveform._trace(t, vdiff)
    v_p = _array(v_p, "v_p", t.size)
    v_n = _array(v_n, "v_n", t.size)
    if v_p.size != t.size or v_n.size != t.size:
        raise ValueError("tank nodes and time differ in length")
    if count < 2:
        raise ValueError("need at least two phases")
    rising = waveform.crossings(t, vdiff)
    rising = rising[rising < before]
    if rising.size < 2:
        raise ValueError("no whole cycle before the given time")
    start, stop = rising[-2], rising[-1]
    phases = 2 * np.pi * np.arange(count) / count
    times = start + (stop - start) * phases / (2 * np.pi)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2 * count:
        raise ValueError("the cycle holds too few samples")
    amplitude = 0.5 * (np.max(vdiff[inside]) - np.min(vdiff[inside]))
    common = 0.5 * (np.interp(start, t, v_p) + np.interp(start, t, v_n))
    return {"phases": phases, "v_p": np.interp(times, t, v_p), "v_n": np.interp(times, t, v_n),
            "amplitude": float(amplitude), "vcm": float(common), "period": float(stop - start)}


def edge_slope(t, v, level, after):
    """Magnitude of the slope where v first passes level, either way, after the given time (V/s)."""
    t, v = waveform._trace(t, v)
    if not np.isfinite(level):
        raise ValueError("level must be finite")
    edges = np.sort(np.concatenate((waveform.crossings(t, v, level, rising=True),
                                    waveform.crossings(t, v, level, rising=False))))
    edges = edges[edges > after]
    if edges.size == 0:
        raise ValueError(f"no pass through {level} V")
    index = int(np.searchsorted(t, edges[0]))
    slope = abs((v[index] - v[index - 1]) / (t[index] - t[index - 1]))
    if not slope > 0:
        raise ValueError("the edge is flat")
    return float(slope)


def isf_fit(phases, sensitivities, harmonics=5):
    """Fourier series of the sensitivity g(phase) = phase step / kick charge (rad/C).

    Returns coefficients (dc, cos, sin), the dc and rms values. The kicks must spread
    over the whole cycle, with no gap wider than a quarter period.
    """
    phases = _array(phases, "phases", 2 * harmonics + 2)
    values = _array(sensitivities, "sensitivities", phases.size)
    if values.size != phases.size:
        raise ValueError("one sensitivity per phase")
    if np.any(phases < 0) or np.any(phases >= 2 * np.pi):
        raise ValueError("phases must lie in [0, 2 pi)")
    ordered = np.sort(phases)
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 2 * np.pi])))
    if gaps.max() > np.pi / 2:
        raise ValueError("kicks leave a gap over a quarter period")
    orders = np.arange(1, harmonics + 1)
    design = np.column_stack([np.ones_like(phases)] + [np.cos(h * phases) for h in orders]
                             + [np.sin(h * phases) for h in orders])
    coef, *_ = np.linalg.lstsq(design, values, rcond=None)
    dc, cos, sin = coef[0], coef[1:harmonics + 1], coef[harmonics + 1:]
    rms = np.sqrt(dc**2 + 0.5 * np.sum(cos**2 + sin**2))
    return {"dc": float(dc), "cos": cos, "sin": sin, "rms": float(rms)}


def isf_value(fit, phases):
    """The fitted sensitivity at the given phases."""
    phases = _array(phases, "phases")
    orders = np.arange(1, len(fit["cos"]) + 1)
    return fit["dc"] + sum(a * np.cos(h * phases) + b * np.sin(h * phases)
                           for h, a, b in zip(orders, fit["cos"], fit["sin"]))


def oscillator_psd(f, sensitivity, white, flicker):
    """Free-running phase PSD (rad^2/Hz, single-sided) from cyclostationary tank noise.

    sensitivity holds g at K equally spaced phases of one cycle (rad/C) and white the current
    PSD into the tank at each of them (A^2/Hz). flicker holds, for each independent device, a
    K by len(f) array of its flicker amplitude density (A/sqrt(Hz)) signed by the direction in
    which it drives the tank at that phase. White noise reaches the phase through the rms of g
    times its modulation, each device's flicker through their mean.
    """
    f = _array(f, "offsets")
    if np.any(f <= 0):
        raise ValueError("offsets must be positive")
    g = _array(sensitivity, "sensitivity", 2)
    white = _array(white, "white noise", g.size)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim == 2:
        flicker = flicker[None]
    if white.size != g.size or flicker.ndim != 3 or flicker.shape[1:] != (g.size, f.size):
        raise ValueError("one white value and, for each device, one flicker row per phase")
    if np.any(white < 0) or not np.all(np.isfinite(flicker)):
        raise ValueError("noise densities must be finite and white noise not negative")
    diffusion = np.mean(g**2 * white)
    coherent = np.sum(np.mean(g[None, :, None] * flicker, axis=1) ** 2, axis=0)
    return (diffusion + coherent) / (2 * np.pi * f) ** 2


def pushing_gain(f_a, f_b, i_a, i_b):
    """Oscillator frequency change per ampere of tail current, from two runs (Hz/A)."""
    values = np.array([f_a, f_b, i_a, i_b], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("pushing runs must give finite frequencies and currents")
    if abs(i_b - i_a) <= 1e-9 * max(abs(i_a), abs(i_b)) or i_a == i_b:
        raise ValueError("the two pushing runs carry the same current")
    return float((f_b - f_a) / (i_b - i_a))


def pushing_psd(f, gain, current_psd):
    """Phase PSD (rad^2/Hz) of an oscillator whose frequency follows a noisy current:
    gain^2 S_i / f^2 with gain in Hz/A."""
    f, current_psd = _spectrum(f, current_psd, "current psd")
    if not np.isfinite(gain):
        raise ValueError("pushing gain must be finite")
    return gain**2 * current_psd / f**2


# sampled and gated noise

def gated_white(f, psd, fref, width):
    """Current PSD seen at low offsets when noise of PSD psd(f) reaches the output only
    for width in every reference period: 2 fref times the charge variance a window."""
    f, psd = _spectrum(f, psd)
    fref = _positive(fref, "fref")
    width = _positive(width, "width")
    if width >= 1 / fref:
        raise ValueError("the window must be shorter than the reference period")
    window = (np.sin(np.pi * f * width) / (np.pi * f)) ** 2
    variance = np.trapezoid(psd * window, f) + psd[0] * width**2 * f[0]
    return 2 * fref * variance


def sampled_psd(variance, fref):
    """Single-sided PSD of a white sequence of that variance, one value each reference period."""
    if not (np.isfinite(variance) and variance >= 0):
        raise ValueError("variance must be finite and not negative")
    return 2 * float(variance) / _positive(fref, "fref")


def total_variance(f, psd):
    """PSD integrated over the simulated span on log axes, held flat below its first point."""
    f, psd = _spectrum(f, psd)
    return float(np.trapezoid(psd * f, np.log(f)) + psd[0] * f[0])


def thermal_voltage_psd(r, temp_c):
    """4kTR of a resistor at temp_c."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * _positive(r, "resistance")


# loop shaping and integration

def transfers(f, loop):
    """|H|^2 for input phase, |1 - H|^2 for oscillator phase, and the filter resistor's
    voltage noise to output phase (rad^2 per V^2)."""
    f = _array(f, "frequencies")
    args = (loop["kpd"], loop["r"], loop["c1"], loop["c2"] + loop["cvar"], loop["kvco"])
    if not np.all(np.isfinite(args)) or min(args) <= 0 or not np.isfinite(loop["cvar"]) or loop["cvar"] < 0:
        raise ValueError("loop values must be finite and positive")
    gain = loopcalc.open_loop(f, *args)
    closed = gain / (1 + gain)
    s = 2j * np.pi * f
    # the resistor's voltage reaches vctrl as a current s C1 e / (1 + s R C1), like the pump's
    resistor = np.abs(closed * s * loop["c1"] / (1 + s * loop["r"] * loop["c1"]) / loop["kpd"]) ** 2
    return {"input": np.abs(closed) ** 2, "oscillator": np.abs(1 / (1 + gain)) ** 2,
            "resistor": resistor}


def integrate(f, psd, f_low, f_high):
    """Integral of a single-sided PSD from f_low to f_high, trapezoids on log axes."""
    f, psd = _spectrum(f, psd)
    if not (0 < f_low < f_high):
        raise ValueError("integration band must be positive and ordered")
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9):
        raise ValueError("integration band outside the spectrum")
    grid = np.logspace(np.log10(f_low), np.log10(f_high), 4001)
    values = log_interp(grid, f, psd)
    return float(np.trapezoid(values * grid, np.log(grid)))


def jitter_ps(f, psd, f0, f_low, f_high):
    """rms jitter of an output at f0 from its phase PSD over the band."""
    f0 = _positive(f0, "f0")
    return np.sqrt(integrate(f, psd, f_low, f_high)) / (2 * np.pi * f0) * 1e12

