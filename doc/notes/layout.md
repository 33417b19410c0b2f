# Drawing lo_array

`layout/lo_array.py` draws lo_array with the kit's KLayout PCells (cmim, rppd, nmos, pmos,
ptap1, ntap1) from an explicit floorplan. Every position is plain arithmetic on the device
sizes, which the script reads from the netlists in `cells/`, so a change of capacitor or MOS
size redraws without an edit. `make layout` writes `build/layout/lo_array.gds` (`LO_ARRAY_GDS`
names another file), and `make layout-png` writes `doc/lo_array_layout.png` through
`layout/plot_layout.py`.

## Floorplan

The two filters sit side by side at the top, filter B the mirror image of filter A. The shifter
fills the lower part, its n half the mirror image of its p half about the array's axis. Between
the halves the two decoupling capacitors stand side by side over the trunk, with the trim
drivers and the VCM divider under them. A bus band of twelve Metal2 lines (VB, the trim lines,
VKEEP, VSS and VCM) runs between the shifter and the filters. The bus, the trunk and the
filters' spines use a 0.6 um pitch with 0.3 um lines, while the lines inside the trimmed
capacitors keep 0.8 um.

### Trimmed capacitor

Every lo_tcap is drawn by one class. The keepers stand in a lower row and the switches in an
upper row. The trim lines run in Metal2 through the bodies of the two rows, under the pin rows,
so no channel is needed. Each bit's plate stands over its own switch, whose drain rises
straight into it, and the keeper's drain joins that riser in Metal4. The fixed plate stands
over the resistor units whose heads meet its bottom plate. A Metal3 strap under the plates
joins the switch sources to the fixed bottom plate, and a TopMetal1 strap along the top joins
the top plates. Every bit plate hangs from that strap, its drain riser carried up in Metal5,
and so does a fixed plate with no lower row under it, so no top plate reaches the strap through
the air. In the filters the switch side takes the short path of each switch: a one-finger
switch brings its source up beside the drain bar, and a multi-finger switch uses the top bar
for the switch side and leaves the longer path round the side to the bit. The switch-side
strap, its risers, the trim lines inside the groups and the resistor heads' straps are drawn at
the layers' minimum width, because most of a filter node is coupling to its neighbours, and in
the filters the upper VSS line starts at its first tap instead of running under the switches.
In lo_tcap_ppf2 the LSB's far plate (z0) sits in its own column with its keeper and hold
device, 2 um clear of the strap. The shifter's high-pass group leaves its fixed plate out and
keeps a 3 um lane in its place (see below).

### Filter branch

One branch is drawn in its own frame with the block's centre at the origin, and the four frames
are R0, MY, R180 and MX, so every unit rppd keeps one orientation and every branch has the same
wiring and neighbours. From the middle line outwards a branch holds:

| band | contents |
|---|---|
| A | stage two's trimmed capacitor (top plates m of the previous branch, bottom plates o), the last units of stage two under its fixed plate |
| B | stage one's trimmed capacitor (top plates: the previous branch's input, bottom plates m), the inner units of stage one and the first units of stage two under its fixed plate |
| C | the output capacitor (Cc), the first unit of stage one, and in branches 1 and 3 half of the input capacitor with the bias resistor and, under n1's capacitor, half of the replica |

The trim lines of both bands end on a spine of eleven Metal3 columns beside the branch.

The m ring turns one way round the block, which mirroring does not keep. Each branch brings its
m node down a Metal5 lead to an out port on the diagonal at (2.2, 2.2) um from the centre, and
takes the previous branch's m from an in port at (5.5, 5.5) um. Four equal 0.2 um Metal4 jumpers,
turned by 90 degrees each, join each out port to the next branch's in port, so every m node
gets the same length and layer. The input ring needs no pinwheel, because the inputs of
branches 2 and 4 are VCM. The input capacitor of n1 sits across the vertical middle line
between branches 1 and 2, so its top plate lands on branch 1's first unit and on branch 2's
stage-one strap directly. The one of n3 is its R180 image between branches 3 and 4. The
branches with VCM inputs take VCM from a Metal2 line at the top of band B.

