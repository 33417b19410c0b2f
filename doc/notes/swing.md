# Swing with compact filter nodes

The drawn array of the design review carried 25 to 38 fF of wiring and plates on each filter
node, and the swing missed the 250 mV row at 3.0 GHz at most corners. The compact floorplan
holds every filter node to 10 fF. This note records how the circuit was changed for that target, what it gives
against the 275 mV budget, and every attempt on the way.

## How the target is simulated

Every run below is of the schematic, with estimated wire capacitors to VSS added to copies
of the cells in `build/circuit/cells/`:

- 10 fF on each filter node of lo_ppf (n1, n3, m1 to m4, o1 to o4, OUT1 to OUT4);
- on HPP, HPN, LPP, LPN, LBP, LBN, LOP, LON and every trim-bit switch node, the sum of the
  C elements on that net in the Magic extraction of the committed layout
  (`build/signoff/lo_array/netlists/lo_array.spice` of this morning). The gate nodes carry
  17 to 19 fF, LOP and LON 62 fF, LBP and LBN 14 fF, the switch nodes 5 to 28 fF. A node of
  lo_tcap takes the mean over its instances;
- the top's own estimates in `cells/pawoctetlo.spice` as they are.

The configuration is a copy of `signoff/pawoctetlo.toml` without the layout key of lo_array
and without the faults, pointing at the copies. Figures in the results table come from

    signoff sim build/circuit/sch.toml lo --corner C --at flo=F --samples 0 --out DIR

which reads the replica and applies the trim code. The search itself used shorter decks
(`build/circuit/x/`) at the code that the trim gives at that corner (12 at ss_bcs and
fast_hot, 3 at slow, slow_cold and ff_wcs, 7 at tt), and read the smallest fundamental
amplitude of the four pairs. That reads about 0.3 % below the bench's (max - min)/2.

## Where the swing went

At ss_bcs (ss MOS, passives bcs, 1.08 V, 125 C), 3.0 GHz, the committed circuit with 10 fF
filter nodes gave 208 mV, only 6 mV more than the extraction. The tank swung 880 mV pk
diff, the filter input 681 mV, and the bases 208 mV. So 2.2 dB went in the input coupling
and 10.3 dB in the filter, against about 5.5 dB for an ideal pair of stages. An .ac run
from a current into AP/AN to the bases showed why. The filter nodes' 10 fF cost 1.45 dB,
and the trim switches at half their width gained 0.8 dB, because each on switch hangs its
channel and its gate capacitance on a stage node. The filter's low input impedance also loaded the tank and
pulled its peak below 3.0 GHz.

The buffer is not a current source at these corners. The gates see about 0.2 V pk diff, so
the input pair runs near its small-signal gain and the swing follows gm. A 10 % larger tail
gave 3.5 % more swing, and a lower VB (more headroom for the pair) gave almost nothing.

## Changes

| part | before | after | why |
|---|---|---|---|
| stage 1 resistor (lo_ppf) | 2 units, 457 ohm | 2.5 units, 572 ohm | a higher input impedance loads the tank less |
| stage 2 resistor | 3 units, 686 ohm | 4 units, 915 ohm | keeps stage 2 at 1.6 times stage 1 |
| lo_tcap_ppf1, lo_tcap_ppf2 plates | | 0.82 and 0.78 of their area (the ppf2 LSB unit stays at the smallest MIM) | same tau, centred by rc_trim on this schematic |
| filter trim switches | | 0.4 of their width | less channel and gate load on the stage nodes |
| filter input coupling | 0.6 pF | 1.0 pF | more of the tank reaches the filter once its impedance is higher |
| filter input bias | 10 kohm | 20 kohm | less shunt on the tank |
| output coupling Cc | 300 fF | 700 fF | less divider loss into the base |
| buffer tail | 122 fingers, 3.05 mA | 139 fingers, 3.475 mA | the power headroom at tt |
| load inductor | 10.1 nH, 21.8 ohm | 9.5 nH, 20.5 ohm | balances 2.5 and 3.0 GHz at the worst corners with the larger trap |
| trap | 6 nH, 64 fF, zero 8.1 GHz | 4.86 nH, 72 fF, zero 8.5 GHz | third harmonic under 1 % with the new filters |
| cross pair | 4 um, 0.7 um halves | 6 um, 0.9 um halves | lower VGS, see the device voltage below |
| VCM divider (lo_array) | 4 x 8 um | 4 x 40 um | 0.13 mW less, left for the tails |
| LP blocking capacitor | 3.2 pF | 2.0 pF | gate ratio (design review, case W2), see below |
| LP shunt bits and switches | | 1.14 of their area and width | 2 % a code with the smaller blocking capacitor |

