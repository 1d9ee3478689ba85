# Lab 3 reference VCO: differential common-gate Colpitts (design notes)

Status: PROVISIONAL (sizes chosen; sized with a temporary series-R inductor, Q=12 assumed, because
`models/ubrio_inductor.lib` had not landed yet). Every number below is a simulation result on kit devices
unless marked "hand". To be re-run with the project inductor model.

## Topology
CMOS form of the common-base differential Colpitts of
`/work/shared/references/voinigescu2000_sige_hbt_vco_20_30ghz.txt` lines 19-33 (tank at the control
electrode, isolated from the output load; emitter/source degeneration for harmonics and up-converted noise).
Per side: sg13_lv_nmos in common gate, gate on the tank; tank = kit `inductor3` (centre tap to VDD, so the
gates sit at VDD) + inversion-mode MOS varactor (gate on tank, S=D on VTUNE) + the C1/C2 divider;
C1 gate-source and C2 source-ground (cap_cmim, Cgs and Csb/tail drain add to them); rppd degeneration
from each source to its own tail NMOS (mirror from IREF, diode-connected reference inside the block);
rppd drain loads to VDD, OUTP/OUTN taken at the drains (buffered from the tank by the device itself,
as in the reference, so the output load does not lower the tank Q).
One tail per side (not a shared tail) so that in the differential mode the source sees C2 and a
high-impedance current source, not a virtual ground through 2*Rdeg (which would load the divider).

## Sizes (provisional)
| element | size |
| --- | --- |
| core NMOS (x2) | sg13_lv_nmos w=2u l=0.13u ng=1 m=30 (60 um), rfmode=1 |
| varactor (x2) | sg13_lv_nmos w=2u l=0.3u ng=1 m=14, rfmode=1, S=D=VTUNE |
| C1 (x2) | cap_cmim 11x11 um (~185 fF) |
| C2 (x2) | cap_cmim 16x16 um (~390 fF) |
| Rdeg (x2) | rppd w=4u l=0.6u (~56 ohm) |
| Rload (x2) | rppd w=4u l=1.5u (~115 ohm) |
| mirror | ref w=4u l=0.3u m=2; tails w=4u l=0.3u m=18 each (ratio 9: IREF 200 uA -> 1.8 mA per side) |
| inductor | inductor3 w=6u s=2u d=150u nr_r=4 (hand, modified Wheeler: ~6.4 nH differential) |

## Hand analysis and small-signal checks (temporary inductor: 3.2 nH per half, Q=12 series R)
- Tank C per side at 5 GHz: 1/(w^2 Lhalf) = 317 fF (hand).
- Varactor (w=2u l=0.3u x14, Vgate=VDD, .ac at f0): 136-151 fF at Vtune=0, 39-42 fF at Vtune=1.2;
  Q 36 (Vtune 0), 15-27 (Vtune 0.6, the C-V transition), 54 (Vtune 1.2). Narrow fingers (ng=1, m=N)
  matter: the fixed rfmode gate resistance per instance otherwise dominates.
- Active half-circuit (C1/C2 divider + device, Y at the gate): C 168-209 fF, G -1.76..-2.11 mS.
- Q budget: inductor Q 10.8-12.9 (the assumed model) vs varactor Q 15-55: **the inductor limits the tank Q**,
  except in the varactor transition region where the two are comparable.
- Colpitts requirement: -Re(Y_act) = w^2 C1 C2 gm / (gm^2 + w^2 (C1+C2)^2) (hand) must exceed the tank loss
  G_tank. With gm = 13.7/15.2/16.6 mS (ss/typ/ff, Id 1.62/1.71/1.79 mA per device) the loop gain
  -G_act/G_tank at the small-signal resonance is:

| corner | Vtune 0 | Vtune 0.6 | Vtune 1.2 |
| --- | --- | --- | --- |
| typ | 1.84 | 1.82 | 2.90 |
| ff  | 1.93 | 1.93 | 3.24 |
| ss  | 1.70 | 1.65 | 2.53 |

  The loop gain is modest by construction: for a Colpitts the maximum is about Q/4 (at w*Ctank = gm/2, hand),
  so with Q~12 and 4 mA the margin is set by the inductor Q. It falls at low Vtune (lower f: G_act ~ w^2,
  series-R inductor loss ~ 1/w^2).
- Transient (kick 10 uA x 50 ps into one gate = ~1.6 mV, temporary inductor): oscillates at all corners and
  Vtune; f(Vtune=0)=4.70 GHz, f(1.2)=5.45 GHz at typ (range 14.8 %); diff Vpp at the drains 0.74-0.83 V;
  diff tank swing 2.1-2.6 Vpp; start-up 2.7-7.5 ns (ss Vtune 0: 7.5 ns).
- VDD current (mirror ratio 9 at IREF 200 uA, earlier ratio 9.5): 3.4-3.96 mA; ratio 9 chosen to keep ff below 4 mA.
- Leeson estimate (hand): tank Rp,diff ~ 2 kohm, diff amplitude ~1.05 V -> Ps ~ 0.28 mW; loaded Q ~ 9;
  L(1 MHz) = 10 log(2 F k T / Ps * (f0 / (2 Q df))^2) = -116 dBc/Hz + F; with F = 10 dB (guess for a Colpitts
  with a short conduction angle) -> -106 dBc/Hz vs limit -102 (4 dB margin, F is the unknown).
- Area (hand): inductor outer ~ 150 + 2(4x6 + 3x2) = 210 um, with ~15 um keep-out per side 240x240 um =
  0.058 mm2; capacitors ~0.002 mm2; devices/resistors/wiring ~0.01 mm2 -> ~0.07 mm2 vs 0.25 mm2.

## Known concern
The tank swing (2.1-2.6 Vpp differential, ~ +/-0.6 V around VDD per gate) puts up to ~1.8 V across the
varactor oxide at Vtune=0 and the core device's gate-drain; it exceeds the 1.2 V device's nominal rating.
The oscillator is current-limited, so only lower current (less loop gain) or a gate bias below VDD would cut it.

## Centre-frequency tolerance (our choice)
"Centre 5.0 GHz" is read as: 5.0 GHz lies inside [f(Vtune=0), f(Vtune=1.2)] at every corner (typ, ff, ss)
with at least 2 % margin on each side, and f_centre = (fmin+fmax)/2 within 5.0 GHz +/- 5 %.
Reason: a VCO in a PLL must reach the channel at every corner (that is what the tuning range is for, as
the reference argues, lines 17 and 41); the mid-point itself carries no meaning once the target is covered.
