<!-- At tt: Cin = 36 fF per side (gate plus neutralized Miller, 2.75 GHz), VB = 1.10 V. -->
# LO buffers and bias

Each buffer is an NMOS pair (22 um, 3.15 mA tail at tt) into shunt-peaking inductors of
10.5 nH with 22.7 ohm in series (Q = 8 at 2.75 GHz), with a small NMOS cross-coupled pair on
its own 0.3 mA tail. Cgd of the input pair is neutralized by a 9.8 fF cap_cmim from each gate
to the output that moves with it, which keeps Cin near Cgs + 2 Cgd and removes the Miller
current that would skew the shifter. lo_bias is not self-biased: every current comes from
IBIAS or from VDD through a resistor, so there is no start-up state to test.

A series LC trap across the outputs (6 nH, 60 fF, zero at 8.4 GHz) shorts the third
harmonic. The input pair is far from hard limiting (VB 1.10 V puts about 0.35 V of overdrive
on it), but the tank alone passed enough of the pair's curvature to leave 2.6 % third
harmonic at AP-AN. The polyphase filters give that harmonic 90 degrees of lag where a
quarter-period delay needs 270, so the zero crossings of OUT0 and OUT2 moved about 1.2
degrees in opposite directions. With only a 2.6 % harmonic, the steps read 45.0, 47.3,
44.9 and 42.8 degrees, and phase_rms_deg was 1.61 at tt. For example, a harmonic of
amplitude a at phase phi against the fundamental moves a zero crossing by a*sin(phi)
radians, so 2.6 % at phi near 250 degrees is worth 1.4 degrees at one output.

The trap's inductor and the capacitance across the tank resonate in parallel above the
trap's zero, at the zero times sqrt(1 + C_trap/C_tank). We keep C_trap near 0.7 of the
tank's 90 fF (differential) so that this pole sits near 11 GHz, above the 9 GHz harmonic at
3.0 GHz. The price is 140 fF more per side at the fundamental, so the load inductor went
from 18.2 to 10.5 nH and the tail from 1.7 to 3.15 mA.

Third harmonic at AP-AN against the fundamental, from an ngspice transient of the whole
top with the mixer load (Fourier over the last ten periods):

| case | tt 2.5 GHz | tt 2.75 GHz | tt 3.0 GHz | slow 2.75 GHz | slow_cold 2.75 GHz |
|---|---|---|---|---|---|
| first cut, no trap | | 2.6 % | | | |
| with the trap | 0.5 % | 0.1 % | 0.5 % | 0.1 % | 0.3 % |

The fifth harmonic is 0.8 to 1.4 % at AP-AN. It leaves no visible skew, because a quarter
period at 5f is 450 degrees, which is what the filters' 90 degrees amounts to.

## Figures so far

Whole circuit after trim, `signoff sim build/rework.toml lo --corner C --at flo=F --samples 0`
on the schematic array (no mismatch):

| corner | flo (GHz) | code | phase_err_deg | phase_rms_deg | amp_imb_db | swing_mv | power_mw |
|---|---|---|---|---|---|---|---|
| tt | 2.5 | 7 | 0.08 | 0.07 | 0.33 | 298 | 8.02 |
| tt | 2.75 | 7 | 0.19 | 0.12 | 0.45 | 304 | 8.02 |
| tt | 3.0 | 7 | 0.94 | 0.54 | 0.54 | 278 | 8.02 |
| slow | 2.5 | 3 | 0.11 | 0.06 | 0.11 | 272 | 6.56 |
| slow | 2.75 | 3 | 0.24 | 0.15 | 0.25 | 285 | 6.56 |
| slow | 3.0 | 3 | 0.59 | 0.34 | 0.39 | 262 | 6.56 |
| slow_cold | 2.5 | 3 | 0.72 | 0.50 | 0.28 | 318 | 6.22 |
| slow_cold | 2.75 | 3 | 0.79 | 0.47 | 0.33 | 320 | 6.22 |
| slow_cold | 3.0 | 3 | 1.07 | 0.64 | 0.63 | 279 | 6.23 |
| fast | 2.75 | 12 | 0.36 | 0.21 | 0.67 | 301 | 9.62 |
| fast | 3.0 | 12 | 1.34 | 0.81 | 0.78 | 271 | 9.63 |
| fast_hot | 2.75 | 12 | 0.50 | 0.34 | 0.45 | 270 | 10.13 |
| fast_hot | 3.0 | 12 | 0.73 | 0.52 | 0.60 | 251 | 10.13 |

