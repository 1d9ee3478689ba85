# Lab 4 datasheet: phase noise (Leeson with F from .noise) and loop jitter of the lab-3 VCO (block `vco`).
# Method, contract with the VCO schematic and scoring: labs/lab4_noise/README.md.
# The block is the lab-3 VCO: labs/lab4_noise/xschem/vco.sch/.sym are links to labs/lab3_vco/xschem (one block, one source).
name: vco
description: Phase noise at 1 MHz by Leeson (tank Q, measured swing, F from .noise at the static bias point), FoM, loop jitter
PDK: ihp-sg13g2
cace_format: 5.2
authorship:
  designer: ubrio
  creation_date: 2026-12-16
  license: Apache 2.0
paths:
  root: ..
  schematic: ../lab3_vco/xschem
  runs: runs
pins:
  VDD:   {description: supply, type: power, direction: inout, Vmin: 1.14, Vmax: 1.26}
  VSS:   {description: ground, type: ground, direction: inout}
  VTUNE: {description: tuning voltage 0..1.2 V, type: signal, direction: input}
  IREF:  {description: mirror reference current (bench source, 200 uA), type: signal, direction: input}
  OUTP:  {description: output, positive, type: signal, direction: output}
  OUTN:  {description: output, negative, type: signal, direction: output}
default_conditions:
  corner:
    display: Corner
    description: spec/corners.yaml (kit sections, temperature, supply)
    enumerate: [typ, ff, ss]
  vtune:
    display: Vtune
    unit: V
    typical: 0.6
  iref:
    display: Reference current
    unit: A
    typical: 200e-6
