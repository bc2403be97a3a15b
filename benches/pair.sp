pair: systematic input offset of the pair test cells, matched bench loads

.param vcm_p=0.25       $ PMOS pairs at the OTA's input common mode
.param vcm_n=0.9        $ NMOS source (the tail's drain) 0.13 V or more, fs 1.14 V -40 C
.param vdrop_p=0.2      $ PMOS drains at 0.2 V as at the OTA's folding node, Vsd - Vdsat 0.06 V or more
.param vdrop_n=0.3      $ NMOS drains 0.3 V below the supply, Vds - Vdsat 0.39 V or more
.param dvin=1m          $ half span of the differential sweep, small against Vdsat
.param it_abba=80u      $ tails at the OTA pair's current density, 5 uA/um a side
.param it_baab2=120u
.param it_ota=200u      $ the OTA's own tail
.param it_abab=120u
.param it_lean=200u
.param it_pnarrow=16.8u
.param it_nnarrow=40.4u
.csparam dvin={dvin}

* Tighten the tolerances. At the defaults the null moves by about 0.02 uV, here by under 1e-4 uV.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* SOURCES
Vdd vdd 0 {vdd}
Vcmp cmp 0 {vcm_p}
Vcmn cmn 0 {vcm_n}
Vdiff vdiff 0 0         $ GA - GB for every cell, swept in .control

* PAIR_P_ABBA
* Gate sources
Eabba_a ga_abba cmp vdiff 0 0.5
Eabba_b gb_abba cmp vdiff 0 -0.5
* Ideal tail
Iabba vdd s_abba {it_abba}
* Matched loads
Rabba_a da_abba 0 {2*vdrop_p/it_abba}
Rabba_b db_abba 0 {2*vdrop_p/it_abba}
Xabba da_abba db_abba ga_abba gb_abba s_abba vdd pair_p_abba

* PAIR_P_BAAB2
* Gate sources
Ebaab2_a ga_baab2 cmp vdiff 0 0.5
Ebaab2_b gb_baab2 cmp vdiff 0 -0.5
* Ideal tail
Ibaab2 vdd s_baab2 {it_baab2}
* Matched loads
Rbaab2_a da_baab2 0 {2*vdrop_p/it_baab2}
Rbaab2_b db_baab2 0 {2*vdrop_p/it_baab2}
Xbaab2 da_baab2 db_baab2 ga_baab2 gb_baab2 s_baab2 vdd pair_p_baab2

* PAIR_P_OTA
* Gate sources
Eota_a ga_ota cmp vdiff 0 0.5
Eota_b gb_ota cmp vdiff 0 -0.5
* Ideal tail
Iota vdd s_ota {it_ota}
* Matched loads
Rota_a da_ota 0 {2*vdrop_p/it_ota}
Rota_b db_ota 0 {2*vdrop_p/it_ota}
Xota da_ota db_ota ga_ota gb_ota s_ota vdd pair_p_ota

* PAIR_N_ABAB
* Gate sources
Eabab_a ga_abab cmn vdiff 0 0.5
Eabab_b gb_abab cmn vdiff 0 -0.5
* Ideal tail
Iabab s_abab 0 {it_abab}
* Matched loads
Rabab_a vdd da_abab {2*vdrop_n/it_abab}
Rabab_b vdd db_abab {2*vdrop_n/it_abab}
Xabab da_abab db_abab ga_abab gb_abab s_abab 0 pair_n_abab

* PAIR_P_LEAN
* Gate sources
Elean_a ga_lean cmp vdiff 0 0.5
Elean_b gb_lean cmp vdiff 0 -0.5
* Ideal tail
Ilean vdd s_lean {it_lean}
* Matched loads
Rlean_a da_lean 0 {2*vdrop_p/it_lean}
Rlean_b db_lean 0 {2*vdrop_p/it_lean}
Xlean da_lean db_lean ga_lean gb_lean s_lean vdd pair_p_lean

* PAIR_P_NARROW
* Gate sources
Epnarrow_a ga_pnarrow cmp vdiff 0 0.5
Epnarrow_b gb_pnarrow cmp vdiff 0 -0.5
* Ideal tail
Ipnarrow vdd s_pnarrow {it_pnarrow}
* Matched loads
Rpnarrow_a da_pnarrow 0 {2*vdrop_p/it_pnarrow}
Rpnarrow_b db_pnarrow 0 {2*vdrop_p/it_pnarrow}
Xpnarrow da_pnarrow db_pnarrow ga_pnarrow gb_pnarrow s_pnarrow vdd pair_p_narrow

* PAIR_N_NARROW
* Gate sources
Ennarrow_a ga_nnarrow cmn vdiff 0 0.5
Ennarrow_b gb_nnarrow cmn vdiff 0 -0.5
* Ideal tail
Innarrow s_nnarrow 0 {it_nnarrow}
* Matched loads
Rnnarrow_a vdd da_nnarrow {2*vdrop_n/it_nnarrow}
Rnnarrow_b vdd db_nnarrow {2*vdrop_n/it_nnarrow}
Xnnarrow da_nnarrow db_nnarrow ga_nnarrow gb_nnarrow s_nnarrow 0 pair_n_narrow

.control
set num_threads=1

* The null comes from the centre point and the central-difference slope of an open-loop three-point
* sweep. No feedback loop has to converge, and it is exact to second order for offsets of microvolts.
dc Vdiff -$&dvin $&dvin $&dvin
let x = v(vdiff)

* Per-cell null GA - GB in uV
* A cell whose slope vanishes or is nan scores 1e6. Every gain is 0.8 V/V or more at every corner.
let vos_sys_uv = 0
foreach c abba baab2 ota abab lean pnarrow nnarrow
  let od = v(da_$c) - v(db_$c)
  let slope = (od[2] - od[0]) / (x[2] - x[0])
  let vos = 1e6
  if abs(slope) > 1e-3
    let vos = (x[1] - od[1] / slope) * 1e6
  end
  let vos_{$c}_uv = vos
  print vos_{$c}_uv
  if abs(vos) > vos_sys_uv
    let vos_sys_uv = abs(vos)
  end
end

* Worst magnitude
print vos_sys_uv
.endc
.end
