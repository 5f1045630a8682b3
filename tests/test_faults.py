import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "comparator.toml"


def targets(patch: Path) -> list[str]:
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)


def dry_run(patch: Path, place: Path) -> subprocess.CompletedProcess:
    for name in targets(patch):
        if (ROOT / name).is_file():
            (place / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, place / name)

    # no fuzz, so that a patch drifting from the code fails here before sign-off applies it to the wrong lines
    return subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--dry-run", "-i", str(patch)],
                          cwd=place, capture_output=True, text=True)


def test_every_patch_is_a_fault():
    entries = tomllib.loads(CONFIG.read_text()).get("fault", [])
    named = sorted(Path(entry["patch"]).name for entry in entries if "patch" in entry)
    assert named == sorted(patch.name for patch in FAULTS.glob("*.patch"))


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda patch: patch.stem)
def test_fault_applies(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    assert targets(patch)
    done = dry_run(patch, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr


def test_stale_fault_fails(tmp_path):
    patch = FAULTS / "no_clamp.patch"
    removed = next(line for line in patch.read_text().splitlines() if line.startswith("-") and not line.startswith("---"))
    stale = tmp_path / "stale.patch"
    stale.write_text(patch.read_text().replace(removed, removed.replace("MC", "MX"), 1))
    copy = tmp_path / "copy"
    copy.mkdir()
    done = dry_run(stale, copy)
    assert done.returncode != 0
    assert "FAILED" in done.stdout


def test_patch_of_a_missing_file_fails(tmp_path):
    patch = tmp_path / "missing.patch"
    patch.write_text((FAULTS / "no_clamp.patch").read_text().replace("src/indecomp/layout.py", "src/indecomp/gone.py"))
    copy = tmp_path / "copy"
    copy.mkdir()
    assert dry_run(patch, copy).returncode != 0
