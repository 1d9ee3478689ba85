* Common-gate NMOS stage with rppd degeneration and rppd load, 1 mA (lab 4 method check).
* Nodes: vdd out (drain) s (source) g (gate) in (bottom of the degeneration = CG input).
* Sizes: load ~264 ohm, degeneration ~124 ohm (measured by .ac in the sizing run), NMOS 20u/0.13u.
VDD vdd 0 {vdd}
Vg g 0 0.78
Vin in 0 0 ac 1
XRD vdd out sub! rppd w=4u l=4u b=0
XM1 out g s 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XRS s in sub! rppd w=4u l=1.3u b=0
