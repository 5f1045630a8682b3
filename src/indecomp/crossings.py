from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

FIGURES = {"delay": ("tpd_rise_ns", "tpd_fall_ns"), "supply": ("idd_out_high_ua", "idd_out_low_ua")}
SUMMARY = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: [\w.]+=\S+)*): (?P<figures>.+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    corner: str
    vref: str
    name: str
    value: float | None
    limit: float

    @property
    def status(self) -> str:
        if self.value is None:
            return "missing"
        return "met" if self.value <= self.limit else "missed"


def limits(path: Path) -> dict[str, float]:
    """The lowest binding max of every figure held at the ends of the input range."""
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read the limits {path}: {error}") from error

    found: dict[str, float] = {}
    for row in rows:
        if row.get("stretch") or "samples" in row or "max" not in row or "vref" not in row.get("at", {}):
            continue
        name = row["figure"].split(".")[-1]
        found[name] = min(found.get(name, math.inf), float(row["max"]))

    lacking = [name for names in FIGURES.values() for name in names if name not in found]
    if lacking:
        raise CrossingError(f"no binding row at vref holds {', '.join(lacking)} in {path}")
    return found


def figures(log: Path, bounds: dict[str, float]) -> list[Figure]:
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CrossingError(f"cannot read the run {log}: {error.strerror}") from error

    summaries = [found for line in text.splitlines() if (found := SUMMARY.fullmatch(line.strip()))
                 and found["bench"] in FIGURES]
    if len(summaries) != 1:
        raise CrossingError(f"{log} holds {len(summaries)} bench summaries, where one was expected")
    summary = summaries[0]

    at = dict(item.split("=", 1) for item in summary["at"].split())
    if "vref" not in at:
        raise CrossingError(f"{log} names no vref")

    printed = {}
    for item in summary["figures"].split(", "):
        name, _, value = item.partition("=")
        if value == "none":
            printed[name] = None
        elif NUMBER.fullmatch(value) and math.isfinite(float(value)):
            printed[name] = float(value)
        else:
            raise CrossingError(f"{name} in {log} is not a number: {value!r}")

    return [Figure(summary["corner"], at["vref"], name, printed.get(name), bounds[name])
            for name in FIGURES[summary["bench"]]]


def table(rows: list[Figure]) -> str:
    lines = ["| corner | vref (V) | figure | value | limit | status |", "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        value = "none" if row.value is None else f"{row.value:g}"
        lines.append(f"| {row.corner} | {row.vref} | {row.name} | {value} | at most {row.limit:g} | {row.status} |")
    return "\n".join(lines) + "\n"


def report(logs: list[Path], limits_path: Path) -> tuple[str, bool]:
    bounds = limits(limits_path)
    rows = [figure for log in logs for figure in figures(log, bounds)]
    return table(rows), all(row.status == "met" for row in rows)
