# Wiring lumps of the drawn core

Magic extracts the core with capacitance only, and every drawn net becomes one node. The metal
between a device and the rest of its net therefore has no resistance or inductance in the
extraction. `layout/lumps.py` computes both from straps that you tag in the layout, moves the
named device terminals of the extracted netlist onto new nodes and inserts one lump between each
new node and the node it left. The result is the core's netlist for simulation
(`build/layout/gemshunt_core_lumped.sp`). Removing the lumps returns the extraction exactly.

## Tagging straps

A strap is a rectangle on a metal drawing layer in the top cell, with GDS properties:

| Attribute | Value | Meaning |
|---|---|---|
| 1 | `lump NAME AXIS` | the lump it belongs to, and the axis of its current (`x`, `y`, `-x` or `-y`) |
| 2 | `share F` (optional) | fraction of the strap counted, 0 < F <= 1 |
| 3 | `over LAYER` (optional) | a continuous ground sheet on LAYER lies under the whole strap |
| 4 | `return C` or `return C W LAYER` (optional) | the current returns along a line C um across the axis, in the strap's plane, or in a strip W um wide centred there on LAYER |
| 5 | `with LAYER ...` (optional) | other metals joined to the strap along its length that carry its current beside it at DC |
| 6 | `spread W` (optional) | at DC the current spreads over W um across the axis, in a ground joined beside the strap |

The straps of one lump are in series. Tag a return strap that carries the current back under or
beside its feed with the opposite sign (`-x` against `x`), so that their mutual inductance is
subtracted. Use `share` for a strap whose current is picked up along its length, for example
1/3 for a bus that collects the tiles of an array uniformly. On a strap with no ground sheet
under it, `share` scales the resistance only, and the strap's full partial inductance is counted.

A strap over a ground sheet (property 3) carries its return in the sheet, so its inductance is the
loop inductance of a microstrip of its width at the height between the two layers, from Wheeler's
and Hammerstad's quasi-static formulas, L' = mu0/(2 pi) ln(8h/w + w/4h) for w <= h and
L' = mu0/(w/h + 1.393 + 0.667 ln(w/h + 1.444)) above. Its `share` then scales the inductance too,
and it has no mutual inductance with other straps. The arrays are tagged this way: each TopMetal1
neck over Metal5 with share 1, and each TopMetal1 sheet over its Metal5 bottom plates with share
1/3, because the sheet feeds capacitors spread along its length.

A strap with a return line (property 4) holds

L = L_p - M(l, d)

where L_p is its partial self inductance and M the mutual of two filaments of its length l at the
distance d from its centre line to the return (both formulas are in Bounding a lump by hand). This is
the strap's half of the loop L_p + L_r - 2M that it forms with its return. The return's half is left
out, because the return is a signal path, and its share belongs to that path.

A filament is only right while the return is far from the strap compared with both widths. Where the
return runs right over the strap, as a signal over its ground plane does, give the return strip its
width and metal (`return C W LAYER`). The strap then takes its self and mutual inductances from the
geometric mean distances of the rectangular cross-sections (the closed form of the mean of ln r over
two rectangles), so that it holds L_p - M with both terms from the same formula. Far from the strap
this is the filament's figure. For a strap under a return strip as wide as itself, w wide and h
away, it approaches the parallel-plate half mu0 h l / (2 w), where h for plates of even current is
the gap plus a third of the two thicknesses. The strap's other mutuals are taken at geometric mean
distances too, so that a strap cut into pieces end to end keeps its inductance. The return strip
changes neither resistance.

