# Array design notes

The array holds the 45 degree shifter, both polyphase filters, the trim bank, the replica
and the output coupling capacitors. Every resistor is a copy of one rppd unit (w = 2 um,
l = 1.5 um, 228.8 ohm at tt and 27 C, ends about 15 % of it), and each time constant is set
by capacitor area.

The shifter's high-pass capacitors are centred on the drawn array: each fixed part was made
smaller by the wiring that the extraction adds to its section (about 19 fF on each gate
node). The filter capacitors and the low-pass shunt were re-centred on the schematic with
10 fF on every filter node and the extraction's wiring on the gate and switch nodes (see the
swing notes), so they lack the drawn coupling across a branch. Once the compact array is
extracted, they need centring again with rc_trim. The filter values below are measured at
2.75 GHz through each lo_tcap's series path at tt, the others come from the plate areas at
about 1.5 fF/um^2.

| section | resistor | capacitor at code 7 (tt) | tau_nom |
|---|---|---|---|
| shifter HP | 1 unit beside 2 in series (152 ohm) to VB | lo_tcap_hp, about 752 fF series, plus Cin at the gate | 139.6 ps |
| shifter LP | 3 units in parallel (76 ohm), behind a 2.0 pF blocking capacitor | lo_tcap_lp, about 230 fF shunt, plus Cin | 24.0 ps |
| PPF stage 1 | 2 units in series and a parallel pair (572 ohm) | lo_tcap_ppf1, 108 fF | 62.4 ps |
| PPF stage 2 | 4 units in series (915 ohm) | lo_tcap_ppf2, 58 fF | 54.0 ps |
| replica | 8 units in series, RREP to VSS | | |

## Bias points

The LO pins and the filter nodes sit at VCM, about VDD/4 (0.30 V at tt), from a divider of
four equal rppd segments decoupled by 2 pF. The high-pass branch returns to VB, so the
buffer gates see VB, and the low-pass branch is AC-coupled by 2.0 pF and held at VB through
20 kohm. At this common mode every trim switch is a single NMOS with its gate at VDD, so it
has 0.8 to 0.9 V of gate drive at tt. Note that the pins no longer sit at VB as the
architecture's shifter section describes, so this change needs the same review as any
other change to the architecture.

The filters take AP/AN through 1.0 pF and 20 kohm to VCM, and the outputs leave through
700 fF. The second input pair of
stage 1 is tied to VCM. The second output of each filter lags the first by 90 degrees after
o4 is brought out as OUT2 and o2 as OUT4. An .ac run at tt gives OUT1 to OUT7 at -45.0,
-90.0, -135.0, -180.0, +135.0, +90.0 and +45.0 degrees from OUT0 at 2.75 GHz, and within
0.2 degree of that at 2.5 and 3.0 GHz.

## Trim bank

One 4-bit binary code drives every lo_tcap through lo_trim_driver (two inverters a bit).
A bit is a cap_cmim from the plate node to a switch node and an NMOS from there to the
other side. The bits are sized so that the whole section moves by about 2 % of tau a code,
with Cin counted in the shifter's total. Switch widths hold R_on*C_bit near 4 % of tau at
tt. An off bit's switch node is held at VCM by a keeper, a long and narrow NMOS (w = 0.15 um,
l = 2 um) whose gate is the bit's complement. It is about 100 kohm, against 20 kohm for the
smallest bit at 2.75 GHz, and the keeper of an on bit is off.

The switch nodes carry the signal that their bit couples from its plate, so an off node
swings about VCM. `benches/device_voltage.tcl` runs the whole top after trim and at codes 0
and 15, 8 ns to settle and ten LO periods measured, and reports the following figures.

| figure | what it is |
|---|---|
| offnode_min_v | lowest voltage of any off bit's switch node (x0 to x3, z0) |
| off_vgs_max_v | largest gate-source voltage of an off switch, its lower terminal as source |
| on_vgs_min_v | smallest gate-source voltage of an on switch, the same way |
| mos_v_max | largest voltage between gate, drain and source of any thin-oxide MOS |
| gate_bulk_v_max | largest gate-to-bulk voltage |
| junction_v_max | largest drain- or source-to-bulk voltage |

The bench finds every MOS in the netlist, so the same run covers the schematic and a flat
extraction. Switches are the NMOS gated by G0 to G3, and keepers those gated by GB0 to GB3
that share a node with a switch. Results on the schematic of commit 903c72b, worst of the trim code, code 0
and code 15:

| corner | flo | offnode_min_v | off_vgs_max_v | on_vgs_min_v | mos_v_max | gate_bulk_v_max |
|---|---|---|---|---|---|---|
| fast_hot | 3.0 GHz | 0.088 | 0.0007 | 0.571 | 1.322 | 1.716 |
| fast_hot | 2.5 GHz | 0.088 | 0.0007 | 0.572 | 1.322 | 1.724 |
| slow_cold | 3.0 GHz | 0.051 | 0.0021 | 0.656 | 1.225 | 1.437 |
| slow_cold | 2.5 GHz | 0.035 | 0.0021 | 0.639 | 1.267 | 1.481 |
| fast_hot, 1.08 V | 3.0 GHz | 0.047 | 0.0007 | 0.657 | 1.147 | 1.453 |
| fast_hot, 1.08 V | 2.5 GHz | 0.048 | 0.0008 | 0.656 | 1.155 | 1.461 |

The lowest off node is always a bit of xc1_2 or xc1_4, whose plate is a filter input (n1 or
n3) and carries the largest swing. The largest off-switch VGS belongs to an LP switch, whose
source is VSS, and is the 0.5 to 2 mV that its gate line carries. The largest voltage across
a device is VDD on the trim gates. The cross-coupled pair's gate reaches VDD + 0.4 V against its grounded bulk,
which is above the 1.65 V that the SG13G2 Process Specification (sections 2.1 and 2.2)
allows for VGS. While that device conducts, the oxide sees the gate against the channel, which its VGS
of at most 1.32 V bounds. The drains reach the same 1.72 V against the bulk, well inside the
junction's rating.

VCM sets the floor of the off nodes and the gate drive of the on switches together. Raising
it from VDD/4 to 0.30 VDD lifts every off node by 54 mV at 1.08 V, but takes as much from
the on switches' VGS at their positive peak and raises R_on*C_bit at ss from 7.1 to 9.2 % of
tau (VDD/3: 11.4 %), from `benches/tcap_sweep.tcl` with its switch-side level moved. The off
nodes need not sit at VCM, though. With the keepers tied to the divider's middle tap (VDD/2)
instead, a trial netlist with larger buffer swing read 0.30 V for the lowest off node at
slow_cold and 2.5 GHz (3 mV with the keepers at VCM), with the swing, phase error, on-switch
drive and time constants unchanged to within 0.5 %, 0.12 degree, 3 mV and 0.3 %.

The LSB of lo_tcap_ppf2 needs 1.6 fF, below the kit's 2.1 fF minimum. It is the smallest
unit in series with 4.6 fF, one on each side of its switch, so that neither node is a
floating plate-to-plate node.

`benches/tcap_sweep.tcl` runs every code of each variant at tt (1.2 V, 27 C), ss (1.08 V,
125 C) and ff (1.32 V, -40 C), with the resistors and capacitors typical:

| variant | series C, code 0 / 7 / 15 (tt) | step a code | off residue at code 0 | R_on*C_bit, tt / ss / ff |
|---|---|---|---|---|
| lo_tcap_hp | 462 / 547 / 645 fF | 2.2 % | 23.5 fF | 3.9 / 7.4 / 2.6 % |
| lo_tcap_lp | 121 / 180 / 246 fF | 4.7 % of the capacitor, 2 % of the section | 39.3 fF | 3.7 / 5.6 / 3.0 % |
| lo_tcap_ppf1 | 117 / 136 / 158 fF | 2.0 % | 10.8 fF | 4.2 / 8.2 / 2.7 % |
| lo_tcap_ppf2 | 68 / 79 / 91 fF | 1.8 to 2.1 % | 7.8 fF | 4.3 / 8.2 / 2.8 % |

At ss the products exceed 5 %. R_on only adds a real part to the branch admittance, so at
the slow corner the measured tau moves by less than 0.1 %.

## Filter sizes for the compact array

The filters were resized for a drawn target of 10 fF on every filter node, where they lost
2.2 dB in the input coupling and 10.3 dB from input to base at ss_bcs, 3.0 GHz. Stage 1 went
from 2 to 2.5 units and stage 2 from 3 to 4, with every plate of lo_tcap_ppf1 and
lo_tcap_ppf2 shrunk to keep tau, so the filter loads the tank less. The trim switches of
both stages went to 0.4 of their width, because an on switch hangs its channel and gate
capacitance on the stage node. Each lo_tcap was then swept by .ac at 2.75 GHz through its
series path, with the switch-node wiring of the extraction (`build/circuit/x/tcap`):

