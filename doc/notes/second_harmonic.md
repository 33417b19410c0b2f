# Second harmonic at the bases

The switching pairs of the mixer take whatever second harmonic the generator leaves at their
bases. For a 2.5 to 3.0 GHz LO it lies at 5 to 6 GHz, inside the RF band, and in common mode
it reaches the pairs' emitters. The pair difference that `phase_err_deg` times cancels a
common-mode term, so the `lo` bench reports three more figures from the same run. They are
reported rows of `signoff/pawoctetlo.toml` (`phase_err_se`, `h2_out`, `h2_cm`, stretch, no
limit) at every corner and at 2.5, 2.75 and 3.0 GHz. The binding phase rows keep the pair
timing.

## Figures

| figure | definition |
|---|---|
| `phase_err_se_deg` | Each output is timed on its own, at the rising crossings of v(OUTk) minus its time-weighted mean over the last ten periods, interpolated linearly and averaged per output. The eight events in order 0, 45, ..., 315 degrees give eight steps, and the figure is the largest \|step - 45\|, as for `phase_err_deg`. |
| `h2_out_pct` | \|V(2f)\| / \|V(f)\| of v(OUTk) in %, the largest of the eight outputs. |
| `h2_cm_pct` | For pair k, \|V(2f)\| of (v(OUTk) + v(OUTk+4))/2 against the pair's single-ended fundamental \|V(f)\| of (v(OUTk) - v(OUTk+4))/2, in %, the largest of the four pairs. |

V(nf) is the complex amplitude over the same window of ten whole periods, 2/T times the
integral of v exp(-j 2 pi n f t) over the window's length T, taken exactly on the linear
pieces between ngspice's time points (`lomeas::fourier`). The bench prints the eight single-ended steps, the eight per-output
values and the four per-pair values on its `steps_se:`, `h2_out:` and `h2_cm:` lines.

## Results on the extraction

The runs below simulate the committed extraction of `build/layout/lo_array.gds` with the
schematic buffers and bias, after trim, on commit 9decf12:

    signoff sim signoff/pawoctetlo.toml lo --corner fast_hot --at flo=2.5e9 --samples 0 --out build/h2/lo_fast_hot_2500
    signoff sim signoff/pawoctetlo.toml lo --corner tt --at flo=2.75e9 --samples 0 --out build/h2/lo_tt_2750
    signoff sim signoff/pawoctetlo.toml lo --corner fast_hot --at flo=3.0e9 --samples 0 --out build/h2/lo_fast_hot_3000

| output | fast_hot, 2.5 GHz (code 12) | tt, 2.75 GHz (code 7) | fast_hot, 3.0 GHz (code 12) |
|---|---|---|---|
| OUT0 | 0.147 % | 1.126 % | 0.299 % |
| OUT1 | 0.301 % | 0.984 % | 0.115 % |
| OUT2 | 2.631 % | 1.630 % | 1.750 % |
| OUT3 | 2.980 % | 1.736 % | 1.843 % |
| OUT4 | 0.154 % | 1.118 % | 0.269 % |
| OUT5 | 0.318 % | 0.964 % | 0.084 % |
| OUT6 | 2.677 % | 1.667 % | 1.777 % |
| OUT7 | 3.016 % | 1.767 % | 1.872 % |
| pair 0 (OUT0, OUT4), common mode | 0.148 % | 1.122 % | 0.283 % |
| pair 1 (OUT1, OUT5), common mode | 0.309 % | 0.974 % | 0.099 % |
| pair 2 (OUT2, OUT6), common mode | 2.654 % | 1.649 % | 1.763 % |
| pair 3 (OUT3, OUT7), common mode | 2.998 % | 1.752 % | 1.858 % |
| `phase_err_deg` (pair timing) | 2.799 deg | 0.204 deg | 0.823 deg |
| `phase_err_se_deg` | 4.767 deg | 1.006 deg | 2.098 deg |
| single-ended steps OUT0 to OUT1, ..., OUT7 to OUT0 | 46.39 46.63 46.79 40.23 46.33 46.37 46.86 40.40 | 44.77 46.01 44.91 44.33 44.72 45.67 45.00 44.60 | 45.59 45.90 45.65 42.90 45.52 45.41 45.77 43.26 |

