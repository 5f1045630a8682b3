"""Writes doc/result.md, every figure of a sign-off run of the committed design on its extracted netlist, from the
run's report.json, spec/values.csv, the delay runs of the 10 mV rows and the runs of each fault. Run from the
project's root after `signoff run signoff/comparator.toml`:
python3 doc/result_table.py [build/signoff/comparator] [doc/result.md]"""

import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from indecomp.comparator import Comparator, design_hash  # noqa: E402
from indecomp.devices import DesignError  # noqa: E402
from indecomp.netlist import subcircuit  # noqa: E402

DESIGN = Path("designs/comparator.json")
LIMITS = Path("signoff/comparator.limits.toml")
CONFIG = Path("signoff/comparator.toml")
SCHEMATIC = "build/spice/comparator.spice"
CORNER = r"[a-z]{2}_\d+c"
WHERE = (
    ("corner", re.compile(rf"^(?P<corner>{CORNER})$")),
    ("vref", re.compile(rf"^(?P<corner>{CORNER}) vref=(?P<vref>[\d.]+)$")),
    ("statistic", re.compile(rf"^(?P<corner>{CORNER}), 3sigma of (?P<count>\d+) samples$")),
    ("sample", re.compile(rf"^(?P<corner>{CORNER}) sample (?P<sample>\d+)$")),
    ("cell", re.compile(r"^the bounding box of (?P<cell>\w+)$")),
)
OUT_OF_REACH = re.compile(r"^(\w+) is unmet and recorded as out of reach: ")
STRETCH = re.compile(r"^stretch row (\w+), (met|missed|not measured)(?:: (.*))?$")
NO_VALUE = re.compile(r"^(\d+) of (\d+) runs gave no value")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
DIGITS = {"ns": 2, "mV": 2, "uA": 2, "%": 2, "um2": 1}
CHECKS = ("lock", "drc", "lvs", "pex", "lef", "rebuilt")
PARAMETERS = {"vref": ("V", 1), "od": ("mV", 1e3), "cload": ("fF", 1e15), "ibias": ("uA", 1e6), "rsource": ("kohm", 1e-3),
              "ramp": ("V/s", 1)}
SUPPLY = "supply"


class TableError(RuntimeError):
    pass


def number(value: float, unit: str) -> str:
    return f"{value:.{DIGITS.get(unit, 0)}f}"


def with_unit(value: float, unit: str) -> str:
    return f"{number(value, unit)} {unit}".strip()


def read_json(path: Path) -> dict:
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: can't read the report ({error})") from None
    if not isinstance(found, dict):
        raise TableError(f"{path}: not a report")
    return found


def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: can't read it ({error})") from None


def check_design(report: dict, design: Path) -> str:
    """The design's hash, once the report's schematic is shown to be the netlist that `make views` writes from it."""
    try:
        text = subcircuit(Comparator.load(design), DESIGN.as_posix())
        digest = design_hash(design)
    except DesignError as error:
        raise TableError(str(error)) from None
    recorded = report.get("inputs", {}).get(SCHEMATIC)
    if recorded is None:
        raise TableError(f"the report records no hash of {SCHEMATIC}")
    if hashlib.sha256(text.encode()).hexdigest() != recorded:
        raise TableError(f"the report's {SCHEMATIC} is not the netlist of {design} (design {digest}): "
                         f"the run is of another design")
    return digest


