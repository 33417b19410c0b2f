# pawoctetlo

pawoctetlo is a trimmed octet-phase LO generator, a hard macro on IHP SG13G2 for an
automotive V2X receiver. It takes one differential LO at 2.5 to 3.0 GHz from 50 ohm a side
and gives eight phases 45 degrees apart, which drive the npn13G2 switching pairs of a top-LO
sub-harmonic mixer (RF 5 to 6 GHz). It runs from 1.08 to 1.32 V and from -40 to 125 C.

A 45 degree RC shifter splits the LO into two paths. Each path has a limiting buffer with
inductive loads and a two-stage RC polyphase filter, so path A gives the even outputs and
path B the odd ones. One 4-bit code trims every capacitor of the shifter and both filters.
In production the tester reads an rppd replica resistor at DC and maps the reading to that
code.

```
               +- HP: CR 1.14 GHz - buffer A - PPF A - Cc - OUT0 OUT2 OUT4 OUT6  (0, 90, 180, 270)
 LOP, LON -----+
 (50 ohm)      +- LP: RC 6.64 GHz - buffer B - PPF B - Cc - OUT1 OUT3 OUT5 OUT7  (45, 135, 225, 315)

 TRIM3..0  one code for the shifter and both filters (MOS-switched cap_cmim)
 IBIAS     lo_bias: tails of both buffers, gate bias VB
 RREP      rppd replica to VSS (test pin)
```

## Results

The table below is `spec/table.md` of the sign-off run named under it. Every figure comes
from the schematic (transistors with estimated wire loads), because the array is not drawn
yet. "After trim" means the replica was read at 27 C and the procedure's code applied for
the whole run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: eight phases in order, adjacent-phase error after trim, 2.75 GHz | at most 3 | 0.19162 | deg | tt flo=2750000000.0 | 0.19162 | 0.19162 | met on the schematic |
| Main function at every corner: adjacent-phase error after trim, 2.75 GHz | at most 3 | 0.79023 | deg | slow_cold flo=2750000000.0 | 0.19162 | 0.79023 | met on the schematic |
| Adjacent-phase error after trim, 2.5 / 2.75 / 3.0 GHz | at most 3 | 1.3361 | deg | fast flo=3000000000.0 | 0.081307 | 1.3361 | met on the schematic |
| Amplitude imbalance across the eight outputs after trim | at most 1.5 | 0.78115 | dB | fast flo=3000000000.0 | 0.1139 | 0.78115 | met on the schematic |
| Output swing per pair into the mixer load, 400 mV peak differential in | at least 250 | 251.14 | mV pk diff | fast_hot flo=3000000000.0 | 251.14 | 319.69 | met on the schematic |
| Mismatch spread of adjacent-phase error after trim (mean over samples of the rms over the eight pairs) | at most 1 | 0.28149 | deg | tt flo=2750000000.0, mean of 20 samples | 0.28149 | 0.28149 | met on the schematic |
| Trimmed RC time constant against nominal, capacitor typical | at most 3 | 2.156 | % | fast | 0.861 | 2.156 | met on the schematic |
| Buffer ring-down with the LO off (pk-pk differential, last 5 ns of 50 ns) | at most 1 | 1.1587e-07 | mV pk-pk | fast | 9.6467e-08 | 1.1587e-07 | met on the schematic |
| Supply power at 1.2 V, 2.75 GHz | at most 10 | 8.0163 | mW | tt flo=2750000000.0 | 8.0163 | 8.0163 | met on the schematic |
| Real-number model against transistors, per adjacent pair, 2.75 GHz | at most 0.5 |  | deg |  |  |  | not measured |
| Self-checking bench of the trim register around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Trim register through the stock OpenROAD flow: worst setup slack at slow and fast, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Trim register through the stock OpenROAD flow: worst hold slack at slow and fast, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Trim register through the stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| Adjacent-phase error after trim at typical (stretch) | at most 1.5 | 0.93601 | deg | tt flo=3000000000.0 | 0.081307 | 0.93601 | met on the schematic (stretch) |
| Amplitude imbalance before trim (nominal code), reported | no limit | 0.3254 | dB | tt flo=2500000000.0 | 0.059227 | 1.1407 | measured on the schematic (stretch) |
| Residual RC time-constant error after trim at the capacitor corners, reported | no limit | 10.367 | % | slow_cold | 9.463 | 10.367 | measured on the schematic (stretch) |

Run: `signoff run signoff/pawoctetlo.toml` through `.ci/run` in a clean clone of commit 2bba067 (the table of that run; the pending rows for swing and phase_sigma were removed after it, because both rows were met).

## Use

The main bench at typical (2.75 GHz, after trim, no mismatch):

    signoff sim signoff/pawoctetlo.toml lo --corner tt --at flo=2.75e9 --samples 0

The tests (Tcl measurement and trim, the layout from its script, then the whole sign-off):

    make check

`make check` runs `tclsh tests/all.tcl`, draws `build/layout/lo_array.gds` with
`layout/lo_array.py`, and then runs `signoff run signoff/lo_array.toml` (DRC, LVS and
extraction of the drawn array, and its rc_trim row) and `signoff run
signoff/pawoctetlo.toml`, whose benches simulate the extracted array with the schematic
buffers and bias. CI runs the same command through `.ci/run`. `make layout-png` redraws
`doc/lo_array_layout.png`. The block benches of the design review are make
targets (`make shifter-buffers`, `make buffer-ppf-loss`, `make tcap-sweep`,
`make replica-track`, `make rc-trim`), and `make trim-table` remakes the code table.

## Tools

The project needs ngspice with the IHP SG13G2 kit under `PDK_ROOT`, KLayout with the kit's
PCells, tclsh 8.6 with tcltest, and `signoff`, the sign-off command of this machine. `signoff` is the project's
sign-off: only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF
OPEN means that every item that failed stands in `signoff/pending`, which lists each row
not met yet with its figure and each part not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `pawoctetlo` (top), `lo_array` and its children, `lo_buffer`, `lo_bias` |
| `layout/` | the KLayout script that draws `lo_array`, and the script that plots it |
| `benches/` | ngspice decks, Tcl command benches, the LO source and mixer-load fixtures |
| `tcl/` | ngspice runs, raw-file reader, zero-crossing measurement, production trim and its code table |
| `tests/` | tcltest files; `tests/cases/` holds inputs written by `tests/make_cases.tcl`, `tests/faults/` the planted faults |
| `signoff/` | the two configurations, the specification's rows and the pending list |
| `doc/` | design review, crossing table, design notes and the layout plot |