The same bench, on the same commit, reads 3.36 % and 0.87 deg at slow_cold and 2.5 GHz and
2.34 % and 1.14 deg at 3.0 GHz (`--corner slow_cold --at flo=2.5e9,3.0e9`,
build/h2/lo_slow_cold), and at ss_bcs 3.31 % and 2.47 deg, then 1.43 % and 1.02 deg
(build/h2/lo_ss_bcs), as `h2_out_pct` and `phase_err_se_deg`. On commit bfa97e3 it reads
3.44 % and 2.63 deg at ff_wcs and 2.5 GHz and 1.97 % and 0.50 deg at 3.0 GHz
(build/h2/lo_ff_wcs), the largest harmonic of these runs. On commit 1eb6cd3 it reads the
same figures at fast_hot and 2.5 GHz (build/h2/final_fast_hot_2500). The schematic with its
estimates (`--schematic`, build/h2/sch_fast_hot_2500 and build/h2/sch_tt_2750) shows the same
split, 0.18 to 0.40 % against 3.50 to 3.88 % at fast_hot and 2.5 GHz with 4.67 deg
single-ended, so the layout is not its cause.

## Where it comes from

We reran the `lo` bench's own deck from each run folder with the buffer outputs, the
buffers' tail nodes, VCM and every filter node saved, and read their 2f content with
`lomeas::fourier` (build/h2/probe, private decks). Two sources add at the bases.

The first is the buffers. The input pair's drain currents add up to the tail current less
what the tail node's capacitance takes, and that part is at 2f, in common mode. The tank's
common-mode impedance turns it into a common-mode voltage at AP and AN. At fast_hot the
cross pair adds little, since with its 0.5 pF tail capacitor cut to 14 fF the tank's 2f rose
from 9.85 to 10.3 mV.

| node, fast_hot 2.5 GHz | 2f, path A | 2f, path B |
|---|---|---|
| input pair tail (TAIL) | 3.68 mV | 4.49 mV |
| cross pair tail (XTC) | 0.52 mV | 1.03 mV |
| buffer outputs, common mode | 9.85 mV | 12.86 mV |
| filter inputs n1, n3, common mode | 7.81 mV | 10.33 mV |
| VCM (the other input pair) | 0.70 mV | 0.70 mV |
| o1, o3, common mode | 0.24 mV | 0.71 mV |
| o2, o4, common mode | 3.04 mV | 3.63 mV |

At tt and 2.75 GHz the buffer outputs carry only 2.42 and 3.49 mV, although the input
pairs' tails carry more (5.74 and 5.92 mV). There the cross pair's tail carries 2.54 mV, five
times more than at fast_hot, so its current can offset the input pair's. We did not split
the two further.

The filter passes this common mode unequally because it enters on n1 and n3 only. Each
stage-2 node takes the input by two paths. For o1 and o3 one path runs through two
resistors and the other through two capacitors, and their transfers are of opposite sign
(the two jwRC factors multiply to a negative number), so they subtract. For o2 and o4 each
path has one resistor and one capacitor, and they add. The top brings o2 and o4 out as
OUT2, OUT6 (filter A) and OUT3, OUT7 (filter B).