def read_values(path: Path, rows: dict, corners: list[str]) -> dict[str, list[dict]]:
    """The figures of values.csv by row, each with the kind of its case and the case's fields, in the order of the
    corners of the limits file whatever the order of the file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: can't read the values ({error.strerror})") from None
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise TableError(f"{path}: not a values file of signoff (header {lines[0] if lines else 'missing'!r})")
    found = {}
    for number_, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != 5:
            raise TableError(f"{path}, line {number_}: {len(fields)} fields where there are 5")
        row, where, text, unit, netlist = fields
        if row not in rows:
            raise TableError(f"{path}, line {number_}: row {row!r} is not in {LIMITS}")
        if unit != rows[row].get("unit", ""):
            raise TableError(f"{path}, line {number_}: {row} in {unit!r} where the limits give {rows[row].get('unit', '')!r}")
        if netlist != "layout":
            raise TableError(f"{path}, line {number_}: {row} at {where} was run on the {netlist} netlist, not the extracted one")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}, line {number_}: {row} at {where} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number_}: {row} at {where} reads {text!r}")
        for kind, pattern in WHERE:
            match = pattern.match(where)
            if match:
                found.setdefault(row, []).append({"kind": kind, "where": where, "value": value, **match.groupdict()})
                break
        else:
            raise TableError(f"{path}, line {number_}: a case that this writer does not read: {where!r}")
    rank = lambda case: (corners.index(case["corner"]) if case.get("corner") in corners else len(corners),
                         float(case.get("vref") or 0), int(case.get("sample") or 0), case["where"], case["value"])
    return {row: sorted(cases, key=rank) for row, cases in found.items()}


def margin(value: float, row: dict) -> float:
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    if not sides:
        raise TableError(f"row {row['name']} has no limit")
    return min(sides)


def worst(cases: list[dict], row: dict) -> dict:
    """The case of least margin to the row's limits; of equal margins, the first."""
    return min(cases, key=lambda case: margin(case["value"], row))


def limit_text(row: dict) -> str:
    unit = row.get("unit", "")
    if row.get("min") is not None and row.get("min") == row.get("max"):
        return f"exactly {row['min']:g} {unit}".strip()
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip() if "max" in row else f"at least {row['min']:g} {unit}".strip()


def states(spec: dict, rows: dict) -> tuple[dict[str, str], dict[str, str]]:
    """The state of each row from the spec check's items and notes, and the note of each stretch row."""
    items = {item.get("name"): item.get("status") for item in spec.get("items", [])}
    reach, stretch, said = set(), {}, {}
    for note in spec.get("notes", []):
        match = OUT_OF_REACH.match(note) or STRETCH.match(note)
        if not match:
            raise TableError(f"report: a note of the spec check that this writer does not read: {note!r}")
        if match.re is OUT_OF_REACH:
            reach.add(match[1])
        else:
            stretch[match[1]], said[match[1]] = match[2], match[3] or ""
    found = {}
    for name, row in rows.items():
        if row.get("stretch"):
            if name not in stretch:
                raise TableError(f"report: no state for the stretch row {name}")
            found[name] = f"{stretch[name]} (stretch)"
        elif items.get(name) == "pass":
            found[name] = "met"
        elif items.get(name) == "fail":
            found[name] = "out of reach" if name in reach else "missed"
        else:
            raise TableError(f"report: no state for the row {name}")
    return found, said


