"""Screening a team's folder before anything of theirs is netlisted or simulated.

A team folder is untrusted input: xschem evaluates tcleval() in properties and copies code blocks into
the netlist, and ngspice runs .control scripts (shell, system, file writes).  The screen reads the files
as text first; only a folder with no fatal text finding is netlisted by xschem, and that netlist is
checked again line by line (only kit devices `X...`, no dot commands).
"""
from __future__ import annotations

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import datasheet, env, netlist

FATAL, WARNING = "fatal", "warning"

MAX_FILE_BYTES = 2_000_000     # a hand-drawn block is a few kB; 2 MB is already absurd
MAX_TOTAL_BYTES = 20_000_000
MAX_FILES = 200
MAX_DEPTH = 6                  # sub-block nesting

# Net-label and pin symbols from xschem's devices library: connectivity only, nothing netlisted.
CONNECTIVITY = {"iopin.sym", "ipin.sym", "opin.sym", "lab_pin.sym", "lab_wire.sym", "noconn.sym", "title.sym",
                "gnd.sym", "vdd.sym", "netlabel.sym"}
CODE_SYMBOLS = {"code.sym", "code_shown.sym", "netlist.sym", "netlist_not_shown.sym", "netlist_at_end.sym",
                "netlist_not_shown_at_end.sym", "simulator_commands.sym", "simulator_commands_shown.sym",
                "launcher.sym", "spice_probe.sym", "ngspice_probe.sym", "ngspice_get_value.sym",
                "ngspice_get_expr.sym"}
IDEAL = {"vsource.sym", "isource.sym", "res.sym", "capa.sym", "capa-2.sym", "ind.sym", "vcvs.sym", "vccs.sym",
         "ccvs.sym", "cccs.sym", "bsource.sym", "diode.sym", "switch.sym", "switch_ngspice.sym", "ammeter.sym",
         "sqwsource.sym", "behavioral.sym", "k.sym", "zener.sym", "nmos4.sym", "pmos4.sym", "nmos.sym",
         "pmos.sym", "npn.sym", "pnp.sym", "vsource_arith.sym", "isource_arith.sym", "isource_table.sym"}
KIT_LIB = "sg13g2_pr"
KIT_NOT_DEVICES = {"gallery.sym"}
# Models a kit symbol may netlist to (the `@model`/`@device` field of an X line); anything else was edited.
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "cap_rfcmim",
              "rppd", "rsil", "rhigh", "inductor", "inductor2", "inductor3", "sg13_hv_svaricap", "sg13_svaricap",
              "npn13G2", "npn13G2l", "npn13G2v", "npn13G2_5t", "npn13G2l_5t", "npn13G2v_5t", "pnpMPA",
              "dantenna", "dpantenna", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
              "nmoscl_2", "nmoscl_4", "schottky_nbl1", "ptap1", "ntap1", "isolbox", "bondpad"}
# Instance keys that replace how xschem netlists or behaves, whatever the symbol says.
FORBIDDEN_KEYS = {"format", "spice_sym_def", "tclcommand", "verilog_format", "vhdl_format", "tedax_format",
                  "spice_netlist", "place", "embed"}
# Text that makes ngspice or xschem run commands, read/write files or change simulator options.
DANGEROUS = [
    (re.compile(r"\.control\b|\.endc\b", re.I), "an ngspice .control script"),
    (re.compile(r"(?<![\w.])(shell|system|exec|popen|source|sourcepath|wrdata|write|wrs2p|codemodel|"
                r"pre_osdi|osdi|cd|setcs)\b(?!\s*=)", re.I), "a command"),
    (re.compile(r"(?<![\w])sh\s", re.I), "a shell call"),
    (re.compile(r"^\s*\.(option|options|opt|model|func|csparam|temp|global|save|probe|meas|measure|"
                r"tran|ac|dc|op|noise|pz|sens|tf|disto|four|end)\b", re.I | re.M), "a simulator dot command"),
    (re.compile(r"\$\{|\[\s*(exec|open|file|source|glob|socket|eval|subst|uplevel|load|interp|cd|puts|exit)\b"),
     "a Tcl substitution"),
]
INCLUDE = re.compile(r"^\s*\.(include|inc|lib|libpath|hdl)\s+(\S+)", re.I | re.M)
TCLEVAL = re.compile(r"tcleval\s*\(", re.I)
TCL_BAD = re.compile(r"\[|\b(exec|open|file|source|glob|socket|eval|subst|uplevel|load|interp|cd|puts|exit)\b")


