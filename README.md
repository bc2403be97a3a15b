# flat-fold

Area-lean layout primitives for SKY130, and the block they exist for: a fully differential gain-boosted
folded-cascode OTA for a flip-around sample-and-hold at 1.2 V.

Magic's own sky130 device generators draw the devices; `klayout.db` places, wires and rings them; the
sign-off command `signoff` judges DRC, LVS, extraction and the specification.

## Commands

    make         every view of every cell that exists: GDS and netlist of each primitive test case and of its
                 abutment composite (build/gds, build/netlist), and the OTA's netlist from its xschem schematic
                 (build/netlist/ota.spice)
    make test    the project's tests (pytest), then `signoff run signoff/primitives.toml` and
                 `signoff run signoff/ota.toml`

`make extract` writes the extracted netlists that signoff simulates (build/extracted). `make analysis` sweeps
single devices of the kit's models in ngspice over the five model sections and three temperatures, sizes the
OTA from first-order equations at the worst point of every corner, simulates each replica against the device
that it copies, and writes doc/hand-analysis.md and the sizing as build/analysis/sizing.json, which the core's
AC simulation in the tests reads. `make test` runs it and fails when the committed document differs from what
the tree writes, apart from its run line.
`make check-layout` runs the project's own layout checks on the GDS of every case and of its composite, one
line a cell and check, and exits 1 on any FAIL. `make test` runs them first. `.ci/run` installs the Python packages, runs `make test`
and prints the open items.

The layout checks see what DRC, LVS and extraction cannot.

| check | passes when |
|---|---|
| centroid | the fingers of each matched group, grouped by their source and drain nets, share one centroid to within half of the 0.005 um grid, and every row ends in the spec's count of dummy fingers (gate, source and drain on one net) at both ends |
| ring | in each placed copy the tap is one closed loop with every diffusion inside it, under its implant (an ntap also in n-well), and tied through licon, li1, mcon and metal to a label of the spec's body net only |
| em | every met1, met2 and met3 shape and every mcon, via and via2 group of a net with a scheduled current is wide enough, or holds enough cuts, for its share at the technology LEF's DCCURRENTDENSITY (doc/em.md) |

Nets come from the layout and its labels with `klayout.db`. A check that cannot run (a missing or unreadable
GDS, a missing cell, a wrong count of cell boundaries, no declared group) prints FAIL with the reason.

## The OTA

The OTA is drawn in xschem, `cells/ota/ota.sch` with its symbol `ota.sym`, at the hand analysis' sizes: every
device as the layout will draw it, W per finger, nf = 1 and mult = m = its finger count, with the geometry of a
finger whose strips are shared. `make netlist` writes `build/netlist/ota.spice` through the project's `xschemrc`,
which sources the kit's and writes a `.subckt` with the symbol's pins in order, in the symbols' simulation form.
That netlist is what signoff simulates until the layout exists, and the LVS reference after. Its design note,
doc/ota.md, gives its ports, bias and measured figures.

## A spec of your own

A spec file holds one call per cell, such as `Pair(...)`, in the form of the files in `tests/cases/good`. We
save one as `my_pair.py`:

    Pair("my_pair", device="pfet_01v8_lvt", w=8.0, l=0.35, fingers=4, pattern="ABBA", dummies=1,
         ring="ntap", nets={"da": "DA", "db": "DB", "ga": "GA", "gb": "GB", "s": "S", "body": "VDD"})

A current mirror and a cascode stack take the same form:

    Mirror("my_mirror", device="nfet_01v8_lvt", w=9.98, l=0.5, fingers=2, ratios=(2, 2), pattern="ABRBA",
           ring="ptap", nets={"in": "IN", "da": "OUTA", "db": "OUTB", "s": "S", "body": "VSS"})
    Cascode("my_stack", lower="nfet_01v8_lvt", upper="nfet_01v8_lvt", w_lower=39.92, l_lower=0.5,
            fingers_lower=8, w_upper=19.96, l_upper=0.35, fingers_upper=4, ring="ptap",
            nets={"s": "S", "gl": "VBN", "gu": "GU", "m": "M", "d": "D", "body": "VSS"})

