flat-fold: design review table
==============================

We list each finding of the flat-fold design review of the plan with the test or run that shows it handled,
or open and the issue that will handle it. Sections and issues are those of the flat-fold architecture, issues
as numbered in its section 11, and severity is the review's class (O ordinary operation, L limits and mode
changes, B budgets) with the impact.

.. list-table::
   :header-rows: 1
   :widths: 16 24 9 27 24

   * - finding
     - failing case
     - severity
     - fix, or why none
     - test or run, or open
   * - DR-01 Small-signal benches have no valid DC point.
     - ac at tt and 1.26 V. The CMFB node floats and open loop has no differential DC loop, so offset rails
       the outputs and every small-signal row is read with cascodes in triode.
     - O and L, wrong figure
     - CMC is a port. Benches tie it through 1 T ohm to the SC loop's steady state, open-loop benches close a
       DC-only loop through 1 TH, hold benches put 1 T ohm across each Cs. The op bench compares this point
       with the clocked steady state (row op_consistency). Sections 1, 2 and 7.
     - handled for the small-signal point: ``benches/ac.sp`` and ``benches/op.sp`` hold CMC through 1 T ohm and
       close the DC loop through 1 TH, and at every one of the 30 points the schematic's outputs sit within 2.7 mV
       of VCM (``signoff run -v signoff/ota.toml`` at commit 28d466b). Open: the op bench's clocked steady state
       comes with the SC-CMFB. Stands as ``ota:spec:op_consistency``.
   * - DR-02 The window rows cannot be measured by a plain deck.
     - w_booster needs a probe between a booster's output and the cascode gates, nets inside the extracted
       ota, which holds no source.
     - O, blocks sign-off
     - window and cmfb are command benches that cut the named net in a copy of ``$SIGNOFF_NETLIST`` and
       insert a probe. The cut fails on a missing net or an empty side and is compared once with the same
       cut on the schematic. Sections 6 and 7.
     - open: issue 9, boosters and window bench with loop cutting. Stands as ``flatfold:check:loop_cut``.
   * - DR-03 xschem writes no ``.subckt`` for the top level.
     - ``xschem -n -s -q -x ota.sch`` with the kit's xschemrc writes a bare deck. LVS finds no subcircuit
       and benches find no ota.
     - O, blocks sign-off
     - The project's xschemrc sources the kit's and sets top_is_subckt. It keeps lvs_netlist at 0, since the LVS
       format drops mult and the strip geometry (DR-61) and the kit's netgen setup reads the simulation form too.
       A run that loads fewer records than the .sch holds fails. Sections 3 and 9.
     - handled: ``tests/test_xschem.py`` (the ``.subckt`` line in the symbol's pin order, mult and strip geometry,
       three garbled schematics that leave no netlist, an empty HOME, the kit named nokit), and ``make netlist``,
       which writes build/netlist/ota.spice.
   * - DR-04 beta from extracted capacitance misses the gate capacitance.
     - Cs 0.25 pF with a 20/0.35 input pair. Cgg is in the model, not in the extracted netlist, so beta reads
       high and window_p_low reads low.
     - O, wrong figure
     - beta is measured by AC in the hold configuration across the loop probe, with device and MIM models at
       each corner, and compared once with Cs / (Cs + Cgg + wiring). Section 2.
     - open: issue 10, loopgain and settle benches, on sh_caps from issue 6. Until then the hand analysis
       estimates beta (issue 2).
   * - DR-05 Spec validation accepts sizes that no model bin covers.
     - nfet_03v3_nvt at L = 1.0 um passes a bare lower bound on L, is drawn and matches LVS, then every bench
       stops on "could not find a valid modelname".
     - O, blocks sign-off
     - Each finger's (W/nf, L) is checked against the bins parsed from libs.tech/combined before drawing.
       Sections 1 and 5.
     - handled: ``flatfold/kit.py``. ``tests/test_kit.py::test_outside_every_bin_refused`` (nfet_03v3_nvt
       at L = 1.0 and 0.91 um refused), ``::test_bin_inside_and_edges``,
       ``::test_missing_model_file_fails``. ``tests/test_spec.py::test_garbled_case_refused`` with the
       garbled cases l_below_bin and wf_below_bin.
   * - DR-06 Pending rows for faults and cells not yet built cannot stand.
     - A row for an undeclared fault has nothing failing under it, so signoff demands its removal. The locked
       list then forbids adding it back, and the uncaught fault is FAIL.
     - L, blocks sign-off
     - All five ``[[fault]]`` entries are declared from the first issue at their real paths. Unbuilt cells,
       checks and views stand as ``flatfold:`` rows. Sections 6 and 10.
     - handled: ``signoff/primitives.toml`` and ``signoff/ota.toml`` declare the five faults. ``signoff run``
       on each reports every fault whose patch or check is missing as an error that stands open on
       ``signoff/pending``.
   * - DR-07 The settling bench cannot make the 1 V step it defines.
     - With the OTA reset in sampling, the hold starts at 0 V and makes half the step, judged in the full
       step's band. Left open, it starts from a rail.
     - L, wrong figure
     - A ping-pong flip-around bench (two sh_caps, bench switches) holds the OTA in closed loop at -0.5 V
       before the step. Binding rows step_size and static_error. Section 2.
     - open: issue 10, the ping-pong settle bench. Stands as ``ota:spec:step_size`` and
       ``ota:spec:static_error``.
   * - DR-08 The planted faults may not turn their items from pass to fail.
     - A booster ugf raised just past w_p2 rings out and settling still passes. A larger raise rails the
       booster and the measure finds nothing. With dummies = 2, deleting one leaves a dummy at each end.
     - L, missed fault
     - Each patch is sized on the patched copy and states its measured figure. booster_bias_raise gets a
       second entry on window_p_high. Benches print failing values instead of voiding. The centroid check
       demands the spec's dummy count at each end. Section 6.
     - Centroid part handled in issue 4. ``make check-layout`` demands the spec's dummy count at each end
       of every row. The planted ``delete_dummy`` takes one finger from the left dummies of the
       dummies = 2 case ``tests/cases/good/pair_p_baab2.py`` and leaves one dummy at each end, and the check
       fails it. ``tests/test_layout_checks.py`` has a row with one dummy where the spec says two, at
       either end. ``signoff run -v signoff/primitives.toml`` in ``.ci/run`` at commit 2c3dfff prints the
       faults check PASS with delete_dummy and open_ring caught. Open: issue 9, booster faults.
       ``booster_bias_raise_window`` is declared in ``signoff/ota.toml``.
   * - DR-09 The abutment set misses junction kinds and cannot see a short.
     - R0 always sits left of or below its copy, so left-to-left junctions are never built. Metal of two nets
       touching across a junction merges unseen by DRC, and composites have no netlist for LVS. A dnw_ring
       that passes beside itself fails nwell spacing beside a pair.
     - L, hidden short
     - Twelve junctions per test case in one composite cell, with a generated netlist whose instances share
       only the ring net. dnw_ring beside an ntap-ringed pair, its deep n-well kept inside its boundary.
       Section 6.
     - handled for the pair: ``flatfold/composite.py``.
       ``tests/test_pair.py::test_composite_netlist_shares_only_the_ring_net`` and
       ``::test_build_writes_cell_and_composite``. signoff drc and lvs of each ``*_abut`` cell of
       ``signoff/primitives.toml``. open: issue 6, dnw_ring beside an ntap-ringed pair.
   * - DR-10 The benches may not fit CI's time budget.
     - About 420 runs, each with a clocked CMFB warm-up, at 1 to 2 minutes a run.
     - B, budget
     - One DC point from the bench loops, no warm-up in small-signal runs. Fixed-count transients from
       charge-balance initial conditions. Mismatch rows at the tt corner's own point. One composite cell per
       test case. Costs cut by method, never by corners. Section 10.
     - open: every bench issue adds its rows to ``doc/budget.md``, which holds the first measured rows.
   * - DR-11 At the low supply the 1 V step reaches the triode edge and no row sees it.
     - Outputs at 0.85 V leave 0.29 V to two PMOS devices at ss and -40 C. A design with full gain only at
       the balanced point passes dc_gain and settling while the S/H ends off its ideal value. VINCM = 0.6 V
       cuts the PMOS pair off.
     - B, accuracy
     - Headroom table as code. Binding rows gain_fullscale and static_error. Two common modes, with VINCM
       inside the pair's window. Sections 1, 2 and 8.
     - Headroom part handled: ``doc/hand-analysis.md`` (``make analysis`` at commit c616565) judges each stack at 1.14 V over
       every section and temperature at its end of the swing, with VCM 0.520 V. The PMOS top stack is worst
       at fs (slow N, fast P) and 125 C for both devices, 2 mV over Vdsat + 50 mV each. The NMOS bottom
       stack is worst at ss and 125 C, 1 mV over. ``tests/test_devices.py::test_top_stack_against_its_operating_point``
       compares the top stack with a DC operating point of the stack alone. Open: the rows come with issue 10
       (static_error) and issue 12 (gain_fullscale).
   * - DR-12 The paper's bandwidth target is too low for the settling row, and the current is never
       allocated.
     - At exactly 100 MHz, with beta 0.7 and gm/Id 13.5 at ss and 125 C, slewing plus linear settling
       exceeds the settling limit. Core, boosters and bias need most of the current limit, unplanned.
     - B, budget
     - The hand analysis derives its targets from the binding rows (about 125 MHz) and prints a current
       allocation, compared once with op.i_total_ua. Section 8.
     - Targets handled: the hand analysis (``make analysis`` at commit c616565) derives the ugf from the settling row at the
       worst point and allocates 596 uA at fs (slow N, fast P) and 125 C, 4 uA inside the limit, with the
       boosters at 107 uA of it. Open: the comparison with op.i_total_ua comes with the op bench, issue 8.
   * - DR-13 Cs was sized to the kT/C floor alone.
     - Hold noise alone nearly fills the noise goal, and "integrated input noise" had no band.
     - B, noise
     - Noise is the S/H's hold output noise over the closed-loop band plus 2kT/Cs. Cs comes from the total
       noise budget. beta is estimated from Cs and Cgg until sh_caps exists, then measured. Sections 2
       and 8.
     - Cs handled in the hand analysis (``make analysis`` at commit c616565): 1 pF a side, where the noise floor alone allows
       0.31 pF. The estimated hold noise is 209 uV at ff and 125 C, over the 140 uV stretch goal, because
       the weak-inversion sources and sinks add five times the pair's own noise. Open: issue 12, the noise
       bench. Stands as ``flatfold:stretch:noise``.
   * - DR-14 The parts were topics, not three-hour issues, and the first did not come first.
     - Part 1 held skeleton, CI, kit reader, Magic, pair, ring, two checks and two faults. Part 5 held three
       amplifiers, the CMFB and eleven benches.
     - B, schedule
     - Issues of about three hours, the central cells first, then the hand analysis, then the rest in the
       brief's order. Section 11.
     - handled: the first issue built the pair from spec through signoff in CI (``.ci/run``).
   * - DR-15 VBIAS_CM was a pin that the benches would drive per corner.
     - The needed CMC moves by over 100 mV from ss at -40 C to ff at 125 C. One fixed VBIAS_CM puts the
       outputs outside the range the stacks were sized for, while benches with an ideal per-corner source
       pass.
     - O, wrong operating point
     - VBIAS_CM is made inside from a replica of the CMC-controlled source, biased from IREF. The pin is a
       monitor that no bench drives. Section 1.
     - open: issue 8, OTA core and bias with the VBIAS_CM replica. Stands as ``flatfold:cell:ota``.
   * - DR-16 Settling could pass with the CMFB clocks stopped.
     - Cr connecting at mid-hold kicks each output, which needs several ns to return, while frozen clocks
       report fast settling.
     - L, wrong figure
     - phi1 and phi2 change only at hold boundaries, non-overlapping by 1 ns or more. The settle bench runs
       them clocked, with holds that begin in either phase. Sections 1 and 2.
     - open: issue 10, SC-CMFB and the clocked settle bench. Stands as ``ota:spec:settling``.
   * - DR-17 No binding row held the output common mode to VCM.
     - VBIAS_CM 60 mV below the needed CMC at 1.26 V. The loop and the small-signal DC point settle at the
       same offset output common mode, so op_consistency and gain_fullscale pass and the block ships with
       that offset.
     - L, wrong operating point
     - Binding row output_cm_error (op.out_cm_err_mv) at every corner, supply and temperature, in the locked
       specification and pending list. Sections 2 and 7.
     - open: issue 10, the op bench's clocked steady state. Stands as ``ota:spec:output_cm_error``.
   * - DR-18 Rings that reach the boundary short unlike neighbours.
     - A ptap-ringed NMOS group on VSS abutted to an ntap-ringed PMOS group on VDD. With pair_p_abba beside
       pair_n_abab, signoff's LVS reports VDD shorted to VSS while its DRC passes.
     - L, blocks sign-off
     - Like rings merge at the boundary. The placer keeps the rules' spacing between unlike rings and
       refuses to abut them. Composites of ptap beside ntap and of ntap rings on two nets are judged by
       signoff. Sections 4 and 5.
     - open: issue 6, ring with unlike-ring spacing.
   * - DR-19 A native cascode cannot share a diffusion with a thin-oxide device.
     - A stack of nfet_03v3_nvt, on HV diffusion, over nfet_01v8_lvt in one diffusion breaks hvdifftap.21,
       .22 and .23.
     - O, blocks sign-off
     - The cascode refuses the shared form for mixed oxide and draws two diffusions joined by a strap. The
       hand analysis counts the extra folding-node capacitance in w_p2. Section 5.
     - open: issue 5, cascode. Stands as ``flatfold:cell:cascode``.
   * - DR-20 Phase margin and window rows were judged only in the CMFB phase that favours them.
     - Frozen in phi2 each output carries Cc + Cr, in phi1 only Cc. w_u is higher in phi1, so a design at
       the phase margin limit in phi2 misses it in phi1, and window_p_low and window_n_low fall.
     - L, wrong figure
     - ac, loopgain and window run frozen in each phase and print the worse, unless two Cr banks in
       alternation load both phases equally and a test on the extracted netlist shows it. Section 7.
     - open: issue 10, the benches in both CMFB phases.
   * - DR-21 Replica mismatch moves the output common mode one to one, and no bench saw it.
     - The common-mode error is the Vth difference of the CMC-controlled device and its replica, with no
       loop gain. A 10/0.5 um pfet_01v8_lvt with a quarter-size replica, plus what output_cm_error allows,
       exceeds the saturation margin of the headroom table.
     - O, wrong operating point
     - Binding row output_cm_mismatch, locked, over 30 samples at tt. The headroom table takes the 3-sigma
       term. Replica and CMC device are sized together. Sections 2, 7 and 8.
     - Headroom term handled: the hand analysis (``make analysis`` at commit c616565) takes 20 mV plus 3 sigma of a replica of
       1/10 of the CMC-controlled sources' width, 24.7 mV, off both stacks. Open: issue 8, replica and CMC
       device. Issue 10, the op bench over the samples. Stands as ``ota:spec:output_cm_mismatch``.
   * - DR-22 The plan's CI budget was longer than the specification's.
     - A CI of 75 minutes would have passed the plan and broken the specification.
     - B, budget
     - 60 minutes on 2 cores, in the plan, DR-10 and the run budget. Section 10.
     - handled: ``doc/budget.md``.
   * - DR-23 The model sections sf and fs are the reverse of their names.
     - The section named sf is fast NMOS with slow PMOS, while the library header calls it slow N, fast P.
       A headroom table that takes sf as the fast-PMOS corner checks the wrong one.
     - O, wrong corner
     - Documents name a corner by its section and by which device is fast. The headroom table holds the
       fast-PMOS section at 125 C and 1.14 V. Section 8.
     - handled: the hand analysis labels each section from the threshold shifts in its own parameter file
       and prints where the library's header says otherwise (sf and fs).
       ``tests/test_devices.py::test_labels_follow_each_parameter_file`` and
       ``::test_labels_follow_the_simulated_threshold``. The headroom table holds fs at 125 C and 1.14 V.
   * - DR-24 The top PMOS stack and the input pair's current were sized from typical data.
     - At the fast-PMOS point of DR-23 the PMOS pair at 50 uA a side falls well short of the bandwidth
       target.
     - O, speed
     - The hand analysis sizes at that point, with roughly twice the pair current, and counts the wide
       devices' capacitance in the output load and the cascode pole. Section 8.
     - handled in the hand analysis (``make analysis`` at commit c616565): the pair takes 105 uA a side, 210 um / 0.35 um, from its
       lowest gm/Id over the points (11.1 at fs and 125 C), and the output, folding-node and source-node
       capacitances of the sized devices enter the ugf and the poles. Open: the ac bench on the OTA, issue 8.
   * - DR-25 The input common-mode window and the tail current move with the corner.
     - A plain 1:1 mirror tail drifts over the points. At 1.14 V the window common to every point is empty
       with the folding node at 0.3 V and the pair's body on its source.
     - L, wrong operating point
     - Replica or cascode tail bias. VINCM inside the common window with margin, or made from a replica.
       Section 8.
     - Window part handled: with the body on the source and the folding nodes at 0.125 V, the window common
       to every point is empty (0.284 V at fs and 125 C above 0.261 V at sf and -40 C), so the OTA makes VINCM
       from a replica of its tail and pair. A plain mirror would give the tail 0.82 to 1.00 of its
       reference (hand analysis, ``make analysis`` at commit c616565). Open: issue 8, the replica tail bias.
   * - DR-26 Capacitance-only extraction hides the pair's systematic offset.
     - With parasitics "c" pair_offset_sys read 4.7e-8 uV, because the extracted netlist held no wire or
       contact resistance. With "rc" the first pairs read 743 to 799 uV over the corner and temperature
       points, against 100 uV.
     - O, wrong figure
     - Every pair cell that the pair bench measures is extracted with ``parasitics = "rc"`` in
       ``signoff/primitives.toml``, and stays so.
     - handled: ``signoff run -v signoff/primitives.toml`` (see DR-28 for the figure).
   * - DR-27 A dummy that shares the end source column gives the outer unit a second path.
     - In the extracted netlist of pair_p_abba the outer A finger reached its column through about 120 ohm,
       its own path in parallel with the dummy's diffusion terminal, where an inner finger saw about 225
       ohm. A single ABBA row read 754 uV.
     - O, wrong figure
     - The dummies stand on diffusions of their own, at the device's own diffusion spacing from the units
       (DR-47), with their gate, source and drain on S as before. Implants and threshold layers are filled
       across the gaps.
     - handled: ``tests/test_pair.py::test_dummies_stand_on_their_own_diffusion``; the pair bench as in
       DR-28.
   * - DR-28 In one row of ABBA only A's fingers sit on an unshared source column.
     - With the dummies apart, A's two end fingers were the only ones whose source column carried one
       finger's current. Extracted, pair_p_lean read 1511 uV, pair_p_narrow 764 uV and pair_p_ota 337 uV at
       tt. A source feed at the centroid alone does not mend it.
     - O, wrong figure
     - Units of one letter side by side stand on separate diffusions, so B's middle pair has as many
       unshared source columns as A's ends. The source strap is fed through a met3 bar at the column shared
       by each A-B pair of units, so that each half sees the same strap. Every case keeps its pattern and
       its rows.
     - handled: ``signoff run -v signoff/primitives.toml`` in ``.ci/run`` at commit 137a839 prints
       pair_offset_sys met at every corner, supply and temperature, worst 3.88 uV (pair_p_ota, fs, 1.14 V,
       125 C). The bench prints each cell's figure, read by
       ``tests/test_pair_bench.py::test_offset_reads_back_in_its_own_cell``.
   * - DR-29 Fingers narrower than 1.1 um were refused.
     - A pfet_01v8_lvt pair at W/nf 0.42 um and an nfet_01v8_lvt pair at 1.01 um, L 0.15 um, were refused
       because three straps had to fit across one finger.
     - L, blocks the boosters and bias
     - Where three straps do not fit across the finger, the source strap stays across it and the drain
       straps run beside the row, DA above and DB below, their columns rising over the gate straps.
     - handled: good cases pair_p_narrow and pair_n_narrow with their composites pass drc, lvs and pex in
       ``signoff run -v signoff/primitives.toml``; ``tests/test_spec.py::test_limits_just_past_refused``
       refuses W/nf 0.415 um, just below the bins.
   * - DR-30 The pair was not area-lean.
     - A pfet_01v8_lvt pair of 20 um a side in 4 fingers measured 124.1 um2 against about 58 um2 for the same
       ten fingers drawn by the kit's generator with its own ring. Trunks and keep-outs stood beside the
       devices and four gate straps ran along each row.
     - B, area
     - Each letter's gates are strapped on li1 on its own side of the row, one track a side. Sources and
       drains take met2 straps across the diffusion, met3 trunks join the rows over the array, and only
       the ring stands beside the devices, at the rules' spacing for each layer.
     - handled: ``tests/test_pair.py::test_lean_pair_area_against_the_kit_device`` holds pair_p_lean
       within 1.25 times the kit device; ``doc/area.md`` gives 70.78 against 58.02 um2.
   * - DR-31 spec.py and the pair module imported each other.
     - Every new primitive would have to be named in two places, through a cycle.
     - B, upkeep
     - One registry of the calls a spec file may make, in the primitives package, and the spec error in a
       module of its own.
     - handled: ``tests/test_spec.py`` loads every good and garbled case through the registry.
   * - DR-32 The README's commands did not set themselves up.
     - In a clean clone with an empty environment ``make`` stopped with a refused kit field, and nothing
       installed the Python packages before ``make``.
     - L, blocks a new user
     - ``make`` installs the package from a stamp and defaults PDK_ROOT as ``.ci/run`` does. A missing kit
       is a kit error with exit 1. A ``flatfold`` command builds a user's own spec file.
     - handled: ``tests/test_cli.py``; ``.ci/run`` on a clean clone with an empty HOME.
   * - DR-33 The OTA-sized input pair misses the stretch offset sigma.
     - pair_p_ota, pfet_01v8_lvt 20 um / 0.35 um a side, reads 4.91 mV sigma of input offset over 60
       samples, extracted at tt, against 2.0 mV (``signoff run -v signoff/primitives.toml`` in ``.ci/run``
       at commit 2c3dfff). The kit's threshold mismatch gives 5.82 mV for the two sides at this size.
     - B, stretch row
     - None yet. Sigma falls as one over the square root of gate area, so 2.0 mV needs about six times the
       area a side, and with it six times the pair's Cgg on the input, which lowers beta and the loop's
       unity-gain frequency. The hand analysis (issue 9) trades the pair's size against beta. Its first
       sizing, 210 um / 0.35 um a side, gives 1.80 mV sigma by the kit's coefficient, not yet drawn.
     - open: ``flatfold:stretch:pair_offset_sigma`` in ``signoff/pending`` prints the figure, 5.13 mV in
       ``.ci/run`` at commit 51b6f4c, after the diffusions moved from 0.27 to 0.28 um apart (DR-47).
       ``tests/test_pair_mc.py`` compares it with the kit's mismatch coefficient.
   * - DR-34 The nondominant poles of the first sizing sit three times above the ugf.
     - With every stack device 50 mV over Vdsat at 1.14 V, the PMOS and NMOS cascodes run below 0.3 uA/um,
       and their gate capacitance puts the folding pole at 293 to 533 MHz and the source-node pole at 334 to
       592 MHz, against an open-loop ugf of 123 to 188 MHz. The estimated phase margin before the boosters'
       doublets is 46 deg at ss and 125 C and no more than 54 deg at any point (hand analysis, ``make analysis`` at commit c616565).
     - O, phase_margin row
     - The phase margin now counts the folding pole alone (DR-39), and a cascode whose gate is held loads
       the folding node with its source's capacitance, not its Cgg. The sizing gives 72 deg at ss and 125 C
       before the doublets (hand analysis, ``make analysis`` at commit 464313e).
     - open for the boosted OTA. Unboosted, the schematic's ac bench reads 70.5 to 74.6 deg over the 30 points
       (``signoff run -v signoff/ota.toml`` at commit 28d466b). Stands as ``ota:spec:phase_margin`` for the
       layout.
   * - DR-35 The first sizing keeps almost no margin at the hot points.
     - At 125 C both stacks keep 1 to 2 mV over Vdsat + 50 mV, the current is 4 uA inside 600 uA, and settling
       takes 17.9 of its 18 ns at fs and 125 C. Any extra capacitance or mirror error on the schematic takes
       a row out (hand analysis, ``make analysis`` at commit c616565).
     - B, every binding row at 1.14 V
     - None yet. The sizing after the fourth review is as tight: the stacks keep 0.5 and 2.3 mV, the current
       is 2 uA inside 600 uA and settling takes 17.6 of 18 ns at fs and 125 C (hand analysis, ``make
       analysis`` at commit 464313e). The schematic benches measure what the hand analysis estimates, and the
       sizing is repeated from their figures.
     - The schematic showed it. With the folding node's current division in the model (DR-66) the sizing that
       settles needs Ip = 120 uA and 660 uA in all at fs and 125 C (``make analysis`` at commit 10abdf6), and the
       schematic drew up to 638.4 uA without the boosters (``signoff run -v signoff/ota.toml`` at commit
       28d466b). With the references' mismatch in the headroom the sizing needs Ip = 140 uA and the schematic
       draws 746.0 uA (``signoff run -v signoff/ota.toml`` at commit 09038d0). Open: ``ota:spec:current/schematic``.
   * - DR-39 The hand analysis' phase margin counts a pole that the differential signal does not pass.
     - The analysis gave 46 deg at ss and 125 C from the folding and source-node poles. The PMOS sources'
       gates sit on CMC, so the node between each source and its cascode carries no differential signal
       current. A simulation of the first sizing with ideal boosters showed one nondominant pole and 62 deg.
     - O, phase_margin row
     - The phase margin counts the folding pole alone, and the table shows the source pole and the margin
       that counting it would give beside it. A cascode's gate is held, so its source now shows the
       device's css and source junction, not its Cgg. The sizing gives 72 deg at ss and 125 C, where counting
       the source pole would give 47 deg (hand analysis, ``make analysis`` at commit 464313e).
     - handled for the estimate: ``tests/test_coresim.py::test_core_against_the_check_point`` simulates the core
       at ss, 125 C and 1.14 V with its cascode gates fixed where ideal boosters put them. On the sizing of
       464313e it gives 74.7 deg against 72.4 deg and a ugf of 116 MHz against 134 MHz (limits 6 deg and 0.8 to
       1.25). Unboosted, part of the pair's signal current stays at the folding node. With the boosters ideal the
       same run gives 138 MHz. ``tests/test_devices.py::test_folding_pole_against_an_ac_simulation`` checks the
       folding pole alone. The boosters' doublets stay open: ``ota:spec:phase_margin``. On the unboosted schematic
       the ac bench reads 71.1 deg at ss, 125 C and 1.14 V against the analysis' 74 deg, and 70.5 to 74.6 deg over
       the 30 points (``signoff run -v signoff/ota.toml`` at commit 28d466b).
   * - DR-40 The tail replica uses narrower fingers than the tail, so the tail runs 14 to 24% low.
     - M_tail_ref of 2 x 1.75 um against M_tail of 14 x 5 um, both at L 0.5 um with their drains at one
       voltage, gave the tail 0.80 of its current at tt and 27 C and 0.76 to 0.86 over the points. The
       sink reference (4.375 against 4.93 um fingers) was off by 1 to 4%.
     - B, current, ugf and settling rows
     - Every replica and reference is a whole number of fingers of the device that it copies, and every
       finger lies in the sweeps' model bin on the 0.01 um step. The analysis simulates each replica against
       its device at both drain voltages. It reproduces the narrow replica, 0.803 at tt and 27 C and 0.759
       to 0.860 over the points. A replica of the same finger is exact at tt but gives 0.972 to 1.034
       (tail), 0.983 to 1.017 (sink), 0.994 to 1.007 (VBIAS_CM) and 0.938 to 1.067 (An's load) at the other
       sections, because the kit's corner shift of the threshold scales with the instance's total width
       (hand analysis, ``make analysis`` at commit 464313e).
     - handled: ``tests/test_analysis.py::test_replica_of_another_finger_is_flagged_in_both_orders``, the analysis
       stops on a replica off its device's finger, and ``tests/test_replicas.py`` runs the narrow and same-finger
       tail replicas at tt. The op bench prints each replica's ratio (issue 10). The op bench prints each ratio
       per finger. On the schematic the tail's lies within 0.9981 to 0.9989 and the sinks' within 0.9977 to 1.0000
       over the 30 points (``signoff run -v signoff/ota.toml`` at commit 28d466b).
   * - DR-41 The VBIAS_CM replica is a diode and sees the wrong Vsd, so the output common mode misses VCM.
     - The diode replica sees Vsd = Vsg while the sources see 0.17 V at 1.14 V and 0.29 V at 1.26 V. A
       simulation of the first sizing gave -32.0 mV at sf -40 C 1.14 V and +30.4 mV at fs 125 C 1.26 V.
     - B, output_cm_error and output_cm_mismatch rows
     - VBIAS_CM comes from a replica of one source of 10 fingers and its cascode, with its inner node held at
       the sources' drain voltage. The analysis gives the diode replica -31.9 mV at sf -40 C 1.14 V and
       +35.1 mV at fs 125 C 1.26 V, 9 of 30 points beyond 20 mV, and the new replica at most 4.3 mV from the
       replicas' ratio errors. That error, and 3 sigma of the replica's mismatch and of both boosters'
       offsets as they reach the sources, are in the headroom table's error term, 31.9 mV in all (hand
       analysis, ``make analysis`` at commit 464313e).
     - handled at the DC point: VBIAS_CM comes from ten source fingers under eight cascode fingers held by a loop
       (doc/ota.md, DR-70). The source replica's ratio is 0.9823 to 1.0200 and the schematic's outputs sit within
       2.7 mV of VCM at every point (``signoff run -v signoff/ota.toml`` at commit 28d466b). Open for the clocked
       steady state: ``ota:spec:output_cm_error``.
   * - DR-42 An's common-gate current flows into the folding node, and the sinks were not sized for it.
     - The pair's 105 uA and M_an_cg's 17.1 uA left 87.9 uA for the cascode at each folding node, and in a
       full step 227.1 uA entered a 210 uA sink.
     - B, phase_margin, settling
     - Each sink carries Ip + Ib + I_an, 234.48 uA in the new sizing, and the folding node counts An's
       common-gate input. The folding pole is 421 MHz at ss and 125 C (hand analysis, ``make analysis`` at
       commit 464313e).
     - handled: ``tests/test_analysis.py::test_sink_sized_without_an_current_fails_the_balance``; the analysis
       stops where the folding node leaves the cascode another current than its own. The schematic draws the sinks
       at Ip + Ib + I_an without An, so its NMOS cascodes carry An's share too, 134.9 to 139.6 uA against 135.8 uA
       at the comparison points of doc/ota.md (``signoff run -v signoff/ota.toml`` at commit 28d466b).
   * - DR-43 The boosters' output stages slew at about 6 V/us, so a 1 V step does not settle in 20 ns.
     - Ap's output stage had 2.5 uA into 388 fF and An's 3.3 uA into 511 fF. In a full step the receiving
       cascode cut off and An's output fell to 0 V, taking 31 to 110 ns to return.
     - B, settling row
     - The analysis models the step at every point: each cascode's current, each booster output's
       excursion, and its recovery at its slower rate, added to slewing and linear settling. At the
       sizing's Ip of 110 uA it tried five ways. Class A with Ib = Ip takes 128.3 ns. Ib = 1.5 Ip takes
       30.7 ns and 711 uA, and class A at four times the output current 42.2 ns. An clamped 25 mV under
       its operating point with Ap driving both ways takes 22.0 ns. Both boosters driving both ways with
       Ib = 116 uA, which leaves the receiving cascode 6 uA, settles in 17.6 ns at fs and 125 C with 0.2 ns
       of recovery, and the whole OTA takes 598 uA there (hand analysis, ``make analysis`` at commit
       464313e). The estimate leaves out the first stage's own drains at the node between the boosters'
       stages. At 1 uA/um they alone ask 1.22 times what that node may carry, so the boosters' first
       stages are not settled by this analysis.
     - handled for the estimate: ``tests/test_analysis.py::test_step_whose_receiving_cascode_cuts_off_is_flagged``
       and ``::test_step_just_inside_keeps_conducting``. Open for the circuit: the settle bench and the boosters'
       own AC runs (issue 11), ``ota:spec:settling``. No schematic figure yet: the boosters are not drawn.
   * - DR-44 The inner-node references have no error budget.
     - At 1.14 V the folding node had to stay within 0.123 to 0.126 V at ss and 125 C, and a Delta-Vgs
       reference moves by tens of mV over the points.
     - O, every binding row at 1.14 V and 125 C
     - An's reference is made with a replica of its common-gate input over a replica of the sink, so the
       common-gate device's Vgs cancels. The analysis gives each reference its systematic error from the
       replica runs and 3 sigma of its inputs' mismatch, 12.6 mV for An and 4.3 mV for Ap, and tabulates
       both against their bands. They leave them at 125 C: An's by 9.9 to 12.5 mV at every section, Ap's
       by 3.8 mV at fs (hand analysis, ``make analysis`` at commit 464313e). The bands are a few mV wide
       there. Closing them needs more headroom or larger booster inputs, whose capacitance lowers the
       folding pole. The two targets are taken as exact, and the circuit that makes them is the
       schematic's.
     - The op bench prints both references and both inner nodes against the headroom table's bands at every point.
       On the schematic An's reference stands up to 10.6 mV outside its band (ss, 125 C, 1.26 V) and Ap's up to
       55.9 mV (fs, 125 C, 1.14 V), while the stand-in generators set the inner nodes (``signoff run -v
       signoff/ota.toml`` at commit 28d466b). Open: the references sized for mismatch, in the analysis after the
       fifth review.
   * - DR-45 nfet pairs fail met1.2 at every L but 0.15 um.
     - nfet_01v8_lvt 47.2 um / 0.995 um, ABAB in two rows (rd_06 of the random draw): at each row end the
       gate tap's met1 patch stood 0.125 um from the outer dummy column's met1. Every nfet cell of the draw
       failed so, and pair_n_abab with L changed to 0.5 um too. At L 0.15 um Magic interleaves the gate
       contacts, which moves the gate strap away from the diffusion, so the earlier cases passed.
     - B, blocks sign-off
     - The row placer moved from the pair into ``flatfold/place.py``, which the mirror and cascode will
       call. A column's met1 now ends met1.2 short of any gate tap above or below it, at every L.
     - handled: the random draw's nfet cases pair_n_bin_edge (L 0.99 um), pair_n_across (0.72 um),
       pair_n_long (3.99 um), pair_n_rows3 (1.14 um) and the thick-oxide cases below, each with its
       composite, in ``signoff run -v signoff/primitives.toml`` (drc).
   * - DR-46 nfet pairs with straps across the fingers fail licon.9 with psdm.5a.
     - nfet_01v8_lvt 39.48 um / 0.72 um, BABA in two rows (rd_08): a poly contact stood less than
       0.235 um from the ptap ring's p+ diffusion, whose implant reaches 0.125 um inside the tap.
     - B, blocks sign-off
     - Around a ptap ring the placer keeps the poly contacts licon.9 from the ring's implant, which puts
       them 0.235 um from the tap.
     - handled: pair_n_across, pair_n_rows3, pair_n_bin_edge and pair_nvt_across with their composites in
       ``signoff run -v signoff/primitives.toml`` (drc).
   * - DR-47 nfet_03v3_nvt diffusions are spaced by the 1.8 V rule.
     - Every thick-oxide cell of the draw (rd_03, rd_04, rd_05, rd_10) failed diff/tap.15a: separate
       diffusions stood 0.27 um apart, where thick oxide needs 0.3 um.
     - B, blocks sign-off
     - The placer takes the spacing between separate diffusions, and from a diffusion to the ring's tap,
       from the drawing rules of Magic's generator for the device (sky130A.tcl under ``$PDK_ROOT``): 0.30
       and 0.38 um for nfet_03v3_nvt, 0.28 um for the thin-oxide devices. No number is typed in for all.
     - handled: ``tests/test_kit.py::test_spacing_of_each_oxide_from_the_generator`` and
       ``::test_garbled_generator_fails``. pair_nvt_abba, pair_nvt_across, pair_nvt_narrow and
       pair_nvt_rows3 with their composites in ``signoff run -v signoff/primitives.toml`` (drc, lvs, pex).
   * - DR-48 Sizes on the 0.005 um grid are drawn rounded to 0.01 um.
     - Magic's generator grows each gate and diffusion from its centre by half the size on the 0.005 um
       grid, so L 0.425 um is drawn 0.43 um (rd_01) and W/nf 0.425 um 0.43 um (rd_05), 1.2% off, and LVS
       fails. L 0.995 and 3.995 um and W/nf 0.695 um are drawn 1.0, 4.0 and 0.70 um, in the next model
       bin, so LVS passes while the layout simulates another model than its netlist names.
     - B, wrong model
     - Validation accepts a W/nf and an L only where the generator draws them exactly, in steps of
       0.01 um, and the bins are judged on that size. A refused size names the nearest sizes drawn exactly
       and says when the drawn one lies in another bin. Eight of the draw's nine specs are refused so. The
       test cases take the nearest drawn size of each, and three of the draw's specs stand as garbled cases.
     - handled: ``tests/test_kit.py::test_size_not_drawn_exactly_refused``, ``::test_drawn_size`` and
       ``::test_nearest_drawn_sizes_accepted``. ``tests/test_drawn.py::test_magic_draws_a_size_as_the_kit_predicts``
       draws 0.425 um with Magic. ``tests/test_drawn.py::test_drawn_devices_match_spec_and_netlist``
       reads every finger of every good case back from its GDS against the spec and the netlist.
       ``tests/test_spec.py::test_random_draw_judged_on_the_drawn_size`` and the garbled cases
       l_off_drawn_step, wf_off_drawn_step and l_drawn_across_bin.
   * - DR-49 The hand analysis' stacks do not tile a stack that shares its diffusion.
     - M_sink is 94 fingers of 4.99 um (94 is 2 x 47) under M_casc_n's 48 fingers of 4.84 um, and M_src
       156 of 4.96 um under M_casc_p's 118 of 4.92 um. A shared stack takes one finger width, and each
       unit of a pair of stacks an even number of fingers of each device, with two or more units a stack
       for one centroid. ``Cascode`` refuses both stacks as sized.
     - O, the OTA layout
     - The test cases take the lower device's finger for both devices, with counts that tile, at a quarter
       of the OTA's widths (DR-53): cascode_n_fold 24 x 4.99 um under 12 x 4.99 um, and cascode_p_src
       40 x 4.96 um under 32 x 4.96 um. The analysis is to size each stack with one finger width and
       counts that tile.
     - handled for the test cases: cascode_n_fold and cascode_p_src with their composites in
       ``signoff run -v signoff/primitives.toml`` (drc, lvs, pex). The garbled cases cascode_finger_width
       and cascode_fingers. Open: the OTA core's sizing (issue 10).
   * - DR-50 A PMOS group more than about 30 um across fails LU.3.
     - cascode_p_src at the OTA's full width in six rows, 70 by 50 um inside its ntap ring, failed Magic's
       LU.3 at 118 places: p+ diffusion more than 15 um from an n tap. The ring is the group's only tap.
     - B, blocks sign-off
     - cascode_p_src is drawn in two rows, each along the ring. The placer draws no tap inside a ring yet,
       so the OTA's PMOS groups keep every p+ diffusion within 15 um of their ring, or the placer gains tap
       rows that the ring check accepts.
     - handled for the test case: cascode_p_src and its composite in ``signoff run -v
       signoff/primitives.toml`` (drc). Open: the OTA layout (issue 16).
   * - DR-51 Five straps across a finger stand off the grid.
     - cascode_n_fold and cascode_p_src failed x.1b (OFFGRID) on via, met2, via2 and met3: the placer
       spread five straps evenly over the band and put their edges between grid points.
     - B, blocks sign-off
     - Each strap's lower edge is snapped down to 0.005 um. The pairs' three straps were already on the
       grid, and every pair GDS is unchanged by XOR.
     - handled: the cascode cells in ``signoff run -v signoff/primitives.toml`` (drc).
   * - DR-52 Two landings of one trunk leave a met3 notch.
     - mirror_n_narrow failed m3.2 and met3.2: IN's gate tap and the landing of its drain strap beside the
       row stood 0.13 um apart at one x, and the trunk between them is narrower than the landings.
     - B, blocks sign-off
     - Landings of one trunk closer than 0.3 um are joined by a met3 bridge as wide as both.
     - handled: mirror_n_narrow and its composite in ``signoff run -v signoff/primitives.toml`` (drc).
   * - DR-53 Stacks at the OTA's full width cost more CI time than the whole budget leaves.
     - With cascode_n_fold and cascode_p_src at the OTA's widths (96 and 156 lower fingers a stack), Magic's
       DRC of their composites alone took 147 and 402 s, and the DRC of the 52 cells 1595 s against 193 s
       for the 34 pair cells before. Their extracted netlists hold 15525 resistors and 894 devices, and one
       run of the cascode bench took 118 s at ss -40 C, 59 CPU minutes for its 30 points.
     - B, the 60 minute limit of CI on 2 cores
     - The two pairs of stacks are drawn at a quarter of the OTA's widths, at its fingers, lengths, current
       density and operating point, which set the figures that the bench judges. The OTA's own stacks are
       judged in the OTA's layout.
     - handled: the budget in doc/budget.md, measured by ``.ci/run`` on a clean clone.
   * - DR-54 The cascode bench's gate loops do not settle directly on extracted stacks.
     - With its gates held by loops (1e4 V/V and 1e8 V/A) the bench's operating point fell back to gmin
       and source stepping, then to a transient op, on the extracted cells, and took up to 11 minutes a
       run. Gentler loops (1e3 V/V, 1e6 V/A) with a nodeset on every inner node still stepped gmin.
     - B, the 60 minute limit of CI on 2 cores
     - The gates are bench sources that the control block moves by secant steps, a fixed count at most,
       until each middle node is within 0.05 mV of its voltage and each lower device within 0.01% of its
       current. A stack whose search ends unfound reads 0. One AC run then gives every figure. On the
       schematic the figures agree with the loops' to 0.1%.
     - handled: ``tests/test_cascode_bench.py``. The search's steps stand in each run's log.
   * - DR-55 The boosters' first stages are left unsized, and as sized they set settling.
     - Class-AB boosters whose node between the stages carries the sized devices put that pole at 75 (An) and
       87 MHz (Ap) at fs 125 C, under the boosters' 139 MHz, and the full step took 27.3 to 34.0 ns (the fifth
       review).
     - blocks settling
     - The hand analysis counts every gate and drain on each inner node at every point, with 5 fF of wiring
       each: X (the first stage's output), W (the pull-up's gate), and Ap's fold nodes and mirror diode. Ap
       folds its pair into PMOS cascodes and An's common-gate device has a cascoded load, so that X's gain is
       set by a diode that copies the pull-down. A search finds the least current that keeps every inner pole
       at 1.5 times the booster's own unity-gain frequency. Sections 1 and 8.
     - open. No booster of these topologies meets 1.4 beta w_u, the 1.5 w_b poles, the full-scale gain and
       5 uA each way at once. At the sizing that counts the references' mismatch the best found score 0.76
       (Ap, its unity-gain frequency 0.76 of the need at ff 125 C) and 0.84 (An, 0.84 at sf -40 C), at 162.0 and
       52.3 uA a booster (doc/hand-analysis.md, ``make analysis`` at commit 09038d0). The settling estimate now takes the slower booster's
       decay where it is slower than beta w_u. It gives 32.1 ns for the review's boosters at fs 125 C, where the
       review's simulation took 27.3 to 34.0 ns at 125 C. The boosters issue decides the topology and the
       loads. ``tests/test_boosters.py`` holds the pole rule just under and just over 1.5 w_b, and the decay.
   * - DR-56 Class-A booster outputs at the sized currents.
     - Output stages of 3.26 uA (Ap) and 1.91 uA (An) pulling hard one way only settled in 39.0 to 42.7 ns at
       fs and ss 125 C (the fifth review).
     - blocks settling
     - Each booster's output is a push-pull pair: the pull-down on X, the pull-up on W through a floating
       driver, the quiescent current set by the X diode that copies the pull-down, and 5 uA or more each way
       with a gate at its limit. Section 1.
     - open in the analysis' study: quiescent 2.0 uA in each, least peaks 24 and 129 uA (Ap) and 34 and 25 uA
       (An) down and up (doc/hand-analysis.md, ``make analysis`` at commit 09038d0). The study's currents are not a sizing while DR-55
       stands, and the DC loop that holds the pull-up's quiescent current is drawn with the boosters.
   * - DR-57 The current margin is smaller than a reference's error moves.
     - fs 125 C 1.14 V with An's reference at +12.6 mV: the core drew 4.8 uA more against 2 uA of margin (the
       fifth review).
     - blocks current
     - The allocation carries a row of the references' 3-sigma shift at its worst point: the sink reference's
       ratio error, which the sources carry, and An's reference at its spread through the sinks' and the
       pair's output conductance. Section 8.
     - open: the shift is 55.1 uA at the sizing's ten sink-reference fingers, and the allocation totals 873 uA
       at fs 125 C (doc/hand-analysis.md, ``make analysis`` at commit 09038d0). At tt 27 C the analysis gives 15.6 uA of current
       sigma, the op bench 17.6 uA over 30 mismatch samples (``signoff run -v signoff/ota.toml`` at commit 09038d0). ``tests/test_boosters.py``
       refuses a total whose shift lands 1 nA past 600 uA.
   * - DR-58 Replica ratios depend on how the netlist draws a device.
     - The sink reference against the sink with total W and nf read 1.0084 at ss 125 C and 0.9834 at sf -40 C, and
       per finger with mult 1.0000 at every point (the fifth review).
     - open risk
     - The schematic and the analysis' device and replica runs draw every device one instance a finger with
       mult and m, from the sizing table's finger and count. Section 1.
     - handled: ``tests/test_schematic.py::test_schematic_is_the_sizing``, the op bench's ratios per finger (the
       tail's 1.000 to 1.002 and the sinks' 0.9973 to 0.9997, ``signoff run -v signoff/ota.toml`` at commit
       09038d0), and ``tests/test_replicas.py`` on the sink reference's pair at ss 125 C. Every replica reads
       1.000 at every point per finger, where drawn as total W the tail replica read 0.973 to 1.034 and the
       ten-finger sink reference 0.997 to 1.003 (doc/hand-analysis.md, ``make analysis`` at commit 09038d0). The
       two-finger sink reference read 0.983 to 1.017 that way (``make analysis`` at commit 37792d5).
   * - DR-61 The LVS-format netlist is simulated.
     - With lvs_netlist set, xschem writes nf=1 m=94 and no mult, ad, as, pd or ps. A 16-finger device then shows
       the mismatch of one finger, and each folding node lacks about 100 fF of junction.
     - blocks rows
     - xschemrc keeps the symbols' simulation form, mult = m and the strip geometry of a finger. Section 3.
     - handled: ``tests/test_xschem.py`` and ``tests/test_schematic.py`` hold the form, and
       ``tests/test_netlist_form.py`` compares it. mirror_n_sink over 30 seeds reads 7.87% current sigma in the
       simulation form against 7.34% one instance a finger (limit 20%), the LVS form 12.63%. cascode_n_stack's
       middle node reads 62.59 fF against 71.82 fF extracted (limit 20%). doc/netlist-form.md gives the runs.
   * - DR-62 The references' mismatch is not budgeted.
     - One instance a finger at tt 27 C 1.2 V over 30 seeds, the 2-finger sink reference and the 1-finger tail
       replica moved CMC - VBIAS_CM by -25.1 to +24.7 mV against +-20 mV (the fifth review).
     - blocks output_cm_mismatch
     - The sink reference takes the least fingers from eight whose current lies on whole mirror units, ten at
       this sizing, and the headroom error term counts it and the tail replica. Ib at 3 sigma of the receiving
       cascode's current is shown as an option. Sections 1 and 7.
     - handled in the sizing and the schematic: the analysis gives 24.3 mV at 3 sigma for two fingers and
       13.3 mV for ten (doc/hand-analysis.md, ``make analysis`` at commit 09038d0). The op bench's 30 samples read 5.47 mV of
       output common-mode sigma at the DC point against 6.36 mV with two fingers (``signoff run -v signoff/ota.toml`` at commit 09038d0).
       Open: Ib. The receiving cascode's current has 17.6 uA of sigma, mostly the one-finger tail replica's,
       so at 3 sigma it cuts off, and keeping 5% of Ib there takes Ib = 203.5 uA. The settle bench's mismatch
       samples measure it. The clocked row stands on ``ota:spec:output_cm_mismatch``.
   * - DR-63 The class-AB pull-ups cannot be turned down at fs 125 C.
     - pfet_01v8_lvt at L 0.5 leaks 0.068 to 0.075 uA/um at Vsg = 0, above the loads' 0.05 uA/um, so the four
       output stages drew 15.1 to 17.7 uA against 11.4 uA (the fifth review).
     - blocks current and settling
     - Each pull-up takes the length and density of least gate capacitance per ampere that runs at three times
       its worst off-state leakage and keeps its Vdsat 25 mV under VDD less the booster's highest output, from
       sweeps at L 0.5, 0.75 and 1.0. Section 1.
     - open: An's pull-up runs at L 0.5 um and 1.00 uA/um over a 0.085 uA/um floor. No Ap pull-up keeps the
       25 mV at fs 125 C, where Ap's output reaches 1.033 V. The nearest, L 1.0 um at 0.05 uA/um over a
       0.014 uA/um floor, is 4 mV short (doc/hand-analysis.md, ``make analysis`` at commit 09038d0). ``tests/test_boosters.py`` refuses a
       pull-up just under three times its leakage.
   * - DR-64 The pull-up's gate is a second node inside each booster.
     - The pull-up gates were 71 to 90 fF (Ap) and 41 to 52 fF (An), and An's level shifter put that node at
       170 MHz at fs 125 C (the fifth review).
     - open risk
     - Node W counts the pull-up's gate and the driver's terminals, and the driver's current is the least that
       holds W's pole at 1.5 times the booster's unity-gain frequency. Section 1.
     - open with DR-55: W holds 1.16 (Ap) and 1.52 (An) times at worst with drivers of 40.0 and 6.25 uA
       (doc/hand-analysis.md, ``make analysis`` at commit 09038d0).
   * - DR-65 The extracted OTA's transients do not fit in 60 minutes.
     - A proxy of about 1,230 per-finger instances took 81.5 s for 300 ns at 50 ps, so settle and op at 30 points
       and 30 samples came to about 122 CPU minutes against about 60 left on 2 cores.
     - blocks the CI budget
     - The OTA's benches are budgeted from a proxy before they are written: one clocked transient for op and
       settle, the step from the 0.5 mV criterion, the fewest periods, KLU. Section 10.
     - open: doc/budget.md, from ``benches/proxy.py`` timed at commit 5256bf7 with 1,269 instances. KLU and a 0.5
       ns step bring op and settle from about 1,380 to 41 CPU minutes, and the 0.5 ns step resolves the settled
       output within 3 uV of the 50 ps run. All eleven benches still project to 162 CPU minutes against 59. The
       schematic's ac and op take 1.16 CPU minutes.
   * - DR-66 The hand analysis' ugf leaves out the current that stays at the folding node.
     - On the unboosted schematic of the fourth review's sizing 0.898 to 0.905 of the pair's gm reaches the output
       at tt 27 C, ss 125 C and fs 125 C. The output conductance of the sink and the pair takes the rest, so the
       analysis' gm / C read up to 11% high.
     - blocks current
     - The analysis takes that share in ugf and settling, with An's gain of 1.4 or more at the hold loop's
       crossover. The sizing that settles in 18 ns then needs Ip = 120 uA and 660 uA in all, 60 uA over the row
       (``make analysis`` at commit 10abdf6). The schematic is drawn at that sizing, and its open-loop ugf with
       the gates held lies within 7% of the analysis'.
     - open: ``ota:spec:current/schematic``, 746.0 uA at fs 125 C 1.26 V without the boosters (``signoff run -v signoff/ota.toml`` at commit 09038d0).
       ``tests/test_analysis.py::test_folding_node_keeps_a_share_of_the_signal_current`` holds the model.
   * - DR-67 The cascode gates' driving impedance lowers ugf and the nondominant pole.
     - The stand-in generators hold the cascode gates through 10 to 20 k ohm. Against the same schematic with each
       gate net on 1 F, ugf is 18 to 19% and f135 24 to 26% lower at tt 27 C, ss 125 C and fs 125 C, 1.14 V (a run
       of benches/ac.sp with the gates held, outside the project's decks). The schematic's ugf read 103.0 MHz at
       fs 125 C, and at the wider cascodes of the sizing after the fifth review 96.7 MHz against the analysis'
       121 MHz (``signoff run -v signoff/ota.toml`` at commit 09038d0).
     - open risk, ugf and phase margin
     - None here. The boosters' output stages drive these gates with a few uA, so their output impedance at the
       OTA's ugf belongs in the boosters' analysis.
     - open: the boosters and their benches, and ``ota:spec:ugf/schematic``. doc/ota.md gives the comparison.
   * - DR-68 The hand analysis' unboosted gain left out the cascodes' body effect and their Vds at the DC point.
     - At tt 27 C the schematic read 35.5 dB at the DC point against 31.4 dB. The cascodes' gmb adds 17 to 19% to
       their gain, and they see about 0.45 V there, beyond the 0.3 V of the sweeps.
     - low, the booster gain that the analysis asks
     - The sweeps add 0.45 V and gmbs, and the gain counts gm + gmb of each cascode. The analysis gives 35.2 dB at
       tt 27 C (``make analysis`` at commit 10abdf6). At 125 C the schematic reads 2.4 and 3.8 dB more, since the
       stand-ins give the sources more Vsd than the analysis' 0.983 V.
     - run: the ac bench against doc/hand-analysis.md, in doc/ota.md (``signoff run -v signoff/ota.toml`` at
       commit 28d466b).
   * - DR-69 The tail's Vdsat came from the triode part of its sweep, and VINCM had no circuit.
     - At 3 uA/um the tail's Vdsat, 0.23 to 0.32 V on the schematic, lies above the sweep's 0.15 V, which read it
       about 50 mV high. VINCM, half the narrowest window below the top, was a rule that no drawn circuit made.
     - open risk, the input window
     - The window reads the tail and the pair at 0.45 V, and VINCM is modelled as the schematic makes it, a
       follower of six pair fingers on the tail's gate, its body on its source, and a diode of one. The analysis
       gives 0.144 to 0.515 V (``make analysis`` at commit 10abdf6), within 16 mV of the schematic at the
       comparison points.
     - run: the op bench, VINCM 0.128 to 0.626 V with 180.3 mV at least to the edges of the window (``signoff run
       -v signoff/ota.toml`` at commit 28d466b).
   * - DR-70 No diode connection makes VBIAS_CM at fast PMOS and 125 C.
     - At fs 125 C the sources carry 0.8 uA a finger at a Vsg of about 40 mV and a Vsd of about 160 mV. A replica
       whose gate is on its cascode's drain would need that drain above the source node, and a PMOS pull-up on
       VBIAS_CM sits in triode there. The analysis' replica runs force each drain and did not meet it.
     - blocks output_cm_error and output_cm_mismatch
     - A loop senses the replica's current in a diode, sets it against a mirror output on its one high-impedance
       node and drives an NMOS pull-down on a diode of source fingers, whose gate is VBIAS_CM. A 2 pF gate
       capacitor on that node stopped the ringing that the first version showed at tt 27 C.
     - handled at the DC point: ``tests/test_startup.py`` settles every corner within 1 mV, and the op bench puts
       the outputs within 2.7 mV of VCM (``signoff run -v signoff/ota.toml`` at commit 28d466b).
   * - DR-71 The hand analysis' An reference stood on a sink replica that nothing held at the folding node.
     - A sink finger at the sinks' gate voltage that carries less than a sink finger's current falls into triode,
       tens of mV above VSS, so the analysis' reference had no circuit.
     - low
     - An's reference stands on the sink reference's drain, which its cascode replica holds at the folding node's
       voltage, and the sink reference carries its current. The table drops M_an_ref_sink.
     - run: the op bench's ref_fold_out_mv, -13.8 to 10.6 mV against the band over the 30 points (``signoff run -v
       signoff/ota.toml`` at commit 28d466b).
   * - DR-72 The IREF mirrors drift with their drain voltages and temperature.
     - Every bias current is a whole number of IREF / 8 fingers, and each mirror output sees another drain voltage
       than its diode. The absolute currents follow.
     - low, current row
     - The mirrors are at L 4 um. The replicas' ratios do not depend on the drift, since each copies its device
       per finger.
     - run: the core's currents run 1 to 5% over the analysis' at the comparison points of doc/ota.md (``signoff
       run -v signoff/ota.toml`` at commit 28d466b).
   * - DR-73 The references' mismatch moves the core's currents by several percent.
     - Over 30 samples at tt the sink ratio has 5.7% sigma and the tail's 3.9%, the current 30.9 uA sigma up to
       683.3 uA, and the output common mode at the DC point -14.3 to +9.7 mV, 6.4 mV sigma.
     - blocks output_cm_mismatch and current
     - The references sized for mismatch (DR-62), in the analysis after the fifth review.
     - open: ``ota:spec:output_cm_mismatch``. The op bench's samples (``signoff run -v signoff/ota.toml`` at
       commit 28d466b).
   * - DR-74 cascode_n_stack's rc extraction joins some lower-finger sources through about 200 k ohm.
     - A probe of this issue found ``Rw94 S__label4xt0 S__label4xt1 204613`` in its extracted netlist. With the
       extracted resistors shorted the middle node reads 62.5 fF, as the simulation form does, against 71.82 fF.
     - open risk
     - None yet. The cascode's source wiring is looked at with the third review's repairs.
     - open: found outside the tests, so no test holds it yet.
   * - DR-75 Two forms' mismatch sigmas over 30 samples each are a coarse comparison.
     - Each form draws its own samples, and the ratio of two sigmas of 30 samples scatters by about 19%, so two
       equal forms land outside 20% for about one set of seeds in four. A first arrangement with all three forms
       in one deck a seed read 0.69 of the per-instance sigma.
     - low
     - Each form runs alone a seed, as signoff draws its samples, with fixed seeds.
     - ``tests/test_netlist_form.py``. The one-deck arrangement is not a test case, and its 0.69 is named in this
       row.
   * - DR-76 Four binding rows that the unboosted schematic fails stood on pending as not built only.
     - settling, step_size, static_error and gain_fullscale.
     - low, documents
     - The pending rows and the design note say so.
     - open: the four rows stand on signoff/pending.
