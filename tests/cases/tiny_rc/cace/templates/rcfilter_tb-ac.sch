v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {rcfilter.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 60 0 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 0 50 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -300 0 0 0 {name=V1 value="dc 0 ac 1"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} -300 30 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} -300 100 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.control
ac dec 200 1e6 1e10
let mag = abs(v(out))
meas ac f3db when mag = 0.7071
let tau_s = 1/(2*pi*f3db)
echo $&f3db $&tau_s > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
