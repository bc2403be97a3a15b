# flat-fold OTA: design note

The OTA is a fully differential folded cascode for the flip-around S/H at 1.2 V. A PMOS input pair on a PMOS
tail folds into NMOS sinks. NMOS cascodes, later boosted by An, carry the signal to the outputs, and PMOS
cascodes, later boosted by Ap, stand on PMOS sources whose gates are the CMFB's control node CMC. The outputs are
the cascodes' drains. Every bias voltage is made inside from one reference current, IREF.

The schematic is `cells/ota/ota.sch` with its symbol `ota.sym`. `make netlist` writes `build/netlist/ota.spice`
in the symbols' simulation form, each device as the layout will draw it. A device has W per finger, nf = 1,
mult = m = its finger count, and the geometry of a finger whose strips are shared (ad = as = 0.145 W,
pd = ps = W + 0.29 um).
doc/netlist-form.md compares that form with extraction. Nothing ideal is inside the cell.

The boosters and the SC-CMFB are not drawn yet. Until then the cascode gates are biased by diode generators on
the nets that the boosters will drive (AP_OUTP, AP_OUTN, AN_OUTP, AN_OUTN), and the benches hold CMC.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| INP, INN | in | differential input, its common mode at VINCM |
| OUTP, OUTN | out | differential output, its common mode at VCM |
| VCM | in | the outputs' common mode, 0.545 V |
| VINCM | out | the inputs' common mode, to which the S/H's switches reset the inputs and the top plates of Cs |
| VBIAS_CM | out | the CMFB's reference level, a monitor that no bench drives |
| IREF | in | 10 uA into the pin |
| CMC | in | the CMFB's control node, left open in use and held by the small-signal benches |

The symbol keeps this order, and the CMFB's clock ports will follow CMC.

## Sizes

Every device is a row of the hand analysis' sizing table (doc/hand-analysis.md). Its block column marks the
rows drawn now as core, bias and gates. `tests/test_schematic.py` reads the netlist and the table and fails
where a device differs in type, finger width, L, finger count or strip geometry, where one is missing and where
the netlist holds one that the table lacks. The booster devices of the table (blocks Ap and An) come with the
boosters.

## Bias

IREF enters an NMOS diode of eight fingers at L 4 um. One finger of the mirrors carries IREF / 8, 1.25 uA, and
every bias branch is a whole number of such fingers. A PMOS master diode, fed by an NMOS copy of the input,
gives the PMOS outputs. The long L keeps each output within a few percent of its diode over the drain voltages
that it sees. The replicas below copy the devices they stand for finger by finger, so each ratio holds at every
corner whatever the absolute current.

- **Sinks.** The sink reference, ten sink fingers, stands under eight NMOS cascode fingers whose gate is on the
  internal cascode bias VGN_B, and the reference's gate is on the cascodes' drain. Its drain then sits where
  the core's folding nodes sit, so the sinks carry its current per finger at every point. It carries 15 uA,
  the 12.5 uA of its cascodes and the 2.5 uA of An's reference. Ten fingers are the least from eight, the count that
  its mismatch asks, whose current lies on whole mirror fingers.
- **Tail.** One tail finger over six pair fingers, the pair's gate on VINCM, is the tail replica. Its current
  flows into six sink fingers at the folding node's voltage, beside one NMOS common-gate device that carries
  the difference up to VBP_TAIL, where one mirror finger pulls 1.25 uA. VBP_TAIL is that node, so the loop
  sets the tail replica to six sink fingers less one mirror finger, 13.75 uA, at the tail's own Vsd. The tail
  gate's capacitance is the loop's one pole.
- **VINCM.** Six pair fingers at about 1% of the pair's density follow the tail's gate upwards, their body on
  their source, and one pair finger as a diode steps down from there to VINCM. The tail then sits about the
  difference of the two PMOS Vsg below VDD. The tail replica sees the same VINCM, so the tail's ratio holds
  wherever VINCM lies.