The mirror's reference R is diode-connected in the cell, and each output is a whole multiple of it. A
cascode is one stack, or with `stacks=2` a matched pair of stacks A and B whose lower gates share one net.
Its lower and upper devices share diffusion columns, or with `shared=False` stand on two diffusions joined
by a strap, which a stack that mixes nfet_03v3_nvt with a thin-oxide device must.

We build a spec with the `flatfold` command:

    flatfold check my_pair.py                validate only, writes nothing
    flatfold build my_pair.py --out build    draw the cell and its abutment composite
    flatfold check-layout my_pair.py         centroid, dummy, ring and electromigration checks on what was built

For a cell named NAME, `flatfold build` writes

| File                           | Content                                   |
|--------------------------------|-------------------------------------------|
| build/gds/NAME.gds             | layout of the primitive                   |
| build/netlist/NAME.spice       | netlist of the primitive                  |
| build/gds/NAME_abut.gds        | twelve junctions of the cell and one copy |
| build/netlist/NAME_abut.spice  | netlist of the abutment composite         |

A refused spec exits with 2 and names the file, the field and the allowed range. Each finger's W/nf and L must
lie in a model bin of the kit and be a size that Magic's generator draws exactly: it draws in steps of 0.01 um,
so 0.425 um is refused with the nearest sizes it draws, 0.42 and 0.43 um. A missing `$PDK_ROOT` exits with 1
and a message that starts `flatfold: kit:`. Neither writes anything.

`make` installs the Python packages itself (`pip install -e .`, again whenever `pyproject.toml` changes),
and that puts `flatfold` on the PATH. Without make, run `python3 -m pip install -e .` once.

## Needs

- `signoff`, the project's sign-off command. Its last line is the verdict: only `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of what is
  not met or not built yet, with its reason; no release is cut while it holds a row.
- The sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), Magic, Netgen, ngspice, xschem and KLayout's Python
  module (`klayout`, installed by `pip install -e .`).

## Layout

    flatfold/          kit.py (model bins, grid, layers and the generator's spacings from $PDK_ROOT), magic.py
                       (device generators in batch), device.py, place.py (rows of units with their dummies,
                       straps, trunks and ring, for every primitive), route.py, composite.py, spec.py, area.py, primitives/ (the
                       registry of spec calls, pair.py, mirror.py, cascode.py and fields.py, the checks of
                       the fields they share), checks/ (centroid, ring and electromigration checks on the GDS),
                       analysis/ (device sweeps, the reference's equations, replica runs, headroom, the
                       full step, current, noise, the sizing of the OTA and its bias network, and the core's AC
                       simulation), schematic.py (the OTA's netlist against the sizing table, and the start-up
                       comparison)
    tests/faults       planted faults, patches that signoff applies to a copy of the project
    tests/cases/good   primitive specs of the test cases (Python calls, e.g. Pair(...))
    tests/cases/garbled   specs that must be refused, each naming its field
    cells/ota/         the OTA's schematic and symbol (xschem)
    xschemrc           sources the kit's xschemrc; the netlist is a .subckt in the simulation form
    benches/           ngspice decks (pair.sp: systematic pair offset; pair_mc.sp: pair offset under mismatch;
                       mirror.sp: current ratio error; cascode.sp: output resistance gain and middle-node
                       capacitance; ac.sp: the OTA's open-loop gain, ugf and phase margin; op.sp: its DC point,
                       current, margins, replica ratios and references; startup.sp: VDD and IREF ramped from
                       zero, run by tests/test_startup.py), and proxy.py, the per-finger proxy of doc/budget.md
    signoff/           primitives.toml, ota.toml; *.limits.toml and pending are locked copies
    doc/               design_review.rst (the review table), budget.md, em.md (the electromigration rule and one
                       strap worked out), mirror-and-cascode.md, area.md (generated by `flatfold area`),
                       hand-analysis.md (generated by `make analysis`), ota.md (the OTA's design note),
                       netlist-form.md (the schematic's netlist form against extraction)

The specification is the locked `signoff/ota.limits.toml` and `signoff/primitives.limits.toml`; the plan is
the flat-fold architecture.
