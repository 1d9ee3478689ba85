"""Closed-form pi model of the kit's octagonal spiral inductors (inductor, inductor3).

The same formulas as models/ubrio_inductor.lib (the .lib is what circuits simulate; this module is for
docs and tests, and tests/test_inductor.py checks that both agree). Lengths in metres, SI units throughout.
Kit numbers and their sources (file + line) are listed in KIT below and in docs/inductor.md.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

# Kit numbers: (value, source). Names match the `.param ubi_*` lines of models/ubrio_inductor.lib.
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
KIT = {
    "ubi_rsq_tm2": (0.011, ITF + " l.25 TopMetal2 RPSQ"),
    "ubi_t_tm2": (3.0e-6, ITF + " l.25 TopMetal2 THICKNESS"),
    "ubi_rsq_tm1": (0.018, ITF + " l.27 TopMetal1 RPSQ"),
    "ubi_t_tm1": (2.0e-6, ITF + " l.27 TopMetal1 THICKNESS"),
    "ubi_t_oxtm1": (4.8e-6, ITF + " l.26 oxTopMetal1 THICKNESS"),
    "ubi_er_ox": (4.1, ITF + " l.26 oxTopMetal1 ER"),
    "ubi_rpv_tv2": (1.1, ITF + " l.45 TopVia2 RPV"),
    "ubi_rho_sub": (0.5, "libs.doc/doc/SG13G2_os_process_spec.pdf sec. 2.13 p.14 RSBLK 50 ohm.cm"),
}
# Oxide stack below TopMetal2 down to the silicon, (thickness m, ER, ITF line).
STACK = (
    (4.8e-6, 4.1, 26), (1.34e-6, 4.1, 28), (1.03e-6, 4.1, 30), (1.03e-6, 4.1, 32), (1.03e-6, 4.1, 34),
    (0.92e-6, 4.1, 36), (0.64e-6, 4.1, 38), (0.04e-6, 6.5, 39), (0.4e-6, 3.95, 41), (0.4e-6, 8.85, 43),
)
# Physical constants (not kit data) and Mohan et al. 1999 octagon current-sheet coefficients (Table II).
PHYS = {"ubi_pi": math.pi, "ubi_mu0": 1.25663706e-6, "ubi_eps0": 8.8541878e-12, "ubi_er_si": 11.9}
MOHAN_OCT = {"ubi_c1": 1.07, "ubi_c2": 2.29, "ubi_c3": 0.0, "ubi_c4": 0.19}
K3_DEFAULT = 0.6  # .lib ubi_k3: coupling of the inductor3 half-windings (common mode only)

MU0 = PHYS["ubi_mu0"]
EPS0 = PHYS["ubi_eps0"]
TAN8 = math.tan(math.pi / 8)


def _k(name: str) -> float:
    return KIT[name][0]


def h_over_er_m() -> float:
    """Sum of t/er of the oxide stack under TopMetal2 (m): plate capacitance per area = eps0 / this."""
    return sum(t / er for t, er, _ in STACK)


def h_ox_m() -> float:
    """Height of the TopMetal2 bottom above the silicon (sum of the stack thicknesses)."""
    return sum(t for t, _, _ in STACK)


def lib_constants() -> dict[str, float]:
    """Every global .param of the .lib, as this module computes it (for the agreement test)."""
    out = {name: v for name, (v, _) in KIT.items()}
    out.update(PHYS)
    out.update(MOHAN_OCT)
    out["ubi_h_over_er"] = h_over_er_m()
    out["ubi_h_ox"] = h_ox_m()
    out["ubi_k3"] = K3_DEFAULT
    return out


# ---------------------------------------------------------------------------------------------- geometry
def d_min_m(w: float, s: float, nr: int) -> float:
    """Smallest inner width the PCell draws (utility_functions.py l.400-412, grid rounding left out)."""
    wu, su, r2 = w * 1e6, s * 1e6, 1 + math.sqrt(2)
    if nr == 1:
        dmin = (su + 2 * wu) * r2 + 0.02
    elif nr == 2:
        dmin = (wu / math.sqrt(2) + su / 2 + 0.4143 * su + 0.02 + wu) * 2 * r2 + 0.01
    else:
        dmin = ((wu / math.sqrt(2) + su / 2 + 0.4143 * su) * 2 + 2 * su + 4 * wu) * r2
    return dmin * 1e-6


def d_drawn_m(w: float, s: float, d: float, nr: int) -> float:
    """The PCell silently raises d to d_min (inductors_code.py l.139-141): the model does the same."""
    return max(d, d_min_m(w, s, nr))


def d_out_m(w: float, s: float, d: float, nr: int) -> float:
    """Outer flat-to-flat width of the octagon (PCell: ring k inner width d + 2k(w+s))."""
    return d_drawn_m(w, s, d, nr) + 2 * nr * w + 2 * (nr - 1) * s


def spiral_length_m(w: float, s: float, d: float, nr: int) -> float:
    """Centre-line length of nr octagonal rings (perimeter of a regular octagon = 8 tan(pi/8) x width)."""
    d = d_drawn_m(w, s, d, nr)
    return 8 * TAN8 * (nr * (d + w) + (w + s) * nr * (nr - 1))


def lead_length_m(w: float, s: float, nr: int) -> float:
    """One lead, pin (y=-1 um) to the ring it reaches (inductors_code.py l.320)."""
    return 31e-6 + nr * w + (nr - 1) * s


def n_vias(w: float) -> int:
    """TopVia2 array side (inductors_code.py l.135: round((w+0.06)/1.96-0.5), w in um)."""
    return max(1, math.floor((w * 1e6 + 0.06) / 1.96 - 0.5 + 0.5))


def n_crossings(nr: int, tapped: bool) -> int:
    """TopMetal1 crossings drawn by the PCell (inductors_code.py l.256-300)."""
    return nr - 1 + (nr % 2 if tapped else 0)


def crossing_squares(w: float, s: float) -> float:
    x_via = w / math.sqrt(2) + s / 2 + 0.4143 * s
    return 2 * (x_via + w) / w


# ---------------------------------------------------------------------------------------------- elements
def l_henry(w: float, s: float, d: float, nr: int) -> float:
    """Current-sheet inductance of the whole octagonal spiral (Mohan et al. 1999, Table II octagon)."""
    dout = d_out_m(w, s, d, nr)
    d = d_drawn_m(w, s, d, nr)
    davg = (d + dout) / 2
    fill = (dout - d) / (dout + d)
    c = MOHAN_OCT
    return (MU0 * nr**2 * davg * c["ubi_c1"] / 2
            * (math.log(c["ubi_c2"] / fill) + c["ubi_c3"] * fill + c["ubi_c4"] * fill**2))


def skin_factor(rsq: float, t: float, f_hz: float) -> float:
    """R_ac/R_dc of a strip with current entering both broad faces: t / (2 delta (1 - exp(-t/2delta)))."""
    if f_hz <= 0:
        return 1.0
    delta = math.sqrt(rsq * t / (math.pi * f_hz * MU0))
    return t / (2 * delta * (1 - math.exp(-t / (2 * delta))))


def _r_parts(w: float, s: float, d: float, nr: int, tapped: bool) -> tuple[float, float, float]:
    """(TM2, TM1, via) DC resistance of one series branch: whole spiral (inductor) or one half (inductor3)."""
    lsp = spiral_length_m(w, s, d, nr)
    lld = lead_length_m(w, s, nr)
    nx = n_crossings(nr, tapped)
    sqx = crossing_squares(w, s)
    rv = _k("ubi_rpv_tv2") / n_vias(w) ** 2
    if tapped:
        return (_k("ubi_rsq_tm2") * lsp / w / 2,
                _k("ubi_rsq_tm1") * (nx * sqx / 2 + lld / w),
                rv * (nx + 1))
    r2 = _k("ubi_rsq_tm2") * (lsp + (2 * lld if nr == 1 else 0)) / w
    r1 = _k("ubi_rsq_tm1") * (nx * sqx + (0 if nr == 1 else 2 * lld / w))
    return r2, r1, rv * (2 * nx + (0 if nr == 1 else 2))


def r_series_ohm(w: float, s: float, d: float, nr: int, f_hz: float, tapped: bool = False) -> float:
    """Series resistance LA-LB (both halves for inductor3) with skin effect at f_hz (DC at f_hz=0)."""
    r2, r1, rv = _r_parts(w, s, d, nr, tapped)
    r = (r2 * skin_factor(_k("ubi_rsq_tm2"), _k("ubi_t_tm2"), f_hz)
         + r1 * skin_factor(_k("ubi_rsq_tm1"), _k("ubi_t_tm1"), f_hz) + rv)
    return 2 * r if tapped else r


def c_ox_farad(w: float, s: float, d: float, nr: int) -> float:
    """Spiral-to-silicon capacitance: the rings as one strip (width nr*w+(nr-1)*s, length = mean ring
    perimeter) over the silicon, Sakurai-Tamaru 1983, eps from the stack's series permittivity."""
    h = h_ox_m()
    w_ann = nr * w + (nr - 1) * s
    eps = EPS0 * h / h_over_er_m()
    t = _k("ubi_t_tm2")
    return spiral_length_m(w, s, d, nr) / nr * eps * (1.15 * w_ann / h + 2.80 * (t / h) ** 0.222)


