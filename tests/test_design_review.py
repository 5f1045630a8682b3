import io
import re
from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_doctree, publish_from_doctree

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
PENDING = ROOT / "signoff" / "pending"
CASES = ROOT / "tests" / "cases"

FINDINGS = [f"DR{number}" for number in [*range(1, 40), 41, 42, *range(45, 51)]] + ["SR1"]
COLUMNS = ["id", "failing case", "severity", "fix, or reason for none", "covered by"]
SEVERITIES = {"high", "medium", "low"}
KEY = re.compile(r"^(?:comparator|cap_to_time|clocked_comparator|own):[\w:*]+$")


class ReviewError(Exception):
    pass


def pending_keys(path: Path = PENDING) -> set[str]:
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def review_rows(path: Path, pending: set[str]) -> dict[str, dict[str, str]]:
    """The findings of a review table by id, after it has rendered to HTML without a docutils warning."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ReviewError(f"{path.name}: can't read the review table ({error.strerror})") from None

    warnings = io.StringIO()
    settings = {"report_level": 2, "halt_level": 5, "warning_stream": warnings, "_disable_config": True}
    doctree = publish_doctree(text, source_path=str(path), settings_overrides=settings)
    publish_from_doctree(doctree, writer_name="html5", settings_overrides=settings)
    if warnings.getvalue():
        raise ReviewError(f"{path.name}: docutils warns: {warnings.getvalue().strip().splitlines()[0]}")

    tables = list(doctree.findall(nodes.table))
    if len(tables) != 1:
        raise ReviewError(f"{path.name}: {len(tables)} tables, one expected")
    rows = [[entry.astext().strip() for entry in row.findall(nodes.entry)] for row in tables[0].findall(nodes.row)]
    if not rows or rows[0] != COLUMNS:
        raise ReviewError(f"{path.name}: the columns are {rows[0] if rows else []}, not {COLUMNS}")

    found = {}
    for cells in rows[1:]:
        if len(cells) != len(COLUMNS):
            raise ReviewError(f"{path.name}: a row has {len(cells)} cells: {cells[:1]}")
        row = dict(zip(COLUMNS, cells))
        name = row["id"]
        if name in found:
            raise ReviewError(f"{path.name}: {name} appears twice")
        if row["severity"] not in SEVERITIES:
            raise ReviewError(f"{path.name}: {name} has severity {row['severity']!r}, none of {sorted(SEVERITIES)}")
        if not re.search(r"\d", row["failing case"]):
            raise ReviewError(f"{path.name}: the failing case of {name} gives no number")
        named = [word.strip(".,()") for word in row["covered by"].split() if KEY.match(word.strip(".,()"))]
        unknown = [key for key in named if key not in pending]
        if unknown:
            raise ReviewError(f"{path.name}: {name} names {unknown[0]}, which is not a row of the pending list")
        if row["covered by"].startswith("Not built") and not named:
            raise ReviewError(f"{path.name}: {name} is not built and names no pending row")
        found[name] = row
    return found


# the committed table

def test_the_review_table_holds_every_finding():
    rows = review_rows(REVIEW, pending_keys())
    assert list(rows) == FINDINGS


# the check itself

def test_a_garbled_table_fails():
    with pytest.raises(ReviewError, match="docutils warns"):
        review_rows(CASES / "garbled_review.rst", pending_keys())


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ReviewError, match="can't read"):
        review_rows(tmp_path / "design_review.rst", pending_keys())


def edited(tmp_path, old, new):
    text = REVIEW.read_text()
    assert old in text
    path = tmp_path / "design_review.rst"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("     - high\n", "     - severe\n", "DR1 has severity 'severe'"),
    ("   * - DR2\n", "   * - DR1\n", "DR1 appears twice"),
    ("``own:kit_rules``", "``own:kit_checks``", "own:kit_checks, which is not a row"),
    ("Not built. Pending as ``own:kit_rules``.", "Not built.", "DR15 is not built and names no pending row"),
    ("Its ramp run used 204 s of CPU in 103 s of wall time, so the budget in core-minutes was off by a factor of 2.", "",
     "the failing case of DR10 gives no number"),
    ("     - covered by\n", "     - covered\n", "the columns are"),
])
def test_a_wrong_row_fails(tmp_path, old, new, message):
    with pytest.raises(ReviewError, match=re.escape(message)):
        review_rows(edited(tmp_path, old, new), pending_keys())


def test_a_pending_row_dropped_from_the_list_fails():
    with pytest.raises(ReviewError, match="own:sizing_budget, which is not a row"):
        review_rows(REVIEW, pending_keys() - {"own:sizing_budget"})