| variant | corner | C at code 0 / 7 / 15 | mean step, % of code 7 | smallest / largest step |
|---|---|---|---|---|
| lo_tcap_ppf1 | tt | 93.5 / 108.0 / 125.3 fF | 1.97 | 1.73 / 2.61 |
| lo_tcap_ppf1 | ss, 125 C, 1.08 V | 93.5 / 105.6 / 121.6 fF | 1.77 | 1.14 / 3.63 |
| lo_tcap_ppf1 | ff, -40 C, 1.32 V | 93.4 / 108.6 / 126.3 fF | 2.02 | 1.94 / 2.27 |
| lo_tcap_ppf2 | tt | 50.9 / 58.1 / 67.7 fF | 1.93 | 0.39 / 4.16 |
| lo_tcap_ppf2 | ss, 125 C, 1.08 V | 50.9 / 57.1 / 66.0 fF | 1.76 | 0.39 / 4.76 |
| lo_tcap_ppf2 | ff, -40 C, 1.32 V | 50.9 / 58.3 / 68.1 fF | 1.98 | 0.39 / 3.97 |

The same sweep of the previous sizes read a mean step of 1.99 to 2.05 % at all three
corners. At ss the larger R_on*C_bit now shortens the step by about 11 %, which the code
table (measured at tt) does not see. The slow corner trims to code 3, four codes below
nominal, so this is worth about 0.8 % of tau there. The LSB of lo_tcap_ppf2 stays the
smallest MIM in series with a second plate, and is the 0.39 % step.

The low-pass blocking capacitor went from 3.2 to 2.0 pF to bring the gate ratio in (see
the buffer notes). In series with the shunt it scales the LP gain without turning its
phase, but it also scales the section's change per code, so the LP bits and switches grew
by 14 %.

## Time constants after trim

`benches/rc_trim.tcl` reads the replica at 27 C, maps it to a code and runs the whole top
by .ac at that code, with the LO source, the schematic buffers and bias, and the mixer
loads, so the buffers' Cin and Miller current count. Every time constant is read from the
network's own response at nets that the drawn array labels, so the same bench runs on the
schematic and on the extracted array.

The shifter's tau comes from the phase of each gate (HPP, HPN, LPP, LPN) against its LO pin
at 2.75 GHz. A high pass leads by atan(1/(w tau)) and a low pass lags by atan(w tau). The
low-pass phase includes the blocking capacitor, as the 45 degree step does.

A filter stage's tau comes from its null. Branch k of a stage takes its resistor from input
k and its capacitor from input k-1, so the sequence v1 + j v2 - v3 - j v4 of its four outputs
vanishes at w R C = 1, whatever the outputs drive as long as the four loads are equal. The
bench sweeps 1.35 to 5.55 GHz in 20 MHz steps. Stage 1 is driven from one input pair (n1,
n3) while the other is VCM, so its input carries the rejected and the passed sequence
equally. Its time constant is read from the ratio of the rejected to the passed sequence at
its outputs (m1 to m4), in which the drive and the common loads cancel. The null is where
the real part of that ratio turns from positive to negative, interpolated within a step, and
tau = 1/(2 pi f_null). There the ratio must be small (under 0.5 at both ends of the step, so
a pole is not taken for a null) and its imaginary part at most 0.05, so a filter of the
other rotation or two exchanged branches give no figure.

The drawn array has no true null. A coupling c from each branch's own input to its output
lies across the resistor, and the ratio at w R C = 1 is then j w c R / 2 instead of zero.
With the 2.6 fF that the rotated tiles put across 445 ohm this is about 0.02, close to what
the extraction gives (0.017, a probe of the rc_trim run at tt in build/s7 on commit 14ebd81). The real part still crosses zero at 1/(R sqrt(C^2 - c^2)), a
shift of (c/C)^2/2, about 0.02 %. The bench's first form looked for the closest approach of
the rejected sequence to zero and asked for a dip 20 times below the sweep's median, which
the drawn floor (0.082 of the median, same run) refused. The tests hold a stage with 3 fF across each
resistor, read to 0.1 %, and one with 20 fF, whose floor of 0.07 is refused.

Stage 2 needs a second drive. Its input (m1 to m4) carries little of the rejected sequence,
so branches that differ two by two (1 and 3 against 2 and 4) leak enough of the passed
sequence into it to fill the null. On an ideal filter whose stage-2 branches 1 and 3 are
2 % larger, the plain null is 0.18 of the median deep and sits at +2 % instead of the mean
+1 %. The bench therefore runs the sweep again with the LO quiet and a 1 mA test current
into m1 and out of m3 of each filter. The two drives give the rejected sequence's own
transfer apart from the leak, and its null is the stage's mean tau (within 0.02 % for 5 %
and 0.1 % for 10 % of such a difference). The two drives give the passed sequence's own
transfer as well, and stage 2 is read from the sign change of the one over the other,
like stage 1.

