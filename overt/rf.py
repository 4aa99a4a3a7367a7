"""RF bench figures."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from overt.waves import TableError, read_table

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
CYCLES = 200
Z0 = 50.0
PREV_OFFSET = 1e-6
DRIFT_LIMIT = 1e-3
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9

# At power-good's first rise the tap must have reached VREF less the comparator's offset budget,
# 20 mV of the rising threshold at 3 sigma, which is 8 mV at the tap's ratio of 0.4.
OFFSET_BUDGET = 8e-3

# The hysteresis switch is still off while PGB_V stays within a tenth of VOUT, so the tap is read
# at the last sample before PGB_V leaves that band, ahead of the jump that the switch makes.
DECISION_FRACTION = 0.9

# The rise table only has to place power-good edges and follow the tap.
RUN_STEP_MAX = 2e-9

# Power-good must be seen high for this long after its first rise; the rise runs on 200 ns.
HELD_AFTER_RISE = 150e-9

COLUMNS = ("t", "vout", "vrf", "isrc", "vsrc", "iload", "vpg", "vpgv", "vddt")
RUN_COLUMNS = ("t", "vout", "tap", "vref", "vpgb", "vpg", "vpgv", "vddt")
WINDOWS = ("prev", "last")
BENCHES = ("harvest", "overdrive", "sensitivity", "margin", "pce", "field")
DETECTOR_BENCHES = ("harvest", "field")
DECIMALS = {"pav_dbm": 3, "vout_v": 5, "vout_drift_mv": 4, "vout_ripple_mv": 3, "s11_db": 3, "pg_ok": 0,
            "pgv_ok": 0, "pg_rise_us": 4, "pg_tap_mv": 2, "pgv_rise_us": 4, "pgv_tap_mv": 2, "pout_uw": 4, "pce_pct": 3}

# The RF benches store 32 points a carrier cycle (doc/rf_runs.rst); the trapezoidal rule over whole
# cycles of an evenly sampled waveform takes the fundamental exactly up to the 30th harmonic.
MIN_POINTS_PER_CYCLE = 32

# The tables carry nine significant digits, so steps of 5 ps near 8 us scatter by about 0.2 %.
STEP_TOLERANCE = 0.05

# V(RFIN) must equal the EMF less 50 ohm times isrc at the fundamental. A larger error
# means a wrong sign or scale of isrc in the deck, which would corrupt S11.
SOURCE_TOLERANCE = 0.01

# The deck writes its source's EMF here. The stored tables are interpolated from the simulator's own
# steps, which reads a sine's amplitude up to about 0.4 % low at 32 points a cycle, so the available
# power comes from the set EMF, and the stored EMF must only agree with it.
SOURCE_FILE = "rf_source.txt"


class RfError(ValueError):
    """A bench table that cannot give a figure."""


def fundamental(t, x, frequency=FREQUENCY):
    """Peak phasor X of x(t) = Re(X exp(j w t)) over the whole cycles ending at t[-1]."""
    period = 1 / frequency
    cycles = math.floor((t[-1] - t[0]) / period * (1 + 1e-9))
    if cycles < 1:
        raise RfError("the window is shorter than one RF cycle")

    # Cut the window to whole cycles, interpolating its first point
    start = t[-1] - cycles * period
    keep = t > start
    times = np.concatenate(([start], t[keep]))
    values = np.concatenate(([np.interp(start, t, x)], x[keep]))

    # Project onto the fundamental
    kernel = np.exp(-2j * np.pi * frequency * times)
    return complex(2 / (cycles * period) * np.trapezoid(values * kernel, times))


def time_mean(t, x):
    """Time-weighted mean of x over the table."""
    return float(np.trapezoid(x, t) / (t[-1] - t[0]))


def reflection(voltage, current, z0=Z0):
    """S11 of a port from the phasors of its voltage and of the current into it."""
    if current == 0:
        raise RfError("no RF current flows into RFIN")
    impedance = np.full((1, 1, 1), voltage / current, dtype=complex)
    return complex(skrf.network.z2s(impedance, z0=z0)[0, 0, 0])


def check_source(emf, voltage, current, z0=Z0):
    """Raise unless the port voltage is the EMF less the drop across the source resistor."""
    error = abs(voltage - (emf - z0 * current))
    if error > SOURCE_TOLERANCE * abs(emf):
        raise RfError(
            f"V(RFIN) misses the EMF less {z0:g} ohm times isrc by {error * 1e3:.3g} mV"
            f" at {abs(emf) * 1e3:.3g} mV of EMF, so isrc has a wrong sign or scale"
        )


def decibels(ratio):
    """Magnitude of a voltage ratio in dB."""
    return 20 * math.log10(abs(ratio))


def available_power(emf, z0=Z0):
    """Available power in W of a source with the peak EMF phasor emf."""
    return abs(emf) ** 2 / (8 * z0)


def dbm(power):
    """Power in W expressed in dBm."""
    return 10 * math.log10(power / 1e-3)


def drift(last, prev):
    """VOUT drift in V between two windows, each given as (t, vout)."""
    return time_mean(*last) - time_mean(*prev)


def settled(vout_drift):
    """True when the VOUT drift meets the limit."""
    return abs(vout_drift) <= DRIFT_LIMIT


def ripple(vout):
    """Peak-to-peak VOUT in V over a window."""
    return float(np.ptp(vout))


def first_rise(run, level, reference):
    """Index of the first run sample at which a power-good output is above half its reference, or None."""
    above = np.flatnonzero(run[level] > 0.5 * run[reference])
    return int(above[0]) if above.size else None


def decision_index(run, rise):
    """Index of the last run sample up to a rise at which PGB_V was still high, or 0 if it never was."""
    high = np.flatnonzero(run["vpgb"][: rise + 1] >= DECISION_FRACTION * run["vout"][: rise + 1])
    return int(high[-1]) if high.size else 0


def tap_margin(run, rise):
    """Tap less VREF in V just ahead of the decision that led to a rise."""
    index = decision_index(run, rise)
    return float(run["tap"][index] - run["vref"][index])


def pg_rose(run, last, level, reference, vout_drift):
    """True when a power-good output started low in the rise, first rose once the tap had reached VREF
    within the offset budget, stayed high for the rest of the rise (at least HELD_AFTER_RISE), was high
    through the last window of the settled run, and VOUT settled."""
    rise = first_rise(run, level, reference)
    if rise is None or rise == 0:
        return False
    started_low = run[level][0] < LOW_FRACTION * run[reference][0]
    held = run["t"][-1] - run["t"][rise] >= HELD_AFTER_RISE
    stayed_high = held and np.all(run[level][rise:] > 0.5 * run[reference][rise:])
    tap_ready = tap_margin(run, rise) >= -OFFSET_BUDGET
    high = np.all(last[level] > HIGH_FRACTION * last[reference]) and np.all(last[reference] > 0)
    return bool(started_low and stayed_high and tap_ready and high and settled(vout_drift))


def conversion_efficiency(output_power, available):
    """PCE in percent."""
    return 100 * output_power / available


def even_step(name, t):
    """The time step of a table, after checking that it has points at an even step."""
    if len(t) < 3:
        raise RfError(f"{name}: too few points")
    step = (t[-1] - t[0]) / (len(t) - 1)
    if step <= 0 or np.any(np.abs(np.diff(t) - step) > STEP_TOLERANCE * step):
        raise RfError(f"{name}: the time step is not uniform")
    return step


def check_window(name, t):
    """Return the time step of a window after checking its span and spacing."""
    step = even_step(name, t)
    if step > PERIOD / MIN_POINTS_PER_CYCLE * (1 + STEP_TOLERANCE):
        raise RfError(
            f"{name}: a step of {step * 1e12:.2f} ps is too coarse for {FREQUENCY / 1e9:g} GHz,"
            f" which needs {PERIOD / MIN_POINTS_PER_CYCLE * 1e12:.2f} ps or less"
        )
    span = t[-1] - t[0]
    if abs(span - CYCLES * PERIOD) > 2 * step:
        raise RfError(f"{name}: spans {span / PERIOD:.2f} RF cycles, not {CYCLES}")
    return step


def check_run(name, t):
    """Check that the rise table starts at 0 with an even step fine enough to place edges."""
    step = even_step(name, t)
    if step > RUN_STEP_MAX:
        raise RfError(f"{name}: a step of {step * 1e9:.3g} ns is coarser than {RUN_STEP_MAX * 1e9:g} ns")
    if abs(t[0]) > step / 2:
        raise RfError(f"{name}: begins at {t[0] * 1e9:.3f} ns, not at 0")
    return step


def read_source(path):
    """The peak EMF in V that the deck set, from the line 'emf_peak VALUE' of its source file."""
    path = Path(path)
    if not path.is_file():
        raise RfError(f"{path}: no such file")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "emf_peak":
        raise RfError(f"{path}: expected one line 'emf_peak VALUE'")
    try:
        emf = float(words[1])
    except ValueError:
        raise RfError(f"{path}: '{words[1]}' is not a number") from None
    if not math.isfinite(emf) or emf <= 0:
        raise RfError(f"{path}: an EMF of {emf} V cannot be set")
    return emf


def check_set_emf(stored, emf_set):
    """Raise unless the stored EMF's fundamental agrees with the EMF that the deck set."""
    error = abs(abs(stored) - emf_set)
    if error > SOURCE_TOLERANCE * emf_set:
        raise RfError(f"the stored EMF of {abs(stored) * 1e3:.4g} mV misses the set {emf_set * 1e3:.4g} mV")


