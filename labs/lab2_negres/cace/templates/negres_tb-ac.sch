v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lab 2 bench (ac): Zin at the tank port G (1 A .ac into G), gm, C1eff, C2eff, tank loss at 5 GHz.
Gate DC bias = vg_ratio*vdd (the VCO core gate = inductor centre-tap level) through an ideal 1 H choke (stands for the tank
inductor's centre tap). The tail Ib is an ideal sink (stands for one side's mirror: no AC ground at IBIAS).
Tank loss: lab 1's measured tank (condition rp_tank = its lowest differential Rp, varactors included);
the script turns it into the series loss at the port, R = (2/Rp)|Zin|^2.} -620 200 0 0 0.25 0.25 {}
C {negres.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l2 lab=vdd_dut}
C {devices/lab_pin.sym} -20 60 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 80 0 0 0 {name=l5 lab=out}
C {devices/vsource.sym} -600 -100 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -600 -130 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -600 -70 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} -500 -100 0 0 {name=Vmeas value=0}
C {devices/lab_pin.sym} -500 -130 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -500 -70 0 0 {name=l9 lab=vdd_dut}
C {devices/vsource.sym} -400 -100 0 0 {name=Vgb value=\{vgbias\}}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l10 lab=gbias}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l11 lab=GND}
C {devices/ind.sym} -300 -100 0 0 {name=Lbias value=1 m=1}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l12 lab=gbias}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l13 lab=g}
C {devices/isource.sym} -200 -100 0 0 {name=Ib value=CACE\{ibias\}}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l15 lab=GND}
C {devices/isource.sym} -100 -100 0 0 {name=Iin value="dc 0 ac 1"}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l16 lab=GND}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l17 lab=g}
C {devices/code_shown.sym} -620 340 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.param vgbias = \{vdd*CACE\{vg_ratio\}\}
.control
set width=200
* gm: +-1 % step of the tail current (.dc); design-agnostic, needs only the source label S
let i0 = CACE\{ibias\}
let ilo = 0.99*i0
let ihi = 1.01*i0
let istep = 0.01*i0
dc Ib $&ilo $&ihi $&istep
let vgs = v(g) - v(x1.s)
let gmv = (ihi - ilo)/(vgs[2] - vgs[0])
setplot const
let gm_s = dc1.gmv
ac lin 181 1e9 10e9
let w = 2*pi*frequency
let zr = real(v(g))
let zi = imag(v(g))
* C1eff: gate current over vgs (C1 + Cgs); C2eff: current leaving to ground over vs (C2 + Csb)
let c1e = imag(1/(v(g) - v(x1.s)))/w
let c2e = imag((1 + i(vmeas))/v(x1.s))/w
let zth = -gm_s/(w*w*c1e*c2e)
meas ac re_zin find zr at=5e9
meas ac im_zin find zi at=5e9
meas ac c1_eff find c1e at=5e9
meas ac c2_eff find c2e at=5e9
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_zin.txt zr zth
echo $&re_zin $&im_zin $&gm_s $&c1_eff $&c2_eff > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