parameters:
  phase_noise:
    display: Leeson phase noise at 1 MHz offset
    description: >
      Transient with a 1 mA x 100 ps kick (as the lab-3 swing bench) gives f0, the settled
      differential tank amplitude and the mean supply power (6-10 ns); at the static bias point (DC operating point: no oscillation) .noise
      across the tank gives F = total tank noise / tank-loss part at f0, and .ac with a unit differential
      current gives the tank susceptance slope; G_tank = S_i,tank / 4kT (tank = the kit inductor and the MOS varactors, found in the block netlist); Q = w0 (dB/dw)/(2 G_tank);
      P_sig = A^2 G_tank / 2; Leeson at 1 MHz (ubrio.phasenoise.leeson_dbc_hz).
    points: 6
    spec:
      l_1mhz_dbc_hz:
        display: Phase noise at 1 MHz (Leeson)
        unit: dBc/Hz
        spec_row: phase_noise_dbc_hz
        maximum: {value: -102.0}
      noise_factor:
        display: Noise factor F (linear)
        unit: ""
        typical: {value: any}
      q_loaded:
        display: Tank Q at f0 (static bias)
        unit: ""
        typical: {value: any}
      rp_ohm:
        display: Tank loss resistance (differential)
        unit: ohm
        typical: {value: any}
      v_amp_v:
        display: Differential tank amplitude (peak)
        unit: V
        typical: {value: any}
      f0_hz:
        display: Oscillation frequency
        unit: Hz
        typical: {value: any}
      fom_db:
        display: FoM = L - 20log(f0/df) + 10log(P/1mW)
        unit: dB
        typical: {value: any}
      jitter_fl5mhz_s:
        display: Loop jitter, 1st-order loop fL = 5 MHz (eq. 9)
        unit: s
        typical: {value: any}
      jitter_2nd_s:
        display: Loop jitter, type-2 loop zeta 0.707 fn 5 MHz (eq. 11)
        unit: s
        typical: {value: any}
      p_dc_w:
        display: Supply power, oscillating (FoM)
        unit: W
        typical: {value: any}
      p_sig_w:
        display: Carrier power in the tank loss
        unit: W
        typical: {value: any}
    tool:
      ngspice:
        template: vco_tb-noise.sch
        format: ascii
        suffix: .data
        variables: [f0_hz, v_amp_v, p_dc_w]
        script: vco_noise_post.py
        script_variables: [noise_factor, q_loaded, rp_ohm, p_sig_w, l_1mhz_dbc_hz, fom_db, jitter_fl5mhz_s, jitter_2nd_s]
  phase_noise_tran:
    display: Transient-noise cross-check of Leeson (noise sources sized from .noise)
    description: >
      Stage 1 (bench vco_tb-trnoise): .noise across the tank at the static bias, dec 100 kHz-20 GHz, and f0.
      Stage 2 (vco_trnoise_post.py): one noise source per noisy two-terminal instance (varactor feeds and bias
      divider included), the rest of the tank lumped at the tank port, sized from .noise and .ac on the same
      grids; waveforms from numpy with explicit seeds (11, 12; tank alone 13, 14, 15, pooled) through one filesource, noise
      power +20 dB, 150 ns; accumulated jitter of the noisy run MINUS a noiseless twin (removes the bias
      network's settling drift), fit a + c tau + b tau^2 -> white-FM L(1 MHz). Rules (README section 4.5,
      restated from the measured decomposition and a 24-run scatter): tank alone within 1.9 +- (1.0 dB + 3 x 0.7 dB/sqrt(3)) of Leeson(F=1)
      (its large-signal ISF, measured), whole VCO within [0, +8] dB of Leeson widened by 3 sigma. Reported:
      the varactor-bias FM at 1 MHz (bias_fm.py), which neither Leeson nor a 150 ns transient contains. Judged
      against the spec row: Leeson + varactor-bias FM, summed as powers (README 4.4).
    points: 2
    spec:
      l_tran_dbc_hz:
        display: Phase noise at 1 MHz, transient noise (white-FM part, 150 ns)
        unit: dBc/Hz
        typical: {value: any}
      tran_minus_leeson_db:
        display: Transient minus Leeson
        unit: dB
        typical: {value: any}
      tran_check_error_db:
        display: "Whole VCO: distance outside [0, +8] dB over Leeson - 3 sigma"
        unit: dB
        maximum: {value: 0.0}
      tank_minus_leeson_db:
        display: Tank alone, transient minus Leeson(F=1)
        unit: dB
        typical: {value: any}
      tank_check_error_db:
        display: "Tank alone: abs(diff - 1.9 dB) - tolerance"
        unit: dB
        maximum: {value: 0.0}
      l_bias_fm_dbc_hz:
        display: "Varactor-bias FM at 1 MHz (K_VTUNE/n)^2 S(gates)/(2 df^2): not in Leeson"
        unit: dBc/Hz
        typical: {value: any}
      k_vtune_hz_v:
        display: Kvco at this Vtune (oscillating, +-20 mV)
        unit: Hz/V
        typical: {value: any}
      l_total_dbc_hz:
        display: "Phase noise at 1 MHz, Leeson + varactor-bias FM (powers summed): the spec row"
        unit: dBc/Hz
        spec_row: phase_noise_dbc_hz
        maximum: {value: -102.0}
      l_total_tran_dbc_hz:
        display: "Phase noise at 1 MHz, transient white-FM + varactor-bias FM (pessimistic reading)"
        unit: dBc/Hz
        typical: {value: any}
    tool:
      ngspice:
        template: vco_tb-trnoise.sch
        format: ascii
        suffix: .data
        variables: [f0_hz, v_amp_v]
        script: vco_trnoise_post.py
        script_variables: [l_tran_dbc_hz, tran_minus_leeson_db, tran_check_error_db, tank_minus_leeson_db, tank_check_error_db, l_bias_fm_dbc_hz, k_vtune_hz_v, l_total_dbc_hz, l_total_tran_dbc_hz]
  hand_in:
    display: Team hand-in (results.yaml in the block folder) scored against our measurement of their VCO
    description: >
      Same bench as phase_noise at typ; cace/scripts/score.py compares the team's f0, amplitude, Q, Rp, F,
      L(1 MHz), FoM with ours (tolerances in score.py and the README), checks their jitter against eq. (9)
      from their own L, and the -102 dBc/Hz limit on our number. Reference run: no results.yaml, our
      measurement is scored against itself (plumbing check only).
    points: 4
    conditions:
      corner:
        enumerate: [typ]
    spec:
      handin_points:
        display: Hand-in points earned (of 13)
        unit: ""
        typical: {value: any}
      handin_points_lost:
        display: Hand-in points lost
        unit: ""
        maximum: {value: 0}
    tool:
      ngspice:
        template: vco_tb-noise.sch
        format: ascii
        suffix: .data
        variables: [f0_hz, v_amp_v, p_dc_w]
        script: handin_post.py
        script_variables: [handin_points, handin_points_lost]
