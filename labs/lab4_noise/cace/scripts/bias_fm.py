"""Varactor-bias FM: low-frequency noise on the varactor gates frequency-modulates the VCO (README section 4).

Leeson's F counts noise near f0 only; the varactor feeds (RGp/RGn) and the bias network (divider RB1/RB2, low-pass
RF + MOS cap MCB at ~0.34 MHz) put THERMAL noise on the varactor gates at low offsets (below the feed corner
1/(2 pi RG (CC + Cvar)), ~14 MHz with RG 7.78 kohm), which moves the tank capacitance: narrow-band FM, L(fm) = S_f(fm) / (2 fm^2) with S_f = (K_VTUNE / n)^2 S(sum of the n gate
voltages) (each gate moves its varactor's Vgs as VTUNE moves all n; d/s on VTUNE are AC ground).
- K_VTUNE: two noiseless transients at Vtune +- DV_TUNE (frequency over 12-25 ns, the oscillating circuit).
- S(sum of gates): .noise at the static bias with a B source summing the gate voltages (LTI at low offsets).
A 150 ns transient cannot measure this at 1 MHz (its lowest frequency is 6.7 MHz and the FM is low-pass);
a 1 us transient with the bias-network sources alone checks the formula at 7-20 MHz (README).

    python bias_fm.py RUN_DIR        (a stage-1 folder of `ubrio ref lab4 --only phase_noise_tran`)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import vco_trnoise_post as tp  # noqa: E402
from vco_noise_post import is_varactor  # noqa: E402

DV_TUNE = 0.02
WINDOW_S = (12e-9, 25e-9)


def varactor_gates(netlist_text: str) -> list[str]:
    """Gate nets of the MOS varactors (drain = source, not tied to the bulk) that are not the tank nodes themselves.

    A MOS with drain = source = bulk is a fixed MOS capacitor (e.g. bias decoupling), not a varactor."""
    gates = []
    for line in netlist_text.splitlines():
        tok = line.split()
        if not tok or not tok[0].lower().startswith("x"):
            continue
        pos = [t.lower() for t in tok[1:] if "=" not in t]
        if is_varactor(pos[:-1], pos[-1]) and pos[1] not in gates:
            gates.append(pos[1])
    return gates


def k_vtune(folder: Path, circuit: str, vtune: float) -> float:
    """df/dVtune [Hz/V] of the oscillating VCO (central difference, noiseless transients)."""
    decks = []
    for sign in (-1, 1):
        v = vtune + sign * DV_TUNE
        text, n = re.subn(r"(?im)^(vvt\s+\S+\s+\S+\s+dc\s+)\S+", rf"\g<1>{v:.6g}", circuit)
        if n != 1:
            raise ValueError("bench has no 'Vvt ... dc <v>' line to step")
        deck = folder / f"kvco_{'m' if sign < 0 else 'p'}.cir"
        deck.write_text(text + f".control\nset num_threads=1\ntran 1p {WINDOW_S[1]:g} 0 2p\n"
                        f"let vd = v(x1.gp) - v(x1.gn)\nwrdata {deck.stem}_vd.txt vd\n.endc\n.end\n")
        decks.append(deck)
    f = []
    for d in tp.run_decks(decks):
        tc = tp.pn.rising_crossings_s(d[:, 0], d[:, 1])
        tc = tc[(tc > WINDOW_S[0])]
        f.append((len(tc) - 1) / (tc[-1] - tc[0]))
    return (f[1] - f[0]) / (2 * DV_TUNE)


def gate_sum_noise(folder: Path, circuit: str, gates: list[str], ports: dict[str, str]):
    """(f, S) of the summed gate voltages at the static bias point [V^2/Hz]."""
    expr = " + ".join(f"v({tp._node(g, ports)})" for g in gates)
    deck = folder / "gate_noise.cir"
    deck.write_text(circuit + f"Bgsum gsum 0 v={expr}\n.control\nset num_threads=1\n"
                    "noise v(gsum) Iac dec 10 1e5 1e9 1\nsetplot noise1\nwrdata gate_noise.txt onoise_spectrum\n"
                    ".endc\n.end\n")
    tp._ngspice(deck, tp.TRAN_TIMEOUT_S)
    d = np.loadtxt(folder / "gate_noise.txt", ndmin=2)
    return d[:, 0], d[:, 1] ** 2


def bias_fm(prep: dict, netlist_text: str, vtune: float, df_hz: float = 1e6) -> dict:
    folder, circuit, ports = prep["folder"], prep["circuit"], prep["ports"]
    gates = varactor_gates(netlist_text)
    if not gates:
        raise ValueError("no MOS varactor (drain = source) in the block")
    k = k_vtune(folder, circuit, vtune)
    f, s = gate_sum_noise(folder, circuit, gates, ports)
    s_df = float(np.exp(np.interp(np.log(df_hz), np.log(f), np.log(s))))
    kg = k / len(gates)
    l_bias = float(10 * np.log10(kg ** 2 * s_df / (2 * df_hz ** 2)))
    return {"gates": gates, "k_vtune_hz_v": k, "s_gate_sum_v2_hz": s_df, "l_bias_fm_dbc_hz": l_bias,
            "f_hz": f.tolist(), "s_v2_hz": s.tolist()}


def main(argv=None):
    import trnoise_decompose as dec
    run_dir = Path((argv or sys.argv[1:])[0]).resolve()
    cond, values = dec.conditions_of(run_dir)
    prep = tp.prepare(cond, values)
    vt = float(re.search(r"(?im)^vvt\s+\S+\s+\S+\s+dc\s+(\S+)", prep["circuit"]).group(1))
    r = bias_fm(prep, Path(cond["DUT_path"]).read_text(errors="replace"), vt)
    print(f"{cond['corner']}: gates {r['gates']}, K_VTUNE {r['k_vtune_hz_v'] / 1e6:.0f} MHz/V at {vt} V, "
          f"S(sum) {r['s_gate_sum_v2_hz']:.3e} V2/Hz at 1 MHz -> L_bias(1 MHz) {r['l_bias_fm_dbc_hz']:.1f} dBc/Hz "
          f"(Leeson {prep['leeson']['l_1mhz_dbc_hz']:.1f})")
    return r


if __name__ == "__main__":
    main()