def ox_area_m2(w: float, s: float, d: float, nr: int) -> float:
    """Plate area that gives c_ox through the stack: the electrode area the substrate sees."""
    return c_ox_farad(w, s, d, nr) * h_over_er_m() / EPS0


def c_s_farad(w: float, s: float, d: float, nr: int, tapped: bool = False) -> float:
    """Terminal-to-terminal capacitance of the TopMetal1-under-TopMetal2 overlaps (w x w each)."""
    n_ov = n_crossings(nr, tapped) + (0 if nr == 1 else 2 * (nr - 1))
    gap = _k("ubi_t_oxtm1") - _k("ubi_t_tm1")
    return n_ov * w * w * EPS0 * _k("ubi_er_ox") / gap


def r_si_ohm(area_m2: float) -> float:
    """Spreading resistance of a disk of that area on a half-space of rho_sub: rho/(4a)."""
    return _k("ubi_rho_sub") / (4 * math.sqrt(area_m2 / math.pi))


def c_si_farad(area_m2: float) -> float:
    """Substrate capacitance of the same electrode: R*C = rho*eps_si."""
    return _k("ubi_rho_sub") * PHYS["ubi_er_si"] * EPS0 / r_si_ohm(area_m2)


# ---------------------------------------------------------------------------------------------- network
@dataclass
class Network:
    """Lumped elements of the .lib subcircuit; nodes by name, 'B' is the substrate terminal."""
    pins: tuple[str, ...]
    r: list[tuple[str, str, float]]
    c: list[tuple[str, str, float]]
    l: list[tuple[str, str, float]]
    k: list[tuple[int, int, float]]  # (index into l, index into l, coupling)


