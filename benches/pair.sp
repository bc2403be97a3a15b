pair: systematic input offset of the pair test cells, matched bench loads

* Each cell: ideal tail, equal ideal load resistors, ring to its own rail.
* Figure: vos_sys_uv, the largest |GA - GB| that nulls DA - DB over the four cells.
* Method: a three-point DC sweep of one differential source shared by all cells, open
* loop; the null is solved from the centre point and the central-difference slope. No
* feedback loop to converge, and exact to second order in a DC offset of microvolts.

.param vcm_p=0.25     $ PMOS pairs: the OTA's input common mode
.param vcm_n=0.9      $ NMOS pair: source (the tail's drain) 0.17 V or more, ss 1.14 V -40 C
.param vdrop_p=0.2    $ PMOS loads: drain at 0.2 V, as at the OTA's folding node; Vsd - Vdsat 0.12 V or more
.param vdrop_n=0.3    $ NMOS loads: drain 0.3 V below the supply; Vds - Vdsat 0.37 V or more
.param dvin=1m        $ half span of the differential sweep, small against Vdsat
.param it_abba=80u    $ tails at the OTA pair's current density, 5 uA/um a side
.param it_baab2=120u
.param it_ota=200u    $ the OTA's own tail
.param it_abab=120u
.csparam dvin={dvin}

* Tight tolerances: at the defaults the null moves by about 0.02 uV; here by under 1e-4 uV.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* Supply, as signoff substitutes it for the corner.
Vdd vdd 0 {vdd}
* Common modes: one for the PMOS pairs, one for the NMOS pair.
Vcmp cmp 0 {vcm_p}
Vcmn cmn 0 {vcm_n}
* Differential input GA - GB, one for all cells, swept in .control.
Vdiff vdiff 0 0

* pair_p_abba: PMOS, ring to VDD.
* Gates at the common mode plus and minus half the differential input.
Eabba_a ga_abba cmp vdiff 0 0.5
Eabba_b gb_abba cmp vdiff 0 -0.5
* Ideal tail, supply into S.
Iabba vdd s_abba {it_abba}
* Matched loads, drains to ground.
Rabba_a da_abba 0 {2*vdrop_p/it_abba}
Rabba_b db_abba 0 {2*vdrop_p/it_abba}
Xabba da_abba db_abba ga_abba gb_abba s_abba vdd pair_p_abba

* pair_p_baab2: PMOS, ring to VDD.
* Gates at the common mode plus and minus half the differential input.
Ebaab2_a ga_baab2 cmp vdiff 0 0.5
Ebaab2_b gb_baab2 cmp vdiff 0 -0.5
* Ideal tail, supply into S.
Ibaab2 vdd s_baab2 {it_baab2}
* Matched loads, drains to ground.
Rbaab2_a da_baab2 0 {2*vdrop_p/it_baab2}
Rbaab2_b db_baab2 0 {2*vdrop_p/it_baab2}
Xbaab2 da_baab2 db_baab2 ga_baab2 gb_baab2 s_baab2 vdd pair_p_baab2

* pair_p_ota: PMOS, ring to VDD.
* Gates at the common mode plus and minus half the differential input.
Eota_a ga_ota cmp vdiff 0 0.5
Eota_b gb_ota cmp vdiff 0 -0.5
* Ideal tail, supply into S, the OTA's 200 uA.
Iota vdd s_ota {it_ota}
* Matched loads, drains to ground.
Rota_a da_ota 0 {2*vdrop_p/it_ota}
Rota_b db_ota 0 {2*vdrop_p/it_ota}
Xota da_ota db_ota ga_ota gb_ota s_ota vdd pair_p_ota

* pair_n_abab: NMOS, ring to ground.
* Gates at the common mode plus and minus half the differential input.
Eabab_a ga_abab cmn vdiff 0 0.5
Eabab_b gb_abab cmn vdiff 0 -0.5
* Ideal tail, S to ground.
Iabab s_abab 0 {it_abab}
* Matched loads, drains to the supply.
Rabab_a vdd da_abab {2*vdrop_n/it_abab}
Rabab_b vdd db_abab {2*vdrop_n/it_abab}
Xabab da_abab db_abab ga_abab gb_abab s_abab 0 pair_n_abab

.control
set num_threads=1
dc Vdiff -$&dvin $&dvin $&dvin
let x = v(vdiff)
* Signed null GA - GB per cell, in uV; the figure is the worst magnitude. The gain is
* 0.97 V/V or more at every corner; a cell whose slope vanishes (or is nan) scores 1e6.
let vos_sys_uv = 0
foreach c abba baab2 ota abab
  let od = v(da_$c) - v(db_$c)
  let slope = (od[2] - od[0]) / (x[2] - x[0])
  let vos = 1e6
  if abs(slope) > 1e-3
    let vos = (x[1] - od[1] / slope) * 1e6
  end
  if abs(vos) > vos_sys_uv
    let vos_sys_uv = abs(vos)
  end
end
print vos_sys_uv
.endc
.end
