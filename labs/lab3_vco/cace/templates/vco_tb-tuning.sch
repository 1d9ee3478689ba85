v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tb-tuning: oscillation frequency at Vtune 0..1.2 V in 0.1 V steps (13 transients, step 2 ps, stop 6 ns, kick 1 mA x 100 ps at 0.2 ns). f = 10 periods of OUTP-OUTN zero crossings after 2.5 ns. Reports f(0), f(1.2), lowest/highest f, centre (fmax+fmin)/2, range (fmax-fmin)/centre and the peak |df/dVtune| between neighbouring steps. A step that does not oscillate -> no data line.} -700 -450 0 0 0.25 0.25 {}
C {vco.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l_vdd lab=vdd}
C {devices/lab_pin.sym} 0 100 0 0 {name=l_0 lab=0}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l_vt lab=vt}
C {devices/lab_pin.sym} -100 20 0 0 {name=l_iref lab=iref}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l_outp lab=outp}
C {devices/lab_pin.sym} 100 20 0 0 {name=l_outn lab=outn}
C {devices/vsource.sym} -500 250 0 0 {name=Vsup value="dc \{vdd\}"}
C {devices/lab_pin.sym} -500 220 0 0 {name=ls0p lab=vdd}
C {devices/lab_pin.sym} -500 280 0 0 {name=ls0m lab=0}
C {devices/vsource.sym} -400 250 0 0 {name=Vvt value="dc CACE\{vtune\}"}
C {devices/lab_pin.sym} -400 220 0 0 {name=ls1p lab=vt}
C {devices/lab_pin.sym} -400 280 0 0 {name=ls1m lab=0}
C {devices/isource.sym} -300 250 0 0 {name=Iref value="dc CACE\{iref\}"}
C {devices/lab_pin.sym} -300 220 0 0 {name=ls2p lab=0}
C {devices/lab_pin.sym} -300 280 0 0 {name=ls2m lab=iref}
C {devices/isource.sym} -200 250 0 0 {name=Ikick value="pulse(0 1m 0.2n 10p 10p 100p 1)"}
C {devices/lab_pin.sym} -200 220 0 0 {name=ls3p lab=0}
C {devices/lab_pin.sym} -200 280 0 0 {name=ls3m lab=x1.gp}
C {devices/code_shown.sym} -700 400 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{ubrio_models\}/ubrio_inductor.lib
.control
let nstep = 13
let fvec = vector(nstep)
let okv = 1
echo vtune_v f_osc_hz > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_fvt.txt
let k = 0
while k < nstep
  let vtv = 0.1*k
  set vts = $&vtv
  alter Vvt dc=$vts
  tran 2p 6n 0 2p
  let vd = v(outp) - v(outn)
  meas tran vpp pp vd from=2.5n to=6n
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=2.5n
  meas tran tb when vd=0 rise=11 td=2.5n
  let fo = 0
  if vpp > 0.04
    if ta > 0
      if tb > ta
        let fo = 10/(tb - ta)
      end
    end
  end
  set fs = $&fo
  echo $vts $fs >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_fvt.txt
  setplot const
  let fvec[k] = $fs
  if $fs <= 0
    let okv = 0
  end
  let k = k + 1
end
setplot const
let f_vt0_hz = fvec[0]
let f_vt1p2_hz = fvec[nstep-1]
let f_low_hz = vecmin(fvec)
let f_high_hz = vecmax(fvec)
let f_centre_hz = (f_high_hz + f_low_hz)/2
let tuning_pct = 200*(f_high_hz - f_low_hz)/(f_high_hz + f_low_hz)
let dfv = abs(fvec[1,nstep-1] - fvec[0,nstep-2])/0.1
let kvco_hz_per_v = vecmax(dfv)
echo RESULT f0=$&f_vt0_hz f1.2=$&f_vt1p2_hz centre=$&f_centre_hz range%=$&tuning_pct kvco=$&kvco_hz_per_v ok=$&okv
if okv > 0
  echo $&f_vt0_hz $&f_vt1p2_hz $&f_low_hz $&f_high_hz $&f_centre_hz $&tuning_pct $&kvco_hz_per_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