@dataclass(frozen=True)
class Finding:
    severity: str      # fatal | warning
    rule: str          # short id: files, pins, parse, unsafe, ideal, netlist, ...
    message: str       # plain English, names the file and instance
    file: str = ""

    def __str__(self) -> str:
        where = f"{self.file}: " if self.file else ""
        return f"[{self.severity}] {where}{self.message}"


def fatal(findings: list[Finding]) -> list[Finding]:
    return [f for f in findings if f.severity == FATAL]


# ---------------------------------------------------------------------------- xschem file parsing

class ParseError(ValueError):
    pass


def _tokens(text: str):
    """Bare words and brace groups (balanced, backslash-escaped), as xschem writes them."""
    i, n = 0, len(text)
    while i < n:
        ch = text[i]
        if ch.isspace():
            i += 1
            continue
        if ch == "{":
            depth, j, out = 1, i + 1, []
            while j < n and depth:
                c = text[j]
                if c == "\\" and j + 1 < n:
                    out.append(text[j:j + 2])
                    j += 2
                    continue
                depth += (c == "{") - (c == "}")
                if depth:
                    out.append(c)
                j += 1
            if depth:
                raise ParseError("unbalanced braces")
            yield ("brace", "".join(out))
            i = j
            continue
        if ch == "}":
            raise ParseError("stray closing brace")
        j = i
        while j < n and not text[j].isspace() and text[j] not in "{}":
            j += 1
        yield ("word", text[i:j])
        i = j


# record letter -> (numbers before the first brace, braces) ; C: brace first then 4 numbers then brace
_SHAPES = {"v": (0, 1), "G": (0, 1), "K": (0, 1), "V": (0, 1), "S": (0, 1), "E": (0, 1), "F": (0, 1),
           "N": (4, 1), "L": (5, 1), "B": (5, 1), "A": (6, 1)}


def _number(word: str) -> bool:
    try:
        float(word)
        return True
    except ValueError:
        return False


@dataclass
class Record:
    kind: str
    fields: list       # numbers (as text) and brace strings in file order
    props: str         # the last brace group: the property string

    @property
    def symbol(self) -> str:
        return self.fields[0] if self.kind == "C" else ""


def parse_xschem(text: str) -> list[Record]:
    """Records of an xschem .sch/.sym file; ParseError on anything that is not xschem's format."""
    if "\x00" in text:
        raise ParseError("binary content")
    toks = list(_tokens(text))
    if not toks or toks[0] != ("word", "v"):
        raise ParseError("does not start with the xschem version line 'v {...}'")
    records, i = [], 0
    while i < len(toks):
        kind, word = toks[i]
        if kind != "word" or len(word) != 1:
            raise ParseError(f"unexpected {'text' if kind == 'word' else 'brace group'} '{word[:40]}'")
        i += 1
        if word == "[":
            raise ParseError("embedded symbol definition ('[' ... ']') is not accepted: ship the .sym file")
        def take(count, want):
            nonlocal i
            out = []
            for _ in range(count):
                if i >= len(toks) or toks[i][0] != want or (want == "word" and not _number(toks[i][1])):
                    raise ParseError(f"malformed '{word}' record")
                out.append(toks[i][1])
                i += 1
            return out
        if word in _SHAPES:
            nums, braces = _SHAPES[word]
            fields = take(nums, "word") + take(braces, "brace")
        elif word == "C":
            fields = take(1, "brace") + take(4, "word") + take(1, "brace")
        elif word == "T":
            fields = take(1, "brace") + take(6, "word") + take(1, "brace")
        elif word == "P":
            head = take(2, "word")
            count = int(float(head[1]))
            if count < 0 or count > 10000:
                raise ParseError("malformed 'P' record")
            fields = head + take(2 * count, "word") + take(1, "brace")
        else:
            raise ParseError(f"unknown record type '{word}'")
        records.append(Record(word, fields, fields[-1]))
    return records


