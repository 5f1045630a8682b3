import sys
from pathlib import Path

from indecomp import spice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
BENCHES = ROOT / "benches"
DESIGN = ROOT / "designs" / "comparator.json"
SCHEMATIC = ROOT / "build" / "spice" / "comparator.spice"
LAYOUT = ROOT / "build" / "gds" / "comparator.gds"
WORKERS = 4


def work(name: str) -> Path:
    return ROOT / "build" / "studies" / name


def require(*paths: Path) -> None:
    for path in paths:
        if not path.is_file():
            raise spice.SpiceError(f"{path.relative_to(ROOT)} is missing; `make views` builds it")


def failed(failures: list[str], total: int) -> int:
    if not failures:
        return 0
    print(f"{len(failures)} of {total} runs gave no figure:", file=sys.stderr)
    for failure in failures:
        print(f"  {failure}", file=sys.stderr)
    return 1


def main(study) -> None:
    try:
        sys.exit(study())
    except spice.SpiceError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
