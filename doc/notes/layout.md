# Drawing lo_array

`layout/lo_array.py` draws lo_array with the kit's KLayout PCells (cmim, rppd, nmos, pmos,
ptap1, ntap1) from an explicit floorplan. Every position is plain arithmetic on the device
sizes, which the script reads from the netlists in `cells/`, so a size change redraws without
an edit. `make layout` writes `build/layout/lo_array.gds` (`LO_ARRAY_GDS` names another file),
and `make layout-png` writes `doc/lo_array_layout.png` through `layout/plot_layout.py`.

## Floorplan

The two filters sit side by side at the top, filter B the mirror image of filter A. The shifter
fills the lower part, its n half the mirror image of its p half about the array's axis, with
the trim drivers, the VCM divider and the two decoupling capacitors between the blocking
capacitors. A bus band of twelve Metal2 lines (VB, the trim lines, VKEEP, VSS and VCM) runs
between the shifter and the filters.

### Trimmed capacitor

Every lo_tcap is drawn by one class. The keepers stand in a lower row and the switches in an
upper row. The trim lines run in Metal2 through the bodies of the two rows, under the pin rows,
so no channel is needed. Each bit's plate stands over its own switch, whose drain rises straight
into it, and the keeper's drain joins that riser in Metal4. The fixed plate stands over the
resistor units whose heads meet its bottom plate. A Metal3 strap under the plates joins the
switch sources to the fixed bottom plate, and a TopMetal1 strap along the top joins the top
plates. In lo_tcap_ppf2 the LSB's far plate (z0) sits in its own column with its keeper and
hold device, 2 um clear of the strap.

### Filter branch

One branch is drawn in its own frame with the block's centre at the origin, and the four frames
are R0, MY, R180 and MX, so every unit rppd keeps one orientation and every branch has the same
wiring and neighbours. From the middle line outwards a branch holds:

| band | contents |
|---|---|
| A | stage two's trimmed capacitor (top plates m of the previous branch, bottom plates o), the last units of stage two under its fixed plate |
| B | stage one's trimmed capacitor (top plates: the previous branch's input, bottom plates m), the inner units of stage one and the first units of stage two under its fixed plate |
| C | the output capacitor (Cc), the first unit of stage one, and in branches 1 and 3 half of the input capacitor |
| top | the input bias resistor of branch 1 or 3 |

The trim lines of both bands end on a spine of eleven Metal3 columns beside the branch.

The m ring turns one way round the block, which mirroring does not keep. Each branch brings its
m node down a Metal5 lead to an out port on the diagonal at (1.2, 1.2) um from the centre, and
takes the previous branch's m from an in port at (5.5, 5.5) um. Four equal Metal4 jumpers,
turned by 90 degrees each, join each out port to the next branch's in port, so every m node
gets the same length and layer. The input ring needs no pinwheel, because the inputs of
branches 2 and 4 are VCM. The input capacitor of n1 sits across the vertical middle line
between branches 1 and 2, so its top plate lands on branch 1's first unit and on branch 2's
stage-one strap directly. The one of n3 is its R180 image between branches 3 and 4. The
branches with VCM inputs take VCM from a Metal2 line at the top of band B.

The bias resistor of each input is longer than a branch is wide. It lies along the top of the
block from the input capacitor's corner towards the array's outer edge, over the neighbouring
branch.

### Shifter half

The blocking capacitor stands at the outer corner with the pin's bias resistor under it. The
high-pass and low-pass trimmed capacitors sit side by side above it, the high-pass fixed
plate's bottom (the pin) joined to the blocking capacitor's bottom plate in Metal5. Above them
a row holds the high-pass return units and the low-pass units, and the top row the gate bias
resistor. The gate nodes (HPP, HPN, LPP, LPN) are TopMetal1 straps with short TopMetal1
drops to the resistor heads and never run beside a trim line. LBP and LBN reach the blocking
capacitor's top plate by a Metal4 lane between the two trimmed capacitors. The trim lines of
both groups run straight through to the trunk at the axis.