_PROP = re.compile(r'\s*([^\s=]+)\s*=\s*("(?:[^"\\]|\\.)*"|\S*)', re.S)


def parse_props(text: str) -> dict[str, str]:
    """xschem property string -> {key: value}; quoted values unquoted, escapes kept."""
    props, pos = {}, 0
    while pos < len(text):
        m = _PROP.match(text, pos)
        if not m:
            rest = text[pos:].strip()
            if rest:
                props.setdefault("__junk__", rest)
            break
        value = m.group(2)
        if value.startswith('"') and value.endswith('"') and len(value) >= 2:
            value = value[1:-1]
        props[m.group(1)] = value
        pos = m.end()
    return props


def sym_pins(records: list[Record]) -> list[str]:
    """Pin names in pinlist order: the `B 5` boxes of a symbol, in file order."""
    return [parse_props(r.props).get("name", "") for r in records if r.kind == "B" and r.fields[0] == "5"]


def sym_format(records: list[Record]) -> str:
    for r in records:
        if r.kind == "K":
            return " ".join(parse_props(r.props).get("format", "").split())
    return ""


# ---------------------------------------------------------------------------- text rules

def unsafe_text(text: str) -> list[str]:
    """Why `text` (a property value or included file) could run commands or change the simulation.

    A single word (a net label, a model name) cannot be a command line: command words are looked for
    only in text with spaces."""
    one_word = len(text.split()) <= 1
    why = [what for pattern, what in DANGEROUS if not (one_word and what == "a command") and pattern.search(text)]
    for m in TCLEVAL.finditer(text):
        if TCL_BAD.search(text[m.end():m.end() + 2000]):
            why.append("tcleval() with a Tcl command")
            break
    return why


def _inside(path: Path, roots: list[Path]) -> bool:
    path = path.resolve()
    return any(path == r or r in path.parents for r in (x.resolve() for x in roots))


def check_includes(text: str, team: Path, fname: str) -> list[Finding]:
    out = []
    for m in INCLUDE.finditer(text):
        target = m.group(2).strip("'\"")
        path = Path(target) if Path(target).is_absolute() else team / target
        if _inside(path, [team]):
            out.append(Finding(WARNING, "include", f"includes {target} from the team folder", fname))
        elif _inside(path, [env.kit_dir()]):
            out.append(Finding(WARNING, "include", f"includes kit file {target}: the bench already loads the kit",
                               fname))
        else:
            out.append(Finding(FATAL, "unsafe", f".{m.group(1)} of '{target}' reads outside the team folder "
                               "and the kit", fname))
    return out


# ---------------------------------------------------------------------------- folder rules

def scan_folder(team: Path) -> tuple[list[Finding], list[Path]]:
    """Regular files only, bounded sizes; returns findings and the file list."""
    findings, files, total = [], [], 0
    for path in sorted(team.rglob("*")):
        rel = path.relative_to(team)
        if path.is_symlink():
            findings.append(Finding(FATAL, "files", "symbolic link: links may point outside the folder; "
                                    "hand in plain files", str(rel)))
            continue
        if path.is_dir():
            continue
        if not path.is_file():
            findings.append(Finding(FATAL, "files", "not a regular file (device, pipe or socket)", str(rel)))
            continue
        size = path.stat().st_size
        total += size
        if size > MAX_FILE_BYTES:
            findings.append(Finding(FATAL, "size", f"file of {size / 1e6:.1f} MB exceeds the "
                                    f"{MAX_FILE_BYTES / 1e6:g} MB limit", str(rel)))
        files.append(path)
    if len(files) > MAX_FILES:
        findings.append(Finding(FATAL, "size", f"{len(files)} files: more than {MAX_FILES}"))
    if total > MAX_TOTAL_BYTES:
        findings.append(Finding(FATAL, "size", f"folder holds {total / 1e6:.1f} MB: more than "
                                f"{MAX_TOTAL_BYTES / 1e6:g} MB"))
    # A symbol in a sub-folder would shadow kit/xschem symbols (sg13g2_pr/rppd.sym) on the search path.
    for path in files:
        if path.suffix in (".sym", ".sch") and path.parent != team:
            findings.append(Finding(FATAL, "files", "schematic/symbol in a sub-folder could shadow kit symbols: "
                                    "keep all .sch/.sym at the top of the folder", str(path.relative_to(team))))
    return findings, files


