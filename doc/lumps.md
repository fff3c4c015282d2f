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

Straps side by side in parallel are not modelled. Where a path runs on stacked layers (the plane
under an interstage feed, on Metal1 to Metal4), tag only the layer facing the return, because at
60 GHz it carries most of the current, and name the others in property 5. The DC resistance then takes all of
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
ground. The wiring capacitance of RFIN and RFOUT goes to VSSIN and VSSOUT instead, because they lie
over their ports' planes, mostly near the pins. The extracted VSS node stays as the VSS pin, with
the rppd bodies and the rest of the wiring capacitance. Five lumps join the grounds:

| Lump | From | To | Path |
|---|---|---|---|
| `s12` | `vss1` | `vss2` | the ground plane under the path from C1's stack to B2's stack |
| `s23` | `vss2` | `vss3` | the ground plane under the path from C2's stack to B3's stack |
| `vssin` | VSSIN | `vss1` | the ground plane under RFIN's path, from RFIN's ground pins to B1's stack |
| `vssout` | VSSOUT | `vss3` | the ground plane under RFOUT's path, from RFOUT's ground pins to C3's stack |
| `vss` | VSS | VSSIN | the VSS pin's stack across RFIN's ground column |

The lumped core appends five ports to the extraction, in this order:

| Port | Node |
|---|---|
| AGC2, AGC3 | the pins of the two collector arrays, which the extraction calls VCC |
| SENSE | the Kelvin tap of AGC1 |
| VSSIN | the ground pins above and below RFIN, joined to `vss1` through `vssin` |
| VSSOUT | the ground pins above and below RFOUT, joined to `vss3` through `vssout` |

All the ground pins are labelled VSS, so LVS sees one ground, and only the lumped netlist tells them
apart. A testbench returns each RF port to its own ground pins and ties VSS to the ports' reference.

The signal from one stage to the next leaves the collector stack (C1 at x = 117.1 um) on TopMetal2,
crosses the coupling capacitor and reaches the base stack (B2 at x = 176.8 um) on its bottom plate's
Metal5 strap, at y = 437 to 463 um. A ground plane lies under that path and carries its return. It
is drawn on Metal1 from the arrays' top (y = 428 um) to the core's edge (y = 463.5 um) and from one
row's ground to the next, joined to both rows and to the top tiles of the two arrays. Metal1 to
Metal4 run together along the arrays' top and under the TopMetal2 feed, while only Metal1 lies under
the coupling capacitor, because a higher metal under its Metal5 bottom plate would load the base. The
plane keeps 1 um from the de-Q loads, their heads and their stacks, and 0.5 um from the collector's
Metal2 drop and load strap. A 1 um gap from one load to the other keeps it below 30 um both ways.
The plane from C2 (x = 220.2 um) to B3 (x = 279.9 um) is drawn the same way. Each path is 59.7 um
from stack to stack, under the floorplan's limit of 60 um.

Each run of the path is tagged on the plane under it, with the conductor above as its return strip:

| Run | Conductor (return strip) | Plane piece |
|---|---|---|
| collector stack, 11 um | its Metal2, as wide as the collector bus | Metal1 |
| TopMetal2 feed, 16.8 um | the feed, 8 um wide | Metal4 |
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
whole height as its spread (358.7 um for `s12`, 412.7 um for `s23`).

A lump with a return line is a closed loop. It couples only to other such lumps, with half of each
one's mutual to the other's return taken off, the same share as in its self inductance: M = M(g1,
g2) - M(g1, r2)/2 - M(r1, g2)/2, with g the straps and r the return lines or strips. It does not
couple to plain straps, whose returns are not drawn. Their partial mutual falls off only as 1/d, so
it would couple the loop to currents that in truth return beside their own straps.

## Port grounds

Each RF port sits between two ground pins on a column of Metal1 to Metal4, 6 um wide, on the core's
edge (ground-signal-ground), and a ground plane joins that column to its stage's row under the
port's own path, so that the port's return runs beside its signal. The input path runs from RFIN's
pin on a Metal5 strap to the bottom plate of the input capacitor (23 x 27.2 um), through the
capacitor, from its top plate on TopMetal2 to B1's stack, and on B1's base lead to the row. The
output path runs from C3's stack (6 um long, 8 um high) on TopMetal2 over the output capacitor (19 x
33 um) and from its bottom plate on a Metal5 strap to RFOUT's pin. Both capacitors keep the area of
a 25 um cap_cmim but stand tall across their paths, because a capacitor's share of the loop grows
with its length over its width.

