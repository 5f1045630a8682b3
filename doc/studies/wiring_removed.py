"""Propagation delay of the extracted comparator with some or all of its wiring capacitance taken out."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import study
from indecomp import spice

CONFIG = "signoff/comparator.toml"
EXTRACTED = study.ROOT / "build" / "extracted" / "comparator.spice"
BENCH = study.BENCHES / "delay.sp"
WORK = study.work("wiring_removed")

CASES = [("tt_0c", 0.65), ("tt_0c", 0.85), ("ss_85c", 0.85)]

# with "rc" parasitics the other pieces of a net are named NET__*
DECISION_NETS = re.compile(r"(vop|vom)(__\w+)?", re.I)


def cards(text: str) -> list[str]:
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def capacitor(card: str) -> tuple[str, str, float] | None:
    """The two nets and the value of a capacitor element, or None for any other card.
    The kit's devices, MIM capacitors among them, are X instances of its subcircuits, so a C element can
    only be wiring that the extractor added."""
    fields = card.split()
    if not fields or fields[0][0].upper() != "C":
        return None
    if len(fields) != 4:
        raise ValueError(f"a capacitor card that is not 'name net net value': {card}")
    return fields[1], fields[2], float(fields[3])


def stripped(lines: list[str], removed) -> tuple[str, float]:
    kept, total = [], 0.0
    for card in lines:
        element = capacitor(card)
        if element and removed(element):
            total += element[2]
        else:
            kept.append(card)
    return "\n".join(kept), total


def delay(name: str, cell: Path, corner: spice.Corner, vref: float) -> dict:
    folder = WORK / name / f"{corner.name}_vref_{vref:g}"
    try:
        run = spice.run(BENCH, folder, corner.changed(vref=vref), [cell])
        return {"rise": run.figure("tpd_rise_ns"), "fall": run.figure("tpd_fall_ns")}
    except spice.SpiceError as error:
        return {"error": f"{name} at {corner.name}, vref {vref:g} V: {error}"}


def main() -> int:
    study.require(study.LAYOUT, study.SCHEMATIC)

    # extraction
    done = subprocess.run(["signoff", "extract", CONFIG], cwd=study.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not EXTRACTED.is_file():
        print(f"signoff extract failed (exit {done.returncode}):\n{done.stdout}", file=sys.stderr)
        return 1
    lines = cards(EXTRACTED.read_text())

    # variants
    WORK.mkdir(parents=True, exist_ok=True)
    choices = {
        "none removed": lambda element: False,
        "all removed": lambda element: True,
        "vop and vom removed": lambda element: any(DECISION_NETS.fullmatch(net) for net in element[:2]),
    }
    cells, removed = {}, {}
    for name, choice in choices.items():
        text, removed[name] = stripped(lines, choice)
        cells[name] = WORK / f"{name.replace(' ', '_')}.spice"
        cells[name].write_text(text)
    cells["schematic"], removed["schematic"] = study.SCHEMATIC, None

    # runs
    corners = spice.corners(study.LIMITS)
    with ThreadPoolExecutor(max_workers=study.WORKERS) as pool:
        futures = {(name, corner, vref): pool.submit(delay, name.replace(" ", "_"), cell, corners[corner], vref)
                   for name, cell in cells.items() for corner, vref in CASES}
        results = {key: future.result() for key, future in futures.items()}

    # table
    print("| netlist | corner | vref (V) | removed (fF) | tpd_rise (ns) | tpd_fall (ns) |")
    print("|---|---|---|---|---|---|")
    failures = []
    for (name, corner, vref), result in results.items():
        capacitance = "n/a" if removed[name] is None else f"{removed[name] * 1e15:.1f}"
        if "error" in result:
            failures.append(result["error"])
            print(f"| {name} | {corner} | {vref:.2f} | {capacitance} | failed | failed |")
        else:
            print(f"| {name} | {corner} | {vref:.2f} | {capacitance} | {result['rise']:.3f} | {result['fall']:.3f} |")

    return study.failed(failures, len(results))


if __name__ == "__main__":
    study.main(main)