The second source is the mixer load itself (the specification's switching pair on an ideal
0.5 mA tail). Each pair's emitter follows the higher base, so the bases draw current at 2f
from the filter's output impedance. We drove the filter inputs by ideal sines at the tanks'
amplitude and phase and without 2f, a study fixture that replaces the buffers. Each pair then carries 0.82 to 0.89 % in common mode at fast_hot and 2.5 GHz
and 1.29 to 1.49 % at tt and 2.75 GHz, its phase close to twice its own pair's phase. The
same fixture with the tanks' common-mode 2f added gives back the bench's 0.149, 0.302, 2.661
and 2.998 % per pair, so the two parts add linearly. At fast_hot and 2.5 GHz the buffers'
part in pair 0 (0.85 mV) is nearly opposite to the mixer's (1.04 mV) and leaves 0.19 mV,
while in pair 2 the two lie 40 degrees apart and add to 3.36 mV. That is why half the
outputs read so low. The fixture's phase figures are not used, because its coupling
capacitors start from another charge and have not settled by the measured window.

The mixer's part is not always equal on the eight outputs. At slow_cold and 2.5 GHz the same
fixture gives 2.48, 2.74, 1.82 and 1.70 % per pair, the larger share on the o1 and o3 type,
and the buffers' part (11.7 and 9.8 mV at the tanks) mostly evens it out, to 2.93 to 3.33 %
in the bench. We have not found what sets that split. The filter's output impedance at 2f
does not explain it: a quiescent .ac that drives 1 mA at 2f into both bases of every pair,
each pair at its own 2f phase, reads 288 and 291 ohm at pairs 0 and 1 against 303 and 301 ohm
at pairs 2 and 3 (slow_cold, 5.0 GHz), the larger on the pairs that carry less.

The buffers' part is what moves the single-ended steps at fast_hot. It has one phase on all
four outputs of a filter, so against each output's own fundamental its phase turns by
180 degrees from OUT0 to OUT2. For example, 3 % of 2f in phase with cos(2wt) moves OUT0's
crossing early by 1.7 degrees and OUT2's late by the same amount, and it moves OUT0 and OUT4
alike, which the pair difference cancels. The mixer's part follows each pair's phase, so it
moves every crossing alike where it is equal on the outputs, and moves the steps only by its
inequality.

## What removes it

Equal common mode on all four filter inputs does not help. The second input pair must then
be driven from AP and AN through 0.6 pF a side, like n1 and n3, and the tank sees that
capacitance to a virtual ground. On the schematic at fast_hot and 2.5 GHz the swing fell to
100 mV (194 mV with the load inductor retuned to 3.85 nH), every output carried 4.4 to 12 %,
and the single-ended error rose to 10.9 deg (6.4 deg retuned), because a common mode equal
on the four outputs of a filter still moves OUT0 and OUT2 in opposite directions.

What works is less 2f at the tank, by a common-mode notch that leaves the differential
circuit alone. The trap capacitor of each buffer is split into two plates of twice its
capacitance (9.16 um square, top plates at TRAPP and TRAPN, bottom plates joined at a new
node TC), and TC goes to VDD through a lumped 2.0 nH inductor with 4.3 ohm (Q of 8 at 2.75
GHz, like the load). For the differential signal TC is a virtual ground, so the 63 fF trap
and its zero are unchanged. In common mode the halves of the trap inductor, the two plates
and the new inductor are series resonant at 1/(2 pi sqrt((L_t/4 + L_c) 4 C_t)) for a trap of
L_t in all and C_t, which is 5.4 GHz for 6 nH, 63 fF and L_c = 2.0 nH. A quiescent .ac at
fast_hot with 1.8 nH (currents into AP and AN, in phase and in opposition) reads the same
differential impedance within 1.5 % from 1 to 11 GHz, takes the common-mode impedance at 5.0
GHz from 225 to 56 ohm, and puts a new common-mode peak near 8 GHz, where no harmonic of the
LO lies in common mode.

The runs below apply it to the buffer text in each run's netlist and rerun the bench's deck
(build/h2/probe, variant x2_cm_notch_2p0).

