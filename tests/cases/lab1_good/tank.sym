v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=P dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=N dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VB dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VTUNE dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -25 -10 0 0 0.2 0.2 {}
T {@name} -55 -80 0 0 0.2 0.2 {}
T {P} -55 -28 0 0 0.15 0.15 {}
T {N} -55 12 0 0 0.15 0.15 {}
T {VB} 5 -58 0 0 0.15 0.15 {}
T {VTUNE} 20 -8 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
