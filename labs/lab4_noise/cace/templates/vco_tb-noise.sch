v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tb-noise: Leeson inputs of the VCO, placed through vco.sym (pins VDD VSS VTUNE IREF OUTP OUTN).
1) .noise across the tank (v(x1.gp,x1.gn)) at the static bias point (a DC solution never oscillates), every
   contribution written (ascii raw): vco_noise_post.py splits the tank loss (inductor, varactors) from the rest.
2) .ac with a unit differential current Iac into the tank: Y_diff(f) for the susceptance slope (Q).
3) transient, kick 1 mA x 100 ps into x1.gp at 0.2 ns (as the lab-3 swing bench), step 1 ps, stop 10 ns:
   over 6-10 ns f0 from 10 periods of v(x1.gp,x1.gn), the differential tank amplitude (peak = pp/2),
   and the mean supply power (same oscillating bias point as L: used for the FoM).
No oscillation (tank pp < 40 mV) -> no data line (the runner reports it).} -700 -500 0 0 0.25 0.25 {}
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
noise v(x1.gp, x1.gn) Iac lin 201 3.5e9 6.5e9 1
setplot noise1
set filetype=ascii
write CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_noise.raw
ac lin 201 3.5e9 6.5e9
let zd = v(x1.gp) - v(x1.gn)
let yr = real(1/zd)
let yi = imag(1/zd)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_y.txt yr yi
tran 1p 10n 0 1p
let vd = v(x1.gp) - v(x1.gn)
meas tran vd_pp pp vd from=6n to=10n
let pw = -v(vdd)*i(Vsup)
meas tran p_dc_w avg pw from=6n to=10n
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=6n
meas tran tb when vd=0 rise=11 td=6n
let f0_hz = 10/(tb - ta)
let v_amp_v = vd_pp/2
echo RESULT f0=$&f0_hz amp=$&v_amp_v pdc=$&p_dc_w
if vd_pp > 0.04
  if tb > ta
    if ta > 0
      echo $&f0_hz $&v_amp_v $&p_dc_w > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  end
end
.endc
"}
