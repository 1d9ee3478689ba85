v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_tb-tune: the tank's frequency over Vtune 0..1.2 V (one deck, one corner): at the amplitude the VCO runs at
in 0.1 V steps (judged; the lab-3 tuning bench's steps) and small-signal in 50 mV steps (reported).
Large signal: an ideal van der Pol conductance across P-N (bench only, Bneg: i = g v (1 - v^2/A^2), g = 3 mS)
makes the tank oscillate at a differential amplitude ~ A sqrt(1 - G_tank/g), A = condition vamp; a 1 mA x 100 ps
kick starts it; f = whole periods (rising zero crossings of V(P)-V(N); 8 at 5 GHz, as many as fit) after 2 ns of a 4.2 ns transient (2 ps steps, 2 ps step ceiling: without it one step in the C-V transition took 120 s).
The negative conductance adds no capacitance, so f is the tank's own, with the varactor C averaged over the
swing as in the VCO. Small signal (Bneg off): f_res = phase of Z_diff through zero (.ac, 1 A into P-N),
Rp = peak |Z_diff|; rp_min_ohm (lowest over the 50 mV steps) is the tank loss lab 2 takes.
VB = vb_ratio*vdd: the VCO's centre-tap (tank DC) level.} -420 -350 0 0 0.25 0.25 {}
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
C {devices/vsource.sym} -100 150 0 0 {name=VT value="dc 0"}
C {devices/lab_pin.sym} -100 120 0 0 {name=l10 lab=vt}
C {devices/lab_pin.sym} -100 180 0 0 {name=l11 lab=0}
C {devices/code_shown.sym} -420 250 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{ubrio_models\}/ubrio_inductor.lib
.param vbias = \{vdd*CACE\{vb_ratio\}\}
.param gvdp = 3m avdp = CACE\{vamp\}
* van der Pol negative conductance P-N, enabled by v(en) (0 during .ac: no small-signal effect)
Ven en 0 dc 0
Bneg n p i = v(en)*gvdp*(v(p)-v(n))*(1 - (v(p)-v(n))*(v(p)-v(n))/(avdp*avdp))
Ikick p n pulse(0 1m 0.1n 10p 10p 100p 1)
.control
set width=250
set noaskquit
let nstep = 25
let nls = 13
let fvec = vector(nls)
let svec = vector(nstep)
let avec = vector(nls)
let rvec = vector(nstep)
let nbad = 0
echo vtune_v f_res_smallsignal_hz rp_ohm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_fres_ss.txt
echo vtune_v f_osc_hz amp_diff_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_fres.txt
let k = 0
while k < nstep
  let vtv = 0.05*k
  set vts = $&vtv
  alter vt dc=$vts
  alter ven dc=0
  ac lin 3001 1e9 20e9
  let phz = ph(v(p) - v(n))
  let fr = 0
  meas ac fr when phz=0 fall=1
  set frs = $&fr
  let zmag = abs(v(p) - v(n))
  let rpk = vecmax(zmag)
  set rps = $&rpk
  echo $vts $frs $rps >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_fres_ss.txt
  setplot const
  let svec[k] = $frs
  let rvec[k] = $rps
  if svec[k] = 0
    let nbad = nbad + 1
  end
  let kh = floor(k/2)
  if 2*kh = k
    * whole periods that surely fit in the 2.2 ns window (the large-signal f sits up to ~10 % below f_res)
    let nper = floor(2.2e-9*svec[k]*0.85) - 1
    if nper < 1
      let nper = 1
    end
    let nrv = nper + 1
    set nrs = $&nrv
    alter ven dc=1
    tran 2p 4.2n 0 2p
    let vd = v(p) - v(n)
    let t1 = 0
    let t2 = 0
    let vmx = 0
    meas tran t1 when vd=0 rise=1 td=2n
    meas tran t2 when vd=0 rise=$nrs td=2n
    meas tran vmx max vd from=2n to=4.2n
    let fo = 0
    if t2 > t1
      let fo = nper/(t2 - t1)
    end
    set fos = $&fo
    set vms = $&vmx
    echo $vts $fos $vms >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_fres.txt
    setplot const
    let fvec[kh] = $fos
    let avec[kh] = $vms
    if fvec[kh] = 0
      let nbad = nbad + 1
    end
  end
  let k = k + 1
end
setplot const
if nbad > 0
  echo NO OSCILLATION or no resonance at $&nbad of the Vtune steps: no figures written
else
  let f_low_hz = vecmin(fvec)
  let f_high_hz = vecmax(fvec)
  let tuning_pct = 200*(f_high_hz - f_low_hz)/(f_high_hz + f_low_hz)
  let dfv = abs(fvec[1,nls-1] - fvec[0,nls-2])/0.1
  let ktank_hz_per_v = vecmax(dfv)
  let f_mid_hz = fvec[6]
  let amp_min_v = vecmin(avec)
  let amp_max_v = vecmax(avec)
  let fss_low_hz = vecmin(svec)
  let fss_high_hz = vecmax(svec)
  let dsv = abs(svec[1,nstep-1] - svec[0,nstep-2])/0.05
  let kss_hz_per_v = vecmax(dsv)
  let rp_min_ohm = vecmin(rvec)
  echo RESULT large-signal f_low=$&f_low_hz f_high=$&f_high_hz tuning%=$&tuning_pct peak_df/dV=$&ktank_hz_per_v f(0.6V)=$&f_mid_hz amp=$&amp_min_v..$&amp_max_v
  echo RESULT small-signal f_low=$&fss_low_hz f_high=$&fss_high_hz peak_df/dV=$&kss_hz_per_v
  echo $&f_low_hz $&f_high_hz $&tuning_pct $&ktank_hz_per_v $&f_mid_hz $&amp_min_v $&amp_max_v $&fss_low_hz $&fss_high_hz $&kss_hz_per_v $&rp_min_ohm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
