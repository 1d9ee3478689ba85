# Inductor model (`inductor`, `inductor3`)

The kit ships layout (PCells `inductor2`, `inductor3`), symbols and LVS for its TopMetal2 spirals, but no
simulation model. `models/ubrio_inductor.lib` is ours: a stated, closed-form pi model whose element values
follow `w`, `s`, `d`, `nr_r` through ngspice `.param` expressions. `src/ubrio/inductor.py` holds the same
formulas in Python (for this page and the tests); `tests/test_inductor.py` checks that the two agree.

## Use

```
.include <repo>/models/ubrio_inductor.lib        (benches: .include CACE{ubrio_models}/ubrio_inductor.lib)
XL1 LA LB B      inductor  w=10u s=2.1u d=150u nr_r=2 m=1
XL2 LA LC LB B   inductor3 w=10u s=2.1u d=150u nr_r=2 m=1
```

Pin order is the one xschem writes from the kit symbols (`libs.tech/xschem/sg13g2_pr/inductor.sym`,
`inductor3.sym`: `sim_pinnumber` LA=1, LC=2, LB=3, B=4; checked by netlisting a test schematic). LC is the
centre tap (PCell: `inductors_code.py` l.152-159, a TopMetal2 lead at the bottom middle of the outer ring).
B is the substrate: connect it to the substrate/ground net (LVS puts it on `sub!`).
Optional instance parameter `freq` (default 5e9): the frequency where the skin-effect resistance is exact.
Symbol defaults are `w=10u s=10u d=222u nr_r=2`: always set the geometry explicitly.

## Geometry (read from the PCell)

`libs.tech/klayout/python/sg13g2_pycell_lib/ihp/inductors_code.py`:

| item | PCell | model |
|---|---|---|
| shape | regular octagons, `lat_sm = d/(1+sqrt2)` (l.143-146) | `d` = inner flat-to-flat width |
| rings | `nr_r` rings, each `d += 2(s+w)` (l.204, l.303) | D_out = d + 2 nr w + 2 (nr-1) s |
| minimum d | `d = max(d, inductor_minD(w,s,nr))` (l.139-141; `utility_functions.py` l.400-412) | same (test compares with the kit function) |
| spiral metal | TopMetal2 (l.110, 236-237) | centre-line length 8 tan(pi/8) (nr(d+w) + (w+s) nr(nr-1)) |
| crossings | TopMetal1 underpasses (l.256-300): nr-1 (`inductor`), nr-1 even / nr odd (`inductor3`) | 2(x_via+w)/w squares each, x_via = w/sqrt2 + s/2 + 0.4143 s (l.165-169) |
| vias | TopVia2 arrays nv x nv, nv = round((w+0.06)/1.96-0.5) (l.135) | R = 1.1 ohm / nv^2 per array |
| leads | 31 um + nr w + (nr-1) s from pin to ring (l.320); TopMetal2 for nr=1 `inductor`, TopMetal1 otherwise (l.322-335) | in R (not in L) |

## Formulas

* **L** (whole spiral): current-sheet expression of S. S. Mohan, M. Hershenson, S. Boyd, T. Lee, "Simple
  accurate expressions for planar spiral inductances", IEEE JSSC 34(10), 1999, octagon coefficients (Table II)
  c1=1.07, c2=2.29, c3=0, c4=0.19:
  L = mu0 n^2 d_avg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2), d_avg = (d_in+d_out)/2, rho = (d_out-d_in)/(d_out+d_in).
  Cross-checks: the kit PCell's own default estimates (`inductors_code.py` l.41-48: 33.3 pH and 221.5 pH for its
  default geometries) are met within 6 % and 4 %; a filament Neumann sum over the drawn octagon centre lines
  (`ubrio.inductor.k3_filament`, Grover self terms) agrees within 3 % for nr_r = 2..3 (test: 5 %).
* **R**: sheet resistance x squares of everything drawn in series (spiral, crossings, leads, vias). Skin effect:
  exponential current profile entering both broad faces of a strip of thickness t,
  R_ac/R_dc = t / (2 delta (1 - exp(-t/(2 delta)))), delta = sqrt(rho/(pi f mu0)), rho = R_sq t.
  TopMetal2 at 5 GHz: delta = 1.29 um, R_ac/R_dc = 1.70. In the netlist: R_dc in series with (Rx || Lx),
  Rx = 2 (R_ac - R_dc), Lx = Rx/(2 pi freq): exact R_dc at DC (so `.op` is right) and exact R_ac at `freq`;
  Lx is subtracted from the series L, so L(0) = L_cs and L(freq) = L_cs - Lx/2 (the internal inductance that the
  skin effect removes).
