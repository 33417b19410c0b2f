# Drawing lo_array

`layout/lo_array.py` draws lo_array with the kit's KLayout PCells (cmim, rppd, nmos, pmos,
ptap1, ntap1). It reads the sizes from the netlists in `cells/` and flattens them, so a size
change redraws without an edit. The placement plan and the wiring are the script's own:
devices in rows, Metal2 tracks in a channel above each row, Metal3 verticals and Metal4
risers. The script ends with its own check for shorts between nets. `make layout` writes
`build/layout/lo_array.gds`, and `make layout-png` writes `doc/lo_array_layout.png` through
`layout/plot_layout.py`.

Each filter is a block of one branch tile drawn once and placed four times at 0, 90, 180 and
270 degrees about the block's centre, so every branch has the same wiring and the same
neighbours. The nodes of each stage meet in a ring at the tile edges. Filter B is the mirror
image of filter A. In a tile, each bit's capacitor stands over its own switch and keepers,
and each fixed capacitor over its stage's resistor units. The trim gate lines, GB lines,
VCM, VKEEP and VSS run as rings round each block. One replica unit sits in each tile, and
the chain runs round the block corners from filter A to filter B.

The shifter is drawn below the blocks in two halves. The p half starts at the array's left
edge, and the n half is its mirror image about the axis between the two filter blocks,
built from the same parts in reverse order with each resistor's heads swapped. Each half has
three bands. In the high-pass band the bit capacitors stand over their keepers at the outer
side, and the fixed capacitor over the switches and the return units, whose gate-side heads
rise straight into its plate. In the low-pass band the low-pass bits and fixed capacitor sit
at the outer side, the blocking capacitor inside them over the LO pin's bias resistor, and
the three low-pass units in a short column beside it. The top band holds the gate-bias
resistor. The gate nodes (HPP, HPN, LPP, LPN) and LBP/LBN are drawn in TopMetal1 only
(plates, plate bars and short leads to the resistor heads), so none of them enters a channel
or runs along a trim line, and each is labelled at the array's left or right edge. The trim
drivers with the VB decoupling capacitor and the divider with the VCM decoupling capacitor
sit in the middle on the axis. LOP and LON share the channels, each with a free track on
either side.

## Figures

Extracted with `signoff extract`, wiring per node from `build/layout/netcaps.py`, and the
private .ac bench `ppf_phase.sp` (ideal drive of AP/AN/BP/BN through 200 ohm, 30 fF and
5 kohm loads, tt, code 7), all run on each floorplan as it stood:

| figure | first floorplan (build/layout/) | current floorplan (build/layout2/) | bus straps in the rows (build/layout3/, not adopted) |
|---|---|---|---|
| size | 189.0 x 197.7 um | 273.8 x 285.9 um | 261.0 x 279.5 um |
| wiring on n1, n3 | 51 to 68 fF | 32.3 to 32.9 fF | 30.3 to 31.0 fF |
| wiring on m1 to m4 | 43 to 57 fF | 35.9 fF each | 35.3 fF each |
| wiring on o1 to o4 | 26 to 39 fF | 24.5 fF each | 22.7 fF each |
| wiring on OUT0 to OUT7 | 9.0 to 13.6 fF | 7.3 fF each | |
| adjacent-phase error on the .ac bench | 4.5 deg | 0.13 deg | 0.23 deg |
| loss against the schematic with its estimates | | 1.7 dB | 0.9 dB |

The mirrored shifter (the current script) changed only the shifter's wiring. Extracted with
`signoff extract` (build/shifter/ext4 for the mirrored halves, build/s7/ext for the channel
routed shifter) and counted with the same script, in fF:

| net | channel-routed shifter | mirrored halves |
|---|---|---|
| HPP / HPN | 59.0 / 42.2 | 19.5 / 19.4 |
| LPP / LPN | 66.9 / 53.2 | 17.8 / 17.7 |
| LBP / LBN | 37.9 / 50.4 | 14.6 / 14.6 |
| LOP / LON | 98.8 / 126.0 | 63.6 / 62.9 |
| trim lines (G, GB, VKEEP) on one gate node | 8 to 17 | 0.8 or less |

The array is 276.7 x 272.5 um. After the capacitors were re-centred on this wiring (see the
array note), `signoff sim signoff/lo_array.toml rc_trim` (build/lead/m_tt, m_slow, m_fast)
reads the p and n sides within 0.7 % of each other.

