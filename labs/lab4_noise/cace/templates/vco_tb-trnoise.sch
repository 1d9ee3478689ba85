v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tb-trnoise: transient-noise cross-check of Leeson (stage 1 of 2, vco_trnoise_post.py runs stage 2).
Placed through vco.sym, same sources as vco_tb-noise. Here: .noise across the tank (dec 10, 100 kHz-20 GHz,
every contribution) at the static bias point, and a kicked 10 ns transient for f0 and amplitude.
Stage 2 (script): per-device equivalent noise currents S_k = v_k^2/|Z_k|^2 (Z_k from .ac with a unit
current between the device's own terminals, read from the block netlist), white + 1/f fit, one trnoise
source per device (tank loss lumped at the tank port), noise power scaled by SCALE_DB, free-running
transient, rising zero crossings of v(x1.gp,x1.gn) -> accumulated jitter -> h -> L(1 MHz).} -700 -500 0 0 0.25 0.25 {}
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
C {devices/isource.sym} -100 250 0 0 {name=Iac value="dc 0 ac 1"}
C {devices/lab_pin.sym} -100 220 0 0 {name=ls4p lab=x1.gn}
C {devices/lab_pin.sym} -100 280 0 0 {name=ls4m lab=x1.gp}
C {devices/code_shown.sym} -700 400 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{ubrio_models\}/ubrio_inductor.lib
.control
set width=250
set noaskquit
set num_threads=1
noise v(x1.gp, x1.gn) Iac dec 10 1e5 2e10 1
setplot noise1
set filetype=ascii
write CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_noise.raw
tran 1p 10n 0 1p
let vd = v(x1.gp) - v(x1.gn)
meas tran vd_pp pp vd from=6n to=10n
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=6n
meas tran tb when vd=0 rise=11 td=6n
let f0_hz = 10/(tb - ta)
let v_amp_v = vd_pp/2
if vd_pp > 0.04
  if tb > ta
    if ta > 0
      echo $&f0_hz $&v_amp_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  end
end
.endc
"}
