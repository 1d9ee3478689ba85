"""Read a KLayout report database (.lyrdb) written by the kit DRC deck."""
from __future__ import annotations

from collections import Counter
from pathlib import Path

import klayout.rdb as rdb


def violations(path: Path) -> Counter:
    """Rule name -> number of markers."""
    db = rdb.ReportDatabase("")
    db.load(str(path))
    out: Counter = Counter()
    for item in db.each_item():
        out[db.category_by_id(item.category_id()).name()] += 1
    return out


def markers(path: Path, limit: int = 20) -> list[str]:
    db = rdb.ReportDatabase("")
    db.load(str(path))
    out = []
    for item in db.each_item():
        vals = [str(v) for v in item.each_value()]
        out.append(f"{db.category_by_id(item.category_id()).name()}: {' '.join(vals)[:160]}")
        if len(out) >= limit:
            break
    return out
