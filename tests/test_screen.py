"""The screen on known inputs: xschem parsing, unsafe text, netlist letters, and whole synthetic team folders."""
import os
import shutil

import pytest

from conftest import CASES
from ubrio import screen

LAB = CASES / "tiny_rc"
TEAMS = CASES / "grading" / "rc"
GOOD_SCH = (LAB / "xschem" / "rcfilter.sch").read_text()


def rules(findings, severity=screen.FATAL):
    return {f.rule for f in findings if f.severity == severity}


# ---------------------------------------------------------------- parsing

def test_parse_reference_schematic_and_symbol():
    recs = screen.parse_xschem(GOOD_SCH)
    syms = [r.symbol for r in recs if r.kind == "C"]
    assert "sg13g2_pr/rppd.sym" in syms and "sg13g2_pr/cap_cmim.sym" in syms
    sym = screen.parse_xschem((LAB / "xschem" / "rcfilter.sym").read_text())
    assert screen.sym_pins(sym) == ["IN", "OUT", "VSS"]
    assert screen.sym_format(sym) == "@name @pinlist @symname"


@pytest.mark.parametrize("text", ["", "hello world", "v {x}\nC {a.sym} 0 0 {name=x}", "v {x}\nQ {y}",
                                  "v {x}\nC {a.sym} 0 0 0 0 {name=x", "v {x}\n}", "v {x}\n[\nK {}\n]",
                                  "v {x}\nC {a.sym} 0 zero 0 0 {}", "\x00\x01binary"])
def test_parse_rejects_garbage(text):
    with pytest.raises(screen.ParseError):
        screen.parse_xschem(text)


def test_props_quoted_and_escaped():
    props = screen.parse_props('name=V1 value="dc 0 \\"q\\" ac 1" model=rppd')
    assert props == {"name": "V1", "value": 'dc 0 \\"q\\" ac 1', "model": "rppd"}


# ---------------------------------------------------------------- text rules

@pytest.mark.parametrize("text", [".control\nrun\n.endc", "shell rm -rf ~", "x system(1) y", "sh -c ls",
                                  ".option reltol=1", "tcleval([exec ls])", "tcleval(@w [open /etc/passwd])",
                                  ".tran 1p 1u", "${HOME}"])
def test_unsafe_text_flags(text):
    assert screen.unsafe_text(text)


@pytest.mark.parametrize("text", ["1e-6", "rppd", "source", "cap_cmim w=10u l=10u", "tcleval(@w)", "IBIAS"])
def test_unsafe_text_passes_plain_values(text):
    assert not screen.unsafe_text(text)


def test_include_outside_folder_is_fatal(tmp_path):
    out = screen.check_includes(".include /etc/passwd\n.lib ../../x.lib tt", tmp_path, "a.sch")
    assert [f.severity for f in out] == [screen.FATAL, screen.FATAL]
    inside = screen.check_includes(".include models.spice", tmp_path, "a.sch")
    assert [f.severity for f in inside] == [screen.WARNING]


# ---------------------------------------------------------------- netlist rules

NET_OK = """** sch_path: x
.subckt rcfilter IN OUT VSS
XR1 IN OUT sub! rppd w=1e-6 l=5e-6 m=1 b=0
XC1 OUT VSS cap_cmim w=10.0e-6
+ l=10.0e-6 m=1
x2 OUT VSS mysub
.ends
.end
"""


def test_netlist_kit_devices_and_subblocks_pass(tmp_path):
    assert not screen.check_netlist(NET_OK, "rcfilter", {"mysub"}, tmp_path)


@pytest.mark.parametrize("line,rule", [("V1 IN 0 dc 1", "ideal"), ("I1 IN 0 1m", "ideal"), ("E1 a 0 b 0 2", "ideal"),
                                       ("F1 a 0 V1 2", "ideal"), ("G1 a 0 b 0 1m", "ideal"), ("H1 a 0 V1 1", "ideal"),
                                       ("B1 a 0 v=1", "ideal"), ("L1 a b 1n", "ideal"), ("C1 a b 1p", "ideal"),
                                       ("R1 a b 1k", "ideal"), ("X9 a b myideal", "ideal"),
                                       (".include /etc/passwd", "unsafe"), (".control", "unsafe"),
                                       (".option gmin=1", "unsafe")])