The new filter resistors keep every unit the same 2 x 1.5 um rppd. The series chains have
new internal nets (t1_k in stage 1, u2_k in stage 2), inside the resistors.

## Results

Whole circuit after trim, from

    signoff sim build/circuit/sch.toml lo --corner tt,slow,fast,slow_cold,fast_hot,ss_bcs,ss_bcs_cold,ff_wcs --at flo=2.5e9,2.75e9,3.0e9 --samples 0 --out build/circuit/final2/lo

on the cells of the commit that adds this note. fast_hot at 1.08 V comes from the same run,
which adds the low-supply rows' supply.

| corner | flo (GHz) | code | swing_mv | phase_err_deg | amp_imb_db | power_mw |
|---|---|---|---|---|---|---|
| tt | 2.50 | 7 | 330.4 | 0.83 | 0.14 | 9.87 |
| tt | 2.75 | 7 | 341.0 | 0.26 | 0.08 | 9.84 |
| tt | 3.00 | 7 | 299.4 | 0.63 | 0.22 | 9.89 |
| slow | 2.50 | 3 | 311.6 | 0.84 | 0.42 | 8.19 |
| slow | 2.75 | 3 | 332.7 | 0.82 | 0.25 | 8.17 |
| slow | 3.00 | 3 | 297.3 | 0.74 | 0.12 | 8.20 |
| fast | 2.50 | 12 | 351.0 | 0.89 | 0.23 | 11.76 |
| fast | 2.75 | 12 | 349.1 | 0.48 | 0.34 | 11.74 |
| fast | 3.00 | 12 | 303.4 | 1.71 | 0.50 | 11.80 |
| slow_cold | 2.50 | 3 | 384.7 | 1.26 | 0.28 | 7.68 |
| slow_cold | 2.75 | 3 | 386.2 | 1.04 | 0.10 | 7.68 |
| slow_cold | 3.00 | 3 | 320.6 | 0.95 | 0.13 | 7.73 |
| fast_hot | 2.50 | 12 | 286.1 | 1.78 | 0.12 | 12.47 |
| fast_hot | 2.75 | 12 | 299.2 | 1.04 | 0.16 | 12.44 |
| fast_hot | 3.00 | 12 | 273.1 | 0.84 | 0.35 | 12.46 |
| ss_bcs | 2.50 | 12 | 259.1 | 1.25 | 0.24 | 8.26 |
| ss_bcs | 2.75 | 12 | 281.6 | 0.91 | 0.20 | 8.24 |
| ss_bcs | 3.00 | 12 | 258.1 | 0.18 | 0.32 | 8.25 |
| ss_bcs_cold | 2.50 | 12 | 297.4 | 1.90 | 0.40 | 7.76 |
| ss_bcs_cold | 2.75 | 12 | 327.9 | 1.57 | 0.30 | 7.72 |
| ss_bcs_cold | 3.00 | 12 | 301.4 | 0.59 | 0.38 | 7.75 |
| ff_wcs | 2.50 | 3 | 410.0 | 0.61 | 0.23 | 11.64 |
| ff_wcs | 2.75 | 3 | 405.5 | 0.69 | 0.07 | 11.65 |
| ff_wcs | 3.00 | 3 | 342.2 | 0.75 | 0.18 | 11.73 |
| fast_hot, 1.08 V | 2.50 | 12 | 264.9 | 1.63 | 0.14 | 9.21 |
| fast_hot, 1.08 V | 2.75 | 12 | 277.5 | 0.79 | 0.13 | 9.18 |
| fast_hot, 1.08 V | 3.00 | 12 | 254.1 | 0.57 | 0.31 | 9.20 |

