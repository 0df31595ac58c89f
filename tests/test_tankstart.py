import numpy as np
import pytest

from diasp import tankstart


# tank capacitance and kick

def test_capacitance_resonates_with_the_coil():
    cap = tankstart.tank_capacitance(1.2e-9, 3.2e9)
    assert cap == pytest.approx(2.0614e-12, rel=1e-3)
    assert 1 / (2 * np.pi * np.sqrt(1.2e-9 * cap)) == pytest.approx(3.2e9)


def test_kick_scales_with_amplitude_and_falls_with_frequency():
    assert tankstart.kick_charge(1.2e-9, 3.2e9, 1.0) == pytest.approx(2.0614e-12, rel=1e-3)
    assert tankstart.kick_charge(1.2e-9, 3.2e9, 0.5) == pytest.approx(1.0307e-12, rel=1e-3)
    assert tankstart.kick_charge(1.2e-9, 6.4e9, 1.0) == pytest.approx(0.51535e-12, rel=1e-3)


@pytest.mark.parametrize("inductance, frequency, amplitude", [
    (0.0, 3.2e9, 1.0), (-1.2e-9, 3.2e9, 1.0), (1.2e-9, np.nan, 1.0), (1.2e-9, 3.2e9, 0.0), (1.2e-9, 3.2e9, None),
])
def test_kick_fails_on_a_garbled_input(inductance, frequency, amplitude):
    with pytest.raises(ValueError):
        tankstart.kick_charge(inductance, frequency, amplitude)
