# Lab 1: the tank of the lab-3 VCO. Limits come from spec/specification.yaml (spec_row, checked by the
# runner) or are derived from it; the derivation of each limit is in ../README.md ("Limits and why").
name: tank
description: Differential LC tank (kit inductor3, sg13_lv_nmos inversion-mode varactors, cap_cmim) of the 5.0 GHz VCO
PDK: ihp-sg13g2
cace_format: 5.2
authorship:
  designer: ubrio
  creation_date: 2026-12-16
  license: Apache 2.0
paths:
  root: ..
  schematic: xschem
pins:
  P: {description: tank port, positive side (inductor LA, varactor M1 gate), type: signal, direction: inout}
  N: {description: tank port, negative side (inductor LB, varactor M2 gate), type: signal, direction: inout}
  VTUNE: {description: tuning voltage on the varactors' source/drain, 0..1.2 V, type: signal, direction: input, Vmin: 0, Vmax: 1.2}
  VB: {description: DC level of the varactor gates (and the inductor centre tap); the benches drive it at vb_ratio*vdd, type: power, direction: inout}
  VSS: {description: ground (varactor bulk, inductor substrate), type: ground, direction: inout}
default_conditions:
  corner:
    display: Corner
    description: Corner set of spec/corners.yaml (process, temperature, supply)
    enumerate: [typ, ff, ss]
  vtune:
    display: Vtune
    description: Tuning voltage
    unit: V
    minimum: 0
    maximum: 1.2
    step: linear
    stepsize: 0.2
  vb_ratio:
    display: Tank DC level / vdd
    description: VB = vb_ratio*vdd, the DC level of the varactor gates in the lab-3 VCO (2/3 VDD, RB1/RB2 divider of vco.sch)
    unit: ""
    typical: 0.667
  vamp:
    display: Large-signal drive amplitude
    description: van der Pol amplitude parameter A of the tuning bench (differential peak ~ A sqrt(1 - G_tank/g)), near the lab-3 VCO's differential tank amplitude
    unit: V
    typical: 1.2
parameters:
  tuning:
    display: Tuning range of the tank alone
    description: oscillation frequency of the tank driven by an ideal van der Pol conductance at the VCO's amplitude, Vtune 0..1.2 V in 0.1 V steps, inside one deck; small-signal f_res (50 mV steps) reported beside it
    points: 4
    spec:
      f_low_hz:
        display: Lowest f (large signal)
        unit: Hz
        spec_row: f_low_hz
        maximum: {value: 5.0e9}
      f_high_hz:
        display: Highest f (large signal)
        unit: Hz
        spec_row: f_high_hz
        minimum: {value: 5.0e9}
      tuning_pct:
        display: Tuning range
        unit: "%"
        spec_row: tuning_range_pct
        minimum: {value: 10.0}
      ktank_hz_per_v:
        display: Peak |df/dVtune| (large signal)
        unit: Hz/V
        spec_row: kvco_peak_hz_per_v
        maximum: {value: 3.0e9}
      f_mid_hz:
        display: f at Vtune 0.6 V (large signal)
        unit: Hz
        typical: {value: any}
      amp_min_v:
        display: Differential amplitude (peak), lowest step
        unit: V
        typical: {value: any}
      amp_max_v:
        display: Differential amplitude (peak), highest step
        unit: V
        typical: {value: any}
      fss_low_hz:
        display: Lowest small-signal f_res
        unit: Hz
        typical: {value: any}
      fss_high_hz:
        display: Highest small-signal f_res
        unit: Hz
        typical: {value: any}
      kss_hz_per_v:
        display: Peak small-signal |df_res/dVtune|
        unit: Hz/V
        typical: {value: any}
      rp_min_ohm:
        display: Lowest Rp over Vtune (50 mV steps; lab 2's tank loss)
        unit: ohm
        typical: {value: any}
    tool:
      ngspice:
        template: tank_tb-tune.sch
        format: ascii
        suffix: .data
        variables: [f_low_hz, f_high_hz, tuning_pct, ktank_hz_per_v, f_mid_hz, amp_min_v, amp_max_v, fss_low_hz, fss_high_hz, kss_hz_per_v, rp_min_ohm]
    conditions:
      vtune:
        typical: 0.6   # unused by this bench (it sweeps Vtune itself): one run per corner
  tank_q:
    display: Tank Q and Rp
    description: Z_diff(f) around resonance at each Vtune step; Q from the -3 dB bandwidth and from the phase slope
    points: 4
    spec:
      q_bw:
        display: Tank Q (-3 dB bandwidth)
        unit: ""
        minimum: {value: 10.1}
      q_phase:
        display: Tank Q ((f0/2)|dphi/df|)
        unit: ""
        minimum: {value: 10.1}
      q_agree_pct:
        display: Q methods disagree by
        unit: "%"
        maximum: {value: 10.0}
      rp_ohm:
        display: Peak |Z| (Rp)
        unit: ohm
        minimum: {value: 1293.0}
      f_res_hz:
        display: f_res
        unit: Hz
        typical: {value: any}
    tool:
      ngspice:
        template: tank_tb-ac.sch
        format: ascii
        suffix: .data
        variables: [f_res_hz, rp_ohm, q_bw, q_phase, q_agree_pct, null, null, null, null, null, null, null, null, null, null, null, null]
  q_budget:
    display: Which element limits Q
    description: Inductor, varactor and MIM Q at f_res (other elements switched off between the same ideal sources); 1/Q = 1/QL + 1/QC checked against the measured tank Q
    points: 2
    spec:
      q_pred_err_pct:
        display: 1/Q=1/QL+1/QC vs measured Q
        unit: "%"
        maximum: {value: 10.0}
      ql:
        display: Inductor Q at f_res
        unit: ""
        typical: {value: any}
      qvar:
        display: Varactor Q at f_res
        unit: ""
        typical: {value: any}
      qcap:
        display: Capacitive branch Q (varactors + MIM)
        unit: ""
        typical: {value: any}
      q_pred:
        display: Predicted tank Q
        unit: ""
        typical: {value: any}
      share_l_pct:
        display: Inductor share of the tank loss
        unit: "%"
        typical: {value: any}
      limiter:
        display: Limiting element (1 L, 2 varactor, 3 MIM)
        unit: ""
        typical: {value: any}
      ctank_f:
        display: Tank capacitance at f_res
        unit: F
        typical: {value: any}
      ltank_h:
        display: Inductance at f_res
        unit: H
        typical: {value: any}
    tool:
      ngspice:
        template: tank_tb-ac.sch
        format: ascii
        suffix: .data
        variables: [null, null, null, null, null, ql, qvar, qmim, qcap, q_pred, q_pred_err_pct, share_l_pct, share_var_pct, share_mim_pct, limiter, ctank_f, ltank_h]
