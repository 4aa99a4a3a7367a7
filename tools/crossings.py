#!/usr/bin/env python3
"""Crossing and mismatch runs."""

import argparse
import dataclasses
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from overt.rf import DRIFT_LIMIT, RfError, load_windows, time_mean  # noqa: E402
from overt.waves import TableError  # noqa: E402
import cpu_table  # noqa: E402

SIGNOFF = "signoff"
CROSSING_CONFIG = Path("tools/crossings.toml")
MISMATCH_CONFIG = Path("tools/mismatch.toml")
STATES = Path("benches/rf_states.inc")
CROSSING_OUT = Path("build/crossings")
MISMATCH_OUT = Path("build/mismatch")
CROSSING_RECORD = Path("doc/crossings.rst")
MISMATCH_RECORD = Path("doc/mismatch.rst")

LOCKED_CORNERS = ("tt", "ss_cold", "ff_hot")
RANGE_CORNERS = ("ss_hot", "ff_cold", "ff_hot_low", "ff_rc_high", "ss_rc_low")
CHAIN_CLAMP_CORNERS = ("fs_cold", "sf_hot")
BLOCK_BENCHES = ("pgdet", "sink", "idle", "clamp_idle", "clamploop", "fallback", "turnon")
RF_BENCHES = ("harvest", "overdrive")
GROUPS = {"block": BLOCK_BENCHES, "rf": RF_BENCHES}
LONG_BENCHES = ("harvest", "overdrive", "turnon", "fallback")

# A few samples a crossing are enough to show that the detector and sink still work there
SAMPLE_BENCHES = ("pgdet", "sink")
SAMPLES = 3

# These benches carry rows with their own temperature list, which would otherwise replace the corner's
TEMPERATURE_BENCHES = ("idle", "clamp_idle", "harvest")

# The settled RF runs start from a recorded state that only the locked corners have, so a crossing
# run starts from its nearest locked corner's state and runs three times as long.
RF_RUN_TIME = "6u"
START_PARAMETERS = {"harvest": ("settle_v", "settle_gate"), "overdrive": ("start_v", "start_gate")}

MISMATCH_RUNS = (("harvest", "ss_cold"), ("overdrive", "ss_cold"))
MISMATCH_SAMPLES = 5

# VOUT settles with a time constant of up to 16 us at light clamp current, and the clamp's set point
# moves with mismatch, so away from the recorded states each run finds its own start in a 3 us run
# first (benches/rf_presettle.inc)
PRESETTLE_BENCHES = ("harvest", "overdrive")

# Under mismatch harvest's approach at ss_cold is still bending after 3 us, so its first run is longer
MISMATCH_PRESETTLE_TIME = {"harvest": "6u"}

VERDICTS = ("met", "not settled", "missed", "failed")
FIGURE_LINE = re.compile(r"^(\w+) (\S[^:]*): (.+)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed|not measured)\b(.*)$")
RUN_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ROW_FIGURE = re.compile(r"^(?:met|missed) on the [\w ]+?: (\S+)((?: [^\s(]+)?) \(")
STATE_PARAM = re.compile(r"^\.param (\w+)=\{(.+)\}\s*$")
STATE_BRANCH = re.compile(r"^\(?vdd < ([0-9.]+) \? ([-0-9.]+) : (.+?)\)?$")


class CrossingError(RuntimeError):
    """A run or log that cannot give a verdict."""


@dataclasses.dataclass(frozen=True)
class Run:
    """One signoff sim call: one bench at one corner."""

    bench: str
    corner: str
    arguments: tuple = ()

    @property
    def name(self):
        return f"{self.bench}_{self.corner}"


@dataclasses.dataclass
class Result:
    """What one run's log and folder say."""

    run: Run
    verdict: str
    command: str = ""
    rows: list = dataclasses.field(default_factory=list)
    figures: list = dataclasses.field(default_factory=list)
    note: str = ""
    cpu_min: float = 0.0
    cpu_unread: int = 0


def worst(verdicts):
    """The most severe of several verdicts."""
    verdicts = list(verdicts)
    unknown = [verdict for verdict in verdicts if verdict not in VERDICTS]
    if unknown or not verdicts:
        raise CrossingError(f"no verdict to pick from {verdicts}")
    return max(verdicts, key=VERDICTS.index)


