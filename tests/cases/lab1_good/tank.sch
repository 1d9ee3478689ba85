v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank (test case lab1_good): a correct student tank sized differently from the reference, varactor gates
DC-coupled to the tank (their C-V sits at VB = 2/3 vdd, the lab's bias).
L1 inductor3 w=10u s=3u d=120u 4 turns; varactors M1/M2 L=0.5u 6x2u, M3/M4 L=0.13u 30x2u; C1 cmim 8x8 um across P-N.} -420 160 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 2 0 {name=p1 lab=P}
C {devices/iopin.sym} -400 -160 2 0 {name=p2 lab=N}
C {devices/iopin.sym} -400 -120 2 0 {name=p3 lab=VB}
C {devices/iopin.sym} -400 -80 2 0 {name=p4 lab=VTUNE}
C {devices/iopin.sym} -400 -40 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/inductor3.sym} -100 0 0 0 {name=L1
m=1
value=1n
footprint=1206
device=inductor3
spiceprefix=X
w=10e-6
s=3e-6
d=120e-6
nr_r=4}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} -140 0 0 0 {name=l2 lab=VB}
C {devices/lab_pin.sym} -100 30 0 0 {name=l3 lab=N}
C {devices/lab_pin.sym} -70 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 -100 0 0 {name=M1
l=0.5u
w=2u
ng=1
m=6
rfmode=1
model=sg13_lv_nmos
lvs_model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l5 lab=P}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l6 lab=VTUNE}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l7 lab=VTUNE}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 100 0 0 {name=M2
l=0.5u
w=2u
ng=1
m=6
rfmode=1
model=sg13_lv_nmos
lvs_model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 100 0 0 {name=l9 lab=N}
C {devices/lab_pin.sym} 120 70 0 0 {name=l10 lab=VTUNE}
C {devices/lab_pin.sym} 120 130 0 0 {name=l11 lab=VTUNE}
C {devices/lab_pin.sym} 120 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 -100 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=30
rfmode=1
model=sg13_lv_nmos
lvs_model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l15 lab=P}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l16 lab=VTUNE}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l17 lab=VTUNE}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 100 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=30
rfmode=1
model=sg13_lv_nmos
lvs_model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 100 0 0 {name=l19 lab=N}
C {devices/lab_pin.sym} 220 70 0 0 {name=l20 lab=VTUNE}
C {devices/lab_pin.sym} 220 130 0 0 {name=l21 lab=VTUNE}
C {devices/lab_pin.sym} 220 100 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l13 lab=P}
C {devices/lab_pin.sym} 300 30 0 0 {name=l14 lab=N}
