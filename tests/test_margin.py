"""Search for the lowest power that holds 1.0 V."""

import math
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import margin  # noqa: E402

PERIOD = 1 / 2.45e9
POINTS = 32


def fake_run(corner, power, vout, drift_mv, holds):
    return margin.Run(corner, power, margin.TARGET_V, 2, vout, drift_mv, holds, 1, 1, 3.0)


def threshold_runner(threshold, calls=None):
    """Runs whose VOUT moves 0.8 V a dB from 1.0 V at the threshold, decided by the real rule."""
    def runs(corner, powers):
        results = []
        for power in powers:
            settled = 1.0 + 0.8 * (power - threshold)
            vout = 1.0 + 0.6 * (settled - 1.0)
            drift = 0.2 * (settled - 1.0)
            results.append(fake_run(corner, power, vout, drift * 1e3, margin.decide(vout, drift)))
        if calls is not None:
            calls.append(list(powers))
        return results
    return runs


def window(start, vout, power):
    """A table of 200 carrier cycles from start, with a steady VOUT and a source of the given power."""
    t = start + np.arange(200 * POINTS) * PERIOD / POINTS
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
    source = emf * np.sin(2 * np.pi * t / PERIOD)
    columns = {"t": t, "vout": np.full_like(t, vout), "vrf": source / 2, "isrc": source / 100, "vsrc": source,
               "iload": np.full_like(t, 5e-6), "vpg": np.full_like(t, 1.8), "vpgv": np.full_like(t, vout),
               "vddt": np.full_like(t, 1.8)}
    header = " ".join(columns)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values()))
    return header + "\n" + rows + "\n"


def write_run(folder, prev_v, last_v, power=-11.0, cpu="161.20"):
    run = Path(folder) / "spec" / "margin" / "tt_pav_dbm"
    run.mkdir(parents=True)
    (run / "rf_prev.txt").write_text(window(1e-6 - 200 * PERIOD, prev_v, power))
    (run / "rf_last.txt").write_text(window(2e-6 - 200 * PERIOD, last_v, power))
    (run / "rf_source.txt").write_text(f"emf_peak {math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10)):.9g}\n")
    (run / "run.log").write_text(f"CPU time of this run: {cpu} s\n")
    return run


@pytest.mark.parametrize("threshold", [-11.83, -11.2, -10.61])
def test_known_threshold_is_found_to_a_quarter_db(threshold):
    print(f"searching a threshold at {threshold} dBm")
    found = margin.search("tt", threshold_runner(threshold))
    assert found.miss < threshold <= found.hold
    assert found.hold - found.miss <= margin.RESOLUTION_DB + 1e-9
    assert found.margin_db == pytest.approx(-10 - found.hold)
    assert len(found.runs) == 5


def test_bracket_order_does_not_matter():
    forward = margin.search("tt", threshold_runner(-11.3), -12, -10)
    backward = margin.search("tt", threshold_runner(-11.3), -10, -12)
    assert (forward.miss, forward.hold) == (backward.miss, backward.hold)


def test_bracket_widens_below_and_above():
    calls = []
    below = margin.search("ff_hot", threshold_runner(-12.6, calls))
    assert calls[1] == [-14.0] and below.miss < -12.6 <= below.hold
    above = margin.search("ss_cold", threshold_runner(-9.4))
    assert above.miss < -9.4 <= above.hold and above.margin_db < 0


def test_threshold_out_of_reach_fails():
    with pytest.raises(margin.MarginError, match="bracket"):
        margin.search("tt", threshold_runner(-20.0))


def test_failed_run_stops_the_search():
    def runs(corner, powers):
        raise margin.MarginError("signoff sim exited with 1")
    with pytest.raises(margin.MarginError, match="exited"):
        margin.search("tt", runs)


@pytest.mark.parametrize("answer", [[None, None], [True, False], []])
def test_garbage_from_the_runner_stops_the_search(answer):
    with pytest.raises(margin.MarginError):
        margin.search("tt", lambda corner, powers: answer)


def test_worst_corner_in_either_order():
    low = margin.Search("tt", -11.75, -11.5, ())
    high = margin.Search("ss_cold", -11.0, -10.75, ())
    assert margin.worst([low, high]).corner == "ss_cold"
    assert margin.worst([high, low]).corner == "ss_cold"
    assert margin.worst([high, low]).margin_db == pytest.approx(0.75)


@pytest.mark.parametrize("vout, drift, holds", [
    (1.03, 5e-3, True), (0.97, -5e-3, False), (1.0004, -0.8e-3, True), (0.9996, 0.8e-3, False), (1.75, -0.01e-3, True)])
def test_decision(vout, drift, holds):
    assert margin.decide(vout, drift) is holds


@pytest.mark.parametrize("vout, drift", [(1.01, -2e-3), (0.99, 2e-3), (math.nan, 1e-3)])
def test_run_that_turned_back_decides_nothing(vout, drift):
    with pytest.raises(margin.MarginError):
        margin.decide(vout, drift)


@pytest.mark.parametrize("prev_v, last_v, holds", [(1.02, 1.05, True), (0.98, 0.95, False)])
def test_run_folder_is_read(tmp_path, prev_v, last_v, holds):
    write_run(tmp_path, prev_v, last_v)
    run = margin.read_run(tmp_path, "tt", -11.0)
    assert run.vout == pytest.approx(last_v, abs=1e-9)
    assert run.drift_mv == pytest.approx((last_v - prev_v) * 1e3, abs=1e-6)
    assert run.holds is holds
    assert run.cpu_min == pytest.approx(161.2 / 60)


