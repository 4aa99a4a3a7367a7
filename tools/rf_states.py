#!/usr/bin/env python3
"""Settled starting states of the RF benches."""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rf_compare  # noqa: E402

OUT = Path("build/rf_states")
STATES = Path("benches/rf_states.inc")
LIMITS = Path("signoff/overt.limits.toml")

# Benches whose settled run starts from the table, and the corners each one runs at in CI
RUNS = {
    "harvest": ("tt", "ss_cold", "ff_hot"),
    "overdrive": ("tt", "ss_cold", "ff_hot"),
    "field": ("tt",),
}
RUN_TIME_US = 6
TRACK_STEP = 100e-9

# The fit uses the track after its first 2 us, where one slow mode is left. A track that moves less
# than FLAT_V over that span has no time constant to find, so its last points are averaged.
FIT_FROM = 2e-6
FLAT_V = 0.3e-3
MAX_EXTRAPOLATION_V = 0.05
TAU_BOUNDS = (0.1e-6, 100e-6)


class StateError(ValueError):
    """A run that cannot give a settled state."""


def read_track(log):
    """The settled run's 100 ns means (t, VOUT, GATE) from a run log."""
    rows = []
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if not words or words[0] != "track":
            continue
        if len(words) != 4:
            raise StateError(f"{log}: garbled track line: {line!r}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise StateError(f"{log}: garbled track line: {line!r}") from None
    if len(rows) < 10:
        raise StateError(f"{log}: {len(rows)} track lines, too few")
    track = np.array(rows)
    expected = TRACK_STEP * np.arange(1, len(track) + 1)
    if np.any(np.abs(track[:, 0] - expected) > 0.01 * TRACK_STEP):
        raise StateError(f"{log}: the track is not in even 100 ns steps from the start")
    if np.any(track[:, 1:] < -10):
        raise StateError(f"{log}: a track mean could not be measured")
    return track


def settled_value(t, values):
    """The value that a track settles to, extrapolated over one exponential."""
    span = t >= FIT_FROM
    t, values = t[span], values[span]
    if len(t) < 5:
        raise StateError("the track is too short to fit")
    if np.ptp(values) < FLAT_V:
        return float(values[-3:].mean())

    def decay(time, final, amplitude, tau):
        return final + amplitude * np.exp(-(time - t[0]) / tau)

    guess = (values[-1], values[0] - values[-1], (t[-1] - t[0]) / 2)
    lower = (values.min() - MAX_EXTRAPOLATION_V, -1.0, TAU_BOUNDS[0])
    upper = (values.max() + MAX_EXTRAPOLATION_V, 1.0, TAU_BOUNDS[1])
    try:
        parameters, _ = curve_fit(decay, t, values, p0=guess, bounds=(lower, upper))
    except (RuntimeError, ValueError) as error:
        raise StateError(f"no exponential fits the track: {error}") from None
    final = parameters[0]
    if np.abs(values - decay(t, *parameters)).max() > 0.1 * np.ptp(values) + 0.2e-3:
        raise StateError("the track is not one exponential")
    if abs(final - values[-1]) > MAX_EXTRAPOLATION_V:
        raise StateError(f"the fit lies {abs(final - values[-1]) * 1e3:.1f} mV from the last point")
    return float(final)


def corner_table(limits, key):
    """One key of every corner in the limits file."""
    return {corner["name"]: float(corner[key]) for corner in tomllib.loads(Path(limits).read_text())["corner"]}


def corner_supplies(limits):
    """Each corner's VDDT from the limits file, which tells the corners apart in a deck."""
    supplies = corner_table(limits, "vdd")
    if len(set(supplies.values())) != len(supplies):
        raise StateError("two corners share a VDDT, so a deck cannot tell them apart")
    return supplies


def select(values, supplies):
    """A .param expression that picks each corner's value by {vdd}."""
    if set(values) != set(supplies):
        raise StateError(f"values for {sorted(values)}, corners {sorted(supplies)}")
    ordered = sorted(values, key=lambda corner: supplies[corner])
    if len(ordered) == 1:
        return f"{values[ordered[0]]:.4f}"
    expression = f"{values[ordered[-1]]:.4f}"
    for lower, upper in reversed(list(zip(ordered, ordered[1:]))):
        middle = (supplies[lower] + supplies[upper]) / 2
        expression = f"(vdd < {middle:.3f} ? {values[lower]:.4f} : {expression})"
    return expression[1:-1] if expression.startswith("(") else expression


def write_states(states, supplies, path, command):
    """The include file of settled states."""
    lines = [
        "* Settled RF states",
        f"* Written by {command} (tools/rf_states.py) from {RUN_TIME_US} us runs of each bench; do not edit.",
        "* Each value is the VOUT or clamp GATE that the bench's settled run approaches, picked by the",
        "* corner's VDDT. A corner that a bench does not run at takes the typical corner's value.",
    ]
    for bench in RUNS:
        for quantity in ("vout", "gate"):
            values = {corner: state[quantity] for (name, corner), state in states.items() if name == bench}
            filled = {corner: values.get(corner, values["tt"]) for corner in supplies}
            lines.append(f".param {bench}_{quantity}={{{select(filled, supplies)}}}")
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(bench, corner, temperature, reuse=False, presettle=False):
    """One long run of a bench at a corner and its own temperature."""
    out = OUT / f"{bench}_{corner}"
    logs = sorted((ROOT / out / "spec" / bench).glob("*/run.log"))
    if reuse and len(logs) == 1:
        print(f"reading the earlier run {logs[0].relative_to(ROOT)}", flush=True)
        return logs[0]
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    words = ["signoff", "sim", "signoff/overt.toml", bench, "--corner", corner, "--at", f"temp={temperature:g}",
             "--at", f"run_time={RUN_TIME_US}u", "-j", "1", "--out", str(out)]
    if presettle:
        words[-4:-4] = ["--at", "presettle=1"]
    # A run that misses a row exits non-zero, which a run still far from settled may do, so the
    # track lines decide
    rf_compare.simulate(words)
    logs = sorted((ROOT / out / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise StateError(f"{bench} {corner}: {len(logs)} run logs, not one")
    return logs[0]


def state_of(log):
    """Settled VOUT and GATE of one run."""
    track = read_track(log)
    return {"vout": settled_value(track[:, 0], track[:, 1]), "gate": settled_value(track[:, 0], track[:, 2]),
            "last_vout": track[-1, 1], "last_gate": track[-1, 2]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read a bench's earlier run where one is left")
    parser.add_argument("--presettle", action="store_true",
                        help="extrapolate from a 3 us run before each long run, for a table far from settled")
    arguments = parser.parse_args()
    supplies = corner_supplies(ROOT / LIMITS)
    temperatures = corner_table(ROOT / LIMITS, "temp")
    pairs = [(bench, corner) for bench, corners in RUNS.items() for corner in corners]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        logs = dict(zip(pairs, pool.map(lambda pair: simulate(*pair, temperatures[pair[1]], arguments.reuse, arguments.presettle), pairs)))
    states = {}
    for pair, log in logs.items():
        states[pair] = state_of(log)
        state = states[pair]
        print(f"{pair[0]} {pair[1]}: VOUT {state['last_vout']:.4f} V at {RUN_TIME_US} us, settles to {state['vout']:.4f} V;"
              f" GATE {state['last_gate']:.4f} V, settles to {state['gate']:.4f} V", flush=True)
    write_states(states, supplies, ROOT / STATES, "make rf-states")
    print(f"wrote {STATES}")


if __name__ == "__main__":
    try:
        main()
    except StateError as error:
        sys.exit(f"rf_states: {error}")