The planes are Metal1 from the band under their stages (Emitter returns) to the core's edge, with
Metal1 to Metal4 in the pin columns. The output plane reaches down to AGC3's top tiles, with Metal1
to Metal4 along them, and the input plane stops 2 um above AGB1's, so that its Metal1 stays under
30 um tall up to the gap beside the input capacitor (Slt.c). Only Metal1 lies under the input
capacitor, because capacitance on RFIN costs S11 (4 fF more moved S11 at typ by 0.5 dB in `sparam`
on the extracted core). Metal1 to Metal3 lie under the output capacitor and 4.5 um below it: this
loads RFOUT with about 8 fF more, and cuts the capacitor's share of `vssout` from 0.75 to 0.49 pH.
Each plane is wider than 30 um both ways, so a 1 um gap in its Metal1 runs beside the capacitor
(Slt.c), and never under the capacitor or under a tagged run. On the output the gap lies between the
capacitor and the pin column, and the hole of C3's load breaks the rest. C3's de-Q load stands in
the band under the output capacitor: its top head is stacked to TopMetal2 and joined to the
capacitor's top plate from below, and its bottom head drops on TopMetal1 onto AGC3's sheet, under
stage three's emitter strap. The output plane keeps 1 um from it.

Each run of each port path is tagged on the plane under it, as under the interstage paths:

| Lump | Run | Conductor (return strip) | Plane piece |
|---|---|---|---|
| `vssin` | RFIN strap, 7.4 um | Metal5, 8 um wide | Metal4 |
| `vssin` | input capacitor, first half, 12.1 um | the bottom plate, Metal5, 28.4 um wide | Metal1 |
| `vssin` | input capacitor, second half, 12.1 um | the top plate, TopMetal1, 27.2 um wide | Metal1 |
| `vssin` | feed to B1's stack, 2.4 um | TopMetal2, 8 um wide | Metal1 |
| `vssin` | B1's stack, 10 um | its Metal2, 8 um wide | Metal1 |
| `vssout` | C3's stack, 6 um | its Metal2, 8 um wide | Metal1 |
| `vssout` | link to the output capacitor, 1 um | TopMetal2, 8 um wide | Metal1 |
| `vssout` | output capacitor, first half, 10.1 um | the top plate, TopMetal1, 33 um wide | Metal3 |
| `vssout` | output capacitor, second half, 10.1 um | the bottom plate, Metal5, 34.2 um wide | Metal3 |
| `vssout` | RFOUT strap, 7.5 um | Metal5, 8 um wide | Metal4 |

Each capacitor's band lies within its plane. At DC each piece carries its current over the plane and
every row of the array below it (275.7 um for `vssin`, 439.7 um for `vssout`), and a Metal5 strip
down AGB1's left edge joins RFIN's column to every row of AGB1.

The VSS pin is a TopMetal1 pin on RFIN's column below the lower ground pin, with every TopVia1 and
Via4 cut that its area holds. The supply current of all three stages therefore returns through
`vssin` and `vss`. `vss` is the pin's stack across the column, a plain strap with no return drawn,
and it ends on VSSIN. Once the integrator joins VSS, VSSIN and VSSOUT, `vss` carries no current, and
stage one's ground reaches the joined pins through `vssin` alone.

## Emitter returns

Stage one's emitters return through 28 pH and stage three's through 38 pH of drawn metal (`e1`,
`e3`), while stage two's return straight down the Metal5 under its row (`e2`, 2.2 pH). AGB1 and
AGC3 hang one tile pitch (27 um) lower than the other arrays, which leaves a band of that height
under stage one's and stage three's rows, and each emitter return runs there on TopMetal2 over the
plane's Metal1, so its loop is a microstrip whose return the plane carries.

Each row's emitters sit on a bar of their own, on Metal2 and Metal3 from 2.5 um below the row's
centre to 1 um above it (Metal2 narrows to 1.55 um across each device), 1 um from the base bus and
2.5 um from the collector bus. The bar
carries the emitter current to a riser at the row's end, with every Via3 to TopVia2 cut that the
riser holds, and touches neither the rings nor the ground. The rings keep their contacts on the row's
Metal1 ground, and the Metal5 over the row, which grounds the necks above, stays on the stage ground
without a cut to the bar. Stage one's riser stands in its base lead, between B1's stack and the
first device, and AGB1's neck is 26 um wide to clear it. Stage three's stands between the last
device and the collector stack, 5 um below the stack.