def load_config(path):
    """Corners and rows of a configuration and of every file that it includes."""
    text = (ROOT / path).read_text()
    data = tomllib.loads(text)
    corners, specs = list(data.get("corner", [])), list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = load_config(name)
        corners += more["corner"]
        specs += more["spec"]
    return {"corner": corners, "spec": specs}


def corner_table(config):
    """Every corner of a configuration by name."""
    return {corner["name"]: corner for corner in config["corner"]}


def bench_rows(config, bench):
    """Names of the binding rows whose figure a bench prints."""
    return [spec["name"] for spec in config["spec"]
            if spec["figure"].split(".")[0] == bench and not spec.get("stretch")]


def state_value(expression, vdd):
    """The value that a .param expression of benches/rf_states.inc gives at a VDDT."""
    text = expression.strip()
    while True:
        match = STATE_BRANCH.match(text)
        if not match:
            break
        if vdd < float(match[1]):
            return float(match[2])
        text = match[3].strip()
    try:
        return float(text.strip("()"))
    except ValueError:
        raise CrossingError(f"cannot read the state expression {expression!r}") from None


def read_states(text):
    """The .param expressions of benches/rf_states.inc by name."""
    states = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            match = STATE_PARAM.match(line)
            if not match:
                raise CrossingError(f"garbled state line: {line!r}")
            states[match[1]] = match[2]
    if not states:
        raise CrossingError("no state in the file")
    return states


def nearest_locked(corner, corners):
    """The locked corner nearest a crossing, by temperature and then by VDDT."""
    return min(LOCKED_CORNERS, key=lambda name: (abs(corners[name]["temp"] - corner["temp"]),
                                                abs(corners[name]["vdd"] - corner["vdd"])))


def rf_start(bench, corner, corners, states):
    """The --at arguments that start a crossing's settled RF run from the nearest locked state."""
    locked = corners[nearest_locked(corners[corner], corners)]
    voltage, gate = (state_value(states[f"{bench}_{quantity}"], locked["vdd"]) for quantity in ("vout", "gate"))
    names = START_PARAMETERS[bench]
    start = ("--at", f"{names[0]}={voltage:.4f}", "--at", f"{names[1]}={gate:.4f}")
    if bench in PRESETTLE_BENCHES:
        return ("--at", "presettle=1", *start)
    return ("--at", f"run_time={RF_RUN_TIME}", *start)


def crossing_plan(config, states):
    """Every crossing run, block benches first."""
    corners = corner_table(config)
    runs = []
    for bench in BLOCK_BENCHES:
        for corner in RANGE_CORNERS:
            extra = ("--samples", str(SAMPLES)) if bench in SAMPLE_BENCHES else ()
            if bench in TEMPERATURE_BENCHES:
                extra += ("--at", f"temp={corners[corner]['temp']:g}")
            runs.append(Run(bench, corner, extra))
    for bench in RF_BENCHES:
        for corner in CHAIN_CLAMP_CORNERS:
            extra = ("--at", f"temp={corners[corner]['temp']:g}")
            runs.append(Run(bench, corner, extra + rf_start(bench, corner, corners, states)))
    return runs


def mismatch_plan(config):
    corners = corner_table(config)
    return [Run(bench, corner, ("--samples", str(MISMATCH_SAMPLES), "--at", f"temp={corners[corner]['temp']:g}",
                                *(("--at", "presettle=1") if bench in PRESETTLE_BENCHES else ()),
                                *(("--at", f"presettle_time={MISMATCH_PRESETTLE_TIME[bench]}")
                                  if bench in MISMATCH_PRESETTLE_TIME else ())))
            for bench, corner in MISMATCH_RUNS]


def select(plan, names):
    """The runs of the named benches or groups."""
    wanted = set()
    for name in names:
        if name in GROUPS:
            wanted.update(GROUPS[name])
        elif any(run.bench == name for run in plan):
            wanted.add(name)
        else:
            raise CrossingError(f"no such bench or group: {name}")
    return [run for run in plan if run.bench in wanted]


def command(config, run, out, cores=1):
    return [SIGNOFF, "sim", str(config), run.bench, "--corner", run.corner, *run.arguments, "-j", str(cores),
            "--out", str(out / run.name)]


