op: DC point of the OTA: current, device margins, VINCM's window, replica ratios and the inner-node references

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
* IREF from an ideal source, as the S/H's reference would feed it
Iref vdd iref 10u
Vcm vcm 0 0.545

* OTA
Xdut vdd 0 inp inn outp outn vcm vincm vbias_cm iref cmc ota

* COMMON-MODE LOOP
* CMC held at the SC loop's steady state through 1 Tohm
Ecmc cmc_target 0 vol='(v(outp)+v(outn))/2 + v(vbias_cm) - v(vcm)'
Rcmc cmc_target cmc 1e12

* OPEN LOOP
* Each output feeds the opposite input at DC, shifted by VINCM - VCM
Eshift_p shift_p outn vol='v(vincm) - v(vcm)'
Lhold_p shift_p inp 1e12
Eshift_n shift_n outp vol='v(vincm) - v(vcm)'
Lhold_n shift_n inn 1e12

* LOADS
Cload_p outp 0 1p
Cload_n outn 0 1p

.control
set num_threads=1
op

* CURRENT
let i_total_ua = -i(vdd) * 1e6 + 10
let i_tail_ua = abs(@m.xdut.xm_tail.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let i_sink_ua = abs(@m.xdut.xm_sink_p.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let i_source_ua = abs(@m.xdut.xm_src_p.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let i_cascode_ua = abs(@m.xdut.xm_casc_n_p.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6

* MARGINS
* |Vds| over |Vdsat| + 50 mV of every device whose gate is not on its drain; diode-connected devices are
* printed in the log and left out of the figure
let margin_mv = 1e6
set margin_device = none
foreach dev tail in_p in_n src_p src_n casc_p_p casc_p_n p_sink_ref p_an_ref p_tail_cg p_cm_ref p_incm p_gn_p p_gn_n p_gn_b tail_ref in_ref incm_f cm_src cm_casc
  let m = (abs(@m.xdut.xm_{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm_{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.05) * 1e3
  echo margin $dev $&m mV
  if m < margin_mv
    let margin_mv = m
    set margin_device = $dev
  end
end
foreach dev casc_n_p casc_n_n sink_p sink_n feed n_incm n_gp_p n_gp_n n_gp_b sr_casc sink_ref tr_sink tr_cg cm_q cm_pull
  let m = (abs(@m.xdut.xm_{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm_{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]) - 0.05) * 1e3
  echo margin $dev $&m mV
  if m < margin_mv
    let margin_mv = m
    set margin_device = $dev
  end
end
foreach dev pref gp_p gp_n gp_b incm_d cm_pd
  let m = (abs(@m.xdut.xm_{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm_{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.05) * 1e3
  echo diode $dev $&m mV
end
foreach dev iref gn_p gn_n gn_b an_ref cm_nd
  let m = (abs(@m.xdut.xm_{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm_{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]) - 0.05) * 1e3
  echo diode $dev $&m mV
end
* gate capacitors, source and drain on one net
foreach dev cm_comp
  let m = abs(@m.xdut.xm_{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs]) * 1e3
  echo capacitor $dev at $&m mV
end
echo least margin: $margin_device

* INPUT WINDOW
* The tail and the pair at Vdsat + 50 mV are its edges
let vincm_v = v(vincm)
let top_mv = (abs(@m.xdut.xm_tail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm_tail.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.05) * 1e3
let bottom_mv = (abs(@m.xdut.xm_in_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm_in_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.05) * 1e3
let vincm_margin_mv = min(top_mv, bottom_mv)
echo window: $&top_mv mV to the top, $&bottom_mv mV to the bottom

* REPLICA RATIOS
* Each device's current a finger over its replica's, each instance's m being its finger count
let tail_ratio = (@m.xdut.xm_tail.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xm_tail.msky130_fd_pr__pfet_01v8_lvt[m]) / (@m.xdut.xm_tail_ref.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xm_tail_ref.msky130_fd_pr__pfet_01v8_lvt[m])
let sink_ratio = (@m.xdut.xm_sink_p.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xm_sink_p.msky130_fd_pr__nfet_01v8_lvt[m]) / (@m.xdut.xm_sink_ref.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xm_sink_ref.msky130_fd_pr__nfet_01v8_lvt[m])
let tail_sink_ratio = (@m.xdut.xm_tr_sink.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xm_tr_sink.msky130_fd_pr__nfet_01v8_lvt[m]) / (@m.xdut.xm_sink_ref.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xm_sink_ref.msky130_fd_pr__nfet_01v8_lvt[m])
let source_ratio = (@m.xdut.xm_src_p.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xm_src_p.msky130_fd_pr__pfet_01v8_lvt[m]) / (@m.xdut.xm_cm_src.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xm_cm_src.msky130_fd_pr__pfet_01v8_lvt[m])

* INNER NODES AND REFERENCES
* Bands of the headroom table at this point: the folding node between the sink's Vdsat + 50 mV and the low
* output less the NMOS cascode's, the sources' drains between the high output plus the PMOS cascode's and
* VDD less the source's, each output 0.25 V from VCM and 31.9 mV of common-mode error taken off both stacks.
* A figure above zero is the distance outside the band.
let vdsat_sink = abs(@m.xdut.xm_sink_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vdsat_casc_n = abs(@m.xdut.xm_casc_n_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vdsat_casc_p = abs(@m.xdut.xm_casc_p_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_source = abs(@m.xdut.xm_src_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let swing = 0.25
let cm_error = 0.0319
let fold_low = vdsat_sink + 0.05
let fold_high = v(vcm) - swing - cm_error - vdsat_casc_n - 0.05
let source_low = v(vcm) + swing + cm_error + vdsat_casc_p + 0.05
let source_high = v(vdd) - vdsat_source - 0.05
let ref_fold_v = v(xdut.fref)
let ref_source_v = v(xdut.ref_ap)
let ref_fold_out_mv = max(fold_low - ref_fold_v, ref_fold_v - fold_high) * 1e3
let ref_source_out_mv = max(source_low - ref_source_v, ref_source_v - source_high) * 1e3
let fold_out_mv = max(fold_low - v(xdut.foldp), v(xdut.foldp) - fold_high) * 1e3
let source_out_mv = max(source_low - v(xdut.srcp), v(xdut.srcp) - source_high) * 1e3
echo folding band $&fold_low to $&fold_high V, An reference $&ref_fold_v V, folding node $&v(xdut.foldp) V
echo source band $&source_low to $&source_high V, Ap reference $&ref_source_v V, source node $&v(xdut.srcp) V

* OUTPUT COMMON MODE AT THIS DC POINT
let dc_out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let ref_an_v = v(xdut.ref_an)

print i_total_ua i_tail_ua i_sink_ua i_source_ua i_cascode_ua margin_mv vincm_v vincm_margin_mv
print tail_ratio sink_ratio tail_sink_ratio source_ratio
print ref_fold_out_mv ref_source_out_mv fold_out_mv source_out_mv dc_out_cm_mv ref_an_v
.endc
.end
