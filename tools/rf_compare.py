#!/usr/bin/env python3
"""RF run comparison: the short RF runs against the long ones."""

import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from overt.rf import HIGH_FRACTION, RfError, load_windows, measure  # noqa: E402
from overt.waves import TableError  # noqa: E402
import cpu_table  # noqa: E402

OUT = Path("build/rf_compare")
RECORD = Path("doc/rf_runs.rst")
CORNERS = {"tt": 25, "ss_cold": 0, "ff_hot": 70}
BENCHES = ("harvest", "overdrive")

# Each bench's runs: the long one as the benches stood before the comparison (one run of 8 us at 48
# points a carrier cycle, harvest from 0.90 V with power-good low), trials of coarser steps, and the
# bench as it stands
SETTINGS = {
    "harvest": {
        "long": ["carrier_points=48", "run_time=8u", "settle_v=0.9", "settle_gate=0", "settle_pg=0"],
        "32 points": ["carrier_points=32"],
        "40 points": ["carrier_points=40"],
        "bench": [],
    },
    "overdrive": {
        "long": ["carrier_points=48", "run_time=8u"],
        "bench": [],
    },
}
LABELS = {"long": "8 us, 48 points", "32 points": "2 us, 32 points (trial)", "40 points": "2 us, 40 points (trial)",
          "bench": "as the bench stands"}

VOUT_TOLERANCE_MV = 2.0
S11_TOLERANCE_DB = 0.2


def command(bench, corner, setting):
    """The signoff sim command of one run."""
    words = ["signoff", "sim", "signoff/overt.toml", bench, "--corner", corner, "--at", f"temp={CORNERS[corner]}", "-j", "1"]
    for assignment in SETTINGS[bench][setting]:
        words += ["--at", assignment]
    return words + ["--out", str(OUT / folder_name(bench, corner, setting))]


def folder_name(bench, corner, setting):
    return f"{bench}_{corner}_{setting.replace(' ', '_')}"


