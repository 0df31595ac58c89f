#!/usr/bin/env python3
"""Draws doc/tuning_curves.png and doc/lock_transient.png from the vco, loop and settle bench runs at tt.

Usage: python3 doc/plots.py [RUNS], where RUNS holds vco/tt, loop/tt and settle/tt (build/bench by
default, or build/signoff/diasp/spec after a signoff run).
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "bench"


def read_csv(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run the bench first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} is empty")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def tuning_curves():
    data = read_csv(RUNS / "vco" / "tt" / "tuning.csv")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for code in np.unique(data["code"]):
        # the upward ramp between the two settled ends; the downward one lags the other way
        pick = (data["code"] == code) & (data["ramp"] >= 0)
        order = np.argsort(data["vctrl"][pick])
        ax.plot(data["vctrl"][pick][order], data["f_hz"][pick][order] / 1e9, lw=1,
                color=plt.cm.viridis(code / 15))
    ax.axhspan(3.136, 3.264, color="0.85", zorder=0, label="3.136 to 3.264 GHz")
    ax.axvspan(0.35, 1.35, color="0.95", zorder=-1)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Oscillator tuning, codes 0 to 15, tt, schematic (vco bench)")
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "tuning_curves.png")


def lock_transient():
    settle = read_csv(RUNS / "settle" / "tt" / "settle_errors.csv")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    t = (settle["t_sample_s"] - settle["t_sample_s"][0]) * 1e9
    ax.plot(t, settle["phase_error_s"] * 1e12, "-", lw=1, label="settling run, fitted oscillator (settle bench)")
    for name, mark in (("plus", "s--"), ("minus", "v--")):
        data = read_csv(RUNS / "loop" / "tt" / f"ten_{name}_errors.csv")
        ax.plot((data["t_sample_s"] - data["t_sample_s"][0]) * 1e9, data["phase_error_s"] * 1e12, mark, ms=3,
                lw=1, label=f"ten cycles from {'+' if name == 'plus' else '-'}50 ps, transistors (loop bench)")
    ax.axhspan(-10, 10, color="0.88", zorder=0, label="±10 ps")
    ax.set_xlabel("time from the first timed sampling instant (ns)")
    ax.set_ylabel("phase error (ps)")
    ax.set_title("Lock from ±50 ps, tt, schematic")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "lock_transient.png")


if __name__ == "__main__":
    tuning_curves()
    lock_transient()
