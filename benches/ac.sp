ac: open-loop differential gain, unity-gain frequency and phase margin of the OTA, 1 pF per output

.param cstand=0.2p      $ CMFB stand-in per output: Cc and Cr in phi2, Cc alone (0.1 pF) in phi1

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
* IREF from an ideal source, as the S/H's reference would feed it
Iref vdd iref 10u
Vcm vcm 0 0.545

* OTA
Xdut vdd 0 inp inn outp outn vcm vincm vbias_cm iref cmc ota

* COMMON-MODE LOOP
* CMC held at the SC loop's steady state through 1 Tohm; above 2 Hz only the capacitors act
Ecmc cmc_target 0 vol='(v(outp)+v(outn))/2 + v(vbias_cm) - v(vcm)'
Rcmc cmc_target cmc 1e12

* OPEN LOOP
* Each output feeds the opposite input at DC only, shifted by VINCM - VCM, so the differential output is
* nulled and the inputs sit at the OTA's own VINCM
Eshift_p shift_p outn vol='v(vincm) - v(vcm)'
Lhold_p shift_p inp 1e12
Eshift_n shift_n outp vol='v(vincm) - v(vcm)'
Lhold_n shift_n inn 1e12
* Differential stimulus through 1 F
Cdrive_p drive_p inp 1
Cdrive_n drive_n inn 1
Vdrive_p drive_p 0 dc 0 ac 0.5
Vdrive_n drive_n 0 dc 0 ac 0.5 180

* LOADS
Cload_p outp 0 1p
Cload_n outn 0 1p
Ccmfb_stand_in_p outp 0 {cstand}
Ccmfb_stand_in_n outn 0 {cstand}

.control
set num_threads=1
op

* Both CMFB phases frozen, phi2 first; the lower of each figure is printed. Results pass between the two
* runs as shell variables, since each AC run starts a plot of its own.
foreach phase 2 1
  if $phase = 2
    alterparam cstand = 0.2p
  else
    alterparam cstand = 0.1p
  end
  reset
  ac dec 40 1 1e11
  let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let mag = abs(a)
  let ph = 180 / pi * cph(a)
  let gdb = db(mag)
  meas ac gain_db find gdb at=1
  * A gain that never falls to 1 reads ugf = 0 and pm = 0; a phase that never reaches -135 deg reads 0 Hz
  let ugf = 0
  let pm = 0
  let pole = 0
  meas ac ugf_hz when mag=1 fall=1
  if ugf_hz > 0
    meas ac ph_ugf find ph when mag=1 fall=1
    let ugf = ugf_hz
    let pm = 180 + ph_ugf
  end
  meas ac f135_hz when ph=-135 fall=1
  if f135_hz > 0
    let pole = f135_hz
  end
  set gain_$phase = "$&gain_db"
  set ugf_$phase = "$&ugf"
  set pm_$phase = "$&pm"
  set pole_$phase = "$&pole"
end

let dc_gain_db = min($gain_2, $gain_1)
let ugf_mhz = min($ugf_2, $ugf_1) / 1e6
let pm_deg = min($pm_2, $pm_1)
let f135_mhz = min($pole_2, $pole_1) / 1e6
echo phi2: gain $gain_2 dB, ugf $ugf_2 Hz, pm $pm_2 deg, -135 deg at $pole_2 Hz
echo phi1: gain $gain_1 dB, ugf $ugf_1 Hz, pm $pm_1 deg, -135 deg at $pole_1 Hz
print dc_gain_db ugf_mhz pm_deg f135_mhz
.endc
.end
