import re
import subprocess

import pytest

from benches import phase_run

TARGET = 3.2e9


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return phase_run.build_oscillator(tmp_path_factory.mktemp("osdi") / "phase_oscillator.osdi")


def phase_after(folder, library, vctrl, error, kvco, on=1.0, preset=0.0, offset=0.0, phase0=0.0, target=TARGET):
    """Phase and rate after 1 us with the inputs held."""
    deck = f"""* oscillator model known answer
.model osc phase_oscillator_model target={target:g} vpreset=0.85 vlow=0.35 vhigh=1.35 search_offset={offset:g} phase0={phase0:g}
Vvctrl vctrl 0 {vctrl}
Verror error 0 {error}
Vkvco kvco 0 {kvco}
Von on 0 {on}
Vpreset preset 0 {preset}
Nosc vctrl error kvco on preset phase rate osc
.control
pre_osdi {library}
tran 10n 1u 0 10n uic
let held = v(phase)[length(v(phase)) - 1]
let speed = v(rate)[length(v(rate)) - 1]
print held speed
.endc
.end
"""
    (folder / "oscillator.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "oscillator.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    values = dict(re.findall(r"(?m)^(held|speed) = ([-+\d.e]+)$", result.stdout))
    if result.returncode != 0 or len(values) != 2:
        raise RuntimeError(f"ngspice failed on the oscillator deck: {result.stdout[-500:]}{result.stderr[-500:]}")
    return float(values["held"]), float(values["speed"])


@pytest.mark.parametrize("vctrl, error, expected_hz", [
    (0.85, 2e6, 2e6),
    (0.95, 0.0, 10e6),
    (0.75, -1e6, -11e6),
    # the frequency is flat beyond the control window
    (1.6, 0.0, 50e6),
])
def test_phase_grows_with_the_frequency_error_and_kvco(tmp_path, library, vctrl, error, expected_hz):
    phase, rate = phase_after(tmp_path, library, vctrl, error, 100e6, phase0=0.25)
    assert rate == pytest.approx(expected_hz, rel=1e-6)
    assert phase == pytest.approx(0.25 + expected_hz * 1e-6, rel=1e-4)


def test_preset_offset_and_a_stopped_oscillator(tmp_path, library):
    _, rate = phase_after(tmp_path, library, 0.85, 0.0, 100e6, preset=1.0, offset=-35e6)
    assert rate == pytest.approx(-35e6, rel=1e-6)
    # with the oscillator off the phase falls behind the reference at the full target frequency
    _, rate = phase_after(tmp_path, library, 0.85, 1e6, 100e6, on=0.0)
    assert rate == pytest.approx(-TARGET, rel=1e-9)


def test_a_target_of_zero_is_refused(tmp_path, library):
    with pytest.raises(RuntimeError):
        phase_after(tmp_path, library, 0.85, 0.0, 100e6, target=0.0)
