#!/usr/bin/env python3
"""Block benches at a list of operating points, written to one record (make corners, make crossings)."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from diasp.record import parse_point, verdict  # noqa: E402


def label(point):
    corner, temp, supply = point
    return corner if temp is None else f"{corner} {temp} C {supply} V"


def folder_name(point):
    corner, temp, supply = point
    return corner if temp is None else f"{corner}{temp}-{supply}"


def circuit_changes():
    result = subprocess.run(["git", "status", "--short", "circuits/"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    return " ".join(result.stdout.split("\n")).strip() or "unchanged"


def commit():
    result = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    return result.stdout.strip()


def run(bench, point, base):
    corner, temp, supply = point
    folder = base / folder_name(point) / bench
    folder.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    environment.update(SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder))
    if temp is not None:
        environment.update(SIGNOFF_TEMP=temp, SIGNOFF_VDD=supply)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=False)
    output = result.stdout + result.stderr
    (folder / "bench.out").write_text(output)
    return output, verdict(result.returncode, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("--target", required=True)
    parser.add_argument("--point", action="append", required=True)
    parser.add_argument("--bench", action="append", required=True)
    arguments = parser.parse_args()
    points = [parse_point(text) for text in arguments.point]
    base = ROOT / "build" / Path(arguments.record).stem

    lines = [f"# written by 'make {arguments.target}' (benches/{{{','.join(arguments.bench)}}}.py at "
             f"{', '.join(label(point) for point in points)}, schematic)",
             f"# commit {commit()}; circuits/ against it: {circuit_changes()}",
             "# a run is completed (exit 0 and every _ok flag 1) or FAILED with its last line or flags; "
             "figures are not judged against limits here"]
    failed = []
    for point in points:
        for bench in arguments.bench:
            output, reason = run(bench, point, base)
            lines.append(f"== {bench} {label(point)}")
            lines.extend(output.rstrip("\n").splitlines())
            if reason:
                lines.append(f"-- {bench} {label(point)}: FAILED, {reason}")
                failed.append(f"{bench}/{label(point).replace(' ', '')}")
            else:
                lines.append(f"-- {bench} {label(point)}: completed")
            print(lines[-1], flush=True)
    lines.append(f"# at the end, commit {commit()}; circuits/ against it: {circuit_changes()}")
    lines.append(f"# failed: {' '.join(failed)}" if failed else "# every run completed")
    Path(arguments.record).write_text("\n".join(lines) + "\n")
    print(lines[-1])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
