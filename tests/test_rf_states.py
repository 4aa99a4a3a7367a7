"""Tests of the settled-state tool."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import rf_states  # noqa: E402

SUPPLIES = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def track_lines(t, vout, gate):
    return "\n".join(f"track {a:.6e} {b:.6f} {c:.6f}" for a, b, c in zip(t, vout, gate)) + "\n"


def test_falling_track_extrapolates_to_its_final_value():
    t = np.arange(1, 61) * 100e-9
    values = 1.75 + 0.02 * np.exp(-t / 4e-6)
    assert rf_states.settled_value(t, values) == pytest.approx(1.75, abs=0.2e-3)


def test_rising_track_extrapolates_upward():
    t = np.arange(1, 61) * 100e-9
    values = 0.40 - 0.03 * np.exp(-t / 2e-6)
    final = rf_states.settled_value(t, values)
    assert final == pytest.approx(0.40, abs=0.2e-3)
    assert final > values[-1]


def test_flat_track_gives_its_last_points():
    t = np.arange(1, 61) * 100e-9
    values = np.full(60, 1.7651)
    values[-3:] = [1.7650, 1.7652, 1.7651]
    assert rf_states.settled_value(t, values) == pytest.approx(1.7651, abs=1e-6)


def test_track_that_is_no_exponential_fails():
    t = np.arange(1, 61) * 100e-9
    values = 1.75 + 0.01 * np.sin(2 * np.pi * t / 1e-6)
    with pytest.raises(rf_states.StateError):
        rf_states.settled_value(t, values)


def test_read_track(tmp_path):
    t = np.arange(1, 21) * 100e-9
    log = tmp_path / "run.log"
    log.write_text("note\n" + track_lines(t, np.full(20, 1.76), np.full(20, 0.37)) + "cpu\n")
    track = rf_states.read_track(log)
    assert track.shape == (20, 3)
    assert track[5, 0] == pytest.approx(600e-9)


@pytest.mark.parametrize("damage", ["garbled", "gap", "unmeasured", "missing"])
def test_damaged_track_fails(tmp_path, damage):
    t = np.arange(1, 21) * 100e-9
    vout = np.full(20, 1.76)
    gate = np.full(20, 0.37)
    text = track_lines(t, vout, gate)
    if damage == "garbled":
        text = text.replace("1.760000", "1.76x", 1)
    elif damage == "gap":
        text = track_lines(np.delete(t, 7), np.delete(vout, 7), np.delete(gate, 7))
    elif damage == "unmeasured":
        text = text.replace("0.370000", "-100", 1)
    else:
        text = ""
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(rf_states.StateError):
        rf_states.read_track(log)


def test_select_orders_by_supply_not_by_name():
    expression = rf_states.select({"tt": 1.766, "ss_cold": 1.8, "ff_hot": 1.744}, SUPPLIES)
    assert expression == "vdd < 1.710 ? 1.8000 : (vdd < 1.890 ? 1.7660 : 1.7440)"
    swapped = rf_states.select({"tt": 1.766, "ss_cold": 1.744, "ff_hot": 1.8}, SUPPLIES)
    assert swapped == "vdd < 1.710 ? 1.7440 : (vdd < 1.890 ? 1.7660 : 1.8000)"


def test_select_needs_every_corner():
    with pytest.raises(rf_states.StateError):
        rf_states.select({"tt": 1.766, "ss_cold": 1.8}, SUPPLIES)


def test_corners_that_share_a_supply_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "a"\nvdd = 1.8\n[[corner]]\nname = "b"\nvdd = 1.8\n')
    with pytest.raises(rf_states.StateError):
        rf_states.corner_supplies(limits)


def test_written_states_fill_missing_corners_from_tt(tmp_path):
    states = {
        ("harvest", "tt"): {"vout": 1.766, "gate": 0.371},
        ("harvest", "ss_cold"): {"vout": 1.80, "gate": 0.366},
        ("harvest", "ff_hot"): {"vout": 1.744, "gate": 0.312},
        ("overdrive", "tt"): {"vout": 1.827, "gate": 0.6},
        ("overdrive", "ss_cold"): {"vout": 1.836, "gate": 0.9},
        ("overdrive", "ff_hot"): {"vout": 1.816, "gate": 0.55},
        ("field", "tt"): {"vout": 1.765, "gate": 0.372},
    }
    path = tmp_path / "states.inc"
    rf_states.write_states(states, SUPPLIES, path, "test")
    text = path.read_text()
    assert ".param harvest_vout={vdd < 1.710 ? 1.8000 : (vdd < 1.890 ? 1.7660 : 1.7440)}" in text
    assert ".param field_gate={vdd < 1.710 ? 0.3720 : (vdd < 1.890 ? 0.3720 : 0.3720)}" in text