def _read(path: Path) -> str:
    return path.read_bytes().decode("utf-8", errors="replace")


def check_symbol(sym: Path, ref_sym: Path | None) -> tuple[list[Finding], list[str]]:
    name = sym.name
    try:
        records = parse_xschem(_read(sym))
    except ParseError as exc:
        return [Finding(FATAL, "parse", f"not an xschem symbol: {exc}", name)], []
    out = []
    kprops = {}
    for r in records:
        if r.kind == "K":
            kprops = parse_props(r.props)
    if kprops.get("type") != "subcircuit":
        out.append(Finding(FATAL, "symbol", f"symbol type is '{kprops.get('type', '')}', not 'subcircuit'", name))
    for key in ("spice_sym_def", "schematic", "tclcommand"):
        if key in kprops:
            out.append(Finding(FATAL, "unsafe", f"symbol sets '{key}': the netlist must come from the team's .sch",
                               name))
    for r in records:
        if r.kind in "KGVSEF" and (why := unsafe_text(r.props)):
            out.append(Finding(FATAL, "unsafe", f"symbol properties hold {', '.join(why)}", name))
    pins = sym_pins(records)
    if ref_sym is not None and ref_sym.is_file():
        ref_records = parse_xschem(_read(ref_sym))
        ref_pins = sym_pins(ref_records)
        if pins != ref_pins:
            if sorted(p.upper() for p in pins) == sorted(p.upper() for p in ref_pins):
                out.append(Finding(FATAL, "pins", f"pin order {' '.join(pins)} differs from the reference "
                                   f"{' '.join(ref_pins)}", name))
            else:
                out.append(Finding(FATAL, "pins", f"pins {' '.join(pins) or '(none)'} differ from the reference "
                                   f"pins {' '.join(ref_pins)}", name))
        if sym_format(records) != sym_format(ref_records):
            out.append(Finding(FATAL, "symbol", f"netlist format '{sym_format(records)}' differs from the "
                               f"reference '{sym_format(ref_records)}'", name))
    elif sym_format(records) != "@name @pinlist @symname":
        out.append(Finding(FATAL, "symbol", f"sub-block format '{sym_format(records)}' must be "
                           "'@name @pinlist @symname'", name))
    return out, pins


