v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tb-noise (DRAFT, not yet run: the VCO did not exist when written).
1) op at the static bias point (no oscillation in a DC solution): supply power.
2) .noise across the tank (nets gp/gn of vco.sch, the gates) at the static
   bias, written whole (ascii raw) for vco_noise_post.py, which splits tank loss from the rest.
3) .ac with a unit differential current into the tank: susceptance slope (tank C) for Q.
4) transient with a noise-level kick (10 uA x 100 ps at 1 ns, spec row startup_s): f0 and the
   settled differential tank amplitude over the last 10 ns of 60 ns.
The DUT line below follows vco.sym's pin order VDD VSS VTUNE IREF OUTP OUTN (check on arrival).} -620 -300 0 0 0.25 0.25 {}
C {devices/code_shown.sym} -620 0 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{ubrio_models\}/ubrio_inductor.lib
.include CACE\{DUT_path\}
x1 vdd 0 vt iref outp outn vco
Vdd vdd 0 dc \{vdd\}
Vt vt 0 dc CACE\{vtune\}
Iref vdd iref dc CACE\{iref\}
Rlp outp 0 1e9
Rln outn 0 1e9
Ikick x1.gp 0 dc 0 ac 0 pulse(0 10u 1n 10p 10p 100p 1)
Iac x1.gp x1.gn dc 0 ac 0
.control
set width=250
set noaskquit
op
let p_dc_w = -v(vdd)*i(Vdd)
setplot const
let p_dc_w = op1.p_dc_w
noise v(x1.gp, x1.gn) Ikick lin 201 4e9 6e9 1
setplot noise1
set filetype=ascii
write CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_noise.raw
alter Iac acmag=1
ac lin 201 4e9 6e9
let zd = v(x1.gp) - v(x1.gn)
let yr = real(1/zd)
let yi = imag(1/zd)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}_y.txt yr yi
tran 1p 60n
let vd = v(x1.gp) - v(x1.gn)
meas tran t_a when vd=0 rise=1 td=45n
meas tran t_b when vd=0 rise=11 td=45n
let f0_hz = 10/(t_b - t_a)
meas tran vd_max max vd from=50n to=60n
meas tran vd_min min vd from=50n to=60n
let v_amp_v = (vd_max - vd_min)/2
let p_dc_w = const.p_dc_w
echo $&f0_hz $&v_amp_v $&p_dc_w > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
