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

# A power-good edge inside the first window counts only once VOUT has reached the lowest rising
# threshold that the specification allows, so an edge forced by the starting point is refused.
RISE_FLOOR = 0.94
COLUMNS = ("t", "vout", "vrf", "isrc", "vsrc", "iload", "vpg", "vpgv", "vddt")
WINDOWS = ("start", "prev", "last")
BENCHES = ("harvest", "overdrive", "sensitivity", "pce", "field")
DECIMALS = {"pav_dbm": 3, "vout_v": 5, "vout_drift_mv": 4, "s11_db": 3, "pg_ok": 0, "pgv_ok": 0, "pout_uw": 4, "pce_pct": 3}

# A piecewise-linear cycle of 40 points holds the fundamental within 0.2 %.
MIN_POINTS_PER_CYCLE = 40

# The tables carry nine significant digits, so steps of 5 ps near 8 us scatter by about 0.2 %.
STEP_TOLERANCE = 0.05

# V(RFIN) must equal the EMF less 50 ohm times isrc at the fundamental. A larger error
# means a wrong sign or scale of isrc in the deck, which would corrupt S11.
SOURCE_TOLERANCE = 0.01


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


def pg_rose(start_level, start_reference, start_vout, last_level, last_reference, vout_drift):
    """True when a power-good output started low, rose only once VOUT had reached RISE_FLOOR, was high
    through the end, and VOUT settled."""
    above = np.flatnonzero(start_level > LOW_FRACTION * start_reference)
    low = above.size == 0 or (above[0] > 0 and start_vout[above[0]] >= RISE_FLOOR)
    high = np.all(last_level > HIGH_FRACTION * last_reference) and np.all(last_reference > 0)
    return bool(low and high and settled(vout_drift))


def conversion_efficiency(output_power, available):
    """PCE in percent."""
    return 100 * output_power / available


def check_window(name, t):
    """Return the time step of a window after checking its span and spacing."""
    if len(t) < 3:
        raise RfError(f"{name}: too few points")
    step = (t[-1] - t[0]) / (len(t) - 1)
    if step <= 0 or np.any(np.abs(np.diff(t) - step) > STEP_TOLERANCE * step):
        raise RfError(f"{name}: the time step is not uniform")
    if step > PERIOD / MIN_POINTS_PER_CYCLE:
        raise RfError(
            f"{name}: a step of {step * 1e12:.2f} ps is too coarse for {FREQUENCY / 1e9:g} GHz,"
            f" which needs {PERIOD / MIN_POINTS_PER_CYCLE * 1e12:.2f} ps or less"
        )
    span = t[-1] - t[0]
    if abs(span - CYCLES * PERIOD) > 2 * step:
        raise RfError(f"{name}: spans {span / PERIOD:.2f} RF cycles, not {CYCLES}")
    return step


def load_windows(folder):
    """Read and check the three window tables of a run folder."""
    windows = {}
    for window in WINDOWS:
        name = f"rf_{window}.txt"
        table = read_table(Path(folder) / name, required=COLUMNS)
        step = check_window(name, table["t"])
        print(f"{name}: {len(table['t'])} points {step * 1e12:.2f} ps apart from {table['t'][0] * 1e9:.2f} ns")
        windows[window] = table

    # Check where the windows sit in the run
    start, prev, last = (windows[window]["t"] for window in WINDOWS)
    if abs(start[0]) > 2 * (start[1] - start[0]):
        raise RfError(f"rf_start.txt: begins at {start[0] * 1e9:.3f} ns, not at 0")
    if abs(last[-1] - prev[-1] - PREV_OFFSET) > 2 * (last[1] - last[0]):
        raise RfError(f"rf_prev.txt: ends {(last[-1] - prev[-1]) * 1e6:.4f} us before rf_last.txt, not 1 us")
    return windows


def measure(bench, windows):
    """Figures of one bench as a list of (name, value)."""
    start, prev, last = (windows[window] for window in WINDOWS)
    figures = []

    # Report the source level
    emf = fundamental(last["t"], last["vsrc"])
    if emf == 0:
        raise RfError("the RF source is silent")
    available = available_power(emf)
    figures.append(("pav_dbm", dbm(available)))

    # Apply the drift rule to VOUT
    vout_drift = drift((last["t"], last["vout"]), (prev["t"], prev["vout"]))
    vout_settled = settled(vout_drift)
    if vout_settled:
        figures.append(("vout_v", time_mean(last["t"], last["vout"])))
    else:
        print(f"VOUT has not settled: it moved {vout_drift * 1e3:.3f} mV in the last 1 us, so no VOUT is given")
    figures.append(("vout_drift_mv", vout_drift * 1e3))

    # Measure the input match
    if bench == "harvest":
        voltage = fundamental(last["t"], last["vrf"])
        current = fundamental(last["t"], last["isrc"])
        check_source(emf, voltage, current)
        s11 = reflection(voltage, current)
        print(f"input impedance {voltage / current:.2f} ohm, S11 {s11:.4f}")
        figures.append(("s11_db", decibels(s11)))

    # Test the power-good rise
    if bench == "harvest":
        pg_ok = pg_rose(start["vpg"], start["vddt"], start["vout"], last["vpg"], last["vddt"], vout_drift)
        figures.append(("pg_ok", int(pg_ok)))
    if bench == "field":
        pgv_ok = pg_rose(start["vpgv"], start["vout"], start["vout"], last["vpgv"], last["vout"], vout_drift)
        figures.append(("pgv_ok", int(pgv_ok)))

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
        figures = measure(arguments.bench, load_windows(arguments.folder))
    except (TableError, RfError) as error:
        sys.exit(f"{arguments.bench}: {error}")
    for name, value in figures:
        print(f"{name} = {value:.{DECIMALS[name]}f}")


if __name__ == "__main__":
    main()
