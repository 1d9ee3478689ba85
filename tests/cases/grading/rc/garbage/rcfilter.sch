v {xschem version=3.4.5 file_version=1.2}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6
this is {not a schematic