def network(w: float, s: float, d: float, nr: int, tapped: bool = False, f_design_hz: float = 5e9,
            k3: float = K3_DEFAULT) -> Network:
    """The same element values as the .lib subcircuit `inductor` (tapped=False) or `inductor3`."""
    r2, r1, rv = _r_parts(w, s, d, nr, tapped)
    rdc = r2 + r1 + rv
    rac = (r2 * skin_factor(_k("ubi_rsq_tm2"), _k("ubi_t_tm2"), f_design_hz)
           + r1 * skin_factor(_k("ubi_rsq_tm1"), _k("ubi_t_tm1"), f_design_hz) + rv)
    rx = 2 * (rac - rdc)
    lx = rx / (2 * math.pi * f_design_hz)
    lcs = l_henry(w, s, d, nr)
    cox = c_ox_farad(w, s, d, nr)
    cs = c_s_farad(w, s, d, nr, tapped)
    area = ox_area_m2(w, s, d, nr)
    eps_rho = _k("ubi_rho_sub") * PHYS["ubi_er_si"] * EPS0
    if not tapped:
        rsi = r_si_ohm(area / 2)
        return Network(
            pins=("LA", "LB", "B"),
            r=[("LA", "n1", rdc), ("n1", "n2", rx), ("sa", "B", rsi), ("sb", "B", rsi)],
            c=[("LA", "LB", cs), ("LA", "sa", cox / 2), ("sa", "B", eps_rho / rsi),
               ("LB", "sb", cox / 2), ("sb", "B", eps_rho / rsi)],
            l=[("n1", "n2", lx), ("n2", "LB", lcs - lx)], k=[])
    lh = lcs / (2 * (1 + k3))
    rsie, rsic = r_si_ohm(area / 4), r_si_ohm(area / 2)
    rc = _k("ubi_rsq_tm2") * 31e-6 / w * skin_factor(_k("ubi_rsq_tm2"), _k("ubi_t_tm2"), f_design_hz)
    return Network(
        pins=("LA", "LC", "LB", "B"),
        r=[("LA", "a1", rdc), ("a1", "a2", rx), ("LB", "b1", rdc), ("b1", "b2", rx), ("ctap", "LC", rc),
           ("sa", "B", rsie), ("sb", "B", rsie), ("sc", "B", rsic)],
        c=[("LA", "LB", cs), ("LA", "sa", cox / 4), ("sa", "B", eps_rho / rsie),
           ("LB", "sb", cox / 4), ("sb", "B", eps_rho / rsie), ("ctap", "sc", cox / 2),
           ("sc", "B", eps_rho / rsic)],
        l=[("a1", "a2", lx), ("b1", "b2", lx), ("a2", "ctap", lh - lx / (1 + k3)),
           ("ctap", "b2", lh - lx / (1 + k3))],
        k=[(2, 3, k3)])