The 76 um bias resistor of each input is drawn as four 19 um rppd in series, folded in four
rows under its input capacitor, whose bottom plate faces the tank. LVS merges the four parts
into one resistor of the schematic's length. VCM enters at the lowest row from the band's VCM
line, and the top row's n end leaves beside the capacitor, because a via stack under the
capacitor would meet its bottom plate. The four rows and the replica row above them need an
input capacitor plate at least 21 um wide and 17 um tall (it is 27 um today).

### Replica

The eight replica units lie in two rows of four, one under the input capacitor of n1 in each
filter, above the folded bias resistor and a few um from the first unit of stage one. RREP
enters at filter A's outer end and VSS at filter B's, where a second Metal4 track along the top
edge reaches filter B's VSS spine. Filter A's RREP runs along the same track without the via,
so both filters carry the same wiring. The inner ends leave the capacitor's outline in Metal3
and rise beside it to a Metal4 jumper along the array's top edge, which joins the two halves.
Risers under the capacitor coupled 1.4 fF to AP and BP, so they were moved out.

### Shifter half

The high-pass fixed plate stands at the outer corner and the blocking capacitor beside it, top
edges level, their Metal5 bottom plates (the pin) joined. The pin's bias resistor lies under
the fixed plate. Above the two, the high-pass bits and the low-pass trimmed capacitor sit side
by side. The high-pass group's lane at its outer edge carries the switch side down to the fixed
plate in Metal5 and the top plates down in TopMetal1. Above the groups a row holds the
high-pass return units and the low-pass units, and the top row the gate bias resistor. The gate
nodes (HPP, HPN, LPP, LPN) are TopMetal1 straps with short TopMetal1 drops to the resistor heads
and never run beside a trim line. LBP and LBN come down a Metal4 lane between the two groups and
land on the blocking capacitor's top plate just above its Metal5 edge. The trim lines of both
groups run straight through to the trunk at the axis.

### Middle and trunk

The trunk is filter A's right spine carried down to the drivers, so every trunk via meets the
spine's on the same net. Filter B's left spine stays clear to the right of it. The decoupling
capacitors stand over the trunk. VCM and VB reach their top plates through stacks just above
the row, and VSS reaches the bottom plates there too, so no stack passes through a plate. The
drivers (two inverters a bit, a substrate tie after each bit) are split about the trunk, bits 0
and 1 to the left and bits 2 and 3 to the right. The VCM divider's two columns of two segments
stand either side of the trunk, joined across it in Metal4. VDD, VKEEP and VSS meet the divider
at the trunk and its two inner nodes sit at the outer ends, so the two blocking capacitors have
the same amount of drivers and divider underneath and the same kind of heads.

## Figures

All figures below come from commit 8a18701's script, drawn with
`LO_ARRAY_GDS=build/layout2/lo_array.gds klayout -zz -r layout/lo_array.py` and checked by
`signoff run build/layout2/lo_array.toml --out build/layout2/final`, a copy of
`signoff/lo_array.toml` whose layout is that GDS. The fault was run through a copy whose build
draws into the same file (`build/layout2/final_fault`). The capacitance of the shifter nodes is
summed from `build/layout2/final/netlists/lo_array.spice`.

