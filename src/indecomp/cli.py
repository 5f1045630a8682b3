"""indecomp: build the views of a block from its design file."""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .comparator import Comparator
from .devices import DesignError
from .hysteresis import ModelError
from .netlist import subcircuit, write_atomic

ROOT = Path(__file__).resolve().parents[2]


def kit_klayout() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so the kit's KLayout PCells can't be found")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "klayout")
    if not folder.is_dir():
        raise DesignError(f"the kit's KLayout folder is missing under PDK_ROOT ({folder.name})")
    return str(folder)


def build_netlist(design_path: Path, out: Path) -> None:
    design = Comparator.load(design_path)
    write_atomic(out, subcircuit(design, design_path.as_posix()))


def build_layout(design_path: Path, out: Path) -> None:
    Comparator.load(design_path)
    klayout = shutil.which("klayout")
    if not klayout:
        raise DesignError("klayout is not on PATH")
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.stem + ".tmp.gds")
    temporary.unlink(missing_ok=True)
    command = [klayout, "-zz", "-r", str(ROOT / "src" / "indecomp" / "layout.py"),
               "-rd", f"design={design_path}", "-rd", f"gds={temporary}"]

    # The kit's PCell library writes and deletes fixed names such as rfnmos_code_pre.py in the temporary
    # folder while it loads, so two KLayout runs that start together can lose the library. Each run gets its own.
    with tempfile.TemporaryDirectory(prefix="indecomp-klayout-") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=kit_klayout(), PYTHONPATH=str(ROOT / "src"), TMPDIR=scratch)
        result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not temporary.exists():
        temporary.unlink(missing_ok=True)
        said = [line.removeprefix("indecomp layout: ") for line in result.stderr.splitlines() if line.startswith("indecomp layout: ")]
        raise DesignError(said[-1] if said else f"the layout generator failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    temporary.replace(out)


def build_lef(gds: Path, out: Path, cell: str) -> None:
    from .lef import write_lef
    write_lef(gds, out, cell)


def workers() -> int:
    return max(1, min(4, len(os.sched_getaffinity(0))))


def size(arguments) -> None:
    import json

    if arguments.span is not None and arguments.span <= 0:
        arguments.span = None
    from .search import size as run_sizing
    starts = arguments.start or [Path("designs/comparator.json")]
    command = (f"indecomp size --limits {arguments.limits.as_posix()} --crossings {arguments.crossings.as_posix()} "
               + " ".join(f"--start {path.as_posix()}" for path in starts)
               + f" --evaluations {arguments.evaluations} --population {arguments.population} --seed {arguments.seed}"
               + f" --pooled {arguments.pooled} --span {0 if arguments.span is None else arguments.span:g}"
               + f" --model-limit {arguments.model_limit:g}"
               + ("" if arguments.refine is None else f" --refine {arguments.refine.as_posix()}")
               + ("" if arguments.from_log is None else f" --from-log {arguments.from_log.as_posix()}"))
    record = run_sizing(arguments.limits, arguments.crossings, arguments.tables, starts, arguments.work,
                        arguments.evaluations, arguments.population, arguments.seed, arguments.workers, arguments.pooled,
                        arguments.span, command, say=lambda text: print(text, file=sys.stderr, flush=True),
                        from_log=arguments.from_log, refine=arguments.refine, model_limit_mv=arguments.model_limit)
    if record is None:
        print(f"indecomp size: {arguments.work.as_posix()} holds the log of the search; no point was pooled, so no design is written",
              file=sys.stderr)
        return
    Comparator.from_record({key: value for key, value in record.items() if key not in ("derived", "sizing")})
    write_atomic(arguments.out, json.dumps(record, indent=2) + "\n")


def crossings(arguments) -> int:
    from .crossings import report
    text, met = report(arguments.logs, arguments.limits)
    write_atomic(arguments.out, text)
    print(text, end="")
    return 0 if met else 1


def main(argv: list[str] | None = None) -> int:
    from .search import MODEL_LIMIT_MV
    parser = argparse.ArgumentParser(prog="indecomp", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "layout"):
        command = commands.add_parser(name)
        command.add_argument("design", type=Path)
        command.add_argument("-o", "--out", type=Path, required=True)
    command = commands.add_parser("gmid", help="sweep the gm/ID tables at every corner of a limits file")
    command.add_argument("--limits", type=Path, default=Path("signoff/comparator.limits.toml"))
    command.add_argument("-o", "--out", type=Path, default=Path("build/gmid"))
    command.add_argument("--workers", type=int, default=workers())
    command = commands.add_parser("size", help="size the comparator by a global search, each candidate laid out and extracted")
    command.add_argument("--limits", type=Path, default=Path("signoff/comparator.limits.toml"))
    command.add_argument("--crossings", type=Path, default=Path("signoff/crossings.toml"),
                         help="configuration that holds the sf and fs corners")
    command.add_argument("--start", type=Path, action="append",
                         help="design that seeds the search; repeat for more (default designs/comparator.json)")
    command.add_argument("--tables", type=Path, default=Path("build/gmid"))
    command.add_argument("--work", type=Path, default=Path("build/sizing"))
    command.add_argument("--evaluations", type=int, default=16, help="fixed count of candidates judged")
    command.add_argument("--population", type=int, default=8)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--pooled", type=int, default=1,
                         help="points of the front nearest the offset aim whose offset is pooled over three seeds; 0 writes the log alone")
    command.add_argument("--span", type=float, default=0.1,
                         help="search this fraction of each range around the first start; 0 or less searches every range")
    command.add_argument("--model-limit", type=float, default=MODEL_LIMIT_MV,
                         help="offset model, mV, over which a candidate is penalised, and 2 mV over which nothing is run")
    command.add_argument("--refine", type=Path,
                         help="log of an earlier search whose best designs start this one, the best first, with --span around it")
    command.add_argument("--from-log", type=Path,
                         help="take the candidates of an earlier search from its log in the work folder instead of searching")
    command.add_argument("--workers", type=int, default=workers())
    command.add_argument("-o", "--out", type=Path, default=Path("designs/comparator.json"))
    command = commands.add_parser("lef")
    command.add_argument("gds", type=Path)
    command.add_argument("-o", "--out", type=Path, required=True)
    command.add_argument("--cell", default="comparator")
    command = commands.add_parser("crossings", help="tabulate the runs at the crossings against the limits")
    command.add_argument("logs", type=Path, nargs="+")
    command.add_argument("--limits", type=Path, default=Path("signoff/comparator.limits.toml"))
    command.add_argument("-o", "--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            build_netlist(arguments.design, arguments.out)
        elif arguments.command == "layout":
            build_layout(arguments.design, arguments.out)
        elif arguments.command == "gmid":
            from .gmid import build
            build(arguments.limits, arguments.out, workers=arguments.workers)
        elif arguments.command == "size":
            size(arguments)
        elif arguments.command == "crossings":
            return crossings(arguments)
        else:
            build_lef(arguments.gds, arguments.out, arguments.cell)
    except (DesignError, ModelError, RuntimeError) as error:
        print(f"indecomp {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
