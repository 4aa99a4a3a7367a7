#!/usr/bin/env python3
"""Headline margin in input power."""

import argparse
import dataclasses
import datetime
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from overt.rf import DRIFT_LIMIT, HIGH_FRACTION, RfError, load_windows, measure, time_mean  # noqa: E402
from overt.waves import TableError  # noqa: E402
import cpu_table  # noqa: E402

BENCH = "margin"
CONFIG = "signoff/overt.toml"
OUT = Path("build/margin")
RECORD = Path("doc/margin.rst")
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET_V = 1.0
HEADLINE_DBM = -10.0
BRACKET_DBM = (-12.0, -10.0)
RESOLUTION_DB = 0.25
WIDENINGS = 2

# The window tables are linear interpolations of the simulator's own points, which read a 2.45 GHz
# sine up to 0.5 % low at 32 points a cycle, so the source level is held to 0.1 dB only.
LEVEL_TOLERANCE_DB = 0.1

# The settled runs that confirm the decision rule start where the run before points and run 4 us.
# VOUT's approach slows from about 1 us to over 2 us, so a first-order fit falls short and a run
# that has not settled is followed by one from its own fit.
CONFIRM_CORNER = "tt"
CONFIRM_TIME_US = 4
CONFIRM_ROUNDS = 3


class MarginError(RuntimeError):
    """A run or search that cannot give a decision."""


@dataclasses.dataclass(frozen=True)
class Run:
    """One run of the margin bench and what it decided."""

    corner: str
    power: float
    start_v: float
    time_us: float
    vout: float
    drift_mv: float
    holds: bool
    pg_end: int
    pgv_end: int
    cpu_min: float

    @property
    def settled(self):
        return abs(self.drift_mv) <= DRIFT_LIMIT * 1e3


@dataclasses.dataclass(frozen=True)
class Search:
    """The runs of one corner's search and its last bracket."""

    corner: str
    miss: float
    hold: float
    runs: tuple

    @property
    def margin_db(self):
        return HEADLINE_DBM - self.hold


def decide(vout, drift):
    """True when a run started at TARGET_V holds it, from the last window's mean VOUT and its drift, in V.

    A settled run is judged by its VOUT. A run still moving is judged by where it has gone, provided
    that it is still moving away from TARGET_V, since a run that has turned back cannot be read.
    """
    if not (np.isfinite(vout) and np.isfinite(drift)):
        raise MarginError(f"VOUT {vout} V or its drift {drift} V is not a number")
    away = (vout - TARGET_V) * drift >= 0
    if abs(drift) > DRIFT_LIMIT and not away:
        raise MarginError(f"VOUT ended at {vout:.5f} V but drifted {drift * 1e3:+.3f} mV back towards"
                          f" {TARGET_V:.1f} V, so the run decides nothing")
    return bool(vout >= TARGET_V)


def folder_name(corner, power, start_v=TARGET_V):
    name = f"{corner}_{power:.3f}dbm"
    return name if start_v == TARGET_V else f"{name}_from_{start_v:.4f}v"


def read_run(folder, corner, power, start_v=TARGET_V, time_us=2):
    """Figures and decision of one run folder made by signoff sim."""
    runs = sorted((Path(folder) / "spec" / BENCH).glob("*/"))
    if len(runs) != 1:
        raise MarginError(f"{folder}: {len(runs)} run folders, not one")
    try:
        windows = load_windows(runs[0], BENCH)
        figures = dict(measure(BENCH, windows))
        cpu_min = cpu_table.run_seconds(runs[0] / "run.log") / 60
    except (RfError, TableError, cpu_table.CpuError) as error:
        raise MarginError(f"{runs[0]}: {error}") from None

    # Check the source level against the request
    if abs(figures["pav_dbm"] - power) > LEVEL_TOLERANCE_DB:
        raise MarginError(f"{runs[0]}: the source gave {figures['pav_dbm']:.3f} dBm, not {power:.3f} dBm")

    # Judge the last window
    last = windows["last"]
    vout = time_mean(last["t"], last["vout"])
    drift = figures["vout_drift_mv"] * 1e-3
    holds = decide(vout, drift) if start_v == TARGET_V else bool(vout >= TARGET_V)
    pg_end = int(bool((last["vpg"] > HIGH_FRACTION * last["vddt"]).all()))
    pgv_end = int(bool((last["vpgv"] > HIGH_FRACTION * last["vout"]).all()))
    if holds and not (pg_end and pgv_end):
        raise MarginError(f"{runs[0]}: VOUT held {vout:.5f} V but power-good fell")
    return Run(corner, power, start_v, time_us, vout, drift * 1e3, holds, pg_end, pgv_end, cpu_min)


