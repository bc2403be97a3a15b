mirror_mc: output currents of mirror_n_sink under mismatch, each output drain held at V(IN)

.param i_nsink=4.99u      $ the OTA's sink reference, 0.5 uA/um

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

.control
set num_threads=1
op

* Output currents in uA
let iout_a_ua = i(vnsink_a) * 1e6
let iout_b_ua = i(vnsink_b) * 1e6
print iout_a_ua
print iout_b_ua
.endc
.end
