mirror: current ratio error of the mirror test cells, each output drain held at its input's voltage

.param i_nsink=4.99u      $ the OTA's sink reference, 0.5 uA/um
.param i_ptail=27.5u      $ the OTA's tail, 220 uA, over 8
.param i_nnarrow=1.68u    $ 2 uA/um on 0.42 um fingers
.param i_nshort=20u       $ 5 uA/um at L 0.15 um

* SOURCES
Vdd vdd 0 {vdd}

* MIRROR_N_SINK
* Ideal reference current, through an ammeter into IN
Insink vdd feed_nsink {i_nsink}
Vnsink_in feed_nsink in_nsink 0
* Output drains held at V(IN), each through its ammeter
Ensink hold_nsink 0 in_nsink 0 1
Vnsink_a hold_nsink outa_nsink 0
Vnsink_b hold_nsink outb_nsink 0
Xnsink in_nsink outa_nsink outb_nsink 0 0 mirror_n_sink

* MIRROR_P_TAIL
* Ideal reference current, out of IN through an ammeter
Iptail feed_ptail 0 {i_ptail}
Vptail_in in_ptail feed_ptail 0
* Output drain held at V(IN) through its ammeter
Eptail hold_ptail 0 in_ptail 0 1
Vptail_out out_ptail hold_ptail 0
Xptail in_ptail out_ptail vdd vdd mirror_p_tail

* MIRROR_N_NARROW
* Ideal reference current, through an ammeter into IN
Innarrow vdd feed_nnarrow {i_nnarrow}
Vnnarrow_in feed_nnarrow in_nnarrow 0
* Output drain held at V(IN) through its ammeter
Ennarrow hold_nnarrow 0 in_nnarrow 0 1
Vnnarrow_out hold_nnarrow out_nnarrow 0
Xnnarrow in_nnarrow out_nnarrow 0 0 mirror_n_narrow

* MIRROR_N_SHORT
* Ideal reference current, through an ammeter into IN
Inshort vdd feed_nshort {i_nshort}
Vnshort_in feed_nshort in_nshort 0
* Output drains held at V(IN), each through its ammeter
Enshort hold_nshort 0 in_nshort 0 1
Vnshort_a hold_nshort outa_nshort 0
Vnshort_b hold_nshort outb_nshort 0
Xnshort in_nshort outa_nshort outb_nshort 0 0 mirror_n_short

.control
set num_threads=1
op

* Output against N times the input, signed, in %
* Every ammeter reads positive in the direction that its cell's current flows. An input under 1 nA leaves
* its outputs at 1e6 %.
let err_nsink_a_pct = 1e6
let err_nsink_b_pct = 1e6
let err_ptail_pct = 1e6
let err_nnarrow_pct = 1e6
let err_nshort_a_pct = 1e6
let err_nshort_b_pct = 1e6
if i(vnsink_in) gt 1n
  let err_nsink_a_pct = 100 * (i(vnsink_a) / (2 * i(vnsink_in)) - 1)
  let err_nsink_b_pct = 100 * (i(vnsink_b) / (2 * i(vnsink_in)) - 1)
end
if i(vptail_in) gt 1n
  let err_ptail_pct = 100 * (i(vptail_out) / (8 * i(vptail_in)) - 1)
end
if i(vnnarrow_in) gt 1n
  let err_nnarrow_pct = 100 * (i(vnnarrow_out) / (4 * i(vnnarrow_in)) - 1)
end
if i(vnshort_in) gt 1n
  let err_nshort_a_pct = 100 * (i(vnshort_a) / (2 * i(vnshort_in)) - 1)
  let err_nshort_b_pct = 100 * (i(vnshort_b) / (2 * i(vnshort_in)) - 1)
end

* Worst magnitude
* A figure that is nan, or 1e5 % or more, reads 1e6 %.
let ratio_err_pct = 0
foreach e err_nsink_a_pct err_nsink_b_pct err_ptail_pct err_nnarrow_pct err_nshort_a_pct err_nshort_b_pct
  if not (abs($e) lt 1e5)
    let $e = 1e6
  end
  print $e
  if abs($e) gt ratio_err_pct
    let ratio_err_pct = abs($e)
  end
end
print ratio_err_pct
.endc
.end
