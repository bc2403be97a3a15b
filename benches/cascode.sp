cascode: output resistance of each cascode test stack over that of its lower device alone, at the OTA's rest point

.param vcm=0.545          $ drains at the OTA's output common mode
.param vfold=0.135        $ NMOS middle nodes at the folding node, An's reference
.param vsource=0.983      $ PMOS middle nodes at the sources' drains, Ap's reference
.param i_nfold=58.62u     $ folding sink, a quarter of Ip + Ib + I_an in a quarter of the OTA's
.param i_fold_in=29.62u   $ a quarter of the input pair's and An's current into each folding node
.param i_psrc=29u         $ PMOS source and cascode, a quarter of Ib
.param i_single=19.96u    $ single stacks at the sink's density, 0.5 uA/um
.param vgl_n=0.5          $ first guesses of the gate search
.param vgu_n=0.65
.param vgl_p=0.6
.param vgu_p=0.6
.param vgu_nvt=0.3
.csparam vfold={vfold}
.csparam vsource={vsource}
.csparam i_nfold={i_nfold}
.csparam i_psrc={i_psrc}
.csparam i_single={i_single}

* Every gate is a bench source, which the control block moves until each lower device carries its current and
* each middle node sits at its voltage. The gates are then at AC ground, so every stack shows its plain,
* unboosted output resistance. In each cell's second instance, which gives the lower devices alone, every
* upper device has its drain on the middle node and so carries nothing; a gate on the rail would not cut off
* the nvt upper, which conducts at Vgs = 0.

* SOURCES
Vdd vdd 0 {vdd}

* CASCODE_N_FOLD
* Gates
Vgl_nfold gl_nfold 0 {vgl_n}
Vgu_nfold_a gu_nfold_a 0 {vgu_n}
Vgu_nfold_b gu_nfold_b 0 {vgu_n}
* Drains held at VCM, each the AC test voltage of its stack
Vdrain_nfold_a d_nfold_a 0 {vcm} ac 1
Vdrain_nfold_b d_nfold_b 0 {vcm} ac 1
* The input pair's and An's current, which the sink carries beside the cascode's
Ifold_nfold_a 0 m_nfold_a {i_fold_in}
Ifold_nfold_b 0 m_nfold_b {i_fold_in}
Xnfold 0 gl_nfold gu_nfold_a gu_nfold_b m_nfold_a m_nfold_b d_nfold_a d_nfold_b 0 cascode_n_fold
* Lower devices alone: middle nodes held at vfold, each the AC test voltage of its lower device
Vmiddle_nfold_a l_nfold_a 0 {vfold} ac 1
Vmiddle_nfold_b l_nfold_b 0 {vfold} ac 1
Xnfold_lower 0 gl_nfold 0 0 l_nfold_a l_nfold_b l_nfold_a l_nfold_b 0 cascode_n_fold

* CASCODE_P_SRC
* Gates
Vgl_psrc gl_psrc 0 {vgl_p}
Vgu_psrc_a gu_psrc_a 0 {vgu_p}
Vgu_psrc_b gu_psrc_b 0 {vgu_p}
* Drains held at VCM, each the AC test voltage of its stack
Vdrain_psrc_a d_psrc_a 0 {vcm} ac 1
Vdrain_psrc_b d_psrc_b 0 {vcm} ac 1
Xpsrc vdd gl_psrc gu_psrc_a gu_psrc_b m_psrc_a m_psrc_b d_psrc_a d_psrc_b vdd cascode_p_src
* Lower devices alone: middle nodes held at vsource, each the AC test voltage of its lower device
Vmiddle_psrc_a l_psrc_a 0 {vsource} ac 1
Vmiddle_psrc_b l_psrc_b 0 {vsource} ac 1
Xpsrc_lower vdd gl_psrc vdd vdd l_psrc_a l_psrc_b l_psrc_a l_psrc_b vdd cascode_p_src

* CASCODE_N_STACK
* Gates
Vgl_nstack gl_nstack 0 {vgl_n}
Vgu_nstack gu_nstack 0 {vgu_n}
* Drain held at VCM, the AC test voltage of the stack
Vdrain_nstack d_nstack 0 {vcm} ac 1
Xnstack 0 gl_nstack gu_nstack m_nstack d_nstack 0 cascode_n_stack
* Lower device alone: middle node held at vfold, the AC test voltage of the lower device
Vmiddle_nstack l_nstack 0 {vfold} ac 1
Xnstack_lower 0 gl_nstack 0 l_nstack l_nstack 0 cascode_n_stack
* A copy whose middle node alone is driven, by a test current, for the node's capacitance
Vnode_nstack e_nstack 0 {vcm}
Itest_nstack 0 c_nstack dc 0 ac 1
Xnstack_node 0 gl_nstack gu_nstack c_nstack e_nstack 0 cascode_n_stack