def check_schematic(sch: Path, team: Path, pins: list[str], seen: set[str], depth: int = 0) -> list[Finding]:
    """Text rules on one .sch, then on each team sub-block it places (recursively)."""
    name = sch.name
    seen.add(sch.stem)
    try:
        records = parse_xschem(_read(sch))
    except ParseError as exc:
        return [Finding(FATAL, "parse", f"not an xschem schematic: {exc}", name)]
    out = []
    for r in records:
        if r.kind == "S" and r.props.strip():
            why = unsafe_text(r.props)
            out.append(Finding(FATAL, "unsafe" if why else "ideal",
                               "global SPICE text (S {...}) in the block" + (f" holds {', '.join(why)}" if why
                                                                             else ": only kit devices allowed"), name))
        if r.kind in "GVEFK" and (why := unsafe_text(r.props)):
            out.append(Finding(FATAL, "unsafe", f"global properties hold {', '.join(why)}", name))
    sch_pins = set()
    subs = []
    for r in records:
        if r.kind != "C":
            continue
        props = parse_props(r.props)
        inst = props.get("name", "?")
        sym = r.symbol.replace("\\", "")
        base = sym.rsplit("/", 1)[-1]
        what = f"instance {inst} ({sym})"
        values = " ".join(f"{k}={v}" for k, v in props.items())
        why = sorted({w for v in [*props.values(), *props.keys()] for w in unsafe_text(v)})
        if why:
            out.append(Finding(FATAL, "unsafe", f"{what} holds {', '.join(sorted(set(why)))}: could run commands "
                               "or alter the simulation", name))
        out += check_includes(props.get("value", "") + "\n" + props.get("spice_code", ""), team, name)
        if TCLEVAL.search(values) and not why:
            out.append(Finding(WARNING, "tcl", f"{what} uses tcleval()", name))
        if (bad := FORBIDDEN_KEYS & set(props)):
            out.append(Finding(FATAL, "unsafe", f"{what} overrides {', '.join(sorted(bad))}", name))
        if "__junk__" in props:
            out.append(Finding(FATAL, "parse", f"{what} has unparseable properties near "
                               f"'{props['__junk__'][:40]}'", name))
        if base in CODE_SYMBOLS:
            if not why:
                out.append(Finding(FATAL, "ideal", f"{what}: code/netlist blocks are not allowed in a block "
                                   "(kit devices only)", name))
            continue
        multiline = [k for k, v in props.items() if "\n" in v.strip() and k not in ("value",)]
        if multiline or ("\n" in props.get("value", "").strip()):
            out.append(Finding(FATAL, "unsafe", f"{what}: property {', '.join(multiline) or 'value'} spans "
                               "several lines (could inject netlist lines)", name))
        if sym.startswith("/") or ".." in Path(sym).parts or sym.startswith("~") or "$" in sym:
            out.append(Finding(FATAL, "unsafe", f"{what}: symbol path points outside the folder and the kit", name))
            continue
        if base in ("iopin.sym", "ipin.sym", "opin.sym"):
            sch_pins.add(props.get("lab", ""))
        if sym.startswith(KIT_LIB + "/") and sym.count("/") == 1:
            if base in KIT_NOT_DEVICES or not (env.kit_dir() / "libs.tech" / "xschem" / sym).is_file():
                out.append(Finding(FATAL, "ideal", f"{what}: not a kit device symbol", name))
            continue
        if "/" not in sym or sym.startswith("devices/"):
            if base in CONNECTIVITY:
                continue
            if "/" not in sym and (team / sym).is_file():
                if Path(sym).stem in KIT_MODELS or base in IDEAL | CODE_SYMBOLS | CONNECTIVITY:
                    out.append(Finding(FATAL, "unsafe", f"{what}: sub-block name '{Path(sym).stem}' shadows a kit "
                                       "model or an xschem device: rename it", name))
                    continue
                subs.append((inst, team / sym))
                continue
            if base in IDEAL:
                out.append(Finding(FATAL, "ideal", f"{what}: ideal element in the block (sources, ideal R/L/C, "
                                   "controlled sources belong in benches only): zero points for the lab", name))
            else:
                out.append(Finding(FATAL, "ideal", f"{what}: symbol is neither a kit device ({KIT_LIB}/...) nor a "
                                   "sub-block drawn in the team folder", name))
            continue
        out.append(Finding(FATAL, "ideal", f"{what}: symbol library not allowed (only {KIT_LIB}/ kit devices and "
                           "the team's own sub-blocks)", name))
    if pins and set(pins) != sch_pins:
        out.append(Finding(FATAL, "pins", f"schematic pins {' '.join(sorted(sch_pins)) or '(none)'} do not match "
                           f"its symbol's {' '.join(sorted(pins))}", name))
    for inst, sub_sym in subs:
        if depth >= MAX_DEPTH:
            out.append(Finding(FATAL, "files", f"sub-blocks nested deeper than {MAX_DEPTH}", name))
            break
        if sub_sym.stem in seen:
            continue
        sub_sch = sub_sym.with_suffix(".sch")
        findings, sub_pins = check_symbol(sub_sym, None)
        out += findings
        if not sub_sch.is_file():
            out.append(Finding(FATAL, "files", f"sub-block {sub_sym.name} (instance {inst}) has no schematic "
                               f"{sub_sch.name}", name))
            continue
        out += check_schematic(sub_sch, team, sub_pins, seen, depth + 1)
    return out


# ---------------------------------------------------------------------------- netlist rules

_ELEMENT_OK = {"X"}


