v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {negres: common-gate Colpitts half circuit (lab 2 reference).
Tank port G = gate; C1 gate-source, C2 source-ground make the emitter(source)-loaded
negative resistance of Voinigescu 2000 (references/voinigescu2000_sige_hbt_vco_20_30ghz.txt l.21-30).
RE (rppd) degenerates the source to IBIAS, where the tail (bench source or mirror) sinks the current.
RD (rppd) is the drain load to VDD; OUT = drain.
Internal source node is labelled S (the bench reads v(x1.s) to split C1 and C2).} -420 120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 2 0 {name=p1 lab=G}
C {devices/iopin.sym} -400 -160 2 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -120 2 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 -80 2 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -400 -40 2 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=30
rfmode=1
model=sg13_lv_nmos
lvs_model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=G}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=S}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 lab=S}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RE w=4e-6 l=0.6e-6 model=rppd spiceprefix=X b=0 m=1 value=56.4}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=S}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=IBIAS}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RD w=4e-6 l=1.5e-6 model=rppd spiceprefix=X b=0 m=1 value=114.9}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 lab=OUT}
