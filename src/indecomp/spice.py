"""ngspice runs for the project's tests and tools, one folder for each worker."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tomllib
from array import array
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SEED = 1
STEPS = 200_000

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*(?:$|\w+\s*=)")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)\b(?!.*no such vector)|\.meas\w*\s+\w+\s+(\w+)\b.*\bfailed!)", re.I)
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open|cannot open|"
                   r"could not find a valid modelname|^\s*too (few|many) parameters for subcircuit|no such vector|"
                   r"simulation interrupted|pause requested|condition met: stop|no \.measure possible|without convergence|"
                   r"^warning(?: from checkvalid| ?: (?:upper|lower) limit| : ic on non-existent node)", re.I)


class SpiceError(RuntimeError):
    """A run that did not finish, or whose output can't be trusted."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SpiceError(f"corner {self.name}: process {self.process!r} is none of {', '.join(PROCESSES)}")

    def changed(self, **changes) -> "Corner":
        """The same corner with some parameters, vdd or temp replaced."""
        vdd = changes.pop("vdd", self.vdd)
        temp = changes.pop("temp", self.temp)
        return Corner(self.name, self.process, vdd, temp, tuple((dict(self.params) | changes).items()))


def corners(limits: str | Path) -> dict[str, Corner]:
    """The corners of a limits file, by name."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: can't read the corners ({error})") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          tuple(entry.get("params", {}).items()))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: a corner lacks a name, process, vdd or temp ({error})") from None
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")
    return found


@dataclass
class Run:
    """What one deck printed. A measure that failed is listed in failed and has no value."""

    folder: Path
    log: str
    values: dict[str, float] = field(default_factory=dict)
    failed: list[str] = field(default_factory=list)
    raw: Path | None = None

    def figure(self, name: str) -> float:
        key = name.lower()
        if key in self.values:
            return self.values[key]
        reason = "its measure failed" if key in self.failed else "it was not printed"
        raise SpiceError(f"{name} has no value, because {reason}; see {self.folder / 'run.log'}")


def kit_folder() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(root, KIT, "libs.tech", "ngspice")
    if not (folder / "models").is_dir() or not (folder / "osdi").is_dir():
        raise SpiceError(f"{KIT} has no ngspice models or osdi folder under PDK_ROOT")
    return folder


def model_lines(process: str, mismatch: bool = False) -> list[str]:
    if process not in PROCESSES:
        raise SpiceError(f"process {process!r} is none of {', '.join(PROCESSES)}")
    models = kit_folder() / "models"
    section = f"mos_{process}" + ("_mismatch" if mismatch else "")
    return [f".lib {models / 'cornerMOSlv.lib'} {section}"]


def spiceinit_lines() -> list[str]:
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"{KIT} has no compiled device models (*.osdi)")
    return ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]


def environment(folder: Path) -> dict[str, str]:
    """The caller's environment with the kit forced and ngspice pointed at the run folder's own .spiceinit."""
    return dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")


def compose(deck: str, corner: Corner, cells: list[Path] = (), seed: int = SEED, steps: int = STEPS,
            mismatch: bool = False, raw: bool = False) -> str:
    """The deck with the corner's models and parameters, the cells and a limit on the count of steps.
    With raw, the last plot is written to run.raw in binary."""
    lines = deck.strip("\n").split("\n")
    title, body = lines[0], lines[1:]
    if not title.strip() or title.lstrip().startswith("."):
        raise SpiceError("the deck has no title line")
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    if any(line.strip().lower() == ".end" for line in body):
        raise SpiceError("the deck has text after its .end")

    # corner values after the deck too, because its last .param wins
    params = [f".param vdd={corner.vdd}", *(f".param {name}={value}" for name, value in corner.params)]
    header = [*model_lines(corner.process, mismatch), f".option seed={seed}", f".temp {corner.temp}", *params]
    header += [f'.include "{Path(cell).resolve()}"' for cell in cells]

    # ngspice counts steps only in a control block, which a deck without one is given. Batch mode would
    # simulate such a deck again after the block, so the block ends with quit
    limit = f"stop after {steps}"
    starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(starts) > 1:
        raise SpiceError("the deck has more than one control block")
    added = not starts
    if added:
        body += [".control", "run", ".endc"]
        starts = [len(body) - 3]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc" and index > starts[0]]
    if not ends:
        raise SpiceError("the deck's control block has no .endc")
    # ngspice -r turns off every .meas in batch mode, so the raw file is written from the control block
    if raw:
        body[ends[0]:ends[0]] = ["set filetype=binary", "write run.raw"]
    if added:
        body.insert(len(body) - 1, "quit")
    body.insert(starts[0] + 1, limit)
    return "\n".join([title, *header, *body, *params, ".end", ""])


def errors(log: str) -> list[str]:
    return [line.strip() for line in log.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]


def failed_measures(log: str) -> list[str]:
    names = [(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, log.split("\n")) if match]
    return list(dict.fromkeys(names))


def values(log: str) -> dict[str, float]:
    """Every line 'name = number', the last one winning. A name printed as nan or failed has no value."""
    return {match[1].lower(): float(match[2]) for match in map(VALUE.match, log.split("\n")) if match}


def run(deck: str | Path, folder: str | Path, corner: Corner, cells: list[Path] = (), seed: int = SEED,
        steps: int = STEPS, mismatch: bool = False, raw: bool = False) -> Run:
    """Run a deck in its own folder. Any ngspice error, an unfinished analysis or a missing output raises SpiceError."""
    text = Path(deck).read_text() if isinstance(deck, Path) else deck
    folder = Path(folder)
    ngspice, stdbuf = shutil.which("ngspice"), shutil.which("stdbuf")
    if not ngspice or not stdbuf:
        raise SpiceError(f"{'ngspice' if not ngspice else 'stdbuf'} is not on PATH")
    for cell in cells:
        if not Path(cell).is_file():
            raise SpiceError(f"the cell netlist {cell} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
    (folder / "run.sp").write_text(compose(text, corner, cells, seed, steps, mismatch, raw))

    # line buffering keeps a message on stderr out of the middle of a printed number
    command = [stdbuf, "-oL", ngspice, "-b", "run.sp"]
    done = subprocess.run(command, cwd=folder, env=environment(folder), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, text=True)
    log = done.stdout
    (folder / "run.log").write_text(log)

    if "condition met: stop" in log:
        raise SpiceError(f"the run at {corner.name} reached its limit of {steps} steps; see {folder / 'run.log'}")
    found = errors(log)
    if done.returncode != 0:
        found.append(f"exit code {done.returncode}")
    if found:
        raise SpiceError(f"ngspice failed at {corner.name}: {'; '.join(found[:3])}; see {folder / 'run.log'}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temperatures or "No. of Data Rows" not in log:
        raise SpiceError(f"the deck ran no analysis; see {folder / 'run.log'}")
    if any(abs(value - corner.temp) > 0.01 for value in temperatures):
        raise SpiceError(f"the deck ran at {sorted(temperatures)} C, not at {corner.temp:g} C; take out its own .temp")
    result = Run(folder, log, values(log), failed_measures(log))
    for name in result.failed:
        result.values.pop(name, None)
    if raw:
        result.raw = folder / "run.raw"
        if not result.raw.is_file() or result.raw.stat().st_size == 0:
            raise SpiceError(f"ngspice wrote no raw file in {folder}")
    return result


def read_raw(path: str | Path) -> dict[str, list[float]]:
    """The vectors of the last plot of a binary ngspice raw file, by lower-case name. Real data only."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"{path}: can't read the raw file ({error.strerror})") from None
    plots, position = [], 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise SpiceError(f"{path}: no binary section after byte {position}; is it an ascii raw file?")
        header = data[position:end].decode("ascii", "replace")
        try:
            flags = re.search(r"(?m)^Flags: (.*)$", header)[1]
            count = int(re.search(r"(?m)^No\. Variables: (\d+)", header)[1])
            points = int(re.search(r"(?m)^No\. Points: (\d+)", header)[1])
            listed = header.split("Variables:\n", 1)[1].strip("\n").split("\n")
        except (TypeError, IndexError, ValueError):
            raise SpiceError(f"{path}: a plot header lacks its flags, variables or points") from None
        if "complex" in flags:
            raise SpiceError(f"{path}: complex data is not read here")
        names = [line.split()[1].lower() for line in listed]
        if len(names) != count:
            raise SpiceError(f"{path}: {len(names)} variables listed, {count} announced")
        start, size = end + len(b"Binary:\n"), 8 * count * points
        if start + size > len(data):
            raise SpiceError(f"{path}: the data stops short of {points} points")
        numbers = array("d")
        numbers.frombytes(data[start:start + size])
        plots.append({name: list(numbers[index::count]) for index, name in enumerate(names)})
        position = start + size
    if not plots:
        raise SpiceError(f"{path}: no plot")
    return plots[-1]
