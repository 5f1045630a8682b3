"""indecomp: build the views of a block from its design file."""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .comparator import Comparator
from .devices import DesignError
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
    env = dict(os.environ, KLAYOUT_PATH=kit_klayout(), PYTHONPATH=str(ROOT / "src"))
    command = [klayout, "-zz", "-r", str(ROOT / "src" / "indecomp" / "layout.py"),
               "-rd", f"design={design_path}", "-rd", f"gds={temporary}"]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not temporary.exists():
        temporary.unlink(missing_ok=True)
        said = [line.removeprefix("indecomp layout: ") for line in result.stderr.splitlines() if line.startswith("indecomp layout: ")]
        raise DesignError(said[-1] if said else f"the layout generator failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    temporary.replace(out)


def build_lef(gds: Path, out: Path, cell: str) -> None:
    from .lef import write_lef
    write_lef(gds, out, cell)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="indecomp", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "layout"):
        command = commands.add_parser(name)
        command.add_argument("design", type=Path)
        command.add_argument("-o", "--out", type=Path, required=True)
    command = commands.add_parser("lef")
    command.add_argument("gds", type=Path)
    command.add_argument("-o", "--out", type=Path, required=True)
    command.add_argument("--cell", default="comparator")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            build_netlist(arguments.design, arguments.out)
        elif arguments.command == "layout":
            build_layout(arguments.design, arguments.out)
        else:
            build_lef(arguments.gds, arguments.out, arguments.cell)
    except DesignError as error:
        print(f"indecomp {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