* CASCODE_N_SPLIT
* Gates
Vgl_nsplit gl_nsplit 0 {vgl_n}
Vgu_nsplit gu_nsplit 0 {vgu_n}
* Drain held at VCM, the AC test voltage of the stack
Vdrain_nsplit d_nsplit 0 {vcm} ac 1
Xnsplit 0 gl_nsplit gu_nsplit m_nsplit d_nsplit 0 cascode_n_split
* Lower device alone: middle node held at vfold, the AC test voltage of the lower device
Vmiddle_nsplit l_nsplit 0 {vfold} ac 1
Xnsplit_lower 0 gl_nsplit 0 l_nsplit l_nsplit 0 cascode_n_split
* A copy whose middle node alone is driven, by a test current, for the node's capacitance
Vnode_nsplit e_nsplit 0 {vcm}
Itest_nsplit 0 c_nsplit dc 0 ac 1
Xnsplit_node 0 gl_nsplit gu_nsplit c_nsplit e_nsplit 0 cascode_n_split

* CASCODE_NVT_SPLIT
* Gates
Vgl_nvt gl_nvt 0 {vgl_n}
Vgu_nvt gu_nvt 0 {vgu_nvt}
* Drain held at VCM, the AC test voltage of the stack
Vdrain_nvt d_nvt 0 {vcm} ac 1
Xnvt 0 gl_nvt gu_nvt m_nvt d_nvt 0 cascode_nvt_split
* Lower device alone: middle node held at vfold, the AC test voltage of the lower device
Vmiddle_nvt l_nvt 0 {vfold} ac 1
Xnvt_lower 0 gl_nvt 0 l_nvt l_nvt 0 cascode_nvt_split
* A copy whose middle node alone is driven, by a test current, for the node's capacitance
Vnode_nvt e_nvt 0 {vcm}
Itest_nvt 0 c_nvt dc 0 ac 1
Xnvt_node 0 gl_nvt gu_nvt c_nvt e_nvt 0 cascode_nvt_split

.control
set num_threads=1

* GATE SEARCH
* Each op leaves its results in a plot of its own, so the search keeps its state in the constants plot. Every
* gate moves by a secant step, at most 0.1 V, until every middle node is within 0.05 mV of its voltage and every
* lower device within 0.01% of its current, or for 16 steps at most. An upper gate moves its middle node about
* one for one; a lower gate's slope starts at 10 /V of its current, with the sign of its polarity. Each step
* resets the circuit before it moves the gates: after a reset an op of these extracted cells takes a third of
* the time.
setplot const
foreach s nfold_a nfold_b nstack nsplit nvt
  let pol_{$s} = 1
  let target_{$s} = vfold
end
foreach s psrc_a psrc_b
  let pol_{$s} = -1
  let target_{$s} = vsource
end
let pol_nfold = 1
let pol_psrc = -1
let pol_nstack = 1
let pol_nsplit = 1
let pol_nvt = 1
let itarget_nfold = i_nfold
let itarget_psrc = i_psrc
let itarget_nstack = i_single
let itarget_nsplit = i_single
let itarget_nvt = i_single
foreach s nfold_a nfold_b psrc_a psrc_b nstack nsplit nvt
  let gu_{$s} = @vgu_{$s}[dc]
  let gu_prev_{$s} = gu_{$s}
  let vm_prev_{$s} = 0
  let su_{$s} = 1
end
foreach c nfold psrc nstack nsplit nvt
  let gl_{$c} = @vgl_{$c}[dc]
  let gl_prev_{$c} = gl_{$c}
  let ic_prev_{$c} = 0
  let sl_{$c} = 10 * pol_{$c} * itarget_{$c}