* **Cs** (LA-LB): TopMetal1-under-TopMetal2 overlaps, w x w each (crossings, plus 2(nr-1) lead crossings),
  eps0 4.1 / (4.8 um - 2.0 um) = 12.96 aF/um^2 (the process spec lists CATOPMET2 = 13 aF/um^2, p.18).
* **Cox** (spiral to silicon): the rings as one strip of width W = nr w + (nr-1) s, length = mean ring perimeter,
  at h = 11.63 um over the silicon, T. Sakurai, K. Tamaru, IEEE TED 30(2), 1983:
  C/len = eps (1.15 W/h + 2.80 (t/h)^0.222), eps = eps0 h / sum(t_i/er_i) = 4.18 eps0. Split half to each end
  (the pi model of C. P. Yue, S. S. Wong, IEEE TED 47(3), 2000).
* **Rsi, Csi** per end: electrode area A = Cox sum(t_i/er_i) / eps0, half per end; spreading resistance of a disk
  of that area on a half-space, Rsi = rho_sub / (4 a), a = sqrt(A/pi); Csi = rho_sub eps_si / Rsi (R C = rho eps for
  any single electrode in a homogeneous medium; corner 1/(2 pi rho eps_si) = 3.0 GHz).
* **inductor3**: the full spiral with its tap, drawn as two half-windings LA-LC and LC-LB, each a pi section
  (Cox/4 at LA and LB, Cox/2 at the tap node), coupled by k = 0.6:
  L_half = L_cs / (2(1+k)), so the differential inductance L1+L2+2M is the current-sheet L of the whole spiral
  for any k; k sets only the common-mode (tap) inductance L_cm = L_half (1-k)/2. Why two coupled halves: it is
  the smallest network that gives both modes, and the tap really is the electrical middle of the symmetric
  spiral. Filament Neumann sums over the two half-windings (`k3_filament`) give:

  | w um | d um | nr_r | k (filament) | L_total filament nH | L_cs nH |
  |---|---|---|---|---|---|
  | 5 | 100 | 2 | 0.615 | 0.895 | 0.922 |
  | 10 | 150 | 2 | 0.597 | 1.340 | 1.335 |
  | 10 | 200 | 2 | 0.624 | 1.869 | 1.874 |
  | 8 | 200 | 2 | 0.641 | 1.919 | 1.947 |
  | 5 | 150 | 3 | 0.669 | 3.055 | 3.079 |
  | 8 | 150 | 3 | 0.651 | 2.935 | 2.886 |
  | 10 | 150 | 3 | 0.641 | 2.894 | 2.810 |
  | 10 | 200 | 3 | 0.654 | 3.981 | 3.906 |

  so k = 0.60-0.67 over the useful range; 0.6 is used (test: default within 0.05 of the computed range).
  The halves' pi sections put Cox/4 (not Cox/2) at LA and LB, so `inductor3` shows a higher differential f_sr than
  `inductor` of the same geometry: a difference of the two lumpings, not of the layouts.

## Constants and their kit sources

| constant | value | source |
|---|---|---|
| TopMetal2 sheet resistance | 0.011 ohm/sq | `libs.tech/parasitics/itf/sg13g2_typ.itf` l.25 (process spec RSTM2 target 11 mohm, p.14) |
| TopMetal2 thickness | 3.0 um | ITF l.25 (process spec TTM2 3000 nm, p.17) |
| TopMetal1 sheet resistance | 0.018 ohm/sq | ITF l.27 |
| TopMetal1 thickness | 2.0 um | ITF l.27 |
| oxTopMetal1 (TM1 bottom to TM2 bottom) | 4.8 um, er 4.1 | ITF l.26 (TM1-TM2 gap 2.8 um = TILTM2, process spec p.17) |
| TopVia2 | 1.1 ohm/via | ITF l.45 (process spec RTV2 target 1.1, p.15) |
| stack under TopMetal2 | 4.8/4.1, 1.34/4.1, 3x1.03/4.1, 0.92/4.1, 0.64/4.1, 0.04/6.5, 0.4/3.95, 0.4/8.85 (um/er) | ITF l.26, 28, 30, 32, 34, 36, 38, 39, 41, 43: h = 11.63 um, sum(t/er) = 2.784 um, 3.18 aF/um^2 plate |
| substrate resistivity | 50 ohm.cm | `libs.doc/doc/SG13G2_os_process_spec.pdf` section 2.13, p.14 (RSBLK 37.5/50/62.5) |
| mu0, eps0, er(Si) = 11.9 | physical constants | not kit data |
| c1..c4 | 1.07, 2.29, 0, 0.19 | Mohan et al. 1999, Table II (octagon) |
| k (inductor3) | 0.6 | filament estimate above |

Every global `.param ubi_*` of the .lib is compared with `ubrio.inductor.lib_constants()` by
`tests/test_inductor.py::test_lib_constants_agree_with_python`.