The power row is held at tt only. At fast and fast_hot the supply is 1.32 V, and the
figure passes 10 mW there.

| figure | corner | value |
|---|---|---|
| osc_mvpp (`lo_off`) | tt, slow, fast, slow_cold, fast_hot | 1.0e-7 mV, the numerical floor |
| cross-pair -G over the tank's loss | fast | 40 % |
| gate amplitude, HP / LP, pk diff | tt, 2.75 GHz | 259 / 244 mV (as before the change) |
| tau_err_pct (`rc_trim`, table regenerated) | tt / slow / fast | 0.86 / 0.89 / 2.16 % |

The -G figure compares the ring-down rate after a kick at the buffer outputs with the
cross pair's tail on and with it at one finger (2.65 against 4.42 per ns), in a transient
of the whole top at fast. That deck is not one of the project's benches.

The buffer output at tt and 2.75 GHz is 897 mV pk diff (path A), and the chain to the
mixer bases loses 9.4 dB. Cin was not measured again. The input pair and its
neutralization did not change, and the gate amplitudes at tt are the same within 1 mV.

## Failures met

- The first whole circuit had 2.6 % third harmonic at AP-AN and phase_rms_deg of 1.61
  at tt, with a swing of 255 mV. See the trap above.
- A 50 % larger tail (2.7 mA) without other change raised the buffer output only from 615
  to 755 mV. The pair does not switch fully with 260 mV at its gates and 0.35 V of
  overdrive, so gm grows with the square root of the current. The remaining swing came
  from the tank and the cross pair.
- A 12 nH, 31 fF trap at 8.25 GHz with a 13.5 nH load met every figure at 2.75 GHz
  (phase_rms_deg 0.09, swing 322 mV) but gave 1.9 % third harmonic and 1.45 degrees at
  3.0 GHz. The trap and the tank resonated in parallel near 9.2 GHz, on the harmonic. The
  fix is the larger trap capacitor (60 fF with 6 nH), which moves that pole to about
  11 GHz, and a trap zero at 8.4 GHz.
- A 3 nH, 124 fF trap adds 280 fF a side at the fundamental and needs a load of about
  7 nH. At the old 1.7 mA tail it gave 584 mV at the buffer, against 615 mV with a 6 nH
  trap and a 9 nH load, and 4 to 5 nH loads were far off tune (225 to 354 mV).
- A cross pair of twice the width on twice the tail reached 69 % of the tank's loss at
  fast, and 8 um on 0.375 mA reached 55 %. Both were over the 50 % bound. The cross pair
  is 6 um on 0.3 mA (40 %).
- A PMOS mirror feeding the VB replica had 0.12 V across it at slow_cold against a V_Dsat of
  0.14 V. The replica is now fed from VDD through 1.5 kohm, and its margin resistor takes 3/4
  of VDD - VGS. The tail then keeps 0.11 V above V_Dsat at slow_cold, and the margin grows at
  high supply, where the input pair still has room.
- The first pair (24 um) gave Cin = 38 fF. At 20 um and 0.7 mA Cin was 31 fF, but the output
  was only 410 mV into the drawn array and 640 mV into the stand-in. The tail went to 1.7 mA
  at 22 um (36 fF), and the cross pair was raised to 43 % of the output conductance at fast.
- A 1 um cross pair on a 0.2 mA tail reached 58 % of the output conductance at fast, over the
  50 % bound. It was resized together with its tail.
- The LO-source fixture names a subcircuit parameter `ac`, which ngspice substitutes into the
  `ac` keyword of its sources, so every deck that uses it stops on "unknown parameter".
  Renaming the parameter (for example `acmag`) fixes it. Our own runs used a patched copy
  under build/.

## Open points

- The swing at fast_hot and 3.0 GHz is 251 mV, 1 mV over the limit. The trap and the
  smaller load both cost gain at the top of the band when the MIM is at its low corner.
- fast and 3.0 GHz is the worst phase case so far (1.34 degrees). Its cause has not been
  separated into harmonic and shifter parts yet.
- The mismatch row has not been run with the trap.
- `tcl/make_trim_table.tcl` stops at its last step on `rc_trim::test_current_a`, which
  rc_trim.tcl does not define. The table in tcl/trim_table.tcl was written by running the
  script with that variable set to 100e-6 beforehand, the value the table already held.
