"""Merge: the per-cell Liberty files of one kit and operating condition -> one library.

The header is the one Hapgem wrote into every per-cell file (they must agree, or the files come
from different runs); the table templates are the union of theirs; the cells are copied as written.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from hapgem import HapgemError
from hapgem.liberty import read as lr
from hapgem.liberty.write import atomic_write

_TEMPLATE_RE = re.compile(r"^  (lu_table_template|power_lut_template) \(\"([^\"]+)\"\) \{\n.*?^  \}\n",
                          re.M | re.S)


def merge(src: Path, path: Path) -> Path:
    """Every *.lib in src (one cell each, written by hapgem/liberty/write.py) into one file at path."""
    files = sorted(src.glob("*.lib"))
    if not files:
        raise HapgemError(f"no per-cell Liberty files in {src}; run `hapgem characterize` first")
    header, templates, cells = None, {}, []
    for f in files:
        text, spans = lr.text_and_cells(f)
        if len(spans) != 1:
            raise HapgemError(f"{f} should hold exactly one cell, holds {len(spans)}")
        (name, (start, end)), = spans.items()
        head = text[:start]
        for m in _TEMPLATE_RE.finditer(head):
            templates.setdefault(m.group(2), m.group(0))
        bare = _TEMPLATE_RE.sub("", head)
        if header is None:
            header = bare
        elif bare != header:
            raise HapgemError(f"{f} has another library header than {files[0]}: files of different runs")
        cells.append(text[start:end] + "\n")
    merged = header + "".join(templates[k] for k in sorted(templates)) + "".join(cells) + "}\n"
    atomic_write(path, merged)
    print(f"merged {len(cells)} cells into {path}", file=sys.stderr)
    return path
