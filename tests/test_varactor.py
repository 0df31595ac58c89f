import numpy as np
import pytest

from diasp import varactor

PF = 1e-12
LEVELS = (0.35, 0.85, 1.35)


def record(capacitance=1.2 * PF, slope=50e6, rails=(0.25, 1.45), leakage=0.0, ripple=2e-3,
           falling_first=False, step=5e-12):
    """A triangle on vctrl into capacitance(v), with a 2f ripple current locked to a tuning tank."""
    ramp = (rails[1] - rails[0]) / slope
    t = np.arange(0.0, 2 * ramp, step)

    # uneven steps, as the solver takes them
    t = t + 0.3 * step * np.sin(2 * np.pi * t / 37e-12)
    rise = np.where(t < ramp, t, 2 * ramp - t) * slope
    v = rails[1] - rise if falling_first else rails[0] + rise
    dv = np.where(t < ramp, 1.0, -1.0) * slope * (-1 if falling_first else 1)

    f = 3.1e9 + 100e6 * v
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    tank = 0.5 * np.sin(phase)
    c = capacitance(v) if callable(capacitance) else np.full_like(v, capacitance)
    current = c * dv + leakage + ripple * np.sin(2 * phase + 0.4) + 0.3 * ripple * np.cos(phase)
    return t, current, v, tank


def measure(t, current, v, tank, levels=LEVELS, half_width=0.05):
    return varactor.ramp_capacitance(t, current, v, tank, levels, half_width)


# known answers

def test_known_capacitor():
    points = measure(*record())
    assert [p.level for p in points] == list(LEVELS)
    for p in points:
        assert p.capacitance == pytest.approx(1.2 * PF, rel=2e-3)
        assert p.cycles_up >= 5 and p.cycles_down >= 5


def test_twice_the_capacitor_reads_twice():
    one = measure(*record(capacitance=0.8 * PF))
    two = measure(*record(capacitance=1.6 * PF))
    for a, b in zip(one, two):
        assert a.capacitance == pytest.approx(0.8 * PF, rel=2e-3)
        assert b.capacitance == pytest.approx(2 * a.capacitance, rel=2e-3)


def test_slope_does_not_scale_the_answer():
    slow = measure(*record(slope=25e6))
    for p in slow:
        assert p.capacitance == pytest.approx(1.2 * PF, rel=2e-3)


def test_falling_capacitance_with_vctrl():
    def c_of_v(v):
        return (1.8 - 1.0 * (v - 0.35)) * PF

    points = measure(*record(capacitance=c_of_v))
    for p in points:
        assert p.capacitance == pytest.approx(c_of_v(p.level), rel=0.01)
    assert points[0].capacitance > points[1].capacitance > points[2].capacitance


def test_leakage_drops_out():
    points = measure(*record(leakage=5e-6))
    for p in points:
        assert p.capacitance == pytest.approx(1.2 * PF, rel=2e-3)

        # each pass alone carries the leakage, with opposite signs
        assert p.rising == pytest.approx(1.2 * PF + 5e-6 / 50e6, rel=0.01)
        assert p.falling == pytest.approx(1.2 * PF - 5e-6 / 50e6, rel=0.01)


def test_either_pass_may_come_first():
    first_up = measure(*record())
    first_down = measure(*record(falling_first=True))
    for a, b in zip(first_up, first_down):
        assert b.capacitance == pytest.approx(a.capacitance, rel=2e-3)


def test_current_out_of_vctrl_reads_negative():
    t, current, v, tank = record()
    points = measure(t, -current, v, tank)
    for p in points:
        assert p.capacitance == pytest.approx(-1.2 * PF, rel=2e-3)
    with pytest.raises(ValueError):
        varactor.extremes(points, 0.35, 1.35)


def test_integral_of_a_line():
    t = np.linspace(0.0, 1.0, 11)
    assert varactor.integral(t, 2 * t, 0.05, 0.95) == pytest.approx(0.95**2 - 0.05**2, rel=1e-12)
    with pytest.raises(ValueError):
        varactor.integral(t, t, 0.5, 1.5)


# extremes

def test_extremes_in_either_order():
    rows = [varactor.Point(0.35, 1.8 * PF, 0, 0, 5, 5), varactor.Point(0.85, 1.3 * PF, 0, 0, 5, 5),
            varactor.Point(1.35, 0.8 * PF, 0, 0, 5, 5), varactor.Point(1.6, 0.5 * PF, 0, 0, 5, 5)]
    assert varactor.extremes(rows, 0.35, 1.35) == (0.8 * PF, 1.8 * PF)
    assert varactor.extremes(rows[::-1], 0.35, 1.35) == (0.8 * PF, 1.8 * PF)
    with pytest.raises(ValueError):
        varactor.extremes(rows, 1.4, 1.5)
    with pytest.raises(ValueError):
        varactor.extremes(rows, 1.35, 0.35)


