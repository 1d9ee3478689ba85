* loop gain of the half circuit: -Re(Y_active)/Re(Y_tank) at the frequency where Im(Y_active+Y_tank)=0
* Sizes = labs/lab3_vco/xschem/vco.sch. Hand-analysis deck (ideal drives: not a bench).
* Run in a folder holding the ubrio .spiceinit and corners/ (ubrio.env.write_spiceinit, ubrio.corners.write_includes);
* change corners/typ.spice to ff/ss for the other corners.
.include corners/typ.spice
.include ubrio_inductor.lib
.param wm=30 nvar=17 lvar=0.3u c1w=11u c2w=17u mt=18 mr=2 vt=0
vdd vdd 0 {vdd}
vtune vtune 0 {vt}
iref vdd iref 200u
vap gp 0 dc {vdd} ac 0.5
van gn 0 dc {vdd} ac 0.5 180
XMp outp gp sp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m={wm} rfmode=1
XMn outn gn sn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m={wm} rfmode=1
XC1p gp sp cap_cmim w={c1w} l={c1w}
XC1n gn sn cap_cmim w={c1w} l={c1w}
XC2p sp 0 cap_cmim w={c2w} l={c2w}
XC2n sn 0 cap_cmim w={c2w} l={c2w}
XRdp sp tp sub! rppd w=4u l=0.6u b=0 m=1
XRdn sn tn sub! rppd w=4u l=0.6u b=0 m=1
XRlp vdd outp sub! rppd w=4u l=1.5u b=0 m=1
XRln vdd outn sub! rppd w=4u l=1.5u b=0 m=1
XMr iref iref 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m={mr}
XMtp tp iref 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m={mt}
XMtn tn iref 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m={mt}
vtp kp 0 dc {vdd} ac 0.5
vtn kn 0 dc {vdd} ac 0.5 180
XL kp vdd kn sub! inductor3 w=10u s=2u d=180u nr_r=4
* varactor branch: AC coupling cap, gate fed from vb = 2/3 VDD (RB1/RB2, CB) through RG
XRB1 vdd vb sub! rppd w=1u l=30u b=0 m=1
XRB2 vb 0 sub! rppd w=1u l=60u b=0 m=1
XCB vb 0 cap_cmim w=20u l=20u
XCCp kp vgp cap_cmim w=30u l=30u
XCCn kn vgn cap_cmim w=30u l=30u
XRGp vb vgp sub! rppd w=1u l=60u b=0 m=1
XRGn vb vgn sub! rppd w=1u l=60u b=0 m=1
XVp vtune vgp vtune 0 sg13_lv_nmos w=2u l={lvar} ng=1 m={nvar} rfmode=1
XVn vtune vgn vtune 0 sg13_lv_nmos w=2u l={lvar} ng=1 m={nvar} rfmode=1
* passive parts alone for the Q budget
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180
XL2 lp vdd ln sub! inductor3 w=10u s=2u d=180u nr_r=4
* varactor branch alone (coupling cap + bias feed + varactor) for its Q and C
vvp vp 0 dc {vdd} ac 1
XCC2 vp vq cap_cmim w=30u l=30u
XRG2 vb vq sub! rppd w=1u l=60u b=0 m=1
XV2 vtune vq vtune 0 sg13_lv_nmos w=2u l={lvar} ng=1 m={nvar} rfmode=1
.control
set width=200
op
let gm=@n.xmp.nsg13_lv_nmos[gm]
let id=@n.xmp.nsg13_lv_nmos[ids]
echo OP gm=$&gm id=$&id
foreach v 0 0.6 1.2
alterparam vt=$v
reset
ac lin 801 3e9 7e9
let ya=-i(vap)/0.5
let yt=-i(vtp)/0.5
let yi=imag(ya+yt)
meas ac f0 when yi=0 cross=1
let ga=real(ya)
let gt=real(yt)
let yl=-i(vlp)/0.5
let ql=imag(yl)/real(yl)*(-1)
let yv=-i(vvp)
let qv=imag(yv)/real(yv)
let cv=imag(yv)/(2*pi*frequency)
let cta=imag(ya)/(2*pi*frequency)
meas ac gaf find ga at=f0
meas ac gtf find gt at=f0
meas ac qlf find ql at=f0
meas ac qvf find qv at=f0
meas ac cvf find cv at=f0
meas ac caf find cta at=f0
let lg=-gaf/gtf
let gam=gaf*1e3
let gtm=gtf*1e3
let cvff=cvf*1e15
let caff=caf*1e15
echo LG vt=$v f0=$&f0 Gact_mS=$&gam Gtank_mS=$&gtm loopgain=$&lg Q_L=$&qlf Q_var=$&qvf C_var_fF=$&cvff C_act_fF=$&caff
end
.endc
.end
