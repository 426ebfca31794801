"""The one way a test may be expected to fail: it tests a figure listed in GAPS.md, and names the row.

GAPS.md (at the repository root) holds one row per figure the project promises and does not meet
today. A test of such a figure keeps its real bound and is marked with gap("row-id"): strict, so the
day the figure is met the test passes, CI fails, and the row must be removed; and only for an
AssertionError, so a crash in the measurement is never taken for the known shortfall. No other skip or
expected failure is allowed in tests/ (tests/test_gaps.py checks the sources).
"""
import re
from pathlib import Path

import pytest

GAPS_MD = Path(__file__).resolve().parent.parent / "GAPS.md"
COLUMNS = ("id", "figure", "bound", "measured now", "cause, as far as known", "command that measures it")
# A row: | `row-id` | figure | bound | measured now | cause | `command` |
# Any way of skipping a test or expecting it to fail, however pytest is imported: allowed in this file only.
FORBIDDEN = re.compile(r"\b(pytest|mark)\s*\.\s*(mark\s*\.\s*)?(skip|skipif|xfail|importorskip)\b|\bskipif\b"
                       r"|\bimportorskip\b|^\s*from\s+pytest\s+import\s.*\b(skip|xfail|mark)\b")
ROW = re.compile(r"^\|\s*`([a-z0-9][a-z0-9-]*)`\s*\|(.*)\|\s*$")


def gap_rows() -> dict[str, dict[str, str]]:
    """The rows of GAPS.md by id, each {column: text}."""
    rows = {}
    for line in GAPS_MD.read_text().splitlines():
        m = ROW.match(line)
        if m:
            cells = [c.strip() for c in m.group(2).split("|")]
            rows[m.group(1)] = dict(zip(COLUMNS[1:], cells), cells=len(cells) + 1)
    return rows


def gap(row_id: str):
    """The mark for a test of the figure in GAPS.md row `row_id`; an unknown row is an error."""
    rows = gap_rows()
    if row_id not in rows:
        raise LookupError(f"GAPS.md has no row `{row_id}` (rows: {', '.join(rows) or 'none'})")
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"GAPS.md `{row_id}`: {rows[row_id]['figure']}")
