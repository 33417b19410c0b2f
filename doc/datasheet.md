# pawoctetlo datasheet

pawoctetlo turns one differential LO at 2.5 to 3.0 GHz into eight phases 45 degrees apart.
It is a hard macro on IHP SG13G2 for the top-LO sub-harmonic mixer of an automotive V2X
receiver (RF 5 to 6 GHz), whose npn13G2 switching pairs it drives directly. It runs from
1.08 to 1.32 V and from -40 to 125 C and takes about 9.6 mW.

## How it works

The LO enters at LOP/LON and is split by an RC shifter into a high-pass (CR) and a low-pass
(RC) path. At the shifter's design frequencies (1.14 and 6.64 GHz) the two paths are 45
degrees apart across the band, with nearly equal amplitude at 2.75 GHz. Each path drives a
limiting buffer: a 44 um NMOS pair on a 3.475 mA tail, shunt-peaking inductors of 9.5 nH
and Q 8 to VDD, a degenerated cross-coupled NMOS pair on its own 0.8 mA tail that sharpens
the limiting, and a series-LC trap across the outputs that holds the third harmonic under
1 %. Each buffer feeds a two-stage RC polyphase filter (stages at 2.55 and 2.95 GHz, 572
and 915 ohm) through 1.0 pF, which makes four quadrature phases. Path A (from the high-pass branch) gives OUT0, OUT2, OUT4 and OUT6 at 0,
90, 180 and 270 degrees, and path B gives OUT1, OUT3, OUT5 and OUT7 at 45, 135, 225 and
315 degrees. Every output leaves through 700 fF, so the mixer sets its own base bias.

Every resistor is a copy of one rppd unit, and every time constant is set by a capacitor.
The rppd sheet resistance spreads by +-10 % and moves each pole by as much, which would
cost more than the amplitude budget untrimmed. One 4-bit code therefore switches binary
cap_cmim bits into every section of the shifter and both filters, in steps of about 2 % of
the time constant. The code is found once in production: the tester reads an rppd replica
(eight units in series, 1830.7 ohm nominal) at RREP, and the trim procedure maps the
reading to a code. The code is held in a small serial register outside the macro, which
drives TRIM3..0.

The LO pins and the filter nodes sit at VCM, about VDD/4, so that every trim switch is a
single NMOS with its gate at VDD and full gate drive. An off bit's switch node is held at
VDD/2 by a keeper, so it stays above VSS at the largest filter swing.

```
               +- HP: CR 1.14 GHz - buffer A - PPF A - Cc - OUT0 OUT2 OUT4 OUT6  (0, 90, 180, 270)
 LOP, LON -----+
 (50 ohm)      +- LP: RC 6.64 GHz - buffer B - PPF B - Cc - OUT1 OUT3 OUT5 OUT7  (45, 135, 225, 315)

 TRIM3..0  one code for the shifter and both filters (MOS-switched cap_cmim)
 IBIAS     lo_bias: tails of both buffers, gate bias VB
 RREP      rppd replica to VSS (test pin)
```

The shifter, both filters, the trim bank, the replica and the output capacitors are drawn
as one array (`layout/lo_array.py`, 198.8 x 196.1 um). The buffers and the bias are
schematic.