| Lump | Path |
|---|---|
| `e1` | the bar to the riser in B1's lead, a leg down across the base bus to the band, and a leg along the band to a landing on RFIN's column, joined to the column's Metal5 |
| `e3` | the bar to the riser beside C3's stack, a leg down beside AGC3's neck, a leg along the band's bottom under C3's load, and a leg up to a landing beside RFOUT's column, stacked to Metal1 and joined to the column's Metal4 |

Each strap therefore lands on its stage's ground next to the column that its port's ground pins
stand on, and no emitter current crosses `s12`, `s23` or an access lump to reach its landing. The
plane under the strap carries the strap's return back to the row, so the lump ends on the stage's
ground node. The
bar is tagged on Metal3 with Metal2 in property 5, over Metal1 and with a third of its span, because
the devices feed it along its length. Each TopMetal2 leg is tagged over Metal1, and microstrip pieces
have no mutual inductance in the script.

What the lumps leave out of these two:

- The emitters and the ground are one drawn net, so the extraction holds no capacitance between the
  emitter metal and the ground: the bar under the Metal5, the riser and the strap over the plane, by
  estimate about 9 fF on `e1` and 6 fF on `e3` where it counts at the emitter. At 60 GHz this makes
  each return act about 4% larger than its lump.
- Stage one's leg crosses over the base bus for 8 um, and stage three's leg runs 1.7 um beside AGC3's
  neck for 37 um. Both stand between the strap and the plane or beside it, which lowers the strap's
  inductance there a little, and the bus adds 0.3 fF between B1 and the emitters.
- Metal2 narrows to 1.55 um across each device, so the bar's DC resistance is up to about 15% above
  the script's, which counts Metal2 as wide as Metal3.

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

For example, a TopMetal2 strap 30 um long and 10 um wide with no return drawn is 3 squares: 33 mohm
at DC, 265 mohm at 60 GHz and 12.8 pH. Ten TopVia2 in parallel at its end add 110 mohm, more than
the strap at DC.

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
| AGB1 | sheet 80.2 x 215.2, 1/3; neck 26 x 36.9, 26 x 15.13 over Metal5; 26 x 9.87 over Metal1 | 3.28 | 5.46 | 302 | 3.8 to 6.0 | 240 to 380 |
| AGC1 | sheet 53.2 x 323.2, 1/3; neck 30 x 9.9, 30 x 15.13 over Metal5; 30 x 9.87 over Metal1 | 3.19 | 5.11 | 294 | 3.6 to 5.6 | 235 to 370 |
| AGB2 | sheet 53.2 x 377.2, 1/3; neck 14.18 x 33.2; root 4.1 x 1.7 | 5.12 | 5.47 | 472 | 3.8 to 6.0 | 380 to 590 |
| AGB3 | sheet 53.2 x 377.2, 1/3; neck 14.18 x 33.2; root 11 x 1.7 | 4.86 | 5.19 | 449 | 3.6 to 5.7 | 360 to 560 |
| AGC2 | sheet 53.2 x 377.2, 1/3; neck 14.18 x 34.9 | 4.82 | 5.15 | 445 | 3.6 to 5.7 | 355 to 560 |
| AGC3 | sheet 53.2 x 377.2, 1/3; neck 14.18 x 61.9 | 6.73 | 7.19 | 621 | 5.0 to 7.9 | 495 to 780 |

AGB1's and AGC3's necks cross the band under their stages over Metal5, 27 um more than the others,
and AGB1's is 26 um wide to clear stage one's emitter riser.

The bench also drives each array's pin on the unpowered core at 60 GHz and prints the whole
impedance that the inductor's return sees (`agb1_r_60g_mohm`, `agb1_x_60g_ohm`), which adds the
capacitors' own loss and the parallel paths to the lump.

## Bounds of the ground lumps

The sheet lumps and the port lumps are bounded run by run as microstrips. The plane holds half of
each run's loop, from the microstrip formula above with the conductor's width and its gap over the
plane (from the plane's top to the conductor's bottom). R counts the squares of the plane pieces at
the 60 GHz sheet resistance of their metal (117.8 mohm/sq on Metal1, 100.8 mohm/sq on Metal3 and
Metal4) and adds the via fields that the current crosses from one piece's metal to the next.