DRC (the kit's KLayout deck), LVS and extraction pass on the current floorplan in
`signoff run signoff/lo_array.toml`. The third column is a copy of the script that moves
the trim and supply buses onto Metal2 straps across the switch rows. It passes DRC and LVS
too, but it came too late to be run through the benches, and it still misses the area and
the node targets, so the committed script is the second floorplan.

## Failures met

- TopMetal1 of small cmim PCells was narrower than 1.64 um (TM1.a) and stopped short of the
  MIM edge (MIM.e). One TopMetal1 rectangle now covers each whole plate.
- A bottom-plate jog ran just under its own plate (M5.b, M5.f). The tab now goes straight
  down or jogs 0.75 um below.
- Track vias next to pin stacks left Metal3 notches and merged Via2 into shapes that were
  not square (V2.a). Pins of one net share one x, wires are 0.4 um like the pads, and riser
  lanes keep 0.7 um from every pin.
- Switch rows and keepers lay more than 20 um from a substrate tie (LU.b). Ties now sit at
  both ends and in the middle of each row.
- The LSB of lo_tcap_ppf2 was 1.14 um square, under the kit's 1.30 um^2 minimum (MIM.f). It
  is 1.15 um square.
- The first floorplan ran every filter net through long shared channels, which put 43 to
  68 fF on each filter node and gave 4.5 degrees of phase error. The rotated tiles brought
  the error to 0.13 degree.
- Keepers placed away from their switches gave 10 to 18 fF switch nodes and cost about
  1 dB. Each bit's capacitor, switch and keepers now sit together.
- In the strap attempt, a stage-two row placed under the stage-one caps sat under their
  joined top plates, which are VCM in two branches and a filter input in the other two, and
  the error rose to 0.86 degree. The row now starts 1.5 um above them. A bus lead shorter
  than its pads left a Metal1 notch (M1.b), so short leads are drawn 0.31 um wide.
- An output capacitor beside the filter's input lead-out coupled 1.7 fF from n1 to OUT0 and
  gave 2.1 degrees. It moved towards the block centre.
- A TopMetal1 bar joining a tile's common plates crossed the output capacitor. The script's
  short check caught it, and the output capacitor now sits outside the joined group.
- The channel-routed shifter put 42 to 67 fF, unequal between p and n, on the buffer gate
  nodes, with 8 to 17 fF of it from trim lines, and skewed the 45 degree step by about
  2 degrees (design review C2). The shifter is now two mirrored halves with its signal
  nodes in TopMetal1.
- In the first mirrored cut, LOP and LON lay next to different trim tracks in the shared
  channels (67.1 against 64.5 fF). Each now has a free track on either side.
- A loop variable named `index` hid the script's table of layers and stopped it with a
  TypeError. It was renamed.
- A weak keeper from the ppf2 LSB's mid node to B, gated by G0 (design review C4), was tried
  in a private copy of the cells. The tile packer found no order of the stage-2 caps that
  left room for the extra pins ("no order of the tile's caps leaves room"), so the device is
  not in the design and C4 stays in `signoff/pending`.
- The device that now holds that node (xhold0, from z0 to VSS, see the keeper notes) sits
  at the end of the gap under the stage-2 output and fixed capacitors, next to bit 0's
  group. That group is the widest part of the row, and a fourth device in it had left xcap0s
  no place for its pins. The tile and the array keep their size (276.7 x 272.5 um). The z0
  track runs 11.3 um instead of 4.5 um, so z0 carries 7.9 fF of wiring instead of 5.3 fF,
  and the filter nodes gain 0.08 fF or less (extractions in build/c4/run_array and
  build/c4/base/run_array).

## Open

- The array (276.7 x 272.5 um, 75390 um^2) is over the 200 x 200 um budget, which
  `signoff/lo_array.toml` checks as a goal on `lo_array.area_um2` (at most 40000 um^2); the goal
  stands open in `signoff/pending`. Each filter block is 133.5 um square with its rings, 9.6 um
  of which are the bus rings on each side. The switch and keeper macros are sparse (a
  keeper takes 3.4 um of row) and every channel carries eleven bus tracks.
- The filter nodes carry 25 to 36 fF of wiring where the swing margin holds about 10 fF,
  which costs the extracted swing row in `signoff/pending` (design review case C1).
- Rotating the tiles turns the rppd units of branches 2 and 4 by 90 degrees against those of
  branches 1 and 3. The kit's models have no orientation term, so the effect is not
  simulated. A 2 x 2 block with mirrored tiles (R0, MY, MX, R180) would keep one
  orientation if the ring joints can be kept equal.