![lo_array](lo_array_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground, shared by the buffers and the replica |
| LOP, LON | input | differential LO, AC-coupled off chip; the pins sit at VDD/4 through 5 kohm each |
| IBIAS | input | 50 uA from a source tied to VDD; the buffers' tails are 69.5 and 16 times it |
| TRIM0 to TRIM3 | input | trim code, TRIM3 the MSB; 0 or VDD, from the trim register |
| RREP | analog | top of the replica resistor, whose bottom is VSS; production test only, leave open in use |
| OUT0 to OUT7 | output | eight phases, OUTk at k times 45 degrees, each through 700 fF into a mixer base |

OUT0/OUT4, OUT1/OUT5, OUT2/OUT6 and OUT3/OUT7 are the four differential pairs, one for each
mixer switching pair.

## Trim register

The code is held in `trim_ctrl` (`rtl/trim_ctrl.sv`), a ten-flop serial register that is
placed beside the macro and drives TRIM3..0. It goes through the kit's stock OpenROAD flow
at a 50 MHz tester clock (`flow/`).

| signal | direction | function |
|---|---|---|
| clk | input | serial clock, rising edge active, 50 MHz at most |
| rst_n | input | asynchronous reset, active low; sets TRIM3..0 to 7 and points the readback at bit 3 |
| sdi | input | serial data, MSB first, taken on rising edges while load is low |
| load | input | high on a rising edge copies the shifted code to TRIM3..0; sdi is not taken on that edge |
| sdo | output | the active TRIM value, MSB first; bit 3 is valid after the load or reset edge, and each later rising edge brings the next bit, repeating every four edges |
| trim[3:0] | output | the active code, to TRIM3..0 of the macro |

The readback is taken from the TRIM flops themselves and never from the shift chain, so a
code that did not load can never read back as loaded. A code shifted in without a load
changes neither TRIM nor sdo.

### Power-up and loading

The register resets to the nominal code 7, which is right only for a part whose replica
reads nominal. Every part's own code is found on the tester and must be stored by the host
(in non-volatile memory or fuses), and the host must reload it after every reset, before
the LO is used. The sequence is:

1. Hold rst_n low while VDD comes up, so TRIM is 7. Release it between clock edges, after a
   falling edge.
2. Shift the stored code in, MSB first, on four rising edges with load low, changing sdi
   after each falling edge.
3. Hold load high across one rising edge. TRIM takes the code on that edge.
4. Sample sdo before each of the next four rising edges (bits 3 to 0) and compare it with
   the stored code. A next code may be shifted in during those edges, and the readback
   still shows the active one.

For example, code 12 is sent as 1, 1, 0, 0, then a load edge, and sdo reads 1, 1, 0, 0.
The register has no reset synchroniser, so rst_n must be released away from a rising edge.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| LO frequency | 2.5 to 3.0 GHz |
| LO drive | 400 mV peak differential open-circuit, 50 ohm a side, AC-coupled |
| bias | 50 uA into IBIAS |
| load | each pair into an npn13G2 switching pair: bases biased 0.3 V under the mixer rail through 5 kohm each, 0.5 mA tail, mixer rail 1.35 to 1.65 V |

## LO input impedance

The input is a parallel RC at each corner, mostly the shifter's high-pass capacitors in
series with the buffer gates and the low-pass branch's blocking capacitor. The table gives
the differential impedance at the pins with the part powered, code 7 and the outputs loaded
by the mixer fixture, from an .ac run of `benches/lo_input.sp` on the extracted array with
the schematic buffers and bias (`signoff sim signoff/pawoctetlo.toml lo_input --corner C
--samples 0` at each corner, on commit 7f696dc). S11 is taken against 100 ohm differential.

| corner | flo | Z (ohm) | R parallel (ohm) | C parallel (fF) | S11 (dB) |
|---|---|---|---|---|---|
| tt | 2.5 GHz | 92.7 - j146.9 | 326 | 310 | -4.3 |
| tt | 2.75 GHz | 88.3 - j139.1 | 307 | 297 | -4.5 |
| tt | 3.0 GHz | 83.8 - j131.7 | 291 | 287 | -4.6 |
| slow | 2.75 GHz | 94.0 - j144.0 | 315 | 282 | -4.5 |
| fast | 2.75 GHz | 82.9 - j133.9 | 299 | 313 | -4.5 |
| slow_cold | 2.75 GHz | 94.7 - j139.6 | 301 | 284 | -4.7 |
| fast_hot | 2.75 GHz | 81.8 - j140.3 | 323 | 308 | -4.2 |

The source's 50 ohm cancels from the phase difference of the two paths, so the match
moves only the level at the buffers. A matching network in front of the macro must keep
the pins' DC path to VCM (5 kohm each) free and the LO AC-coupled.

## Production trim

The tester trims each part once, at 27 C:

1. With the part unpowered (VDD, IBIAS and TRIM3..0 at 0 V), force 100 uA from the
   tester's ground into RREP and read the voltage at RREP against that ground.
2. Divide the reading by 100 uA times 1830.7 ohm, the replica's nominal resistance, and
   map the ratio to the nearest centre of the code table (`tcl/trim.tcl`,
   `trim::code_for_reading`).
3. Store the code with the part, for the host to load after every reset.

The table's centres are measured on the extracted array (`make trim-table`) and are the
ones that `tcl/trim_table.tcl` ships. Code 0 is for a replica 15.8 % high and code 15 for
one 13.6 % low, about 2 % a code:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ratio | 1.1582 | 1.1352 | 1.1049 | 1.0840 | 1.0560 | 1.0356 | 1.0120 | 0.9965 | 0.9755 | 0.9592 | 0.9367 | 0.9236 | 0.9050 | 0.8915 | 0.8731 | 0.8639 |

A ratio more than half a step beyond either end (below 0.8593 or above 1.1697) is an
error, never a code. An open RREP reads at the tester's compliance voltage and a short
near 0 V, and both are refused, as is a part far outside the resistor corners.

The replica's bottom end is the chip's VSS, which the buffers share. The read is made
unpowered so that only the test current returns through VSS, 0.1 mV (0.055 %) per ohm of
return; about 5 ohm would move a slow part by one code. Read powered, the 7 mA of the
buffers would move the code by two or three steps per ohm (`doc/notes/production.md`).

The code then holds from -40 to 125 C. `make trim-temperature-sweep` measures every code at
five temperatures at the three resistor corners on the extracted array; the worst time
constant of the code picked at each corner is in the performance table and in
`doc/trim_temperature.md`.

![Time constant against temperature after trim](trim_temperature.png)

## Performance

Unless a row says otherwise, the figures come from the CI run of commit 16168de (`.ci/run`
in a clean clone, `signoff run signoff/pawoctetlo.toml`), which simulates the extracted
array with the schematic buffers and bias. signoff words such figures "on the schematic",
because the buffers are not drawn. "After trim" means that the replica was read at 27 C as
in production and the code applied for the whole run; "before trim" means the nominal
code 7. The worst case is over the locked corners (tt, slow, fast, slow_cold, fast_hot)
and the project's crossings (ss_bcs, ss_bcs_cold, ff_wcs) at 2.5, 2.75 and 3.0 GHz unless
the row names its corners.

The phase figures time each output pair by its difference v(OUTk) - v(OUTk+4), as the
switching pair sees it. The single-ended figure times each output at its own mean, so a
common-mode second harmonic at the bases moves it and not the pair figure. The trimmed
time constant of a section is compared with its design value, 139.6, 24.0, 62.4 and
54.0 ps (poles at 1.14, 6.64, 2.55 and 2.95 GHz). A shifter branch is read from its phase
at the gate against the pin at 2.75 GHz, and a filter stage from the null of the sequence
that it rejects.

| figure | limit | result | where | source | trim |
|---|---|---|---|---|---|
| adjacent-phase error | at most 3.0 deg | 2.27 deg | ss_bcs_cold, 2.5 GHz | extracted array | after |
| adjacent-phase error at typical, 2.75 GHz | at most 3.0 deg | 0.27 deg | tt | extracted array | after |
| adjacent-phase error at typical, over the band (stretch) | at most 1.5 deg | 1.26 deg | tt, 3.0 GHz | extracted array | after |
| adjacent-phase error at 1.08 V, fast and hot | at most 3.0 deg | 1.85 deg | 2.5 GHz | extracted array | after |
| adjacent-phase error, each output at its own mean, reported | none | 4.60 deg | worst case | extracted array | after |
| mean over 20 fixed-seed samples of the rms adjacent-phase error over the eight pairs | at most 1.0 deg | 0.28 deg | tt, 2.75 GHz | extracted array, schematic mismatch | after |
| amplitude imbalance | at most 1.5 dB | 0.76 dB | fast, 3.0 GHz | extracted array | after |
| amplitude imbalance, reported | none | 0.74 dB | worst case | extracted array | before |
| swing per pair into the mixer load | at least 250 mV | 295.6 mV | ss_bcs, 3.0 GHz | extracted array | after |
| swing per pair at 1.08 V, fast and hot | at least 250 mV | 293.4 mV | 3.0 GHz | extracted array | after |
| second harmonic at the bases, largest output, reported | none | 6.36 % | worst case | extracted array | after |
| second harmonic in common mode, largest pair, reported | none | 6.35 % | worst case | extracted array | after |
| gate amplitudes of the two buffers, 2.5 GHz | at most 0.5 dB | 0.38 dB | fast | extracted array | after |
| gate amplitudes over the band, reported | none | 0.87 dB | worst case | extracted array | after |
| trimmed time constant against nominal, capacitor typical | at most 3 % | 1.38 % | fast | extracted array | after |
| trimmed time constant over -40 to 125 C, code picked at 27 C | at most 3 % | 1.69 % | fast, 27 C | extracted array, `make trim-temperature-sweep` on commit 2879b62 | after |
| time constant at the capacitor corners, reported | none | 10.9 % | slow_cold | extracted array | after |
| third harmonic at the filter inputs | at most 1 % | 0.80 % | fast_hot, 1.08 V | extracted array | after |
| buffer ring-down with the LO off | at most 1 mV pk-pk | 3.9e-8 mV | fast_hot, 1.08 V | extracted array | |
| supply power at 1.2 V, 2.75 GHz | at most 10 mW | 9.64 mW | tt | extracted array | after |
| largest voltage between gate, drain and source of any thin-oxide MOS | at most 1.65 V | 1.566 V | ff_wcs, 2.5 GHz | extracted array | after, codes 0 and 15 |
| lowest off trim-switch node | at least 0 V | 0.284 V | fast_hot, 1.08 V, 3.0 GHz | extracted array | after, codes 0 and 15 |
| largest gate-source voltage of an off trim switch | at most 0.1 V | 0.001 V | ff_wcs, 2.5 GHz | extracted array | after, codes 0 and 15 |
| code moved by 1 ohm in the VSS return during the read | 0 | 0 | tt, slow, fast | extracted array | |
| model against transistors, worst adjacent step | at most 0.5 deg | 0.094 deg | tt, 2.75 GHz | model and extracted array | after |
| shipped model on its built-in parameters against transistors, worst adjacent step | at most 0.5 deg | 0.094 deg | tt, 2.75 GHz | model and extracted array | after |
| trim register bench, failed checks | 0 | 0 of 1234 | | Icarus, RTL and model | |
| outputs unknown after reset | 0 | 0 | | Icarus, RTL | |
| register setup and hold slack at slow and fast, 5 % derate | at least 0 ns | 5.74 and 0.19 ns | 50 MHz clock | OpenROAD-flow-scripts, routed | |
| routing violations of the register | 0 | 0 | | OpenROAD-flow-scripts | |
| area of lo_array | 200 x 200 um (budget, a goal of `signoff/lo_array.toml`) | 198.8 x 196.1 um | | drawn array | |
| largest wiring and plate capacitance on a filter node | 10 fF (budget, a row of `signoff/lo_array.toml`) | 16.44 fF (missed) | | drawn array | |

The trimmed time constant over -40 to 125 C (`doc/trim_temperature.md`) was measured on
commit 2879b62, whose circuit is that of the CI run, and the model sweep
(`doc/model_sweep.md`) on commit 71d3cb3. The plots below are drawn by `doc/plots.tcl`
from the CI run of 16168de and name it.

Four planted faults were caught in the same run: a tail with fingers missing (by the power
row), the replica's jumper left out of the layout (by LVS), the shift chain entered from
the wrong end (by the logic bench) and the TRIM pins wired to the array in reverse order
(by the model row).

![Adjacent-phase error after trim](phase_err.png)

![Amplitude imbalance before and after trim](amp_imb.png)

![Swing per pair](swing.png)

The real-number model (`model/pawoctetlo_model.sv`) takes its parameters from block runs
at the same corner and solves the chain at the fundamental and the third harmonic. The
comparison below is its row in the same CI run. Without a parameter file it runs on its
built-in typical parameters, which `make model-defaults` wrote from block runs at tt on
commit 7f696dc; with them it reads 0.094 deg from the transistors at tt, 2.75 GHz
(`make model` on commit 71d3cb3). `doc/model_sweep.md` runs it over every code, the band
and the supply range with those parameters.

![Model against transistors](model_steps.png)

![Model over the band](model_sweep.png)

## Known limits

- The drawn filter nodes carry 14.5 to 16.4 fF of wiring and plates, over the 10 fF that
  the floorplan budgets. The swing is met with margin all the same.
- Half the outputs carry more second harmonic in common mode than the other half, up to
  6.4 % at ss_bcs_cold, 2.5 GHz. It lies in the mixer's RF band. The pair timing cancels
  it, and the single-ended figure shows it (`doc/notes/second_harmonic.md`).
- The read is specified at 27 C, unpowered. A part read hot or cold is trimmed to the wrong
  code by the replica's temperature coefficient, and a part read powered by the shared VSS
  return.
- The model is bound to the transistors at tt and 2.75 GHz only (the `model` and
  `model_defaults` rows).
- Not simulated: a supply-ramp start-up of the buffers (the benches start from the
  operating point), the settling of TRIM changes with the LO running, and the noise of the
  chain, for which ngspice has no periodic analysis.
