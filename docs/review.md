# flat-fold: review table

Each finding of the flat-fold design review, and each case of the second review of the plan, with the test
or run that shows it handled, or `open:` and the part that will handle it. Parts are the issues of the flat-fold
architecture, section 11.

## Design review (DR-01 to DR-14)

| finding | status | where |
|---|---|---|
| DR-01 small-signal benches have no valid DC point | open: OTA core, ac and op benches (part 7); SC-CMFB (part 9) | CMC port, bench loops, op_consistency row |
| DR-02 window rows need a cut loop | open: boosters and window bench (part 8) | flatfold:check:loop_cut on signoff/pending |
| DR-03 xschem writes no top-level .subckt | open: xschemrc and schematic netlisting (part 6) | primitives' netlists are written by the library, not xschem |
| DR-04 beta misses the gate capacitance | open: loopgain and settle benches (part 9) | |
| DR-05 validation accepts sizes no bin covers | handled | flatfold/kit.py reads the bins of libs.tech/combined; tests/test_kit.py::test_outside_every_bin_refused (nfet_03v3_nvt at L = 1.0 and 0.91 um refused), ::test_bin_inside_and_edges, ::test_missing_model_file_fails; tests/test_spec.py garbled l_below_bin, wf_below_bin |
| DR-06 pending rows for unbuilt faults | handled | all five [[fault]] entries declared at their real paths in signoff/primitives.toml and signoff/ota.toml; `signoff run` reports each missing patch as an error on the locked list (OPEN) |
| DR-07 the settling bench cannot make its 1 V step | open: ping-pong settle bench (part 9) | |
| DR-08 planted faults may not turn pass to fail | open: centroid check with a dummies = 2 case (part 4); booster faults (part 8) | the dummies = 2 test case exists: tests/cases/good/pair_p_baab2.py |
| DR-09 the abutment set misses junction kinds | handled for pair; open: dnw_ring beside an ntap-ringed pair (part 5) | flatfold/composite.py: twelve junctions per test case in one cell (*_abut), netlist sharing only the ring net (tests/test_pair.py::test_composite_netlist_shares_only_the_ring_net); signoff drc and lvs of each *_abut cell |
| DR-10 benches may not fit CI | open: every bench part; first rows in docs/budget.md | |
| DR-11 the 1 V step reaches the triode edge at 1.14 V | open: hand analysis, headroom table (part 2 of section 11) | flatfold:part:hand_analysis on signoff/pending |
| DR-12 the paper's bandwidth target is too low; 600 uA unallocated | open: hand analysis (part 2) | |
| DR-13 Cs sized to kT/C alone | open: hand analysis (part 2) | |
| DR-14 parts were topics | handled | the first part built first: the pair from spec through signoff in CI |

## Second review of the plan (cases found by reading; none simulated here)

No part that these cases concern exists yet, so no simulation could show them; each is judged by reading
the plan, and each held for the plan as written.

| case | held | status | rule for the part that will carry it |
|---|---|---|---|
| R2-1 VBIAS_CM must track the corner, but nothing generates it | yes | open: OTA core and bias (part 7); stands under flatfold:cell:ota | VBIAS_CM is made inside the OTA from a replica of the CMC-controlled current source, biased from IREF; the pin is a monitor that no bench drives |
| R2-2 settling can pass with the CMFB clocks stopped | yes | open: SC-CMFB and settle bench (part 9); stands under ota:spec:settling | PHI1 and PHI2 change only at hold boundaries, with a stated non-overlap; the settle bench runs with the clocks active and covers holds that begin in either phase |
| R2-3 no binding row checks the output common mode against VCM | yes | open: op bench (part 9) prints the clocked output common mode against VCM; the limit comes from the headroom table (part 2) | a binding row at every corner needs the lock's owner: the project may not add rows to the locked specification or pending list |
