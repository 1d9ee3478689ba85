# Lab 5: layout of the lab-3 VCO. Physical rows are measured by the layout flow (src/ubrio/layout/),
# post-layout rows re-run lab 3's benches (labs/lab3_vco/cace/vco.yaml, its limits) on the extracted
# netlist. `ubrio ref lab5` runs it (labs/lab5_layout/flow.py); not a CACE datasheet (no ngspice tool).
name: vco_layout
description: Layout of the lab-3 VCO (kit PCells, by script) - kit DRC/LVS, guard-ring rule, area, post-layout lab-3 benches
PDK: ihp-sg13g2
cace_format: 5.2
parameters:
  drc_errors:
    display: DRC
    points: 2
    spec:
      drc_errors:
        display: DRC markers, full kit deck --no_density
        unit: ""
        maximum: {value: 0}
    tool: {layout: drc_errors}
  lvs_match:
    display: LVS
    points: 2
    spec:
      lvs_match:
        display: LVS match (deep, strict ports; 1 = match)
        unit: ""
        minimum: {value: 1}
    tool: {layout: lvs_match}
  ring_ok:
    display: Guard ring rule
    points: 1
    spec:
      ring_ok:
        display: Guard-ring rule script (1 = pass)
        unit: ""
        minimum: {value: 1}
    tool: {layout: ring_ok}
  area_mm2:
    display: Area
    points: 1
    spec:
      area_mm2:
        display: Area, bounding box incl. inductor
        unit: mm2
        spec_row: area_mm2
        maximum: {value: 0.25}
    tool: {layout: area_mm2}
  # post-layout: lab 3's parameter, its own limits, on the extracted netlist
  # netlist: rc = full Magic RC extraction (vco_pex.spice); lumped = C only, fingers folded (vco_pex_c.spice).
  # The lab-3 rows run on the lumped netlist at typ/ff/ss; the RC netlist (wire R: mirror ratio, tank
  # series R) runs the start-up row at typ (one transient takes ~5-25 min on a loaded machine).
  post_current:
    display: Post-layout core current
    points: 1
    tool: {postlayout: {parameter: current, netlist: lumped}}
  post_startup:
    display: Post-layout start-up
    points: 1
    tool: {postlayout: {parameter: startup, netlist: lumped}}
  post_startup_rc:
    display: Post-layout start-up, full RC netlist (typ, Vtune 0.6 V)
    points: 1
    tool: {postlayout: {parameter: startup, netlist: rc, set: {corner: [typ], vtune: [0.6]}}}
  post_tuning:
    display: Post-layout tuning
    points: 2
    tool: {postlayout: {parameter: tuning, netlist: lumped}}
  post_swing:
    display: Post-layout swing
    points: 1
    tool: {postlayout: {parameter: swing, netlist: lumped}}
  post_h2:
    display: Post-layout H2
    points: 1
    tool: {postlayout: {parameter: h2, netlist: lumped}}
  post_mc:
    display: Post-layout H2 Monte Carlo, short form (5 seeds)
    points: 1
    tool: {postlayout: {parameter: mc, netlist: lumped, set: {seed: [1, 2, 3, 4, 5]}}}
