"""Lab 5: the layout reads device kinds, nets and sizes from xschem's LVS netlist format."""
import pytest

from ubrio.layout.netlist import read_block, value_si

XSCHEM_LVS = """** sch_path: vco.sch
.subckt vco VDD VSS OUTP OUTN
*.iopin VDD
MM1 OUTP VG SP VSS sg13_lv_nmos w=20u l=0.13u ng=10 m=1
CC1 VG SP cap_cmim w=20.0e-6 l=20.0e-6 m=1
RR1 SP TAIL expr_eng( ( 70.0e-6 / 1e-6 + 260.0 * 2e-6 / ( 1e-6 + 6.0e-9 )
+ ) / 1 ) $SUB=sub! $[rppd] w=1e-6 l=2e-6 b=0 m=1
LL1 OUTP VDD OUTN sub! inductor3 w=8e-6 s=2.1e-6 d=150e-6 nr_r=2 m=1
.ends
"""


def test_reads_xschem_lvs_lines(tmp_path):
    f = tmp_path / "vco.spice"
    f.write_text(XSCHEM_LVS)
    b = read_block(f)
    assert b.pins == ["VDD", "VSS", "OUTP", "OUTN"]
    m, c, r, l = b.devices
    assert (m.kind, m.nets["D"], m.nets["B"], m.params["ng"]) == ("nmos", "OUTP", "VSS", 10)
    assert m.params["w"] == pytest.approx(20e-6) and m.params["l"] == pytest.approx(0.13e-6)
    assert c.kind == "cmim" and c.params["w"] == pytest.approx(20e-6)
    assert r.kind == "rppd" and r.nets == {"P": "SP", "M": "TAIL", "B": "sub!"}
    assert r.params["l"] == pytest.approx(2e-6)
    assert l.kind == "inductor3" and l.nets == {"LA": "OUTP", "LC": "VDD", "LB": "OUTN", "B": "sub!"}
    assert l.params["d"] == pytest.approx(150e-6) and l.params["nr_r"] == 2


def test_unknown_device_stops(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text(".subckt vco A B\nXQ1 A B B npn13G2 Nx=1\n.ends\n")
    with pytest.raises(ValueError, match="not handled"):
        read_block(f)


def test_value_si():
    assert value_si("20u") == pytest.approx(20e-6)
    assert value_si("2.7k") == pytest.approx(2700)
    assert value_si("1e-6") == pytest.approx(1e-6)
    with pytest.raises(ValueError):
        value_si("{W}")


# --------------------------------------------------------------- post-layout netlist transforms
from ubrio.layout import pex, vco  # noqa: E402
from ubrio.layout.netlist import Block, Device  # noqa: E402

CORE = """.subckt core A B G
X1 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 B G A VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u
X3 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
C1 A F 2f
C2 F B 2f
C3 F G 4f
.ends
"""


def test_star_mesh_removes_capacitor_only_node():
    """F touches only capacitors: 2f to A, 2f to B, 4f to G (sum 8f) -> A-B 0.5f, A-G 1f, B-G 1f."""
    text, n, c = pex.eliminate_floating(CORE, ["A", "B", "G"])
    assert n == 1 and c == pytest.approx(8e-15)
    caps = {frozenset(l.split()[1:3]): float(l.split()[3]) for l in text.splitlines() if l.startswith("C")}
    assert "F" not in text
    assert caps[frozenset("AB")] == pytest.approx(0.5e-15)
    assert caps[frozenset("AG")] == pytest.approx(1e-15) and caps[frozenset("BG")] == pytest.approx(1e-15)


def test_merge_parallel_fingers_and_rfmode():
    block = Block("core", ["A", "B", "G"], [Device("MM1", "nmos", {"D": "A", "G": "G", "S": "B", "B": "VSS"},
                                                   {"w": 2e-6, "l": 0.13e-6, "ng": 1, "m": 3})])
    text, n_rf = pex.add_rfmode(CORE, block, {"M1"})
    assert n_rf == 3 and text.count("rfmode=1") == 3
    merged, folded = pex.merge_parallel(text)
    xs = [l for l in merged.splitlines() if l.startswith("X")]
    # X1 and X3 share nets (A G B): folded; X2 has D/S swapped: its own instance
    assert folded == 1 and len(xs) == 2
    assert any("m=2" in l and "rfmode=1" in l for l in xs)


def test_core_pair_common_gate_colpitts():
    """The oscillating pair of a common-gate Colpitts has its gates (not drains) on the tank."""
    nets = lambda d, g, s: {"D": d, "G": g, "S": s, "B": "VSS"}  # noqa: E731
    p = {"w": 2e-6, "l": 0.13e-6, "ng": 1, "m": 30}
    block = Block("vco", [], [
        Device("LL1", "inductor3", {"LA": "gp", "LC": "VDD", "LB": "gn", "B": "sub!"}, {}),
        Device("MMp", "nmos", nets("OUTP", "gp", "sp"), p), Device("MMn", "nmos", nets("OUTN", "gn", "sn"), p),
        Device("MMVp", "nmos", nets("VTUNE", "gp", "VTUNE"), {**p, "m": 15}),
        Device("MMVn", "nmos", nets("VTUNE", "gn", "VTUNE"), {**p, "m": 15})])
    a, b = vco.core_pair(block)
    assert {a.name, b.name} == {"MMp", "MMn"}


def test_undo_extresist_coupling():
    """Magic's extresist puts a net's coupling C to ground a second time (measured: two parallel M3
    strips, A-sub 2.95 fF lumped, 5.30 fF with extresist, A-B 2.35 fF in both): taken back per net."""
    raw = "C0 B A 2.35f\nC1 A.n0 sub 2.65f\nC2 A.t1 sub 2.65f\nC3 B sub 5.3f\nR0 A A.n0 1.0\n"
    text, removed = pex.undo_extresist_coupling(raw, "sub")
    caps = {tuple(line.split()[1:3]): pex._farads(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert removed == pytest.approx(4.7e-15)
    assert caps[("B", "A")] == pytest.approx(2.35e-15)                  # coupling kept
    assert caps[("A.n0", "sub")] + caps[("A.t1", "sub")] == pytest.approx(2.95e-15)   # distribution kept
    assert caps[("A.n0", "sub")] == pytest.approx(caps[("A.t1", "sub")])
    assert caps[("B", "sub")] == pytest.approx(2.95e-15)