def test_run_at_the_wrong_power_fails(tmp_path):
    write_run(tmp_path, 1.02, 1.05, power=-11.5)
    with pytest.raises(margin.MarginError, match="dBm"):
        margin.read_run(tmp_path, "tt", -11.0)


@pytest.mark.parametrize("damage", ["table", "cpu", "missing"])
def test_garbled_run_folder_fails(tmp_path, damage):
    run = write_run(tmp_path, 1.02, 1.05)
    if damage == "table":
        (run / "rf_last.txt").write_text("t vout\n1e-6 garbage\n")
    elif damage == "cpu":
        (run / "run.log").write_text("ngspice ended\n")
    else:
        (run / "rf_prev.txt").unlink()
    with pytest.raises(margin.MarginError):
        margin.read_run(tmp_path, "tt", -11.0)


def first_order_run(power, start, time_us, settled=1.08, tau=1.2):
    """A run whose VOUT approaches its settled value with one time constant, in us."""
    at = [settled + (start - settled) * math.exp(-t / tau) for t in (time_us - 1, time_us)]
    return margin.Run("tt", power, start, time_us, at[1], (at[1] - at[0]) * 1e3, at[1] >= 1.0, 1, 1, 3.0)


@pytest.mark.parametrize("settled, start, time_us", [(1.08, 1.0, 2), (0.96, 1.0, 2), (1.08, 1.05, 4)])
def test_settled_start_follows_a_first_order_approach(settled, start, time_us):
    run = first_order_run(-11.0, start, time_us, settled)
    assert margin.settled_start(run) == pytest.approx(settled, abs=1e-9)


def test_settled_runs_repeat_until_the_drift_rule_holds():
    class Simulator:
        def __init__(self):
            self.starts = []

        def run(self, corner, power, start_v, time_us):
            self.starts.append(start_v)
            settled = 1.08 if power == -11.5 else 0.97
            return first_order_run(power, start_v, time_us, settled, tau=2.5 if len(self.starts) < 3 else 1.2)

    found = margin.search("tt", threshold_runner(-11.7))
    simulator = Simulator()
    confirmed = margin.confirm(simulator, found)
    assert [decision.power for decision, _ in confirmed] == [-11.5, -11.75]
    assert all(rounds[-1].settled for _, rounds in confirmed)
    assert [rounds[-1].holds for _, rounds in confirmed] == [True, False]
    assert len(simulator.starts) <= 2 * margin.CONFIRM_ROUNDS


def fake_signoff(tmp_path, body):
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


@pytest.mark.parametrize("body", ["echo 'margin tt: vout_v=1.2'\nexit 1\n", "echo 'vout_v = garbage'\nexit 0\n"])
def test_simulator_fails_on_a_bad_run(tmp_path, body):
    simulator = margin.Simulator(1, fake_signoff(tmp_path, body), tmp_path / "out")
    with pytest.raises(margin.MarginError):
        simulator.run("tt", -11.0)
    assert simulator.failed.is_set()
    with pytest.raises(margin.MarginError, match="earlier failure"):
        simulator.run("tt", -11.25)


def test_record_states_each_margin_and_the_worst():
    searches = [margin.search(corner, threshold_runner(threshold)) for corner, threshold in
                (("tt", -11.7), ("ss_cold", -10.9), ("ff_hot", -12.4))]
    held = searches[0].runs[-1]
    check = margin.Run("tt", held.power, 1.08, 4, 1.08, 0.1, True, 1, 1, 5.0)
    text, agreed = margin.record(searches, [(held, [check])], "", "2026-01-01", 2)
    print(text)
    assert agreed
    assert "The least margin is 0.75 dB, at ss_cold." in text
    assert "   * - ff_hot\n     - -12.250\n" in text
    text, agreed = margin.record(searches, [], "tt at -11.750 dBm: not settled", "2026-01-01", 2)
    assert not agreed and "not settled" in text


FAKE_SIGNOFF = """#!/usr/bin/env python3
import math, sys
from pathlib import Path
sys.path.insert(0, {tests!r})
from test_margin import write_run

arguments = sys.argv[1:]
corner = arguments[arguments.index("--corner") + 1]
settings = dict(arguments[index + 1].split("=") for index, word in enumerate(arguments) if word == "--at")
power = float(settings["pav_dbm"])
start = float(settings.get("start_v", 1.0))
time_us = float(settings.get("run_time", "2u")[:-1])
settled = 1.0 + 0.6 * (power - {threshold})
at = [settled + (start - settled) * math.exp(-t / 1.2) for t in (time_us - 1, time_us)]
write_run(arguments[arguments.index("--out") + 1], at[0], at[1], power)
print(f"margin {{corner}}: done")
"""


def test_whole_search_with_a_fake_signoff(tmp_path, monkeypatch):
    script = fake_signoff(tmp_path, "")
    Path(script).write_text(FAKE_SIGNOFF.format(tests=str(ROOT / "tests"), threshold=-11.6))
    monkeypatch.setenv("SIGNOFF", script)
    record = tmp_path / "margin.rst"
    with pytest.raises(SystemExit) as stop:
        margin.main(["--jobs", "2", "--out", str(tmp_path / "runs"), "--record", str(record)])
    assert stop.value.code == 0
    text = record.read_text()
    assert "The least margin is 1.50 dB, at tt." in text
    assert "Every settled run agreed with its decision run." in text
