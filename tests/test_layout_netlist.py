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