Straps side by side in parallel are not modelled. Where a path runs on stacked layers (the bottom
VSS pin's strap on Metal1 to TopMetal1), tag only the layer facing the return, because at 60 GHz it
carries most of the current, and name the others in property 5. The DC resistance then takes all of
them in parallel, while the 60 GHz resistance and the inductance take the tagged layer alone.

A strap can lie in a ground that is joined beside it far beyond its width, as an interstage ground
plane lies on the tile stacks of two arrays, which are bridged on every row. At 60 GHz the current
stays near its return line and the drawn width holds, but at DC it spreads over the whole joined
height. Property 6 gives the width that carries it (that height, or for a bridge the widths of the
bridges of every joined row), and the DC resistance then counts the strap's length over it instead
of over the strap's width. The 60 GHz resistance and the inductance keep the drawn width.

The script stops with an error, and writes nothing, on a tag on any layer other than a metal drawing
layer, on a property it cannot read, on a return line together with a ground sheet, on a return line
that lies on its own strap, on a return strip that overlaps its strap on the strap's own metal, on a
return strip of no width or on no metal, on a polygon that is not an axis-aligned rectangle, on a
tag below the top cell, on two tagged straps that overlap on one layer, on a spread narrower than
its strap, and on a lump that has no strap.

## Running

```
build/venv/bin/python layout/lumps.py build/layout/gemshunt_core.gds EXTRACTED build/layout/gemshunt_core_lumped.sp --check-strip
```

The script prints each lump's figures as `name = number` lines (`gb1_r_dc_mohm`, `gb1_r_60g_mohm`,
`gb1_l_ph`) and the coupling of every pair of lumps with parallel straps (`k_gb1_gc1`). With
`--check-strip` it also removes the lumps from its output and fails unless the extraction comes
back unchanged.