- **VBIAS_CM.** Ten source fingers under eight cascode fingers copy one output column at the core's source
  voltage. Their current is mirrored into a node that a 5 uA mirror output feeds, and that node drives an NMOS
  pull-down on a diode of four source fingers, whose gate is VBIAS_CM. The loop holds the replica at 8 uA,
  what ten source fingers carry without An's current. No PMOS can hold VBIAS_CM in saturation at fs 125 C,
  where the sources' Vsg is about 40 mV and their Vsd about 160 mV, so the loop acts through the pull-down.
  Its one high-impedance node carries a 2 pF gate capacitor. Without it the loop rang at tt 27 C.
- **Inner-node references.** An's reference REF_AN is a diode of one An common-gate finger standing on the
  sink reference's drain, the folding node's voltage plus that device's Vgs. Ap's reference REF_AP is the
  VBIAS_CM replica's inner node, the sources' drain voltage.
- **Cascode gates until the boosters.** Each cascode gate net has its own diode generator. The NMOS cascodes'
  are NMOS of 1 um / 0.5 um at 5 uA, the PMOS cascodes' PMOS of 1 um / 0.35 um at 2.5 uA. They put
  the folding nodes 0.10 to 0.15 V above VSS and the sources' drains 0.12 to 0.22 V below VDD.

A bias loop could hold a dead state. `tests/test_startup.py` ramps VDD and IREF together from zero over 2 us at
each corner of the specification and compares twenty bias nets after 30 us with the DC point. At commit 10abdf6
every net of every corner ended within 1 uV of it (`python3 -m pytest -q -s tests/test_startup.py`), against
the 1 mV that the check allows.

## Benches

Both run through signoff on the schematic netlist at the 30 points of the specification, the five model
sections at 1.14 and 1.26 V and at -40, 27 and 125 C. Each holds the small-signal DC point of the flat-fold
architecture. CMC is tied through 1 Tohm to the SC loop's steady state, each output feeds the opposite input
through 1 TH shifted by VINCM - VCM, so the inputs sit at the OTA's own VINCM, and 1 pF loads each output.

- `benches/ac.sp` adds the CMFB's planned capacitance on each output as a stand-in, 0.2 pF in phi2 and 0.1 pF
  in phi1, runs both and prints the lower dc_gain_db, ugf_mhz and pm_deg, and the frequency where the phase
  crosses -135 deg, f135_mhz, as a measure of the nondominant pole.
- `benches/op.sp` prints the current, the least margin over Vdsat + 50 mV of every device whose gate is not on
  its drain (the device named in the log), VINCM and its least margin to the edges of the pair's window, the
  replica ratios per finger, and the inner nodes and both references against the bands of the headroom table.
  A figure above zero is the distance outside the band. `tests/test_schematic.py` checks that the deck names
  every device of the netlist.

## Measured

From `signoff run -v signoff/ota.toml` at commit 09038d0, which ended in `SIGNOFF OPEN ota (not signed off): 1
passed; open: spec, faults`, after ota:spec:ugf/schematic joined signoff/pending. Each range is over the 30
points.

| figure | least | greatest | limit |
|---|---|---|---|
| dc_gain_db, unboosted | 35.00 at ff -40 C 1.14 V | 38.13 | 70 (row dc_gain) |
| ugf_mhz | 96.7 at fs 125 C 1.14 V | 145.5 | 100 (row ugf) |
| pm_deg | 68.47 at ss 125 C 1.26 V | 72.66 | 60 (row phase_margin) |
| f135_mhz | 235.6 at fs 125 C 1.14 V | 380.6 | |
| i_total_ua | 685.1 | 746.0 at fs 125 C 1.26 V | 600 (row current) |
| margin_mv | 10.46 at sf -40 C 1.14 V | | 0 |
| vincm_v | 0.132 at sf -40 C 1.14 V | 0.635 at fs 125 C 1.26 V | |
| vincm_margin_mv | 186.5 at ss -40 C 1.14 V | | 0 |
| tail_ratio | 1.000 | 1.002 | |
| sink_ratio | 0.9973 | 0.9997 | |
| tail_sink_ratio | 0.9826 | 0.9953 | |
| source_ratio | 1.056 at fs 125 C 1.26 V | 1.095 at sf -40 C 1.14 V | |
| fold_out_mv | -31.65 | 24.53 at ss 125 C 1.26 V | 0 |
| source_out_mv | -65.88 | 52.38 at fs 125 C 1.14 V | 0 |
| ref_fold_out_mv | -34.59 | 26.44 at ss 125 C 1.26 V | 0 |
| ref_source_out_mv | -69.89 | 63.17 at fs 125 C 1.14 V | 0 |
| dc_out_cm_mv | -7.67 at sf 125 C 1.14 V | -4.30 | |