## Table (ngspice on the .lib; differential: LA-LB, B grounded, tap open; s = 2.1 um = kit minimum)

L(1 MHz) = Im Z/omega at 1 MHz; L, Re Z and Q = Im Z / Re Z at 5 GHz; f_sr where Im Z crosses zero.
"d (drawn)" shows where the PCell raises d to its minimum. Regenerate with
`PYTHONPATH=src python -m ubrio.inductor build/inductor_table` (prints this table; the Python twin agrees with
ngspice to within 1e-6 in Q).

| cell | w um | d um (drawn) | nr_r | D_out um | L(1 MHz) nH | L(5 GHz) nH | R_dc ohm | Re Z(5 GHz) ohm | Q(5 GHz) | f_sr GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| inductor | 5 | 100 | 1 | 110 | 0.273 | 0.253 | 0.92 | 1.57 | 5.1 | 160.8 |
| inductor | 5 | 100 | 2 | 124 | 0.921 | 0.885 | 3.12 | 4.50 | 6.2 | 69.4 |
| inductor | 5 | 100 | 3 | 138 | 1.918 | 1.882 | 4.77 | 7.22 | 8.2 | 41.2 |
| inductor | 8 | 100 | 1 | 116 | 0.249 | 0.236 | 0.60 | 1.02 | 7.3 | 156.1 |
| inductor | 8 | 100 | 2 | 136 | 0.860 | 0.839 | 1.64 | 2.59 | 10.2 | 60.1 |
| inductor | 8 | 100 (124.0) | 3 | 180 | 2.321 | 2.343 | 2.90 | 5.33 | 13.8 | 28.8 |
| inductor | 10 | 100 | 1 | 120 | 0.239 | 0.228 | 0.49 | 0.83 | 8.6 | 153.3 |
| inductor | 10 | 100 | 2 | 144 | 0.835 | 0.819 | 1.33 | 2.13 | 12.1 | 54.7 |
| inductor | 10 | 100 (150.1) | 3 | 219 | 2.810 | 2.911 | 2.65 | 5.74 | 15.9 | 22.4 |
| inductor | 5 | 150 | 1 | 160 | 0.444 | 0.417 | 1.29 | 2.20 | 6.0 | 107.9 |
| inductor | 5 | 150 | 2 | 174 | 1.493 | 1.452 | 3.85 | 5.92 | 7.7 | 48.2 |
| inductor | 5 | 150 | 3 | 188 | 3.078 | 3.083 | 5.86 | 10.03 | 9.7 | 29.3 |
| inductor | 8 | 150 | 1 | 166 | 0.405 | 0.388 | 0.83 | 1.41 | 8.6 | 105.6 |
| inductor | 8 | 150 | 2 | 186 | 1.383 | 1.365 | 2.10 | 3.53 | 12.1 | 43.0 |
| inductor | 8 | 150 | 3 | 206 | 2.886 | 2.951 | 3.25 | 6.53 | 14.2 | 24.9 |
| inductor | 10 | 150 | 1 | 170 | 0.387 | 0.374 | 0.67 | 1.15 | 10.2 | 104.1 |
| inductor | 10 | 150 | 2 | 194 | 1.335 | 1.326 | 1.69 | 2.92 | 14.3 | 39.8 |
| inductor | 10 | 150 (150.1) | 3 | 219 | 2.810 | 2.911 | 2.65 | 5.74 | 15.9 | 22.4 |
| inductor | 5 | 200 | 1 | 210 | 0.626 | 0.592 | 1.65 | 2.84 | 6.5 | 81.6 |
| inductor | 5 | 200 | 2 | 224 | 2.106 | 2.072 | 4.58 | 7.54 | 8.6 | 37.2 |
| inductor | 5 | 200 | 3 | 238 | 4.329 | 4.436 | 6.96 | 13.82 | 10.1 | 22.9 |
| inductor | 8 | 200 | 1 | 216 | 0.571 | 0.551 | 1.05 | 1.82 | 9.5 | 80.2 |
| inductor | 8 | 200 | 2 | 236 | 1.946 | 1.944 | 2.55 | 4.65 | 13.1 | 33.7 |
| inductor | 8 | 200 | 3 | 256 | 4.034 | 4.239 | 3.94 | 9.66 | 13.8 | 19.8 |
| inductor | 10 | 200 | 1 | 220 | 0.547 | 0.530 | 0.86 | 1.48 | 11.2 | 79.2 |
| inductor | 10 | 200 | 2 | 244 | 1.874 | 1.885 | 2.05 | 3.89 | 15.2 | 31.5 |
| inductor | 10 | 200 | 3 | 268 | 3.906 | 4.174 | 3.20 | 8.75 | 15.0 | 18.1 |
| inductor3 | 5 | 100 | 2 | 124 | 0.921 | 0.884 | 3.12 | 4.46 | 6.2 | 85.8 |
| inductor3 | 5 | 100 | 3 | 138 | 1.918 | 1.874 | 5.39 | 7.72 | 7.6 | 48.2 |
| inductor3 | 8 | 100 | 2 | 136 | 0.860 | 0.837 | 1.64 | 2.55 | 10.3 | 71.2 |
| inductor3 | 8 | 100 (124.0) | 3 | 180 | 2.321 | 2.328 | 3.11 | 5.26 | 13.9 | 32.0 |
| inductor3 | 10 | 100 | 2 | 144 | 0.835 | 0.818 | 1.33 | 2.10 | 12.2 | 63.4 |
| inductor3 | 10 | 100 (150.1) | 3 | 219 | 2.810 | 2.886 | 2.81 | 5.35 | 17.0 | 24.3 |
| inductor3 | 5 | 150 | 2 | 174 | 1.493 | 1.446 | 3.85 | 5.80 | 7.8 | 59.8 |
| inductor3 | 5 | 150 | 3 | 188 | 3.078 | 3.055 | 6.49 | 10.13 | 9.5 | 34.7 |
| inductor3 | 8 | 150 | 2 | 186 | 1.383 | 1.359 | 2.10 | 3.42 | 12.5 | 51.4 |
| inductor3 | 8 | 150 | 3 | 206 | 2.886 | 2.924 | 3.46 | 6.21 | 14.8 | 27.8 |
| inductor3 | 10 | 150 | 2 | 194 | 1.335 | 1.320 | 1.69 | 2.81 | 14.7 | 46.5 |
| inductor3 | 10 | 150 (150.1) | 3 | 219 | 2.810 | 2.886 | 2.81 | 5.35 | 17.0 | 24.3 |
| inductor3 | 5 | 200 | 2 | 224 | 2.106 | 2.059 | 4.58 | 7.25 | 8.9 | 46.2 |
| inductor3 | 5 | 200 | 3 | 238 | 4.330 | 4.370 | 7.58 | 13.08 | 10.5 | 27.3 |
| inductor3 | 8 | 200 | 2 | 236 | 1.946 | 1.930 | 2.55 | 4.39 | 13.8 | 40.5 |
| inductor3 | 8 | 200 | 3 | 256 | 4.035 | 4.176 | 4.15 | 8.51 | 15.4 | 22.4 |
| inductor3 | 10 | 200 | 2 | 244 | 1.874 | 1.871 | 2.05 | 3.63 | 16.2 | 37.1 |
| inductor3 | 10 | 200 | 3 | 268 | 3.906 | 4.114 | 3.35 | 7.50 | 17.2 | 19.8 |