The move table (`MOVES`), the lump table (`LUMP_NODES`) and the appended ports (`EXTRA_PORTS`) are
at the top of the script. Magic numbers its instances afresh with every change of the drawing, so
a move finds its devices by model and by the nets of their leading terminals (either way round for
a resistor), and by a size where two groups share their nets (the two collector arrays on VCC,
whose cells are 24 and 25 um long). It counts them against the number expected, renames them in
order (xq1_1 to xq1_8, so that benches can probe stage one's collector current) and puts the named
terminals onto new nodes. A move whose model is `C` finds a capacitor element of the extraction by
its two nets. A count that differs, a new node that already exists in the extraction, a new node
that no lump reaches and a new name with another element letter are errors.

## Stage grounds

Magic makes the whole drawn ground one node, so the lumped netlist gives each stage a ground node
of its own (`vss1`, `vss2`, `vss3`). The stage's emitter lump ends on it, and the moves put onto it
the bottom plates of the stage's two arrays, the substrate terminals of its devices (the drawn ring
ties each to the row's Metal1 ground) and the wiring capacitance of its RF nodes and array pins to
ground. The extracted VSS node stays as the bottom VSS pin, with the rppd bodies and the rest of the
wiring capacitance. Five lumps join the grounds:

| Lump | From | To | Path |
|---|---|---|---|
| `s12` | `vss1` | `vss2` | the ground plane under the path from C1's stack to B2's stack |
| `s23` | `vss2` | `vss3` | the ground plane under the path from C2's stack to B3's stack |
| `vss` | VSS | `vss1` | the bottom pin's strap on Metal1 to TopMetal1, as wide as AGC1's tiles, into AGC1 |
| `vssin` | VSSIN | `vss1` | the joiner down from RFIN's lower ground pin and the top two rows of AGB1 |
| `vssout` | VSSOUT | `vss3` | the joiner down from RFOUT's lower ground pin and the top two rows of AGC3 |

The lumped core appends five ports to the extraction, in this order:

| Port | Node |
|---|---|
| AGC2, AGC3 | the pins of the two collector arrays, which the extraction calls VCC |
| SENSE | the Kelvin tap of AGC1 |
| VSSIN | the ground pins above and below RFIN, joined to `vss1` through `vssin` |
| VSSOUT | the ground pins above and below RFOUT, joined to `vss3` through `vssout` |

All the ground pins are labelled VSS, so LVS sees one ground, and only the lumped netlist tells them
apart. A testbench returns each RF port to its own ground pins and ties VSS to the ports'
reference.

The signal from one stage to the next leaves the collector stack (C1 at x = 117.1 um) on TopMetal2,
crosses the coupling capacitor and reaches the base stack (B2 at x = 171.7 um) on its bottom plate's
Metal5 strap, at y = 410 to 436 um. A ground plane lies under that path and carries its return. It
is drawn on Metal1 from the arrays' top (y = 401 um) to the core's edge (y = 436.5 um) and from one
row's ground to the next, joined to both rows and to the top tiles of the two arrays. Metal1 to
Metal4 run together along the arrays' top and under the TopMetal2 feed, while only Metal1 lies under
the coupling capacitor, because a higher metal under its Metal5 bottom plate would load the base. The
plane keeps 1 um from the de-Q loads, their heads and their stacks, and 0.5 um from the collector's
Metal2 drop and load strap. A 1 um gap from one load to the other keeps it below 30 um both ways.
The plane from C2 to B3 is drawn the same way.

Each run of the path is tagged on the plane under it, with the conductor above as its return strip:

| Run | Conductor (return strip) | Plane piece |
|---|---|---|
| collector stack, 11 um | its Metal2, as wide as the collector bus | Metal1 |
| TopMetal2 feed, 11.7 um | the feed, 8 um wide | Metal4 |
| capacitor, first half, 14.1 um | the top plate, TopMetal1, 25 um wide | Metal1 |
| capacitor, second half, 12.5 um | the bottom plate, Metal5, 26.2 um wide | Metal1 |
| bottom plate strap, 5.3 um | the strap, Metal5, 5.5 um wide | Metal1 above the base load |
| base stack, 10 um | its Metal2, 4 um wide | Metal1 |

The current crosses the capacitor evenly over its plates, so it flows in the top plate over half of
the capacitor's length and in the bottom plate over the other half. Each piece is the band of the
plane that the return current fills: as wide as the conductor and its height over the plane (between
mid-planes) on each side, or as the plane is drawn where that is narrower. A return current spreads
about its height on each side of the conductor, and an even current over a much wider band would
understate the plane's share. The base load sits under the bottom plate strap, so that run's piece is
the plane above the load. The path's own half of the loop is in no lump, because the wiring lumps of
the two rows end at the node stacks and the feed, the capacitor and its strap are not tagged.

At DC the current between the stages spreads over the plane and over every row that the two arrays
share, so each piece names the other tile metals (Metal1 to Metal4) in property 5 and carries that
whole height as its spread (358.7 um for `s12`, 412.7 um for `s23`). The ground-pin lumps return
along the row's centre line (y = 424 um). The bottom pin's strap returns through the VCC pin, 85 um
beside it.

A lump with a return line is a closed loop. It couples only to other such lumps, with half of each
one's mutual to the other's return taken off, the same share as in its self inductance: M = M(g1,
g2) - M(g1, r2)/2 - M(r1, g2)/2, with g the straps and r the return lines or strips. It does not
couple to plain straps, whose returns are not drawn. Their partial mutual falls off only as 1/d, so
it would couple the loop to currents that in truth return beside their own straps.

## Metal data

The GDS numbers are from the kit's layout rules (Layer Table), thickness and typical sheet
resistance from its process specification (sections Resistances and Layer Thickness Values). The
60 GHz figures use the finite-thickness formula with current on one face,
Rs = Re[(1 + j)/(sigma delta) coth((1 + j) t/delta)].

| Layer | GDS | t (um) | Rs DC (mohm/sq) | delta at 60 GHz (um) | Rs 60 GHz (mohm/sq) | Ratio |
|---|---|---|---|---|---|---|
| Metal1 | 8/0 | 0.42 | 110 | 0.442 | 117.8 | 1.07 |
| Metal2 to Metal5 | 10/0, 30/0, 50/0, 67/0 | 0.49 | 88 | 0.427 | 100.8 | 1.15 |
| TopMetal1 | 126/0 | 2.0 | 18 | 0.390 | 92.3 | 5.13 |
| TopMetal2 | 134/0 | 3.0 | 11 | 0.373 | 88.4 | 8.04 |

Vias are not in the lumps. The process specification gives 9 ohm for each Via1 to Via4, 2.2 ohm
for each TopVia1 and 1.1 ohm for each TopVia2, so a via field can exceed the metal it joins. You
must add it to the hand bounds below, and keep enough vias that it stays small against the lump.

## Element network

Each lump is written as `ind_q12` writes its loss. The DC resistance and the inductance are in
series, and the 60 GHz excess R_ex = R_60 - R_dc sits in rx = 26/25 R_ex shunted by lx, with
w60 lx = 5 rx. The series inductance is reduced by 5 rx/(26 w60), so the operating point sees R_dc
only and 60 GHz sees exactly R_60 + j w60 L. Coupling between lumps is a `K` element between their
series inductors, set so that it gives the mutual inductance of their parallel straps.

| Element | Nodes | Value |
|---|---|---|
| `rlump_NAME_dc` | first node, `lump_NAME_1` | R_dc |
| `llump_NAME` | `lump_NAME_1`, `lump_NAME_2` | L - 5 rx/(26 w60) |
| `rlump_NAME_ex` | `lump_NAME_2`, second node | rx |
| `llump_NAME_ex` | `lump_NAME_2`, second node | 5 rx/w60 |
| `klump_A_B` | `llump_A`, `llump_B` | M/sqrt(L'_A L'_B) |

## Bounding a lump by hand

Every lump's figures are held between bounds that you work from the drawn shapes. The bounds must
be less than a factor of 2 apart, so that a lump of zero or one scaled twice falls outside them.
If they are not, split the path into more straps and bound each.

Resistance:

1. Follow the current from the device terminal to the far node and split its path into straps,
   each with a length l along the current and a width w across it.
2. Count the squares l/w of each strap. For the upper bound take the longest path through the
   narrowest straps, with no credit for stacked layers in parallel. For the lower bound take the
   shortest path, stacked layers in parallel, and a third of the squares of a bus that collects
   its current uniformly along its length (the array tiles along their bus).
3. Multiply the squares of each layer by its sheet resistance at DC and at 60 GHz from the table.
   At 60 GHz the layer facing the return carries most of the current, so the upper bound of a
   stacked Metal1 and Metal2 ground counts that layer alone.
4. Add the via fields, N vias in parallel giving R_via/N.

Inductance:

1. For each strap on the path, the partial self inductance is
   L = 0.2 nH/mm x l x (ln(2l/(w + t)) + 0.5 + 0.2235 (w + t)/l).
2. Straps at right angles add nothing to each other. Two parallel straps of length l with centres
   d apart (d taken in three dimensions, with the layer heights) have
   M = 0.2 nH/mm x l x (asinh(l/d) - sqrt(1 + (d/l)^2) + d/l), which is about
   0.2 nH/mm x l x (ln(2l/d) - 1) when l is much longer than d.
3. Sum the selves and add 2M for each pair carrying current the same way, subtract 2M for each
   pair carrying it back. The upper bound takes each subtracted M at the largest spacing the
   drawing allows and each added M at the smallest. The lower bound does the opposite.

For example, Q3's emitter return drawn as one TopMetal2 strap 30 um long and 10 um wide is 3
squares: 33 mohm at DC, 265 mohm at 60 GHz and 12.8 pH. Ten TopVia2 in parallel at its end add
110 mohm, more than the strap at DC.

## Bounds of the array lumps

Each array's neck and sheet are TopMetal1 over a ground sheet, so the hand calculation takes each
piece as a parallel-plate line: L = mu0 h (l/w) share and R = Rs (l/w) share, with h the gap to
the ground sheet (0.85 um to Metal5, 4.97 um to Metal1) and Rs the 60 GHz sheet resistance of
TopMetal1 (92.3 mohm/sq). A parallel plate has no fringing field, so it is an upper figure for the
inductance. The rows `lump_*_l` and `lump_*_r` hold the figures that the `lumps` bench reads back
from the simulated netlist between 0.7 and 1.1 times the hand inductance and 0.8 and 1.25 times the
hand resistance. The pieces are those that `layout/core.py` prints.

| Array | Pieces (w x l in um, share) | Squares | Hand L (pH) | Hand R (mohm) | L row (pH) | R row (mohm) |
|---|---|---|---|---|---|---|
| AGB1 | sheet 80.2 x 215.2, 1/3; neck 30 x 9.9, 30 x 15.13 over Metal5; 30 x 9.87 over Metal1 | 2.06 | 3.90 | 190 | 2.7 to 4.3 | 150 to 240 |
| AGC1 | sheet 53.2 x 323.2, 1/3; neck as AGB1's | 3.19 | 5.11 | 294 | 3.6 to 5.6 | 235 to 370 |
| AGB2 | sheet 53.2 x 377.2, 1/3; neck 14.18 x 33.2; root 9.2 x 1.7 | 4.89 | 5.22 | 451 | 3.6 to 5.7 | 360 to 565 |
| AGB3 | sheet 53.2 x 377.2, 1/3; neck 14.18 x 34.9 | 4.82 | 5.15 | 445 | 3.6 to 5.7 | 355 to 560 |
| AGC2 | as AGB3 | 4.82 | 5.15 | 445 | 3.6 to 5.7 | 355 to 560 |
| AGC3 | sheet 53.2 x 377.2, 1/3; neck 14.18 x 33.2; root 7 x 1.7 | 4.95 | 5.28 | 457 | 3.7 to 5.8 | 365 to 570 |

The bench also drives each array's pin on the unpowered core at 60 GHz and prints the whole
impedance that the inductor's return sees (`agb1_r_60g_mohm`, `agb1_x_60g_ohm`), which adds the
capacitors' own loss and the parallel paths to the lump.

## Bounds of the ground lumps

The bottom pin's strap and the ground-pin lumps are bounded by hand as straight bars from the drawn
shapes: the strap as one bar, the joiner as a bar from the lower pin's centre down to the array's top
edge, and the band as one bar 53 um wide along the whole path, with its return line 49.5 um from its
centre. L is the bar formula less the return's mutual, and R counts squares at the 60 GHz sheet
resistance of the tagged layer (117.8 mohm/sq on Metal1, 100.8 mohm/sq on Metal4 and Metal5,
92.3 mohm/sq on TopMetal1).

The sheet lumps are bounded run by run as microstrips. The plane holds half of each run's loop, from
the microstrip formula above with the conductor's width and its gap over the plane (from the plane's
top to the conductor's bottom). The bottom plate strap is taken over Metal1 at its own gap, although
its base load holds the plane beside it. R counts the squares of the plane pieces and adds the Via1
to Via3 fields that join the feed's Metal4 piece to Metal1, once on the way in and once on the way
out (840 vias a layer under the first feed, 792 under the second). The script couples the runs end
to end, which the sum of halves leaves out, and comes out 1.5% (`s12`) and 2.5% (`s23`) above the
hand figure.

The rows `lump_*_l` and `lump_*_r` hold the figures between 0.8 and 1.3 times the hand inductance and
0.8 and 1.25 times the hand resistance.

| Lump | Pieces (w x l in um) | L_p less M (pH) | Hand L (pH) | Hand R (mohm) | L row (pH) | R row (mohm) |
|---|---|---|---|---|---|---|
| `vss` | strap 53 x 76.4 on TopMetal1, return 92 um away | 25.7 - 6.0 | 19.7 | 133 | 15.7 to 25.6 | 106 to 166 |
| `vssin` | joiner 6 x 16.5 on Metal4; band 53 x 80.2 on Metal5 | 7.3 + 28.0 - 11.3 | 24.1 | 430 | 19 to 31 | 345 to 535 |
| `vssout` | joiner 6 x 9 on Metal4; band 53 x 53.2 on Metal5 | 3.0 + 15.0 - 5.3 | 12.8 | 252 | 10.2 to 16.6 | 200 to 315 |

| Run | Conductor (w x l in um) | Gap (um) | Half loop, `s12` / `s23` (pH) | Plane piece (w in um), `s12` / `s23` |
|---|---|---|---|---|
| collector stack | Metal2, 6 or 4 x 11 | 0.54 | 0.49 / 0.67 | Metal1, 7.99 / 5.99 |
| feed | TopMetal2, 8 x 11.7 | 6.68 over Metal4 | 2.27 | Metal4, 16.81 / 15.94 |
| capacitor, first half | TopMetal1, 25 x 14.1 | 4.97 | 1.16 | Metal1, 26.93 |
| capacitor, second half | Metal5, 26.2 x 12.5 | 3.63 | 0.78 | Metal1, 26.93 |
| bottom plate strap | Metal5, 5.5 x 5.3 | 3.63 | 0.92 | Metal1, 4.75 / 4.62 |
| base stack | Metal2, 4 x 10 | 0.54 | 0.61 | Metal1, 5.99 |

| Lump | Hand L (pH) | Plane squares | Via fields (mohm) | Hand R (mohm) | L row (pH) | R row (mohm) |
|---|---|---|---|---|---|---|
| `s12` | 6.22 | 5.15 of Metal1, 0.70 of Metal4 | 64 | 741 | 5.0 to 8.1 | 590 to 925 |
| `s23` | 6.41 | 5.64 of Metal1, 0.73 of Metal4 | 68 | 806 | 5.1 to 8.3 | 645 to 1010 |

The bottom pin's strap is slit down its middle, because metal wider than 30 um both ways needs slits
(Slt.c). The slits narrow it to 50 um over 60 um of its length, which adds 5% to its resistance.

### DC resistance

The supply current of all three stages reaches the VSS pin through `vss`, and that of stages two and
three crosses `s12` and `s23` on its way, so these three lumps also have rows on their DC resistance
(`lump_*_r_dc`). Each joiner and bridge of the other lumps has every metal under its tagged one.

The bottom pin's strap has every metal from Metal1 to TopMetal1, joined by via fields over its whole
area, so both bounds take the six in parallel (9.08 mohm/sq). The lower bound counts TopMetal1's
76.4 um over the full 53 um width. The upper bound counts the 78.5 um that Metal1 to Metal5 run up to
the bottom row of tiles, over the 50 um beside the slits, and adds the TopVia1 field (5,040 vias).

A sheet lump's DC current spreads over its plane and every row that the two arrays under it share,
along the 64.6 um from the collector stack to the far side of the base stack. The lower bound takes
the shared rows as continuous sheets of Metal1 to Metal5 (18.3 mohm/sq), in parallel with the
plane's Metal1 to Metal4 along the arrays' top (7.57 um, 23.2 mohm/sq) and its Metal1 above without
the holes (26.93 um). The upper bound takes the arrays' Metal5 sheets over the shared rows and the
Metal5 bridges between the arrays, in parallel with each row of tiles counted as its own strip of
Metal1 to Metal4. In that strip the current spreads at 45 degrees from the 4 um bridge on one side
of a tile and gathers to the bridge on the other side (2.03 squares a tile, and the same share of
that for the part of a tile that the run covers), and each gap between tiles counts as its bridge
(0.25 square inside an array, 0.5 between two arrays). The plane adds its Metal1 to Metal4 along the
arrays' top and 15.43 um of Metal1 above, which is all that it keeps beside the collector's drop.
The rows hold the figure between 0.95 times the lower bound and the upper bound.

| Lump | Lower bound (mohm) | Upper bound (mohm) | DC row (mohm) |
|---|---|---|---|
| `vss` | 1.44 squares, 13.1 | 1.57 squares and 0.44 of TopVia1, 14.7 | 12.4 to 14.7 |
| `s12` | 3.66 of the rows with 113 of the plane, 3.55 | 20.4 of Metal5 with 10.7 of tiles and 138 of the plane, 6.69 | 3.38 to 6.69 |
| `s23` | 3.14 of the rows with 113 of the plane, 3.05 | 17.5 of Metal5 with 9.48 of tiles and 138 of the plane, 5.89 | 2.90 to 5.89 |

The lumps hold no DC resistance for the height of the arrays between the bottom pin's strap and the
row, because every plate of a stage's arrays is on that stage's ground node. The stages' supply
current crosses that height on its way to the strap. AGC1 alone would add 6.1 squares of its tile
stacks, 110 to 200 mohm by the two methods above, and the arrays joined beside it on every row carry
part of the current. The stage grounds in the drawing therefore sit further above the VSS pin than the
operating point of the lumped core shows.
