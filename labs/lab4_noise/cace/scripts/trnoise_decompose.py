"""Decomposition of the transient-noise cross-check (README section 4): noise sources switched on group by
group, each transient against Leeson for the same subset (L_tank(F = 1) + 10 log F_subset, F_subset from
.noise at f0). Runs on a stage-1 folder left by `ubrio ref lab4 --only phase_noise_tran`.

    python trnoise_decompose.py RUN_DIR [--seeds 1,2,3,4] [--groups tank,feeds,...] [--white] [--jobs 4]
        [--scale-db 20] [--t-stop 150e-9] [--out decompose.json]

Seeds are explicit (numpy generator per run); every run writes its deck and waveform in RUN_DIR.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import vco_trnoise_post as tp  # noqa: E402

# cumulative groups: each adds instances (block instance names) to the previous one
GROUPS = [
    ("tank", set()),                        # inductor + varactors + coupling MIMs, lumped at the port
    ("feeds", {"xrgp", "xrgn"}),            # varactor gate feeds (tank resistors at f0)
    ("divider", {"xrb1", "xrb2", "xrf", "xmcb"}),  # varactor bias: divider vb, low-pass RF -> vbf, MOS cap MCB
    #                                         (MCB has d = s = b = VSS: no drain-source source, listed for completeness)
    ("loads", {"xrlp", "xrln", "xrdp", "xrdn"}),
    ("core", {"xmp", "xmn"}),
    ("tails", {"xmtp", "xmtn", "xmr"}),
]


def conditions_of(run_dir: Path) -> tuple[dict, dict]:
    spice = next(run_dir.glob("*_tb-trnoise.spice"))
    text = spice.read_text()
    corner = re.search(r"corners/(\w+)\.spice", text).group(1)
    dut = re.search(r"^\.include\s+(\S+/dut/\S+\.spice)", text, re.M).group(1)
    data = next(run_dir.glob("*_tb-trnoise_*.data"))
    f0, amp = map(float, data.read_text().split()[:2])
    n = data.stem.rsplit("_", 1)[1]
    return ({"simpath": str(run_dir), "filename": spice.stem, "N": n, "DUT_path": dut, "corner": corner},
            {"f0_hz": [f0], "v_amp_v": [amp]})


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--seeds", default="1,2,3,4")
    ap.add_argument("--groups", default=",".join(g for g, _ in GROUPS))
    ap.add_argument("--white", action="store_true", help="white parts only (no 1/f)")
    ap.add_argument("--only", action="store_true", help="each group alone (not cumulative), tank always on")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--scale-db", type=float, default=tp.SCALE_DB)
    ap.add_argument("--t-stop", type=float, default=tp.T_STOP_S)
    ap.add_argument("--out", default="decompose.json")
    args = ap.parse_args(argv)
    run_dir = Path(args.run_dir).resolve()
    cond, values = conditions_of(run_dir)
    prep = tp.prepare(cond, values)
    lee = prep["leeson"]
    seeds = [int(s) for s in args.seeds.split(",")]
    wanted = args.groups.split(",")
    print(f"corner {cond['corner']}: Leeson {lee['l_1mhz_dbc_hz']:.2f} dBc/Hz, F {lee['noise_factor']:.2f}, "
          f"tank only {prep['l_tank_only']:.2f}; seeds {seeds}, scale {args.scale_db} dB, "
          f"{'white only' if args.white else 'white + 1/f'}")
    for s in prep["sources"]:
        print(f"  source {s['key']:5s} {s['n1']}-{s['n2']}: white {s['s_white']:.3e} A2/Hz, "
              f"K {s['k_flicker']:.3e} A2, share of .noise at f0 {s['share_f0']:.3f}")
    keys, rows = {"tank"}, []
    for name, inst in GROUPS:
        keys = ({"tank"} | inst) if args.only else (keys | inst)
        if name not in wanted:
            continue
        m = tp.measure(prep, seeds, keys, not args.white, args.scale_db, f"dec_{name}", args.t_stop, args.jobs)
        l_lee = tp.leeson_subset(prep["lin"], prep["f0"], prep["tank"], keys, prep["l_tank_only"])
        ls = np.array(m["l_seeds_dbc_hz"])
        sd = float(np.std(ls, ddof=1)) if len(ls) > 1 else float("nan")
        row = {"group": name, "keys": sorted(keys), "l_leeson": l_lee, "l_tran": m["l_tran_dbc_hz"],
               "l_seeds": ls.tolist(), "sd_run_db": sd, "diff_db": m["l_tran_dbc_hz"] - l_lee,
               "a_s2": [p["a_s2"] for p in m["per_seed"]], "sigma_s": [p["sigma_s"] for p in m["per_seed"]]}
        rows.append(row)
        print(f"{name:8s} Leeson(subset) {l_lee:8.2f}  tran {row['l_tran']:8.2f}  diff {row['diff_db']:+6.2f} dB"
              f"  seeds {np.round(ls, 2).tolist()} sd/run {sd:.2f} dB", flush=True)
    out = {"corner": cond["corner"], "seeds": seeds, "white_only": args.white, "scale_db": args.scale_db,
           "t_stop_s": args.t_stop, "only": args.only, "leeson": lee["l_1mhz_dbc_hz"],
           "noise_factor": lee["noise_factor"], "l_tank_only": prep["l_tank_only"],
           "sources": prep["sources"], "rows": rows}
    Path(run_dir / args.out).write_text(json.dumps(out, indent=1))


if __name__ == "__main__":
    main()