The sizing of the analysis after the fifth review counts both references' mismatch in the headroom and so
runs the pair at 140 uA a side, where the earlier sizing ran 120 uA. The current rose from 638.4 to 746.0 uA.

- **ugf.** The unboosted ugf falls to 96.7 MHz at fs 125 C 1.14 V, where the analysis gives 121 MHz with the
  cascode gates held ideally. The stand-in generators hold the wider cascodes' gates through the same 10 to
  20 kohm as before (DR-67), and the gap grew from 13% to 20%. The boosters drive those gates next.
- **The sources' current.** Without An drawn, the sources carry An's 17.6 uA as well as Ib. The VBIAS_CM loop
  holds its replica at the current of the earlier sizing, so the source replica reads 1.056 to 1.095 and the
  output common mode sits 4.3 to 7.7 mV under VCM. The loop's current follows the sizing with the boosters.

The op bench also ran on the 30 mismatch samples at tt of output_cm_mismatch. It prints no clocked figure yet,
so the row is open, but the DC point shows what the references' mismatch does:

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| i_total_ua | 719.0 | 17.6 | 693.6 | 759.4 |
| margin_mv | 16.55 | 8.22 | -6.34 | 29.82 |
| tail_ratio | 0.988 | 0.039 | 0.905 | 1.055 |
| sink_ratio | 0.999 | 0.028 | 0.951 | 1.052 |
| source_ratio | 1.090 | 0.075 | 0.929 | 1.206 |
| dc_out_cm_mv | -6.94 | 5.47 | -15.61 | 3.04 |

With two sink-reference fingers (commit 28d466b) the same samples gave 5.7% of sink ratio sigma, 30.9 uA of
current sigma and 6.36 mV of output common-mode sigma. Ten fingers bring them to 2.8%, 17.6 uA and 5.47 mV. The
one-finger tail replica, 3.9% sigma, now moves the core most. The hand analysis gives 4.03 mV and 15.6 uA at tt
27 C from the sink reference and the tail replica alone.

## Against the hand analysis

This comparison is of the earlier sizing, Ip = 120 uA with two sink-reference fingers. At tt 27 C and at each
stack's worst point (ss 125 C for the NMOS stack, fs 125 C for the PMOS stack), all at 1.14 V, the analysis of
commit 10abdf6 against the schematic of `signoff run -v signoff/ota.toml` at commit 28d466b:

| figure | tt 27 C | ss 125 C | fs 125 C |
|---|---|---|---|
| tail current (uA) | 240.0 / 246.0 | 240.0 / 249.2 | 240.0 / 257.7 |
| sink current (uA) | 255.8 / 257.9 | 255.8 / 260.9 | 255.8 / 268.4 |
| NMOS cascode current without An (uA) | 135.8 / 134.9 | 135.8 / 136.4 | 135.8 / 139.6 |
| folding node (V) | 0.135 / 0.120 | 0.135 / 0.146 | 0.135 / 0.143 |
| sources' drains (V) | 0.983 / 0.991 | 0.983 / 0.963 | 0.983 / 0.926 |
| sink margin (mV) | 22 / 6.7 | 2 / 12.5 | 3 / 9.2 |
| source margin (mV) | 30 / 22.6 | 11 / 33.5 | 1 / 61.8 |
| VINCM (V) | 0.339 / 0.325 | 0.363 / 0.353 | 0.515 / 0.515 |
| open-loop ugf, unboosted (MHz) | 149 / 124.1 | 124 / 107.0 | 118 / 103.0 |
| folding pole against f135 (MHz) | 622 / 371 | 421 / 286 | 418 / 284 |
| unboosted gain at the DC point (dB) | 35.2 / 35.5 | 34.0 / 36.4 | 32.8 / 36.6 |
| phase margin, open loop (deg) | 77 / 73.3 | 74 / 71.1 | 74 / 72.0 |

