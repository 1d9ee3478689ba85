"""Writes the synthetic lab-3 class tests/cases/grading/lab3/ from the reference VCO (run again after the
reference or faults.FAULTS changes; test_grade.py checks the fault teams still equal a fresh plant).

    .venv/bin/python tests/cases/grading/make_lab3.py

Teams (one folder each; the block in the team folder or in <team>/lab3/ as the handout says):
  good          the reference, in good/lab3/ with a notes file (extra-file warning)
  c1_quarter    faults.FAULTS lab3 "C1 cut to a quarter"
  varactor_half "varactor width halved"
  mirror        "mirror diode halved"
  c2_removed    "C2 removed (no start-up)"
  missing       vco.sym missing
  garbage       vco.sch is not xschem's format
  malicious     a code block with .control / shell / .include /etc/passwd, and a tcleval([exec ...]) size
  ideal         C1p replaced by an ideal devices/capa.sym (a rule violation, reported)
  hang          the reference plus a 20000-instance rppd bus: ngspice never finishes within the per-run timeout
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
sys.path.insert(0, str(REPO / "src"))

from ubrio import faults  # noqa: E402

REF = REPO / "labs" / "lab3_vco" / "xschem"
OUT = HERE / "lab3"
FAULT_TEAMS = {"c1_quarter": "C1 cut to a quarter", "varactor_half": "varactor width halved",
               "mirror": "mirror diode halved", "c2_removed": "C2 removed (no start-up)"}


def fault_text(team: str) -> str:
    fault = next(f for f in faults.FAULTS["lab3"] if f.name == FAULT_TEAMS[team])
    return faults.plant((REF / "vco.sch").read_text(), fault.edits)


def main() -> None:
    sch, sym = (REF / "vco.sch").read_text(), (REF / "vco.sym").read_text()
    shutil.rmtree(OUT, ignore_errors=True)

    def team(name: str, text: str | None = sch, symbol: str | None = sym, sub: str = "") -> Path:
        folder = OUT / name / sub
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "vco.sch").write_text(text)
        if symbol is not None:
            (folder / "vco.sym").write_text(symbol)
        return folder

    (team("good", sub="lab3") / "notes.md").write_text("Team good: the reference VCO, handed in as work/teamN/lab3/.\n")
    for name in FAULT_TEAMS:
        team(name, fault_text(name))
    team("missing", symbol=None)
    team("garbage", "this is not a schematic\n{{{ unbalanced\n")
    hack = ('C {devices/code_shown.sym} -700 400 0 0 {name=HACK only_toplevel=false value="\n'
            '.include /etc/passwd\n.control\nshell touch /tmp/ubrio_pwned_lab3\n.endc\n"}\n')
    team("malicious", sch.replace("name=MR l=0.3e-6", 'name=MR l="tcleval([exec touch /tmp/ubrio_pwned_tcl3]0.3e-6)"')
         + hack)
    # C1p (whatever its size) swapped for an ideal capacitor of about its value
    ideal = re.sub(r"C \{sg13g2_pr/cap_cmim.sym\} (\S+ \S+ \S+ \S+) \{name=C1p [^}]*\}",
                   r"C {devices/capa.sym} \1 {name=C1p value=152f m=1}", sch)
    assert ideal != sch
    team("ideal", ideal)
    bus = ("C {sg13g2_pr/rppd.sym} 700 -450 0 0 {name=RH[19999:0] w=1e-6 l=60e-6 model=rppd body=sub! spiceprefix=X "
           "b=0 m=1 value=15.5k}\n"
           "C {devices/lab_pin.sym} 700 -480 0 0 {name=l90 lab=VDD}\n"
           "C {devices/lab_pin.sym} 700 -420 0 0 {name=l91 lab=VSS}\n")
    team("hang", sch + bus)


if __name__ == "__main__":
    main()
