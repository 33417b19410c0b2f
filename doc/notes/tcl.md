# Tcl measurement and trim notes

The command benches read ngspice output with `raw::read` (tcl/rawfile.tcl), take the
octet figures and the supply power with `lomeas` (tcl/measure.tcl), and map the replica
reading to a trim code with `trim` (tcl/trim.tcl). Everything is plain Tcl 8.6 without
tcllib. The tests run with `tclsh tests/all.tcl` from the project root, which ends with a
line `N passed, N failed` and exits non-zero on any failure, any skipped test, a test file
that dies, or a run with no test at all.

## Measurement

The phase of each output comes from its pair's differential, rising at OUTk and falling at
OUTk+4, interpolated linearly. Events over the last ten periods are averaged per output as
a circular mean, so an output whose crossings straddle the period boundary is handled. We
refuse to give a figure when an output has fewer than PERIODS - 2 or more than PERIODS + 1
crossings in the window, when one output's crossings spread over 20 degrees or more, or when
any step between neighbours falls outside the open range 0 to 90 degrees. A swapped pair,
exchanged outputs and a wrong period then fail instead of giving a number. Note that
inverting every output at once moves no relative phase and cannot be seen.

`lomeas::single_ended` times each output on its own, at the rising crossings of its
time-weighted mean over the same window, and `lomeas::harmonics` takes the second harmonic
at each base and in common mode per pair from `lomeas::fourier`, a Fourier integral that is
exact on the linear pieces between ngspice's time points. Both share the window, count and
step checks of `lomeas::octet`, and the figures are defined in the second-harmonic note.
`lomeas::harmonics` refuses a flat output and an output or pair whose fundamental is under a
tenth of its half-range, because a ratio to it would mean nothing. Every procedure refuses a
waveform with a point that is not a number.

`lomeas::power` expects the current out of the supply as positive, so a bench that saves
`i(vdd)` negates it first.

## Test inputs

tests/make_cases.tcl writes everything in tests/cases/ (synthetic octets, broken raw files,
trim tables, and an RC deck that it runs through ngspice). The test `cases-regenerated`
runs it into a scratch folder and compares every file with the committed one, ignoring
ngspice's Date line.

A synthetic octet with pure antiphase sines cannot have one short step, because OUTk+4's
event is then forced exactly 180 degrees after OUTk's. The generator therefore adds a
differential offset to each pair, which moves its rising and falling crossings apart by the
wanted amount while the single-ended amplitudes stay as set.

| grid | cases | tolerance |
|---|---|---|
| 40 points a period, 16 periods at 2.75 GHz | steps of 40, 50 and 39 to 52 degrees | 0.01 degree (largest interpolation error seen 0.008) |
| 40 points a period, 45 degree steps | amplitudes, swing | 1 uV, 0.01 mV, 0.001 dB (every peak is a sample) |
| jittered, 200 points a period on average, seed 11 | 50 then 40 degree steps, OUT0 at phase 0 | 0.001 degree |
| jittered, 200 points a period on average, seed 23, built in measure.test | single-ended steps, second harmonic per output and per pair | 0.01 degree, 0.005 % (linear pieces read a sine about 1e-4 low at f and 3e-4 low at 2f) |
| triangle on its corners and on 2000 points a period | Fourier amplitude at f and 2f | 1e-9 V (exact on linear pieces) |
| ngspice RC step, 5 ps steps, tau = 1 ns | binary and ASCII | 0.1 mV against the exact response (13 uV seen) |
| ngspice AC, 16 points | complex binary (first of two plots) and ASCII | 1e-9 |

## Failures met

- make_cases.tcl stopped with "must specify 2>@1 as last word". The input redirection was
  moved ahead of the output redirections in the `exec` call.
- The first swapped-output case (OUT1 and OUT3 exchanged) gave a step of exactly 90 degrees,
  which passes or fails on rounding alone. Pairs 1 and 2 are now exchanged whole, which
  gives a step of 315 degrees.
- A binary file without its Binary: line was reported as an unparsed header line that
  quoted kilobytes of binary data. The reader now says that binary data came before a
  Binary: or Values: line and quotes at most 60 characters of any bad line.
- ngspice writes the deck's first line as the title in lower case and keeps a leading `*`,
  so the RC deck's title line no longer starts with one.
- Three expected codes in trim.test were wrong as first written (0.99 lies nearer code 8
  than code 7, and a 0.16 V reading gives code 14). They were recomputed from the
  table's distances and the inputs changed to 0.995 and 0.15 V so that the cases test what
  their names say.
- tester.tcl calls `trim::test_current`, which the first version of trim.tcl lacked. It now
  returns `test_current_a` of the loaded table.
- The first tolerance on the Fourier amplitude (1e-5 V on 0.3 V) failed, because linear
  pieces of about T/200 read a sine about 1e-4 low. The cases now allow 1e-4 V at f and
  1e-5 V at 2f, and the exact triangle cases hold the integration itself to 1e-9.
- `lomeas::harmonics` first refused a fundamental under 1e-6 of the half-range, which let an
  output at 2f only through on its interpolation leakage. The bound is now a tenth.
- The first synthetic octet put each added 2f term at an absolute phase, so the common-mode
  case moved no crossing. Terms are now placed against each output's own phase.
- The temperature sweep read the tree's state after it had written its own plot into doc/,
  so a run on the clean tree of 16168de was recorded "with local changes to 1 files". It
  now reads the commit and the tree's state when it starts (commit 2879b62).