max |Q_ngspice/Q_python - 1| = 5.53e-07

For the 5 GHz VCO (differential 1-3 nH): `w=10u d=150u nr_r=2` (1.33 nH, Q 14.3 `inductor` / 14.7
`inductor3`, f_sr 40-47 GHz), `w=10u d=200u nr_r=2` (1.87 nH, Q 15.2 / 16.2), `w=10u d=150u nr_r=3` (2.81 nH,
Q 15.9 / 17.0). Within this model Q rises with w (less R) until the oxide/substrate branches take over;
w = 10 um is the widest in the brief's set and the best.

## Limits (say these when quoting a number from this model)

* Skin effect is exact at `freq` only (default 5 GHz); between DC and `freq` the R-L ladder interpolates
  (one pole). Running a tank at 2.5 GHz or 10 GHz: set `freq` on the instance.
* No proximity effect (current crowding toward the inner edges of multi-turn spirals), no eddy currents in
  the substrate, no substrate skin effect: Q of nr_r >= 3 and of wide lines is optimistic.
* Lead inductance (31 um + ring width per lead, partly antiparallel) is not in L: about +2-3 % for 1-2 nH.
* Cox uses a single-line formula for the ring band in a homogeneous dielectric (the passivation and air above
  the metal are not treated separately); Rsi/Csi use a disk on a uniform 50 ohm.cm half-space with the backside
  far away: no patterned ground shield, no guard ring, no epi/doping profile. The substrate part is the least
  certain: Q at 5 GHz is dominated by the metal R here (e.g. w=10u d=150u nr_r=2: R_s(5 GHz) = 2.66 ohm of the
  2.92 ohm Re Z).
* Typical values only: no process corners (RPSQ, thickness, oxide spread) and no temperature coefficient
  (TC1RSTM2 = 3800 ppm/K in the process spec, p.15, is not applied).
* Odd `nr_r` for `inductor3`: the crossing count follows the PCell code; the tap position of odd-turn
  centre-tapped layouts was not checked against the layout.
* Not verified against measurement or an EM solver: the numbers are a stated closed-form model.
