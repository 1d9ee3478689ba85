# Lab 2 datasheet: negative resistance of the common-gate Colpitts half circuit (block `negres`).
# Reference figures and the reasoning behind every limit: labs/lab2_negres/README.md.
name: negres
description: Common-gate Colpitts half circuit, Re{Zin} at the tank port vs -gm/(w^2 C1 C2) and start-up margin vs tail current
PDK: ihp-sg13g2
cace_format: 5.2
authorship:
  designer: ubrio
  creation_date: 2026-12-16
  license: Apache 2.0
paths:
  root: ..
  schematic: xschem
  netlist: netlist
  runs: runs
pins:
  G:     {description: tank port (gate); DC bias from the tank centre tap, bench = vdd, type: signal, direction: inout}
  VDD:   {description: supply (drain load), type: power, direction: inout, Vmin: 1.14, Vmax: 1.26}
  IBIAS: {description: degeneration end where the tail current is sunk, type: signal, direction: inout, Imax: 3.0e-3}
  VSS:   {description: ground and bulk, type: ground, direction: inout}
  OUT:   {description: drain (buffered output), type: signal, direction: output}
default_conditions:
  corner:
    display: Corner
    description: spec/corners.yaml (kit sections, temperature, supply)
    enumerate: [typ, ff, ss]
  ibias:
    display: Tail current
    unit: A
    typical: 1.8e-3
  vg_ratio:
    display: Gate DC level / vdd
    description: DC level of the tank port (the VCO core gate = inductor centre tap), as a fraction of vdd
    unit: ""
    typical: 1.0
  # tank loss = lab 1's measured reference tank (the VCO's tank): lowest differential Rp over Vtune (50 mV steps)
  # and corners, figure rp_min_ohm of lab 1's `tuning`; labs/lab2_negres/README.md says where it comes from
  rp_tank:
    display: Tank differential Rp (lab 1)
    unit: ohm
    typical: 2170
parameters:
  zin_5ghz:
    display: Re{Zin} at 5 GHz against -gm/(w^2 C1 C2), nominal tail current
    description: .ac current into G; gm from a +-1 % tail step; C1eff/C2eff by .ac admittance (include Cgs, Csb)
    points: 4
    spec:
      re_zin:
        display: Re{Zin} at 5 GHz
        unit: ohm
        maximum: {value: -20}
      theory_ratio:
        display: Re{Zin} / (-gm/(w^2 C1eff C2eff))
        unit: ratio
        minimum: {value: 0.45}
        maximum: {value: 1.0}
      margin:
        display: start-up margin -Re{Zin}/R_tank at 1.8 mA
        unit: ratio
        minimum: {value: 2.0}
      gm:
        display: gm (tail step)
        unit: S
        typical: {value: any}
      c1_eff:
        display: C1 + Cgs at 5 GHz
        unit: F
        typical: {value: any}
      c2_eff:
        display: C2 + Csb at 5 GHz
        unit: F
        typical: {value: any}
      re_theory:
        display: -gm/(w^2 C1eff C2eff)
        unit: ohm
        typical: {value: any}
      r_tank:
        display: tank loss in series with the port, (2/Rp)|Zin|^2, at 5 GHz
        unit: ohm
        typical: {value: any}
    tool:
      ngspice:
        template: negres_tb-ac.sch
        format: ascii
        suffix: .data
        variables: [re_zin, im_zin, gm, c1_eff, c2_eff]
        script: negres_post.py
        script_variables: [re_theory, theory_ratio, margin, r_tank]
  margin_vs_ibias:
    display: Re{Zin} and start-up margin vs tail current
    description: the ac bench at each tail current (>= 7 points); reported here, judged through startup_current
    points: 0
    spec:
      re_zin:
        display: Re{Zin} at 5 GHz
        unit: ohm
        typical: {value: any}
      margin:
        display: start-up margin -Re{Zin}/R_tank
        unit: ratio
        typical: {value: any}
      gm:
        display: gm (tail step)
        unit: S
        typical: {value: any}
    conditions:
      ibias:
        display: Tail current
        unit: A
        enumerate: [2.0e-5, 5.0e-5, 1.0e-4, 2.0e-4, 3.0e-4, 5.0e-4, 1.0e-3, 1.8e-3, 2.5e-3, 3.0e-3]
    tool:
      ngspice:
        template: negres_tb-ac.sch
        format: ascii
        suffix: .data
        variables: [re_zin, im_zin, gm, c1_eff, c2_eff]
        script: negres_post.py
        script_variables: [re_theory, theory_ratio, margin, r_tank]
  startup_current:
    display: Tail current where start-up is lost (margin = 1)
    description: one deck per corner sweeps the tail over ibias_sweep; crossing by linear interpolation
    points: 5
    spec:
      i_startup:
        display: current at margin = 1
        unit: A
        maximum: {value: 0.5e-3}
      margin_max:
        display: largest margin in the sweep
        unit: ratio
        typical: {value: any}
    conditions:
      ibias_sweep:
        display: Tail currents swept inside the deck (A)
        typical: "2e-5 5e-5 1e-4 2e-4 3e-4 5e-4 1e-3 1.8e-3 2.5e-3 3e-3"
    tool:
      ngspice:
        template: negres_tb-sweep.sch
        format: ascii
        suffix: .data
        # one line: (tail current, Re Zin, Im Zin) for each of the 10 ibias_sweep points
        variables: [ib_01, rz_01, iz_01, ib_02, rz_02, iz_02, ib_03, rz_03, iz_03, ib_04, rz_04, iz_04, ib_05, rz_05, iz_05, ib_06, rz_06, iz_06, ib_07, rz_07, iz_07, ib_08, rz_08, iz_08, ib_09, rz_09, iz_09, ib_10, rz_10, iz_10]
        script: negres_startup.py
        script_variables: [i_startup, margin_max]
