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
RUN_STEP = 1e-9
VREF = 0.4
HEADER = "t vout vrf isrc vsrc iload vpg vpgv vddt"
RUN_HEADER = "t vout tap vref vpgb vpg vpgv vddt"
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


def make_run(vout=1.2, vddt=1.8, rise=3e-6, decision=None, jump=0.02, offset=0.0, end=END, step=RUN_STEP):
    """Rise table: VOUT climbs from 0.9 V, the tap follows it through the divider's time constant,
    PGB_V falls at the decision, which moves the tap up by jump, and PG and PGV rise at rise.

    The tap less VREF at the decision is offset. By default the decision is 100 ns ahead of the rise.
    """
    t = np.arange(round(end / step) + 1) * step
    decision = rise - 100e-9 if decision is None else decision
    level = vout - (vout - 0.9) * np.exp(-t / 1.5e-6)
    tap = 0.4 * level - 0.4 * (vout - 0.9) * np.exp(-t / 1.2e-6)

    # Shift the tap so that it meets VREF plus offset exactly at the decision
    ahead = np.flatnonzero(t <= decision)[-1]
    tap = tap - tap[ahead] + VREF + offset
    tap[ahead + 1:] += jump
    high = t >= rise
    return {
        "t": t,
        "vout": level,
        "tap": tap,
        "vref": np.full_like(t, VREF),
        "vpgb": np.where(t > decision, 0.0, level),
        "vpg": np.where(high, vddt, 0.0),
        "vpgv": np.where(high, level, 0.0),
        "vddt": np.full_like(t, vddt),
    }


def make_windows(impedance=30 + 20j, emf=0.2, vout=1.2, drift=0.0, vddt=1.8, step=STEP, last_cycles=200, ripple=0.0, **run):
    """Tables of a run that settled, with PG and PGV low at the start and high at the end."""
    windows = {}
    ends = {"prev": END - 1e-6, "last": END}
    for window, end in ends.items():
        t = times(end, cycles=last_cycles if window == "last" else 200, step=step)
        current = emf / (Z0 + impedance)
        level = (vout - drift if window == "prev" else vout) + tone(t, ripple / 2 * 1j, 1)
        windows[window] = {
            "t": t,
            "vout": level,
            "vrf": tone(t, impedance * current),
            "isrc": tone(t, current),
            "vsrc": tone(t, emf),
            "iload": np.full_like(t, 5e-6),
            "vpg": np.full_like(t, vddt),
            "vpgv": level,
            "vddt": np.full_like(t, vddt),
        }
    windows["run"] = make_run(vout=vout, vddt=vddt, **run)
    windows["emf_set"] = emf
    return windows


def write_windows(folder, windows):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / rf.SOURCE_FILE).write_text(f"emf_peak {windows['emf_set']:.9g}\n")
    for window, table in windows.items():
        if window == "emf_set":
            continue
        header = RUN_HEADER if window == "run" else HEADER
        name = "rf_rise.txt" if window == "run" else f"rf_{window}.txt"
        columns = np.column_stack([table[name] for name in header.split()])
        np.savetxt(folder / name, columns, fmt="% .8e", header=header, comments="")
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


def test_fundamental_at_32_points_a_cycle_with_harmonics():
    t = times(END, step=PERIOD / 32)
    x = tone(t, 0.3 - 0.1j) + tone(t, 0.2j, 2) + tone(t, 0.05, 7)
    assert rf.fundamental(t, x) == pytest.approx(0.3 - 0.1j, abs=1e-9)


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


def pg_ok(vout_drift=0.0, **run):
    return rf.pg_rose(make_run(**run), make_windows()["last"], "vpg", "vddt", vout_drift)


def test_late_rise_with_the_tap_at_vref_passes():
    assert pg_ok(rise=3e-6)


@pytest.mark.parametrize("offset, expected", [(-7e-3, True), (-9e-3, False), (7e-3, True), (-30e-3, False)])
def test_tap_is_held_to_the_offset_budget(offset, expected):
    assert pg_ok(rise=3e-6, offset=offset) is expected


def test_tap_is_read_ahead_of_the_hysteresis_jump():
    run = make_run(rise=3e-6, offset=-15e-3, jump=0.02)
    rise = rf.first_rise(run, "vpg", "vddt")

    # Read at the rise itself, the tap would pass
    assert run["tap"][rise] - VREF > 0
    assert rf.tap_margin(run, rise) == pytest.approx(-15e-3, abs=1e-6)
    assert not pg_ok(rise=3e-6, offset=-15e-3, jump=0.02)


def test_early_latch_fails():
    run = make_run(rise=0.1e-6, offset=0.0)

    # Place the tap where the divider leaves it at 0.1 us, about 35 mV short of VREF
    run["tap"] = 0.4 * run["vout"] - 0.4 * 0.3 * np.exp(-run["t"] / 1.2e-6)
    rise = rf.first_rise(run, "vpg", "vddt")
    assert run["t"][rise] == pytest.approx(0.1e-6)
    assert rf.tap_margin(run, rise) < -0.03
    assert not rf.pg_rose(run, make_windows()["last"], "vpg", "vddt", 0.0)


