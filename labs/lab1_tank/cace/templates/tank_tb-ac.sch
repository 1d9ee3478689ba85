v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_tb-ac: differential impedance of the tank at one Vtune, and the Q of each element at f_res.
I1 drives 1 A (AC) differentially P -> N, so V(P)-V(N) reads Z in ohm. VB, VTUNE and VSS are ideal
sources (AC ground); VB = vb_ratio*vdd, the VCO's centre-tap level. Element isolation: the same bench is rerun with the varactors (M1, M2) and then
also the MIM (C1) switched off (alter to a vanishing size), leaving the inductor between the same
ideal sources; each element's admittance is the difference of two runs.} -420 -330 0 0 0.25 0.25 {}
C {tank.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=n}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l3 lab=vb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 lab=vt}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 lab=0}
C {devices/isource.sym} -300 0 0 0 {name=I1 value="dc 0 ac 1"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l6 lab=n}
C {devices/lab_pin.sym} -300 30 0 0 {name=l7 lab=p}
C {devices/vsource.sym} -200 0 0 0 {name=VB value="dc \{vbias\}"}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l8 lab=vb}
C {devices/lab_pin.sym} -200 30 0 0 {name=l9 lab=0}
C {devices/vsource.sym} -100 150 0 0 {name=VT value="dc CACE\{vtune\}"}
C {devices/lab_pin.sym} -100 120 0 0 {name=l10 lab=vt}
C {devices/lab_pin.sym} -100 180 0 0 {name=l11 lab=0}
C {devices/code_shown.sym} -420 250 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{ubrio_models\}/ubrio_inductor.lib
.param vbias = \{vdd*CACE\{vb_ratio\}\}
.control
set width=250
set noaskquit
* 1) coarse sweep: locate the resonance (phase of Z crosses zero, falling)
ac lin 1201 1e9 20e9
let zd = v(p) - v(n)
let phz = ph(zd)
meas ac fc when phz=0 fall=1
* 2) fine sweep +-30 % around it: the tank as built
let flo = 0.7*fc
let fhi = 1.3*fc
set fstart = $&flo
set fstop = $&fhi
ac lin 1201 $fstart $fstop
let zd = v(p) - v(n)
let zm = abs(zd)
let phz = ph(zd)
let dph = deriv(phz)
let yfr = real(1/zd)
let yfi = imag(1/zd)
meas ac f_res_hz when phz=0 fall=1
let rp_ohm = vecmax(zm)
let z3 = rp_ohm/sqrt(2)
meas ac f_lo when zm=z3 rise=1
meas ac f_hi when zm=z3 fall=1
meas ac dphdf find dph at=f_res_hz
let q_bw = f_res_hz/(f_hi - f_lo)
let q_phase = 0.5*f_res_hz*abs(dphdf)
let q_agree_pct = 200*abs(q_bw - q_phase)/(q_bw + q_phase)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_z.txt zm phz
meas ac gfull find yfr at=f_res_hz
meas ac bfull find yfi at=f_res_hz
* 3) varactors off (contract: instances M1..M4 of the tank), inductor + MIM remain
alter @n.x1.xm1.nsg13_lv_nmos[mult]=1e-9
alter @n.x1.xm2.nsg13_lv_nmos[mult]=1e-9
alter @n.x1.xm3.nsg13_lv_nmos[mult]=1e-9
alter @n.x1.xm4.nsg13_lv_nmos[mult]=1e-9
ac lin 1201 $fstart $fstop
let yr = real(1/(v(p) - v(n)))
let yi = imag(1/(v(p) - v(n)))
meas ac glm find yr at=ac2.f_res_hz
meas ac blm find yi at=ac2.f_res_hz
* 4) MIMs off too (C1..C4): the inductor alone between the ideal sources
alter @c.x1.xc1.c1[w]=1e-9
alter @c.x1.xc1.c1[l]=1e-9
alter @c.x1.xc2.c1[w]=1e-9
alter @c.x1.xc2.c1[l]=1e-9
alter @c.x1.xc3.c1[w]=1e-9
alter @c.x1.xc3.c1[l]=1e-9
alter @c.x1.xc4.c1[w]=1e-9
alter @c.x1.xc4.c1[l]=1e-9
ac lin 1201 $fstart $fstop
let yr = real(1/(v(p) - v(n)))
let yi = imag(1/(v(p) - v(n)))
meas ac gl find yr at=ac2.f_res_hz
meas ac bl find yi at=ac2.f_res_hz
let f_top = 1.25*ac2.f_res_hz
meas ac bl_top find yi at=f_top
setplot const
let f_res_hz = ac2.f_res_hz
let q_bw = ac2.q_bw
let q_phase = ac2.q_phase
let q_agree_pct = ac2.q_agree_pct
let rp_ohm = ac2.rp_ohm
let gfull = ac2.gfull
let bfull = ac2.bfull
let glm = ac3.glm
let blm = ac3.blm
let gl = ac4.gl
let bl = ac4.bl
let bl_top = ac4.bl_top
let l_check = 1.25*bl_top/bl
let gvar = gfull - glm
let bvar = bfull - blm
let gmim = glm - gl
let bmim = blm - bl
let gcap = gfull - gl
let bcap = bfull - bl
* the spiral's own (substrate, inter-turn) capacitance stores electric energy that belongs to the capacitive
* side at resonance: split Y_L = G_L + j(w Cs - 1/(w L)) from B at f_res and 1.25 f_res (two-point fit);
* QL = (1/(w L))/G_L, and Cs joins the capacitive branch (|Im Y_L|/Re Y_L alone under-reads the tank Q)
let wr = 2*pi*f_res_hz
let cself = (bl_top*1.25 - bl)/(0.5625*wr)
* check that switching off by name worked: what is left must be the inductor with its own small Cs; a tank
* capacitor left on (names outside the contract) shows up in Cs at its full size. Judged against the switched
* capacitance (not by the bend of B alone, which the spiral's ~20 fF reaches by itself near 5.7 GHz)
let c_switched = bcap/wr
set elem_ok = 0
if bvar > 0.02*bcap
  if cself < 0.5*c_switched
    set elem_ok = 1
  end
end
if $elem_ok = 0
  echo ELEMENT-Q FAILED: varactors must be instances M1..M4 and MIMs C1..C4 of the tank (left-on C $&cself F vs switched $&c_switched F, bvar/bcap = $&bvar / $&bcap)
end
let bl_int = wr*cself - bl
let ql = bl_int/gl
let ql_raw = -bl/gl
let bcap = bcap + wr*cself
let qcap = bcap/gcap
let qvar = 0
if bvar > 0
  if gvar > 0
    let qvar = bvar/gvar
  end
end
* the MIM's own Q (large: its loss is a 55 mohm series R); 0 when the tank has no MIM
let qmim = 0
if bmim > 1e-6*bcap
  let qmim = bmim/gmim
end
* prediction 1/Q = 1/QL + 1/QC: the element losses add in parallel at f_res
let q_pred = 1/(1/ql + 1/qcap)
let q_pred_err_pct = 100*abs(q_pred - q_bw)/q_bw
* loss shares (conductance over total) name the element that limits the tank Q
let gsum = gl + gvar + gmim
let share_l_pct = 100*gl/gsum
let share_var_pct = 100*gvar/gsum
let share_mim_pct = 100*gmim/gsum
let limiter = 1
if share_var_pct > share_l_pct
  let limiter = 2
end
if share_mim_pct > share_l_pct
  if share_mim_pct > share_var_pct
    let limiter = 3
  end
end
let ctank_f = bcap/(2*pi*f_res_hz)
let ltank_h = 1/(2*pi*f_res_hz*bcap)
echo RESULT vtune=CACE\{vtune\} f_res=$&f_res_hz Rp=$&rp_ohm Qbw=$&q_bw Qphase=$&q_phase agree%=$&q_agree_pct
echo RESULT QL=$&ql (|ImY|/ReY $&ql_raw, spiral self-C $&cself F) Qvar=$&qvar Qmim=$&qmim Qcap=$&qcap Qpred=$&q_pred err%=$&q_pred_err_pct
echo RESULT inductor-only check: Cs $&cself F must stay under half the switched $&c_switched F (1.25*B(1.25f)/B(f)=$&l_check)
echo RESULT loss shares L=$&share_l_pct var=$&share_var_pct mim=$&share_mim_pct limiter(1=L,2=var,3=mim)=$&limiter
set elem = ( $&ql $&qvar $&qmim $&qcap $&q_pred $&q_pred_err_pct $&share_l_pct $&share_var_pct $&share_mim_pct $&limiter )
if $elem_ok = 0
  set elem = ( nan nan nan nan nan nan nan nan nan nan )
end
echo $&f_res_hz $&rp_ohm $&q_bw $&q_phase $&q_agree_pct $elem $&ctank_f $&ltank_h > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