| figure | value |
|---|---|
| lo_array | 198.8 x 196.1 um, 38985 um^2 (the previous floorplan: 234.1 x 203.5 um, 47644 um^2) |
| branch tile | 41.0 x 57.5 um, filter block 98.8 x 115.0 um |
| shifter half | 87.9 x 67.4 um |
| DRC (the kit's deck), LVS, extraction | pass |
| planted fault `replica_jumper_missing` | caught by LVS (two rppd ends left open) |
| largest filter node (`node_caps.filter_node_ff`) | 16.53 fF (row: at most 10; previous floorplan 19.04) |
| widest spread in a stage (`node_caps.branch_spread_ff`) | 0.108 fF (row: at most 0.5) |
| LOP, LON | 47.8, 47.1 fF (previous floorplan 45.4, 47.8 fF) |
| AP, AN (and BP, BN) | 14.5, 12.6 fF |
| HPP, HPN / LPP, LPN / LBP, LBN | 16.1, 16.1 / 12.1, 12.2 / 16.8, 16.4 fF |
| layout/lo_array.py | 1099 lines |

Extracted capacitance on every filter node (`benches/node_caps.tcl` on the extraction, coupling
to other nets included):

| node | A (fF) | B (fF) |
|---|---|---|
| n1, n3 | 14.47, 14.42 | 14.47, 14.42 |
| m1, m2, m3, m4 | 16.51, 16.53, 16.51, 16.53 | 16.51, 16.53, 16.51, 16.53 |
| o1, o2, o3, o4 | 14.90, 14.80, 14.90, 14.79 | 14.90, 14.80, 14.90, 14.79 |
| OUT0, OUT2, OUT4, OUT6 / OUT1, OUT3, OUT5, OUT7 | 8.84, 8.76, 8.79, 8.79 | 8.84, 8.76, 8.79, 8.79 |

The changes inside the trimmed capacitors took 2.5 fF from m and 1.3 fF from o: plates hanging
from the strap (0.7 fF on m, 0.1 fF more on o), the switch side on the short path (0.7 fF on m,
0.5 fF on o), the out ports 2.2 um off the axis (0.1 fF on m), minimum-width wires (0.7 fF on
m, 0.6 fF on o, runs 18 to 23) and the shortened upper VSS line (0.3 fF on m, 0.2 fF on o,
run26). The n nodes gained 0.6 fF with the bias resistor and the replica under their input
capacitors and lost 0.5 fF to the same changes and to the bias resistor's n end moving 1 um
closer to its capacitor. On m1, 6.6 fF go to VSS, 1.05 fF each to its own largest bit node and
to VCM (its own top plates), 0.8 fF to o2 (the next branch's stage-two capacitor, whose top
plates m1 is), 0.7 fF to m2 along the pinwheel, 0.6 fF to the stage-one resistor node beside
its heads, and 1.4 fF to the trim lines, most of it to G2 and G3. An estimate from the shapes
of the m1 net alone (the kit's Magic area and perimeter coefficients to substrate, so without
the coupling, on the drawing of run23) gives 2.8 fF for the next branch's top plates and their
TopMetal1 strap (about 22 um long), 2.8 fF for the stage-one fixed plate's bottom with the
Metal5 lead to the pinwheel, 2.6 fF for the Metal1 of the four switch sources and three
resistor heads, 1.6 fF for the Metal3 switch strap and its risers and 0.9 fF for the Metal4
jumper. On o1 the largest parts are the 20 um Metal5 lead from band A to the output capacitor
in band C and the output capacitor's own top plate. The output nodes are mostly the Cc bottom
plates (about 6 fF of their 8.8 fF). Closing the row needs a new trimmed capacitor (plates
clustered round the fixed plate with the switches led to them, straps a few um long) and the
output capacitor next to stage two, which this round did not attempt.

HPP and HPN carry 16.1 fF (15.2 fF before), the high-pass lane adding more than the hanging
plates took off, and LPP and LPN 12.1 fF (14.5 fF before). AP and BP carry 2.0 fF more than AN
and BN, from the replica rows under their capacitors and the riser tracks along the top edge.
LOP carries 0.7 fF more than LON. With the divider's VDD lead at its outer end the two differed
by 1.7 fF (1.5 fF of VDD on LOP against 1.0 fF of VKEEP on LON).

rc_trim on the same run reads 3.41 % at tt (code 7), 4.84 % at slow (code 3) and 3.83 % at fast
(code 12), with the fixed capacitors still centred on an earlier drawing. At tt the shifter
reads 136.4 and 23.2 ps, stage one of both filters 64.5 ps and stage two 54.1 ps, against
139.6, 24.0, 62.4 and 54.0 ps. The switch changes also moved each filter switch's longer
Metal1 path to its bit node, which the code table absorbs.

Not run on this drawing: the `lo` bench and every other row of `signoff/pawoctetlo.toml`,
because that configuration reads `build/layout/lo_array.gds`, which this round did not write.

## Input coupling of the o nodes

Branches 1 and 3 take their resistor input from n1 or n3 and their stage-one capacitor input
from VCM, and branches 2 and 4 the other way round. The input capacitor stands between the
output capacitors of branches 1 and 2 (and 3 and 4), so on the first extraction every o node
coupled about 0.6 fF to the n plate, which is the resistor side in branches 1 and 3 but the
capacitor side in 2 and 4. That left the even outputs 0.65 degree early at tt and 2.75 GHz, and
the `model` row at 0.67 degree. The undriven branches now carry a VCM wall in TopMetal1 between
the input capacitor and the output capacitor, 1.64 um wide and 1.64 um off the input plate,
from 2.46 um above the first unit's pin to 1 um above the output plate, tied down to the band's
VCM line in Metal2. So o2 and o4 face VCM, their own resistor-side input, about where o1 and o3
face n1 or n3.

Coupling of each o node to the two inputs in fF (filter A; filter B is the same):

| node | resistor side before | capacitor side before | resistor side now | capacitor side now |
|---|---|---|---|---|
| o1 (n1, VCM) | 0.62 | 0.65 | 0.62 | 0.65 |
| o2 (VCM, n1) | 0.08 | 1.00 | 0.99 | 0.57 |
| o3 (n3, VCM) | 0.62 | 0.65 | 0.62 | 0.65 |
| o4 (VCM, n3) | 0.08 | 1.00 | 0.99 | 0.57 |

The m nodes were already even in the branch's own terms (0.17 and 1.04 fF on m1, 0.20 and 1.02 fF
on m2) and did not change. With the wall, o2 and o4 carry 15.16 fF against 14.90 fF on o1 and
o3, n1 and n3 15.22 fF (14.47 before), and the largest node is still m2 at 16.44 fF, so
`node_caps.branch_spread_ff` reads 0.26 fF. Area, DRC, LVS and the planted fault are unchanged.

