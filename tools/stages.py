#!/usr/bin/env python3
"""Stage study of the rectifier chain."""

import argparse
import concurrent.futures
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import fsolve

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from overt.rf import FREQUENCY, fundamental, reflection, time_mean  # noqa: E402
from overt.waves import read_table  # noqa: E402

CONFIG = "tools/stages.toml"
OMEGA = 2 * math.pi * FREQUENCY
COIL_Q = 15.0
Z0 = 50.0
# The match is designed where the chain holds 5.4 uA at this VOUT: the typical target, or the
# 1.09 V budget where a variant centres its match on another corner.
HELD_VOUT = {"tt": 1.4, "ss_cold": 1.09, "ff_hot": 1.09}
HELD_CURRENT = 5.4e-6
DRIVES = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
CORNERS = ("tt", "ss_cold", "ff_hot")
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15

GRID = ([(stages, width, length, 10, "tt") for stages in (4, 8, 16) for width in (2, 3, 5) for length in (0.3, 0.5)]
        + [(4, 3, 0.15, 10, "tt"), (4, 3, 0.3, 14, "tt"), (8, 3, 0.3, 14, "tt"), (4, 8, 0.3, 10, "tt"), (4, 8, 0.5, 10, "tt"),
           (4, 12, 0.3, 10, "tt"), (4, 8, 0.3, 14, "tt")])


def variant_name(stages, width, length, coupling=10, corner="tt"):
    return (f"n{stages}_w{width:g}_l{length:g}" + (f"_c{coupling:g}" if coupling != 10 else "")
            + (f"_m{corner}" if corner != "tt" else ""))


def parse_variant(name):
    """The grid entry of a name such as n4_w3_l0.3, n4_w3_l0.3_c14 or n4_w3_l0.3_mss_cold."""
    corner = name.split("_m", 1)[1] if "_m" in name else "tt"
    parts = dict((word[0], float(word[1:])) for word in name.split("_m")[0].split("_"))
    return int(parts["n"]), parts["w"], parts["l"], parts.get("c", 10), corner


def island_cap(width):
    """P-well island to deep n-well and its n-well ring, fF, near 1 V of reverse bias.

    The island spans the device width plus 0.68 um by 2.06 um (diffusion, butted tap and
    well spacing). The kit's junction gives 0.38 fF/um2 and 0.37 fF/um at zero bias, about
    0.27 and 0.28 at 1 V.
    """
    area, side = (width + 0.68) * 2.06, 2 * (width + 0.68 + 2.06)
    return 0.27 * area + 0.28 * side


def chain_netlist(stages, width, length, coupling=10):
    """The chain with the same device style and parasitic estimates as cells/rect_chain.spice."""
    diffusion = 0.29 * width
    perimeter = 2 * (width + 0.29)
    device = f"w={width:g} l={length:g} ad={diffusion:.3g} as={diffusion:.3g} pd={perimeter:.3g} ps={perimeter:.3g}"
    island = island_cap(width)
    bottom = 0.01237 * coupling ** 2 + 0.041 * 4 * coupling
    lines = ["* Rectifier chain for the stage study", ".subckt rect_chain RFC VOUT VSS"]
    for stage in range(1, stages + 1):
        below = "VSS" if stage == 1 else f"v{stage - 1}"
        above = "VOUT" if stage == stages else f"v{stage}"
        side = 16 if stage == stages else 10
        lines += [
            f"xcc{stage} a{stage} RFC sky130_fd_pr__cap_mim_m3_1 w={coupling:g} l={coupling:g}",
            f"xma{stage} {below} {below} a{stage} {below} sky130_fd_pr__nfet_01v8_lvt {device}",
            f"xmb{stage} a{stage} a{stage} {above} a{stage} sky130_fd_pr__nfet_01v8_lvt {device}",
            f"xcl{stage} {above} VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side}",
            f"cpa{stage} {below} VOUT {island:.3g}f",
            f"cpb{stage} a{stage} VOUT {island:.3g}f",
            f"cbp{stage} RFC VSS {bottom:.3g}f",
            f"cwa{stage} a{stage} VSS 1f",
        ]
        if stage < stages:
            lines.append(f"cwv{stage} v{stage} VSS 2f")
    lines += [f"cwrfc RFC VSS {2.5 * stages:g}f", f"cdnw VOUT VSS {37.5 * stages:g}f", ".ends"]
    return "\n".join(lines) + "\n"


