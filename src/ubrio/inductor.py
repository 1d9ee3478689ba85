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


def lib_constants() -> dict[str, float]:
    """Every global .param of the .lib, as this module computes it (for the agreement test)."""
    out = {name: v for name, (v, _) in KIT.items()}
    out.update(PHYS)
    out.update(MOHAN_OCT)
    out["ubi_h_over_er"] = h_over_er_m()
    out["ubi_k3"] = K3_DEFAULT
    return out


# ---------------------------------------------------------------------------------------------- geometry
def d_out_m(w: float, s: float, d: float, nr: int) -> float:
    """Outer flat-to-flat width of the octagon (PCell: ring k inner width d + 2k(w+s))."""
    return d + 2 * nr * w + 2 * (nr - 1) * s


def spiral_length_m(w: float, s: float, d: float, nr: int) -> float:
    """Centre-line length of nr octagonal rings (perimeter of a regular octagon = 8 tan(pi/8) x width)."""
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
    """Current-sheet inductance of the whole octagonal spiral (Mohan et al. 1999, eq. 3, octagon)."""
    dout = d_out_m(w, s, d, nr)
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
    """Total conductor-to-silicon oxide capacitance (conductor area, plate formula)."""
    return spiral_length_m(w, s, d, nr) * w * EPS0 / h_over_er_m()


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
    area = spiral_length_m(w, s, d, nr) * w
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