def test_netlist_rejects(line, rule, tmp_path):
    out = screen.check_netlist(NET_OK.replace(".ends", line + "\n.ends"), "rcfilter", set(), tmp_path)
    assert rule in rules(out)


# ---------------------------------------------------------------- whole folders

def test_reference_is_clean():
    assert screen.screen(LAB, LAB / "xschem") == []


@pytest.mark.parametrize("team,rule", [("missing", "files"), ("pins", "pins"), ("pinorder", "pins"),
                                       ("garbage", "parse"), ("shell", "unsafe"), ("include", "unsafe"),
                                       ("tcl", "unsafe"), ("ideal", "ideal"), ("letter", "ideal"),
                                       ("nested", "files")])
def test_bad_teams_rejected(team, rule):
    assert rule in rules(screen.screen(LAB, TEAMS / team))


def test_good_team_extra_file_is_a_warning():
    out = screen.screen(LAB, TEAMS / "good")
    assert not screen.fatal(out)
    assert rules(out, screen.WARNING) == {"extra"}


def test_no_team_command_runs():
    marks = ["/tmp/ubrio_pwned", "/tmp/ubrio_pwned_tcl"]
    for m in marks:
        if os.path.exists(m):
            os.remove(m)
    for team in ("shell", "tcl"):
        screen.screen(LAB, TEAMS / team)
    assert not any(os.path.exists(m) for m in marks)


def test_links_devices_and_huge_files(tmp_path):
    team = tmp_path / "t"
    shutil.copytree(TEAMS / "good", team)
    (team / "passwd").symlink_to("/etc/passwd")
    assert "files" in rules(screen.screen(LAB, team))
    (team / "passwd").unlink()
    os.mkfifo(team / "fifo")
    assert "files" in rules(screen.screen(LAB, team))
    (team / "fifo").unlink()
    with open(team / "waves.raw", "wb") as f:
        f.truncate(screen.MAX_FILE_BYTES + 1)  # sparse: costs no disk
    assert "size" in rules(screen.screen(LAB, team))


def test_shadowing_kit_symbol_rejected(tmp_path):
    team = tmp_path / "t"
    shutil.copytree(TEAMS / "good", team)
    (team / "sg13g2_pr").mkdir()
    shutil.copy(team / "rcfilter.sym", team / "sg13g2_pr" / "rppd.sym")
    assert "files" in rules(screen.screen(LAB, team))


def test_symbol_format_and_subblock(tmp_path):
    team = tmp_path / "t"
    shutil.copytree(TEAMS / "good", team)
    sym = team / "rcfilter.sym"
    sym.write_text(sym.read_text().replace('format="@name @pinlist @symname"',
                                           'format="@name @pinlist @symname\nV9 IN 0 1"'))
    assert "symbol" in rules(screen.screen(LAB, team))
    # a sub-block drawn by the team is accepted; one that is not in the folder is not
    shutil.copytree(TEAMS / "good", team, dirs_exist_ok=True)
    sub_sch = GOOD_SCH.replace("sg13g2_pr/cap_cmim.sym", "capsub.sym").replace("name=C1 model=cap_cmim w=10.0e-6 "
                                                                              "l=10.0e-6 m=1 spiceprefix=X", "name=x2")
    (team / "rcfilter.sch").write_text(sub_sch)
    assert "ideal" in rules(screen.screen(LAB, team))
    (team / "capsub.sym").write_text((LAB / "xschem" / "rcfilter.sym").read_text()
                                     .replace("name=IN dir", "name=A dir").replace("name=OUT dir", "name=B dir")
                                     .replace("B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}\n", ""))
    (team / "capsub.sch").write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                                     "C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A}\n"
                                     "C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=B}\n"
                                     "C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=10.0e-6 "
                                     "l=10.0e-6 m=1 spiceprefix=X}\n"
                                     "C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=A}\n"
                                     "C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=B}\n")
    out = screen.screen(LAB, team)
    assert not screen.fatal(out), screen.report(out)


