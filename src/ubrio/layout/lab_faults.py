"""`ubrio faults lab5`: plant each layout fault (vco.FAULTS) and show the check meant for it catches it.

short_outp_outn  Metal3 bridge OUTP-OUTN: LVS must fail, AND the extracted faulty layout must not
                 oscillate (lab-3 start-up bench, typ, Vtune 0.6 V, on the lumped extraction).
spacing_cut      Metal1 sliver at half the minimum space in the core: kit DRC must flag M1.b.
no_guard_ring    ring never drawn: the guard-ring rule script must fail.
"""
from __future__ import annotations

import time

from ubrio.layout import checks, flow, pex, post, vco


def _short(netlist, out, sim) -> tuple[bool, str]:
    gds = out / "fault_short.gds"
    lay = vco.write_gds(netlist, gds, vco.Options(fault="short_outp_outn"))
    lvs = checks.run_lvs(gds, flow.lvs_reference(netlist, out), "vco", out / "fault_short_lvs")
    p = pex.extract(gds, lay.block, out / "fault_short_pexc", out / "fault_short_pex_c.spice",
                    flow.pex_labels(lay), sim, resist=False)
    _, verdicts, secs = post.run(p.spice, out / "post" / "fault_short", ["typ"], ["startup"], 1,
                                 {"vtune": [0.6]})
    osc = bool(verdicts) and all(v.passed for v in verdicts)
    why = "; ".join(sorted({e for v in verdicts for e in v.errors}))[:160]
    return (not lvs.match) and not osc, (f"LVS {'match' if lvs.match else 'MISMATCH'}; start-up on the faulty "
                                         f"extraction: {'oscillates' if osc else 'no oscillation'} ({secs:.0f} s)"
                                         + (f" [{why}]" if why else ""))


def _cut(netlist, out, sim) -> tuple[bool, str]:
    gds = out / "fault_cut.gds"
    vco.write_gds(netlist, gds, vco.Options(fault="spacing_cut"))
    drc = checks.run_drc(gds, "vco", out / "fault_cut_drc")
    return drc.by_rule.get("M1.b", 0) >= 1, f"DRC {drc.errors} markers {dict(drc.by_rule)}"


def _ring(netlist, out, sim) -> tuple[bool, str]:
    gds = out / "fault_noring.gds"
    vco.write_gds(netlist, gds, vco.Options(fault="no_guard_ring"))
    ok, facts, problems = flow.ring_check(gds, "vco")
    return not ok, f"ring rule {'pass' if ok else 'FAIL'}: {'; '.join(problems)}"


CHECKS = {"short_outp_outn": _short, "spacing_cut": _cut, "no_guard_ring": _ring}


def run(args=None) -> int:
    out = flow.out_dir() / "faults"
    out.mkdir(parents=True, exist_ok=True)
    netlist, source = flow.source_netlist(None, flow.out_dir())
    sim = flow.sim_netlist(netlist, flow.out_dir())
    print(f"lab5 faults on {source}")
    missed = []
    for name in vco.FAULTS:
        t0 = time.monotonic()
        caught, what = CHECKS[name](netlist, out, sim)
        print(f"{name:<18} {'caught' if caught else 'NOT CAUGHT':<10} {what} ({time.monotonic() - t0:.0f} s)")
        if not caught:
            missed.append(name)
    print(f"\nNOT caught: {', '.join(missed)}" if missed else f"\nall {len(vco.FAULTS)} faults caught")
    return 1 if missed else 0
