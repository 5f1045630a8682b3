import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import study
from indecomp import spice

CELL = study.SCHEMATIC
DECK = Path(__file__).with_suffix(".sp")
WORK = study.work("input_pair_op")

STEP = 0.1e-3
FIGURES = ("id_ua", "gm_ms", "gm_over_id", "iss_ua", "iss_over_gm_mv")
TERMINALS = ("gds_ms", "gmb_ms", "vgs_mv", "vds_mv", "vsb_mv")


def operating_point(corner: spice.Corner, folder: str, dvp: float = 0.0) -> dict[str, float]:
    run = spice.run(DECK, WORK / folder, corner.changed(dvp=dvp), [CELL])
    found = {name: run.figure(name) for name in FIGURES + TERMINALS}
    if not all(math.isfinite(value) for value in found.values()) or found["id_ua"] <= 0 or found["gm_ms"] <= 0:
        raise spice.SpiceError(f"m1 has no forward current or gm at {corner.name}; see {run.folder / 'run.log'}")
    return found


def main() -> int:
    study.require(CELL)
    signoff = spice.corners(study.LIMITS)
    room = dataclasses.replace(signoff["tt_0c"], name="tt_27c", temp=27.0)
    corners = {"tt_27c": room, **signoff}

    with ThreadPoolExecutor(study.WORKERS) as pool:
        points = {name: pool.submit(operating_point, corner, name) for name, corner in corners.items()}
        above = pool.submit(operating_point, room, "tt_27c_above", STEP)
        below = pool.submit(operating_point, room, "tt_27c_below", -STEP)
        points = {name: future.result() for name, future in points.items()}
        above, below = above.result(), below.result()

    print("| corner | process | temperature (C) | id (uA) | gm (mS) | gm/id (1/V) | iss (uA) | iss/gm (mV) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for name, corner in corners.items():
        point = points[name]
        print(f"| {name} | {corner.process} | {corner.temp:g} | {point['id_ua']:.3f} | {point['gm_ms']:.4f} "
              f"| {point['gm_over_id']:.2f} | {point['iss_ua']:.3f} | {point['iss_over_gm_mv']:.2f} |")

    # central difference of the m1 current, with the drain and body terms of the tail and load movement taken out
    centre = points["tt_27c"]
    current = above["id_ua"] - below["id_ua"]
    gate = above["vgs_mv"] - below["vgs_mv"]
    drain = above["vds_mv"] - below["vds_mv"]
    body = above["vsb_mv"] - below["vsb_mv"]
    plain = current / gate
    corrected = (current - centre["gds_ms"] * drain + centre["gmb_ms"] * body) / gate
    difference = (corrected - centre["gm_ms"]) / centre["gm_ms"] * 100

    print()
    print("| corner | vp step (mV) | gm, operating point (mS) | did/dvgs (mS) | did/dvgs less gds and gmb terms (mS) "
          "| difference (%) |")
    print("| --- | --- | --- | --- | --- | --- |")
    print(f"| tt_27c | +/-{STEP * 1e3:g} | {centre['gm_ms']:.5f} | {plain:.5f} | {corrected:.5f} | {difference:+.1e} |")

    if abs(difference) >= 1:
        print(f"the finite difference is {difference:+.2f} % from the operating-point gm", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    study.main(main)
