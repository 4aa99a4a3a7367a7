"""RF bench figures."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from overt import rf

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY
Z0 = 50.0
END = 8e-6
STEP = 8e-12
HEADER = "t vout vrf isrc vsrc iload vpg vpgv vddt"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def times(end, cycles=200, step=STEP):
    count = round(cycles * PERIOD / step)
    return np.linspace(end - cycles * PERIOD, end, count + 1)


def tone(t, phasor, harmonic=1):
    return np.real(phasor * np.exp(1j * harmonic * OMEGA * t))


def wave_s11(impedance):
    current = 1 / (Z0 + impedance)
    voltage = impedance * current
    incident = (voltage + Z0 * current) / (2 * math.sqrt(Z0))
    reflected = (voltage - Z0 * current) / (2 * math.sqrt(Z0))
    return reflected / incident


def make_windows(impedance=30 + 20j, emf=0.2, vout=1.2, drift=0.0, vddt=1.8, step=STEP, last_cycles=200):
    """Tables of a run that settled, with PG and PGV low at the start and high at the end."""
    windows = {}
    ends = {"start": 200 * PERIOD, "prev": END - 1e-6, "last": END}
    for window, end in ends.items():
        t = times(end, cycles=last_cycles if window == "last" else 200, step=step)
        current = emf / (Z0 + impedance)
        level = {"start": 0.3 * t / t[-1], "prev": vout - drift + 0 * t, "last": vout + 0 * t}[window]
        high = window != "start"
        windows[window] = {
            "t": t,
            "vout": level,
            "vrf": tone(t, impedance * current),
            "isrc": tone(t, current),
            "vsrc": tone(t, emf),
            "iload": np.full_like(t, 5e-6),
            "vpg": np.full_like(t, vddt if high else 0.0),
            "vpgv": level if high else 0.05 * level,
            "vddt": np.full_like(t, vddt),
        }
    return windows


def write_windows(folder, windows):
    folder.mkdir(parents=True, exist_ok=True)
    for window, table in windows.items():
        columns = np.column_stack([table[name] for name in HEADER.split()])
        np.savetxt(folder / f"rf_{window}.txt", columns, fmt="% .8e", header=HEADER, comments="")
    return folder


def run(bench, folder=None, env=None):
    command = [sys.executable, "-m", "overt.rf", bench] + ([str(folder)] if folder else [])
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line):
            figures[match[1]] = float(match[2])
        else:
            assert "=" not in line, f"a progress line holds '=': {line}"
    return result, figures


def run_ok(bench, windows, tmp_path):
    result, figures = run(bench, write_windows(tmp_path / "run", windows))
    assert result.returncode == 0, result.stderr
    return figures


# Fundamental and mean


def test_fundamental_of_a_known_tone():
    t = times(END)
    phasor = 0.3 * cmath.exp(1j * math.radians(40))
    x = 1.0 + tone(t, phasor) + tone(t, 0.1, 3) + tone(t, -0.05j, 2)
    assert abs(rf.fundamental(t, x) - phasor) < 1e-5


def test_fundamental_over_a_window_of_partial_cycles():
    t = times(END, cycles=200.37)
    phasor = 0.2 * cmath.exp(-1j * math.radians(120))
    assert abs(rf.fundamental(t, 0.5 + tone(t, phasor)) - phasor) < 1e-5


def test_time_mean_weights_by_time():
    assert rf.time_mean(np.array([0.0, 1.0, 3.0]), np.array([0.0, 1.0, 3.0])) == pytest.approx(1.5)


# Input match


@pytest.mark.parametrize(
    "impedance, expected",
    [(100, 1 / 3), (25, -1 / 3), (30 + 20j, wave_s11(30 + 20j)), (25 - 30j, wave_s11(25 - 30j))],
)
def test_reflection_of_known_loads(impedance, expected):
    t = times(END)
    current = 0.2 / (Z0 + impedance)
    voltage = rf.fundamental(t, 0.1 + tone(t, impedance * current))
    s11 = rf.reflection(voltage, rf.fundamental(t, tone(t, current)))
    assert abs(s11 - expected) < 1e-5


def test_s11_of_100_ohm_in_db():
    assert rf.decibels(rf.reflection(100.0, 1.0)) == pytest.approx(-9.5424, abs=1e-3)


def test_source_check_accepts_a_consistent_port():
    current = 0.2 / (Z0 + 30 + 20j)
    rf.check_source(0.2, (30 + 20j) * current, current)


@pytest.mark.parametrize("scale", [-1, 2])
def test_source_check_rejects_a_wrong_current(scale):
    current = 0.2 / (Z0 + 30 + 20j)
    with pytest.raises(rf.RfError, match="isrc"):
        rf.check_source(0.2, (30 + 20j) * current, scale * current)


# Power


@pytest.mark.parametrize("emf, expected", [(0.2, -10.0), (0.2j, -10.0), (0.4, -3.9794)])
def test_available_power(emf, expected):
    assert rf.dbm(rf.available_power(emf)) == pytest.approx(expected, abs=1e-3)


def test_conversion_efficiency():
    assert rf.conversion_efficiency(5e-6, 100e-6) == pytest.approx(5.0)


# Drift and power-good


@pytest.mark.parametrize(
    "last, prev, expected, settled",
    [(1.2, 1.198, 2e-3, False), (1.198, 1.2, -2e-3, False), (1.2, 1.1995, 5e-4, True), (1.1995, 1.2, -5e-4, True)],
)
def test_drift_in_both_directions(last, prev, expected, settled):
    t = times(END)
    vout_drift = rf.drift((t, last + 0 * t), (t - 1e-6, prev + 0 * t))
    assert vout_drift == pytest.approx(expected, abs=1e-9)
    assert rf.settled(vout_drift) is settled


def pg_levels(start=0.0, last=1.8, reference=1.8, vout=0.9):
    count = 1000
    return (np.full(count, start), np.full(count, reference), np.full(count, vout), np.full(count, last),
            np.full(count, reference))


def test_pg_rise_is_seen():
    assert rf.pg_rose(*pg_levels(), 0.0)


def early_rise(vout_at_edge):
    """PG rising in the middle of the first window, with VOUT ramping from 0.90 to 1.00 V."""
    start, reference, vout, last, last_reference = pg_levels()
    vout = np.linspace(0.90, 1.00, start.size)
    edge = int(np.searchsorted(vout, vout_at_edge))
    start[edge:] = 1.8
    return start, reference, vout, last, last_reference


def test_pg_rise_inside_the_first_window_is_seen():
    assert rf.pg_rose(*early_rise(0.96), 0.0)


def test_pg_rise_below_the_lowest_threshold_is_refused():
    assert not rf.pg_rose(*early_rise(0.92), 0.0)


@pytest.mark.parametrize(
    "levels, vout_drift",
    [
        (pg_levels(start=1.8, last=0.0), 0.0),
        (pg_levels(start=1.8, last=1.8), 0.0),
        (pg_levels(start=0.0, last=0.0), 0.0),
        (pg_levels(), 2e-3),
        (pg_levels(), -2e-3),
        (pg_levels(start=0.0, last=1e-3, reference=0.0), 0.0),
    ],
    ids=["swapped", "always_high", "always_low", "rising_drift", "falling_drift", "no_supply"],
)
def test_pg_rise_is_refused(levels, vout_drift):
    assert not rf.pg_rose(*levels, vout_drift)


@pytest.mark.parametrize("index", [0, -1])
@pytest.mark.parametrize("window", ["start", "last"])
def test_pg_glitch_at_either_end_is_refused(window, index):
    start, start_reference, start_vout, last, last_reference = pg_levels()
    if window == "start":
        start[index] = 0.2
    else:
        last[index] = 1.6
    assert not rf.pg_rose(start, start_reference, start_vout, last, last_reference, 0.0)


# Whole benches


def test_harvest_figures(tmp_path):
    figures = run_ok("harvest", make_windows(), tmp_path)
    assert figures["pav_dbm"] == pytest.approx(-10.0, abs=0.005)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vout_drift_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(wave_s11(30 + 20j))), abs=0.01)
    assert figures["pg_ok"] == 1
    assert "pgv_ok" not in figures and "pce_pct" not in figures


def test_harvest_s11_of_100_ohm(tmp_path):
    figures = run_ok("harvest", make_windows(impedance=100), tmp_path)
    assert figures["s11_db"] == pytest.approx(-9.542, abs=0.01)


def test_harvest_refuses_a_reversed_source_current(tmp_path):
    windows = make_windows()
    for table in windows.values():
        table["isrc"] = -table["isrc"]
    result, figures = run("harvest", write_windows(tmp_path / "run", windows))
    assert result.returncode != 0
    assert "isrc" in result.stderr


@pytest.mark.parametrize("vout_drift", [2e-3, -2e-3])
def test_unsettled_vout_gives_no_vout(tmp_path, vout_drift):
    figures = run_ok("harvest", make_windows(drift=vout_drift), tmp_path)
    assert "vout_v" not in figures
    assert figures["vout_drift_mv"] == pytest.approx(vout_drift * 1e3, abs=1e-3)
    assert figures["pg_ok"] == 0


def test_settled_vout_is_given(tmp_path):
    figures = run_ok("harvest", make_windows(drift=0.5e-3), tmp_path)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vout_drift_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["pg_ok"] == 1


def test_harvest_with_swapped_pg_edges(tmp_path):
    windows = make_windows()
    windows["start"]["vpg"], windows["last"]["vpg"] = windows["last"]["vpg"].copy(), windows["start"]["vpg"].copy()
    figures = run_ok("harvest", windows, tmp_path)
    assert figures["pg_ok"] == 0


def test_field_figures(tmp_path):
    figures = run_ok("field", make_windows(vddt=0.0), tmp_path)
    assert figures["pgv_ok"] == 1
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert "pg_ok" not in figures and "s11_db" not in figures


def test_field_with_swapped_pgv_edges(tmp_path):
    windows = make_windows(vddt=0.0)
    windows["start"]["vpgv"] = 0.3 + 0 * windows["start"]["t"]
    windows["last"]["vpgv"] = 0 * windows["last"]["t"]
    figures = run_ok("field", windows, tmp_path)
    assert figures["pgv_ok"] == 0


def test_pce_of_a_known_load(tmp_path):
    windows = make_windows()
    for window in ("prev", "last"):
        t = windows[window]["t"]
        windows[window]["vout"] = 1.0 + tone(t, 0.1)
        windows[window]["iload"] = 5e-6 * (1 + tone(t, 0.5))
    figures = run_ok("pce", windows, tmp_path)
    assert figures["pout_uw"] == pytest.approx(5.125, abs=1e-3)
    assert figures["pce_pct"] == pytest.approx(5.125, abs=1e-3)
    assert figures["vout_v"] == pytest.approx(1.0, abs=1e-5)


def test_pce_is_withheld_while_vout_drifts(tmp_path):
    figures = run_ok("pce", make_windows(drift=2e-3), tmp_path)
    assert figures["pout_uw"] == pytest.approx(6.0, abs=1e-3)
    assert "pce_pct" not in figures


@pytest.mark.parametrize("bench", ["overdrive", "sensitivity"])
def test_dc_benches(tmp_path, bench):
    figures = run_ok(bench, make_windows(emf=0.2 * 10 ** (15 / 20), vout=1.5), tmp_path)
    assert figures["pav_dbm"] == pytest.approx(5.0, abs=0.005)
    assert figures["vout_v"] == pytest.approx(1.5, abs=1e-6)
    assert set(figures) == {"pav_dbm", "vout_v", "vout_drift_mv"}


def test_folder_from_signoff_dir(tmp_path):
    folder = write_windows(tmp_path / "run", make_windows())
    result, figures = run("harvest", env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert figures["pg_ok"] == 1


# Broken tables


def drop_column(folder):
    path = folder / "rf_last.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")


def shorten_row(folder):
    path = folder / "rf_prev.txt"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def garble_value(folder):
    path = folder / "rf_start.txt"
    lines = path.read_text().splitlines()
    words = lines[700].split()
    words[1] = "1.2e-0x"
    lines[700] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def remove_file(folder):
    (folder / "rf_prev.txt").unlink()


def wrong_length(cycles):
    def change(folder):
        write_windows(folder, make_windows(last_cycles=cycles))

    return change


def coarse_step(folder):
    write_windows(folder, make_windows(step=PERIOD / 20))


def uneven_step(folder):
    windows = make_windows()
    windows["last"]["t"][5000:] += 3e-12
    write_windows(folder, windows)


def misplaced_prev(folder):
    windows = make_windows()
    windows["prev"]["t"] += 0.5e-6
    write_windows(folder, windows)


@pytest.mark.parametrize(
    "damage",
    [drop_column, shorten_row, garble_value, remove_file, wrong_length(190), wrong_length(201), coarse_step, uneven_step, misplaced_prev],
    ids=["missing_column", "short_row", "garbled_value", "missing_file", "190_cycles", "201_cycles", "coarse_step", "uneven_step", "misplaced_prev"],
)
def test_broken_tables_fail(tmp_path, damage):
    folder = write_windows(tmp_path / "run", make_windows())
    damage(folder)
    result, figures = run("harvest", folder)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not figures


def test_silent_source_fails(tmp_path):
    result, figures = run("pce", write_windows(tmp_path / "run", make_windows(emf=0.0)))
    assert result.returncode != 0
    assert "silent" in result.stderr
    assert not figures


def test_missing_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert run("harvest", env=environment)[0].returncode != 0
    assert run("harvest", tmp_path / "absent")[0].returncode != 0
