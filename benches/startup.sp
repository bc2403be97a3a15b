startup: VDD and IREF ramped from zero must bring every bias net to the DC point, within 1 mV

.param ramp=2u          $ s, VDD and IREF together

* SUPPLY AND REFERENCES
* The DC values give the operating point; the transient starts every node at zero and ramps the sources
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Iref vdd iref dc 10u pwl(0 0 {ramp} 10u)
Vcm vcm 0 0.545

* OTA
Xdut vdd 0 inp inn outp outn vcm vincm vbias_cm iref cmc ota

* LOOPS
* The outputs close the differential loop and set CMC directly, so the transient has no choke to charge
Ecmc cmc 0 vol='(v(outp)+v(outn))/2 + v(vbias_cm) - v(vcm)'
Eloop_p inp outn vol='v(vincm) - v(vcm)'
Eloop_n inn outp vol='v(vincm) - v(vcm)'
Cload_p outp 0 1p
Cload_n outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The DC point, then the ramp from zero; the bench's test compares the last time point with the DC point
op
wrdata startup_op.txt v(iref) v(xdut.vbp_ref) v(xdut.vbn_sink) v(xdut.vbp_tail) v(vincm) v(vbias_cm) v(xdut.ref_an) v(xdut.ref_ap) v(xdut.vgn_b) v(xdut.vgp_b) v(xdut.an_outp) v(xdut.an_outn) v(xdut.ap_outp) v(xdut.ap_outn) v(xdut.xcm) v(xdut.bcm) v(xdut.tv) v(xdut.fref) v(xdut.dref) v(xdut.tref)
tran 20n 30u uic
wrdata startup_tran.txt v(iref) v(xdut.vbp_ref) v(xdut.vbn_sink) v(xdut.vbp_tail) v(vincm) v(vbias_cm) v(xdut.ref_an) v(xdut.ref_ap) v(xdut.vgn_b) v(xdut.vgp_b) v(xdut.an_outp) v(xdut.an_outn) v(xdut.ap_outp) v(xdut.ap_outn) v(xdut.xcm) v(xdut.bcm) v(xdut.tv) v(xdut.fref) v(xdut.dref) v(xdut.tref)
.endc
.end