The null counts R times every capacitance across a branch. That includes the series part of
each off bit (the bit in series with its switch's drain-source capacitance) and any coupling
from input k-1 to output k that the layout adds. Capacitance from a node to ground (plates,
wiring, junctions) loads the filter but does not move its null, so it is not part of tau.
Each stage gives the mean of its four branches. Stage 1 cannot be driven a second way,
because its second input pair is VCM, so a two-by-two difference in stage 1 shows at half
its size, and an uneven stage 2 moves stage 1's null slightly (0.2 % for the 5 % case of the
tests).

The bench probes these nets of the array, which the layout labels with the flattened
schematic name:

| filter | stage-1 outputs | stage-2 outputs |
|---|---|---|
| PPF A | xppf_a_m1, xppf_a_m2, xppf_a_m3, xppf_a_m4 | xppf_a_o1, xppf_a_o2, xppf_a_o3, xppf_a_o4 |
| PPF B | xppf_b_m1, xppf_b_m2, xppf_b_m3, xppf_b_m4 | xppf_b_o1, xppf_b_o2, xppf_b_o3, xppf_b_o4 |

The test currents go into m1 and out of m3 of each filter, and the ports HPP to BN are the
rest. Each net is looked up under xdut.xarray in the netlist itself, as xppf_a.m1 in the
schematic or xppf_a_m1 in a flat extraction, and a net that is not there stops the bench. In the array's own configuration the netlist holds lo_array
alone, and the bench includes cells/lo_buffer.spice and cells/lo_bias.spice for it.

| corner | code | tau_err_pct | HP | LP | A1 / B1 | A2 / B2 |
|---|---|---|---|---|---|---|
| tt | 7 | 0.62 | 140.3 | 24.02 | 62.38 | 53.67 |
| slow | 3 | 0.98 | 141.0 | 23.89 | 62.54 | 53.75 |
| fast | 12 | 2.13 | 140.8 | 24.51 | 62.96 | 54.57 |
| slow_cold (cap wcs) | 3 | 10.03 | 153.6 | 25.48 | 68.40 | 58.79 |
| fast_hot (cap bcs) | 12 | 9.08 | 128.9 | 22.56 | 56.73 | 49.20 |

The time constants are in ps, from `signoff sim` of the rc_trim bench on the schematic of
commit 903c72b with its trim table. At the capacitor corners the MIM moves by 10 %, which
the replica cannot see. Those two corners are reported and not bound. Against the earlier
measurement (unit resistance times the current in the fixed part and the bits that are on),
the filter stages read -0.1 to +0.7 % apart, since that count left out the off bits and the
switch capacitance across each branch. Regenerated with the null measurement, the trim
table's centres move by -0.45 to +0.2 %, against a step of about 2 %. The table was taken
with the stage-2 null from one drive. On a symmetric schematic both forms read the same,
which a rerun at tt confirmed to 0.01 ps.

`tcl/make_trim_table.tcl` runs the measurement at tt for every code at -40, 27 and 125 C.
For each code, the replica ratio that centres the lowest and highest tau/tau_nom of all
sections and temperatures is 2/(low + high). The spread within one code is 0.8 to 2.8 %
(code 15 the widest), and the centres step by about 2 %.

The unit itself barely moves with temperature at tt. The replica reads +0.16 % at -40 C and
+0.31 % at 125 C against 27 C, because the ends' TC cancels the body's first-order TC and
the kit's TC2 (0.4 ppm/K^2) gives only +0.4 % at 125 C.

`benches/replica_track.sp` compares the replica with the HP return resistor in place and
with copies of the LP and filter strings, at -40, 27 and 125 C. The largest difference is
0.19 % (tt), 0.20 % (slow) and 0.17 % (fast).

## On the drawn array

With the shifter drawn as mirrored halves, the extraction read at code 7 and tt (private
runs under build/lead) 147.5 / 148.5 ps for the high pass, 25.8 / 25.9 ps for the low pass,
64.1 ps for stage 1 and 56.1 ps for stage 2, all above nominal because the drawn wiring adds
to each section. The fixed parts were cut by those margins (lo_tcap_hp 21.31 to 20.45 um,
lo_tcap_lp 10.18 to 9.13 um, lo_tcap_ppf1 8.79 to 8.65 um, lo_tcap_ppf2 6.67 to 6.51 um
square), and `make trim-table` then measured the code table on the extraction (the centres
moved by -1.4 to +1.2 %). `signoff sim signoff/lo_array.toml rc_trim` on commit 25a14e5:

| corner | code | tau_err_pct | HP | LP | A1 / B1 | A2 / B2 |
|---|---|---|---|---|---|---|
| tt | 7 | 0.35 | 139.1 | 23.94 | 62.36 | 53.95 |
| slow | 3 | 1.69 | 142.0 | 23.85 | 62.48 | 54.00 |
| fast | 12 | 2.56 | 138.7 | 24.62 | 62.68 | 54.61 |

The bench prints the worst of the p and n sides. The two sides agree within 0.7 %.

## Design failures met

- rc_trim took each filter capacitor's current at the kit capacitor's internal node
  (xfixed.1), which a flat extraction does not have, and would have missed the drawn
  coupling across a branch. It now reads each stage's null at labelled nets.
- On the drawn array, rc_trim gave no figure: the coupling across each stage-1 resistor left
  a floor under the null (0.082 of the sweep's median), which the 20-fold dip test refused.
  Stage 1 is now read from the sign change of the rejected over the passed sequence.
- The temperature sweep of every code (`make trim-temperature-sweep`) found the same floor
  at stage 2. Filter A's stage 2 at the slow corner gave no figure for codes 6, 7 and 10
  to 15, the floor lying at 0.051 to 0.069 of the median against the 20-fold test (a run
  on commit 5178342 with the production-read changes in the working tree, build/replica).
  The picked code 3 was read. Stage 2 is now read by the same sign change, from the two
  drives' own transfers of both sequences, which reads the picked codes in CI exactly as
  before (0.497, 1.998 and 2.634 % at tt, slow and fast, commit 71dee79, build/lead/rc2_*).

- Transmission gates at a mid-rail common mode (0.6 V) gave R_on*C_off of 6.7 ps at tt and
  15 ps at ss. Holding R_on*C_bit to 4 % of tau then left an off residue larger than the
  filter's whole code-0 capacitance. The fix was VCM at VDD/4 and NMOS switches, at 0.8 ps.
- With the shifter bits switched at the gate side, the off residue was a shunt on the
  buffer gate. The HP gain would have dropped by about 2.6 dB against LP. The fix moved the
  switches to the pin side and added the LP blocking capacitor.
- The literal plate-current count of C_section made filter branches differ by 6 % (above).
  The fix counts only the series path.
- A series pair of capacitors for the ppf2 LSB left a plate-to-plate node with no DC path,
  and the operating point was singular. The fix puts one capacitor on each side of the
  switch.
- That LSB then measured 2.0 fF because of the switch junctions, and steps ran from 1.3 to
  2.5 %. The fix was a 2.1 fF + 4.6 fF pair, after which steps run from 1.8 to 2.1 %.
- The first filter wiring gave the second output 90 degrees ahead. The fix swapped o2 and
  o4 at the output capacitors.
- At code 3 the operating point failed in gmin stepping, where the mixer load's HBT
  self-heating received NaN. The rc_trim deck now sets rshunt = 1e12.

## Open points

- VB from the current lo_bias is 1.10 V at tt, not 0.6 to 0.75 V.
- The chain from buffer drain to mixer base loses 10.0 dB at tt in transient
  (`buffer_ppf_loss`), against the 8 dB budget. A larger input coupling does not buy it
  back, because the filter then loads the tank harder (see the buffer notes).
- At tt and 2.75 GHz the two gates are within 0.05 dB (227 against 228 mV pk diff). At
  2.5 GHz the HP gate falls behind by up to 0.9 dB at ss_bcs and fast_hot at 1.08 V
  (`shifter_buffers`), which the limiting buffers absorb (amp_imb_db at most 0.47 dB).
- Estimated area, from device sizes: 12400 um^2 of MIM, 1500 um^2 of rppd and 900 um^2
  of MOS. That is about 30000 um^2 (175 x 175 um) with spacing, dummies and routing,
  inside 200 x 200 um. The largest parts are the two LP blocking capacitors (4200 um^2),
  the four input couplings (1600 um^2) and the VCM decoupling (1330 um^2). The drawn
  array came out at 273.8 x 285.9 um (see the layout notes).
- The trim table depends on Cin and Miller of lo_buffer. Regenerate it with
  `tclsh tcl/make_trim_table.tcl` whenever the buffer changes.