The swing meets the 250 mV row everywhere. It misses the 275 mV budget at ss_bcs at 2.5
and 3.0 GHz (259.1 and 258.1 mV), at fast_hot at 3.0 GHz (273.1 mV) and at fast_hot with
1.08 V at 2.5 and 3.0 GHz (264.9 and 254.1 mV), by at most 0.7 dB. The power row (tt,
2.75 GHz) reads 9.84 mW, 0.16 mW under its limit.

Other rows on the same cells:

| row | figure | worst | where | run |
|---|---|---|---|---|
| h3, h3_low_supply | h3_pct | 0.77 % | fast_hot at 1.08 V, 2.5 GHz | build/circuit/final2/h3 |
| mos_voltage, mos_voltage_low_supply | mos_v_max | 1.582 V | ff_wcs, 2.5 GHz (1.325 V at fast_hot with 1.08 V) | build/circuit/final2/dvall |
| offnode, offnode_low_supply | offnode_min_v | 0.325 V | slow_cold, 2.5 GHz | build/circuit/final2/dvall |
| off_vgs, off_vgs_low_supply | off_vgs_max_v | 0.84 mV | fast_hot, 3.0 GHz | build/circuit/final2/dvall |
| rc_trim | tau_err_pct | 2.25 % | slow (tt 1.63 %, fast 1.90 %) | build/circuit/final2/rc |
| no_osc, no_osc_low_supply | osc_mvpp | 3.9e-8 mV, the numerical floor | fast_hot at 1.08 V | build/circuit/final2/off |
| model | err_deg | 0.068 deg | tt, 2.75 GHz | build/circuit/final2/model |

## Attempts

Each line says what changed against an earlier line, with the other sizes as in that
line. The four columns are ss_bcs and fast_hot at 1.08 V (fh108), each at 2.5 and 3.0 GHz,
in mV pk diff from the exploration decks. Folders are under `build/circuit/x/`. From Q2 to
V4 a switch width is that fraction times the stage's plate scale, and those decks
understated the drain perimeters of the narrow switches, which W0 corrected.

| name | change | ss_bcs 2.5 | ss_bcs 3.0 | fh108 2.5 | fh108 3.0 |
|---|---|---|---|---|---|
| base | committed cells, 10 fF filter nodes | 220.7 | 208.1 | 222.3 | 208.6 |
| vb8 | base, VB margin resistor 17.1 to 8 um | 221.1 | 208.4 | 225.2 | 210.9 |
| tail135 | base, tail 122 to 135 fingers | 228.8 | 216.2 | 229.3 | 215.6 |
| xt20 | base, cross tails 16 to 20 fingers | 226.2 | 212.6 | 227.7 | 213.1 |
| P1L10.5 | base, stages 2.5 / 4 units, 10.5 nH | 221.5 | 218.5 | 222.7 | 215.4 |
| P2L10.8 | base, stages 3 / 4.5 units, 10.8 nH | 219.7 | 225.0 | 220.7 | 219.0 |
| P2L11.2 | P2L10.8 at 11.2 nH | 229.3 | 219.9 | 227.6 | 215.1 |
| Q0 | base, filter switches at half width | 239.5 | 229.6 | 243.3 | 231.1 |
| Q2 | P2L10.8 with Q0's switches, Cc 500 fF | 240.5 | 250.8 | 243.6 | 244.5 |
| R1 | Q2 at 11.0 nH, tail 135 | 254.2 | 255.5 | 254.5 | 248.6 |
| R2 | R1, switches at 0.35 of their width | 258.7 | 264.0 | 259.2 | 254.9 |
| R3 | R1, input coupling 0.5 pF | 249.4 | 254.1 | 249.4 | 246.1 |
| R5 | R2, input coupling 0.8 pF | 264.1 | 265.3 | 265.3 | 257.9 |
| R7 | R2, switches at 0.25 | 262.9 | 272.7 | 261.8 | 259.9 |
| R8 | R2, stages 3.5 / 5 units | 246.6 | 267.7 | 248.2 | 254.5 |
| S2 | R5 with R7's switches, cross tails 18, 10.9 nH | 269.4 | 278.9 | 269.3 | 267.0 |
| U1 | S2, input coupling 1.0 pF | 272.5 | 279.5 | 272.8 | 268.6 |
| U3 | S2, trap 56 fF | 258.3 | 289.7 | 261.6 | 274.8 |
| U4 | U1, Cc 600 fF, trap 56 fF, 11.3 nH | 274.3 | 287.8 | 274.7 | 274.9 |
| V1 | U4, stages 2.5 / 4 units, 11.0 nH | 279.4 | 280.6 | 281.7 | 273.6 |
| W0 | V1 as cell files, 10.8 nH, drain perimeters corrected, VCM divider | 273.3 | 281.1 | 277.3 | 274.4 |
| W3 | W0, filter input bias 20 kohm | 277.6 | | | 276.5 |
| X0 | W0 with Cc 700 fF, 20 kohm, switches back to half width, re-centred | 268.5 | | | |
| Y2L10.5 | X0, switches 0.4, tail 139, cross 6 um on 16 fingers, 10.5 nH | 271.8 | 269.0 | 274.8 | 265.3 |
| Z0 | Y2L10.5, LP blocking capacitor 2.0 pF | | 263.5 | | 258.7 |