def execute(config, run, out, cores=1):
    """One signoff sim call, kept as a log that begins with its command and ends with its exit status."""
    words = command(config, run, out, cores)
    log = ROOT / out / f"{run.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    shutil.rmtree(ROOT / out / run.name, ignore_errors=True)
    print("running", " ".join(words), flush=True)
    completed = subprocess.run(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text("$ " + " ".join(words) + "\n" + completed.stdout
                   + ("" if completed.stdout.endswith("\n") or not completed.stdout else "\n")
                   + f"exit status {completed.returncode}\n")
    print(f"{run.name}: exit status {completed.returncode}", flush=True)


def read_log(path):
    """Exit status, command and output lines of a kept log, or None when it does not exist."""
    path = Path(path)
    if not path.exists():
        return None
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2 or not lines[0].startswith("$ ") or not re.fullmatch(r"exit status -?\d+", lines[-1]):
        raise CrossingError(f"{path}: not the log of a finished run")
    return int(lines[-1].split()[-1]), lines[0][2:], lines[1:-1]


def parse_output(lines, bench):
    """Figure lines as (where, text) and row lines as (row, status, text) of one bench's signoff sim output."""
    figures, rows = [], []
    for line in lines:
        if match := ROW_LINE.match(line):
            rows.append((match[1], match[2], (match[2] + match[3]).strip()))
        elif (match := FIGURE_LINE.match(line)) and match[1] == bench:
            figures.append((match[2].strip(), match[3].strip()))
    return figures, rows


def run_figures(folder):
    """Figures that one run folder's ngspice and post script printed, as name and value."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                if match := RUN_FIGURE.match(line):
                    figures[match[1]] = float(match[2])
    return figures


def settling(folder, bench, drift_mv):
    """(settled, last-window VOUT in V, drift in mV) of one settled RF run."""
    try:
        windows = load_windows(folder, bench)
    except (RfError, TableError, OSError) as error:
        raise CrossingError(f"{folder}: {error}") from None
    last = windows["last"]
    vout = time_mean(last["t"], last["vout"])
    return abs(drift_mv) <= DRIFT_LIMIT * 1e3, vout, drift_mv


def run_folders(out, run):
    return sorted((ROOT / out / run.name / "spec" / run.bench).glob("*/"))


def cpu_minutes(folders):
    """CPU minutes of the run folders, and how many of them printed no CPU time."""
    seconds, unread = 0.0, 0
    for folder in folders:
        try:
            seconds += cpu_table.run_seconds(folder / "run.log")
        except (cpu_table.CpuError, OSError):
            unread += 1
    return seconds / 60, unread


def judge(run, kept, expected, folders=()):
    """A run's verdict from its kept log, the rows that its bench must print and, for RF runs, its folders."""
    if kept is None:
        return Result(run, "not run yet")
    status, words, lines = kept
    figures, rows = parse_output(lines, run.bench)
    cpu_min, cpu_unread = cpu_minutes(folders)
    result = Result(run, "met", words, figures=figures, cpu_min=cpu_min, cpu_unread=cpu_unread)

    # Settle each RF run, since a run that has not settled gives no VOUT to judge
    unsettled = []
    if run.bench in RF_BENCHES:
        if not folders:
            result.verdict, result.note = "failed", "no run folder"
            return result
        for folder in folders:
            values = run_figures(folder)
            if "vout_drift_mv" not in values:
                unsettled.append(f"{folder.name} printed no VOUT drift")
                continue
            settled, vout, drift_mv = settling(folder, run.bench, values["vout_drift_mv"])
            if not settled:
                unsettled.append(f"{folder.name} has not settled: VOUT {vout:.4f} V in the last window,"
                                 f" drift {drift_mv:+.3f} mV in 1 us")

    # Map each row to a verdict
    verdicts = []
    for name, row_status, text in rows:
        if row_status == "not measured":
            verdict = "not settled" if unsettled else "failed"
        else:
            verdict = row_status
        verdicts.append(verdict)
        result.rows.append((name, verdict, text))
    missing = [name for name in expected if name not in [row[0] for row in rows]]
    notes = list(unsettled)
    if missing:
        verdicts.append("failed")
        notes.append("no verdict printed for " + ", ".join(missing))
    if unsettled:
        verdicts.append("not settled" if all("has not settled" in item for item in unsettled) else "failed")
    # A run that exits with an error must have a row that explains it
    if status != 0 and worst(verdicts or ["met"]) == "met":
        verdicts.append("failed")
        notes.append(f"signoff sim exited with {status}")
    result.verdict = worst(verdicts or ["failed"])
    if not rows and not missing:
        notes.append("no row was judged")
    result.note = "; ".join(notes)
    return result


def results(config_path, plan, out):
    config = load_config(config_path)
    found = []
    for run in plan:
        try:
            found.append(judge(run, read_log(ROOT / out / f"{run.name}.log"), bench_rows(config, run.bench),
                               run_folders(out, run)))
        except CrossingError as error:
            found.append(Result(run, "failed", note=str(error)))
    return found


def list_table(title, header, rows, widths=None):
    """A reStructuredText list-table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or " "))
    return lines + [""]


def corner_rows(config, names, reasons):
    corners = corner_table(config)
    rows = []
    for name in names:
        corner = corners[name]
        passives = corner.get("res", "typical")
        rows.append((name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives,
                     reasons[name]))
    return rows


CORNER_REASONS = {
    "ss_hot": "slow and hot, lowest VDDT",
    "ff_cold": "fast and cold, highest VDDT",
    "ff_hot_low": "fast and hot, lowest VDDT",
    "ff_rc_high": "fast transistors, high resistors and capacitors",
    "ss_rc_low": "slow transistors, low resistors and capacitors",
    "fs_cold": "fast nfet (chain) against slow pfet (clamp stack), cold",
    "sf_hot": "slow nfet (chain) against fast pfet (clamp stack), hot",
    "ss_cold": "locked corner with the least headline margin and the highest overdrive VOUT",
}


def details(found):
    """One section a bench: each corner's rows, notes and figures."""
    lines = []
    for bench in dict.fromkeys(result.run.bench for result in found):
        own = [result for result in found if result.run.bench == bench]
        lines += [bench, "-" * len(bench), ""]
        done = [result for result in own if result.verdict != "not run yet"]
        if not done:
            lines += [f"The {bench} runs have not been made yet.", ""]
            continue
        rows = []
        for result in done:
            rows += [(result.run.corner, name, text) for name, _, text in result.rows]
            if result.note:
                rows.append((result.run.corner, "(run)", f"{result.verdict}: {result.note}"))
        lines += list_table(f"{bench} rows at each crossing", ("Corner", "Row", "Verdict and figure"), rows,
                            (12, 18, 70))
        cpu = sum(result.cpu_min for result in done)
        unread = sum(result.cpu_unread for result in done)
        counted = f", not counting {unread} runs that printed no CPU time" if unread else ""
        lines += [f"The {bench} runs took {cpu:.1f} CPU minutes{counted}. Each run printed these figures::", ""]
        for result in done:
            lines += [f"    $ {result.command}"]
            lines += [f"    {bench} {where}: {text}" for where, text in result.figures] or ["    (no figure)"]
            lines += [""]
    return lines


def summary(found, benches, corners):
    by_key = {(result.run.bench, result.run.corner): result.verdict for result in found}
    rows = [(bench, *[by_key.get((bench, corner), "not planned") for corner in corners]) for bench in benches]
    return rows


def row_figure(text):
    """The worst value and unit that a row line gives, or an empty string."""
    match = ROW_FIGURE.match(text)
    return f"{float(match[1]):.4g}{match[2]}" if match else ""


def row_summary(config, found, benches, corners):
    """Each row's worst value and verdict at each corner."""
    cells = {}
    for result in found:
        for name, verdict, text in result.rows:
            figure = row_figure(text)
            cells[(name, result.run.corner)] = f"{figure}, {verdict}" if figure else verdict
    names = dict.fromkeys(name for bench in benches for name in bench_rows(config, bench))
    return [(name, *[cells.get((name, corner), "not run yet") for corner in corners]) for name in names]


def write(path, lines):
    (ROOT / path).write_text("\n".join(lines).rstrip("\n") + "\n")
    print(f"wrote {path}", flush=True)


def crossing_record(config, found):
    """The lines of doc/crossings.rst."""
    rf_starts = []
    corners = corner_table(config)
    for corner in CHAIN_CLAMP_CORNERS:
        rf_starts.append(f"{corner} from {nearest_locked(corners[corner], corners)}")
    missing = [f"{result.run.bench} at {result.run.corner}" for result in found if result.verdict == "not run yet"]
    cpu = sum(result.cpu_min for result in found)
    unread = sum(result.cpu_unread for result in found)
    lines = [
        ".. Generated by make crossings (tools/crossings.py) from the runs under build/crossings. Do not edit.",
        "",
        "Crossing runs",
        "=============",
        "",
        "The locked corners pair slow transistors with cold and low VDDT, and fast ones with hot and high",
        "VDDT. The specification states every figure from 0 to 70 C and for VDDT from 1.62 to 1.98 V over",
        "process, so each block's shortest bench is also run where these ranges cross, outside CI. Every row",
        "of a bench is held to its limit at each crossing, also a row that the locked limits hold at fewer",
        "corners. The runs are on the schematic.",
        "",
        *list_table("Crossing corners", ("Corner", "Process", "VDDT", "Temperature", "Resistors and capacitors",
                                         "Crossing"),
                    corner_rows(config, [*RANGE_CORNERS, *CHAIN_CLAMP_CORNERS], CORNER_REASONS)),
        "The block benches (pgdet, sink, idle, clamp_idle, clamploop, fallback and turnon) run at the five",
        f"range crossings. pgdet and sink run {SAMPLES} fixed-seed mismatch samples at each corner, pgdet at",
        "VDDT of 1.62 and 1.98 V, and idle, clamp_idle and harvest run at the corner's own temperature.",
        "harvest and overdrive run the whole macro where the chain's nfet meets the clamp's pfet.",
        "",
        "The settled RF runs start VOUT and the clamp's GATE from the states of benches/rf_states.inc, which",
        "exist for the locked corners only. A crossing therefore starts from the state of its nearest",
        f"locked corner by temperature ({', '.join(rf_starts)}). Each run then runs 3 us first and extrapolates",
        "VOUT and GATE over one exponential before its 2 us settled run (``--at presettle=1``).",
        "A run whose VOUT still drifts by more than 1 mV in its last microsecond is reported as not",
        "settled, with its last-window VOUT and drift, and never as met.",
        "",
        "Running",
        "-------",
        "",
        "Run every crossing, or some benches or groups (block, rf), three runs at a time::",
        "",
        "    make crossings",
        "    make crossings ONLY=block",
        "    make crossings ONLY=pgdet,turnon",
        "",
        "Each run is one ``signoff sim tools/crossings.toml BENCH --corner CORNER`` call, listed with its",
        "figures below. The record is written from every log under build/crossings, so a run of some",
        "benches keeps the others' earlier figures. ``python3 tools/crossings.py crossings --record`` writes",
        "the record and runs nothing.",
        "",
        "Verdicts",
        "--------",
        "",
        "A run is met when every row of its bench is met, missed when a row misses, not settled when an RF",
        "run's VOUT still drifts, and failed when a run or its log gives no figure.",
        "",
        *list_table("Block benches at the range crossings", ("Bench", *RANGE_CORNERS),
                    summary(found, BLOCK_BENCHES, RANGE_CORNERS)),
        *list_table("RF benches where the chain meets the clamp", ("Bench", *CHAIN_CLAMP_CORNERS),
                    summary(found, RF_BENCHES, CHAIN_CLAMP_CORNERS)),
        "Each row's worst value over its runs at a corner, and its verdict:",
        "",
        *list_table("Rows at the range crossings", ("Row", *RANGE_CORNERS),
                    row_summary(config, found, BLOCK_BENCHES, RANGE_CORNERS)),
        *list_table("Rows where the chain meets the clamp", ("Row", *CHAIN_CLAMP_CORNERS),
                    row_summary(config, found, RF_BENCHES, CHAIN_CLAMP_CORNERS)),
        f"The runs recorded here took {cpu:.1f} CPU minutes in all"
        + (f", not counting {unread} runs that printed no CPU time." if unread else "."),
        "",
    ]
    if missing:
        lines += ["Not run yet", "-----------", "",
                  "These runs have not been made yet, so this record is incomplete: " + ", ".join(missing) + ".", ""]
    lines += details(found)
    return lines


def mismatch_rows(found, out):
    rows = []
    for result in found:
        for folder in run_folders(out, result.run):
            values = run_figures(folder)
            cells = [f"{values[name]:.5g}" if name in values else "none"
                     for name in ("vout_v", "vout_drift_mv", "pg_ok", "iclamp_ua", "s11_db")]
            rows.append((result.run.bench, folder.name, *cells))
    return rows


def mismatch_record(config, found, out):
    missing = [f"{result.run.bench} at {result.run.corner}" for result in found if result.verdict == "not run yet"]
    lines = [
        ".. Generated by make mismatch (tools/crossings.py) from the runs under build/mismatch. Do not edit.",
        "",
        "Mismatch runs",
        "=============",
        "",
        f"harvest and overdrive run with {MISMATCH_SAMPLES} fixed-seed mismatch samples at the corner where each",
        "comes closest to its limit. harvest's VOUT has the least input-power margin at ss_cold, and",
        "overdrive's VOUT is highest there. Every sample is held to the specification's limit by the rows",
        "of tools/mismatch.toml, on the schematic chain. Each sample finds its own start in a first run",
        "(``--at presettle=1``, 6 us for harvest and 3 us for overdrive), because the clamp's set point",
        "moves with mismatch and VOUT settles with a time constant of about 16 us at ss_cold.",
        "",
        "Run it with::",
        "",
        "    make mismatch",
        "    make mismatch ONLY=harvest",
        "",
        *list_table("Mismatch corner", ("Corner", "Process", "VDDT", "Temperature", "Resistors and capacitors",
                                        "Reason"),
                    corner_rows(config, sorted({corner for _, corner in MISMATCH_RUNS}), CORNER_REASONS)),
        *list_table("Verdicts", ("Bench", "Corner", "Verdict", "Note"),
                    [(result.run.bench, result.run.corner, result.verdict, result.note) for result in found]),
    ]
    if missing:
        lines += ["Not run yet", "-----------", "",
                  "These runs have not been made yet, so this record is incomplete: " + ", ".join(missing) + ".", ""]
    sample_rows = mismatch_rows(found, out)
    if sample_rows:
        lines += ["Samples", "-------", "",
                  "Each run's figures as it printed them (none where it printed no such figure):", "",
                  *list_table("Figures of every sample", ("Bench", "Run", "VOUT (V)", "Drift (mV)", "pg_ok",
                                                          "Clamp (uA)", "S11 (dB)"), sample_rows)]
    lines += details(found)
    return lines


def run_all(config, plan, out, jobs, cores=1):
    """The runs, jobs signoff sim calls at a time with cores each, the longest benches first."""
    ordered = sorted(plan, key=lambda run: run.bench not in LONG_BENCHES)
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda run: execute(config, run, out, cores), ordered))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossing-corner and mismatch runs, recorded in doc/")
    parser.add_argument("action", choices=["crossings", "mismatch"])
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--benches", default="", help="benches or groups (block, rf) to run, with commas between")
    parser.add_argument("--record", action="store_true", help="write the record from the kept logs and run nothing")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 3:
        parser.error("run one to three ngspice runs at a time")

    try:
        # Plan the runs
        if arguments.action == "crossings":
            config_path, out = CROSSING_CONFIG, CROSSING_OUT
            config = load_config(config_path)
            plan = crossing_plan(config, read_states((ROOT / STATES).read_text()))
        else:
            config_path, out = MISMATCH_CONFIG, MISMATCH_OUT
            config = load_config(config_path)
            plan = mismatch_plan(config)
        names = [name for name in arguments.benches.split(",") if name]
        chosen = [] if arguments.record else select(plan, names) if names else plan

        # Run the chosen ones
        print(f"{arguments.action}: {len(chosen)} of {len(plan)} runs, {arguments.jobs} at a time", flush=True)
        if arguments.action == "crossings":
            run_all(config_path, chosen, out, arguments.jobs)
        else:
            run_all(config_path, chosen, out, 1, arguments.jobs)

        # Write the record from every kept log
        found = results(config_path, plan, out)
        if arguments.action == "crossings":
            write(CROSSING_RECORD, crossing_record(config, found))
        else:
            write(MISMATCH_RECORD, mismatch_record(config, found, out))
    except (CrossingError, OSError, KeyError) as error:
        print(f"{arguments.action}: {error}", file=sys.stderr)
        return 1

    # Report, and fail on anything chosen that did not meet its rows
    for result in found:
        if result.verdict != "not run yet":
            print(f"{result.run.name}: {result.verdict}" + (f" ({result.note})" if result.note else ""))
    chosen_names = {run.name for run in chosen}
    bad = [result for result in found if result.verdict != "met"
           and (result.run.name in chosen_names or (arguments.record and result.verdict != "not run yet"))]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