Each pair is the analysis' figure, then the schematic's.

- **Currents.** The sinks and the tail follow IREF in whole mirror fingers of 1.25 uA. The sink reference
  carries 2.50 uA a finger where the analysis sizes 2.46 uA, and the tail replica 13.75 uA where it sizes
  13.33 uA, 1.6% and 3.1% over. The rest, up to 4.9% at fs 125 C, is the IREF mirrors' drift with their
  drain voltages and temperature.
- **Inner nodes and margins.** The stand-in generators set the folding node and the sources' drains, not
  references held by boosters. Each margin differs from the analysis' by what its node differs.
- **ugf and the nondominant pole.** With the cascode gates held ideally the same schematic gives 151, 131 and
  127 MHz, within 7% of the analysis, and f135 of 493, 385 and 376 MHz. The stand-in generators hold the gates
  through 10 to 20 kohm, and the gate capacitances couple the outputs into them, which costs 18 to 19% of ugf
  and 24 to 26% of f135. At tt 27 C f135 lies 21% below the folding pole even with ideal gates, but the pole
  that alone would leave the measured margin, 594 MHz, is within 5% of it. Those figures come from the ac
  bench with a 1 F capacitor on each gate net, a run outside the project's decks.
- **Unboosted gain.** At tt 27 C the schematic's sources' drains sit where the analysis puts them and the gain
  agrees within 0.3 dB. At 125 C the stand-ins give the sources 30 to 60 mV more Vsd, whose output
  resistance then rises, and the gain is 2.4 and 3.8 dB higher.
- **Phase margin.** Within 4 deg at every point above.

Three model corrections came out of this comparison, each in the analysis' code and its rebuilt document:

- The pair's signal current divides at the folding node between the NMOS cascode and the output conductance
  of the sink and the pair. The unboosted schematic at the fourth review's sizing passed 0.898 to 0.905 of it
  at the three points. The analysis now takes that share in ugf and settling, with An's gain of 1.4 or more at
  the hold loop's crossover in the boosted case. The sizing that settles in 18 ns then needs Ip = 120 uA in place of 110 uA,
  and the OTA 660 uA in place of 598 uA.
- The cascodes' body transconductance adds 17 to 19% to their gain, and at the DC point they see about
  0.45 V, beyond the old sweeps at 0.15 and 0.3 V. The sweeps now include 0.45 V and gmbs.
- The tail at 3 uA/um has a Vdsat above 0.15 V, so its 0.15 V sweep lies in triode and gave a Vdsat 50 mV
  high. The input window now reads the tail and the pair at 0.45 V, and VINCM is modelled as the follower
  makes it. The model's VINCM agrees with the schematic's within 16 mV at the points above.

## Open

- The current reads 746.0 uA at fs 125 C 1.26 V on the schematic without the boosters, and every point is over
  600 uA. The analysis after the fifth review totals 873 uA with the boosters' earlier rows and the
  references' 3-sigma shift, and its study of the boosters' inner nodes finds no booster that meets its rules
  at a current that fits.
- The ugf is 96.7 MHz at fs 125 C 1.14 V with the stand-in generators on the cascode gates.
- The gain is 35.0 to 38.1 dB unboosted. The boosters bring the rest.
- The unboosted schematic also fails settling, step_size, static_error and gain_fullscale.
- The inner nodes stand outside their bands at 125 C while the stand-in generators set them. The boosters
  hold them at REF_AN and REF_AP, which stand outside by up to 26.4 and 63.2 mV here.
- The VBIAS_CM loop's current is the earlier sizing's, so the output common mode sits up to 7.7 mV under VCM.
- Rows of the clocked steady state, settling, the windows and the layout stand on signoff/pending.