In Z0 the LP gate loses 0.55 dB, so at 3.0 GHz path B, not path A, sets the smallest pair.
That costs about 2.5 % of swing at 3.0 GHz and is the price of the gate ratio.

The third-harmonic bench then failed on Z0 (see below), and the trap had to change:

| name | change | ss_bcs 2.5 | ss_bcs 3.0 | fh108 2.5 | fh108 3.0 | h3 worst |
|---|---|---|---|---|---|---|
| T10.0 | Z0, trap back to 64 fF on 6 nH, 10.0 nH | 265.7 | 259.0 | 269.9 | 255.3 | 1.14 % (fast, 3.0 GHz) |
| H2.8 | T10.0, trap on 5.6 nH (zero 8.4 GHz) | 265.4 | | | 256.2 | 1.05 % (ff_wcs, 3.0 GHz) |
| K1 | T10.0, trap 90 fF on 4 nH | 284.5 | 214.8 | 282.4 | 219.1 | 0.77 % (fast_hot, 2.5 GHz) |
| K1L8.5 | K1 at 8.5 nH | 242.7 | 248.8 | 250.9 | 247.3 | |
| K3 | T10.0, trap 72 fF on 4.86 nH, 9.5 nH | 258.7 | 256.8 | 264.3 | 253.6 | 0.77 % (fast_hot at 1.08 V, 2.5 GHz) |

K3 is the committed circuit. The h3 figures are from `signoff sim CONFIG third_harmonic`
at fast, slow_cold, fast_hot and ff_wcs on copies of the configuration that point at each
variant (build/circuit/x/NAME/h3).

Four attempts that failed on another row:

- Switches at 0.2 of their width (W0) gave the most swing, but at ss and 125 C R_on was so
  large that the trim step fell from 2.0 to 1.3 % a code and ran unevenly from 0.5 to 5 %
  (.ac of each lo_tcap at 2.75 GHz, `build/circuit/x/tcap`). The table that maps the
  replica to a code assumes 2 %, so the slow corner would be trimmed wrong. At 0.5 of the
  width the step was 1.87 % at ss, at 0.4 it is 1.78 %, against 1.99 % before.
- W0 with Cc 700 fF and the 20 kohm bias read 1.680 V between drain and source of the off cross-pair device at ff_wcs, 2.5 GHz,
  code 0 (`signoff sim ... device_voltage --corner ff_wcs`, build/circuit/runs/w4_dv_ffwcs),
  over the 1.65 V rating. A 12 ohm rppd with a decoupling MIM between VDD and the inductors
  took it to 1.609 V but cost 3 to 5 % of swing (X1). The 6 um cross pair on 16 tail
  fingers with 0.9 um halves holds -G where it was and read 1.630 V in the exploration deck
  (Y2).
- The 56 fF trap of U3 to Z0 let the third harmonic at the filter inputs reach 1.46 % at
  fast, 1.42 % at slow_cold and 1.24 % at tt, all at 3.0 GHz (build/circuit/final/h3). The
  trap's inductor resonates with the tank's capacitance above the zero, and that pole
  came down towards 9 GHz. The filters, now of higher impedance, also damp it less, and the
  old 64 fF trap still read 1.14 % at fast, 3.0 GHz. A 72 fF trap on 4.86 nH with its zero
  at 8.5 GHz holds it under 0.8 %, at about 3 % of swing at 3.0 GHz.
