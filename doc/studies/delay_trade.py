"""Candidates against the design in designs/comparator.json, each laid out, extracted and simulated at the corners that
bind it. The candidates' sizes were chosen on the design before the global search, which that file held when the
figures of Delay, offset and supply of the sized comparator were made.

Usage: delay_trade.py [--offset] [--cores N] [CANDIDATE ...]   (default: every candidate)
"""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import study
from indecomp import spice
from indecomp.comparator import Comparator
from indecomp.devices import DesignError

WORK = study.work("delay_trade")
SAMPLES = 40


def simulate(job):
    """One run of the table; a run that fails gives its error in place of its figures."""
    deck, folder, corner, cells, seed, mismatch = job
    try:
        return spice.run(deck, folder, corner, cells, seed=seed, mismatch=mismatch).values
    except spice.SpiceError as error:
        return {"error": str(error)}


def device(record, path):
    part = record
    for key in path.split("."):
        part = part[key]
    return part


def scale(path, factor, fingers=None):
    """Width of one device times factor, each finger on the 10 nm grid of the design file."""
    def change(record):
        part = device(record, path)
        ng = fingers or part["ng"]
        finger = round(float(part["w"].split()[0]) * factor / ng, 2)
        part["w"], part["ng"] = f"{finger * ng:.2f} um", ng
    return change


def size(path, w_um, l_um, ng):
    def change(record):
        part = device(record, path)
        part["w"], part["l"], part["ng"] = f"{w_um:g} um", f"{l_um:g} um", ng
    return change


CROSS = "decision.cross"
DECISION_L_06 = [size("decision.diode", 0.72, 0.6, 2), size(CROSS, 1.02, 0.6, 2)]

CANDIDATES = {
    "committed": [],
    "first_cut_buffer": [size("buffer.load", 4, 0.5, 1), size("inverter.n", 2, 0.13, 1), size("inverter.p", 4, 0.13, 2)],
    "small_buffer_pair": [size("buffer.pair", 0.5, 0.2, 1)],
    "short_tail": [size("bias.diode", 4, 1, 1), size("bias.tail", 19.2, 1, 5)],
    "cross_0.98": [size(CROSS, 0.98, 0.3, 2)],
    "cross_1.00": [size(CROSS, 1.0, 0.3, 2)],
    "copies_1.5": [size("copies", 6, 0.3, 3)],
    "copies_1.5_tail_40": [size("copies", 6, 0.3, 3), size("bias.tail", 32, 2, 10)],
    "decision_1.5x": [scale("decision.diode", 1.5), scale(CROSS, 1.5)],
    "decision_l_0.45_cross_0.98": [size("decision.diode", 0.72, 0.45, 2), size(CROSS, 0.98, 0.45, 2)],
    "decision_l_0.6": DECISION_L_06,
    "decision_and_mirrors_l_0.6": DECISION_L_06 + [size("preamp.load", 8, 0.6, 4), size("copies", 8, 0.6, 4)],
}

DELAYS = [("ss_85c", 0.5), ("ss_85c", 0.65), ("ss_85c", 0.85)]
TRIPS = [("ff_85c", 0.65), ("ss_85c", 0.85)]
SUPPLY = ("ff_85c", 0.85)
DELAY, TRIP, SUPPLY_BENCH = (study.BENCHES / f"{bench}.sp" for bench in ("delay", "trip", "supply"))

CONFIG = """include = "signoff/comparator.limits.toml"

[[cell]]
name = "comparator"
layout = "{folder}/comparator.gds"
schematic = "{folder}/comparator.spice"
ports = "vp vm out ibias vdd vss"
parasitics = "rc"
"""


def candidate(name):
    record = json.loads(study.DESIGN.read_text())
    record.pop("sizing", None)
    for change in CANDIDATES[name]:
        change(record)
    record.pop("derived", None)
    design = Comparator.from_record(record)
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "design.json"
    design.save(path)
    return design, folder, path