end
let found = 0
let step = 0
while step < 16
  op
  foreach s nfold_a nfold_b psrc_a psrc_b nstack nsplit nvt
    let vm_{$s} = v(m_{$s})
    let il_{$s} = -const.pol_{$s} * i(vmiddle_{$s})
  end
  let ic_nfold = (il_nfold_a + il_nfold_b) / 2
  let ic_psrc = (il_psrc_a + il_psrc_b) / 2
  let ic_nstack = il_nstack
  let ic_nsplit = il_nsplit
  let ic_nvt = il_nvt
  set run = $curplot
  setplot const

  * converged
  let off = 0
  foreach s nfold_a nfold_b psrc_a psrc_b nstack nsplit nvt
    let off = off + (abs({$run}.vm_{$s} - target_{$s}) gt 0.05e-3)
  end
  foreach c nfold psrc nstack nsplit nvt
    let off = off + (abs({$run}.ic_{$c} / itarget_{$c} - 1) gt 1e-4)
  end
  if off eq 0
    let found = 1
    break
  end

  * secant steps
  foreach s nfold_a nfold_b psrc_a psrc_b nstack nsplit nvt
    let moved = gu_{$s} - gu_prev_{$s}
    if abs(moved) > 1e-6
      let slope = ({$run}.vm_{$s} - vm_prev_{$s}) / moved
      if slope > 0.1
        let su_{$s} = slope
      end
    end
    let change = (target_{$s} - {$run}.vm_{$s}) / su_{$s}
    if change gt 0.1
      let change = 0.1
    end
    if change lt -0.1
      let change = -0.1
    end
    let gu_prev_{$s} = gu_{$s}
    let vm_prev_{$s} = {$run}.vm_{$s}
    let gu_{$s} = gu_{$s} + change
  end
  foreach c nfold psrc nstack nsplit nvt
    let moved = gl_{$c} - gl_prev_{$c}
    if abs(moved) > 1e-6
      let slope = ({$run}.ic_{$c} - ic_prev_{$c}) / moved
      let margin = slope * pol_{$c} - 0.1 * itarget_{$c}
      if margin > 0
        let sl_{$c} = slope
      end
    end
    let change = (itarget_{$c} - {$run}.ic_{$c}) / sl_{$c}
    if change gt 0.1
      let change = 0.1
    end
    if change lt -0.1
      let change = -0.1
    end
    let gl_prev_{$c} = gl_{$c}
    let ic_prev_{$c} = {$run}.ic_{$c}
    let gl_{$c} = gl_{$c} + change
  end
  reset
  foreach s nfold_a nfold_b psrc_a psrc_b nstack nsplit nvt
    let gate = gu_{$s}
    alter vgu_{$s} = $&gate
  end
  foreach c nfold psrc nstack nsplit nvt
    let gate = gl_{$c}
    alter vgl_{$c} = $&gate
  end
  let step = step + 1
end
echo gate search: $&step steps, found $&found

* SMALL SIGNAL
* One AC run at 1 MHz. The stacks' output conductances are flat there to well under 1e-5, and the middle nodes'
* admittances show their capacitance as their imaginary parts.
reset
foreach s nfold_a nfold_b psrc_a psrc_b nstack nsplit nvt
  let gate = const.gu_{$s}
  alter vgu_{$s} = $&gate
end
foreach c nfold psrc nstack nsplit nvt
  let gate = const.gl_{$c}
  alter vgl_{$c} = $&gate
end
ac lin 1 1meg 1meg

* Per-stack ratio
* Each resistance is the inverse of the real part of what its test source draws. A conductance under 1e-10 S, or
* nan, or a gate search that ended unfound, is no measure and reads 0.
let rout_ratio = 1e6
foreach s nfold_a nfold_b psrc_a psrc_b nstack nsplit nvt
  let g_stack = -real(i(vdrain_{$s}))
  let g_lower = -real(i(vmiddle_{$s}))
  let ratio = 0
  let done = const.found
  if g_stack ge 1e-10 and g_lower ge 1e-10 and done gt 0
    let ratio = g_lower / g_stack
  end
  let rout_{$s} = ratio
  print rout_{$s}
  if ratio lt rout_ratio
    let rout_ratio = ratio
  end
end

* Least
print rout_ratio

* Middle-node capacitance of the single stacks, and the split form's extra over the same devices shared
foreach s nstack nsplit nvt
  let cm_{$s}_ff = imag(1 / v(c_{$s})) / (2 * pi * 1e6) * 1e15
  print cm_{$s}_ff
end
let split_extra_ff = cm_nsplit_ff - cm_nstack_ff
print split_extra_ff
.endc
.end
