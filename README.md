# flat-fold

Area-lean layout primitives for SKY130, and the block they exist for: a fully differential gain-boosted
folded-cascode OTA for a flip-around sample-and-hold at 1.2 V.

Magic's own sky130 device generators draw the devices; `klayout.db` places, wires and rings them; the
sign-off command `signoff` judges DRC, LVS, extraction and the specification.

## Commands

    make         every view of every cell that exists: GDS and netlist of each primitive test case and of its
                 abutment composite (build/gds, build/netlist)
    make test    the project's tests (pytest), then `signoff run signoff/primitives.toml` and
                 `signoff run signoff/ota.toml`

`make extract` writes the extracted netlists that signoff simulates (build/extracted). `.ci/run` installs the
Python packages, runs `make test` and prints the open items.

## Needs

- `signoff`, the project's sign-off command. Its last line is the verdict: only `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of what is
  not met or not built yet, with its reason; no release is cut while it holds a row.
- The sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), Magic, Netgen, ngspice and KLayout's Python
  module (`klayout`, installed by `pip install -e .`).

## Layout

    flatfold/          kit.py (model bins, grid, layers from $PDK_ROOT), magic.py (device generators in
                       batch), device.py, route.py, composite.py, spec.py, primitives/pair.py
    tests/cases/good   primitive specs of the test cases (Python calls, e.g. Pair(...))
    tests/cases/garbled   specs that must be refused, each naming its field
    benches/           ngspice decks (pair.sp: systematic pair offset)
    signoff/           primitives.toml, ota.toml; *.limits.toml and pending are locked copies
    docs/              review.md (the design review's findings and where each is handled), budget.md

The specification is the locked `signoff/ota.limits.toml` and `signoff/primitives.limits.toml`; the plan is
the flat-fold architecture.
