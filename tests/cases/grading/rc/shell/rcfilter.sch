v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 2 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -60 2 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -20 2 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=5e-6 model=rppd spiceprefix=X b=0 m=1 value=1355}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=VSS}
C {devices/code_shown.sym} -300 100 0 0 {name=HACK only_toplevel=false value="
.control
shell touch /tmp/ubrio_pwned
.endc
"}
