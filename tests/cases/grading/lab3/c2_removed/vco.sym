v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VTUNE dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IREF dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 -110 0 0 0.2 0.2 {}
T {VDD} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {VTUNE} -75 -27 0 0 0.15 0.15 {}
T {IREF} -75 13 0 0 0.15 0.15 {}
T {OUTP} 45 -27 0 0 0.15 0.15 {}
T {OUTN} 45 13 0 0 0.15 0.15 {}