def ladder(stages, vout):
    """.ic values that put each stage at its share of VOUT."""
    values = [f"v(vout)={vout:.4g}"]
    for stage in range(1, stages + 1):
        values.append(f"v(xchain.a{stage})={vout * (stage - 0.5) / stages:.4g}")
        if stage < stages:
            values.append(f"v(xchain.v{stage})={vout * stage / stages:.4g}")
    return "\n".join("+ " + " ".join(values[index:index + 6]) for index in range(0, len(values), 6))


def held_deck(stages, corner):
    return f"""Stage study, chain driven at RFC with VOUT held
.param drive=0.8
.param carrier=2.45g

* Drive and hold
vdrive emf 0 sin(0 {{drive}} {{carrier}})
rdrive emf rfc 10
xchain rfc vout 0 rect_chain
vhold vout 0 {HELD_VOUT[corner]}
.ic
{ladder(stages, HELD_VOUT[corner])}

.options interp
.save v(rfc) i(vdrive) i(vhold)
.tran {{1/(48*carrier)}} 150n 0 {{1/(48*carrier)}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* Write the last 50 cycles
let last1 = length(time) - 1
let last0 = last1 - 2399
let t = time[last0,last1]
let vrfc = v(rfc)[last0,last1]
let irfc = -i(vdrive)[last0,last1]
let iout = i(vhold)[last0,last1]
setscale t
wrdata held.txt vrfc irfc iout
.endc
.end
"""


def matched_deck(stages, coil):
    return f"""Stage study, matched chain at -10 dBm into 5 uA
.include $ROOT/benches/rf_source.inc
.include $ROOT/models/coil.spice

* Source, L-section and chain
xmatch rfin rfc 0 match
xcoil rfin rfc coil l={coil:.4g}
xchain rfc vout 0 rect_chain

* Bench load
vload vout load 0
iload load 0 5u
rload load 0 100meg

* No detector in the study
rpg pg 0 1meg
rpgv pgv 0 1meg
vtester vddt 0 {{vdd}}

.ic
{ladder(stages, 1.2)}

.save v(vout) v(rfin) i(vsource) v(emf) v(pg) v(pgv) v(vddt) i(vload)
.tran {{1/(48*carrier)}} 3u 0 {{1/(48*carrier)}}
.control
set num_threads=1
run
let loadcurrent = i(vload)
.endc
.include $ROOT/benches/rf_windows.inc
.end
"""


def match_netlist(shunt):
    side = math.sqrt(shunt / MIM_DENSITY) - MIM_EDGE
    return (f"* L-section shunt capacitor for the stage study\n.subckt match RFIN RFC VSS\n"
            f"xcs RFC VSS sky130_fd_pr__cap_mim_m3_1 w={side:.3g} l={side:.3g}\ncwrfin RFIN VSS 5f\n.ends\n")


def design_match(impedance, q=COIL_Q, z0=Z0):
    """Series coil of quality q from RFIN and a shunt capacitor at RFC, so that RFIN sees z0.

    The chain's own capacitance is part of the shunt arm. Returns the coil inductance, the
    added shunt capacitance and the share of the accepted power that reaches the chain.
    """
    chain = 1 / impedance

    def error(values):
        shunt, inductance = values[0] * 1e-15, values[1] * 1e-9
        seen = 1 / (chain + 1j * OMEGA * shunt) + complex(OMEGA * inductance / q, OMEGA * inductance)
        return [seen.real - z0, seen.imag]

    solution, _, found, message = fsolve(error, [50.0, 25.0], full_output=True)
    shunt, inductance = solution[0] * 1e-15, solution[1] * 1e-9
    if found != 1 or inductance <= 0:
        raise ValueError(f"no L-section of a Q-{q:g} coil brings {impedance:.4g} ohm to {z0:g} ohm: {message}")
    if shunt < 0:
        raise ValueError(f"the chain's capacitance exceeds the shunt arm by {-shunt * 1e15:.3g} fF")
    load = 1 / (chain + 1j * OMEGA * shunt)
    return inductance, shunt, load.real / z0