| run | err_deg | first four transistor steps (deg) |
|---|---|---|
| before (build/lead/model1, on build/lead/array_rc3) | 0.669 | 45.18, 44.32, 45.17, 45.30 |
| VCM wall (build/layout3/model6) | 0.094 | 45.18, 44.89, 45.17, 44.73 |

The array was drawn with `LO_ARRAY_GDS=build/layout3/lo_array.gds klayout -zz -r
layout/lo_array.py` and checked by `signoff run build/layout3/lo_array.toml --out
build/layout3/final`, a copy of `signoff/lo_array.toml` whose layout and fault build use that
file. The model bench ran as `signoff sim build/layout3/pawoctetlo.toml model --corner tt --at
flo=2.75e9 --samples 0 --out build/layout3/model6`, a copy of `signoff/pawoctetlo.toml` whose
lo_array layout is the same drawing. The model's own steps are 45.17, 44.98, 45.16 and
44.69 degrees.

Three attempts went the wrong way, which shows that the wall has to sit on the undriven side:

| run | change | o1 resistor, capacitor side | o2 resistor, capacitor side | err_deg |
|---|---|---|---|---|
| layout3/run3, model3 | a VCM wall in the driven branches, the bias resistor's n end in Metal3, an n1 dummy of the VCM strap lead | 0.17, 1.56 | 0.08, 1.13 | 1.30 |
| layout3/run4, model4 | the same without the wall | 0.61, 0.65 | 0.08, 1.13 | 0.77 |
| layout3/run5, model5 | the same without the dummy's via stack | 0.61, 0.65 | 0.08, 1.13 | 0.76 |

A wall on the stage-one strap's net in every branch (run1, n1 in branches 2 and 4) evened the
table but put n1 at 18.86 fF.

## Failures met

Traps of earlier drawings that the script still has to respect:

- TopMetal1 of small cmim PCells is narrower than 1.64 um (TM1.a) and stops short of the MIM
  edge (MIM.e). One TopMetal1 rectangle covers each whole MIM, at least 1.64 um wide.
- Rows lay more than 20 um from a substrate tie (LU.b). A trimmed capacitor wider than 30 um
  gets a tie column after its largest bit, and the drivers a tie after each bit.
