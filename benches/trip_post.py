import json
import math
import os
import re
import sys
from pathlib import Path

DESIGN = Path("designs/comparator.json")
MEASURED = re.compile(r"\s*hysteresis_mv\s*=\s*(.*?)\s*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def fail(message):
    # signoff reads figures from stderr as well, so the prefix keeps a message from reading as name = value
    sys.exit(f"trip_post: {message}")


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        fail(f"{name} is not set")
    return value


def number(text):
    value = float(text) if NUMBER.fullmatch(text.strip()) else math.nan
    return value if math.isfinite(value) else None


def measured(log):
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        fail(f"cannot read the deck's output {log}: {error.strerror}")

    values = []
    for line in text.splitlines():
        found = MEASURED.fullmatch(line)
        if found:
            value = number(found[1])
            if value is None:
                fail(f"hysteresis_mv in {log} is not a number: {found[1]!r}")
            values.append(value)

    if not values:
        refusal = next((line.strip() for line in text.splitlines() if "no trip figures" in line), None)
        if refusal:
            fail(f"no hysteresis_mv in {log}, and the deck printed: {refusal}")
        fail(f"no hysteresis_mv in {log}, and no 'no trip figures' line either")
    if len(set(values)) > 1:
        fail(f"hysteresis_mv appears in {log} with different values: {', '.join(map(repr, values))}")
    if values[0] <= 0:
        fail(f"hysteresis_mv in {log} is not above zero: {values[0]!r}")
    return values[0]


def predicted(corner, vref):
    try:
        design = json.loads(DESIGN.read_text())
    except OSError as error:
        fail(f"cannot read the design {DESIGN}: {error.strerror}")
    except ValueError as error:
        fail(f"the design {DESIGN} is not JSON: {error}")

    sizing = design.get("sizing") if isinstance(design, dict) else None
    table = sizing.get("vsph_mv") if isinstance(sizing, dict) else None
    if not isinstance(table, dict):
        fail(f"the design {DESIGN} has no sizing.vsph_mv table")
    entries = table.get(corner)
    if not isinstance(entries, dict):
        fail(f"sizing.vsph_mv in {DESIGN} has no table for corner {corner}")

    # keys are vref in volts as text, so they are compared as numbers
    matches = []
    for key, value in entries.items():
        if number(key) is None:
            fail(f"sizing.vsph_mv.{corner} in {DESIGN} has a key that is not a vref in volts: {key!r}")
        if abs(number(key) - vref) <= 1e-9:
            matches.append(value)
    if not matches:
        fail(f"sizing.vsph_mv.{corner} in {DESIGN} has no entry for vref {vref:g} V")
    if len(matches) > 1:
        fail(f"sizing.vsph_mv.{corner} in {DESIGN} has {len(matches)} entries for vref {vref:g} V")

    value = matches[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        fail(f"sizing.vsph_mv.{corner} in {DESIGN} holds {value!r} for vref {vref:g} V, not a positive number")
    return float(value)


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    vref = number(setting("SIGNOFF_VREF"))
    if vref is None:
        fail(f"SIGNOFF_VREF is not a number: {os.environ['SIGNOFF_VREF']!r}")

    hysteresis = measured(folder / "run.log")
    prediction = predicted(corner, vref)
    print(f"hysteresis_error_pct = {(prediction - hysteresis) / hysteresis * 100!r}")


if __name__ == "__main__":
    main()
