from pathlib import Path

import pytest

from diasp import coldstart

CASES = Path(__file__).parent / "cases"


def record():
    text = (CASES / "coldstart_record.vcd").read_text()
    return {name.removeprefix("d_"): changes for name, changes in coldstart.read_vcd(text).items()}


def test_times_follow_the_timescale():
    changes = record()["running"]
    assert changes == [(0.0, 0), (pytest.approx(400e-9), 1)]


def test_bus_reads_its_bits_in_weight_order():
    assert [value for _, value in coldstart.bus(record(), "band", 4)] == [None, 8, 6]
    assert [value for _, value in coldstart.bus(record(), "read_state", 4)] == [0, 1, 2, 3, 4, 5, 6, 8, 9]


def test_lock_time_runs_from_the_start_write():
    assert coldstart.lock_time(record()) == pytest.approx(19.6e-6)


def test_steps_add_up_the_states_as_read():
    steps = coldstart.steps(record(), coldstart.lock_time(record()))
    expected = {"preset": 1.54e-6, "band": 10e-6, "helper": 3e-6, "reads": 0.4e-6, "trim": 2.1e-6,
                "qualify": 2.5e-6}
    assert steps == pytest.approx(expected)

    # the sequencer reads idle for 60 ns after the start write
    assert sum(steps.values()) == pytest.approx(coldstart.lock_time(record()) - 60e-9)


def test_first_read_waits_for_the_fields():
    moment, fields = coldstart.first_read(record(), 25e-6, lambda f: f["lol"] == 1 and f["lock"] == 0)
    assert moment == pytest.approx(30e-6) and fields["retries"] == 0
    moment, fields = coldstart.first_read(record(), 30.5e-6, lambda f: f["retries"] == 1)
    assert moment == pytest.approx(30.5e-6) and fields["lol"] == 1
    assert coldstart.first_read(record(), 0, lambda f: f["fail"] == 1) == (None, None)


def test_a_run_that_never_starts_or_locks_fails():
    data = record()
    with pytest.raises(coldstart.RecordError):
        coldstart.lock_time({**data, "running": [(0.0, 0)]})
    with pytest.raises(coldstart.RecordError):
        coldstart.lock_time({**data, "read_lock": [(0.0, 0)]})


@pytest.mark.parametrize("text", [
    "",
    "$var wire 1 ! d_lock $end\n$enddefinitions $end\n#0\n0!\n",
    "$timescale 1 ns $end\n$enddefinitions $end\n#0\n",
    "$timescale 1 ns $end\n$var wire 1 ! d_lock $end\n$enddefinitions $end\n#10\n1!\n#5\n0!\n",
    "$timescale 1 ns $end\n$var wire 1 ! d_lock $end\n$enddefinitions $end\n#10\n1?\n",
])
def test_garbled_records_fail(text):
    with pytest.raises(coldstart.RecordError):
        coldstart.read_vcd(text)


def test_a_missing_signal_fails():
    data = record()
    del data["read_lol"]
    with pytest.raises(coldstart.RecordError):
        coldstart.reads(data)


def test_lock_judge_checks_time_and_retries():
    assert coldstart.judge_lock(record(), 30e-6)[0]
    assert not coldstart.judge_lock(record(), 19e-6)[0]
    assert not coldstart.judge_lock(record(), 30e-6, retries=1)[0]


def test_flag_judge_times_the_read_after_the_stop():
    ok, detail = coldstart.judge_flags(record(), 29e-6, 2e-6)
    assert ok and "1.000 us" in detail
    assert not coldstart.judge_flags(record(), 27e-6, 2e-6)[0]
    assert not coldstart.judge_flags(record(), 19e-6, 20e-6)[0]


def test_trim_judge_needs_the_range_bit_and_code():
    data = record()
    assert not coldstart.judge_trim(data, 30e-6, 6)[0]
    data["read_range"] = [(0.0, 0), (19e-6, 1)]
    assert coldstart.judge_trim(data, 30e-6, 6)[0]
    assert not coldstart.judge_trim(data, 30e-6, 7)[0]


def test_cal_fail_judge_refuses_a_lock():
    assert not coldstart.judge_cal_fail(record())[0]
    data = record()
    data["read_lock"] = [(0.0, 0)]
    data["read_fail"] = [(0.0, 0), (21e-6, 1)]
    data["read_state2"] = data["read_state2"] + [(21e-6, 1)]
    data["read_state1"] = data["read_state1"] + [(21e-6, 1)]
    assert coldstart.judge_cal_fail(data)[0]


def test_no_lock_judge():
    assert not coldstart.judge_no_lock(record())[0]
    assert coldstart.judge_no_lock({**record(), "read_lock": [(0.0, 0)]})[0]


def test_both_pumps_found_in_either_order():
    helper = [(0.0, 0), (1e-6, 1), (3e-6, 0)]
    sampling = [(0.0, 0), (2e-6, 1)]
    assert coldstart.both_pumps({"fll_en": helper, "ss_en": sampling}) == [2e-6]
    assert coldstart.both_pumps({"fll_en": sampling, "ss_en": helper}) == [2e-6]
    assert coldstart.both_pumps({"fll_en": helper, "ss_en": [(0.0, 0), (3e-6, 1)]}) == []
    with pytest.raises(coldstart.RecordError):
        coldstart.both_pumps({"fll_en": helper})


def test_reads_must_follow_the_sequencer():
    data = record()
    state = [(0.0, 0), (0.3e-6, 1), (1.9e-6, 2), (11.9e-6, 3), (14.9e-6, 4), (15.1e-6, 5), (15.3e-6, 6),
             (17.4e-6, 7), (17.41e-6, 8), (19.9e-6, 9)]
    for index in range(4):
        data[f"state{index}"] = [(moment, (value >> index) & 1) for moment, value in state]
    assert coldstart.reads_follow_states(data)

    # a read of 2 after 3, as a lost bit gives
    data["read_state0"] = [(0.0, 0), (460e-9, 1), (2e-6, 0)]
    assert not coldstart.reads_follow_states(data)
