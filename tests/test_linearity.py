"""Load sink linearity tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from overt.linearity import LinearityError, inl_dnl, main

ROOT = Path(__file__).resolve().parents[1]


def write_codes(folder, currents, codes=None):
    codes = np.arange(len(currents)) if codes is None else codes
    rows = "".join(f" {code:.10e} {current:.10e}\n" for code, current in zip(codes, currents))
    (folder / "sink_codes.txt").write_text(" code isink_ua\n" + rows)
    return folder


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_ideal_sink_has_no_error():
    inl, dnl, lsb = inl_dnl(0.1 + 0.5 * np.arange(16))
    assert lsb == pytest.approx(0.5)
    assert np.allclose(inl, 0, atol=1e-12)
    assert np.allclose(dnl, 0, atol=1e-12)


def test_one_high_code_gives_known_inl_and_dnl():
    currents = 1.0 * np.arange(16)
    currents[8] += 0.3
    inl, dnl, lsb = inl_dnl(currents)
    assert lsb == pytest.approx(1.0)
    assert inl[8] == pytest.approx(0.3)
    assert dnl[7] == pytest.approx(0.3)
    assert dnl[8] == pytest.approx(-0.3)
    assert np.allclose(np.delete(inl, 8), 0, atol=1e-12)


def test_inl_uses_the_endpoint_line():
    # Bow the middle codes up by a parabola with 0.4 LSB at its peak
    codes = np.arange(16)
    bow = 0.4 * (1 - ((codes - 7.5) / 7.5) ** 2)
    inl, dnl, lsb = inl_dnl(2.0 + 0.8 * (codes + bow))
    assert lsb == pytest.approx(0.8)
    assert inl[0] == pytest.approx(0) and inl[15] == pytest.approx(0)
    assert np.max(inl) == pytest.approx(np.max(bow))
    assert dnl[0] > 0 > dnl[-1]


@pytest.mark.parametrize("errors", [(0.2, -0.4), (0.4, -0.2), (-0.4, 0.2), (-0.2, 0.4)])
def test_worst_is_picked_in_either_order(tmp_path, capsys, errors):
    currents = np.arange(16.0)
    currents[3] += errors[0]
    currents[10] += errors[1]
    assert main([str(write_codes(tmp_path, currents))]) == 0
    result = figures(capsys.readouterr().out)
    assert result["inl_lsb"] == pytest.approx(0.4)
    assert result["dnl_lsb"] == pytest.approx(0.4)
    assert result["lsb_ua"] == pytest.approx(1.0)


def test_module_runs_in_the_run_folder(tmp_path):
    write_codes(tmp_path, 0.99 * np.arange(16))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "overt.linearity"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["lsb_ua"] == pytest.approx(0.99)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("currents", [np.arange(15.0), np.arange(17.0), np.array([])])
def test_wrong_code_count_fails(currents):
    with pytest.raises(LinearityError):
        inl_dnl(currents)


@pytest.mark.parametrize("currents", [-np.arange(16.0), np.r_[np.arange(8.0), 6.5, np.arange(9.0, 16.0)],
                                      np.zeros(16)])
def test_sink_that_does_not_rise_fails(currents):
    with pytest.raises(LinearityError, match="does not rise"):
        inl_dnl(currents)


def test_missing_table_fails(tmp_path):
    assert main([str(tmp_path)]) != 0


@pytest.mark.parametrize("text", ["", " code isink_ua\n", " code isink_ua\n 0 1\n 1\n", " code isink_ua\n 0 nan\n",
                                  " code current\n" + "".join(f" {k} {k}\n" for k in range(16))])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "sink_codes.txt").write_text(text)
    assert main([str(tmp_path)]) != 0


def test_codes_out_of_order_fail(tmp_path):
    codes = np.arange(16)
    codes[[3, 4]] = codes[[4, 3]]
    assert main([str(write_codes(tmp_path, np.arange(16.0), codes))]) != 0


def test_short_table_fails_from_the_command_line(tmp_path):
    write_codes(tmp_path, np.arange(12.0))
    run = subprocess.run([sys.executable, "-m", "overt.linearity", str(tmp_path)], cwd=ROOT,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert run.returncode != 0
    assert "inl_lsb" not in run.stdout


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) != 0
