# Array design notes

The array holds the 45 degree shifter, both polyphase filters, the trim bank, the replica
and the output coupling capacitors. Every resistor is a copy of one rppd unit (w = 2 um,
l = 1.5 um, 228.8 ohm at tt and 27 C, ends about 15 % of it), and each time constant is set
by capacitor area.

| section | resistor | capacitor at code 7 (tt) | tau_nom |
|---|---|---|---|
| shifter HP | 1 unit to VB | lo_tcap_hp, 547 fF series, plus Cin at the gate | 139.6 ps |
| shifter LP | 2 units in parallel, behind a 1.5 pF blocking capacitor | lo_tcap_lp, 180 fF shunt, plus Cin | 24.0 ps |
| PPF stage 1 | 2 units in series | lo_tcap_ppf1, 136 fF | 62.4 ps |
| PPF stage 2 | 3 units in series | lo_tcap_ppf2, 79 fF | 54.0 ps |
| replica | 8 units in series, RREP to VSS | | |

## Bias points

The LO pins and the filter nodes sit at VCM, about VDD/4 (0.30 V at tt), from a divider of
four equal rppd segments decoupled by 2 pF. The high-pass branch returns to VB, so the
buffer gates see VB, and the low-pass branch is AC-coupled by 1.5 pF and held at VB through
20 kohm. At this common mode every trim switch is a single NMOS with its gate at VDD, so it
has 0.8 to 0.9 V of gate drive at tt. Note that the pins no longer sit at VB as the
architecture's shifter section describes, so this change needs the same review as any
other change to the architecture.

The filters take AP/AN through 1 pF and 10 kohm to VCM. The second input pair of
stage 1 is tied to VCM. The second output of each filter lags the first by 90 degrees after
o4 is brought out as OUT2 and o2 as OUT4. An .ac run at tt gives OUT1 to OUT7 at -45.0,
-90.0, -135.0, -180.0, +135.0, +90.0 and +45.0 degrees from OUT0 at 2.75 GHz, and within
0.2 degree of that at 2.5 and 3.0 GHz.

## Trim bank

One 4-bit binary code drives every lo_tcap through lo_trim_driver (two inverters a bit).
A bit is a cap_cmim from the plate node to a switch node and an NMOS from there to the
other side. The bits are sized so that the whole section moves by about 2 % of tau a code,
with Cin counted in the shifter's total. Switch widths hold R_on*C_bit near 4 % of tau at
tt. An off switch node has no DC path except the switch's own leakage, so it settles to
the level of the far side, which is VCM or VSS.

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

## Time constants after trim

`benches/rc_trim.tcl` reads the replica at 27 C, maps it to a code and measures every
section on the whole top by .ac at 2.75 GHz. The shifter's tau comes from the phase of each
gate against its LO pin. The filter's tau is the unit resistance read from the replica at
the corner's temperature times the stage's units times C_section. C_section is
Im(I/V)/omega of the fixed capacitor and the bits that are on.

The current of an off bit is left out. It flows through the bit into its switch's junction
and gate, a shunt to VSS on the plate node that does not move the filter's null. Counting
it would make branches disagree. In stage 1 the plate of two branches is VCM (AC ground)
and of the other two a driven input, so the count would include the residue in one pair
only. That is 59.1 against 63.0 ps at code 7 and about 9 % apart at code 2. The residue
is listed by tcap_sweep instead.

`tcl/make_trim_table.tcl` runs the measurement at tt for every code at -40, 27 and 125 C.
For each code, the replica ratio that centres the lowest and highest tau/tau_nom of all
sections and temperatures is 2/(low + high). The spread within one code is 0.8 to 2.8 %
(code 15 the widest), and the centres step by about 2 %.

The unit itself barely moves with temperature at tt. The replica reads +0.16 % at -40 C and
+0.31 % at 125 C against 27 C, because the ends' TC cancels the body's first-order TC and
the kit's TC2 (0.4 ppm/K^2) gives only +0.4 % at 125 C.

| corner | code | tau_err_pct | HP | LP | A1 / B1 | A2 / B2 |
|---|---|---|---|---|---|---|
| tt | 7 | 0.86 | 140.2 | 24.02 | 62.28 | 53.54 |
| slow | 3 | 0.66 | 140.5 | 23.87 | 62.54 | 53.74 |
| fast | 12 | 1.92 | 141.3 | 24.46 | 62.96 | 54.28 |
| slow_cold (cap wcs) | 3 | 9.59 | 152.6 | 25.37 | 68.38 | 58.87 |
| fast_hot (cap bcs) | 12 | 9.46 | 128.5 | 22.40 | 56.63 | 48.89 |

The time constants are in ps. These come from the rc_trim bench run on headers and netlists
that signoff wrote. The run used local fixes for faults in the shared Tcl and the LO source
fixture (see below), not `signoff sim` itself. At the capacitor corners the MIM moves by
10 %, which the replica cannot see. Those two corners are reported and not bound.

`benches/replica_track.sp` compares the replica with the HP return resistor in place and
with copies of the LP and filter strings, at -40, 27 and 125 C. The largest difference is
0.19 % (tt), 0.20 % (slow) and 0.17 % (fast).

## Design failures met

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
- The chain from buffer drain to mixer base loses 9.0 dB at tt (AP 1.38 V to OUT0 0.49 V
  in the .ac run), against the 8 dB budget. Of that, 1.2 dB is the 1 pF input coupling.
  2 pF would recover about 0.6 dB at 1300 um^2.
- At tt the HP gate is 0.5 dB above the LP gate (0.325 against 0.306 of the pin's 0.389).
- Estimated area, from device sizes: 10300 um^2 of MIM, 1400 um^2 of rppd and 800 um^2
  of MOS. That is about 27000 um^2 (165 x 165 um) with spacing, dummies and routing,
  inside 200 x 200 um. The largest parts are the VCM decoupling (1330 um^2), the four
  input couplings (2650 um^2) and the two LP blocking capacitors (2000 um^2).
- The trim table depends on Cin and Miller of lo_buffer. Regenerate it with
  `tclsh tcl/make_trim_table.tcl` whenever the buffer changes.
