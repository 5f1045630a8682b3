"""Largest static current and worst schematic delay of the design before the predriver (166495f) with other output
stages: its own inverter, a narrower inverter PMOS, and a predriver of several sizes before an output inverter.
Run from the project's root: .venv/bin/python doc/studies/output_stage.py"""

import dataclasses
from concurrent.futures import ThreadPoolExecutor

import study
from indecomp import spice
from indecomp.comparator import Comparator, Inverter
from indecomp.netlist import subcircuit
from indecomp.sizing import NMOS, PMOS, mos

BEFORE = study.ROOT / "tests" / "cases" / "comparator_before_supply.json"
WORK = study.work("output_stage")
CORNERS = ("tt_0c", "tt_85c", "ss_0c", "ss_85c", "ff_0c", "ff_85c")
VREFS = (0.5, 0.65, 0.85)
FIGURES = ("idd_out_high_ua", "idd_out_low_ua", "tpd_rise_ns", "tpd_fall_ns")

# (name, inverter n and p in um at L 0.13 um, predriver n and p or None)
STAGES = [
    ("inverter 1.54 / 3.32, as built", (1.54, 3.32), None),
    ("inverter 1.54 / 1.0", (1.54, 1.0), None),
    ("inverter 1.54 / 0.5", (1.54, 0.5), None),
    ("predriver 0.5 / 0.5, inverter 1.54 / 3.32", (1.54, 3.32), (0.5, 0.5)),
    ("predriver 0.3 / 0.5, inverter 1.54 / 3.32", (1.54, 3.32), (0.3, 0.5)),
    ("predriver 0.3 / 0.5, inverter 1.0 / 2.0", (1.0, 2.0), (0.3, 0.5)),
]


def inverter(n_um: float, p_um: float, field: str) -> Inverter:
    p_fingers = 2 if p_um > 2.0 else 1
    return Inverter(mos(NMOS, n_um, 0.13, 1, f"{field}.n"), mos(PMOS, p_um, 0.13, p_fingers, f"{field}.p"))


def variant(base: Comparator, output, predriver) -> Comparator:
    return dataclasses.replace(base, inverter=inverter(*output, "inverter"),
                               predriver=None if predriver is None else inverter(*predriver, "predriver"))


def run(job):
    name, cell, deck, corner, vref = job
    at = spice.corners(study.LIMITS)[corner].changed(vref=vref)
    folder = WORK / name / f"{deck}_{corner}_{vref:g}"
    return job, spice.run(study.BENCHES / f"{deck}.sp", folder, at, [cell]).values


def measure() -> int:
    base = Comparator.load(BEFORE)
    jobs = []
    for index, (name, output, predriver) in enumerate(STAGES):
        cell = WORK / f"stage{index}" / "comparator.spice"
        cell.parent.mkdir(parents=True, exist_ok=True)
        cell.write_text(subcircuit(variant(base, output, predriver)))
        jobs += [(f"stage{index}", cell, "supply", corner, vref) for corner in CORNERS for vref in VREFS]
        jobs += [(f"stage{index}", cell, "delay", "ss_85c", vref) for vref in VREFS]
    with ThreadPoolExecutor(study.WORKERS) as pool:
        done = list(pool.map(run, jobs))
    failures = []
    print("| output stage | out high, uA | out low, uA | worst delay at ss_85c, ns |")
    print("| --- | --- | --- | --- |")
    for index, (name, _, _) in enumerate(STAGES):
        runs = {deck: [values for job, values in done if job[0] == f"stage{index}" and job[2] == deck] for deck in ("supply", "delay")}
        found = {key: [values.get(key) for values in runs["supply" if key.startswith("idd") else "delay"]] for key in FIGURES}
        missing = [key for key, values in found.items() if None in values]
        if missing:
            failures += [f"{name}: {key}" for key in missing]
            continue
        worst = {key: max(values) for key, values in found.items()}
        print(f"| {name} | {worst['idd_out_high_ua']:.2f} | {worst['idd_out_low_ua']:.2f} "
              f"| {max(worst['tpd_rise_ns'], worst['tpd_fall_ns']):.3f} |")
    return study.failed(failures, len(STAGES) * 4)


if __name__ == "__main__":
    study.main(measure)
