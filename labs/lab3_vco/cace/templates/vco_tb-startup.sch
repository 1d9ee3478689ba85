v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tb-startup: start-up from the DC operating point after a 10 uA x 100 ps kick into tank node x1.gp at 1 ns. Settled differential amplitude A = half the peak-to-peak of OUTP-OUTN over 20-25 ns; start-up time = first time OUTP-OUTN reaches 0.9 A, minus 1 ns. tran step 2 ps, stop 25 ns. No oscillation (A < 20 mV) -> no data line.} -700 -450 0 0 0.25 0.25 {}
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
C {devices/isource.sym} -200 250 0 0 {name=Ikick value="pulse(0 10u 1n 10p 10p 100p 1)"}
C {devices/lab_pin.sym} -200 220 0 0 {name=ls3p lab=0}
C {devices/lab_pin.sym} -200 280 0 0 {name=ls3m lab=x1.gp}
C {devices/code_shown.sym} -700 400 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{ubrio_models\}/ubrio_inductor.lib
.control
tran 2p 25n 0 2p
let vd = v(outp) - v(outn)
meas tran vdmax max vd from=20n to=25n
meas tran vdmin min vd from=20n to=25n
let amp_v = (vdmax - vdmin)/2
let thr = 0.9*amp_v
set thrs = $&thr
let t90 = -1
meas tran t90 when vd=$thrs rise=1
let startup_s = t90 - 1n
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_wave.txt vd
echo RESULT amp=$&amp_v t90=$&t90 startup=$&startup_s
if amp_v > 0.02
  if t90 > 1n
    echo $&startup_s $&amp_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  end
end
.endc
"}