def build(name):
    """(extracted netlist, r, None) of one candidate, or (None, None, error text)."""
    try:
        design, folder, path = candidate(name)
    except DesignError as error:
        return None, None, f"{name}: {error}"
    relative = folder.relative_to(study.ROOT).as_posix()
    steps = [[sys.executable, "-m", "indecomp.cli", "netlist", str(path), "-o", str(folder / "comparator.spice")],
             [sys.executable, "-m", "indecomp.cli", "layout", str(path), "-o", str(folder / "comparator.gds")],
             ["signoff", "extract", f"{relative}/extract.toml", "comparator", "--to", f"{relative}/extracted",
              "--out", f"{relative}/extract", "-j", "1"]]
    (folder / "extract.toml").write_text(CONFIG.format(folder=relative))
    for step in steps:
        done = subprocess.run(step, cwd=study.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0:
            return None, None, f"{name}: {' '.join(step[:4])} failed:\n{done.stdout[-2000:]}"
    extracted = folder / "extracted" / "comparator.spice"
    if not extracted.is_file():
        return None, None, f"{name}: no extracted netlist"
    return extracted, design.decision.ratio, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="*")
    parser.add_argument("--offset", action="store_true", help="40 mismatch samples of the trip bench at tt_85c")
    parser.add_argument("--cores", type=int, default=study.WORKERS)
    arguments = parser.parse_args()
    names = arguments.names or list(CANDIDATES)
    unknown = [name for name in names if name not in CANDIDATES]
    if unknown:
        print(f"unknown candidate {unknown[0]}; known: {', '.join(CANDIDATES)}", file=sys.stderr)
        return 2
    corners = spice.corners(study.LIMITS)

    # views and extraction
    cells, failures = {}, []
    with ThreadPoolExecutor(max_workers=arguments.cores) as pool:
        for name, (cell, ratio, error) in zip(names, pool.map(build, names)):
            if error:
                failures.append(error)
            else:
                cells[name] = (cell, ratio)

    # runs
    jobs = {}
    for name, (cell, _) in cells.items():
        folder = WORK / name / "runs"
        for corner, vref in DELAYS:
            jobs[(name, "delay", corner, vref)] = (DELAY, folder / f"delay_{corner}_{vref:g}", corners[corner].changed(vref=vref), [cell], spice.SEED, False)
        for corner, vref in TRIPS:
            jobs[(name, "trip", corner, vref)] = (TRIP, folder / f"trip_{corner}_{vref:g}", corners[corner].changed(vref=vref), [cell], spice.SEED, False)
        corner, vref = SUPPLY
        jobs[(name, "supply", corner, vref)] = (SUPPLY_BENCH, folder / f"supply_{corner}_{vref:g}", corners[corner].changed(vref=vref), [cell], spice.SEED, False)
        if arguments.offset:
            for sample in range(1, SAMPLES + 1):
                jobs[(name, "sample", sample)] = (TRIP, folder / f"sample_{sample}", corners["tt_85c"], [cell], sample, True)
    with ThreadPoolExecutor(max_workers=arguments.cores) as pool:
        results = dict(zip(jobs, pool.map(simulate, jobs.values())))

    # table
    def figure(key, name):
        value = results[key].get(name)
        if value is None:
            failures.append(f"{key}: {name} missing {results[key].get('error', '')}")
        return value

    def text(value, digits=2):
        return "failed" if value is None else f"{value:.{digits}f}"

    head = ["candidate", "r"] + [f"{c} {v:g} V rise / fall, ns" for c, v in DELAYS] + [f"V_SPH {c} {v:g} V, mV" for c, v in TRIPS]
    head += [f"supply {SUPPLY[0]} {SUPPLY[1]:g} V, uA"] + (["offset tt_85c, mV"] if arguments.offset else [])
    print("| " + " | ".join(head) + " |")
    print("|" + " --- |" * len(head))
    for name, (cell, ratio) in cells.items():
        row = [name, f"{ratio:.3f}"]
        for corner, vref in DELAYS:
            key = (name, "delay", corner, vref)
            row.append(f"{text(figure(key, 'tpd_rise_ns'))} / {text(figure(key, 'tpd_fall_ns'))}")
        for corner, vref in TRIPS:
            row.append(text(figure((name, "trip", corner, vref), "hysteresis_mv")))
        key = (name, "supply") + SUPPLY
        row.append(f"{text(figure(key, 'idd_out_high_ua'), 1)} / {text(figure(key, 'idd_out_low_ua'), 1)}")
        if arguments.offset:
            offsets = [figure((name, "sample", sample), "offset_mv") for sample in range(1, SAMPLES + 1)]
            valid = [value for value in offsets if value is not None]
            row.append(text(abs(np.mean(valid)) + 3 * np.std(valid, ddof=1)) if len(valid) == SAMPLES else "failed")
        print("| " + " | ".join(row) + " |")
    return study.failed(failures, len(jobs) + len(names))


if __name__ == "__main__":
    study.main(main)
