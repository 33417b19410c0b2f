<!-- At tt with the stand-in load: Cin = 36 fF per side (gate plus neutralized Miller, 2.75 GHz), VB = 1.10 V. -->
# LO buffers and bias

Each buffer is an NMOS pair (22 um, 1.7 mA tail at tt) into shunt-peaking inductors of
18.2 nH with 39.3 ohm in series (Q = 8 at 2.75 GHz), with a small NMOS cross-coupled pair on
its own 0.23 mA tail. Cgd of the input pair is neutralized by a 9.8 fF cap_cmim from each gate
to the output that moves with it, which keeps Cin near Cgs + 2 Cgd and removes the Miller
current that would skew the shifter. lo_bias is not self-biased: every current comes from
IBIAS or from VDD through a resistor, so there is no start-up state to test.

## Figures so far

Measured with `signoff sim build/scratch_buf.toml BENCH --corner C` on the stand-in array
(benches/stub_array.spice, ideal R and C), because the drawn array did not reach an operating
point at the time.

| figure | corner | value |
|---|---|---|
| Cin per side, 2.5 to 3.0 GHz | tt / slow_cold / fast | 36 / 32 / 40 fF |
| small-signal gain, diff | tt / slow_cold / fast | 4.2 / 4.4 / 5.1 |
| cross-pair -G over output conductance | fast | 43 % |
| buffer output, pk diff | tt / slow_cold | 788 / 775 mV (path A, the smaller) |
| buffer plus stand-in PPF loss | slow_cold | 6.7 dB |
| osc_mvpp | tt, slow, fast, slow_cold, fast_hot | 1.6e-7 mV |
| supply current with the LO on, transient | tt | 4.07 mA (4.9 mW) |

The output at slow_cold is 25 mV short of the 800 mV target.

## Failures met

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
