v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tb-h2: coherent FFT of the settled outputs. Run 1 (step 1 ps, stop 6 ns, kick 1 mA x 100 ps at 0.2 ns) gives the period T from 10 periods after 3.5 ns; run 2 saves exactly 20 periods from 6 ns, linearized to 4096 points (20T/4096 = ~1 ps, so no zero padding), rectangular window, so the fundamental falls on bin 20 and H2 on bin 40. H2 in dBc, single-ended (OUTP) and differential (OUTP-OUTN). Monte Carlo: setseed (condition seed) + reset before the first run.} -700 -450 0 0 0.25 0.25 {}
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
setseed CACE\{seed=1\}
reset
tran 1p 6n 0 1p
let vd = v(outp) - v(outn)
meas tran vpp pp vd from=3.5n to=6n
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=3.5n
meas tran tb when vd=0 rise=11 td=3.5n
let per = (tb - ta)/10
let okv = 0
if vpp > 0.04
  if ta > 0
    if tb > ta
      let okv = 1
    end
  end
end
if okv > 0
  let dtv = 20*per/4096
  let t2 = 6n + 4094.8*dtv
  set t2s = $&t2
  set dts = $&dtv
  tran $dts $t2s 6n $dts
  linearize v(outp) v(outn)
  let vdl = v(outp) - v(outn)
  let vsl = v(outp)
  let swing_diff_vpp = vecmax(vdl) - vecmin(vdl)
  set vpps = $&swing_diff_vpp
  let npts = length(vdl)
  echo RESULT linearized points $&npts (want 4096)
  set specwindow = none
  fft vdl vsl
  let f_osc_hz = frequency[20]
  let h2_diff_dbc = db(mag(vdl[40])/mag(vdl[20]))
  let h2_se_dbc = db(mag(vsl[40])/mag(vsl[20]))
  let h3_diff_dbc = db(mag(vdl[60])/mag(vdl[20]))
  echo RESULT f=$&f_osc_hz h2_se=$&h2_se_dbc h2_diff=$&h2_diff_dbc h3_diff=$&h3_diff_dbc vpp=$vpps
  wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_spec.txt mag(vdl) mag(vsl)
  echo $&h2_diff_dbc $&h2_se_dbc $&f_osc_hz $vpps $&h3_diff_dbc > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
