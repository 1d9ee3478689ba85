v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=IBIAS dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -55 -60 0 0 0.2 0.2 {}
T {G} -55 -8 0 0 0.15 0.15 {}
T {VDD} 5 -38 0 0 0.15 0.15 {}
T {IBIAS} -45 25 0 0 0.15 0.15 {}
T {VSS} 10 25 0 0 0.15 0.15 {}
T {OUT} 30 -8 0 0 0.15 0.15 {}
