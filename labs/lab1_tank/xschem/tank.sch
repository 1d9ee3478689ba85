v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank: the differential LC tank of the lab-3 VCO (lab 1 reference), same devices as labs/lab3_vco/xschem/vco.sch.
L1      kit inductor3 w=10u s=2.1u d=180u 4 turns (the VCO's L1): LA = P, LB = N, centre tap LC = VB, B = VSS.
M1, M2  inversion-mode varactors, sg13_lv_nmos w=2u l=0.3u ng=1 m=17 rfmode=1 (the VCO's MVp/MVn):
        gate on VGP/VGN, S = D on VTUNE, bulk on VSS; raising VTUNE lowers C.
        ng=1 m=N: rfmode's fixed gate resistance would otherwise be shared by all fingers (toolchain notes).
C3, C4  cap_cmim 30 x 30 um: the VCO's coupling caps CCp/CCn, tank node -> varactor gate.
R1, R2  rppd w=1u l=60u (15.5 kohm): the VCO's gate feeds RGp/RGn from VB, the varactor-gate DC level
        (2/3 VDD in the VCO, from its RB1/RB2 divider; the bench drives VB = vb_ratio*vdd). VB is also the
        centre tap here: the tank carries no DC current, so the spiral's DC level changes nothing.
C1, C2  cap_cmim 11.2 x 11.2 um (~191 fF at typ), one per side to VSS: the capacitance the VCO's active half
        circuit (C1 10x10 gate-source, C2 17x17 source-ground, plus the core device's Cgs and Csb) presents at
        the gate, C1eff*C2eff/(C1eff+C2eff) = 331*449/(331+449) = 191 fF measured in lab 2 at 1.8 mA, typ
        (ff 182 fF, ss 200 fF). It is a lossless stand-in: the divider's loss and negative resistance are lab 2.
Instance names L1, M1..M4, C1..C4 are the lab's contract: the bench switches the capacitors off by
name to measure the inductor's own Q.} -420 160 0 0 0.25 0.25 {}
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
s=2.1e-6
d=180e-6
nr_r=4}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} -140 0 0 0 {name=l2 lab=VB}
C {devices/lab_pin.sym} -100 30 0 0 {name=l3 lab=N}
C {devices/lab_pin.sym} -70 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 -100 0 0 {name=M1
l=0.3u
w=2u
ng=1
m=17
rfmode=1
model=sg13_lv_nmos
lvs_model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l5 lab=VGP}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l6 lab=VTUNE}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l7 lab=VTUNE}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 100 0 0 {name=M2
l=0.3u
w=2u
ng=1
m=17
rfmode=1
model=sg13_lv_nmos
lvs_model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 100 0 0 {name=l9 lab=VGN}
C {devices/lab_pin.sym} 120 70 0 0 {name=l10 lab=VTUNE}
C {devices/lab_pin.sym} 120 130 0 0 {name=l11 lab=VTUNE}
C {devices/lab_pin.sym} 120 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1
model=cap_cmim
w=11.2e-6
l=11.2e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l13 lab=P}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C2
model=cap_cmim
w=11.2e-6
l=11.2e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l15 lab=N}
C {devices/lab_pin.sym} 300 130 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C3
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l17 lab=P}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l18 lab=VGP}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C4
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l19 lab=N}
C {devices/lab_pin.sym} 400 130 0 0 {name=l20 lab=VGN}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R1 w=1e-6 l=60e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=15.5k}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l21 lab=VB}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l22 lab=VGP}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R2 w=1e-6 l=60e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=15.5k}
C {devices/lab_pin.sym} 500 70 0 0 {name=l23 lab=VB}
C {devices/lab_pin.sym} 500 130 0 0 {name=l24 lab=VGN}
