import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCK_CORRECTION = (-0.5, 0.8)


def run_case(case):
    env = dict(os.environ, LOOP_CASE=case, SIGNOFF_CORNER="tt")
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        env.pop(key, None)
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=3600)
    assert proc.returncode == 0, proc.stdout[-3000:]
    found = re.findall(r"^error_ratio = (\S+)$", proc.stdout, re.M)
    assert len(found) == 1, proc.stdout[-3000:]
    return float(found[0]), proc.stdout


def test_dead_sampling_pump_fails_lock_correction():
    """Ten transistor cycles with ss_en held low must leave the starting error in place (R5)."""
    ratio, log = run_case("ss_en_low")
    print(log)
    low, high = LOCK_CORRECTION
    assert not low <= ratio <= high, f"error_ratio {ratio} passes lock_correction with the pump off"
