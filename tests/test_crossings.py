"""Crossing run records."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

PERIOD = 1 / 2.45e9
POINTS = 32

CLAMP_LOG = """$ signoff sim tools/crossings.toml clamp_idle --corner ss_hot --at temp=70 -j 1 --out build/crossings/x
clamp_idle ss_hot temp=70.0: clamp_a=5.0742e-08, clamp_na=50.742, clamp_settle_na=-0.02734
row clamp_idle, met on the schematic: 50.74166 nA (at most 100) at ss_hot temp=70.0
Not a sign-off. Schematic of clamp_amp, clamp_stack; runs in build/crossings/x/spec
exit status 0
"""

OVERDRIVE_ROWS = ["vout_overdrive"]


def keep(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def window(start, vout):
    """200 carrier cycles from start with a steady VOUT, as rf_windows.inc writes them."""
    t = start + np.arange(200 * POINTS) * PERIOD / POINTS
    source = 0.2 * np.sin(2 * np.pi * t / PERIOD)
    columns = {"t": t, "vout": np.full_like(t, vout), "vrf": source / 2, "isrc": source / 100, "vsrc": source,
               "iload": np.zeros_like(t), "vpg": np.full_like(t, 1.8), "vpgv": np.full_like(t, vout),
               "vddt": np.full_like(t, 1.8)}
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values()))
    return " ".join(columns) + "\n" + rows + "\n"


def rf_folder(tmp_path, prev_v, last_v, drift_mv, cpu="300.00"):
    """One overdrive run folder ending 6 us into the run."""
    folder = tmp_path / "overdrive_fs_cold" / "spec" / "overdrive" / "fs_cold_temp_0.0"
    folder.mkdir(parents=True)
    (folder / "rf_prev.txt").write_text(window(5e-6 - 200 * PERIOD, prev_v))
    (folder / "rf_last.txt").write_text(window(6e-6 - 200 * PERIOD, last_v))
    (folder / "rf_source.txt").write_text("emf_peak 0.2\n")
    (folder / "run.log").write_text(f"iclamp_ua = 1.4e+02\nCPU time of this run: {cpu} s\n")
    figures = f"vout_drift_mv = {drift_mv}\n"
    if abs(drift_mv) <= 1:
        figures += f"vout_v = {last_v}\n"
    (folder / "post.log").write_text(figures)
    return folder


def overdrive_log(rows, status=0):
    return (0, "signoff sim tools/crossings.toml overdrive --corner fs_cold", rows.splitlines()) if status == 0 \
        else (status, "signoff sim tools/crossings.toml overdrive --corner fs_cold", rows.splitlines())


def test_known_log_gives_its_figures_and_verdict(tmp_path):
    print("reading a kept clamp_idle log")
    kept = crossings.read_log(keep(tmp_path, CLAMP_LOG))
    assert kept[0] == 0 and kept[1].startswith("signoff sim")
    result = crossings.judge(crossings.Run("clamp_idle", "ss_hot"), kept, ["clamp_idle"])
    assert result.verdict == "met"
    assert result.figures == [("ss_hot temp=70.0", "clamp_a=5.0742e-08, clamp_na=50.742, clamp_settle_na=-0.02734")]
    assert result.rows == [("clamp_idle", "met",
                            "met on the schematic: 50.74166 nA (at most 100) at ss_hot temp=70.0")]


PGDET_LOG = """$ signoff sim tools/crossings.toml pgdet --corner ss_hot --samples 3 -j 1 --out build/crossings/pgdet_ss_hot
pgdet ss_hot vdd=1.62 mismatch: rise_v=0.99322..0.99682(sigma 0.00164), hyst_v=0.050618..0.051547(sigma 0.0004)
pgdet ss_hot vdd=1.98 mismatch: rise_v=0.99322..0.99682(sigma 0.00164), hyst_v=0.050618..0.051547(sigma 0.0004)
row pg_rise, met on the schematic: 0.9932174 V (at least 0.94, at most 1.06) at ss_hot vdd=1.98 sample 1
row pg_hysteresis, met on the schematic: 0.0506181 V (at least 0.03) at ss_hot vdd=1.62 sample 1
row pg_startup, met on the schematic: 1 (at least 1) at ss_hot vdd=1.62 sample 1
row pg_low_after_step, met on the schematic: 1 (at least 1) at ss_hot vdd=1.62 sample 1
row pg_decision, met on the schematic: 0.667 us (at least 0, at most 1) at ss_hot vdd=1.62 sample 3
row pg_tap_tracking, met on the schematic: 3.090615 % (at most 10) at ss_hot vdd=1.62 sample 3
Not a sign-off. Schematic of pg_divider, pg_bias, pg_comparator, level_shifter, pg_buffer
exit status 0
"""


def test_pgdet_case_gives_every_row(tmp_path):
    print("reading a pgdet log with six rows and two VDDT ends")
    kept = crossings.read_log(keep(tmp_path, PGDET_LOG))
    rows = ["pg_rise", "pg_hysteresis", "pg_startup", "pg_low_after_step", "pg_decision", "pg_tap_tracking"]
    result = crossings.judge(crossings.Run("pgdet", "ss_hot"), kept, rows)
    assert result.verdict == "met" and not result.note
    assert [row[0] for row in result.rows] == rows
    assert [where for where, _ in result.figures] == ["ss_hot vdd=1.62 mismatch", "ss_hot vdd=1.98 mismatch"]
    assert "rise_v=0.99322..0.99682" in result.figures[0][1]


def test_missed_row_is_missed(tmp_path):
    text = CLAMP_LOG.replace("row clamp_idle, met on the schematic: 50.74166 nA",
                             "row clamp_idle, missed on the schematic: 150.7 nA").replace("status 0", "status 1")
    result = crossings.judge(crossings.Run("clamp_idle", "ss_hot"), crossings.read_log(keep(tmp_path, text)),
                             ["clamp_idle"])
    assert result.verdict == "missed"


@pytest.mark.parametrize("text", [
    CLAMP_LOG.replace("row clamp_idle, met on the schematic: 50.74166 nA (at most 100) at ss_hot temp=70.0",
                      "row clamp_idle, not measured: 1 of 1 runs gave no value"),
    CLAMP_LOG.replace("row clamp_idle, met on the schematic: 50.74166 nA (at most 100) at ss_hot temp=70.0\n", ""),
    CLAMP_LOG.replace("exit status 0", "exit status 2"),
])
def test_unmeasured_absent_or_crashed_run_fails(tmp_path, text):
    result = crossings.judge(crossings.Run("clamp_idle", "ss_hot"), crossings.read_log(keep(tmp_path, text)),
                             ["clamp_idle"])
    print(f"verdict {result.verdict}: {result.note}")
    assert result.verdict == "failed"


@pytest.mark.parametrize("text", ["", "garbage\n", CLAMP_LOG.replace("exit status 0\n", ""),
                                  CLAMP_LOG.replace("exit status 0", "exit status zero")])
def test_garbled_log_is_refused(tmp_path, text):
    with pytest.raises(crossings.CrossingError, match="finished run"):
        crossings.read_log(keep(tmp_path, text))


def test_missing_log_is_not_run_yet(tmp_path):
    assert crossings.read_log(tmp_path / "absent.log") is None
    assert crossings.judge(crossings.Run("turnon", "ff_cold"), None, ["turnon_peak"]).verdict == "not run yet"


def test_garbled_log_fails_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "tools").mkdir()
    (tmp_path / "tools" / "only.toml").write_text(
        '[[spec]]\nname = "clamp_idle"\nfigure = "clamp_idle.clamp_na"\nmax = 100\n')
    out = Path("out")
    (tmp_path / out).mkdir()
    (tmp_path / out / "clamp_idle_ss_hot.log").write_text("$ signoff sim\nclamp_idle ss_hot: clamp_na=5\n")
    found = crossings.results(Path("tools/only.toml"), [crossings.Run("clamp_idle", "ss_hot")], out)
    assert found[0].verdict == "failed" and "finished run" in found[0].note


@pytest.mark.parametrize("pair, expected", [
    (("met", "missed"), "missed"),
    (("not settled", "met"), "not settled"),
    (("missed", "failed"), "failed"),
    (("not settled", "missed"), "missed"),
])
def test_worst_verdict_in_both_orders(pair, expected):
    assert crossings.worst(pair) == expected
    assert crossings.worst(reversed(pair)) == expected


@pytest.mark.parametrize("verdicts", [[], ["met", "fine"]])
def test_worst_refuses_nothing_or_an_unknown_verdict(verdicts):
    with pytest.raises(crossings.CrossingError):
        crossings.worst(verdicts)


def test_settled_rf_run_is_met(tmp_path):
    folder = rf_folder(tmp_path, 1.8301, 1.8305, 0.4)
    rows = "overdrive fs_cold temp=0.0: vout_v=1.8305, vout_drift_mv=0.4\n" \
           "row vout_overdrive, met on the schematic: 1.8305 V (at most 1.95) at fs_cold temp=0.0"
    result = crossings.judge(crossings.Run("overdrive", "fs_cold"), overdrive_log(rows), OVERDRIVE_ROWS, [folder])
    assert result.verdict == "met"
    assert result.cpu_min == pytest.approx(5.0) and result.cpu_unread == 0


def test_run_without_cpu_time_is_counted_as_unread(tmp_path):
    folder = rf_folder(tmp_path, 1.83, 1.83, 0.0)
    (folder / "run.log").write_text("iclamp_ua = 1.4e+02\n")
    assert crossings.cpu_minutes([folder]) == (0.0, 1)


@pytest.mark.parametrize("last_v, drift_mv, row, expected", [
    (1.8044, 3.2, "not measured: 1 of 1 runs gave no value", "not settled"),
    (1.96, 30.0, "missed on the schematic: 1.96 V (at most 1.95) at fs_cold temp=0.0", "missed"),
])
def test_unsettled_rf_run_is_never_met(tmp_path, last_v, drift_mv, row, expected):
    folder = rf_folder(tmp_path, last_v - drift_mv * 1e-3, last_v, drift_mv)
    rows = f"overdrive fs_cold temp=0.0: vout_drift_mv={drift_mv}\nrow vout_overdrive, {row}"
    result = crossings.judge(crossings.Run("overdrive", "fs_cold"), overdrive_log(rows, 1), OVERDRIVE_ROWS,
                             [folder])
    print(f"verdict {result.verdict}: {result.note}")
    assert result.verdict == expected
    assert f"VOUT {last_v:.4f} V" in result.note and f"{drift_mv:+.3f} mV" in result.note


def test_rf_run_without_windows_fails(tmp_path):
    folder = rf_folder(tmp_path, 1.80, 1.81, 3.0)
    (folder / "rf_last.txt").write_text("t vout\n1 nan\n")
    rows = "row vout_overdrive, not measured: 1 of 1 runs gave no value"
    with pytest.raises(crossings.CrossingError):
        crossings.judge(crossings.Run("overdrive", "fs_cold"), overdrive_log(rows, 1), OVERDRIVE_ROWS, [folder])


STATES = """* Settled RF states
.param harvest_vout={vdd < 1.710 ? 1.7644 : (vdd < 1.890 ? 1.7600 : 1.7433)}
.param harvest_gate={vdd < 1.710 ? 0.3648 : (vdd < 1.890 ? 0.3682 : 0.3083)}
.param field_vout={1.7644}
"""


@pytest.mark.parametrize("vdd, expected", [(1.62, 1.7644), (1.8, 1.7600), (1.98, 1.7433)])
def test_state_is_picked_by_vddt(vdd, expected):
    states = crossings.read_states(STATES)
    assert crossings.state_value(states["harvest_vout"], vdd) == expected
    assert crossings.state_value(states["field_vout"], vdd) == 1.7644


@pytest.mark.parametrize("text", ["* nothing\n", ".param harvest_vout=1.7\n"])
def test_garbled_states_are_refused(text):
    with pytest.raises(crossings.CrossingError):
        crossings.read_states(text)


def test_garbled_state_expression_is_refused():
    with pytest.raises(crossings.CrossingError):
        crossings.state_value("vdd < 1.7 ? high : low", 1.8)


CORNERS = {
    "tt": {"vdd": 1.8, "temp": 25},
    "ss_cold": {"vdd": 1.62, "temp": 0},
    "ff_hot": {"vdd": 1.98, "temp": 70},
}


@pytest.mark.parametrize("corner, expected", [
    ({"vdd": 1.8, "temp": 0}, "ss_cold"),
    ({"vdd": 1.8, "temp": 70}, "ff_hot"),
    ({"vdd": 1.62, "temp": 30}, "tt"),
])
def test_nearest_locked_corner_in_both_orders(monkeypatch, corner, expected):
    assert crossings.nearest_locked(corner, CORNERS) == expected
    monkeypatch.setattr(crossings, "LOCKED_CORNERS", tuple(reversed(crossings.LOCKED_CORNERS)))
    assert crossings.nearest_locked(corner, CORNERS) == expected


def test_rf_start_comes_from_the_nearest_locked_state():
    corners = dict(CORNERS, fs_cold={"vdd": 1.8, "temp": 0})
    words = crossings.rf_start("harvest", "fs_cold", corners, crossings.read_states(STATES))
    assert words == ("--at", "presettle=1", "--at", "settle_v=1.7644", "--at", "settle_gate=0.3648")


def test_plan_covers_every_crossing_and_selects_groups():
    config = crossings.load_config(crossings.CROSSING_CONFIG)
    plan = crossings.crossing_plan(config, crossings.read_states((ROOT / crossings.STATES).read_text()))
    assert len(plan) == 7 * 5 + 2 * 2
    block = crossings.select(plan, ["block"])
    assert {run.bench for run in block} == set(crossings.BLOCK_BENCHES)
    assert {run.corner for run in block} == set(crossings.RANGE_CORNERS)
    assert {run.corner for run in crossings.select(plan, ["harvest"])} == set(crossings.CHAIN_CLAMP_CORNERS)
    with pytest.raises(crossings.CrossingError):
        crossings.select(plan, ["chain"])


def test_every_block_bench_has_a_binding_row():
    config = crossings.load_config(crossings.CROSSING_CONFIG)
    for bench in crossings.BLOCK_BENCHES + crossings.RF_BENCHES:
        assert crossings.bench_rows(config, bench), bench
    assert not math.isnan(crossings.corner_table(config)["sf_hot"]["temp"])


@pytest.mark.parametrize("text, expected", [
    ("met on the schematic: 1.906374 V (at most 1.98) at ff_cold", "1.906 V"),
    ("missed on the schematic: 5325.836 nA (at most 400) at ff_hot; 3 values from 103.63 to 5325.8", "5326 nA"),
    ("met on the schematic: 0 (at most 1) at ss_hot", "0"),
    ("not measured: 1 of 1 runs gave no value", ""),
])
def test_row_figure_gives_the_worst_value_and_unit(text, expected):
    assert crossings.row_figure(text) == expected


def test_row_summary_marks_runs_not_made():
    config = {"corner": [], "spec": [{"name": "fallback_vout", "figure": "fallback.fallback_v"}]}
    kept = (0, "signoff sim", ["row fallback_vout, met on the schematic: 1.055 V (at least 1) at ss_hot"])
    found = [crossings.judge(crossings.Run("fallback", "ss_hot"), kept, ["fallback_vout"]),
             crossings.judge(crossings.Run("fallback", "ff_cold"), None, ["fallback_vout"])]
    assert crossings.row_summary(config, found, ["fallback"], ["ss_hot", "ff_cold"]) == [
        ("fallback_vout", "1.055 V, met", "not run yet")]