For `s12` and `s23` the bottom plate strap is taken over Metal1 at its own gap, although its base
load holds the plane beside it, and the via fields join the feed's Metal4 piece to Metal1 once on
the way in and once on the way out (1,120 vias a layer under the first feed, 1,155 under the
second). The script couples the runs end to end, which the sum of halves leaves out, and comes out
5.8% (`s12`) and 2.0% (`s23`) above the hand figure, `s12` more because C1's and B2's longer loads
narrow its plane under the feed and the bottom plate strap. The rows `lump_s12_*` and `lump_s23_*` hold the
figures between 0.8 and 1.3 times the hand inductance and 0.8 and 1.25 times the hand resistance.

| Run | Conductor (w x l in um) | Gap (um) | Half loop, `s12` / `s23` (pH) | Plane piece (w in um), `s12` / `s23` |
|---|---|---|---|---|
| collector stack | Metal2, 6 or 4 x 11 | 0.54 | 0.49 / 0.67 | Metal1, 7.99 / 5.99 |
| feed | TopMetal2, 8 x 16.8 | 6.68 over Metal4 | 3.26 | Metal4, 15.32 / 15.94 |
| capacitor, first half | TopMetal1, 25 x 14.1 | 4.97 | 1.16 | Metal1, 26.93 |
| capacitor, second half | Metal5, 26.2 x 12.5 | 3.63 | 0.78 | Metal1, 26.93 |
| bottom plate strap | Metal5, 5.5 x 5.3 | 3.63 | 0.92 | Metal1, 3.83 / 4.62 |
| base stack | Metal2, 4 x 10 | 0.54 | 0.61 | Metal1, 5.99 |

| Lump | Hand L (pH) | Plane squares | Via fields (mohm) | Hand R (mohm) | L row (pH) | R row (mohm) |
|---|---|---|---|---|---|---|
| `s12` | 7.21 | 5.42 of Metal1, 1.10 of Metal4 | 48 | 797 | 5.8 to 9.4 | 635 to 1000 |
| `s23` | 7.40 | 5.64 of Metal1, 1.05 of Metal4 | 47 | 818 | 5.9 to 9.6 | 655 to 1020 |

The port paths are short against their planes' heights and widths. The sum of long-line halves
leaves out the path's two ends, where the loop closes through the pins and the stack, and gives the
plane the same share of each loop as its conductor, although the plane's band is wider. Both only
lower the plane's share, so the hand figure is an upper one, and the script comes out 0.62 (`vssin`)
and 0.70 (`vssout`) of it. The rows hold the inductance between 0.55 and 1.05 times the hand figure,
and the resistance between 0.8 and 1.25 times the hand resistance. In the hand resistance the via
fields of the pin column above the band join the Metal4 strap run to the next run (888 vias a layer
on the input, 1,036 on the output with the strip beside the output capacitor), and on the output
those under the capacitor join its Metal3 runs to the Metal1 runs (3,318 vias a layer).

| Run | Conductor (w x l in um) | Gap (um) | Half loop (pH) | Plane piece (w in um) |
|---|---|---|---|---|
| `vssin`: RFIN strap | Metal5, 8 x 7.4 | 0.54 over Metal4 | 0.26 | Metal4, 10.06 |
| `vssin`: capacitor, first half | Metal5, 28.4 x 12.1 | 3.63 | 0.71 | Metal1, 36.57 |
| `vssin`: capacitor, second half | TopMetal1, 27.2 x 12.1 | 4.97 | 0.93 | Metal1, 38.88 |
| `vssin`: feed | TopMetal2, 8 x 2.4 | 9.77 | 0.55 | Metal1, 21.98 |
| `vssin`: B1's stack | Metal2, 8 x 10 | 0.54 | 0.35 | Metal1, 9.99 |
| `vssout`: C3's stack | Metal2, 8 x 6 | 0.54 | 0.21 | Metal1, 9.99 |
| `vssout`: link | TopMetal2, 8 x 1 | 9.77 | 0.23 | Metal1, 20.48 |
| `vssout`: capacitor, first half | TopMetal1, 33 x 10.1 | 2.91 | 0.44 | Metal3, 37.66 |
| `vssout`: capacitor, second half | Metal5, 34.2 x 10.1 | 1.57 | 0.25 | Metal3, 36.16 |
| `vssout`: RFOUT strap | Metal5, 8 x 7.5 | 0.54 over Metal4 | 0.26 | Metal4, 10.06 |

`vss` is a plain bar 6 um long and 9.7 um wide on TopMetal1, 1.15 pH by the bar formula and 57 mohm
at 60 GHz, and its rows hold it between 0.8 and 1.3 times that inductance and 0.8 and 1.25 times
that resistance.

