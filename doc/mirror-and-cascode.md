# flat-fold: the current mirror and the cascode stack

## Mirror

A mirror is a reference R and one or more outputs A, B ... of one device, W and L common. Every unit holds an
even number of fingers, so that it has its source at both ends and shares those columns with its neighbours.
The reference is diode-connected in met3: its drain strap lands on the trunk of the gate taps. Each output is
a whole multiple of the reference, and validation refuses a pattern whose letters do not share one centroid
or whose unit counts do not give the declared ratios.

We measure each output's current against N times the input with its drain held at the input's voltage
(`benches/mirror.sp`). On the schematic netlist the ratio errs by several percent at the corners, because the
kit's corner shift of Vth scales with an instance's total width. The extracted netlist holds one instance a
finger, and there only the wiring and the diffusion ends remain.

## Cascode stack

A stack is a lower and an upper device of one polarity in series. In the shared form a unit runs from a
source column through the lower fingers to the middle node, through the upper fingers and back, and ends in
one lower finger on a source column again:

    S (M S)^a M (D M)^b S        lower 2a + 2 fingers, upper 2b

Lower and upper L may differ, and they take one finger width. Units alternate in orientation along a row, so
that the lower and the upper fingers of stacks A and B share one centroid each. In a pair of stacks the lower
gates share one net, strapped on met2 from both sides, and each upper gate takes its own li1 strap, A's above
the row and B's below.

In the split form the lower device (source columns at both ends) and the upper device (middle-node columns at
both ends) stand on two diffusions, joined by the middle node's met2 strap. A stack that mixes nfet_03v3_nvt
with a thin-oxide device must be split (hvdifftap.21 to .23), and the placer keeps the thin-oxide diffusion
0.18 um outside the thick-oxide marker.

We judge each stack's output resistance over its lower device's alone at the OTA's rest point, outputs at
VCM = 0.545 V and middle nodes at the folding node's 0.135 V or the sources' drains' 0.983 V
(`benches/cascode.sp`). The bench moves its gate sources until every middle node and current is met, then
takes every figure from one AC run at 1 MHz.

## Results

From `signoff run -v signoff/primitives.toml --only spec` at commit 9d3d1ad, on the extracted netlists with
wire resistance, at the 30 points.

| figure | limit | least or worst | where |
|---|---|---|---|
| mirror ratio error | 1% at most | 0.211% | mirror_n_sink output A, ff -40 C 1.14 V |
| cascode output resistance gain | 10 at least | 14.75 | cascode_nvt_split, ff 125 C 1.26 V |

The pairs of stacks read 62.6 to 68.2 (cascode_n_fold) and 14.9 to 17.0 (cascode_p_src) over the points.

The split form's extra capacitance at the middle node is that of cascode_n_split over cascode_n_stack, the
same devices drawn both ways.

| figure | over the 30 points |
|---|---|
| middle node of cascode_n_stack, shared | 63.2 to 84.2 fF |
| middle node of cascode_n_split | 65.4 to 88.0 fF |
| extra of the split form | 2.2 to 3.8 fF |
| middle node of cascode_nvt_split | 64.4 to 83.4 fF |

The hand analysis sizes the NMOS cascodes as nfet_01v8_lvt sharing the sinks' diffusion, so its folding pole
carries no split. Where a native cascode is chosen, w_p2 takes this extra, 3 to 4% of the middle node.
