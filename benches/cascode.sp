cascode: output resistance of each cascode test stack over that of its lower device alone, at the OTA's rest point

.param vcm=0.545          $ drains at the OTA's output common mode
.param vfold=0.135        $ NMOS middle nodes at the folding node, An's reference
.param vsource=0.983      $ PMOS middle nodes at the sources' drains, Ap's reference
.param i_nfold=234.48u    $ folding sink, Ip + Ib + I_an
.param i_fold_in=118.48u  $ the input pair's and An's current into each folding node
.param i_psrc=116u        $ PMOS source and cascode, Ib
.param i_single=19.96u    $ single stacks at the sink's density, 0.5 uA/um
.param loop_gain=1e4      $ upper gate loops, V/V: middle nodes within 0.2 mV of their references
.param loop_r=1e8         $ lower gate loops, V/A: currents within 15 nA of their targets

* The gate loops close at DC through 1 TH and hold each gate on 1 F, so at the 1 Hz of the AC run every gate
* is at AC ground and every stack shows its plain, unboosted output resistance.
* In each cell's second instance, which gives the lower devices alone, every upper device has its drain on the
* middle node and so carries nothing. A gate on the rail would not cut off the nvt upper, which conducts at Vgs = 0.

* Each cell's .nodeset starts its gate loops near their solution. Newton from zero can fail once many loops
* share a deck.

* SOURCES
Vdd vdd 0 {vdd}
Vfold fold 0 {vfold}          $ reference of the NMOS upper gate loops
Vsource source 0 {vsource}    $ reference of the PMOS upper gate loops

* CASCODE_N_FOLD
* Drains held at VCM, each the AC test voltage of its stack
Vdrain_nfold_a oa_nfold 0 {vcm} ac 1
Vdrain_nfold_b ob_nfold 0 {vcm} ac 1
* The input pair's and An's current, which the sink carries beside the cascode's
Ifold_nfold_a 0 fa_nfold {i_fold_in}
Ifold_nfold_b 0 fb_nfold {i_fold_in}
* Upper gate loops hold the folding nodes at vfold
Eupper_nfold_a upper_nfold_a 0 fold fa_nfold {loop_gain}
Lupper_nfold_a upper_nfold_a ga_nfold 1T
Cupper_nfold_a ga_nfold 0 1
Eupper_nfold_b upper_nfold_b 0 fold fb_nfold {loop_gain}
Lupper_nfold_b upper_nfold_b gb_nfold 1T
Cupper_nfold_b gb_nfold 0 1
* Lower gate loop sets the sinks' current, as the lower devices alone below carry it
Blower_nfold lower_nfold 0 V = {loop_r} * (2 * {i_nfold} + i(vmiddle_nfold_a) + i(vmiddle_nfold_b))
Llower_nfold lower_nfold gl_nfold 1T
Clower_nfold gl_nfold 0 1
.nodeset v(gl_nfold)=0.5 v(ga_nfold)=0.65 v(gb_nfold)=0.65
Xnfold 0 gl_nfold ga_nfold gb_nfold fa_nfold fb_nfold oa_nfold ob_nfold 0 cascode_n_fold
* Lower devices alone: middle nodes held at vfold, each the AC test voltage of its lower device
Vmiddle_nfold_a la_nfold 0 {vfold} ac 1
Vmiddle_nfold_b lb_nfold 0 {vfold} ac 1
Xnfold_lower 0 gl_nfold 0 0 la_nfold lb_nfold la_nfold lb_nfold 0 cascode_n_fold

* CASCODE_P_SRC
* Drains held at VCM, each the AC test voltage of its stack
Vdrain_psrc_a oa_psrc 0 {vcm} ac 1
Vdrain_psrc_b ob_psrc 0 {vcm} ac 1
* Upper gate loops hold the sources' drains at vsource
Eupper_psrc_a upper_psrc_a 0 source pa_psrc {loop_gain}
Lupper_psrc_a upper_psrc_a ga_psrc 1T
Cupper_psrc_a ga_psrc vdd 1
Eupper_psrc_b upper_psrc_b 0 source pb_psrc {loop_gain}
Lupper_psrc_b upper_psrc_b gb_psrc 1T
Cupper_psrc_b gb_psrc vdd 1
* Lower gate loop sets the sources' current, as the lower devices alone below carry it
Blower_psrc lower_psrc 0 V = {loop_r} * (i(vmiddle_psrc_a) + i(vmiddle_psrc_b) - 2 * {i_psrc})
Llower_psrc lower_psrc gl_psrc 1T
Clower_psrc gl_psrc vdd 1
.nodeset v(gl_psrc)=0.7 v(ga_psrc)=0.6 v(gb_psrc)=0.6
Xpsrc vdd gl_psrc ga_psrc gb_psrc pa_psrc pb_psrc oa_psrc ob_psrc vdd cascode_p_src
* Lower devices alone: middle nodes held at vsource, each the AC test voltage of its lower device
Vmiddle_psrc_a la_psrc 0 {vsource} ac 1
Vmiddle_psrc_b lb_psrc 0 {vsource} ac 1
Xpsrc_lower vdd gl_psrc vdd vdd la_psrc lb_psrc la_psrc lb_psrc vdd cascode_p_src