def z_port_ohm(net: Network, f_hz: float, plus: str, minus: str, grounded: tuple[str, ...] = ("B",)) -> complex:
    """Impedance seen between `plus` and `minus` (nodal analysis); `grounded` nodes are tied to ground."""
    nodes = sorted({n for e in net.r + net.c + net.l for n in e[:2]} - set(grounded))
    idx = {n: i for i, n in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), dtype=complex)
    omega = 2 * math.pi * f_hz

    def inc(a: str, b: str) -> np.ndarray:
        v = np.zeros(len(nodes))
        if a in idx:
            v[idx[a]] += 1
        if b in idx:
            v[idx[b]] -= 1
        return v

    for a, b, val in net.r:
        v = inc(a, b)
        y += np.outer(v, v) / val
    for a, b, val in net.c:
        v = inc(a, b)
        y += np.outer(v, v) * 1j * omega * val
    lmat = np.diag([val for _, _, val in net.l])
    for i, j, kk in net.k:
        m = kk * math.sqrt(net.l[i][2] * net.l[j][2])
        lmat[i, j] = lmat[j, i] = m
    gamma = np.linalg.inv(lmat)
    a_inc = np.array([inc(a, b) for a, b, _ in net.l])  # branches x nodes
    y += a_inc.T @ gamma @ a_inc / (1j * omega)
    rhs = inc(plus, minus).astype(complex)
    v = np.linalg.solve(y, rhs)
    return complex(rhs @ v)


def z_diff_ohm(w: float, s: float, d: float, nr: int, f_hz: float, tapped: bool = False,
               f_design_hz: float = 5e9) -> complex:
    """Differential impedance LA-LB, substrate B grounded, tap LC floating (the VCO tank use)."""
    return z_port_ohm(network(w, s, d, nr, tapped, f_design_hz), f_hz, "LA", "LB")


def q_at(f_hz: float, w: float, s: float, d: float, nr: int, tapped: bool = False,
         f_design_hz: float = 5e9) -> float:
    """Differential Q = Im Z / Re Z of the pi network at f_hz."""
    z = z_diff_ohm(w, s, d, nr, f_hz, tapped, f_design_hz)
    return z.imag / z.real