- The LSB of lo_tcap_ppf2 must stay at 1.30 um^2 or more (MIM.f).
- Adjacent top plates keep 0.5 um between their Metal5 rings, so the MIMs are 1.7 um apart and
  the TopMetal1 fingers leave no notch under 1.64 um (TM1.b).
- A keeper's Metal4 riser joins the switch drain's stack in Metal4, not a Via4 of its own
  beside it (M4.b, V4.b).
- The far plate's switch-side via sits at the plate's outer edge, clear of the z0 risers below.
- The low-pass group's switch sources also reach the VSS line, or its fixed plate is an island.
- The drivers alternate NMOS and PMOS, so no two wells stand 0.45 um apart (NW.b, NBL.b), and
  their Metal2 lines run the row's whole length (M2.c1, V2.c1).
- The trunk is filter A's spine itself. Interleaved with filter B's spine it shorted G0 to VCM.
- A unit placed from a fixed offset landed in a grown capacitor's bottom plate. Units are
  placed from the capacitor's size.
- Every spine runs the branch's whole height, 2 um from the output capacitor, or the outputs
  of the upper and lower branches differ by 0.55 fF.

Met in this round, each found by `signoff run` on the private copy (build/layout2/run3 to run9):

- Once the shifter was narrower than the filters, the bus ended inside filter A's left spine
  and short of filter B's right one. The outer spine vias hung off the bus (V2.c1) and a VCM
  piece of filter B was cut off (LVS: VCM and the G lines split). The bus now spans the
  filters' outer spines.
- The high-pass lane's TopMetal1 started 0.38 um outside the fixed plate's TopMetal1 and left
  a sliver (TM1.a). The lane is now aligned with the plate's edge and 3 um wide, which keeps
  1.86 um from the first bit's TopMetal1.
- With the high-pass group moved, the two VB pins of a half came down 0.2 um apart onto the
  bus (V2.b). They are joined in Metal3 and share one via.
- The divider centred on the axis put its middle heads on the trunk and shorted VSS, VCM, VKEEP
  and G0 (LVS). Its two columns now stand either side of the trunk, joined in Metal4.
- The replica's risers first ran under the input capacitor to the top edge and added 1.4 fF
  to AP and BP. They now leave the capacitor's outline in Metal3 and rise beside it.

## Attempts that did not work

- Centring the divider on the axis as one block (above) shorted the trunk.
- Replica risers under the input capacitor (above) loaded the tank side.
- Hanging only the bit plates and keeping stage two's fixed plate low (run12) left m at
  18.82 fF instead of 18.37, for 0.1 fF less on o. Every fixed plate without a lower row now
  hangs from the strap as well.
- The filter nodes stay far from 10 fF: the m1 estimate above shows no part larger than about
  3 fF, and each change that fits the present trimmed capacitor saved 0.02 to 0.7 fF. Thinner
  Metal1 risers on the switches (run23) and thinner trim-line leads to the spines (run22) saved
  only 0.02 and 0.03 fF, and starting the lower VSS line at its first tap as well (run27) saved
  0.01 fF, so that line still runs the group's width.
- Out ports at 3.0 um (run28) gave m 0.04 fF more, and in ports at 6.5 um (run29) gave o
  0.08 fF more, so the pinwheel stays at 2.2 and 5.5 um.
- The script was shortened only by its netlist reader and dead returns (1101 to 1075 lines,
  checked by an XOR of the GDS before and after), and the node changes added lines again. Most
  of its length is the trimmed capacitor, the branch and the shifter half, which a shorter form
  would have to redraw.

## Open

- The filter nodes carry 14.4 to 16.5 fF against the 10 fF of the architecture's budget. The
  next step is a compact trimmed capacitor (above).
- HPP and HPN carry 1.0 fF more than before, AP and BP 2.0 fF more than AN and BN, and LOP
  0.7 fF more than LON.
- rc_trim misses by the capacitors' centring, which the cells carry.
- The script has 1099 lines against the aim of 700.
- The `lo` bench has not been run on this drawing.
