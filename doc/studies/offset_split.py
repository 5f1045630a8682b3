"""Offset and hysteresis under mismatch at tt_0c, with the kit's mismatch left on one group of devices at a time."""

import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import study
from indecomp import spice
from indecomp.comparator import Comparator
from indecomp.netlist import subcircuit

BENCH = study.BENCHES / "trip.sp"
WORK = study.work("offset_split")

CORNER = "tt_0c"
SEEDS = range(1, 41)

GROUPS = {
    "decision": ("M5", "M6", "M7", "M8"),
    "input pair": ("M1", "M2"),
    "loads and copies": ("M3", "M4", "M3C", "M4C"),
    "everything else": ("MB0", "MB1", "MB2", "MB3", "MC", "MBT", "MP1", "MP2", "MN1", "MN2", "MIN", "MIP"),
}
ALL = "all devices"


def variant(design: Comparator, kept: set[str]) -> str:
    """The subcircuit with mm_ok=0 on every device outside kept, which the kit's mismatch models read as no mismatch."""
    lines = []
    for line in subcircuit(design).split("\n"):
        if line.startswith("X") and line.split()[0][1:] not in kept:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def trip(group: str, cell: Path, corner: spice.Corner, seed: int) -> dict:
    folder = WORK / group.replace(" ", "_") / f"seed_{seed:02d}"
    try:
        run = spice.run(BENCH, folder, corner, [cell], seed=seed, mismatch=True)
        return {"offset": run.figure("offset_mv"), "hysteresis": run.figure("hysteresis_mv")}
    except spice.SpiceError as error:
        return {"error": f"{group}, seed {seed}: {error}"}


def main() -> int:
    design = Comparator.load(study.DESIGN)
    names = {instance.name for instance in design.instances()}
    grouped = [name for members in GROUPS.values() for name in members]
    if sorted(grouped) != sorted(names):
        print(f"the groups do not split the devices {sorted(names)} exactly once", file=sys.stderr)
        return 1
    corner = spice.corners(study.LIMITS)[CORNER]

    # variants
    WORK.mkdir(parents=True, exist_ok=True)
    cells = {}
    for group, members in [*GROUPS.items(), (ALL, tuple(names))]:
        cells[group] = WORK / f"{group.replace(' ', '_')}.spice"
        cells[group].write_text(variant(design, set(members)))

    # runs
    with ThreadPoolExecutor(max_workers=study.WORKERS) as pool:
        futures = {group: [pool.submit(trip, group, cell, corner, seed) for seed in SEEDS] for group, cell in cells.items()}
        results = {group: [future.result() for future in runs] for group, runs in futures.items()}

    # table
    print(f"Trip bench at {CORNER} on the schematic, seeds {SEEDS.start} to {SEEDS.stop - 1}, mismatch on the group only.")
    print()
    print("| group | samples | offset mean (mV) | offset sigma (mV) | hysteresis mean (mV) | hysteresis sigma (mV) |")
    print("|---|---|---|---|---|---|")
    sigmas, failures = {}, []
    for group, runs in results.items():
        good = [result for result in runs if "error" not in result]
        failures += [result["error"] for result in runs if "error" in result]
        if len(good) < 2:
            print(f"| {group} | {len(good)} | | | | |")
            continue
        offsets = [result["offset"] for result in good]
        windows = [result["hysteresis"] for result in good]
        sigmas[group] = statistics.stdev(offsets)
        print(f"| {group} | {len(good)} | {statistics.mean(offsets):.2f} | {sigmas[group]:.2f} "
              f"| {statistics.mean(windows):.2f} | {statistics.stdev(windows):.2f} |")

    print()
    print("| offset sigma | value (mV) |")
    print("|---|---|")
    if all(group in sigmas for group in GROUPS):
        print(f"| root-sum-square of the four groups | {math.sqrt(sum(sigmas[group] ** 2 for group in GROUPS)):.2f} |")
    if ALL in sigmas:
        print(f"| {ALL} | {sigmas[ALL]:.2f} |")

    return study.failed(failures, len(SEEDS) * len(cells))


if __name__ == "__main__":
    study.main(main)