- After the filter resize the stages read 6 to 8 % short in rc_trim at slow (8.3 %,
  build/circuit/runs/w4_rc_slow), because the schematic has no drawn coupling across a
  branch and the smaller switches leave less off residue. The plates were re-centred.

## Gate ratio

`shifter_buffers` runs the shifter into both buffers at the nominal code 7 and reads the
fundamental at HPP - HPN and LPP - LPN. The high-pass gate fell behind at 2.5 GHz, by 0.7 dB
at tt and 1.0 dB at slow before this change (exploration decks at the trimmed code), because
Cin divides the high-pass series capacitor and the cut-off slope adds 0.24 dB of its own.
The LP blocking capacitor went from 3.2 to 2.0 pF, which lowers the LP gate by 0.55 dB at
every frequency without turning its phase, and the LP shunt and its bits grew to keep tau
and the step a code.

From `signoff sim build/circuit/sch.toml shifter_buffers --corner C --samples 0` (build/circuit/final2/sb), HP over LP:

| corner | HP / LP at 2.5 GHz (mV) | ratio 2.5 GHz | ratio 2.75 GHz | ratio 3.0 GHz | step error, worst |
|---|---|---|---|---|---|
| tt | 214.8 / 219.1 | -0.17 dB | +0.07 dB | +0.29 dB | 0.17 deg |
| slow | 220.0 / 219.4 | +0.02 dB | +0.25 dB | +0.46 dB | 0.56 deg |
| fast | 208.3 / 218.1 | -0.40 dB | -0.15 dB | +0.08 dB | 0.82 deg |
| slow_cold | 221.9 / 215.9 | +0.24 dB | +0.44 dB | +0.64 dB | 0.82 deg |
| fast_hot | 205.0 / 222.8 | -0.72 dB | -0.46 dB | -0.21 dB | 1.54 deg |
| ss_bcs | 204.9 / 224.0 | -0.77 dB | -0.51 dB | -0.28 dB | 1.00 deg |
| ss_bcs_cold | 203.4 / 223.6 | -0.82 dB | -0.56 dB | -0.32 dB | 1.01 deg |
| ff_wcs | 222.6 / 214.3 | +0.33 dB | +0.55 dB | +0.76 dB | 0.55 deg |

At 2.5 GHz the ratio is within 0.5 dB at tt, slow, fast, slow_cold and ff_wcs, and not at
the three corners with the MIM at bcs (fast_hot, ss_bcs and ss_bcs_cold, -0.72 to
-0.82 dB). There the MIM is 10 % small against an untrimmed Cin, so the high-pass divider
loses more. The bench holds code 7, while those corners trim to 12, which gives the
high-pass capacitor 10 % back. Over the band the ratio spans -0.82 to +0.76 dB, since the
two branches' own slopes differ by 0.46 dB from 2.5 to 3.0 GHz. A smaller blocking
capacitor would move every corner up by the same amount, so the spread between the MIM
corners has to come from a larger high-pass capacitor against Cin, which lowers the
shifter's input impedance and the gate drive of both paths. That was not done.

A 2.0 pF blocking capacitor is 5.5 times the LP shunt with Cin, against the 10 times that
the architecture asks for. Since it sits in series with the shunt it only scales the
section, and rc_trim reads the LP tau within 2.2 % at tt, slow and fast.

## What the other levers are worth

From the .ac transimpedance at ss_bcs, 3.0 GHz (current into AP/AN, out at the bases, the
cross pair's small-signal -G included), against 225 ohm for the committed circuit: no
capacitance on the filter nodes 266 ohm, switches at half width 249 ohm, Cc 500 fF 229 ohm,
input coupling 0.4 pF 242 ohm. The .ac overstates what the transient gains by about half,
because the limiting buffer compresses.

A topology change that the sizes could not make, such as moving the filter switches to
the side of each bit that faces the stage input, was not tried.

## On the extraction

The review of the resized circuit showed that the supply current's mismatch sigma is 3.3 %
from the single reference device, so 5 of 20 seeds at 9.85 mW would pass 10 mW. The tail
went from 139 to 135 fingers (3.375 mA): 9.64 mW at tt, and the smallest swing of the CI run
of 82caf54 is 293.4 mV (fast_hot, 1.08 V, 3.0 GHz) and 295.6 mV at ss_bcs, 3.0 GHz.
