"""Lab 5: the layout flow on the REAL lab-3 VCO (labs/lab3_vco/xschem/vco.sch): kit DRC, kit LVS,
guard-ring rule, area, Magic extraction, the compact floor plan's tank-net C, the post-layout lab-3
re-check (short form, typ/ff/ss) and the three layout faults.

Short form of the post-layout re-check (ubrio.layout.post.short_sheet; `ubrio ref lab5` runs the full
form): the lab-3 rows current, startup, tuning, swing and h2 at typ, ff and ss on the lumped extraction,
with lab 3's own limits, but start-up and swing at Vtune 0.6 V only (lab 3: 0, 0.6, 1.2 V) and the
tuning bench on 4 Vtune points (0, 0.4, 0.8, 1.2 V; lab 3: 13). f(Vtune) is monotonic, so f_low,
f_high and the range are the end points in both forms; the short form's peak Kvco is a mean over
0.4 V steps. Nothing is dropped: a row that fails is reported with its figure and fails the test.

Measured on 2 cores (taskset -c 2,3) of the shared machine: 3.0 min at load average 3-6, 10.6 min
at load average 12-18 (DRC is most of the difference); see docs/lab5_postlayout.md.
"""
import shutil

import pytest

from ubrio.layout import checks, flow, pex, post, vco
from ubrio.layout.netlist import read_block

AREA_LIMIT_MM2 = 0.25      # spec/specification.yaml area_mm2
CORNERS = ["typ", "ff", "ss"]
TANK_NETS = ("gp", "gn", "vgp", "vgn")
TANK_C_MAX_F = 25e-15      # per tank net, lumped extraction (the one-row plan had 90-120 fF)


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
def post_short(out, clean):
    """Short form of the post-layout re-check on the lumped extraction, typ/ff/ss (2 jobs)."""
    sheet = post.short_sheet(out / "short")
    _, verdicts, secs = post.run(out / "vco_pex_c.spice", out / "post" / "short", CORNERS, post.ROWS, 2,
                                 dict(post.SHORT_OVERRIDES), sheet=sheet)
    return verdicts


@pytest.fixture(scope="module")
def short_fault(out, netlist, clean):
    """The OUTP-OUTN-shorted layout: its GDS and the lab-3 start-up row (typ, Vtune 0.6 V) on its extraction."""
    gds = out / "short.gds"
    lay = vco.write_gds(netlist, gds, vco.Options(fault="short_outp_outn"))
    spice = pex.extract(gds, lay.block, out / "short_pexc", out / "short_pex_c.spice", flow.pex_labels(lay),
                        flow.sim_netlist(netlist, out), resist=False).spice
    verdicts = post.run(spice, out / "post" / "short_fault", ["typ"], ["startup"], 1, {"vtune": [0.6]})[1]
    return {"gds": gds, "startup": verdicts}


def test_netlist_sizes_drive_geometry(netlist, tmp_path):
    """A size changed in the netlist changes the layout: the generator reads it, nothing is fixed."""
    small = tmp_path / "small.cir"
    small.write_text(netlist.read_text().replace("cap_cmim w=17e-6 l=17e-6", "cap_cmim w=13e-6 l=13e-6"))

    def caps(lay):
        return sorted(round(p.bbox.width(), 2) for p in lay.placed if p.kind == "cmim")
    block = read_block(netlist)
    n_cmim = sum(int(round(d.params.get("m", 1))) for d in block.of_kind("cmim"))
    a, b = caps(vco.build(block)), caps(vco.build(read_block(small)))
    assert len(a) == len(b) == n_cmim
    gone, new = set(a) - set(b), set(b) - set(a)      # the two 17 um caps became 13 um caps
    assert len(gone) == len(new) == 1 and max(gone) - min(new) == pytest.approx(4.0), (a, b)


def test_drc_clean(clean, out):
    from ubrio.layout import rdb
    assert clean.drc_errors == 0, (
        f"{clean.drc_errors} DRC markers: " + "; ".join(rdb.markers(next(out.glob("vco_drc/*_full.lyrdb")), 5)))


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


def test_tank_nets_compact(clean, out):
    """The compact plan keeps each tank net small and the two halves alike (lumped extraction)."""
    c = {n: sum(row.values()) for n, row in pex.net_caps((out / "vco_pex_c.spice").read_text()).items()}
    for n in TANK_NETS:
        assert c.get(n, 0.0) <= TANK_C_MAX_F, f"{n}: {c.get(n, 0.0) * 1e15:.1f} fF of extracted C"
    for a, b in (("gp", "gn"), ("vgp", "vgn")):
        assert abs(c[a] - c[b]) <= 1.0e-15, f"{a} {c[a] * 1e15:.1f} fF vs {b} {c[b] * 1e15:.1f} fF"


def _failures(verdicts):
    """(row, figure, corner) -> worst value for every per-corner figure outside its limit, plus errors."""
    bad = {}
    for v in verdicts:
        lim = v.limit
        for corner, (lo, hi) in v.per_corner.items():
            if (lim.minimum is not None and lo < lim.minimum) or (lim.maximum is not None and hi > lim.maximum):
                bad[(v.parameter, lim.name, corner)] = (lo, hi)
        if v.errors or (not v.per_corner and (lim.minimum is not None or lim.maximum is not None)):
            bad[(v.parameter, lim.name, "*")] = "; ".join(v.errors)[:200] or "no figure"
    return bad


def test_post_layout_short_form(post_short):
    """Lab-3 rows (lab 3's limits) on the extracted VCO at typ, ff and ss, short form (module docstring)."""
    assert {v.parameter for v in post_short} == set(post.ROWS)
    bad = _failures(post_short)
    assert not bad, bad


def test_fault_short_outp_outn(short_fault, out, netlist):
    """Metal3 bridge OUTP-OUTN: LVS fails, and the extracted faulty VCO does not oscillate."""
    lvs = checks.run_lvs(short_fault["gds"], flow.lvs_reference(netlist, out), "vco", out / "short_lvs")
    assert not lvs.match
    v = short_fault["startup"]
    assert not all(x.passed for x in v), "the shorted VCO still passes the start-up row"


def test_fault_spacing_cut_fails_drc(out, netlist):
    vco.write_gds(netlist, out / "cut.gds", vco.Options(fault="spacing_cut"))
    drc = checks.run_drc(out / "cut.gds", "vco", out / "cut_drc")
    assert drc.by_rule.get("M1.b", 0) >= 1, drc.by_rule


def test_fault_no_guard_ring_fails_rule(out, netlist):
    vco.write_gds(netlist, out / "noring.gds", vco.Options(fault="no_guard_ring"))
    ok, facts, problems = flow.ring_check(out / "noring.gds", "vco")
    assert not ok and facts["rings"] == 0, (facts, problems)