def test_subblock_named_like_a_kit_model(tmp_path):
    team = tmp_path / "t"
    shutil.copytree(TEAMS / "good", team)
    (team / "rcfilter.sch").write_text(GOOD_SCH.replace("sg13g2_pr/cap_cmim.sym", "cap_cmim.sym"))
    shutil.copy(team / "rcfilter.sym", team / "cap_cmim.sym")
    shutil.copy(team / "rcfilter.sch", team / "cap_cmim.sch")
    assert any("shadows a kit model" in f.message for f in screen.screen(LAB, team))


# ---------------------------------------------------------------- lab 3 (vco): built from the reference at test time

VCO = CASES.parents[1] / "labs" / "lab3_vco"


def _vco_team(tmp_path, edit_sch=None, edit_sym=None):
    team = tmp_path / "vco_team"
    team.mkdir()
    for ext, edit in ((".sch", edit_sch), (".sym", edit_sym)):
        text = (VCO / "xschem" / f"vco{ext}").read_text()
        (team / f"vco{ext}").write_text(edit(text) if edit else text)
    return team


def test_vco_reference_clean(tmp_path):
    out = screen.screen(VCO, _vco_team(tmp_path))
    assert not screen.fatal(out), screen.report(out)


def test_vco_pin_order_swapped(tmp_path):
    def swap(text):
        lines = text.splitlines(keepends=True)
        i = next(k for k, l in enumerate(lines) if "name=OUTP" in l)
        j = next(k for k, l in enumerate(lines) if "name=OUTN" in l)
        lines[i], lines[j] = lines[j], lines[i]
        return "".join(lines)
    assert "pins" in rules(screen.screen(VCO, _vco_team(tmp_path, edit_sym=swap)))


def test_vco_ideal_tail_source(tmp_path):
    add = ("C {devices/isource.sym} 0 300 0 0 {name=I9 value=1m}\n"
           "C {devices/lab_pin.sym} 0 270 0 0 {name=l90 lab=tp}\nC {devices/lab_pin.sym} 0 330 0 0 {name=l91 lab=VSS}\n")
    out = screen.screen(VCO, _vco_team(tmp_path, edit_sch=lambda t: t + add))
    assert any(f.rule == "ideal" and "I9" in f.message for f in out)


# ---------------------------------------------------------------- the lab-3 class (tests/cases/grading/lab3)

LAB3_TEAMS = CASES / "grading" / "lab3"


@pytest.mark.parametrize("team,fatal,warning", [
    ("good/lab3", set(), {"extra"}), ("c1_quarter", set(), set()), ("varactor_half", set(), set()),
    ("mirror", set(), set()), ("c2_removed", set(), set()), ("missing", {"files"}, set()),
    ("garbage", {"parse"}, set()), ("malicious", {"unsafe"}, set()), ("ideal", {"ideal"}, set())])
def test_lab3_class_screen(team, fatal, warning):
    out = screen.screen(VCO, LAB3_TEAMS / team)
    assert rules(out) == fatal and rules(out, screen.WARNING) == warning, screen.report(out)


def test_lab3_malicious_team_runs_nothing():
    marks = ["/tmp/ubrio_pwned_lab3", "/tmp/ubrio_pwned_tcl3"]
    for m in marks:
        if os.path.exists(m):
            os.remove(m)
    out = screen.screen(VCO, LAB3_TEAMS / "malicious")
    text = screen.report(out)
    assert ".control" in text and "/etc/passwd" in text and "MR" in text, text
    assert not any(os.path.exists(m) for m in marks)
