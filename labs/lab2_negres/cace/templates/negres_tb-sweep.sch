v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lab 2 bench (sweep): Zin(5 GHz) over the tail current list ibias_sweep, one deck per corner.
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
* Zin(5 GHz) at each tail current: triples (ibias, Re Zin, Im Zin) on the one .data line (CACE and ubrio read
* it alike), and one line per point in _sweep.txt for the plots
set pts = ( )
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_sweep.txt
foreach ibk CACE\{ibias_sweep\}
alter ib dc = $ibk
ac lin 1 5e9 5e9
let rz = real(v(g))
let iz = imag(v(g))
set pts = ( $pts $ibk $&rz $&iz )
echo $ibk $&rz $&iz >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_sweep.txt
end
echo $pts > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
