"""Record of the sampler bench's mismatch samples: static error and Kpd of each, with mean and sigma."""
import argparse
import re
import statistics
from pathlib import Path

import numpy as np

FIGURES = ("static_error_ps", "kpd_ua")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


def read_sample(log):
    """Each of FIGURES, printed exactly once as `name = number` in one sample's bench log."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise ValueError(f"{name} is printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]!r} is not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        values[name] = value
    return values


def conditions(log):
    """The bench's first line: corner, sample, vctrl and pw code."""
    found = re.search(r"(?m)^# corner (\w+), mismatch sample, seed \d+, (vctrl .*)$", log)
    if not found:
        raise ValueError("the log does not say it is a mismatch sample")
    return found[1], found[2]


def read_run(folder, corner):
    """Every sample of the sampler bench at CORNER in a `signoff sim --out FOLDER` run, by sample number."""
    base = Path(folder) / "spec" / "sampler"
    samples, settings = {}, set()
    for path in sorted(base.glob(f"{corner}_sample_*/command.log")):
        match = SAMPLE_FOLDER.match(path.parent.name)
        if not match or match["corner"] != corner:
            continue
        text = path.read_text(errors="replace")
        said_corner, setting = conditions(text)
        if said_corner != corner:
            raise ValueError(f"{path}: a sample of corner {said_corner} under {corner}")
        settings.add(setting)
        try:
            samples[int(match["number"])] = read_sample(text)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples of corner {corner} under {base}, need at least 2")
    if len(settings) != 1:
        raise ValueError(f"the samples ran under different settings: {sorted(settings)}")
    return dict(sorted(samples.items())), settings.pop()


def summary(values):
    """Mean, sample standard deviation and their ratio."""
    values = [float(value) for value in values]
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite values")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "sigma/mean": sigma / abs(mean) if mean else float("inf")}


def record(samples, corner, setting, command, commit):
    """The text of the committed record."""
    if not command.strip() or not commit.strip():
        raise ValueError("the record needs the command and the commit that made it")
    lines = [f"# sampler bench mismatch samples at {corner}, {setting}",
             f"# command: {command.strip()}",
             f"# commit: {commit.strip()}",
             f"{'sample':>10} " + " ".join(f"{name:>16}" for name in FIGURES)]
    for number, values in samples.items():
        lines.append(f"{number:>10d} " + " ".join(f"{values[name]:>16.4f}" for name in FIGURES))
    stats = {name: summary([values[name] for values in samples.values()]) for name in FIGURES}
    for key in ("mean", "sigma", "sigma/mean"):
        lines.append(f"{key:>10} " + " ".join(f"{stats[name][key]:>16.4f}" for name in FIGURES))
    lines.append(f"{'largest':>10} " + " ".join(
        f"{max(values[name] for values in samples.values()):>16.4f}" for name in FIGURES))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("corner")
    parser.add_argument("output")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    samples, setting = read_run(args.folder, args.corner)
    text = record(samples, args.corner, setting, args.command, args.commit)
    Path(args.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
