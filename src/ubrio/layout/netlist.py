"""Read the block's LVS (CDL-style) netlist, as xschem writes it with lvs_netlist=1, into a device list.

Only the kit device kinds the VCO uses are accepted; anything else stops the flow with its line,
so the layout never silently drops a device.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
KINDS = {"sg13_lv_nmos": "nmos", "cap_cmim": "cmim", "rppd": "rppd",
         "inductor3": "inductor3", "inductor": "inductor2", "inductor2": "inductor2"}


@dataclass
class Device:
    name: str
    kind: str                 # nmos | cmim | rppd | inductor2 | inductor3
    nets: dict[str, str]      # terminal -> net
    params: dict[str, float] = field(default_factory=dict)  # SI units (m), counts as floats
    line: str = ""


@dataclass
class Block:
    name: str
    pins: list[str]
    devices: list[Device]

    def of_kind(self, kind: str) -> list[Device]:
        return [d for d in self.devices if d.kind == kind]


def value_si(text: str) -> float:
    m = re.fullmatch(r"\{?\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*\}?", text.strip())
    if not m:
        raise ValueError(f"not a number: '{text}' (give the instance an explicit value)")
    unit = m[2].lower()
    for suf in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if unit.startswith(suf):
            return float(m[1]) * SUFFIX[suf]
    return float(m[1])


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _params(fields: list[str]) -> dict[str, float]:
    out = {}
    for f in fields:
        if "=" in f and not f.startswith("$"):
            k, v = f.split("=", 1)
            try:
                out[k.lower()] = value_si(v)
            except ValueError:
                if k.lower() in ("w", "l", "ng", "m", "d", "s", "nr_r", "b"):
                    raise ValueError(f"parameter {k}={v} is not a number") from None
    return out


def _device(line: str) -> Device:
    f = line.replace("$[", "").replace("]", "").split()
    name = f[0]
    model_idx = next((i for i, t in enumerate(f) if t.lower() in KINDS), None)
    if model_idx is None:
        raise ValueError(f"device kind not handled by the layout generator: {line}")
    model = f[model_idx].lower()
    kind = KINDS[model]
    params = _params(f[model_idx + 1:])
    if kind == "nmos":
        d, g, s, b = f[1:5]
        nets = {"D": d, "G": g, "S": s, "B": b}
    elif kind == "cmim":
        nets = {"P": f[1], "M": f[2]}
    elif kind == "rppd":
        sub = next((t.split("=", 1)[1] for t in f if t.upper().startswith("$SUB=")), None)
        nets = {"P": f[1], "M": f[2], "B": sub or f[3]}
    elif kind == "inductor3":
        # xschem pin order of inductor3.sym: LA LC LB B
        nets = dict(zip(("LA", "LC", "LB", "B"), f[1:model_idx]))
    else:
        nets = dict(zip(("LA", "LB", "B"), f[1:model_idx]))
    return Device(name, kind, nets, params, line)


def read_block(path: Path, name: str = "vco") -> Block:
    lines = _logical_lines(Path(path).read_text())
    inside, found, pins, devs = False, False, [], []
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            f = line.split()
            inside = f[1].lower() == name.lower()
            if inside:
                found = True
                pins = [p for p in f[2:] if "=" not in p]
            continue
        if low.startswith(".ends"):
            if inside:
                break
            continue
        if inside and not low.startswith("."):
            devs.append(_device(line))
    if not found:
        raise ValueError(f"no .subckt {name} in {path}")
    return Block(name, pins, devs)
