# flat-fold: the netlist form of the schematic

The OTA's schematic is netlisted in the symbols' simulation form. Each device is one instance of the kit's
subcircuit with the width of one finger, nf = 1, mult = m = its finger count, and the geometry of one finger
whose strips are shared with its neighbours:

| form | card of the sink reference, 2 fingers of 4.99 / 0.5 um |
|---|---|
| simulation | `XMR IN IN S VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.99 nf=1 ad=0.72355 as=0.72355 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2` |
| LVS | `XMR IN IN S VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.99 nf=1 m=2` |
| one instance a finger | two cards of `W=4.99 nf=1` with the simulation form's geometry and no mult |

The kit divides each device's Vth mismatch by sqrt(l w mult), and ngspice applies m to the one draw of the
instance. With mult an m-finger device therefore has the mismatch of its whole area, as the extraction's
fingers have together. The LVS form gives it the mismatch of one finger and no junction at its drain and
source. The extraction writes the same finger geometry (ad = 0.72355 um2 and pd = 5.28 um for a 4.99 um
finger inside a row), so the simulation form also carries the junctions that the layout has.

## How we check it

`tests/test_netlist_form.py` writes each card of a generated netlist in the three forms and compares them
by simulation.

- Mismatch. We bias mirror_n_sink as `benches/mirror.sp` does, 4.99 uA into IN and both outputs held at
  V(IN) (`tests/cases/netlist_form/mirror_mc.sp`). Each form runs alone on seeds 1 to 30, at tt_mm with
  MC_MM_SWITCH = 1, 27 C and 1.2 V, one ngspice thread a run, a run a seed as signoff draws its samples
  (`.option seed=N`). The figure is each output's current sigma in % of its mean, and the root mean square
  of the two outputs. The simulation form must lie within 20% of one instance a finger. The LVS form is
  printed beside them.
- Capacitance. We run `benches/cascode.sp` with cascode_n_stack in the simulation form and as extracted by
  `signoff extract` (wire resistance and capacitance) into the test's own folder, the other stacks as
  generated. The bench brings each copy to the same point (middle node at 0.135 V, 19.96 uA in the lower
  device, drain at 0.545 V) and reads the middle node's capacitance from a 1 MHz test current. The
  simulation form must lie within 20% of the extracted netlist.

A missing GDS or netlist of cascode_n_stack fails the test with the file and `make
build/gds/cascode_n_stack.gds`, which `make test` runs through check-layout. Any ngspice error, a figure
printed other than once or not as a number, and a gate search that ends unfound fail as well.

## Results

From `python3 -m pytest -q -s tests/test_netlist_form.py` at commit 0e1a4c2, with the test and its deck
from the working tree. 42 passed in 29.6 s on two ngspice runs at a time (FLATFOLD_JOBS = 2).

| mirror_n_sink, 30 seeds | OUTA | OUTB | both | against one instance a finger |
|---|---|---|---|---|
| one instance a finger | 7.18 % | 7.50 % | 7.34 % | |
| simulation form | 7.70 % | 8.02 % | 7.87 % | +7.2 % |
| LVS form | 12.49 % | 12.77 % | 12.63 % | 1.72 times |

The LVS form reads 1.72 times high, near the sqrt(2 / 0.75) = 1.63 that one finger's mismatch in each
device gives for a 2-finger reference and 4-finger outputs. For a single device the factor is the square
root of its finger count, 4 for the 16-finger device of DR-61.

Each form draws its own samples, so the 20% bar is coarse. A sigma from 30 samples scatters by about 13%
and the ratio of two such sigmas by about 19%. Two equal forms then land outside 20% for about one set of
seeds in four, and this mirror's LVS form inside it for about one in twenty. The seeds are fixed, so the
test gives the same answer on every run.

| cascode_n_stack, middle node at 1 MHz | capacitance | against extracted |
|---|---|---|
| extracted, rc | 71.82 fF | |
| simulation form | 62.59 fF | -12.9 % |
| LVS form | 52.61 fF | -26.7 % |

The simulation form's 9.98 fF over the LVS form are the junctions of the twelve finger strips on the
middle node. The extracted figure also holds the node's wiring, which no schematic form carries.
