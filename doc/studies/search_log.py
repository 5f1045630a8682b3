"""Tables of a sizing search from its log: the cost of each kind of evaluation, the convergence, the best point of
each buffer form and every feasible point that no other beats on worst delay and offset model.
Usage: .venv/bin/python doc/studies/search_log.py build/search/points.jsonl"""

import sys
from pathlib import Path

from indecomp import search


def kind(record: dict) -> str:
    figures = record["figures"]
    if figures.get("delay_ns"):
        return "laid out and extracted"
    if figures.get("vsph_mv"):
        return "schematic runs only"
    if record["objective"] == search.FAILED_NS:
        return "failed"
    return "offset model only"


def row(record: dict) -> str:
    figures = record["figures"]
    vsph = [value for value in (figures.get("vsph_mv") or {}).values() if value is not None]
    headroom = figures.get("headroom_mv") or {}
    delay = search.worst_delay(figures.get("delay_ns"))
    cells = [str(record["index"]), record["name"], "nmos" if record["x"][0] >= 0.5 else "pmos",
             f"{delay:.3f}" if delay is not None else "",
             f"{figures['offset_model_mv']:.2f}" if figures.get("offset_model_mv") is not None else "",
             f"{min(vsph):.2f} to {max(vsph):.2f}" if vsph else "",
             f"{figures['supply_ua']:.1f}" if figures.get("supply_ua") is not None else "",
             " / ".join(f"{headroom[name]:.0f}" if headroom.get(name) is not None else "-"
                        for name in ("pair", "tail", "copies", "buffer_tail")),
             f"{figures['area_um2']:.0f}" if figures.get("area_um2") is not None else ""]
    return "| " + " | ".join(cells) + " |"


def main(path: str) -> int:
    records = search.read_log(Path(path))
    print("| evaluation | count | core-minutes | seconds each |\n| --- | --- | --- | --- |")
    kinds = {}
    for record in records:
        kinds.setdefault(kind(record), []).append(record["cpu_s"])
    for name, seconds in sorted(kinds.items()):
        print(f"| {name} | {len(seconds)} | {sum(seconds) / 60:.1f} | {sum(seconds) / len(seconds):.1f} |")
    total = sum(record["cpu_s"] for record in records) / 60
    print(f"| all | {len(records)} | {total:.1f} | {total * 60 / len(records):.1f} |\n")

    print("| evaluations | best objective, ns | feasible so far |\n| --- | --- | --- |")
    step = max(1, len(records) // 21)
    for count, best in search.convergence(records, step):
        feasible = sum(search.feasible(record) for record in records[:count])
        print(f"| {count} | {best:.3f} | {feasible} |")
    print()

    header = ("| index | point | buffer | worst delay, ns | offset model, mV | V_SPH, mV | supply, uA | "
              "headroom pair / tail / copies / buffer tail, mV | area, um2 |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    print(header)
    for form in ("pmos", "nmos"):
        mine = [record for record in records if ("nmos" if record["x"][0] >= 0.5 else "pmos") == form]
        if mine:
            print(row(min(mine, key=lambda record: record["objective"])))
    print()
    print(header)
    for record in search.front(records):
        print(row(record))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