| Lump | Hand L (pH) | Plane squares | Via fields (mohm) | Hand R (mohm) | L row (pH) | R row (mohm) |
|---|---|---|---|---|---|---|
| `vssin` | 2.80 | 1.75 of Metal1, 0.74 of Metal4 | 30 | 311 | 1.54 to 2.0 | 250 to 390 |
| `vssout` | 1.39 | 0.65 of Metal1, 0.55 of Metal3, 0.75 of Metal4 | 14 | 221 | 0.77 to 1.0 | 175 to 280 |
| `vss` | 1.15 | 0.62 of TopMetal1 | | 57 | 0.92 to 1.50 | 46 to 71 |

The plan holds `vssout` at most 1 pH and `vssin` and `vss` at most 2 pH, and the rows
`lump_vssout_l`, `lump_vssin_l` and `lump_vss_l` carry those limits together with their hand bounds:
`lump_vssout_l` and `lump_vssin_l` end at 1 and 2 pH instead of 1.05 times their hand figures, and
`lump_vss_l` already ends below 2 pH.

Each ground pin's own stack from TopMetal2 to Metal4 (6 TopVia2, 30 TopVia1 and 120 Via4 cuts) is in
no lump. The two pins of a port add about 0.17 ohm in parallel, at DC and at 60 GHz.

### DC resistance

The supply current of all three stages reaches the VSS pin through `vssin` and `vss`, and that of
stages two and three crosses `s12` and `s23` on its way, so these four lumps also have rows on their
DC resistance (`lump_*_r_dc`). The rows hold the figure between 0.95 times the lower bound and the
upper bound.

The VSS pin's stack runs from TopMetal1 down to the column's Metal1, so the lower bound takes the six
metals in parallel (9.08 mohm/sq) over its 0.62 squares. The upper bound gives Metal1 to Metal4 no
share, because they are reached through the Via4 field, and takes TopMetal1 and Metal5 alone.

A sheet lump's DC current spreads over its plane and every row that the two arrays under it share,
along the 69.7 um from the collector stack to the far side of the base stack. The lower bound takes
the shared rows as continuous sheets of Metal1 to Metal5 (18.3 mohm/sq), in parallel with the
plane's Metal1 to Metal4 along the arrays' top (7.57 um, 23.2 mohm/sq) and its Metal1 above without
the holes (26.93 um). The upper bound takes the arrays' Metal5 sheets over the shared rows and the
Metal5 bridges between the arrays, in parallel with each row of tiles counted as its own strip of
Metal1 to Metal4. In that strip the current spreads at 45 degrees from the 4 um bridge on one side
of a tile and gathers to the bridge on the other side (2.03 squares a tile, and the same share of
that for the part of a tile that the run covers), and each gap between tiles counts as its bridge
(0.25 square inside an array, 0.5 between two arrays). The plane adds its Metal1 to Metal4 along the
arrays' top and 15.43 um of Metal1 above, which is all that it keeps beside the collector's drop.

`vssin` carries its DC current the same way over the 44 um from RFIN's column to the far side of B1's
stack, over the input plane and the eight rows of AGB1, which the Metal5 strip down AGB1's left edge
joins to the column. AGB1's rows reach stage one's row through the Metal5 under AGB1's neck and the
bridges to AGC1, and the plane stops 2 um above AGB1's tiles. The lower bound takes AGB1's rows as
continuous Metal1 to Metal5 over the 41.6 um of its sheet under the path, in parallel with the
plane's 60.5 um of Metal1. The upper bound takes AGB1's Metal5 sheet, each row of tiles as its own
strip (3.41 squares), and the plane with only the 29.9 um of Metal1 above its gap.

| Lump | Lower bound (mohm) | Upper bound (mohm) | DC row (mohm) |
|---|---|---|---|
| `vss` | six metals over 0.62 squares, 5.62 | TopMetal1 and Metal5 over 0.62 squares, 9.24 | 5.34 to 9.24 |
| `vssin` | 3.54 of AGB1's rows with 80.0 of the plane, 3.39 | 17.0 of Metal5 with 9.90 of tiles and 162 of the plane, 6.02 | 3.22 to 6.02 |
| `s12` | 3.95 of the rows with 122 of the plane, 3.82 | 21.8 of Metal5 with 11.5 of tiles and 149 of the plane, 7.17 | 3.63 to 7.17 |
| `s23` | 3.38 of the rows with 122 of the plane, 3.29 | 18.7 of Metal5 with 10.2 of tiles and 149 of the plane, 6.30 | 3.13 to 6.30 |

