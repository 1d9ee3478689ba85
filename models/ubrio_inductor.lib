* ubrio_inductor.lib -- stated pi model for the IHP SG13G2 kit inductors (the kit ships no ngspice model).
*
* Instances as xschem netlists them (kit symbols libs.tech/xschem/sg13g2_pr/inductor.sym, inductor3.sym):
*   XL1 LA LB B      inductor  w= s= d= nr_r= m=
*   XL2 LA LC LB B   inductor3 w= s= d= nr_r= m=    (inductor3.sym sim_pinnumber: LA=1 LC=2 LB=3 B=4; LC = centre tap)
* Optional extra instance parameter: freq (Hz) = frequency at which the skin-effect resistance is exact (default 5 GHz).
*
* Geometry (KLayout PCell libs.tech/klayout/python/sg13g2_pycell_lib/ihp/inductors_code.py):
*   regular octagon rings on TopMetal2 (l.110, 143-146: lat_sm = d/(1+sqrt2) => d = inner flat-to-flat width),
*   ring k has inner width d + 2k(w+s) (l.303), nr_r rings (l.204), crossings/leads on TopMetal1 (l.268, 289, 330),
*   TopVia2 arrays of nv x nv vias, nv = round((w/um+0.06)/1.96-0.5) (l.135),
*   leads from the pins (y=-1um) to the outer ring: 31um + nr_r*w + (nr_r-1)*s (l.320), on TopMetal2 for
*   inductor2 nr_r=1 (l.322-323), on TopMetal1 otherwise (l.330); inductor3 tap LC: TopMetal2 path 31um (l.153-154).
*
* Model (all formulas also in src/ubrio/inductor.py; docs/inductor.md; tests/test_inductor.py checks they agree):
*   L   : current-sheet formula, octagon coefficients c1=1.07 c2=2.29 c3=0 c4=0.19
*         (S. S. Mohan, M. Hershenson, S. Boyd, T. Lee, "Simple accurate expressions for planar spiral
*          inductances", IEEE JSSC 34(10), 1999, current-sheet expression, Table II).
*   R   : DC sheet resistance of the drawn conductor length (spiral + crossings + leads + vias), and a skin-effect
*         ladder R_dc + (Rx || Lx): exact R_ac at `freq`, R_dc at DC; R_ac uses an exponential current profile
*         entering both broad faces of the strip: t_eff = 2*delta*(1-exp(-t/(2*delta))).
*         Lx is taken out of the series L so that L(f->0) = L_cs and L(freq) = L_cs - Lx/2 (internal inductance loss).
*   Cs  : TopMetal1-under-TopMetal2 overlaps (crossings and leads), plate formula.
*   Cox : the rings seen as one strip of width W = nr_r*w + (nr_r-1)*s along the mean ring perimeter lsp/nr_r,
*         at height h (bottom of TopMetal2 to silicon) over the silicon, Sakurai-Tamaru single-line formula
*         C/len = eps*(1.15*W/h + 2.80*(t/h)^0.222) (T. Sakurai, K. Tamaru, IEEE TED 30(2), 1983),
*         eps = eps0*h/sum(t_i/er_i) of the stack; split half/half to the ends (the pi model of
*         C. P. Yue, S. S. Wong, "Physical modeling of spiral inductors on silicon", IEEE TED 47(3), 2000).
*   Rsi : with A = Cox*sum(t_i/er_i)/eps0 (the plate area that gives Cox), half per end:
*         spreading resistance of a disk of that area on a half-space of rho_sub:
*         Rsi = rho_sub/(4a), a = sqrt(A/pi);  Csi = rho_sub*eps_si/Rsi (dielectric relaxation: R*C = rho*eps
*         holds for any one electrode geometry in a homogeneous medium).
*   No proximity effect, no substrate eddy currents, no lead inductance: see docs/inductor.md "Limits".
*
* Kit numbers (libs.tech/parasitics/itf/sg13g2_typ.itf, line numbers):
.param ubi_rsq_tm2 = 0.011     $ ITF l.25  TopMetal2 RPSQ (ohm/sq)
.param ubi_t_tm2   = 3.0e-6    $ ITF l.25  TopMetal2 THICKNESS
.param ubi_rsq_tm1 = 0.018     $ ITF l.27  TopMetal1 RPSQ (ohm/sq)
.param ubi_t_tm1   = 2.0e-6    $ ITF l.27  TopMetal1 THICKNESS
.param ubi_t_oxtm1 = 4.8e-6    $ ITF l.26  oxTopMetal1 (TM1 sits at its bottom; TM1->TM2 gap = 4.8-2.0 um)
.param ubi_er_ox   = 4.1       $ ITF l.26,28-36,38 oxide ER
.param ubi_rpv_tv2 = 1.1       $ ITF l.45  TopVia2 RPV (ohm per via)
* Oxide stack below TopMetal2, sum of t/er in metres (ITF l.26 4.8/4.1, l.28 1.34/4.1, l.30,32,34 3x1.03/4.1,
* l.36 0.92/4.1, l.38 0.64/4.1, l.39 0.04/6.5, l.41 fox 0.4/3.95, l.43 Trench 0.4/8.85); no Activ under the spiral (PCell
* places Activ/GatPoly nofill, inductors_code.py l.357-371), so the field stack down to the silicon is used.
.param ubi_h_ox = '(4.8 + 1.34 + 3*1.03 + 0.92 + 0.64 + 0.04 + 0.4 + 0.4)*1e-6'
.param ubi_h_over_er = '(4.8/4.1 + 1.34/4.1 + 3*1.03/4.1 + 0.92/4.1 + 0.64/4.1 + 0.04/6.5 + 0.4/3.95 + 0.4/8.85)*1e-6'
* Substrate resistivity: libs.doc/doc/SG13G2_os_process_spec.pdf, section 2.13 (page 14), RSBLK target 50 ohm.cm.
.param ubi_rho_sub = 0.5       $ ohm.m
* Physical constants (not kit data): vacuum permeability/permittivity, relative permittivity of silicon 11.9.
.param ubi_pi   = 3.14159265358979
.param ubi_mu0  = 1.25663706e-6
.param ubi_eps0 = 8.8541878e-12
.param ubi_er_si = 11.9
* Mohan 1999 current-sheet coefficients, octagon (Table II).
.param ubi_c1 = 1.07 ubi_c2 = 2.29 ubi_c3 = 0 ubi_c4 = 0.19
* inductor3: coupling factor of the two half-windings (interleaved symmetric spiral); only the common mode
* (tap) depends on it, differential L = L_cs for any k. Value: docs/inductor.md "inductor3".
.param ubi_k3 = 0.6

* ---------------------------------------------------------------------------------------------------------
.subckt inductor LA LB B w=10u s=2.1u d=150u nr_r=2 freq=5e9
.param tan8 = 0.41421356
* the PCell raises d to its minimum (inductors_code.py l.139-141, utility_functions.py l.400-412), so does the model
.param dmin = '1e-6*(nr_r == 1 ? (s*1e6 + 2*w*1e6)*2.41421356 + 0.02 : (nr_r == 2 ? (w*1e6/sqrt(2) + 0.9143*s*1e6 + 0.02 + w*1e6)*2*2.41421356 + 0.01 : ((w*1e6/sqrt(2) + 0.9143*s*1e6)*2 + 2*s*1e6 + 4*w*1e6)*2.41421356))'
.param dd   = 'max(d, dmin)'
.param dout = 'dd + 2*nr_r*w + 2*(nr_r-1)*s'
.param davg = '(dd + dout)/2'
.param fill = '(dout - dd)/(dout + dd)'
.param lcs  = 'ubi_mu0*nr_r*nr_r*davg*ubi_c1/2*(ln(ubi_c2/fill) + ubi_c3*fill + ubi_c4*fill*fill)'
* drawn lengths
.param lsp  = '8*tan8*(nr_r*(dd + w) + (w + s)*nr_r*(nr_r - 1))'
.param lld  = '31e-6 + nr_r*w + (nr_r - 1)*s'
.param nv   = 'max(1, floor((w*1e6 + 0.06)/1.96 - 0.5 + 0.5))'
.param nx   = 'nr_r - 1'
.param xv   = 'w/sqrt(2) + s/2 + 0.4143*s'
.param sqx  = '2*(xv + w)/w'
* skin-effect factors (TM2, TM1)
.param dl2  = 'sqrt(ubi_rsq_tm2*ubi_t_tm2/(ubi_pi*freq*ubi_mu0))'
.param dl1  = 'sqrt(ubi_rsq_tm1*ubi_t_tm1/(ubi_pi*freq*ubi_mu0))'
.param fs2  = 'ubi_t_tm2/(2*dl2*(1 - exp(-ubi_t_tm2/(2*dl2))))'
.param fs1  = 'ubi_t_tm1/(2*dl1*(1 - exp(-ubi_t_tm1/(2*dl1))))'
* resistance parts: TM2 spiral (+ TM2 leads when nr_r=1), TM1 (crossings + leads when nr_r>1), vias
.param r2dc = 'ubi_rsq_tm2*(lsp + (nr_r == 1 ? 2*lld : 0))/w'
.param r1dc = 'ubi_rsq_tm1*(nx*sqx + (nr_r == 1 ? 0 : 2*lld/w))'
.param rvia = 'ubi_rpv_tv2/(nv*nv)*(2*nx + (nr_r == 1 ? 0 : 2))'
.param rdc  = 'r2dc + r1dc + rvia'
.param rac  = 'r2dc*fs2 + r1dc*fs1 + rvia'
.param rx   = '2*(rac - rdc)'
.param lx   = 'rx/(2*ubi_pi*freq)'
* capacitances
.param wann = 'nr_r*w + (nr_r - 1)*s'
.param cox  = 'lsp/nr_r*ubi_eps0*ubi_h_ox/ubi_h_over_er*(1.15*wann/ubi_h_ox + 2.80*pwr(ubi_t_tm2/ubi_h_ox, 0.222))'
.param aeff = 'cox*ubi_h_over_er/ubi_eps0'
.param cs   = '(nx + (nr_r == 1 ? 0 : 2*(nr_r - 1)))*w*w*ubi_eps0*ubi_er_ox/(ubi_t_oxtm1 - ubi_t_tm1)'
.param rsi  = 'ubi_rho_sub/(4*sqrt(aeff/2/ubi_pi))'
.param csi  = 'ubi_rho_sub*ubi_er_si*ubi_eps0/rsi'
Rdc  LA n1 'rdc'
Rx   n1 n2 'rx'
Lx   n1 n2 'lx'
Ls   n2 LB 'lcs - lx'
Cs   LA LB 'cs'
Coxa LA sa 'cox/2'
Rsia sa B  'rsi'
Csia sa B  'csi'
Coxb LB sb 'cox/2'
Rsib sb B  'rsi'
Csib sb B  'csi'
.ends inductor

* ---------------------------------------------------------------------------------------------------------
* Full symmetric spiral with its tap: two half-windings (LA-LC, LC-LB), each a Yue-Wong pi section, coupled by ubi_k3.
* L_half = L_cs/(2(1+k)) so that the differential inductance L1+L2+2M equals the current-sheet L of the whole spiral
* (at DC; the skin ladder Lx of each half is outside the coupling, so each coupled L is lh - lx/(1+k)).
.subckt inductor3 LA LC LB B w=10u s=2.1u d=150u nr_r=2 freq=5e9 k=ubi_k3
.param tan8 = 0.41421356
* the PCell raises d to its minimum (inductors_code.py l.139-141, utility_functions.py l.400-412), so does the model
.param dmin = '1e-6*(nr_r == 1 ? (s*1e6 + 2*w*1e6)*2.41421356 + 0.02 : (nr_r == 2 ? (w*1e6/sqrt(2) + 0.9143*s*1e6 + 0.02 + w*1e6)*2*2.41421356 + 0.01 : ((w*1e6/sqrt(2) + 0.9143*s*1e6)*2 + 2*s*1e6 + 4*w*1e6)*2.41421356))'
.param dd   = 'max(d, dmin)'
.param dout = 'dd + 2*nr_r*w + 2*(nr_r-1)*s'
.param davg = '(dd + dout)/2'
.param fill = '(dout - dd)/(dout + dd)'
.param lcs  = 'ubi_mu0*nr_r*nr_r*davg*ubi_c1/2*(ln(ubi_c2/fill) + ubi_c3*fill + ubi_c4*fill*fill)'
.param lh   = 'lcs/(2*(1 + k))'
.param lsp  = '8*tan8*(nr_r*(dd + w) + (w + s)*nr_r*(nr_r - 1))'
.param lld  = '31e-6 + nr_r*w + (nr_r - 1)*s'
.param nv   = 'max(1, floor((w*1e6 + 0.06)/1.96 - 0.5 + 0.5))'
* crossings of the centre-tapped PCell: nr_r-1 for even nr_r, nr_r for odd (inductors_code.py l.256-300)
.param nx   = 'nr_r - 1 + (nr_r - 2*floor(nr_r/2))'
.param xv   = 'w/sqrt(2) + s/2 + 0.4143*s'
.param sqx  = '2*(xv + w)/w'
.param dl2  = 'sqrt(ubi_rsq_tm2*ubi_t_tm2/(ubi_pi*freq*ubi_mu0))'
.param dl1  = 'sqrt(ubi_rsq_tm1*ubi_t_tm1/(ubi_pi*freq*ubi_mu0))'
.param fs2  = 'ubi_t_tm2/(2*dl2*(1 - exp(-ubi_t_tm2/(2*dl2))))'
.param fs1  = 'ubi_t_tm1/(2*dl1*(1 - exp(-ubi_t_tm1/(2*dl1))))'
* per half: half the spiral and crossings, one TM1 lead with its via array
.param r2dc = 'ubi_rsq_tm2*lsp/w/2'
.param r1dc = 'ubi_rsq_tm1*(nx*sqx/2 + lld/w)'
.param rvia = 'ubi_rpv_tv2/(nv*nv)*(nx + 1)'
.param rdc  = 'r2dc + r1dc + rvia'
.param rac  = 'r2dc*fs2 + r1dc*fs1 + rvia'
.param rx   = '2*(rac - rdc)'
.param lx   = 'rx/(2*ubi_pi*freq)'
* tap lead (TM2, 31 um): carries only common-mode current
.param rcdc = 'ubi_rsq_tm2*31e-6/w'
.param wann = 'nr_r*w + (nr_r - 1)*s'
.param cox  = 'lsp/nr_r*ubi_eps0*ubi_h_ox/ubi_h_over_er*(1.15*wann/ubi_h_ox + 2.80*pwr(ubi_t_tm2/ubi_h_ox, 0.222))'
.param aeff = 'cox*ubi_h_over_er/ubi_eps0'
.param cs   = '(nx + 2*(nr_r - 1))*w*w*ubi_eps0*ubi_er_ox/(ubi_t_oxtm1 - ubi_t_tm1)'
* substrate branches: ends carry a quarter, the tap half of the electrical area
.param rsie = 'ubi_rho_sub/(4*sqrt(aeff/4/ubi_pi))'
.param rsic = 'ubi_rho_sub/(4*sqrt(aeff/2/ubi_pi))'
Rdca LA a1 'rdc'
Rxa  a1 a2 'rx'
Lxa  a1 a2 'lx'
L1   a2 ctap 'lh - lx/(1 + k)'
Rdcb LB b1 'rdc'
Rxb  b1 b2 'rx'
Lxb  b1 b2 'lx'
L2   ctap b2 'lh - lx/(1 + k)'
K12  L1 L2 'k'
Rc   ctap LC  'rcdc*fs2'
Cs   LA LB 'cs'
Coxa LA sa 'cox/4'
Rsia sa B  'rsie'
Csia sa B  'ubi_rho_sub*ubi_er_si*ubi_eps0/rsie'
Coxb LB sb 'cox/4'
Rsib sb B  'rsie'
Csib sb B  'ubi_rho_sub*ubi_er_si*ubi_eps0/rsie'
Coxc ctap sc 'cox/2'
Rsic sc B  'rsic'
Csic sc B  'ubi_rho_sub*ubi_er_si*ubi_eps0/rsic'
.ends inductor3