def l_eff_henry(f_hz: float, w: float, s: float, d: float, nr: int, tapped: bool = False,
                f_design_hz: float = 5e9) -> float:
    """Effective differential inductance Im Z / omega of the pi network."""
    return z_diff_ohm(w, s, d, nr, f_hz, tapped, f_design_hz).imag / (2 * math.pi * f_hz)


def f_sr_hz(w: float, s: float, d: float, nr: int, tapped: bool = False, f_design_hz: float = 5e9) -> float:
    """Self-resonance of the differential impedance (Im Z crosses zero), by bisection on a log grid."""
    from scipy.optimize import brentq

    def im(f: float) -> float:
        return z_diff_ohm(w, s, d, nr, f, tapped, f_design_hz).imag

    grid = np.logspace(8, 12, 200)
    for lo, hi in zip(grid[:-1], grid[1:]):
        if im(lo) > 0 >= im(hi):
            return brentq(im, lo, hi, xtol=1e3)
    raise ValueError("no self-resonance below 1 THz")


# ---------------------------------------------------------------------------------------------- inductor3 k
def _half_winding_segments(w: float, s: float, d: float, nr: int, half: str) -> list[tuple[np.ndarray, np.ndarray]]:
    """Centre-line straight segments of one half-winding: the halves swap sides at every crossing."""
    d = d_drawn_m(w, s, d, nr)
    segs = []
    for k in range(nr):
        a = (d + w + 2 * k * (w + s)) / 2
        b = a * TAN8
        pts = [(0, -a), (b, -a), (a, -b), (a, b), (b, a), (0, a)]
        left = (k % 2 == 0) == (half == "A")
        if left:
            pts = [(-x, y) for x, y in pts]
        segs += [(np.array(p), np.array(q)) for p, q in zip(pts[:-1], pts[1:])]
    return segs


def _neumann_sum(sa, sb, w: float, t: float, same: bool) -> float:
    """Sum of Neumann mutual inductances of straight filaments (Gauss-Legendre), Grover self term on the diagonal."""
    x, wt = np.polynomial.legendre.leggauss(24)
    u, wu = (x + 1) / 2, wt / 2
    total = 0.0
    for i, (p0, p1) in enumerate(sa):
        for j, (q0, q1) in enumerate(sb):
            if same and i == j:
                ln = float(np.linalg.norm(p1 - p0))
                total += 2e-7 * ln * (math.log(2 * ln / (w + t)) + 0.5 + (w + t) / (3 * ln))
                continue
            pp = p0 + u[:, None] * (p1 - p0)
            qq = q0 + u[:, None] * (q1 - q0)
            r = np.sqrt(((pp[:, None, :] - qq[None, :, :]) ** 2).sum(-1))
            total += 1e-7 * float(np.dot(p1 - p0, q1 - q0)) * float((wu[:, None] * wu[None, :] / r).sum())
    return total


def k3_filament(w: float, s: float, d: float, nr: int) -> tuple[float, float]:
    """(k, L_total) of the two half-windings from a filament Neumann sum (Grover's method).

    Used only to choose and document ubi_k3 (docs/inductor.md); the model itself uses the closed forms.
    """
    a = _half_winding_segments(w, s, d, nr, "A")
    b = _half_winding_segments(w, s, d, nr, "B")
    t = KIT["ubi_t_tm2"][0]
    la, lb = _neumann_sum(a, a, w, t, True), _neumann_sum(b, b, w, t, True)
    m = _neumann_sum(a, b, w, t, False)
    return m / math.sqrt(la * lb), la + lb + 2 * m


