# A tiny datasheet of our own for the runner's tests: an rppd + cap_cmim low-pass.
# Hand value: R = 1355 ohm (rppd w=1u l=5u), C = 151.6 fF (cmim 10x10 um) -> f3dB = 1/(2 pi R C) = 775 MHz (typ).
name: rcfilter
description: rppd-cmim low-pass used to test the runner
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
  IN: {description: input, type: signal, direction: input}
  OUT: {description: output, type: signal, direction: output}
  VSS: {description: ground, type: ground, direction: inout}
default_conditions:
  corner:
    display: Corner
    enumerate: [typ, ff, ss]
parameters:
  f3db:
    display: Cut-off frequency
    points: 2
    spec:
      f3db:
        display: -3 dB frequency
        unit: Hz
        minimum: {value: 600e6}
        maximum: {value: 1.0e9}
      tau_s:
        display: Time constant
        unit: s
        typical: {value: any}
    tool:
      ngspice:
        template: rcfilter_tb-ac.sch
        format: ascii
        suffix: .data
        variables: [f3db, tau_s]
