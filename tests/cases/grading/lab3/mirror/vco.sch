v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -360 2 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -320 2 0 {name=p3 lab=VTUNE}
C {devices/iopin.sym} -600 -280 2 0 {name=p4 lab=IREF}
C {devices/iopin.sym} -600 -240 2 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -600 -200 2 0 {name=p6 lab=OUTN}
C {sg13g2_pr/inductor3.sym} 0 -400 0 0 {name=L1 w=10e-6 s=2.1e-6 d=180e-6 nr_r=4 m=1 model=inductor3 device=inductor3 spiceprefix=X value=1n footprint=1206}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=gp}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l3 lab=gn}
C {devices/lab_pin.sym} 30 -370 0 0 {name=l4 lab=sub!}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -300 -250 0 0 {name=MVp l=0.3e-6 w=2e-6 ng=1 m=17 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l5 lab=VTUNE}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l6 lab=vgp}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l7 lab=VTUNE}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -300 -100 0 0 {name=Mp l=0.13e-6 w=2e-6 ng=1 m=30 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l11 lab=sp}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -150 -100 0 0 {name=C1p model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -130 0 0 {name=l13 lab=gp}
C {devices/lab_pin.sym} -150 -70 0 0 {name=l14 lab=sp}
C {sg13g2_pr/cap_cmim.sym} -150 50 0 0 {name=C2p model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 20 0 0 {name=l15 lab=sp}
C {devices/lab_pin.sym} -150 80 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} -300 50 0 0 {name=RDp w=4e-6 l=0.6e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=56.5}
C {devices/lab_pin.sym} -300 20 0 0 {name=l17 lab=sp}
C {devices/lab_pin.sym} -300 80 0 0 {name=l18 lab=tp}
C {sg13g2_pr/rppd.sym} -450 -100 0 0 {name=RLp w=4e-6 l=1.5e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=115}
C {devices/lab_pin.sym} -450 -130 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -450 -70 0 0 {name=l20 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MTp l=0.3e-6 w=4e-6 ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l21 lab=tp}
C {devices/lab_pin.sym} -320 200 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} -280 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -280 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 -250 0 0 {name=MVn l=0.3e-6 w=2e-6 ng=1 m=17 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l25 lab=VTUNE}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l26 lab=vgn}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l27 lab=VTUNE}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 -100 0 0 {name=Mn l=0.13e-6 w=2e-6 ng=1 m=30 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l30 lab=gn}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l31 lab=sn}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 450 -100 0 0 {name=C1n model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -130 0 0 {name=l33 lab=gn}
C {devices/lab_pin.sym} 450 -70 0 0 {name=l34 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 450 50 0 0 {name=C2n model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 20 0 0 {name=l35 lab=sn}
C {devices/lab_pin.sym} 450 80 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 50 0 0 {name=RDn w=4e-6 l=0.6e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=56.5}
C {devices/lab_pin.sym} 300 20 0 0 {name=l37 lab=sn}
C {devices/lab_pin.sym} 300 80 0 0 {name=l38 lab=tn}
C {sg13g2_pr/rppd.sym} 150 -100 0 0 {name=RLn w=4e-6 l=1.5e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=115}
C {devices/lab_pin.sym} 150 -130 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 150 -70 0 0 {name=l40 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MTn l=0.3e-6 w=4e-6 ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l41 lab=tn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l42 lab=IREF}
C {devices/lab_pin.sym} 320 230 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MR l=0.3e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l45 lab=IREF}
C {devices/lab_pin.sym} -20 200 0 0 {name=l46 lab=IREF}
C {devices/lab_pin.sym} 20 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -450 -250 0 0 {name=CCp model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -450 -280 0 0 {name=l49 lab=gp}
C {devices/lab_pin.sym} -450 -220 0 0 {name=l50 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 150 -250 0 0 {name=CCn model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -280 0 0 {name=l51 lab=gn}
C {devices/lab_pin.sym} 150 -220 0 0 {name=l52 lab=vgn}
C {sg13g2_pr/rppd.sym} -600 -100 0 0 {name=RGp w=1e-6 l=60e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=15.5k}
C {devices/lab_pin.sym} -600 -130 0 0 {name=l53 lab=vbf}
C {devices/lab_pin.sym} -600 -70 0 0 {name=l54 lab=vgp}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RGn w=1e-6 l=60e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=15.5k}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l55 lab=vbf}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l56 lab=vgn}
C {sg13g2_pr/rppd.sym} 200 -450 0 0 {name=RB1 w=1e-6 l=30e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=7.78k}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l58 lab=vb}
C {sg13g2_pr/rppd.sym} 300 -450 0 0 {name=RB2 w=1e-6 l=60e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=15.5k}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l59 lab=vb}
C {devices/lab_pin.sym} 300 -420 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -450 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l61 lab=vb}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 -450 0 0 {name=RF w=1e-6 l=60e-6 model=rppd body=sub! spiceprefix=X b=0 m=1 value=15.5k}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l63 lab=vb}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l64 lab=vbf}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=MCB l=10e-6 w=10e-6 ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l66 lab=vbf}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l68 lab=VSS}
T {Differential common-gate Colpitts VCO (reference, lab 3). Tank at the gates (inductor3, CT at VDD), varactors AC-coupled (CCp/CCn) with their gates biased at vb = 2/3 VDD (RB1/RB2 divider, CB decoupling, RF + MOS cap MCB low-pass at vbf against the divider's thermal noise, RGp/RGn feeds) so the varactor oxide sees at most vb + swing, C1 g-s / C2 s-gnd divider, rppd degeneration to per-side mirror tails, rppd drain loads; OUTP/OUTN at the drains.} -600 -520 0 0 0.3 0.3 {}