# garbled records

def test_nan_in_the_current_fails():
    t, current, v, tank = record()
    current[len(current) // 3] = np.nan
    with pytest.raises(ValueError):
        measure(t, current, v, tank)


def test_dead_tank_fails():
    t, current, v, tank = record()
    with pytest.raises(ValueError):
        measure(t, current, v, np.zeros_like(tank))


def test_rise_alone_fails():
    t, current, v, tank = record()
    half = len(t) // 2
    with pytest.raises(ValueError):
        measure(t[:half], current[:half], v[:half], tank[:half])


def test_two_triangles_fail():
    t, current, v, tank = record()
    joined = (np.concatenate((t, t + t[-1] + 1e-12)), np.tile(current, 2), np.tile(v, 2), np.tile(tank, 2))
    with pytest.raises(ValueError):
        measure(*joined)


def test_level_outside_the_triangle_fails():
    with pytest.raises(ValueError):
        measure(*record(), levels=(1.6,))


def test_too_few_cycles_fail():
    with pytest.raises(ValueError):
        measure(*record(), half_width=0.005)


def test_mismatched_lengths_fail():
    t, current, v, tank = record()
    with pytest.raises(ValueError):
        measure(t, current[:-1], v, tank)


# bench tables

HEADER = "# written by hand for the reader tests\nvctrl,c_f,c_well_f,c_rest_f\n"


def write(tmp_path, body, header=HEADER):
    path = tmp_path / "table.csv"
    path.write_text(header + body)
    return path


def test_table_sums_oscillator_and_rest(tmp_path):
    path = write(tmp_path, "0.30,2.0e-12,1e-13,1.0e-13\n0.35,1.8e-12,1e-13,1.2e-13\n"
                           "0.85,1.3e-12,1e-13,1.4e-13\n1.35,0.8e-12,1e-13,1.1e-13\n")
    table = varactor.read_table(path)
    assert varactor.on_vctrl(table) == pytest.approx((0.91e-12, 1.92e-12), rel=1e-12)


def test_table_largest_may_sit_anywhere(tmp_path):
    rising = write(tmp_path, "0.35,0.8e-12,0,1e-13\n0.85,1.3e-12,0,1e-13\n1.35,1.8e-12,0,1e-13\n")
    assert varactor.on_vctrl(varactor.read_table(rising)) == pytest.approx((0.9e-12, 1.9e-12), rel=1e-12)


@pytest.mark.parametrize("body", [
    "",
    "0.35,1.8e-12,0\n0.85,1.3e-12,0\n",
    "0.35,1.8e-12,0,nan\n0.85,1.3e-12,0,1e-13\n",
    "0.35,1.8e-12,0,1e-13\n0.85,-1.3e-12,0,1e-13\n",
    "0.85,1.3e-12,0,1e-13\n0.35,1.8e-12,0,1e-13\n",
    "0.35,1.8e-12,0,1e-13\n0.85,1.3e-12,0,pF\n",
])
def test_garbled_tables_fail(tmp_path, body):
    with pytest.raises(ValueError):
        varactor.read_table(write(tmp_path, body))


def test_table_without_rest_column_fails(tmp_path):
    path = write(tmp_path, "0.35,1.8e-12,0\n0.85,1.3e-12,0\n", header="vctrl,c_f,c_well_f\n")
    with pytest.raises(ValueError):
        varactor.read_table(path)


def test_table_outside_the_window_fails(tmp_path):
    path = write(tmp_path, "0.10,1.8e-12,0,1e-13\n0.20,1.7e-12,0,1e-13\n")
    with pytest.raises(ValueError):
        varactor.on_vctrl(varactor.read_table(path))


def test_admittance_table(tmp_path):
    path = tmp_path / "filter.csv"
    path.write_text("# by hand\nf_hz,y_real_s,y_imag_s\n1e3,1e-9,4e-7\n1e6,8e-5,3e-5\n1e8,8e-5,1.5e-3\n")
    f, y = varactor.read_admittance(path)
    assert list(f) == [1e3, 1e6, 1e8]
    assert y[1] == 8e-5 + 3e-5j


@pytest.mark.parametrize("text", [
    "f_hz,y_real_s\n1e3,1e-9\n1e6,8e-5\n1e8,8e-5\n",
    "f_hz,y_real_s,y_imag_s\n1e3,1e-9,4e-7\n1e6,8e-5,3e-5\n",
    "f_hz,y_real_s,y_imag_s\n1e3,1e-9,4e-7\n1e6,8e-5,inf\n1e8,8e-5,1.5e-3\n",
    "f_hz,y_real_s,y_imag_s\n1e3,1e-9,4e-7\n1e6,8e-5\n1e8,8e-5,1.5e-3\n",
])
def test_garbled_admittance_tables_fail(tmp_path, text):
    path = tmp_path / "filter.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        varactor.read_admittance(path)
