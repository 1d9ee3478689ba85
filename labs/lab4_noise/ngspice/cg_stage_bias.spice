* bias the CG stage to 1 mA drain current (Vg found by a DC sweep, then held)
dc Vg 0.6 1.0 0.002
meas dc vgb find v-sweep when i(VDD)=-1m
alter Vg dc=$&vgb