def load_windows(folder, bench):
    """Read and check the window tables of a run folder, and the rise table of a bench with a detector."""
    windows = {"emf_set": read_source(Path(folder) / SOURCE_FILE)}
    for window in WINDOWS:
        name = f"rf_{window}.txt"
        table = read_table(Path(folder) / name, required=COLUMNS)
        step = check_window(name, table["t"])
        print(f"{name}: {len(table['t'])} points {step * 1e12:.2f} ps apart from {table['t'][0] * 1e9:.2f} ns")
        windows[window] = table

    # Check where the windows sit in the run
    prev, last = (windows[window]["t"] for window in WINDOWS)
    if abs(last[-1] - prev[-1] - PREV_OFFSET) > 2 * (last[1] - last[0]):
        raise RfError(f"rf_prev.txt: ends {(last[-1] - prev[-1]) * 1e6:.4f} us before rf_last.txt, not 1 us")

    # Read the power-good rise at a coarse step
    if bench in DETECTOR_BENCHES:
        run = read_table(Path(folder) / "rf_rise.txt", required=RUN_COLUMNS)
        step = check_run("rf_rise.txt", run["t"])
        print(f"rf_rise.txt: {len(run['t'])} points {step * 1e9:.3g} ns apart, to {run['t'][-1] * 1e6:.4f} us")
        windows["run"] = run
    return windows