def test_shifter_latch_without_a_decision_reads_the_tap_at_the_rise():
    run = make_run(rise=0.1e-6, decision=7e-6)
    rise = rf.first_rise(run, "vpg", "vddt")
    assert rf.decision_index(run, rise) == rise
    assert not rf.pg_rose(run, make_windows()["last"], "vpg", "vddt", 0.0)


def test_rise_and_decision_times():
    run = make_run(rise=2.5e-6, decision=2.2e-6)
    rise = rf.first_rise(run, "vpg", "vddt")
    assert run["t"][rise] == pytest.approx(2.5e-6)
    assert run["t"][rf.decision_index(run, rise)] == pytest.approx(2.2e-6)


def test_pg_high_from_the_start_fails():
    run = make_run(rise=3e-6)
    run["vpg"][:] = 1.8
    assert not rf.pg_rose(run, make_windows()["last"], "vpg", "vddt", 0.0)


def test_pg_that_never_rose_fails():
    run = make_run(rise=3e-6)
    run["vpg"][:] = 0.0
    assert rf.first_rise(run, "vpg", "vddt") is None
    assert not rf.pg_rose(run, make_windows()["last"], "vpg", "vddt", 0.0)


@pytest.mark.parametrize("held, expected", [(140e-9, False), (160e-9, True)])
def test_pg_must_be_seen_high_after_its_rise(held, expected):
    assert pg_ok(rise=3e-6, end=3e-6 + held) is expected


def test_pg_that_drops_after_its_rise_fails():
    run = make_run(rise=3e-6)
    run["vpg"][5000:5100] = 0.0
    assert not rf.pg_rose(run, make_windows()["last"], "vpg", "vddt", 0.0)


@pytest.mark.parametrize("vout_drift", [2e-3, -2e-3])
def test_pg_with_drifting_vout_fails(vout_drift):
    assert not pg_ok(vout_drift=vout_drift, rise=3e-6)


@pytest.mark.parametrize("index", [0, -1])
def test_pg_glitch_in_the_last_window_fails(index):
    last = make_windows()["last"]
    last["vpg"][index] = 1.6
    assert not rf.pg_rose(make_run(rise=3e-6), last, "vpg", "vddt", 0.0)


def test_pg_without_a_supply_fails():
    last = make_windows(vddt=0.0)["last"]
    last["vpg"][:] = 1e-3
    assert not rf.pg_rose(make_run(rise=3e-6, vddt=0.0), last, "vpg", "vddt", 0.0)


# Ripple


@pytest.mark.parametrize("amplitude", [0.5e-3, 12.5e-3])
def test_ripple_of_a_known_tone(amplitude):
    t = times(END)
    vout = 1.2 + tone(t, amplitude * 1j) + np.linspace(0, 1e-5, t.size)
    assert rf.ripple(vout) == pytest.approx(2 * amplitude, abs=2e-5)


# Whole benches


def test_harvest_figures(tmp_path):
    figures = run_ok("harvest", make_windows(), tmp_path)
    assert figures["pav_dbm"] == pytest.approx(-10.0, abs=0.005)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vout_drift_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(wave_s11(30 + 20j))), abs=0.01)
    assert figures["pg_ok"] == 1
    assert figures["pg_rise_us"] == pytest.approx(3.0, abs=1e-3)
    assert figures["pg_tap_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["vout_ripple_mv"] == pytest.approx(0.0, abs=1e-3)
    assert "pgv_ok" not in figures and "pce_pct" not in figures


def test_harvest_ripple_of_a_known_tone(tmp_path):
    figures = run_ok("harvest", make_windows(ripple=25e-3), tmp_path)
    assert figures["vout_ripple_mv"] == pytest.approx(25.0, abs=0.01)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-5)


def test_harvest_early_latch(tmp_path):
    windows = make_windows(rise=0.1e-6, offset=-35e-3)
    figures = run_ok("harvest", windows, tmp_path)
    assert figures["pg_ok"] == 0
    assert figures["pg_rise_us"] == pytest.approx(0.1, abs=1e-3)
    assert figures["pg_tap_mv"] == pytest.approx(-35.0, abs=0.01)


def test_harvest_late_rise(tmp_path):
    figures = run_ok("harvest", make_windows(rise=2.4e-6, decision=1.9e-6, offset=3e-3), tmp_path)
    assert figures["pg_ok"] == 1
    assert figures["pg_rise_us"] == pytest.approx(2.4, abs=1e-3)
    assert figures["pg_tap_mv"] == pytest.approx(3.0, abs=0.01)


def test_harvest_with_no_pg_rise(tmp_path):
    windows = make_windows()
    windows["run"]["vpg"][:] = 0.0
    figures = run_ok("harvest", windows, tmp_path)
    assert figures["pg_ok"] == 0
    assert "pg_rise_us" not in figures


