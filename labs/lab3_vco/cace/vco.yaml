# Lab 3: the reference VCO. Limits with a spec_row come from spec/specification.yaml (checked by the runner);
# rows without one are reported figures. Design notes: docs/design_vco.md.
name: vco
description: Differential common-gate Colpitts VCO, 5.0 GHz, 1.2 V (kit inductor3, sg13_lv_nmos, MOS varactors, cap_cmim, rppd)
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
  VDD: {description: supply 1.2 V (also the inductor centre tap, i.e. the core gate bias; the varactor gates sit at an internal 2/3 VDD), type: power, direction: inout, Vmin: 1.14, Vmax: 1.26}
  VSS: {description: ground, type: ground, direction: inout}
  VTUNE: {description: tuning voltage on the varactors' source/drain, 0..1.2 V, type: signal, direction: input, Vmin: 0, Vmax: 1.2}
  IREF: {description: bias current input into the diode-connected mirror reference (200 uA nominal, mirror ratio 9 per side), type: signal, direction: input}
  OUTP: {description: output, drain of the positive-side common-gate device, type: signal, direction: output}
  OUTN: {description: output, drain of the negative-side common-gate device, type: signal, direction: output}
# Naming contract (benches probe these block-internal nodes by name): gp/gn = tank = core gates (start-up kick into x1.gp),
# sp/sn = core sources, tp/tn = tail drains, vgp/vgn = varactor gates (the oxide row reads them).
default_conditions:
  corner:
    display: Corner
    description: Corner set of spec/corners.yaml (process, temperature, supply)
    enumerate: [typ, ff, ss]
  vtune:
    display: Vtune
    unit: V
    typical: 0.6
  iref:
    display: IREF
    description: Bias current into IREF (from the bench)
    unit: A
    typical: 200e-6
parameters:
  current:
    display: Core current
    description: VDD current at the corner supply, DC operating point and mean while oscillating (IREF not counted)
    points: 1
    spec:
      idd_op_a:
        display: Core current (DC operating point)
        unit: A
        spec_row: core_current_a
        maximum: {value: 4.0e-3}
      idd_osc_a:
        display: Core current (mean while oscillating)
        unit: A
        maximum: {value: 4.0e-3}
      v_iref_v:
        display: IREF pin voltage
        unit: V
        typical: {value: any}
    tool:
      ngspice:
        template: vco_tb-current.sch
        format: ascii
        suffix: .data
        variables: [idd_op_a, idd_osc_a, v_iref_v]
  startup:
    display: Start-up time
    description: From a 10 uA x 100 ps kick into x1.gp at 1 ns to 90 % of the settled differential amplitude
    points: 2
    spec:
      startup_s:
        display: Start-up time
        unit: s
        spec_row: startup_s
        maximum: {value: 20.0e-9}
      amp_v:
        display: Settled differential amplitude (half Vpp)
        unit: V
        typical: {value: any}
    tool:
      ngspice:
        template: vco_tb-startup.sch
        format: ascii
        suffix: .data
        variables: [startup_s, amp_v]
    conditions:
      vtune:
        enumerate: [0, 0.6, 1.2]
  tuning:
    display: Tuning
    description: f vs Vtune 0..1.2 V (13 points, one deck per corner)
    points: 3
    spec:
      f_vt0_hz:
        display: f at Vtune 0
        unit: Hz
        typical: {value: any}
      f_vt1p2_hz:
        display: f at Vtune 1.2 V
        unit: Hz
        typical: {value: any}
      f_low_hz:
        display: Lowest f
        unit: Hz
        spec_row: f_low_hz
        maximum: {value: 5.0e9}
      f_high_hz:
        display: Highest f
        unit: Hz
        spec_row: f_high_hz
        minimum: {value: 5.0e9}
      f_centre_hz:
        display: Centre (fmax+fmin)/2
        unit: Hz
        typical: {value: any}
      tuning_pct:
        display: Tuning range
        unit: "%"
        spec_row: tuning_range_pct
        minimum: {value: 10.0}
      kvco_hz_per_v:
        display: Peak Kvco
        unit: Hz/V
        spec_row: kvco_peak_hz_per_v
        maximum: {value: 3.0e9}
    tool:
      ngspice:
        template: vco_tb-tuning.sch
        format: ascii
        suffix: .data
        variables: [f_vt0_hz, f_vt1p2_hz, f_low_hz, f_high_hz, f_centre_hz, tuning_pct, kvco_hz_per_v]
  swing:
    display: Output swing
    description: Settled differential and single-ended peak-to-peak at OUTP/OUTN, and the peak voltage across every thin gate oxide (5-8 ns window)
    points: 2
    spec:
      swing_diff_vpp:
        display: Differential swing
        unit: V
        spec_row: swing_diff_vpp
        minimum: {value: 0.4}
      swing_se_vpp:
        display: Single-ended swing (OUTP)
        unit: V
        typical: {value: any}
      f_osc_hz:
        display: Frequency
        unit: Hz
        typical: {value: any}
      idd_osc_a:
        display: Mean VDD current
        unit: A
        typical: {value: any}
      peak_oxide_v:
        display: Peak thin-oxide voltage (varactor G to S=D, core Vgs/Vgd, tails)
        unit: V
        spec_row: peak_oxide_v
        maximum: {value: 1.65}
    tool:
      ngspice:
        template: vco_tb-swing.sch
        format: ascii
        suffix: .data
        variables: [swing_diff_vpp, swing_se_vpp, f_osc_hz, idd_osc_a, peak_oxide_v]
    conditions:
      vtune:
        enumerate: [0, 0.6, 1.2]
  swing_vs_iref:
    display: Swing vs IREF
    description: Differential output swing as IREF is stepped (amplitude control by the mirror), Vtune 0.6 V
    points: 0
    spec:
      swing_diff_vpp:
        display: Differential swing
        unit: V
        typical: {value: any}
      idd_osc_a:
        display: Mean VDD current
        unit: A
        typical: {value: any}
    tool:
      ngspice:
        template: vco_tb-swing.sch
        format: ascii
        suffix: .data
        variables: [swing_diff_vpp, null, null, idd_osc_a, null]
    conditions:
      corner:
        enumerate: [typ]
      iref:
        enumerate: [100e-6, 150e-6, 200e-6, 250e-6]
  h2:
    display: Second harmonic
    description: Coherent FFT over 20 periods of the settled outputs; single-ended and differential H2
    points: 2
    spec:
      h2_diff_dbc:
        display: H2, differential
        unit: dBc
        maximum: {value: -30.0}
      h2_se_dbc:
        display: H2, single-ended (OUTP)
        unit: dBc
        typical: {value: any}
      f_osc_hz:
        display: Frequency
        unit: Hz
        typical: {value: any}
      h3_diff_dbc:
        display: H3, differential
        unit: dBc
        typical: {value: any}
    tool:
      ngspice:
        template: vco_tb-h2.sch
        format: ascii
        suffix: .data
        variables: [h2_diff_dbc, h2_se_dbc, f_osc_hz, null, h3_diff_dbc]
  mc:
    display: Monte Carlo (mismatch, 40 seeds)
    description: The coherent-FFT bench at the mc corner (mos/cap/res typ with mismatch), seeds 1..40, Vtune 0.6 V
    points: 3
    spec:
      h2_diff_dbc:
        display: H2, differential (each seed)
        unit: dBc
        spec_row: h2_diff_dbc
        maximum: {value: -30.0}
      f_osc_hz:
        display: Frequency (each seed)
        unit: Hz
        typical: {value: any}
      swing_diff_vpp:
        display: Differential swing (each seed)
        unit: V
        minimum: {value: 0.4}
      h2_se_dbc:
        display: H2, single-ended (each seed)
        unit: dBc
        typical: {value: any}
    tool:
      ngspice:
        template: vco_tb-h2.sch
        format: ascii
        suffix: .data
        variables: [h2_diff_dbc, h2_se_dbc, f_osc_hz, swing_diff_vpp, null]
    conditions:
      corner:
        enumerate: [mc]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