def measure(bench, windows):
    """Figures of one bench as a list of (name, value)."""
    prev, last = (windows[window] for window in WINDOWS)
    figures = []

    # Report the source level
    emf = fundamental(last["t"], last["vsrc"])
    if emf == 0:
        raise RfError("the RF source is silent")
    check_set_emf(emf, windows["emf_set"])
    available = available_power(windows["emf_set"])
    figures.append(("pav_dbm", dbm(available)))

    # Apply the drift rule to VOUT
    vout_drift = drift((last["t"], last["vout"]), (prev["t"], prev["vout"]))
    vout_settled = settled(vout_drift)
    if vout_settled:
        figures.append(("vout_v", time_mean(last["t"], last["vout"])))
    else:
        print(f"VOUT has not settled: it moved {vout_drift * 1e3:.3f} mV in the last 1 us, so no VOUT is given")
    figures.append(("vout_drift_mv", vout_drift * 1e3))
    figures.append(("vout_ripple_mv", ripple(last["vout"]) * 1e3))

    # Measure the input match
    if bench == "harvest":
        voltage = fundamental(last["t"], last["vrf"])
        current = fundamental(last["t"], last["isrc"])
        check_source(emf, voltage, current)
        s11 = reflection(voltage, current)
        print(f"input impedance {voltage / current:.2f} ohm, S11 {s11:.4f}")
        figures.append(("s11_db", decibels(s11)))

    # Test the power-good rise against the tap
    if bench in DETECTOR_BENCHES:
        run = windows["run"]
        level, reference, name = ("vpg", "vddt", "pg") if bench == "harvest" else ("vpgv", "vout", "pgv")
        rise = first_rise(run, level, reference)
        if rise is None:
            print(f"{name.upper()} never rose")
        else:
            index = decision_index(run, rise)
            margin = tap_margin(run, rise)
            print(f"{name.upper()} first rose at {run['t'][rise] * 1e6:.4f} us; at {run['t'][index] * 1e6:.4f} us, ahead of"
                  f" the decision, the tap was {run['tap'][index] * 1e3:.1f} mV against VREF {run['vref'][index] * 1e3:.1f} mV")
            figures.append((f"{name}_rise_us", run["t"][rise] * 1e6))
            figures.append((f"{name}_tap_mv", margin * 1e3))
        figures.append((f"{name}_ok", int(pg_rose(run, last, level, reference, vout_drift))))

    # Measure the conversion efficiency
    if bench == "pce":
        output = time_mean(last["t"], last["vout"] * last["iload"])
        figures.append(("pout_uw", output * 1e6))
        if vout_settled:
            figures.append(("pce_pct", conversion_efficiency(output, available)))
        else:
            print("no PCE is given while VOUT drifts")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m overt.rf", description="RF figures of a bench run")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")

    print(f"{arguments.bench}: reading the RF windows")
    try:
        figures = measure(arguments.bench, load_windows(arguments.folder, arguments.bench))
    except (TableError, RfError) as error:
        sys.exit(f"{arguments.bench}: {error}")
    for name, value in figures:
        print(f"{name} = {value:.{DECIMALS[name]}f}")


if __name__ == "__main__":
    main()
