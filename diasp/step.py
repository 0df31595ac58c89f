"""Model against transistors over the loop bench's ten reference cycles."""
import re

import numpy as np

# the model's first error is the transistors', as far as the printed digits go
START_TOLERANCE = 1e-3
PRINTED = re.compile(r"^\s*([a-z_]+)_(\d+)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


def _trace(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} needs at least two sampling instants, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    return values


def charge_table(errors, charges, period):
    """Detector charge a cycle against phase error, sorted by error and folded into one oscillator
    period, for the model's piecewise-linear detector.

    The table must hold at least three distinct errors, and its ends must have opposite signs with
    the charge falling, as a detector of the loop's sign does."""
    errors = _trace(errors, "table errors")
    charges = _trace(charges, "table charges")
    if errors.size != charges.size:
        raise ValueError(f"{charges.size} charges for {errors.size} errors")
    if not (np.isfinite(period) and period > 0):
        raise ValueError("the oscillator period is not positive")
    errors = (errors + period / 2) % period - period / 2
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if errors.size < 3 or np.any(np.diff(errors) <= 0):
        raise ValueError("the table needs at least three distinct phase errors")
    if not (charges[0] > 0 > charges[-1]):
        raise ValueError("the table's charge does not fall from positive to negative across its errors")
    return errors, charges


def step_error_pct(model, transistor):
    """Largest model-minus-transistor error over the instants, in percent of the first transistor error."""
    model = _trace(model, "model errors")
    transistor = _trace(transistor, "transistor errors")
    if model.size != transistor.size:
        raise ValueError(f"{model.size} model errors for {transistor.size} transistor errors")
    if transistor[0] == 0:
        raise ValueError("the transistor run starts with no phase error")
    if abs(model[0] - transistor[0]) > START_TOLERANCE * abs(transistor[0]):
        raise ValueError(f"the model starts at {model[0]:.4g} s, not at the transistors' {transistor[0]:.4g} s")
    return float(100 * np.max(np.abs(model - transistor)) / abs(transistor[0]))


def worst_start(starts):
    """Index and step_error_pct of the start that the model follows worst; STARTS holds (model, transistor) pairs."""
    if len(starts) == 0:
        raise ValueError("no starts to compare")
    figures = [step_error_pct(model, transistor) for model, transistor in starts]
    index = int(np.argmax(figures))
    return index, figures[index]


def check_correction(errors, settle=0.0):
    """The model starts on frequency, so its first cycle must move the error toward SETTLE, the
    detector's static error.

    A first cycle that moves it away, or not at all, is a detector or oscillator of the wrong sign
    (or a dead pump in the model), never a result."""
    if not np.isfinite(settle):
        raise ValueError("the settling point is not finite")
    errors = _trace(errors, "model errors") - settle
    if errors[0] == 0:
        raise ValueError("the model starts on its settling point")
    if not abs(errors[1]) < abs(errors[0]) or np.sign(errors[1] - errors[0]) == np.sign(errors[0]):
        raise ValueError(f"the model's first cycle moves the error from {errors[0] + settle:.4g} to "
                         f"{errors[1] + settle:.4g} s, away from {settle:.4g} s")


def read_errors(log, name, count):
    """Values printed as NAME_0 = ... to NAME_{count-1} = ... in an ngspice log, in index order."""
    if not isinstance(log, str):
        raise ValueError(f"log must be text, got {type(log).__name__}")
    found = {}
    for label, index, value in PRINTED.findall(log):
        if label.lower() != name.lower():
            continue
        index = int(index)
        if index in found:
            raise ValueError(f"{name}_{index} is printed twice")
        try:
            found[index] = float(value)
        except ValueError:
            raise ValueError(f"{name}_{index} reads {value!r}") from None
    if sorted(found) != list(range(count)):
        raise ValueError(f"{name}: printed indices {sorted(found)}, expected 0 to {count - 1}")
    return _trace([found[index] for index in range(count)], name)
