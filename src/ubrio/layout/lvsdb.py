"""Summarise the mismatches in a KLayout LVS database (.lvsdb) for a readable failure message."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db


def mismatches(path: Path, limit: int = 30) -> list[str]:
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    out = []
    for cp in xref.each_circuit_pair():
        for kind, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp))):
            for p in it:
                if p.status() != db.NetlistCrossReference.Match:
                    a = p.first().expanded_name() if p.first() else "-"
                    b = p.second().expanded_name() if p.second() else "-"
                    out.append(f"{kind} layout={a} schematic={b} status={p.status()}")
                    if len(out) >= limit:
                        return out
    return out