class Simulator:
    """Runs of the margin bench, at most jobs at a time, which stop after the first failure."""

    def __init__(self, jobs, signoff="signoff", out=OUT):
        self.slots = threading.Semaphore(jobs)
        self.signoff = signoff
        self.out = Path(out)
        self.failed = threading.Event()

    def command(self, corner, power, start_v=TARGET_V, time_us=2):
        words = [self.signoff, "sim", CONFIG, BENCH, "--corner", corner, "--at", f"pav_dbm={power:.3f}"]
        if start_v != TARGET_V:
            words += ["--at", f"start_v={start_v:.4f}", "--at", f"run_time={time_us:g}u"]
        return words + ["--out", str(self.out / folder_name(corner, power, start_v))]

    def run(self, corner, power, start_v=TARGET_V, time_us=2):
        """One run, read and decided; a failure stops every later run."""
        words = self.command(corner, power, start_v, time_us)
        folder = ROOT / words[-1]
        log = folder.parent / (folder.name + ".log")
        with self.slots:
            if self.failed.is_set():
                raise MarginError(f"{corner} at {power:.3f} dBm: not run after an earlier failure")
            try:
                # Clear the folder so that an old run is never read
                shutil.rmtree(folder, ignore_errors=True)
                folder.parent.mkdir(parents=True, exist_ok=True)
                print("running", " ".join(words), flush=True)
                with open(log, "w") as stream:
                    code = subprocess.run(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
                if code != 0:
                    raise MarginError(f"{' '.join(words)} exited with {code}; see {log}")
                result = read_run(folder, corner, power, start_v, time_us)
            except BaseException:
                self.failed.set()
                raise
        print(f"{corner} at {power:.3f} dBm from {start_v:.4f} V: VOUT {result.vout:.5f} V, drift"
              f" {result.drift_mv:+.3f} mV, {'holds' if result.holds else 'misses'} {TARGET_V:.1f} V", flush=True)
        return result

    def runs(self, corner, powers):
        """Runs at several powers of one corner, side by side."""
        with ThreadPoolExecutor(len(powers)) as pool:
            return list(pool.map(lambda power: self.run(corner, power), powers))


def search(corner, runs, low=BRACKET_DBM[0], high=BRACKET_DBM[1], resolution=RESOLUTION_DB, widenings=WIDENINGS):
    """Bracket and bisect the lowest power that holds TARGET_V; runs(corner, powers) gives one Run a power."""
    low, high = sorted((low, high))
    width = high - low
    done = []

    def measured(powers):
        results = list(runs(corner, powers))
        if len(results) != len(powers) or not all(isinstance(result, Run) for result in results):
            raise MarginError(f"{corner}: the runner gave {results!r} for {powers}")
        done.extend(results)
        return results

    # Run both ends, and widen the bracket by its width while they agree
    bottom, top = measured([low, high])
    for _ in range(widenings):
        if bottom.holds:
            low, high, top = low - width, low, bottom
            bottom = measured([low])[0]
        elif not top.holds:
            low, high, bottom = high, high + width, top
            top = measured([high])[0]
    if bottom.holds or not top.holds:
        raise MarginError(f"{corner}: {low:.3f} and {high:.3f} dBm still do not bracket {TARGET_V:.1f} V after"
                          f" {widenings} widenings")

    # Bisect to the resolution
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        if measured([middle])[0].holds:
            high = middle
        else:
            low = middle
    return Search(corner, low, high, tuple(sorted(done, key=lambda run: run.power)))


def worst(searches):
    """The search with the least margin."""
    if not searches:
        raise MarginError("no corner was searched")
    return max(searches, key=lambda found: found.hold)


def settled_start(run):
    """VOUT to which a run tends, from a first-order fit of its start and its two windows' means.

    The windows end 1 us apart at the end of the run, and their means are taken at their ends.
    """
    prev = run.vout - run.drift_mv * 1e-3
    early, late = prev - run.start_v, run.vout - prev
    span = run.time_us - 1
    if early * late <= 0 or late / early >= 1 / span:
        return run.vout

    # Solve for the ratio that VOUT's distance from its settled value shrinks by in 1 us
    ratio = brentq(lambda r: r ** span * (1 - r) / (1 - r ** span) - late / early, 1e-9, 1 - 1e-9)
    return run.start_v + early / (1 - ratio ** span)


def confirm(simulator, found):
    """Settled runs at both ends of a corner's last bracket, each end as its decision run and its rounds."""
    by_power = {run.power: run for run in found.runs if run.start_v == TARGET_V}

    def settle(decision):
        rounds = [decision]
        while len(rounds) <= CONFIRM_ROUNDS and not (len(rounds) > 1 and rounds[-1].settled):
            start = round(settled_start(rounds[-1]), 4)
            rounds.append(simulator.run(found.corner, decision.power, start, CONFIRM_TIME_US))
        return decision, rounds[1:]

    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(settle, [by_power[found.hold], by_power[found.miss]]))


