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


def ring_columns(time, clock, period=209, phase=40, kick_clock=200, force_clock=None, done_clock=None,
                 code=6, fail=0, chatter=(), force_delay=0.55):
    """Logic nodes of a calibrated run whose ring has a known period, as the benches save them."""
    clocks = time / clock
    force_clock = force_clock or kick_clock + 13 + 2 * period + 4
    done_clock = done_clock or force_clock + 8
    ring_index = np.floor(clocks - 0.5).astype(int) - (kick_clock + 12)
    comp = ((ring_index + period - phase) % period < period / 2).astype(float)
    for index in chatter:
        comp = np.where(ring_index == index, 1 - comp, comp)
    high, zero = np.full_like(time, 1.8), np.zeros_like(time)
    return {
        "clk": np.where(clocks % 1 < 0.5, 1.8, 0.0),
        "comp": 1.8 * comp,
        "reset": np.where((clocks < kick_clock + 0.55) | ((clocks > force_clock + 0.55) & (clocks < done_clock + 0.55)),
                          1.8, 0.0),
        "force": np.where((clocks > 60) & (clocks < force_clock + force_delay), 1.8, 0.0),
        "done": np.where(clocks > done_clock + 0.55, 1.8, 0.0),
        "tune2": high if code & 4 else zero, "tune1": high if code & 2 else zero, "tune0": high if code & 1 else zero,
        "tune_fail": high if fail else zero,
    }