### Middle, trunk and replica

The trunk is filter A's right spine carried down to the drivers, so every trunk via meets the
spine's on the same net. Filter B's left spine stays clear to the right of it. The drivers
(two inverters a bit, a substrate tie after each bit) and the VCM divider (its four segments
folded in two rows) sit under the decoupling capacitors. The eight replica units stand in two
columns of four beside the blocking capacitors, RREP at the top of the p side and VSS at the
end of the n side, joined across the middle by a Metal4 jumper.

## Figures

All figures below come from a copy of commit f9f2093 (this script, f4e88ee, with the cells of
that commit): `make layout`, then `signoff run signoff/lo_array.toml --out
build/layout_work/final_run`, and `signoff sim signoff/pawoctetlo.toml lo --corner tt --at
flo=2.75e9 --samples 0 --out build/layout_work/final_lo_tt` on the extraction.

| figure | value |
|---|---|
| lo_array | 234.1 x 203.5 um, 47644 um^2 (the old drawing: 276.7 x 272.5 um, 75390 um^2) |
| branch tile | 41.0 x 60.7 um, filter block 102.8 x 121.4 um |
| shifter half | 106.6 x 67.5 um |
| DRC (the kit's deck), LVS, extraction | pass |
| planted fault `replica_jumper_missing` | caught by LVS |
| largest filter node (`node_caps.filter_node_ff`) | 19.04 fF (row: at most 10) |
| widest spread in a stage (`node_caps.branch_spread_ff`) | 0.092 fF (row: at most 0.5) |

Extracted capacitance on every filter node (`benches/node_caps.tcl` on the extraction, coupling
to other nets included). Filter B repeats filter A to the printed digit.

| node | A (fF) | B (fF) |
|---|---|---|
| n1, n3 | 14.41, 14.41 | 14.41, 14.41 |
| m1, m2, m3, m4 | 19.00, 19.04, 19.00, 19.04 | 19.00, 19.04, 19.00, 19.04 |
| o1, o2, o3, o4 | 16.13, 16.04, 16.13, 16.04 | 16.13, 16.04, 16.13, 16.04 |
| OUT0, OUT2, OUT4, OUT6 / OUT1, OUT3, OUT5, OUT7 | 8.71, 8.69, 8.73, 8.71 | 8.71, 8.69, 8.73, 8.71 |

More than half of each node is coupling. On m1, 7.74 fF go to VSS and 11.26 fF to other nets,
most of it the fringe of its own plates (to VCM, o2 and the switch nodes), about 1.4 fF to
the switch gate lines inside the switches, and 0.97 fF to m2 along the pinwheel. The shifter's
gate nodes carry 15.15 fF (HPP, HPN) and 14.49 and 14.51 fF (LPP, LPN), LBP and LBN 17.75 and
17.96 fF, from the same extraction.

rc_trim on the same run (the capacitors are still centred on the old drawing):

| corner | code | tau_err_pct | HP | LP | A1, B1 | A2, B2 (ps) |
|---|---|---|---|---|---|---|
| tt | 7 | 3.522 | 136.10 | 23.24 | 64.60 | 54.23 |
| slow | 3 | 4.577 | 136.93 | 22.90 | 64.67 | 53.84 |
| fast | 12 | 3.991 | 136.70 | 23.95 | 64.89 | 55.33 |

Against 139.6, 24.0, 62.4 and 54.0 ps, stage one of both filters reads 3.5 to 4.0 % long at
every corner, the shifter's low pass 3.2 % short at tt and 4.6 % at slow, and its high pass
2 to 2.5 % short, which is the fixed capacitors' centring.

The `lo` bench at tt, 2.75 GHz on this extraction reads 0.927 deg of adjacent-phase error,
0.416 dB of amplitude imbalance, 397.6 mV of swing and 9.83 mW (380.3 mV and 0.759 deg at
1.08 V). No other corner was run on it.

## Failures met

Traps of the old drawing that the new script still has to respect:

- TopMetal1 of small cmim PCells is narrower than 1.64 um (TM1.a) and stops short of the MIM
  edge (MIM.e). One TopMetal1 rectangle covers each whole MIM, at least 1.64 um wide.
- Rows lay more than 20 um from a substrate tie (LU.b). A trimmed capacitor wider than 30 um
  gets a tie column after its largest bit, and the drivers a tie after each bit.
- The LSB of lo_tcap_ppf2 must stay at 1.30 um^2 or more (MIM.f).

Met while drawing this floorplan, each found by `signoff run` on a private copy of
`signoff/lo_array.toml` (build/layout_work/run):

- The top plates' TopMetal1 fingers left notches under 1.64 um where two MIMs stood 1.6 um
  apart (TM1.b). Adjacent plates now keep 0.5 um between their Metal5 rings, so the MIMs are
  1.7 um apart.
- A keeper's Metal4 riser ended on its own Via4 beside the switch drain's stack, 0.11 um away
  (M4.b, V4.b). The riser now joins the drain's stack in Metal4.
- The far plate's switch-side via sat over a z0 riser of the keepers below and shorted z0 to
  o (LVS: a capacitor with both plates on o). The via moved to the plate's outer edge.
- The low-pass group's switch sources and fixed plate (VSS) formed an island with no path to
  the VSS lines (LVS: VSS lacks two bottom plates). Its switch sources now also reach the line.
- Two PMOS of the drivers stood side by side with their wells 0.45 um apart (NW.b, NBL.b). The
  drivers alternate NMOS and PMOS, and a PMOS is 2.3 um wider for its well tap.
- The drivers' Metal2 lines ended at the row's start, so most gate and drain vias hung in the
  air (M2.c1, V2.c1). The lines now run the row's whole length.
- The trunk and filter B's mirrored spine interleaved, so columns of different nets came within
  0.2 um and shorted G0 to VCM and two G lines in LVS. The trunk is now filter A's spine itself.
- The VB stack of its decoupling capacitor met that capacitor's own VSS tab (VSS shorted to VB)
  and the divider's VDD lead ran down through the VSS head under it (VDD shorted to VSS). The
  tab moved up and the VDD lead runs in Metal4.
- When the input capacitor grew from 20 to 25.8 um, the first stage-one unit stayed where it
  was and its input head's stack landed inside the capacitor's bottom plate (LVS: AP with an
  rppd end). The unit is now placed from the capacitor's size.
- The bias resistor's drop to the input capacitor overlapped the plate's TopMetal1 by 0.74 um,
  which left a neck (TM1.a). The drop now lies wholly over the plate.
- The replica's jumper between its two columns ran down through the second column's own heads
  (LVS: the replica 6 um long instead of 12). It now goes round the column's outside in Metal4.
- The spines of the lower branches ran on past their output capacitors to the bus while those
  of the upper branches stopped short, which gave OUT2 and OUT4 0.55 fF more than OUT0 and
  OUT6 (branch spread 0.58 fF). Every spine now runs the branch's whole height, 2 um from the
  output capacitor (0.09 fF).

## Open

- The filter nodes carry 14.4 to 19.0 fF against the 10 fF of the architecture's budget. The
  straps that join each trimmed capacitor's top plates and switch sides span the whole group
  (about 25 um), and the m leads to the pinwheel add about 2 fF. A closer cluster of plates
  with the devices beside them is the next step.
- The array is 47644 um^2 against 40000 um^2. The shifter sets the width: each half holds the
  high-pass and low-pass groups side by side (57 and 45 um wide).
- rc_trim misses by the capacitors' centring (table above), which the cells carry.
- The replica stands beside the blocking capacitors, not among the filter resistors.
- The input bias resistors (76 um) reach 14 um past the filter blocks' outer edges.
- The script has 1077 lines, about 80 % of the old one's 1359.
