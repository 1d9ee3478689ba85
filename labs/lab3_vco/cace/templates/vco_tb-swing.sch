v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_tb-swing: settled output swing. tran step 2 ps, stop 8 ns, kick 1 mA x 100 ps at 0.2 ns; over 5-8 ns: differential peak-to-peak of OUTP-OUTN, single-ended peak-to-peak of OUTP, f from 10 periods, mean VDD current, peak |V| across every thin oxide (varactor vgp/vgn to VTUNE, core Vgs/Vgd, tails; nodes named by the lab's naming contract). No oscillation (diff Vpp < 40 mV) -> no data line.} -700 -450 0 0 0.25 0.25 {}
C {vco.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l_vdd lab=vdd}
C {devices/lab_pin.sym} 0 100 0 0 {name=l_0 lab=0}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l_vt lab=vt}
C {devices/lab_pin.sym} -100 20 0 0 {name=l_iref lab=iref}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l_outp lab=outp}
C {devices/lab_pin.sym} 100 20 0 0 {name=l_outn lab=outn}
C {devices/vsource.sym} -500 250 0 0 {name=Vsup value="dc \{vdd\}"}
C {devices/lab_pin.sym} -500 220 0 0 {name=ls0p lab=vdd}
C {devices/lab_pin.sym} -500 280 0 0 {name=ls0m lab=0}
C {devices/vsource.sym} -400 250 0 0 {name=Vvt value="dc CACE\{vtune\}"}
C {devices/lab_pin.sym} -400 220 0 0 {name=ls1p lab=vt}
C {devices/lab_pin.sym} -400 280 0 0 {name=ls1m lab=0}
C {devices/isource.sym} -300 250 0 0 {name=Iref value="dc CACE\{iref\}"}
C {devices/lab_pin.sym} -300 220 0 0 {name=ls2p lab=0}
C {devices/lab_pin.sym} -300 280 0 0 {name=ls2m lab=iref}
C {devices/isource.sym} -200 250 0 0 {name=Ikick value="pulse(0 1m 0.2n 10p 10p 100p 1)"}
C {devices/lab_pin.sym} -200 220 0 0 {name=ls3p lab=0}
C {devices/lab_pin.sym} -200 280 0 0 {name=ls3m lab=x1.gp}
C {devices/code_shown.sym} -700 400 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{ubrio_build\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{ubrio_models\}/ubrio_inductor.lib
.control
tran 2p 8n 0 2p
let vd = v(outp) - v(outn)
meas tran swing_diff_vpp pp vd from=5n to=8n
meas tran swing_se_vpp pp v(outp) from=5n to=8n
meas tran iavg avg i(Vsup) from=5n to=8n
let idd_osc_a = -iavg
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=5n
meas tran tb when vd=0 rise=11 td=5n
let f_osc_hz = 10/(tb - ta)
* peak thin-oxide voltage over the same settled window: varactor gate (vgp/vgn) to S=D (VTUNE),
* core gate-source and gate-drain, tail gate-drain and gate-source (the mirror's diode sees only Vgs = V(iref))
let ox_vp = abs(v(x1.vgp) - v(vt))
let ox_vn = abs(v(x1.vgn) - v(vt))
let ox_gsp = abs(v(x1.gp) - v(x1.sp))
let ox_gsn = abs(v(x1.gn) - v(x1.sn))
let ox_gdp = abs(v(x1.gp) - v(outp))
let ox_gdn = abs(v(x1.gn) - v(outn))
let ox_tdp = abs(v(iref) - v(x1.tp))
let ox_tdn = abs(v(iref) - v(x1.tn))
let ox_tg = abs(v(iref))
meas tran m_vp max ox_vp from=5n to=8n
meas tran m_vn max ox_vn from=5n to=8n
meas tran m_gsp max ox_gsp from=5n to=8n
meas tran m_gsn max ox_gsn from=5n to=8n
meas tran m_gdp max ox_gdp from=5n to=8n
meas tran m_gdn max ox_gdn from=5n to=8n
meas tran m_tdp max ox_tdp from=5n to=8n
meas tran m_tdn max ox_tdn from=5n to=8n
meas tran m_tg max ox_tg from=5n to=8n
let ox_all = vector(9)
let ox_all[0] = m_vp
let ox_all[1] = m_vn
let ox_all[2] = m_gsp
let ox_all[3] = m_gsn
let ox_all[4] = m_gdp
let ox_all[5] = m_gdn
let ox_all[6] = m_tdp
let ox_all[7] = m_tdn
let ox_all[8] = m_tg
let peak_oxide_v = vecmax(ox_all)
echo OXIDE varactor=$&m_vp/$&m_vn core_gs=$&m_gsp/$&m_gsn core_gd=$&m_gdp/$&m_gdn tail_gd=$&m_tdp/$&m_tdn tail_gs=$&m_tg
echo RESULT diff_vpp=$&swing_diff_vpp se_vpp=$&swing_se_vpp f=$&f_osc_hz idd=$&idd_osc_a peak_oxide=$&peak_oxide_v
if swing_diff_vpp > 0.04
  if tb > ta
    if ta > 0
      echo $&swing_diff_vpp $&swing_se_vpp $&f_osc_hz $&idd_osc_a $&peak_oxide_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  end
end
.endc
"}
