v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lab 2 bench (sweep): Re Zin(5 GHz) over the tail current list ibias_sweep, one deck per corner.
Gate DC bias = vdd through an ideal 1 H choke (stands for the tank inductor's centre tap).
The tail Ib is an ideal sink (stands for one side's mirror: no AC ground at IBIAS).
Tank loss: the kit inductor3 (our pi model) alone, driven differentially with LC grounded:
half-circuit series loss R = Re(Zdiff)/2 at 5 GHz (varactor loss not counted).} -620 200 0 0 0.25 0.25 {}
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
C {devices/vsource.sym} -400 -100 0 0 {name=Vgb value=\{vdd\}}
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
C {sg13g2_pr/inductor3.sym} 200 -100 0 0 {name=Ltank m=1 device=inductor3 spiceprefix=X
w=CACE\{ind_w\} s=CACE\{ind_s\} d=CACE\{ind_d\} nr_r=CACE\{ind_nr\}}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l18 lab=la}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l19 lab=GND}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l20 lab=lb}
C {devices/lab_pin.sym} 230 -70 0 0 {name=l21 lab=sub!}
C {devices/isource.sym} 300 -100 0 0 {name=Iindp value="dc 0 ac 1"}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l22 lab=GND}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l23 lab=la}
C {devices/isource.sym} 400 -100 0 0 {name=Iindn value="dc 0 ac 1"}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l24 lab=lb}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l25 lab=GND}
C {devices/code_shown.sym} -620 340 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{ubrio_models\}/ubrio_inductor.lib
.control
set width=200
* Re Zin(5 GHz) at each tail current: pairs (ibias, Re Zin) on the one .data line (CACE and ubrio read it
* alike), and one line per point in _sweep.txt for the plots
set pts = ( )
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_sweep.txt
foreach ibk CACE\{ibias_sweep\}
alter ib dc = $ibk
ac lin 1 5e9 5e9
let rz = real(v(g))
set pts = ( $pts $ibk $&rz )
echo $ibk $&rz >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_sweep.txt
end
* tank half-circuit series loss at 5 GHz (independent of the tail current), from the last sweep point
let r_tank = 0.5*real(v(la) - v(lb))
let l_tank = 0.5*imag(v(la) - v(lb))/(2*pi*5e9)
echo $&r_tank $&l_tank $pts > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
