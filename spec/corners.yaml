# The corner set, defined once. Every datasheet names a corner by key; ubrio.corners
# writes one run-time include file per corner (kit .lib sections, temperature, supply).
typ: {mos: mos_tt, cap: cap_typ, res: res_typ, temp: 27,  vdd: 1.20}
ff:  {mos: mos_ff, cap: cap_bcs, res: res_bcs, temp: -40, vdd: 1.26}
ss:  {mos: mos_ss, cap: cap_wcs, res: res_wcs, temp: 85,  vdd: 1.14}
# Monte Carlo: typical process with the kit's mismatch sections (one deck per seed).
mc:  {mos: mos_tt_mismatch, cap: cap_typ_mismatch, res: res_typ_mismatch, temp: 27, vdd: 1.20}
