# flat-fold: electromigration check

We check on the GDS that every metal shape and via group of a net with a scheduled current is wide enough,
or holds enough cuts, for the current it carries. The spec of each primitive declares its scheduled currents
(`current`, net to A). The limits are the DCCURRENTDENSITY AVERAGE figures of the kit's technology LEF,
`libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` under the kit's root, given there for
Tj = 90 C. `make check-layout` runs the check (flatfold/checks/em.py) on each primitive and on each placed
copy of its abutment composite, and prints one `em` line a cell.

## The rule

- A met1, met2 or met3 shape that carries a current I is at least I / J wide, with J in mA/um.
- A via group carries I with at least I / J_cut cuts, rounded up, with J_cut in mA per cut. A group is the
  mcon, via or via2 cuts that join one lower and one upper shape of the net.
- A strap or a trunk carries the whole current of its net.
- A column carries only its fingers. A column is the met1 stripe over one source or drain column of the
  diffusion, with its mcon and via groups. It carries the sum of the currents of the fingers beside that
  diffusion, and never more than the current of its net.
- A finger carries I / n of each of its two sides, whichever is larger. I is the side's scheduled current
  and n the number of fingers on that net that are not dummies. A side without a scheduled current gives
  nothing, and a dummy carries nothing.
- li1 has no figure in the LEF, so it carries no scheduled current. We check neither li1 nor licon.

The sum over a column is conservative at the middle node of a stack. A column between a lower and an upper
finger carries less than the sum of their currents.

## How the check reads the layout

We find nets from the labels, as the centroid and ring checks do. We merge the shapes of one net on one
layer, and give each merged shape a KLayout width check at its required width. A notch or a narrow arm of an
L therefore fails where it is, whatever the drawing code meant to draw. A met1 shape that lies over
diffusion of its own net is a column, and any other metal shape is a strap.

The margin of a shape is its narrowest width over I / J. The margin of a via group is its cuts times J_cut
over I. A cell passes when no margin is below 1, and its line names the least margin and where it is, then
the least margin on each layer with the net that has it. A FAIL line names the cell, net, layer, drawn width
or cuts, the required width or cuts and the current.

The check fails when the LEF is missing, when a DCCURRENTDENSITY line of it does not parse, and when a layer
carries a scheduled current without a figure in the LEF. It also fails when a net of the spec has no labelled
shape on met1, met2 or met3, and when one net carries the currents of two.

## One strap of pair_p_ota, worked out

We work out one strap from the LEF's figure and the GDS, the source strap of pair_p_ota on met2. Its net TAIL carries 200 uA. The strap is
one met2 rectangle in build/gds/pair_p_ota.gds from (-0.040, 1.405) to (13.560, 2.135) um, under the TAIL
label at (6.760, 1.770) um. We read it with klayout.db.

| quantity | value | source |
|---|---|---|
| current of TAIL | 200 uA | tests/cases/good/pair_p_ota.py |
| J of met2 | 2.8 mA/um | the LEF |
| required width | 0.0714 um | 0.2 mA / 2.8 mA/um |
| drawn width | 0.730 um | the GDS |
| margin worked out | 10.22 | 0.730 um / 0.0714 um |
| margin printed | 10.22 | `met2 10.22 (TAIL)` in the line below |

The worked-out figure and the printed one agree to the last digit, so a slip of a factor of 2 in the check's units
or widths would show. At the commit that adds this note, `make check-layout` prints for the cell

```
PASS em pair_p_ota: least margin 4.80, net DN on via2, 1 cut at (1.045, 0.895) um, needs 1 cut for 100 uA; least on each layer met1 29.12 (DN), met2 10.22 (TAIL), met3 24.82 (TAIL), mcon 100.80 (DN), via 23.20 (DN), via2 4.80 (DN); 1 placed copy
```

The least margin is the one via2 cut that lands each drain strap on its met3 trunk, 0.48 mA for 100 uA. The
two via2 cuts of TAIL hold 200 uA with the same margin. Each met1 column carries two fingers of 12.5 uA.