# ---------------------------------------------------------------------------------------------- docs table
def ngspice_table(cases, folder) -> list[dict]:
    """Measure L(1 MHz), L, Re Z, Q at 5 GHz and f_sr of the .lib in ngspice (differential, B grounded)."""
    import subprocess
    from pathlib import Path

    from ubrio import env

    folder = Path(folder)
    env.write_spiceinit(folder)
    lib = env.REPO / "models" / "ubrio_inductor.lib"
    lines = ["* inductor table", f".include {lib}"]
    for i, (w, s, d, nr, tapped) in enumerate(cases):
        g = f"w={w:.4g} s={s:.4g} d={d:.4g} nr_r={nr} m=1"
        lines.append(f"X{i} a{i} t{i} b{i} 0 inductor3 {g}" if tapped else f"X{i} a{i} b{i} 0 inductor {g}")
        lines += [f"R{i} a{i} 0 1e9", f"I{i} b{i} a{i} dc 0 ac 1"]
    zs = " ".join(f"v(a{i})-v(b{i})" for i in range(len(cases)))
    lines += [".control", "set wr_singlescale",
              "ac lin 1 1e6 1e6", f"wrdata {folder}/t_1m.txt {zs}",
              "ac lin 1 5e9 5e9", f"wrdata {folder}/t_5g.txt {zs}",
              "ac dec 400 1e9 1e12", f"wrdata {folder}/t_sw.txt {zs}", ".endc", ".end"]
    (folder / "table.cir").write_text("\n".join(lines) + "\n")
    res = subprocess.run([env.tool("ngspice"), "-b", "table.cir"], cwd=folder, capture_output=True,
                         text=True, timeout=600, env=env.tool_env())
    if res.returncode != 0:
        raise RuntimeError(res.stdout[-2000:] + res.stderr[-2000:])

    def z(name):  # singlescale: f, then re/im pairs per vector
        a = np.atleast_2d(np.loadtxt(folder / name))
        return a[:, 0], a[:, 1::2] + 1j * a[:, 2::2]

    _, z1 = z("t_1m.txt")
    _, z5 = z("t_5g.txt")
    fs, zw = z("t_sw.txt")
    rows = []
    for i, (w, s, d, nr, tapped) in enumerate(cases):
        im = zw[:, i].imag
        cross = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
        fsr = float("nan")
        if cross.size:
            j = cross[0]
            fsr = fs[j] + (fs[j + 1] - fs[j]) * im[j] / (im[j] - im[j + 1])
        rows.append(dict(cell="inductor3" if tapped else "inductor", w=w, s=s, d=d, nr=nr,
                         d_drawn=d_drawn_m(w, s, d, nr), d_out=d_out_m(w, s, d, nr),
                         l_1m=z1[0, i].imag / (2 * math.pi * 1e6), r_dc=z1[0, i].real,
                         l_5g=z5[0, i].imag / (2 * math.pi * 5e9), r_5g=z5[0, i].real,
                         q_5g=z5[0, i].imag / z5[0, i].real, f_sr=fsr,
                         q_py=q_at(5e9, w, s, d, nr, tapped)))
    return rows


def main() -> None:
    """Print the docs/inductor.md table: `python -m ubrio.inductor <run folder>`."""
    import sys

    um = 1e-6
    cases = [(w * um, 2.1 * um, d * um, nr, tapped)
             for tapped in (False, True) for d in (100, 150, 200) for w in (5, 8, 10)
             for nr in ((1, 2, 3) if not tapped else (2, 3))]
    rows = ngspice_table(cases, sys.argv[1] if len(sys.argv) > 1 else "build/inductor_table")
    print("| cell | w um | d um (drawn) | nr_r | D_out um | L(1 MHz) nH | L(5 GHz) nH | R_dc ohm "
          "| Re Z(5 GHz) ohm | Q(5 GHz) | f_sr GHz |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        dd = f"{r['d'] / um:.0f}" + ("" if r["d_drawn"] <= r["d"] else f" ({r['d_drawn'] / um:.1f})")
        print(f"| {r['cell']} | {r['w'] / um:.0f} | {dd} | {r['nr']} | {r['d_out'] / um:.0f} "
              f"| {r['l_1m'] * 1e9:.3f} | {r['l_5g'] * 1e9:.3f} | {r['r_dc']:.2f} | {r['r_5g']:.2f} "
              f"| {r['q_5g']:.1f} | {r['f_sr'] / 1e9:.1f} |")
    dev = max(abs(r["q_5g"] / r["q_py"] - 1) for r in rows)
    print(f"\nmax |Q_ngspice/Q_python - 1| = {dev:.2e}")


if __name__ == "__main__":
    main()