The VSS pin's own cuts are in no lump: 66 TopVia1 and 300 Via4 cuts, about 63 mohm, which drop about
0.9 mV at the core's 13.7 mA when the VSS pin alone carries the supply current, as in the
specification's wiring. Once the integrator joins the ground pins, RFIN's and RFOUT's pins share the
current. The lumps also hold no DC resistance inside the arrays, because every plate of a stage's
arrays is on that stage's ground node.

## Bounds of the emitter returns

`e1` and `e3` are bounded piece by piece as microstrips over the band's Metal1, with the formula
above and each piece's width and gap (9.77 um from TopMetal2 to Metal1, 1.57 um from the bar's
Metal3). The bar counts a third of its span, as the script does. The script gives microstrip pieces no
mutual inductance, so it reproduces the hand figure. The rows `lump_e1_l` and `lump_e3_l` hold the
inductance within 10% of the circuit views' 28 and 38 pH, a window that the hand figures lie in and
that is well under a factor of 2 wide.

| Lump | Piece | Metal, w x l (um) | Gap (um) | Share | L (pH) | Squares |
|---|---|---|---|---|---|---|
| `e1` | bar over the devices | Metal3 with Metal2, 3.5 x 61.8 | 1.57 | 1/3 | 5.77 | 5.89 |
| `e1` | leg down from the riser | TopMetal2, 8.05 x 26.0 | 9.77 | 1 | 11.93 | 3.23 |
| `e1` | leg along the band | TopMetal2, 18.0 x 34.05 | 9.77 | 1 | 10.62 | 1.89 |
| `e3` | bar over the devices | Metal3 with Metal2, 3.5 x 30.9 | 1.57 | 1/3 | 2.88 | 2.94 |
| `e3` | bar to the riser | Metal3 with Metal2, 3.5 x 0.65 | 1.57 | 1 | 0.18 | 0.19 |
| `e3` | leg down beside AGC3's neck | TopMetal2, 6.25 x 28.0 | 9.77 | 1 | 14.22 | 4.48 |
| `e3` | leg along the band's bottom | TopMetal2, 5.0 x 26.75 | 9.77 | 1 | 14.75 | 5.35 |
| `e3` | leg up to the landing | TopMetal2, 6.0 x 11.0 | 9.77 | 1 | 5.67 | 1.83 |

| Lump | Hand L (pH) | R at DC (mohm) | R at 60 GHz (mohm) | L row (pH) | DC row (mohm) |
|---|---|---|---|---|---|
| `e1` | 28.3 | 315 (259 of the bar) | 1,046 (593 of the bar) | 25.2 to 30.8 | |
| `e3` | 37.7 | 266 (138 of the bar) | 1,346 (315 of the bar) | 34.2 to 41.8 | 252 to 405 |

The DC figures take the bar's Metal2 and Metal3 in parallel (44 mohm/sq) and the legs on TopMetal2
(11 mohm/sq); at 60 GHz the bar's Metal3 carries the current alone (100.8 mohm/sq) and TopMetal2 is
88.4 mohm/sq. `e3` carries Q3's 6.6 mA, so its DC resistance has a row, held as the other DC rows
are: the lower bound is the figure above, and the upper bound gives the bar's Metal2 no share
(3.13 squares of Metal3, 275 mohm, with the legs' 128 mohm, 404 mohm).

The via fields are in no lump. Through 540 Via3, 600 Via4, 153 TopVia1 and 28 TopVia2 cuts, stage
one's riser adds 85 mohm, and its landing's 81 TopVia2 and 440 TopVia1 cuts add 19 mohm. Stage
three's riser (420 Via3, 420 Via4, 96 TopVia1 and 21 TopVia2 cuts) adds 118 mohm and its landing down
to Metal4 (24 TopVia2, 135 TopVia1 and 504 Via4 cuts) 80 mohm. The Via2 fields under the bars add
about 14 mohm (`e1`) and 26 mohm (`e3`). With the vias, `e1` comes to about 0.43 ohm and `e3` to
about 0.49 ohm at DC. In the `power` bench at typ on the extracted core, raising `e3` from the
circuit view's 0.066 ohm to the drawn 0.266 ohm lowers the supply current by 70 uA, about 1% of
Q3's current, because Q3's own emitter resistance degenerates it, and 0.49 ohm lowers it by 148 uA.