def log_figures(log: Path, names: tuple[str, ...], required: tuple[str, ...] = ()) -> dict[str, float]:
    """The figures of names that a run's log prints, each once or always alike; a garbled one fails, and so does a
    required one that is missing."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{log}: can't read the run ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise TableError(f"{log}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value) or match[1] in found and found[match[1]] != value:
            raise TableError(f"{log}: {match[1]} reads {match[2]!r}")
        found[match[1]] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)}")
    return found


def from_logs(run: Path, row: dict, corners: list[str], note: str) -> list[dict]:
    """The cases of a row with no figure in values.csv, from its runs; a run without its figure gave no value."""
    bench, figure = row["figure"].split(".")
    at = row.get("at", {})
    if len(at) != 1 or isinstance(next(iter(at.values())), list):
        raise TableError(f"row {row['name']} has no figure in values.csv and no single case to read from its runs")
    key, value = next(iter(at.items()))
    cases = []
    for corner in corners:
        found = log_figures(run / "spec" / bench / f"{corner}_{key}_{value:g}" / "run.log", (figure,))
        cases.append({"kind": "corner", "where": corner, "corner": corner, "value": found.get(figure)})
    missing = sum(case["value"] is None for case in cases)
    match = NO_VALUE.match(note)
    if (int(match[1]) if match else 0) != missing:
        raise TableError(f"row {row['name']}: {missing} of its runs give no {figure}, where the report says {note!r}")
    return cases


def corner_table(names: list[str], rows: dict, values: dict, vref: str | None = None) -> list[str]:
    lines = ["| row | " + " | ".join(names) + " |", "| --- |" + " --- |" * len(names)]
    for name, cases in values.items():
        kind = "vref" if vref else "corner"
        by_corner = {case["corner"]: case["value"] for case in cases if case["kind"] == kind and case.get("vref") == vref}
        if not by_corner or name.startswith(SUPPLY):
            continue
        unit = rows[name].get("unit", "")
        cells = ["no value" if by_corner.get(corner) is None else number(by_corner[corner], unit) for corner in names]
        label = f"{name}, {unit}" if unit else name
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def fault_tables(run: Path, report: dict, config: dict, rows: dict, values: dict, corners: list[str]) -> list[str]:
    items = {item.get("name"): item for item in report["checks"]["faults"].get("items", [])}
    lines = ["| fault | must fail | state | sign-off says |", "| --- | --- | --- | --- |"]
    details = []
    for fault in config.get("fault", []):
        item = items.get(fault["name"])
        if item is None:
            raise TableError(f"report: the fault {fault['name']} of {CONFIG} has no item")
        state = {"pass": "caught", "fail": "not caught"}.get(item.get("status"))
        if state is None:
            raise TableError(f"report: the fault {fault['name']} is {item.get('status')!r}")
        lines.append(f"| {fault['name']} | {fault['fails']} | {state} | {item.get('text', '')} |")
        failing = rows[fault["fails"].split(":")[-1]]
        bench = failing["figure"].split(".")[0]
        shown = [row for row in rows.values() if row["figure"].split(".")[0] == bench and not row.get("at")
                 and not row.get("samples") and not row.get("stretch")]
        names = tuple(row["figure"].split(".")[1] for row in shown)
        logs = {corner: log_figures(run / "faults" / fault["name"] / "run" / "spec" / bench / corner / "run.log", names)
                for corner in corners}
        table = [f"| {fault['name']} | " + " | ".join(corners) + " |", "| --- |" + " --- |" * len(corners)]
        for row in shown:
            figure = row["figure"].split(".")[1]
            if row is not failing and not all(figure in found for found in logs.values()):
                continue
            without = {case["corner"]: case["value"] for case in values.get(row["name"], []) if case["kind"] == "corner"}
            cells = []
            for corner in corners:
                if corner not in without:
                    raise TableError(f"values.csv: no {row['name']} at {corner} to set the fault against")
                after = logs[corner].get(figure)
                unit = row.get("unit", "")
                if after is None:
                    cells.append(f"{number(without[corner], unit)} to no value")
                else:
                    change = f" ({(after / without[corner] - 1) * 100:+.1f} %)" if without[corner] else ""
                    cells.append(f"{number(without[corner], unit)} to {number(after, unit)}{change}")
            table.append(f"| {row['name']}, {row.get('unit', '')} | " + " | ".join(cells) + " |")
        details += [f"### {fault['name']}", "", *table, ""]
    return lines + [""] + details


def parameter(key: str, value: float) -> str:
    unit, scale = PARAMETERS.get(key, ("", 1))
    return f"{key} {value * scale:g} {unit}".strip()


def document(run: Path, design: Path = ROOT / DESIGN, limits_path: Path = ROOT / LIMITS, config_path: Path = ROOT / CONFIG) -> str:
    report = read_json(run / "report.json")
    for key in ("version", "verdict", "checks", "inputs"):
        if key not in report:
            raise TableError(f"{run / 'report.json'}: the report has no {key}")
    for check in ("spec", "faults", *CHECKS[1:5]):
        if check not in report["checks"]:
            raise TableError(f"{run / 'report.json'}: the report has no {check} check")
    digest = check_design(report, design)
    limits, config = read_toml(limits_path), read_toml(config_path)
    rows = {row["name"]: row for row in limits.get("spec", [])}
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not rows or not corners:
        raise TableError(f"{LIMITS}: no rows or no corners")
    values = read_values(run / "spec" / "values.csv", rows, corners)
    state, said = states(report["checks"]["spec"], rows)
    figures = report.get("figures", {})

    summary = ["| row | limit | worst | where | state |", "| --- | --- | --- | --- | --- |"]
    ordered = {}
    for name, row in rows.items():
        cases = values.get(name)
        if not cases:
            if not state[name].startswith("not measured"):
                raise TableError(f"values.csv: no figure of the row {name}, which the report calls {state[name]}")
            cases = from_logs(run, row, corners, said[name])
        ordered[name] = cases
        measured = [case for case in cases if case["value"] is not None]
        recorded = figures.get(f"spec.{name}")
        if not measured:
            if recorded is not None:
                raise TableError(f"row {name}: no run gave a value, where the report gives {recorded:g}")
            summary.append(f"| {name} | {limit_text(row)} | no value | none of {len(cases)} runs | {state[name]} |")
            continue
        chosen = worst(measured, row)
        if recorded is not None and not math.isclose(recorded, chosen["value"], rel_tol=1e-9, abs_tol=1e-12):
            raise TableError(f"row {name}: values.csv gives {chosen['value']:g} worst, the report {recorded:g}")
        where = chosen["where"] + (f", {len(cases) - len(measured)} of {len(cases)} runs without a value"
                                   if len(measured) < len(cases) else "")
        summary.append(f"| {name} | {limit_text(row)} | {with_unit(chosen['value'], row.get('unit', ''))} | {where} | {state[name]} |")

    params = {tuple(sorted(corner.get("params", {}).items())) for corner in limits["corner"]}
    common = ", ".join(parameter(key, value) for key, value in sorted(params.pop())) if len(params) == 1 else "those of each corner"
    vrefs = sorted({case["vref"] for cases in ordered.values() for case in cases if case["kind"] == "vref"}, key=float)

    mismatch = ["| row | corner | samples | least | greatest | worst case |", "| --- | --- | --- | --- | --- | --- |"]
    for name, cases in ordered.items():
        unit = rows[name].get("unit", "")
        groups = {}
        for case in cases:
            if case["kind"] in ("statistic", "sample"):
                groups.setdefault(case["corner"], []).append(case)
        for corner, group in groups.items():
            count = group[0]["count"] if group[0]["kind"] == "statistic" else str(len(group))
            least, greatest = min(case["value"] for case in group), max(case["value"] for case in group)
            label = "mean - 3 sigma, mean + 3 sigma" if group[0]["kind"] == "statistic" else \
                f"sample {worst(group, rows[name])['sample']}"
            mismatch.append(f"| {name} | {corner} | {count} | {with_unit(least, unit)} | {with_unit(greatest, unit)} | {label} |")

    checks = ["| check | state | result |", "| --- | --- | --- |"]
    for name in CHECKS:
        check = report["checks"].get(name)
        if check is None:
            continue
        texts = "; ".join(f"{item.get('name')}: {item.get('text')}" for item in check.get("items", []))
        checks.append(f"| {name} | {check.get('status')} | {texts} |")

    return "\n".join([
        "# Sign-off figures of the comparator", "",
        f"Generated by doc/result_table.py from the run of `signoff run signoff/comparator.toml` (signoff "
        f"{report['version']}, verdict {report['verdict']}) on design {digest}, the file {DESIGN}. Edit the script, not "
        f"this file.", "",
        f"Every figure is of the extracted netlist of the built layout. Unless a table says otherwise, each run is at the "
        f"corner parameters of the limits file ({common}). The delay, trip, supply and ramp testbenches drive vp and vm "
        f"from ideal sources, and only the kickback testbench uses rsource. A source resistance therefore adds to every "
        f"delay in these tables. Other documents point to these tables.", "",
        "## Rows", "", *summary, "",
        "## By corner", "",
        "The supply at each corner and vref, with the input where it was drawn, is in Supply of the sized comparator.", "",
        *corner_table(corners, rows, ordered), "",
        *[line for vref in vrefs for line in ([f"With vref {vref} V:", ""] + corner_table(corners, rows, ordered, vref) + [""])],
        "## Under mismatch", "", *mismatch, "",
        "## Rule checks", "", *checks, "",
        "## Faults", "",
        "Each fault is planted in a copy of the project, whose views are rebuilt. Its tables give each figure at each corner "
        "without and with the fault.", "",
        *fault_tables(run, report, config, rows, ordered, corners),
    ]).rstrip("\n") + "\n"


def write_table(arguments: list[str], default: str, make, name: str) -> int:
    """Writes the table that make gives for the run folder of arguments[0] to arguments[1], or nothing on an error."""
    run = Path(arguments[0]) if arguments else Path("build/signoff/comparator")
    out = Path(arguments[1]) if len(arguments) > 1 else Path(default)
    try:
        text = make(run)
    except TableError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


def main(arguments: list[str]) -> int:
    return write_table(arguments, "doc/result.md", document, "result_table")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