def signoff_sim(variant, bench, corners, out, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "-D", f"variant={variant}", "--corner", ",".join(corners),
               "--out", str(out), "-j", "1", *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed: {done.stdout[-400:]} {done.stderr[-400:]}")


def summaries(out, name):
    found = sorted(Path(out).rglob(name))
    if not found:
        raise RuntimeError(f"no {name} under {out}")
    return [json.loads(path.read_text()) for path in found]


def study(stages, width, length, coupling, corner, folder):
    variant = variant_name(stages, width, length, coupling, corner)
    place = folder / variant
    place.mkdir(parents=True, exist_ok=True)
    (place / "rect_chain.spice").write_text(chain_netlist(stages, width, length, coupling))
    (place / "held.sp").write_text(held_deck(stages, corner))
    print(f"{variant}: driving the chain at {len(DRIVES)} amplitudes", flush=True)

    # Find the drive that holds 5.4 uA into 1.4 V
    signoff_sim(variant, "held", [corner], place / "held", ["--at", "drive=" + ",".join(map(str, DRIVES))])
    points = sorted((entry["drive"], entry["iout"]) for entry in summaries(place / "held", "held.json"))
    currents = np.array([max(current, 1e-12) for _, current in points])
    if currents[-1] < HELD_CURRENT:
        raise RuntimeError(f"{variant}: {currents[-1] * 1e6:.2f} uA at the largest drive")
    drive = float(np.interp(math.log(HELD_CURRENT), np.log(currents), [value for value, _ in points]))
    signoff_sim(variant, "held", [corner], place / "operating", ["--at", f"drive={drive:.4f}"])
    point = summaries(place / "operating", "held.json")[0]
    impedance = complex(point["zin_re"], point["zin_im"])

    # Match at that point and run all three corners
    try:
        coil, shunt, share = design_match(impedance)
    except ValueError as error:
        print(f"{variant}: no match, {error}", flush=True)
        result = dict(variant=variant, stages=stages, width=width, length=length, coupling=coupling, match_corner=corner,
                      drive=drive, zin_re=impedance.real, zin_im=impedance.imag, unmatched=str(error))
        (place / "result.json").write_text(json.dumps(result, indent=1))
        return result
    (place / "match.spice").write_text(match_netlist(shunt))
    (place / "matched.sp").write_text(matched_deck(stages, coil))
    print(f"{variant}: Zin {impedance:.4g} ohm, coil {coil * 1e9:.3g} nH, shunt {shunt * 1e15:.3g} fF", flush=True)
    signoff_sim(variant, "matched", CORNERS, place / "matched")
    corners = {entry["corner"]: entry for entry in summaries(place / "matched", "matched.json")}
    result = dict(variant=variant, stages=stages, width=width, length=length, coupling=coupling, match_corner=corner, drive=drive, held_iout=point["iout"],
                  held_pin=point["pin"], zin_re=impedance.real, zin_im=impedance.imag, coil_nh=coil * 1e9,
                  shunt_ff=shunt * 1e15, match_share=share, corners=corners)
    (place / "result.json").write_text(json.dumps(result, indent=1))
    low = min(entry["vout"] for entry in corners.values())
    print(f"{variant}: lowest VOUT {low:.3f} V", flush=True)
    return result


def summarize(bench, folder):
    """Post script of the study's benches: print figures and leave a JSON summary in the run folder."""
    folder = Path(folder)
    if bench == "held":
        table = read_table(folder / "held.txt", ["t", "vrfc", "irfc", "iout"])
        voltage, current = fundamental(table["t"], table["vrfc"]), fundamental(table["t"], table["irfc"])
        drive = float(os.environ.get("SIGNOFF_DRIVE", "nan"))
        summary = dict(drive=drive, iout=time_mean(table["t"], table["iout"]), zin_re=(voltage / current).real,
                       zin_im=(voltage / current).imag, pin=0.5 * (voltage * current.conjugate()).real)
    else:
        windows = {name: read_table(folder / f"rf_{name}.txt", ["t", "vout", "vrf", "isrc"]) for name in ("prev", "last")}
        last = windows["last"]
        vout = time_mean(last["t"], last["vout"])
        s11 = reflection(fundamental(last["t"], last["vrf"]), fundamental(last["t"], last["isrc"]))
        summary = dict(corner=os.environ.get("SIGNOFF_CORNER", ""), vout=vout,
                       drift_mv=1e3 * (vout - time_mean(windows["prev"]["t"], windows["prev"]["vout"])),
                       s11_db=20 * math.log10(abs(s11)))
    (folder / f"{bench}.json").write_text(json.dumps(summary))
    for name, value in summary.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")


def report(results, command):
    lines = [
        "Stage study",
        "===========",
        "",
        f"Generated by ``{command}`` (tools/stages.py) from schematic runs of the chain with its estimated",
        "parasitics. Each variant gets its own low-pass L-section (a series coil of Q 15 from RFIN and a",
        "shunt MIM at RFC), designed where the chain holds 5.4 uA into 1.4 V at tt (into 1.09 V at the",
        "corner named where a variant ends in _m and a corner). VOUT is the mean of the last 200 carrier cycles of",
        "a 3 us run at -10 dBm into 5 uA, started with the ladder at 1.2 V, without detector, clamp or",
        "sink, so it can exceed the devices' rating. Drift is that mean less the one 1 us earlier. A",
        "negative VOUT means that the chain cannot hold 5 uA, so the bench's current load pulls VOUT",
        "below ground. Shunt is the MIM added to the chain's own capacitance, and a variant whose chain",
        "alone exceeds the shunt arm has no L-section of this form.",
        "",
        "+----------------+-------+------+--------+--------+-------+---------+---------+---------+---------+---------+",
        "| Variant        | Drive | Coil | Shunt  | Match  | S11   | VOUT tt | VOUT ss | VOUT ff | Lowest  | Drift   |",
        "|                | V     | nH   | fF     | share  | dB tt | V       | cold V  | hot V   | V       | max mV  |",
        "+================+=======+======+========+========+=======+=========+=========+=========+=========+=========+",
    ]
    for result in sorted(results, key=lambda entry: (entry["stages"], entry["width"], entry["length"], entry["coupling"])):
        if "unmatched" in result:
            rule = "+----------------+-------+------+--------+--------+-------+---------+---------+---------+---------+---------+"
            text = f"| {result['variant']:<14} | {result['drive']:5.3f} | no L-section: {result['unmatched']}"
            lines += [text.ljust(len(rule) - 1) + "|", rule]
            continue
        corners = result["corners"]
        low = min(corners[name]["vout"] for name in CORNERS)
        drift = max(abs(corners[name]["drift_mv"]) for name in CORNERS)
        lines.append(f"| {result['variant']:<14} | {result['drive']:5.3f} | {result['coil_nh']:4.1f} | {result['shunt_ff']:6.1f} "
                     f"| {result['match_share']:6.2f} | {corners['tt']['s11_db']:5.1f} | {corners['tt']['vout']:7.3f} "
                     f"| {corners['ss_cold']['vout']:7.3f} | {corners['ff_hot']['vout']:7.3f} | {low:7.3f} | {drift:7.2f} |")
        lines.append("+----------------+-------+------+--------+--------+-------+---------+---------+---------+---------+---------+")
    best = max((entry for entry in results if "corners" in entry), key=lambda entry: min(entry["corners"][name]["vout"] for name in CORNERS))
    lines += ["", f"The highest lowest VOUT is that of {best['variant']}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "summarize"])
    parser.add_argument("bench", nargs="?", help="held or matched, for summarize")
    parser.add_argument("-j", type=int, default=4, help="variants at once")
    parser.add_argument("--only", help="one variant, as n4_w3_l0.3 or n4_w3_l0.3_c14 (coupling side, um)")
    parser.add_argument("--record", default="doc/stages.rst")
    args = parser.parse_args(argv)
    if args.action == "summarize":
        summarize(args.bench, os.environ.get("SIGNOFF_DIR", "."))
        return 0

    folder = ROOT / "build" / "stages"
    grid = [parse_variant(args.only)] if args.only else GRID
    results, failed = [], []
    with concurrent.futures.ProcessPoolExecutor(args.j) as pool:
        jobs = {pool.submit(study, *entry, folder): variant_name(*entry) for entry in grid}
        for job in concurrent.futures.as_completed(jobs):
            try:
                results.append(job.result())
            except Exception as error:  # noqa: BLE001
                failed.append(jobs[job])
                print(f"{jobs[job]}: failed: {error}", flush=True)
    if failed or not results:
        print(f"stage study incomplete: {', '.join(failed) or 'no variant ran'}")
        return 1
    if not args.only:
        (ROOT / args.record).write_text(report(results, "make stages"))
        print(f"wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
