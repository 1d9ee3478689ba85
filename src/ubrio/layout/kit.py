"""Kit access for layout: PCell library, layer numbers and rule values, all read from the kit.

Rules come from the kit DRC deck's rule table (tech/drc/rule_decks/sg13g2_tech_default.json),
layer numbers from the deck's layer definitions (layers_def.drc): nothing is typed in here.
"""
from __future__ import annotations

import functools
import json
import re
import sys

import klayout.db as db

from ubrio import env

LIB = "SG13_dev"


def drc_dir():
    return env.klayout_path() / "tech" / "drc"


def lvs_dir():
    return env.klayout_path() / "tech" / "lvs"


@functools.cache
def rules() -> dict[str, float]:
    path = drc_dir() / "rule_decks" / "sg13g2_tech_default.json"
    out = {}
    for k, v in json.loads(path.read_text())["drc_rules"].items():
        try:
            out[k] = float(v)
        except (TypeError, ValueError):  # a few entries hold text such as 'No value'
            pass
    return out


def rule(name: str) -> float:
    """One kit rule value in um, e.g. rule('M1_b') = min Metal1 space."""
    return rules()[name]


@functools.cache
def layers() -> dict[str, tuple[int, int]]:
    """Layer name -> (layer, datatype), e.g. 'metal1_drw' -> (8, 0), as the kit deck names them."""
    text = (drc_dir() / "rule_decks" / "layers_def.drc").read_text()
    out = {m[0]: (int(m[1]), int(m[2]))
           for m in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}
    if "metal1_drw" not in out:
        raise env.MissingTool("could not read layer numbers from the kit layers_def.drc")
    return out


def text_layer(drw_name: str) -> tuple[int, int]:
    """Label layer read by the LVS deck and Magic for a metal: datatype 25 of the same layer.

    Read from the kit LVS deck (labels(L, 25) next to each metal) rather than assumed."""
    num = layers()[drw_name][0]
    text = (lvs_dir() / "rule_decks" / "layers_definitions.lvs").read_text()
    if not re.search(rf"=\s*labels\({num},\s*25\)", text):
        raise env.MissingTool(f"kit LVS deck reads no labels on layer {num}/25")
    return (num, 25)


def pin_layer(drw_name: str) -> tuple[int, int]:
    base = drw_name.rsplit("_", 1)[0]
    return layers()[base + "_pin"]


@functools.cache
def load_pcells() -> db.Library:
    """Register the kit's SG13_dev PCell library in this Python process (PyPI klayout)."""
    k = str(env.klayout_path())
    for p in (k + "/python", k + "/python/pycell4klayout-api/source/python"):
        if p not in sys.path:
            sys.path.append(p)
    import sg13g2_pycell_lib  # noqa: F401  (registers the library on import)
    lib = db.Library.library_by_name(LIB)
    if lib is None:
        raise env.MissingTool(f"kit PCell library {LIB} did not register")
    return lib


def pcell(ly: db.Layout, name: str, params: dict) -> db.Cell:
    """A kit PCell variant as a static cell of `ly` (so the GDS carries plain geometry)."""
    load_pcells()
    cell = ly.create_cell(name, LIB, params)
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"kit PCell {name} {params} produced no geometry")
    return cell


def pcell_default(name: str, param: str) -> str:
    """A PCell parameter's declared default, e.g. pcell_default('inductor3', 'Smin') = '2.1u'."""
    decl = load_pcells().layout().pcell_declaration(name)
    for p in decl.get_parameters():
        if p.name == param:
            return p.default
    raise KeyError(f"{name} declares no parameter {param}")


def um(v: float) -> str:
    """PCell string parameter in um, on the kit grid."""
    g = rule("grid")
    return f"{round(v / g) * g:.4g}u"


def snap(v: float) -> float:
    g = rule("grid")
    return round(round(v / g) * g, 4)