* CASCODE_N_STACK
* Drain held at VCM, the AC test voltage of the stack
Vdrain_nstack d_nstack 0 {vcm} ac 1
* Upper gate loop holds the middle node at vfold
Eupper_nstack upper_nstack 0 fold m_nstack {loop_gain}
Lupper_nstack upper_nstack gu_nstack 1T
Cupper_nstack gu_nstack 0 1
* Lower gate loop sets the stack's current, as the lower device alone below carries it
Blower_nstack lower_nstack 0 V = {loop_r} * ({i_single} + i(vmiddle_nstack))
Llower_nstack lower_nstack gl_nstack 1T
Clower_nstack gl_nstack 0 1
.nodeset v(gl_nstack)=0.5 v(gu_nstack)=0.65
Xnstack 0 gl_nstack gu_nstack m_nstack d_nstack 0 cascode_n_stack
* Test current of the second AC run, which finds the middle node's capacitance
Itest_nstack 0 m_nstack dc 0 ac 0
* Lower device alone: middle node held at vfold, the AC test voltage of the lower device
Vmiddle_nstack l_nstack 0 {vfold} ac 1
Xnstack_lower 0 gl_nstack 0 l_nstack l_nstack 0 cascode_n_stack

* CASCODE_N_SPLIT
* Drain held at VCM, the AC test voltage of the stack
Vdrain_nsplit d_nsplit 0 {vcm} ac 1
* Upper gate loop holds the middle node at vfold
Eupper_nsplit upper_nsplit 0 fold m_nsplit {loop_gain}
Lupper_nsplit upper_nsplit gu_nsplit 1T
Cupper_nsplit gu_nsplit 0 1
* Lower gate loop sets the stack's current, as the lower device alone below carries it
Blower_nsplit lower_nsplit 0 V = {loop_r} * ({i_single} + i(vmiddle_nsplit))
Llower_nsplit lower_nsplit gl_nsplit 1T
Clower_nsplit gl_nsplit 0 1
.nodeset v(gl_nsplit)=0.5 v(gu_nsplit)=0.65
Xnsplit 0 gl_nsplit gu_nsplit m_nsplit d_nsplit 0 cascode_n_split
* Test current of the second AC run, which finds the middle node's capacitance
Itest_nsplit 0 m_nsplit dc 0 ac 0
* Lower device alone: middle node held at vfold, the AC test voltage of the lower device
Vmiddle_nsplit l_nsplit 0 {vfold} ac 1
Xnsplit_lower 0 gl_nsplit 0 l_nsplit l_nsplit 0 cascode_n_split

* CASCODE_NVT_SPLIT
* Drain held at VCM, the AC test voltage of the stack
Vdrain_nvt d_nvt 0 {vcm} ac 1
* Upper gate loop holds the middle node at vfold
Eupper_nvt upper_nvt 0 fold m_nvt {loop_gain}
Lupper_nvt upper_nvt gu_nvt 1T
Cupper_nvt gu_nvt 0 1
* Lower gate loop sets the stack's current, as the lower device alone below carries it
Blower_nvt lower_nvt 0 V = {loop_r} * ({i_single} + i(vmiddle_nvt))
Llower_nvt lower_nvt gl_nvt 1T
Clower_nvt gl_nvt 0 1
.nodeset v(gl_nvt)=0.5 v(gu_nvt)=0
Xnvt 0 gl_nvt gu_nvt m_nvt d_nvt 0 cascode_nvt_split
* Test current of the second AC run, which finds the middle node's capacitance
Itest_nvt 0 m_nvt dc 0 ac 0
* Lower device alone: middle node held at vfold, the AC test voltage of the lower device
Vmiddle_nvt l_nvt 0 {vfold} ac 1
Xnvt_lower 0 gl_nvt 0 l_nvt l_nvt 0 cascode_nvt_split

.control
set num_threads=1
ac lin 1 1 1

* Per-stack ratio
* Each resistance is the inverse of the real part of what its test source draws. A conductance under 1e-10 S, or
* nan, is no measure and reads 0. The loops leak about 1e-14 S into a drain that has lost its test voltage.
let rout_ratio = 1e6
foreach s nfold_a nfold_b psrc_a psrc_b nstack nsplit nvt
  let g_stack = -real(i(vdrain_{$s}))
  let g_lower = -real(i(vmiddle_{$s}))
  let ratio = 0
  if g_stack ge 1e-10 and g_lower ge 1e-10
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

* Middle-node capacitance of the single stacks
* A second run at 100 MHz drives only their middle nodes, each from its own test current, with every drain,
* gate and source held at AC ground. The capacitance is the imaginary part of the node's admittance over
* omega. The split form's extra is that of cascode_n_split over cascode_n_stack, the same devices.
foreach s nfold_a nfold_b psrc_a psrc_b nstack nsplit nvt
  alter @vdrain_{$s}[acmag] = 0
  alter @vmiddle_{$s}[acmag] = 0
end
foreach s nstack nsplit nvt
  alter @itest_{$s}[acmag] = 1
end
ac lin 1 100meg 100meg
foreach s nstack nsplit nvt
  let cm_{$s}_ff = imag(1 / v(m_{$s})) / (2 * pi * 100e6) * 1e15
  print cm_{$s}_ff
end
let split_extra_ff = cm_nsplit_ff - cm_nstack_ff
print split_extra_ff
.endc
.end
