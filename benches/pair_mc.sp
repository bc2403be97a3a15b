pair_mc: input offset of the OTA-sized pair test cell under mismatch, matched bench loads

.param vcm=0.25         $ gates at the OTA's input common mode
.param vdrop=0.2        $ drains at 0.2 V as at the OTA's folding node
.param itail=200u       $ the OTA's own tail
.param dvin=1m          $ half span of each differential sweep
.csparam dvin={dvin}

* Tighten the tolerances. The last Newton step must come under 1 nV.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* SOURCES
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vdiff vdiff centre 0    $ swept about the centre
Vcentre centre 0 0      $ moved to each estimate of the null

* PAIR_P_OTA
* Gate sources
Ea ga cm vdiff 0 0.5
Eb gb cm vdiff 0 -0.5
* Ideal tail
Itail vdd s {itail}
* Matched loads
Ra da 0 {2*vdrop/itail}
Rb db 0 {2*vdrop/itail}
Xota da db ga gb s vdd pair_p_ota

.control
set num_threads=1

* Newton steps on DA - DB
* A mismatch offset of several mV is far outside the sweep about zero, so each step sweeps three points
* about the last estimate and moves to the null of its central-difference line.
let centre = 0
set found = 1
repeat 4
  alter vcentre dc = centre
  dc Vdiff -$&dvin $&dvin $&dvin
  let x = v(vdiff)
  let od = v(da) - v(db)
  let slope = (od[2] - od[0]) / (x[2] - x[0])
  if abs(slope) < 0.1
    set found = 0
    break
  end
  let estimate = x[1] - od[1] / slope
  let correction = estimate - x[1]
  let centre = estimate
end

* Offset GA - GB at the null in mV
* A vanished slope or a last step above 1 nV leaves the figure unprinted, so the run fails.
if $found = 1
  if abs(correction) < 1e-9
    let vos_mv = estimate * 1e3
    print vos_mv
  else
    echo "pair_mc: no null after four steps"
  end
else
  echo "pair_mc: the pair has no gain about the estimate"
end
.endc
.end
