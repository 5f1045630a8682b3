import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import study
from indecomp import spice

CELL = study.SCHEMATIC
DECK = Path(__file__).with_suffix(".sp")
WORK = study.work("ramp_delay")

CORNER = "tt_0c"
SLOPES = (0.02, 0.04, 0.2, 0.4, 2, 20)
CHECKED = 0.2
SPAN = 25e-3
HOLD = 20e-9
TMAX = 50e-12

# the bench's own 0.1 mV grid would leave up to 5 ns of error at 0.02 mV/ns, so its fine part is cut to 1 uV
TRIP_GRID = {"span": 15e-3, "fine_step": 1e-6}


def ramp(corner: spice.Corner, trip: float, slope: float, tmax: float) -> float:
    rate = slope * 1e6
    limit = int(2 * (2 * SPAN / rate + HOLD) / tmax) + 1000
    folder = WORK / f"ramp_{slope:g}_{tmax * 1e12:g}ps"
    at = corner.changed(slope=rate, span=SPAN, trip=trip, hold=HOLD, tmax=tmax)
    delay = spice.run(DECK, folder, at, [CELL], steps=limit).figure("delay_ns")
    if delay <= 0:
        raise spice.SpiceError(f"out switched before vp reached the trip point at {slope:g} mV/ns; see {folder / 'run.log'}")
    return delay


def main() -> int:
    study.require(CELL)
    corner = spice.corners(study.LIMITS)[CORNER]

    # trip point first, because every ramp is timed from it
    with ThreadPoolExecutor(study.WORKERS) as pool:
        trip_run = pool.submit(spice.run, study.BENCHES / "trip.sp", WORK / "trip", corner.changed(**TRIP_GRID), [CELL])
        step_run = pool.submit(spice.run, study.BENCHES / "delay.sp", WORK / "step", corner, [CELL])
        trip_mv = trip_run.result().figure("trip_rise_mv")
        delays = {slope: pool.submit(ramp, corner, trip_mv * 1e-3, slope, TMAX) for slope in SLOPES}
        halved = pool.submit(ramp, corner, trip_mv * 1e-3, CHECKED, TMAX / 2)
        step = step_run.result().figure("tpd_rise_ns")
        delays = {slope: future.result() for slope, future in delays.items()}
        halved = halved.result()

    change = (halved - delays[CHECKED]) / delays[CHECKED] * 100
    print("| corner | rising trip point (mV above vref) | step delay, tpd_rise_ns (ns) |")
    print("| --- | --- | --- |")
    print(f"| {CORNER} | {trip_mv:.4f} | {step:.3f} |")
    print()
    print("| slope (mV/ns) | maximum step (ps) | delay past the trip point (ns) | change (%) |")
    print("| --- | --- | --- | --- |")
    for slope in SLOPES:
        print(f"| {slope:g} | {TMAX * 1e12:g} | {delays[slope]:.3f} | |")
    print(f"| {CHECKED:g} | {TMAX / 2 * 1e12:g} | {halved:.3f} | {change:+.3f} |")

    # sanity of the trend, reported and not enforced
    ordered = [delays[slope] for slope in sorted(SLOPES)]
    if any(slow <= fast for slow, fast in zip(ordered, ordered[1:])):
        print("note: the delay does not grow at every step down in slope", file=sys.stderr)
    fastest = delays[max(SLOPES)]
    if abs(fastest - step) > 0.3 * step:
        print(f"note: at {max(SLOPES):g} mV/ns the delay is {fastest:.3f} ns, more than 30 % from the step delay", file=sys.stderr)

    if abs(change) >= 1:
        print(f"halving the maximum step moved the {CHECKED:g} mV/ns delay by {change:.2f} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    study.main(main)
