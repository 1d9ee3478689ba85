# The specification of the lab-3 VCO (and of every lab that checks against it): the single source of limits.
# brief: the brief's figure as written; limit: ours (min/max, SI units); reason: why it equals or differs from the brief.
# Signed at milestone 1 (issue 2). A limit changes only with a written engineering reason here and in docs/specification.md.
rows:
  supply_v:
    display: Supply voltage
    brief: "1.2 V"
    unit: V
    typical: 1.2
    reason: "Nominal 1.2 V; corners run at 1.14 V (ss) and 1.26 V (ff), +-5 %."
  core_current_a:
    display: Core current
    brief: "<= 4 mA"
    unit: A
    maximum: 4.0e-3
    reason: "Confirmed. Both halves and the tail mirror output; the mirror's reference branch is counted separately (bench-supplied IREF)."
  f_low_hz:
    display: Lowest tuned frequency (Vtune end giving the lowest f)
    brief: "centre 5.0 GHz"
    unit: Hz
    maximum: 5.0e9
    reason: "The brief's centre 5.0 GHz, read as: 5.0 GHz lies inside the tuning range at every corner, so a PLL can lock at 5.0 GHz over process, supply and temperature."
  f_high_hz:
    display: Highest tuned frequency
    brief: "centre 5.0 GHz"
    unit: Hz
    minimum: 5.0e9
    reason: "Second half of the 5.0 GHz row (see f_low_hz)."
  tuning_range_pct:
    display: Tuning range (fmax-fmin)/fcentre over Vtune 0..1.2 V
    brief: ">= 10 %"
    unit: "%"
    minimum: 10.0
    reason: "Confirmed; covers varactor and cap_cmim process spread (the reference paper's argument for > 10 %)."
  kvco_peak_hz_per_v:
    display: Peak Kvco
    brief: "(not in brief)"
    unit: Hz/V
    maximum: 3.0e9
    reason: "Added: the inversion-mode varactor's C-V is abrupt; the PLL loop gain scales with Kvco, so its peak is bounded (3 GHz/V = 60 % of f0 per volt)."
  swing_diff_vpp:
    display: Differential swing (peak-to-peak)
    brief: ">= 400 mVpp"
    unit: V
    minimum: 0.4
    reason: "Confirmed, measured differentially at the outputs OUTP-OUTN after settling."
  peak_oxide_v:
    display: Peak voltage across any thin gate oxide (varactor G-S/D, core G-S and G-D), during oscillation
    brief: "(not in brief)"
    unit: V
    maximum: 1.65
    reason: "Added for device reliability: the kit's process specification bounds the 1.2 V NMOS at VGS <= 1.65 V at 125 degC ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf, section 2.1 NMOS, 'VGS <= 1,65 V @ 125 C'). In this topology the largest oxide stress is the varactor at Vtune = 0 (tank DC level plus the tank amplitude), so the row is measured at the tank, not at the outputs."
  phase_noise_dbc_hz:
    display: Phase noise at 1 MHz offset
    brief: "<= -102 dBc/Hz at 1 MHz"
    unit: dBc/Hz
    maximum: -102.0
    reason: "Confirmed. Judged in lab 4 on the VCO's whole phase noise at 1 MHz: Leeson (F from .noise at the static bias point) plus the measured varactor-bias FM (K_VTUNE and the .noise of the varactor gates), summed as powers (labs/lab4_noise/README.md section 4.4); Leeson alone stays judged too."
  startup_s:
    display: Start-up time
    brief: "<= 20 ns"
    unit: s
    maximum: 20.0e-9
    reason: "Confirmed. Defined from the kick (a 10 uA, 100 ps current pulse into one tank node at t = 1 ns, noise-level) to 90 % of the settled differential envelope."
  h2_diff_dbc:
    display: Second harmonic, differential, over 40-run Monte Carlo
    brief: "<= -30 dBc differential, 40-run MC"
    unit: dBc
    maximum: -30.0
    reason: "Confirmed; worst of 40 mismatch samples (fixed, recorded seeds 1..40), coherent FFT."
  area_mm2:
    display: Layout area including the inductor
    brief: "<= 0.25 mm2 with inductor"
    unit: mm2
    maximum: 0.25
    reason: "Confirmed; bounding box of the whole block layout."
