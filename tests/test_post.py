"""Tests of the bench figure scripts on records with known answers."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from karvane import measure, post

CASES = Path(__file__).parent / "cases"


def test_read_record_by_name():
    record = post.read_record(CASES / "record_good.txt")
    assert list(record) == ["time", "line"]
    assert record["line"][2] == pytest.approx(3e-3)


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_short_row.txt", "record_empty.txt", "absent.txt"])
def test_bad_records_fail(name):
    with pytest.raises(post.RecordError):
        post.read_record(CASES / name)


def test_missing_column_fails():
    with pytest.raises(post.RecordError):
        post.column(post.read_record(CASES / "record_good.txt"), "supply")


def test_rising_edge_after_a_time():
    time = np.arange(10.0)
    value = np.array([0, 1, 0, 0, 0, 1, 1, 0, 1, 1], dtype=float)
    assert post.rising_edge(time, value, 0.5) == 1.0
    assert post.rising_edge(time, value, 0.5, after=2.0) == 5.0
    with pytest.raises(post.RecordError):
        post.rising_edge(time, value, 2.0)


def test_cost_from_run_log(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "run_log_cost.txt", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.cost()
    printed = capsys.readouterr().out
    assert "cpu_s_per_clock = 0.25" in printed
    assert "timepoints_per_clock = 100" in printed


def test_cost_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.RecordError):
        post.cost()


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def test_ripple_figures(tmp_path, monkeypatch, capsys):
    step = post.CLOCK_S / 8
    time = 120 * post.CLOCK_S + np.arange(8 * 4096 + 1) * step
    bin_hz = 1 / (4096 * post.CLOCK_S)
    line = 1.0 + 0.5e-3 * np.sin(2 * np.pi * 138e3 * time) + 0.05e-3 * np.sin(2 * np.pi * 33 * bin_hz * time)
    write_record(tmp_path / "ripple_line.txt", {"time": time, "line": line})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.ripple()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["rejection_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(figures["floor_db"]) == pytest.approx(60.0, abs=0.01)


def calibration_record(clock, short_clocks=300, done_clocks=552, stop_clocks=840):
    """Nodes of a calibration run with known offsets, windows and search ramp."""
    time = np.arange(0, stop_clocks * clock, clock / 8)
    short_time, done_time = short_clocks * clock, done_clocks * clock
    short = np.where(time > short_time, 1.8, 0.0)
    done = np.where(time > done_time, 1.8, 0.0)
    # Bridge: 8 mV before SHORT, a line-current tail in the settle that the FORCE figure must
    # leave out, -2 mV in the search steps and -1 mV after DONE
    bridge = np.where(time < short_time, 8e-3, np.where(time < done_time, -2e-3, -1e-3))
    bridge = np.where((time > short_time) & (time < short_time + 40 * clock), 5e-3, bridge)
    zero = np.zeros_like(time)
    high = np.full_like(time, 1.8)

    # Integrator outputs: 1.5 mV and -2.5 mV in the settle reset, int2 ramping through the search
    reset = (time > short_time + 10 * clock) & (time < short_time + 42 * clock)
    int1 = np.where(reset, 1.5e-3, 0.2)
    ramp = 0.1 * (time - short_time) / clock
    int2 = np.where(reset, -2.5e-3, ramp)
    return time, {
        "time": time, "outp": bridge, "outn": zero, "linep": bridge * 0.9, "linen": zero,
        "short": short, "done": done, "trim4": zero, "trim3": high, "trim2": zero, "trim1": zero,
        "trim0": high, "sign": high, "out1p": 0.9 + 0.75 * int1, "out1n": 0.9 - 0.25 * int1,
        "out2p": 0.8 + 0.5 * int2, "out2n": 0.8 - 0.5 * int2}


def run_calibration(tmp_path, monkeypatch, capsys, columns):
    write_record(tmp_path / "calibration_nodes.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.calibration()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_calibration_windows_and_signs(tmp_path, monkeypatch, capsys):
    time, columns = calibration_record(post.CLOCK_S)
    figures = run_calibration(tmp_path, monkeypatch, capsys, columns)
    assert figures["offset_untrimmed_mv"] == pytest.approx(4.0)
    assert figures["force_error_mv"] == pytest.approx(-1.0)
    assert figures["offset_mv"] == pytest.approx(0.5)
    assert figures["offset_signed_mv"] == pytest.approx(-0.5)
    assert figures["line_dc_mv"] == pytest.approx(0.9)
    assert figures["trim_code"] == -9
    assert figures["offset_untrimmed_signed_mv"] == pytest.approx(4.0)
    assert figures["code_error_lsb"] == pytest.approx(-5.0)


def test_calibration_reset_offsets_are_signed(tmp_path, monkeypatch, capsys):
    time, columns = calibration_record(post.CLOCK_S)
    figures = run_calibration(tmp_path, monkeypatch, capsys, columns)
    assert figures["ota1_reset_offset_mv"] == pytest.approx(1.5)
    assert figures["ota2_reset_offset_mv"] == pytest.approx(-2.5)


def test_calibration_int2_at_each_decision(tmp_path, monkeypatch, capsys):
    time, columns = calibration_record(post.CLOCK_S)
    figures = run_calibration(tmp_path, monkeypatch, capsys, columns)
    # The ramp gains 0.1 V per clock from 300 clocks, the sign decision comes 73.5 clocks after
    # the first sample that shows SHORT high, and each bit 34 clocks after the one before
    edge = time[np.argmax(columns["short"] > 0.9)] / post.CLOCK_S - 300
    lead = post.DECISION_LEAD_S / post.CLOCK_S
    for step, name in enumerate(post.SEARCH_STEPS):
        clocks = edge + 73.5 + 34 * step - lead
        assert figures[f"int2_at_{name}_mv"] == pytest.approx(100 * clocks, rel=1e-6)


def test_calibration_without_integrator_nodes_fails(tmp_path, monkeypatch, capsys):
    time, columns = calibration_record(post.CLOCK_S)
    del columns["out2n"]
    with pytest.raises(post.RecordError):
        run_calibration(tmp_path, monkeypatch, capsys, columns)


def test_calibration_record_that_ends_in_the_trimmed_window_fails(tmp_path, monkeypatch, capsys):
    time, columns = calibration_record(post.CLOCK_S, stop_clocks=800)
    with pytest.raises(measure.MeasurementError):
        run_calibration(tmp_path, monkeypatch, capsys, columns)


def test_time_mean_keeps_duty_cycle_of_uneven_samples():
    time = np.array([0.0, 0.9, 1.0, 1.1, 4.0, 4.1, 4.3, 10.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 0.0, 0.0, 0.0])
    # trapezoids: rising 0.9..1.0 gives 0.05, flat 1.0..4.0 gives 3.0, falling 4.0..4.1 gives 0.05
    assert measure.time_mean(time, value) == pytest.approx(3.1 / 10)