def read_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_ripple_figures(tmp_path, monkeypatch, capsys):
    step = post.CLOCK_S / 8
    time = np.arange(8 * (post.CALIBRATED_START_CLOCKS + 120 + 4096) + 1) * step
    bin_hz = 1 / (4096 * post.CLOCK_S)
    line = 1.0 + 0.5e-3 * np.sin(2 * np.pi * 138e3 * time) + 0.05e-3 * np.sin(2 * np.pi * 33 * bin_hz * time)
    # The loop is still calibrating before the stimulus, and this must not reach the figures
    line = np.where(time < post.CALIBRATED_START_CLOCKS * post.CLOCK_S, 0.3, line)
    write_record(tmp_path / "ripple_nodes.txt", {"time": time, "line": line, **ring_columns(time, post.CLOCK_S)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.ripple()
    figures = read_figures(capsys)
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["floor_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["tune_code"] == 6
    assert figures["ring_count_clocks"] == 209


def sqndr_record(tmp_path, **ring):
    step = post.CLOCK_S / 8
    time = np.arange(8 * (post.CALIBRATED_START_CLOCKS + 150 + 2048) + 1) * step
    tone = 4 / (2048 * post.CLOCK_S)
    line = 0.5 * np.sin(2 * np.pi * tone * time + 0.3) + 0.5e-3 * np.sin(2 * np.pi * 3 * tone * time)
    write_record(tmp_path / "sqndr_nodes.txt", {"time": time, "line": line, **ring_columns(time, post.CLOCK_S, **ring)})


def test_sqndr_after_calibration(tmp_path, monkeypatch, capsys):
    sqndr_record(tmp_path, period=240, phase=10, code=1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.sqndr()
    figures = read_figures(capsys)
    assert figures["sqndr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["tune_code"] == 1
    assert figures["tune_fail"] == 0
    assert figures["ring_count_clocks"] == 240
    assert figures["ring_count_failed"] == 0


@pytest.mark.parametrize("period,phase", [(163, 0), (209, 100), (256, 255), (300, 17)])
def test_ring_count_from_comp(period, phase):
    time = np.arange(0, 1500 * post.CLOCK_S, post.CLOCK_S / 8)
    record = {"time": time, **ring_columns(time, post.CLOCK_S, period=period, phase=phase)}
    assert post.tuning_figures(record, 1.8)["ring_count_clocks"] == period


def test_ring_count_ignores_one_clock_chatter():
    time = np.arange(0, 1500 * post.CLOCK_S, post.CLOCK_S / 8)
    # The ring rises on ring clock 36, and the one-clock flips at 65 and 170 are chatter
    record = {"time": time, **ring_columns(time, post.CLOCK_S, period=200, phase=36, chatter=(65, 170))}
    figures = post.tuning_figures(record, 1.8)
    assert figures["ring_count_clocks"] == 200
    assert figures["ring_glitches"] == 2


def test_ring_that_ends_as_force_falls():
    time = np.arange(0, 1500 * post.CLOCK_S, post.CLOCK_S / 8)
    # The third change comes on ring sample 236 and is accepted on sample 237, whose clock
    # edge ends the ring, and FORCE crosses before that edge does on this grid
    record = {"time": time, **ring_columns(time, post.CLOCK_S, period=200, phase=36, force_clock=200 + 13 + 237,
                                           force_delay=0.40)}
    assert post.tuning_figures(record, 1.8)["ring_count_clocks"] == 200


def test_ring_outside_the_window_fails():
    time = np.arange(0, 1500 * post.CLOCK_S, post.CLOCK_S / 8)
    record = {"time": time, **ring_columns(time, post.CLOCK_S, period=330, phase=40, fail=1)}
    figures = post.tuning_figures(record, 1.8)
    assert figures["ring_count_clocks"] == 330
    assert figures["ring_count_failed"] == 1
    assert figures["tune_fail"] == 1


def test_ring_that_gives_up_has_no_count():
    time = np.arange(0, 1500 * post.CLOCK_S, post.CLOCK_S / 8)
    record = {"time": time, **ring_columns(time, post.CLOCK_S, period=1200, phase=40, force_clock=200 + 13 + 560,
                                           fail=1)}
    figures = post.tuning_figures(record, 1.8)
    assert figures["ring_count_failed"] == 1
    assert "ring_count_clocks" not in figures


def test_ring_cut_short_fails():
    time = np.arange(0, 1500 * post.CLOCK_S, post.CLOCK_S / 8)
    record = {"time": time, **ring_columns(time, post.CLOCK_S, period=209, phase=40, force_clock=380)}
    with pytest.raises(post.RecordError):
        post.tuning_figures(record, 1.8)


def test_tuning_code_bits_in_order():
    time = np.arange(0, 1500 * post.CLOCK_S, post.CLOCK_S / 8)
    for code in range(8):
        record = {"time": time, **ring_columns(time, post.CLOCK_S, code=code)}
        assert post.tuning_figures(record, 1.8)["tune_code"] == code


def test_sqndr_fails_when_done_comes_after_the_stimulus(tmp_path, monkeypatch, capsys):
    sqndr_record(tmp_path, done_clock=post.CALIBRATED_START_CLOCKS + 5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.RecordError):
        post.sqndr()


def test_sqndr_without_comparator_node_fails(tmp_path, monkeypatch, capsys):
    sqndr_record(tmp_path)
    record = post.read_record(tmp_path / "sqndr_nodes.txt")
    del record["comp"]
    write_record(tmp_path / "sqndr_nodes.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.RecordError):
        post.sqndr()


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
    ring = ring_columns(time, clock, period=150, phase=10, kick_clock=short_clocks + 30,
                        force_clock=done_clocks - 8, done_clock=done_clocks, code=2)
    del ring["done"]
    return time, {
        **ring, "time": time, "outp": bridge, "outn": zero, "linep": bridge * 0.9, "linen": zero,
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
    assert figures["ring_count_clocks"] == 150
    assert figures["tune_code"] == 2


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


def probe_record(path, gain):
    """A probe record whose loop gain is the given one, from a driver into a 4:1 load divider."""
    source, load = 1e3, 4e3
    loop = gain * (load + source) / load
    vy = (1 / source) / ((1 + loop) / source + 1 / load)
    vx = vy - 1
    iy = 1 / ((1 + loop) / source + 1 / load) / load
    columns = {"frequency": FREQUENCY}
    for name, part in (("vx", vx), ("vy", vy), ("iy", iy)):
        columns[f"re_{name}"] = np.real(part)
        columns[f"im_{name}"] = np.imag(part)
    write_record(path, columns)


FREQUENCY = np.logspace(0, 9.5, 381)


def two_pole_margin(dc_gain, first_pole, second_pole):
    """Gain and phase margin of a two-pole loop, the crossing found by bisection."""
    def gain(frequency):
        s = 2j * np.pi * frequency
        return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))
    low, high = first_pole, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    margin = 180 - np.degrees(np.arctan(low / first_pole) + np.arctan(low / second_pole))
    return gain(FREQUENCY), margin


def write_codes(folder, second_poles):
    """Probe records at every code, the common-mode loop's second pole twice the differential one."""
    margins = {}
    for code, pole in enumerate(second_poles):
        for mode, scale in (("dm", 1.0), ("cm", 2.0)):
            gain, margins[mode, code] = two_pole_margin(1000.0, 1e4, pole * scale)
            probe_record(folder / f"probe_{mode}_code{code}.txt", gain)
    return margins


POLES = [4e6, 6e6, 9e6, 1.4e7, 2e7, 3e7, 5e7, 8e7]


@pytest.mark.parametrize("poles", [POLES, POLES[::-1]])
def test_loop_codes_worst_over_codes(tmp_path, monkeypatch, capsys, poles):
    margins = write_codes(tmp_path, poles)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.loop_codes()
    figures = read_figures(capsys)
    for mode in ("dm", "cm"):
        for code in range(8):
            assert figures[f"pm_{mode}_deg_code{code}"] == pytest.approx(margins[mode, code], abs=0.3)
        assert figures[f"pm_{mode}_deg"] == pytest.approx(min(margins[mode, code] for code in range(8)), abs=0.3)
    # The slowest second pole leaves the least margin, 35 degrees against 83 at the fastest
    worst = poles.index(4e6)
    assert figures["pm_dm_deg"] == figures[f"pm_dm_deg_code{worst}"]
    assert figures["pm_dm_deg"] == pytest.approx(35.0, abs=0.3)
    assert figures["pm_cm_deg"] == pytest.approx(47.5, abs=0.3)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_loop_codes_fails_on_a_bad_code(tmp_path, monkeypatch, capsys, damage):
    write_codes(tmp_path, POLES)
    path = tmp_path / "probe_cm_code5.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text(path.read_text().splitlines()[0] + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.RecordError):
        post.loop_codes()
    assert capsys.readouterr().out == ""