def cell_rows(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def record(searches, confirmed, trouble, date, jobs):
    """The search as reStructuredText."""
    lines = [
        "Headline margin",
        "===============",
        "",
        ".. This file is written by tools/margin.py (make margin); edit the tool, not the tables.",
        "",
        "At -10 dBm and 5 uA the clamp holds VOUT at its set point of about 1.75 V, so the headline row",
        f"(VOUT of {TARGET_V:.1f} V or more into 5 uA) shows no power to spare. The margin is stated in input power",
        f"instead: the specification's {HEADLINE_DBM:g} dBm less the lowest available power at which the whole macro,",
        f"with its detector, clamp and idle sink, still holds {TARGET_V:.1f} V into 5 uA. The figures come from the",
        "schematic with estimated junction and wire loads. The drawn chain will add capacitance at RFC and",
        "take some of the margin away, so the search must be repeated on the extracted chain.",
        "",
        "Running the search",
        "------------------",
        "",
        "``make margin`` runs tools/margin.py, which searches tt, ss_cold and ff_hot side by side, two",
        "runs at a time unless you set ``MARGIN_JOBS``, and rewrites this file. It exits non-zero when a",
        "run fails, when the margin is negative at some corner, or when the settled runs below disagree.",
        "",
        "Decision rule",
        "-------------",
        "",
        f"Each run of the margin bench starts VOUT at exactly {TARGET_V:.1f} V, with the ladder at the",
        "proportions of VOUT that it reaches within 100 ns, and runs 2 us at 32 points a carrier cycle.",
        "Power-good starts high, because the 5 uA is the power island's load, which runs once power-good",
        f"has risen. At {TARGET_V:.1f} V the detector keeps that state, since VOUT lies between the falling",
        "and rising thresholds.",
        "",
        "VOUT then moves towards its settled value, so the run holds when the mean VOUT of its last",
        f"200 carrier cycles is {TARGET_V:.1f} V or more. That reading is taken only from a run that met the drift",
        f"rule ({DRIFT_LIMIT * 1e3:g} mV or less between the windows ending 1 us apart) or that still moves away from",
        f"{TARGET_V:.1f} V. A run that turned back towards {TARGET_V:.1f} V, failed, or cannot be read stops the search",
        "with an error. A run that holds must also end with PG and PGV high.",
        "",
        f"At each corner the search runs {BRACKET_DBM[0]:g} and {BRACKET_DBM[1]:g} dBm, widens the bracket by its",
        f"width while both ends agree ({WIDENINGS} times at most), and then bisects it to {RESOLUTION_DB:g} dB. The lowest",
        "power is the bracket's upper end, the lowest power seen to hold, so the bisection never",
        "overstates the margin.",
        "",
        "Results",
        "-------",
        "",
        f"The tables were written by ``make margin`` on {date}. Each run is",
        f"``signoff sim {CONFIG} {BENCH} --corner CORNER --at pav_dbm=POWER``. CPU minutes are the",
        f"user and system time of each ngspice run, with {jobs} runs at a time on a shared machine. The",
        "powers are the source's setting, which is also the level that overt.rf reports.",
        "",
    ]
    rows = [[found.corner, f"{found.hold:.3f}", f"{found.miss:.3f} to {found.hold:.3f}", f"{found.margin_db:.2f}",
             str(len(found.runs)), f"{sum(run.cpu_min for run in found.runs):.1f}"] for found in searches]
    lines += cell_rows(["Corner", "Lowest power (dBm)", "Bracket (dBm)", "Margin (dB)", "Runs", "CPU minutes"], rows)
    least = worst(searches)
    lines += [f"The least margin is {least.margin_db:.2f} dB, at {least.corner}.", ""]

    rows = [[run.corner, f"{run.power:.3f}", f"{run.vout:.5f}", f"{run.drift_mv:+.3f}", f"{run.pg_end}, {run.pgv_end}",
             "yes" if run.holds else "no", f"{run.cpu_min:.1f}"] for found in searches for run in found.runs]
    lines += ["Each run's mean VOUT over its last 200 carrier cycles and its drift over the last microsecond:", ""]
    lines += cell_rows(["Corner", "Power (dBm)", "VOUT, last window (V)", "Drift (mV)", "PG, PGV at the end", "Holds",
                        "CPU minutes"],
                       rows)

    agreed = not trouble and all(rounds[-1].settled and rounds[-1].holds == decision.holds
                                 for decision, rounds in confirmed)
    if trouble:
        lines += ["Settled runs", "------------", "", f"The settled runs at {CONFIRM_CORNER} gave no answer, so the rule stands"
                  f" unconfirmed: {trouble}", ""]
    if confirmed:
        lines += [
            "Settled runs",
            "------------",
            "",
            f"The rule was checked at {confirmed[0][0].corner} against settled runs at both ends of the last bracket.",
            "Each starts VOUT at the level to which the run before it tends, from a first-order fit of that",
            f"run's start and two windows, and runs {CONFIRM_TIME_US} us (``--at start_v=VOUT --at run_time={CONFIRM_TIME_US}u``).",
            f"A run that misses the drift rule is followed by another, {CONFIRM_ROUNDS} at most, and only the drift",
            "rule judges them.",
            "",
        ]
        rows = [[check.corner, f"{check.power:.3f}", f"{check.start_v:.4f}", f"{check.vout:.5f}", f"{check.drift_mv:+.3f}",
                 "yes" if check.settled else "no", ("yes" if check.holds else "no") if check.settled else "",
                 "yes" if decision.holds else "no", f"{check.cpu_min:.1f}"]
                for decision, rounds in confirmed for check in rounds]
        lines += cell_rows(["Corner", "Power (dBm)", "Start (V)", "VOUT (V)", "Drift (mV)", "Settled", "Holds",
                            "Decision run holds", "CPU minutes"], rows)
        lines += ["Every settled run agreed with its decision run." if agreed else
                  "At least one end did not settle or disagreed with its decision run, so the rule stands unconfirmed.",
                  ""]
    return "\n".join(lines), agreed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search the lowest input power that holds 1.0 V into 5 uA and write"
                                                 " doc/margin.rst")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--no-confirm", action="store_true", help=f"leave out the settled runs at {CONFIRM_CORNER}")
    parser.add_argument("--out", default=str(OUT), help="folder of the runs")
    parser.add_argument("--record", default=str(RECORD), help="the record to write")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    if unknown := set(corners) - set(CORNERS):
        parser.error(f"unknown corner {', '.join(sorted(unknown))}")

    simulator = Simulator(arguments.jobs, os.environ.get("SIGNOFF", "signoff"), arguments.out)
    try:
        # Search every corner side by side
        with ThreadPoolExecutor(len(corners)) as pool:
            searches = list(pool.map(lambda corner: search(corner, simulator.runs), corners))

    except MarginError as error:
        sys.exit(f"margin: {error}")

    # Confirm the rule with settled runs, keeping the searches if they fail
    confirmed, trouble = [], ""
    chosen = [found for found in searches if found.corner == CONFIRM_CORNER]
    if chosen and not arguments.no_confirm:
        try:
            confirmed = confirm(simulator, chosen[0])
        except MarginError as error:
            print(f"margin: {error}")
            trouble = str(error)

    text, agreed = record(searches, confirmed, trouble, datetime.date.today().isoformat(), arguments.jobs)
    (ROOT / arguments.record).write_text(text)
    print(text)
    print(f"written to {arguments.record}")
    sys.exit(0 if agreed and worst(searches).margin_db >= 0 else 1)


if __name__ == "__main__":
    main()
