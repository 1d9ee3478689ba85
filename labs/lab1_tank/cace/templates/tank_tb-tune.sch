v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_tb-tune: resonance of the tank alone over Vtune 0..1.2 V in 50 mV steps (one deck, one corner).
f_res = frequency where the phase of the differential impedance crosses zero (falling).
Reports the lowest and highest f_res, the tuning range (fmax-fmin)/((fmax+fmin)/2) and the
peak |df_res/dVtune| between neighbouring steps (the tank's share of Kvco).} -420 -330 0 0 0.25 0.25 {}
C {tank.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=n}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l3 lab=vb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 lab=vt}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 lab=0}
C {devices/isource.sym} -300 0 0 0 {name=I1 value="dc 0 ac 1"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l6 lab=n}
C {devices/lab_pin.sym} -300 30 0 0 {name=l7 lab=p}
C {devices/vsource.sym} -200 0 0 0 {name=VB value="dc \{vdd\}"}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l8 lab=vb}
C {devices/lab_pin.sym} -200 30 0 0 {name=l9 lab=0}
C {devices/vsource.sym} -100 150 0 0 {name=VT value="dc 0"}
C {devices/lab_pin.sym} -100 120 0 0 {name=l10 lab=vt}
C {devices/lab_pin.sym} -100 180 0 0 {name=l11 lab=0}
C {devices/code_shown.sym} -420 250 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{ubrio_models\}/ubrio_inductor.lib
.control
set width=250
set noaskquit
let nstep = 25
let fvec = vector(nstep)
let vvec = vector(nstep)
echo vtune_v f_res_hz > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_fres.txt
let k = 0
while k < nstep
  let vtv = 0.05*k
  set vts = $&vtv
  alter vt dc=$vts
  ac lin 3001 1e9 20e9
  let phz = ph(v(p) - v(n))
  meas ac fr when phz=0 fall=1
  set frs = $&fr
  echo $vts $frs >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_fres.txt
  setplot const
  let fvec[k] = $frs
  let vvec[k] = vtv
  let k = k + 1
end
setplot const
let f_low_hz = vecmin(fvec)
let f_high_hz = vecmax(fvec)
let tuning_pct = 200*(f_high_hz - f_low_hz)/(f_high_hz + f_low_hz)
let dfv = abs(fvec[1,nstep-1] - fvec[0,nstep-2])/0.05
let ktank_hz_per_v = vecmax(dfv)
let f_mid_hz = fvec[12]
echo RESULT f_low=$&f_low_hz f_high=$&f_high_hz tuning%=$&tuning_pct peak_df/dV=$&ktank_hz_per_v f(0.6V)=$&f_mid_hz
echo $&f_low_hz $&f_high_hz $&tuning_pct $&ktank_hz_per_v $&f_mid_hz > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
