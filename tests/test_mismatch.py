import pytest

from diasp import mismatch


def sample_log(seed, static, kpd, corner="tt", vctrl="vctrl 0.85 V, pw code 9"):
    return (f"# corner {corner}, mismatch sample, seed {seed}, {vctrl}\n"
            f"# v0.85: static error {static:+.2f} ps (signed)\n"
            f"static_error_ps = {abs(static):.6g}\nlag_ps_0p85 = 3.3\nkpd_ua = {kpd:.6g}\ncpu_s = 40\n")


def write_run(folder, entries, corner="tt"):
    for seed, static, kpd in entries:
        path = folder / "spec" / "sampler" / f"{corner}_sample_{seed}" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(sample_log(seed, static, kpd, corner))


def test_summary_known_answer():
    stats = mismatch.summary([2.0, 4.0])
    assert stats["mean"] == pytest.approx(3.0)
    # sample standard deviation, as signoff's statistic uses
    assert stats["sigma"] == pytest.approx(2 ** 0.5)
    assert stats["sigma/mean"] == pytest.approx(2 ** 0.5 / 3)


def test_record_of_a_run(tmp_path):
    write_run(tmp_path, [(2, -1.5, 4.0), (1, 0.5, 2.0), (10, 2.5, 3.0)])
    samples, setting = mismatch.read_run(tmp_path, "tt")
    assert list(samples) == [1, 2, 10]
    assert setting == "vctrl 0.85 V, pw code 9"
    text = mismatch.record(samples, "tt", setting, "make mismatch CORNER=tt", "abc1234")
    lines = text.splitlines()
    assert lines[1] == "# command: make mismatch CORNER=tt"
    assert lines[2] == "# commit: abc1234"
    assert lines[4].split() == ["1", "0.5000", "2.0000"]
    mean = next(line for line in lines if line.split()[0] == "mean").split()
    assert float(mean[1]) == pytest.approx(1.5) and float(mean[2]) == pytest.approx(3.0)
    sigma = next(line for line in lines if line.split()[0] == "sigma").split()
    assert float(sigma[2]) == pytest.approx(1.0)
    largest = next(line for line in lines if line.split()[0] == "largest").split()
    assert float(largest[1]) == pytest.approx(2.5) and float(largest[2]) == pytest.approx(4.0)


def test_main_writes_the_record(tmp_path):
    write_run(tmp_path, [(1, 1.0, 3.0), (2, 2.0, 3.3)])
    output = tmp_path / "mismatch_tt.txt"
    mismatch.main([str(tmp_path), "tt", str(output), "--command", "make mismatch CORNER=tt", "--commit", "abc"])
    assert "sigma/mean" in output.read_text()


@pytest.mark.parametrize("text", [
    "# corner tt, mismatch sample, seed 1, vctrl 0.85 V\nstatic_error_ps = 1.0\n",
    "# corner tt, mismatch sample, seed 1, vctrl 0.85 V\nstatic_error_ps = 1.0\nkpd_ua = abc\n",
    "# corner tt, mismatch sample, seed 1, vctrl 0.85 V\nstatic_error_ps = 1.0\nkpd_ua = nan\n",
    "# corner tt, mismatch sample, seed 1, vctrl 0.85 V\nstatic_error_ps = 1.0\nkpd_ua = 3\nkpd_ua = 4\n",
])
def test_garbled_sample_raises(text):
    with pytest.raises(ValueError):
        mismatch.read_sample(text)


def test_run_with_a_garbled_or_missing_sample_raises(tmp_path):
    with pytest.raises(ValueError):
        mismatch.read_run(tmp_path, "tt")
    write_run(tmp_path, [(1, 1.0, 3.0)])
    with pytest.raises(ValueError):
        mismatch.read_run(tmp_path, "tt")
    bad = tmp_path / "spec" / "sampler" / "tt_sample_2" / "command.log"
    bad.parent.mkdir(parents=True)
    bad.write_text("# corner tt, mismatch sample, seed 2, vctrl 0.85 V, pw code 9\nstatic_error_ps = 1\n")
    with pytest.raises(ValueError):
        mismatch.read_run(tmp_path, "tt")


def test_record_needs_command_and_commit():
    samples = {1: {"static_error_ps": 1.0, "kpd_ua": 3.0}, 2: {"static_error_ps": 2.0, "kpd_ua": 3.2}}
    with pytest.raises(ValueError):
        mismatch.record(samples, "tt", "vctrl 0.85 V", "", "abc")
    with pytest.raises(ValueError):
        mismatch.record(samples, "tt", "vctrl 0.85 V", "make mismatch CORNER=tt", " ")
