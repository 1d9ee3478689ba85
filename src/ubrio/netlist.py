"""CACE substitutions and headless xschem netlisting."""
from __future__ import annotations

import ast
import operator
import re
import subprocess
from pathlib import Path

from . import env

# CACE{name}, CACE{name=default} and their escaped forms CACE\{...\} (braces escaped in .sch properties)
_VAR = re.compile(r"CACE\\?\{([A-Za-z0-9_]+)(?:=([^\\}]*))?\\?\}")
_EXPR = re.compile(r"CACE\[([^\]]+)\]")


class NetlistError(RuntimeError):
    pass


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def _arith(node):
    """Evaluate +-*/** on numbers only: a template expression must not run code."""
    if isinstance(node, ast.Expression):
        return _arith(node.body)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
        return _OPS[type(node.op)](_arith(node.left), _arith(node.right))
    if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
        return _OPS[type(node.op)](_arith(node.operand))
    raise NetlistError(f"template expression not allowed: {ast.unparse(node)}")


def substitute(text: str, values: dict) -> str:
    missing = set()

    def var(match):
        name, default = match.group(1), match.group(2)
        if name in values:
            return str(values[name])
        if default is not None:
            return default
        missing.add(name)
        return match.group(0)

    text = _VAR.sub(var, text)
    if missing:
        raise NetlistError(f"template uses condition(s) not given: {', '.join(sorted(missing))}")
    return _EXPR.sub(lambda m: f"{_arith(ast.parse(m.group(1), mode='eval')):.6g}", text)


def xschem(sch: Path, out_dir: Path, lib_dirs: list[Path], lvs: bool = False, subckt: bool = False,
           timeout: float = 60) -> Path:
    """Netlist `sch` into out_dir/<stem>.spice; lib_dirs go first on the symbol path (a team's block wins).

    subckt: wrap the top cell in .subckt/.ends (a block netlisted on its own, as CACE does).
    """
    paths = ":".join(str(Path(d).resolve()) for d in lib_dirs)
    tcl = f'set XSCHEM_LIBRARY_PATH "{paths}:$XSCHEM_LIBRARY_PATH"'
    if lvs:
        tcl += "; set lvs_netlist 1"
    if subckt:
        tcl += "; set top_is_subckt 1"
    cmd = [env.tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(env.xschemrc()), "--tcl", tcl,
           "-o", str(out_dir), str(sch)]
    try:
        proc = subprocess.run(cmd, cwd=out_dir, env=env.tool_env(), capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise NetlistError(f"xschem did not finish netlisting {sch.name} in {timeout:.0f} s") from exc
    out = out_dir / (sch.stem + ".spice")
    if not out.is_file():
        raise NetlistError(f"xschem wrote no netlist for {sch.name}: {(proc.stderr or proc.stdout)[-400:]}")
    text = out.read_text(errors="replace")
    missing = sorted(set(re.findall(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.M)))
    if missing:
        names = ", ".join(f"{inst} ({sym})" for inst, sym in missing)
        raise NetlistError(f"{sch.name}: symbols not found: {names}")
    return out


def dut(block_dir: Path, name: str, out_dir: Path) -> tuple[Path, Path]:
    """Netlist the block on its own and make its primitive symbol (CACE's scheme).

    Benches then call the block by its symbol and bring its netlist in with `.include CACE{DUT_path}`,
    so the same bench runs a schematic, a team's block or an extracted layout netlist.
    Returns (netlist, folder holding the primitive symbol).
    """
    sch, sym = Path(block_dir) / f"{name}.sch", Path(block_dir) / f"{name}.sym"
    for path in (sch, sym):
        if not path.is_file():
            raise NetlistError(f"block file {path.name} not found in {block_dir}")
    net_dir, sym_dir = out_dir / "dut", out_dir / "dut_symbol"
    net_dir.mkdir(parents=True, exist_ok=True)
    sym_dir.mkdir(parents=True, exist_ok=True)
    netlist = xschem(sch, net_dir, [block_dir], subckt=True)
    (sym_dir / sym.name).write_text(sym.read_text(errors="replace").replace("type=subcircuit", "type=primitive"))
    return netlist, sym_dir
