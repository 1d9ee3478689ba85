"""Impulse sensitivity of the VCO's phase to a charge injected at the tank port (README section 4).

A small charge dq (current pulse between x1.gn and x1.gp, like the lumped tank source) at phase theta of the
settled oscillation; the phase shift it leaves is read from the zero crossings against a noiseless twin,
EARLY (mean over periods 2-5 after the pulse) and LATE (periods 30-40 after). Hajimiri-Lee: the phase
responds to white noise current S_i [A^2/Hz] as L(df) = S_i <(dphi/dq)^2> / (8 pi^2 df^2) (average over
theta); a sinusoidal tank with Gamma_rms^2 = 1/2 gives exactly Leeson with F = 1. LATE != EARLY means the
injected amplitude disturbance keeps moving the phase while it relaxes (amplitude-to-phase conversion),
which Leeson and the ideal-tank ISF leave out.

    python isf_measure.py RUN_DIR [--phases 16] [--dq 5e-15] [--t-inj 40e-9] [--jobs 4]
RUN_DIR: a stage-1 folder of `ubrio ref lab4 --only phase_noise_tran` (as trnoise_decompose.py).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import trnoise_decompose as dec  # noqa: E402
import vco_trnoise_post as tp  # noqa: E402

PULSE_S = 4e-12
EARLY = (2, 6)
LATE = (30, 41)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--phases", type=int, default=16)
    ap.add_argument("--dq", type=float, default=5e-15)
    ap.add_argument("--t-inj", type=float, default=40e-9)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default="isf.json")
    args = ap.parse_args(argv)
    run_dir = Path(args.run_dir).resolve()
    cond, values = dec.conditions_of(run_dir)
    prep = tp.prepare(cond, values)
    circuit, f0 = prep["circuit"], prep["f0"]
    t_stop = args.t_inj + (LATE[1] + 2) / f0
    ctl = [".control", "set num_threads=1", f"tran 1p {t_stop:g} 0 2p", "let vd = v(x1.gp) - v(x1.gn)"]
    twin = run_dir / "isf_twin.cir"
    twin.write_text(circuit + "\n".join(ctl + ["wrdata isf_twin_vd.txt vd", ".endc", ".end"]) + "\n")
    tp._ngspice(twin, tp.TRAN_TIMEOUT_S)
    tt = np.loadtxt(run_dir / "isf_twin_vd.txt", ndmin=2)
    tc_twin = tp.pn.rising_crossings_s(tt[:, 0], tt[:, 1])
    k0 = int(np.searchsorted(tc_twin, args.t_inj))
    period = tc_twin[k0 + 1] - tc_twin[k0]
    amp = float(np.max(np.abs(tt[(tt[:, 0] > args.t_inj - 2e-9) & (tt[:, 0] < args.t_inj), 1])))
    decks, thetas = [], []
    for i in range(args.phases):
        th = i / args.phases
        t_i = tc_twin[k0] + th * period - PULSE_S / 2
        deck = run_dir / f"isf_{i:02d}.cir"
        amp_i = args.dq / PULSE_S  # rectangular pulse (1 fs edges)
        deck.write_text(circuit + f"Iisf x1.gn x1.gp dc 0 pulse(0 {amp_i:.6e} {t_i:.6e} 1f 1f {PULSE_S:g} 1)\n"
                        + "\n".join(ctl + [f"wrdata isf_{i:02d}_vd.txt vd", ".endc", ".end"]) + "\n")
        decks.append(deck)
        thetas.append(th)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda d: tp._ngspice(d, tp.TRAN_TIMEOUT_S), decks))
    early, late = [], []
    for i in range(args.phases):
        d = np.loadtxt(run_dir / f"isf_{i:02d}_vd.txt", ndmin=2)
        tc = tp.pn.rising_crossings_s(d[:, 0], d[:, 1])
        m = min(len(tc), len(tc_twin))
        dt = tc[:m] - tc_twin[:m]
        # phase shift: phi = -2 pi f0 dt (a later crossing is a phase lag)
        dphi = -2 * np.pi * dt / period
        early.append(float(np.mean(dphi[k0 + 1 + EARLY[0]:k0 + 1 + EARLY[1]])))
        late.append(float(np.mean(dphi[k0 + 1 + LATE[0]:k0 + 1 + LATE[1]])))
    early, late = np.array(early) / args.dq, np.array(late) / args.dq  # rad/C
    lee = prep["leeson"]
    s_i = 4 * tp.pn.K_BOLTZMANN * (tp.corners.load()[cond["corner"]].temp + 273.15) / lee["rp_ohm"]
    l_of = lambda g: float(10 * np.log10(s_i * np.mean(g ** 2) / (8 * np.pi ** 2 * 1e12)))  # noqa: E731
    out = {"corner": cond["corner"], "f0_hz": 1 / period, "amp_v": amp, "dq_c": args.dq, "theta": thetas,
           "dphi_dq_early": early.tolist(), "dphi_dq_late": late.tolist(),
           "l_tank_isf_early": l_of(early), "l_tank_isf_late": l_of(late),
           "l_tank_leeson": prep["l_tank_only"], "rp_ohm": lee["rp_ohm"], "q": lee["q_loaded"],
           "mean_late_over_early_rms": float(np.sqrt(np.mean(late ** 2) / np.mean(early ** 2)))}
    (run_dir / args.out).write_text(json.dumps(out, indent=1))
    print(f"f0 {1 / period / 1e9:.4f} GHz, A {amp:.3f} V; tank-only L(1 MHz): Leeson {prep['l_tank_only']:.2f}, "
          f"ISF early {out['l_tank_isf_early']:.2f}, ISF late {out['l_tank_isf_late']:.2f} dBc/Hz")
    for th, e, l in zip(thetas, early, late):
        print(f"  theta {th:.3f}: dphi/dq early {e:+.3e}  late {l:+.3e} rad/C")


if __name__ == "__main__":
    main()
