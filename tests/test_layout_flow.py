"""Lab 5: the layout flow on the REAL lab-3 VCO (labs/lab3_vco/xschem/vco.sch): kit DRC, kit LVS,
guard-ring rule, area, Magic extraction; the post-layout VCO oscillates (lab-3 start-up bench, typ,
Vtune 0.6 V, lumped extraction: one corner here, `ubrio ref lab5` runs typ/ff/ss); and each layout
fault is caught by the check meant for it (the OUTP-OUTN short also stops the oscillation).
~5-6 min on 2 cores."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from ubrio.layout import checks, flow, pex, post, vco
from ubrio.layout.netlist import read_block

AREA_LIMIT_MM2 = 0.25      # spec/specification.yaml area_mm2


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    for t in ("klayout", "magic", "xschem", "ngspice"):
        if shutil.which(t) is None:
            pytest.exit(f"missing: {t}", returncode=3)
    if not flow.SCH.exists():
        pytest.exit(f"missing {flow.SCH}", returncode=3)
    return tmp_path_factory.mktemp("lab5")


@pytest.fixture(scope="module")
def netlist(out):
    net, source = flow.source_netlist(None, out)
    assert source == "vco.sch"
    return net


@pytest.fixture(scope="module")
def clean(out, netlist):
    """The whole flow on the correct layout, once (writes vco_pex.spice and vco_pex_c.spice)."""
    return flow.run_checks(netlist, out, "vco.sch")


@pytest.fixture(scope="module")
def startups(out, netlist, clean):
    """Start-up bench (typ, Vtune 0.6 V) on the clean and on the OUTP-OUTN-shorted extraction, in parallel."""
    gds = out / "short.gds"
    lay = vco.write_gds(netlist, gds, vco.Options(fault="short_outp_outn"))
    short = pex.extract(gds, lay.block, out / "short_pexc", out / "short_pex_c.spice", flow.pex_labels(lay),
                        flow.sim_netlist(netlist, out), resist=False).spice

    def one(args):
        spice, tag = args
        return post.run(spice, out / "post" / tag, ["typ"], ["startup"], 1, {"vtune": [0.6]})[1]
    with ThreadPoolExecutor(2) as pool:
        good, bad = pool.map(one, [(out / "vco_pex_c.spice", "clean"), (short, "short")])
    return {"clean": good, "short": bad, "short_gds": gds}


def test_netlist_sizes_drive_geometry(netlist, tmp_path):
    """A size changed in the netlist changes the layout: the generator reads it, nothing is fixed."""
    small = tmp_path / "small.cir"
    small.write_text(netlist.read_text().replace("cap_cmim w=17e-6 l=17e-6", "cap_cmim w=10e-6 l=10e-6"))

    def caps(lay):
        return sorted(round(p.bbox.width(), 2) for p in lay.placed if p.kind == "cmim")
    block = read_block(netlist)
    n_cmim = sum(int(round(d.params.get("m", 1))) for d in block.of_kind("cmim"))
    a, b = caps(vco.build(block)), caps(vco.build(read_block(small)))
    assert len(a) == len(b) == n_cmim
    gone, new = set(a) - set(b), set(b) - set(a)      # the two 17 um caps became 10 um caps
    assert len(gone) == len(new) == 1 and max(gone) - min(new) == pytest.approx(7.0), (a, b)


def test_drc_clean(clean, out):
    from ubrio.layout import rdb
    assert clean.drc_errors == 0, (
        f"{clean.drc_errors} DRC markers: " + "; ".join(rdb.markers(next(out.glob("vco_drc/*_full.lyrdb")), 5))
        + " (TM2.b on the spiral: vco.sch draws inductor3 with s=2u, below the kit PCell's Smin=2.1u)")


def test_lvs_match(clean):
    assert clean.lvs_match


def test_guard_ring(clean):
    assert clean.ring_ok


def test_area(clean):
    assert 0 < clean.area_mm2 <= AREA_LIMIT_MM2


def test_pex_netlist(clean, out):
    """The post-layout subckt `vco`: extracted core (every MOS finger, R and C) + inductor model at gp/gn."""
    text = (out / "vco_pex.spice").read_text()
    assert ".subckt vco VDD VSS VTUNE IREF OUTP OUTN" in text
    assert text.count("\nR") > 500 and text.count("\nC") > 50, "extraction carries no parasitics"
    assert "inductor3 w=10u" in text and "rfmode=1" in text
    wrapper = text[text.index(".subckt vco VDD"):]
    assert " gp " in wrapper and " gn " in wrapper, "inductor model not attached to the tank nets"


def test_post_layout_oscillates(startups):
    """Lab-3 start-up row (limit from lab 3's datasheet) on the extracted VCO at typ."""
    v = startups["clean"]
    assert v and all(x.passed for x in v), "\n".join(f"{x.limit.name} {x.worst_max} {x.errors}" for x in v)


def test_fault_short_outp_outn(startups, out, netlist):
    """Metal3 bridge OUTP-OUTN: LVS fails, and the extracted faulty VCO does not oscillate."""
    lvs = checks.run_lvs(startups["short_gds"], flow.lvs_reference(netlist, out), "vco", out / "short_lvs")
    assert not lvs.match
    v = startups["short"]
    assert not all(x.passed for x in v), "the shorted VCO still passes the start-up row"


def test_fault_spacing_cut_fails_drc(out, netlist):
    vco.write_gds(netlist, out / "cut.gds", vco.Options(fault="spacing_cut"))
    drc = checks.run_drc(out / "cut.gds", "vco", out / "cut_drc")
    assert drc.by_rule.get("M1.b", 0) >= 1, drc.by_rule


def test_fault_no_guard_ring_fails_rule(out, netlist):
    vco.write_gds(netlist, out / "noring.gds", vco.Options(fault="no_guard_ring"))
    ok, facts, problems = flow.ring_check(out / "noring.gds", "vco")
    assert not ok and facts["rings"] == 0, (facts, problems)