def check_netlist(text: str, block: str, subblocks: set[str], team: Path) -> list[Finding]:
    """xschem's netlist of the block: every element an X call of a kit model or a team sub-block,
    no dot command beyond .subckt/.ends/.end/.param."""
    out = []
    lines, joined = text.splitlines(), []
    for line in lines:  # join SPICE continuation lines
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    fname = f"{block}.spice (xschem netlist)"
    for line in joined:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        word = s.split()[0].lower()
        if s.startswith("."):
            if word in (".subckt", ".ends", ".end"):
                continue
            if word == ".param":
                out.append(Finding(WARNING, "netlist", f"block defines parameters: {s[:80]}", fname))
                continue
            out.append(Finding(FATAL, "unsafe", f"dot command in the block netlist: {s[:80]}", fname))
            continue
        letter = s[0].upper()
        if letter != "X":
            out.append(Finding(FATAL, "ideal", f"element {s.split()[0]} (letter {letter}) is not a kit device: "
                               f"ideal sources and ideal R/L/C/E/F/G/H/B are allowed in benches only: {s[:80]}",
                               fname))
            continue
        toks = [t for t in s.split()[1:] if "=" not in t]
        model = toks[-1] if toks else ""
        if model not in KIT_MODELS and model not in subblocks:
            out.append(Finding(FATAL, "ideal", f"{s.split()[0]} calls '{model}', neither a kit device model nor "
                               "a team sub-block", fname))
    return out


def netlist_block(sch: Path, team: Path, timeout: float = 60) -> tuple[str | None, str | None]:
    """Netlist the team's block with xschem in a scratch folder (only after the text screen passed)."""
    with tempfile.TemporaryDirectory(prefix="ubrio-screen-") as tmp:
        try:
            out = netlist.xschem(sch.resolve(), Path(tmp), [team.resolve()], timeout=timeout)
        except netlist.NetlistError as exc:
            return None, str(exc)
        return out.read_text(errors="replace"), None


# ---------------------------------------------------------------------------- entry point

def blocks_of(lab_folder: Path) -> list[str]:
    return [datasheet.load(p).name for p in sorted((lab_folder / "cace").glob("*.yaml"))]


def screen(lab_folder: Path, team: Path, run_netlist: bool = True) -> list[Finding]:
    """All findings for `team` (a folder that should hold the lab's block files)."""
    lab_folder, team = Path(lab_folder), Path(team)
    if not team.is_dir():
        return [Finding(FATAL, "files", f"no folder {team}")]
    findings, files = scan_folder(team)
    if fatal(findings):
        return findings  # do not even read files from a folder with links, devices or huge files
    blocks = blocks_of(lab_folder)
    expected = {f"{b}{ext}" for b in blocks for ext in (".sch", ".sym")}
    for block in blocks:
        for ext in (".sch", ".sym"):
            if not (team / f"{block}{ext}").is_file():
                findings.append(Finding(FATAL, "files", f"missing {block}{ext} (the lab's block '{block}'); "
                                        "found: " + (", ".join(p.name for p in files[:10]) or "nothing")))
    if fatal(findings):
        return findings
    used: set[str] = set()
    for block in blocks:
        sym_findings, pins = check_symbol(team / f"{block}.sym", lab_folder / "xschem" / f"{block}.sym")
        findings += sym_findings
        seen: set[str] = set()
        findings += check_schematic(team / f"{block}.sch", team, pins, seen)
        used |= {f"{s}{ext}" for s in seen for ext in (".sch", ".sym")}
    for path in files:
        rel = str(path.relative_to(team))
        if rel not in expected and rel not in used:
            findings.append(Finding(WARNING, "extra", "extra file, not used by the block (ignored)", rel))
    if fatal(findings) or not run_netlist:
        return findings
    for block in blocks:
        text, err = netlist_block(team / f"{block}.sch", team)
        if text is None:
            findings.append(Finding(FATAL, "netlist", f"xschem could not netlist the block: {err}", f"{block}.sch"))
            continue
        subs = {p.stem for p in team.glob("*.sym")}
        findings += check_netlist(text, block, subs, team)
    return findings


def report(findings: list[Finding]) -> str:
    if not findings:
        return "screen: clean"
    return "screen:\n" + "\n".join(f"  {f}" for f in findings)