| case | `h2_out_pct` | `phase_err_se_deg` | `phase_err_deg` | `swing_mv` |
|---|---|---|---|---|
| fast_hot, 2.5 GHz | 3.016 to 1.207 | 4.767 to 3.650 | 2.799 to 2.894 | 253.4 to 252.4 |
| tt, 2.75 GHz | 1.767 to 1.358 | 1.006 to 0.829 | 0.204 to 0.210 | 286.9 to 287.0 |
| fast_hot, 3.0 GHz | 1.872 to 1.100 | 2.098 to 1.074 | 0.823 to 0.805 | 220.7 to 221.0 |
| slow_cold, 2.5 GHz | 3.359 to 2.725 | 0.867 to 1.594 | 1.059 to 1.027 | 332.6 to 333.6 |
| slow_cold, 3.0 GHz | 2.342 to 2.145 | 1.142 to 0.696 | 0.711 to 0.733 | 234.4 to 235.6 |
| ss_bcs, 2.5 GHz | 3.308 to 1.618 | 2.466 to 2.652 | 1.902 to 1.938 | 234.9 to 235.5 |
| ss_bcs, 3.0 GHz | 1.432 to 1.531 | 1.025 to 1.144 | 0.489 to 0.496 | 202.0 to 202.8 |
| ff_wcs, 2.5 GHz | 3.445 to 1.498 | 2.625 to 1.290 | 0.445 to 0.481 | 355.5 to 353.1 |
| ff_wcs, 3.0 GHz | 1.970 to 1.691 | 0.505 to 0.711 | 0.578 to 0.592 | 262.8 to 264.0 |

The tanks' common-mode 2f falls 4.8 times at fast_hot, 2.5 GHz (9.85 to 2.04 mV on path A)
and 8.9 times at tt (2.42 to 0.27 mV), and the worst of these cases goes from 3.44 to 2.73 %
and from 4.77 to 3.65 deg. The supply current does not change (8.649 mA at fast_hot), and the
third harmonic at AP - AN and BP - BN moves from 0.60 and 0.68 % to 0.64 and 0.74 % at
fast_hot, 2.5 GHz. The cost is one lumped inductor per buffer, outside the core like the
load inductors, 126 um^2 more MIM per buffer, and 0.09 deg of pair-timed phase error at
fast_hot, 2.5 GHz, out of the 0.2 deg that is left there. The swing moves by -2.4 to
+1.2 mV, and gains 0.3 to 1.2 mV at 3.0 GHz, where the swing rows miss. Inductors of 1.8 and
2.2 nH read 1.26 and 1.16 % at fast_hot, 2.5 GHz and 1.05 and 1.19 % at 3.0 GHz, so the
value is not critical.

What remains is mostly the mixer's own 2f. At slow_cold, 2.5 GHz the notch leaves 2.54,
2.70, 1.84 and 1.83 % per pair, close to the ideal-drive fixture, and the single-ended error
goes up there because the buffers' part no longer offsets the mixer's unequal part.
Lowering the mixer's part would need less impedance at the bases at 2f (about 290 ohm now),
such as a larger Cc or a lower filter impedance, which costs swing where the swing rows
already miss. This was not run.

The ring-down with the LO off holds. The `lo_off` deck of `signoff sim ... lo_off --corner
fast` (build/h2/lo_off_fast), rerun with the notch, reads 4.25e-8 against 4.29e-8 mV pk-pk,
and with the kicks turned to common mode the buffer outputs keep 3.12e-7 mV pk-pk of common
mode at 45 to 50 ns with and without it.

The peaks of AP to BN move by at most 11 mV where both runs saved them (fast_hot and
slow_cold at 2.5 GHz, tt at 2.75 GHz), about 10 mV lower at fast_hot and 7 mV higher at
slow_cold. The device-voltage row, whose worst is 1.605 V against 1.65 V at ff_wcs, should
be rerun with the notch because of this.

The notch is a change to lo_buffer, which is not ours to make here. It has been run only as
above, not through rc_trim, device_voltage, third_harmonic, the mismatch row or the other
corners, so it needs those before it lands.
