"""Where the delay of the extracted comparator goes: the time from the crossing of vref by vp to the crossing of
dp and dm, of vop and vom, of vdd/2 by bo and of vdd/2 by out, for each edge of the delay bench.

Usage: delay_marks.py [NETLIST] [CORNER VREF ...]   (default: build/extracted/comparator.spice, ss_85c 0.5 and 0.85)
"""

import sys

import numpy as np

import study
from indecomp import spice

EXTRACTED = study.ROOT / "build" / "extracted" / "comparator.spice"
PHASES = {"rise": (20e-9, 40e-9), "fall": (60e-9, 80e-9)}


def crossing(time, wave, level, start, stop):
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    above = wave[inside] > level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    if not len(flips):
        return None
    first, second = inside[flips[0]], inside[flips[0] + 1]
    return time[first] + (level - wave[first]) * (time[second] - time[first]) / (wave[second] - wave[first])


def marks(cell, corner, vref):
    folder = study.work("delay_marks") / f"{corner.name}_{vref:g}"
    run = spice.run(study.BENCHES / "delay.sp", folder, corner.changed(vref=vref), [cell], raw=True)
    waves = {name.lower(): np.asarray(values) for name, values in spice.read_raw(run.raw).items()}
    time = waves["time"]
    inner = {net: waves[f"v(xdut.{net})"] for net in ("tail", "dp", "dm", "vop", "vom", "bo")}
    rows = []
    for edge, (start, stop) in PHASES.items():
        zero = crossing(time, waves["v(vp)"], vref, start, stop)
        found = {"dp = dm": crossing(time, inner["dp"] - inner["dm"], 0.0, start, stop),
                 "vop = vom": crossing(time, inner["vop"] - inner["vom"], 0.0, start, stop),
                 "bo at vdd/2": crossing(time, inner["bo"], corner.vdd / 2, start, stop),
                 "out at vdd/2": crossing(time, waves["v(out)"], corner.vdd / 2, start, stop)}
        if zero is None or None in found.values():
            raise spice.SpiceError(f"{corner.name}, vref {vref:g} V, {edge}: a node did not cross in its phase")
        tail = inner["tail"][np.searchsorted(time, start)]
        rows.append((edge, tail, {name: (value - zero) * 1e9 for name, value in found.items()}))
    return rows


def main():
    arguments = sys.argv[1:]
    cell = EXTRACTED
    if len(arguments) % 2:
        cell = study.ROOT / arguments.pop(0)
    cases = [(arguments[index], float(arguments[index + 1])) for index in range(0, len(arguments), 2)] or [("ss_85c", 0.5), ("ss_85c", 0.85)]
    study.require(cell)
    corners = spice.corners(study.LIMITS)
    print("| corner | vref, V | edge | tail before the step, V | dp = dm, ns | vop = vom, ns | bo at vdd/2, ns | out at vdd/2, ns |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for name, vref in cases:
        for edge, tail, found in marks(cell, corners[name], vref):
            print(f"| {name} | {vref:g} | {edge} | {tail:.3f} | " + " | ".join(f"{value:.2f}" for value in found.values()) + " |")
    return 0


if __name__ == "__main__":
    study.main(main)
