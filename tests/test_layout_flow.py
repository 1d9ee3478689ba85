"""Lab 5: layout flow on the stub VCO netlist (kit DRC, kit LVS, guard-ring rule, Magic RC, area),
and each built-in layout fault caught by the check meant for it."""
import shutil
import subprocess
from pathlib import Path

import pytest

from ubrio import corners, env
from ubrio.layout import checks, flow, vco
from ubrio.layout.netlist import read_block

STUB = Path(__file__).parent / "cases" / "lab5_vco_stub.cir"
AREA_LIMIT_MM2 = 0.25


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    for t in ("klayout", "magic"):
        if shutil.which(t) is None:
            pytest.exit(f"missing: {t}", returncode=3)
    return tmp_path_factory.mktemp("lab5")


@pytest.fixture(scope="module")
def clean(out):
    """The whole flow on the correct layout, once."""
    res = flow.run_checks(STUB, out, "stub")
    return res


def test_netlist_sizes_drive_geometry(tmp_path):
    """A size changed in the netlist changes the layout: the generator reads it, nothing is fixed."""
    text = STUB.read_text()
    small = tmp_path / "small.cir"
    small.write_text(text.replace("cap_cmim w=20u l=20u", "cap_cmim w=10u l=10u"))
    def caps(lay):
        return sorted(round(p.bbox.width(), 2) for p in lay.placed if p.kind == "cmim")
    a, b = caps(vco.build(read_block(STUB))), caps(vco.build(read_block(small)))
    assert len(a) == len(b) == 4
    assert all(abs((x - y) - 10.0) < 1e-6 for x, y in zip(a, b)), (a, b)


def test_drc_clean(clean):
    assert clean.drc_errors == 0


def test_lvs_match(clean):
    assert clean.lvs_match


def test_guard_ring(clean):
    assert clean.ring_ok


def test_area(clean):
    assert 0 < clean.area_mm2 <= AREA_LIMIT_MM2


def test_pex_netlist_simulates(clean, out, tmp_path):
    """The post-layout subckt `vco` (extracted core + inductor model) runs an operating point."""
    pex = out / "vco_pex.spice"
    text = pex.read_text()
    assert ".subckt vco VDD VSS VTUNE IREF OUTP OUTN" in text
    assert text.count("\nR") > 50 and text.count("\nC") > 20, "extraction carries no parasitics"
    lib = env.REPO / "models" / "ubrio_inductor.lib"
    if not lib.exists():
        pytest.skip("models/ubrio_inductor.lib not written yet: inductor model cannot be attached")
    env.write_spiceinit(tmp_path)
    inc = corners.write_includes(tmp_path)
    deck = tmp_path / "op.cir"
    deck.write_text(f"""* op of the post-layout vco (bench only: sources)
.include {inc / 'typ.spice'}
.include {lib}
.include {pex}
X1 vdd 0 vtune iref outp outn vco
Vdd vdd 0 {{vdd}}
Vt vtune 0 0.6
Iref vdd iref 200u
.control
op
echo "vout $&v(outp)" > {tmp_path / 'op.txt'}
.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert (tmp_path / "op.txt").exists(), proc.stdout[-2000:] + proc.stderr[-2000:]
    v = float((tmp_path / "op.txt").read_text().split()[1])
    assert 0.0 < v < 1.5


def test_fault_short_outp_outn_fails_lvs(out):
    vco.write_gds(STUB, out / "short.gds", vco.Options(fault="short_outp_outn"))
    lvs = checks.run_lvs(out / "short.gds", STUB, "vco", out / "short_lvs")
    assert not lvs.match


def test_fault_spacing_cut_fails_drc(out):
    vco.write_gds(STUB, out / "cut.gds", vco.Options(fault="spacing_cut"))
    drc = checks.run_drc(out / "cut.gds", "vco", out / "cut_drc")
    assert drc.by_rule.get("M1.b", 0) >= 1, drc.by_rule


def test_fault_no_guard_ring_fails_rule(out):
    vco.write_gds(STUB, out / "noring.gds", vco.Options(fault="no_guard_ring"))
    ok, facts, problems = flow.ring_check(out / "noring.gds", "vco")
    assert not ok and facts["rings"] == 0, (facts, problems)