def simulate(words):
    """Run one simulation, keeping its output beside its folder."""
    print("running", " ".join(words), flush=True)
    log = Path(words[-1] + ".log")
    with open(ROOT / log, "w") as stream:
        return subprocess.run(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode


def read_run(bench, corner, setting):
    """Figures, end states and CPU minutes of one run."""
    folders = sorted((ROOT / OUT / folder_name(bench, corner, setting) / "spec" / bench).glob("*/"))
    if len(folders) != 1:
        raise RuntimeError(f"{bench} {corner} {setting}: {len(folders)} run folders, not one")
    windows = load_windows(folders[0], bench)
    figures = dict(measure(bench, windows))
    last = windows["last"]
    figures["pg_end"] = int(bool((last["vpg"] > HIGH_FRACTION * last["vddt"]).all()))
    figures["pgv_end"] = int(bool((last["vpgv"] > HIGH_FRACTION * last["vout"]).all()))
    figures["cpu_min"] = cpu_table.run_seconds(folders[0] / "run.log") / 60
    return figures


def compare(bench, long, short):
    """Differences of the short run from the long one, and whether they are within tolerance."""
    rows = {}
    held = True
    if "vout_v" in long and "vout_v" in short:
        rows["vout_mv"] = (short["vout_v"] - long["vout_v"]) * 1e3
        held &= abs(rows["vout_mv"]) <= VOUT_TOLERANCE_MV
    else:
        held = False
    if bench == "harvest":
        rows["s11_db"] = short["s11_db"] - long["s11_db"]
        held &= abs(rows["s11_db"]) <= S11_TOLERANCE_DB
        held &= short["pg_ok"] == long["pg_ok"]
    held &= short["pg_end"] == long["pg_end"] and short["pgv_end"] == long["pgv_end"]
    return rows, bool(held)


def number(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else "none"


def record(results, date):
    """The comparison as reStructuredText."""
    long_harvest = ", ".join(f"``--at {item}``" for item in SETTINGS["harvest"]["long"])
    long_overdrive = " ".join(f"``--at {item}``" for item in SETTINGS["overdrive"]["long"])
    lines = [
        "RF run comparison",
        "=================",
        "",
        ".. This file is written by tools/rf_compare.py (make rf-compare); edit the tool, not the tables.",
        "",
        "The whole-macro RF benches run 2 us from near their settled state. harvest and field first run",
        "a rise from 0.90 V with power-good low, at 32 points a carrier cycle, which stops 200 ns after",
        "power-good has risen, and then a settled run that starts VOUT, the ladder and the clamp's GATE",
        "from benches/rf_states.inc with power-good high. The settled runs of harvest and field store 48 points a carrier cycle, and overdrive, pce",
        "and sensitivity 32. Before this, every RF bench ran 8 us at 48 points a cycle, harvest in one run",
        "from 0.90 V. In the long harvest runs below the rise runs first, as in the bench, and power-good",
        "is judged from it and from the end of the long run.",
        "",
        "The tables compare each short run with the long one at tt, ss_cold and ff_hot. A short run",
        f"holds if VOUT is within {VOUT_TOLERANCE_MV:g} mV and S11 within {S11_TOLERANCE_DB:g} dB of the long run,"
        " with the same power-good",
        "result and the same PG and PGV levels at the end. harvest was also run at 32 and 40 points a",
        "cycle, and the coarsest step that held at every corner was kept. pce and sensitivity are",
        "stretch rows at tt and were not compared. They use 32 points a cycle because harvest's VOUT",
        "at tt held there.",
        "",
        f"The tables were written by ``make rf-compare`` on {date}. For each bench and corner it runs",
        "``signoff sim signoff/overt.toml BENCH --corner CORNER --at temp=TEMP`` for the bench as it",
        f"stands, with {long_harvest} (harvest) or {long_overdrive} (overdrive) for the long run, and with",
        "``--at carrier_points=32`` or ``40`` for the trials. CPU minutes are the user and system time of each",
        "ngspice run, with several runs sharing the machine.",
        "",
    ]
    verdict = True
    for bench in BENCHES:
        lines += [bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
        header = ["Corner", "Run", "VOUT (V)", "S11 (dB)", "pg_ok", "PG rise (us)", "PG, PGV at the end", "CPU minutes",
                  "Difference", "Held"]
        if bench != "harvest":
            header = [name for name in header if name not in ("S11 (dB)", "pg_ok", "PG rise (us)")]
        lines += ["   * - " + header[0]] + [f"     - {name}" for name in header[1:]]
        for corner in CORNERS:
            for setting in SETTINGS[bench]:
                figures, rows, held = results[bench][corner][setting]
                cells = [corner, LABELS[setting], number(figures, "vout_v", 5)]
                if bench == "harvest":
                    cells += [number(figures, "s11_db", 3), number(figures, "pg_ok", 0), number(figures, "pg_rise_us", 3)]
                cells += [f"{figures['pg_end']}, {figures['pgv_end']}", f"{figures['cpu_min']:.1f}"]
                if setting == "long":
                    cells += ["", ""]
                else:
                    difference = ", ".join(
                        f"{value:+.2f} mV" if name == "vout_mv" else f"{value:+.3f} dB" for name, value in rows.items())
                    cells += [difference or "no VOUT", "yes" if held else "no"]
                    if setting == "bench":
                        verdict &= held
                lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
        lines.append("")
    lines.append("Every bench as it stands held its tolerances at every corner." if verdict else
                 "At least one bench as it stands missed its tolerances (the Held column).")
    lines.append("")
    return "\n".join(lines), verdict


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the short RF runs with the long ones and write doc/rf_runs.rst")
    parser.add_argument("--jobs", type=int, default=6, help="runs at once")
    parser.add_argument("--read-only", action="store_true", help="read the runs already in build/rf_compare")
    arguments = parser.parse_args(argv)

    runs = [(bench, corner, setting) for bench in BENCHES for corner in CORNERS for setting in SETTINGS[bench]]
    if not arguments.read_only:
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(arguments.jobs) as pool:
            codes = list(pool.map(simulate, [command(*run) for run in runs]))
        for run, code in zip(runs, codes):
            print(f"{' '.join(run)}: signoff sim exited with {code}")

    results = {bench: {} for bench in BENCHES}
    try:
        for bench in BENCHES:
            for corner in CORNERS:
                long = read_run(bench, corner, "long")
                results[bench][corner] = {"long": (long, {}, True)}
                for setting in SETTINGS[bench]:
                    if setting != "long":
                        figures = read_run(bench, corner, setting)
                        results[bench][corner][setting] = (figures, *compare(bench, long, figures))
    except (RuntimeError, RfError, TableError, cpu_table.CpuError) as error:
        sys.exit(f"rf_compare: {error}")

    text, verdict = record(results, datetime.date.today().isoformat())
    (ROOT / RECORD).write_text(text)
    print(text)
    print(f"written to {RECORD}")
    sys.exit(0 if verdict else 1)


if __name__ == "__main__":
    main()