def test_harvest_s11_of_100_ohm(tmp_path):
    figures = run_ok("harvest", make_windows(impedance=100), tmp_path)
    assert figures["s11_db"] == pytest.approx(-9.542, abs=0.01)


def test_harvest_refuses_a_reversed_source_current(tmp_path):
    windows = make_windows()
    for window in ("prev", "last"):
        windows[window]["isrc"] = -windows[window]["isrc"]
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
    windows["run"]["vpg"] = windows["run"]["vddt"] - windows["run"]["vpg"]
    windows["last"]["vpg"][:] = 0.0
    figures = run_ok("harvest", windows, tmp_path)
    assert figures["pg_ok"] == 0


def test_field_figures(tmp_path):
    figures = run_ok("field", make_windows(vddt=0.0, rise=2.0e-6), tmp_path)
    assert figures["pgv_ok"] == 1
    assert figures["pgv_rise_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert "pg_ok" not in figures and "s11_db" not in figures


def test_field_early_latch(tmp_path):
    figures = run_ok("field", make_windows(vddt=0.0, rise=0.1e-6, offset=-35e-3), tmp_path)
    assert figures["pgv_ok"] == 0
    assert figures["pgv_tap_mv"] == pytest.approx(-35.0, abs=0.01)


def test_field_with_swapped_pgv_edges(tmp_path):
    windows = make_windows(vddt=0.0)
    windows["run"]["vpgv"] = windows["run"]["vout"] - windows["run"]["vpgv"]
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
    assert set(figures) == {"pav_dbm", "vout_v", "vout_drift_mv", "vout_ripple_mv"}


def test_dc_benches_need_no_run_table(tmp_path):
    folder = write_windows(tmp_path / "run", make_windows())
    (folder / "rf_rise.txt").unlink()
    assert run("overdrive", folder)[0].returncode == 0
    assert run("harvest", folder)[0].returncode != 0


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
    path = folder / "rf_rise.txt"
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


def remove_run(folder):
    (folder / "rf_rise.txt").unlink()


def drop_tap(folder):
    windows = make_windows()
    del windows["run"]["tap"]
    header = RUN_HEADER.replace(" tap", "")
    columns = np.column_stack([windows["run"][name] for name in header.split()])
    np.savetxt(folder / "rf_rise.txt", columns, fmt="% .8e", header=header, comments="")


def coarse_run(folder):
    write_windows(folder, {**make_windows(), "run": make_run(step=5e-9)})


def late_run(folder):
    table = make_run()
    table["t"] = table["t"] + 50e-9
    write_windows(folder, {**make_windows(), "run": table})


def remove_source(folder):
    (folder / rf.SOURCE_FILE).unlink()


def garble_source(folder):
    (folder / rf.SOURCE_FILE).write_text("emf_peak 0.2x\n")


def misplaced_prev(folder):
    windows = make_windows()
    windows["prev"]["t"] += 0.5e-6
    write_windows(folder, windows)


@pytest.mark.parametrize(
    "damage",
    [drop_column, shorten_row, garble_value, remove_file, wrong_length(190), wrong_length(201), coarse_step, uneven_step,
     misplaced_prev, remove_run, drop_tap, coarse_run, late_run, remove_source, garble_source],
    ids=["missing_column", "short_row", "garbled_value", "missing_file", "190_cycles", "201_cycles", "coarse_step",
         "uneven_step", "misplaced_prev", "missing_rise", "missing_tap", "coarse_rise", "late_rise", "missing_source",
         "garbled_source"],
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


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_set_emf_that_misses_the_stored_one_fails(tmp_path, scale):
    windows = make_windows()
    windows["emf_set"] = 0.2 * scale
    result, figures = run("harvest", write_windows(tmp_path / "run", windows))
    assert result.returncode != 0
    assert "set" in result.stderr
    assert not figures


def test_available_power_and_s11_from_interpolated_tables(tmp_path):
    # Store every column as ngspice's interp option does, by linear interpolation from uneven steps
    generator = np.random.default_rng(7)
    windows = make_windows(step=PERIOD / 32)
    for window in ("prev", "last"):
        t = windows[window]["t"]
        steps = PERIOD / 32 * generator.uniform(0.5, 1.0, size=2 * t.size)
        fine = t[0] - PERIOD / 32 + np.cumsum(steps)
        fine = fine[fine <= t[-1] + PERIOD / 32]
        current = 0.2 / (Z0 + 30 + 20j)
        columns = {"vrf": tone(fine, (30 + 20j) * current), "isrc": tone(fine, current), "vsrc": tone(fine, 0.2)}
        for name, wave in columns.items():
            windows[window][name] = np.interp(t, fine, wave)
    stored = rf.fundamental(windows["last"]["t"], windows["last"]["vsrc"])
    assert 20 * math.log10(abs(stored) / 0.2) < -0.005
    figures = run_ok("harvest", windows, tmp_path)
    assert figures["pav_dbm"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(wave_s11(30 + 20j))), abs=0.01)


def test_missing_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert run("harvest", env=environment)[0].returncode != 0
    assert run("harvest", tmp_path / "absent")[0].returncode != 0
