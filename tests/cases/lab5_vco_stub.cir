** Lab-5 stub of the VCO block (CDL, as xschem writes with lvs_netlist=1).
** Stands in for labs/lab3_vco/xschem/vco.sch until that exists: same device kinds, plausible sizes.
** Differential common-gate Colpitts: core pair M1/M2 (gates on the VG bias node), C1 gate-source,
** C2 source-ground, rppd source degeneration to the mirror tail, inversion-mode varactors
** (gate on the tank, S=D on VTUNE), centre-tapped kit inductor (LC to VDD), NMOS tail mirror.
.subckt vco VDD VSS VTUNE IREF OUTP OUTN
*.iopin VDD
*.iopin VSS
*.ipin VTUNE
*.ipin IREF
*.opin OUTP
*.opin OUTN
MM1 OUTP VG SP VSS sg13_lv_nmos w=20u l=0.13u ng=10 m=1
MM2 OUTN VG SN VSS sg13_lv_nmos w=20u l=0.13u ng=10 m=1
MMV1 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=8
MMV2 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=8
MM3 IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
MM4 TAIL IREF VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8 m=1
CC1P VG SP cap_cmim w=20u l=20u m=1
CC1N VG SN cap_cmim w=20u l=20u m=1
CC2P SP VSS cap_cmim w=20u l=20u m=1
CC2N SN VSS cap_cmim w=20u l=20u m=1
RRSP SP TAIL 270 $SUB=VSS $[rppd] w=1u l=2u b=0 m=1
RRSN SN TAIL 270 $SUB=VSS $[rppd] w=1u l=2u b=0 m=1
RRG1 VDD VG 2.7k $SUB=VSS $[rppd] w=1u l=10u b=0 m=1
RRG2 VG VSS 2.7k $SUB=VSS $[rppd] w=1u l=10u b=0 m=1
LL1 OUTP VDD OUTN VSS inductor3 w=8u s=2.1u d=150u nr_r=2 m=1
.ends
.end
