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

The table below is `spec/table.md` of the sign-off run named under it, with the array's own
row from `signoff/lo_array.toml` in the same run added last. lo_array is simulated from its
extraction (the drawn layout with its wiring and MIM bottom plates), and the buffers and
bias from their schematics. signoff words the status as "on the schematic" because not every
block is extracted. "After trim" means the replica was read at 27 C and the procedure's code
applied for the whole run. The corners ss_bcs, ss_bcs_cold and ff_wcs are the project's
crossings of MOS against passives, and rows marked "fast and hot at 1.08 V" are the
low-supply crossing.

The datasheet (`doc/datasheet.md`) explains the design, the pins, the trim register's
protocol and the production read, and gives every figure with its source and run.

Every row that misses stands in `signoff/pending` with its cause. In short, the drawn
filter nodes carry 25 to 36 fF of wiring against the 10 fF that the swing margin holds, so
the swing misses at 3.0 GHz at every corner but ff_wcs, and at ss_bcs across the band. On the schematic with its
estimates, before the array was drawn and the cross pair's tail cut to 0.8 mA, the swing was
at least 275.7 mV at every corner and crossing (`doc/crossings.md` names that run).
The shifter is drawn as two mirrored halves, and every trimmed capacitor is centred on the
extraction, which the code table is measured on.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: eight phases in order, adjacent-phase error after trim, 2.75 GHz | at most 3 | 0.20427 | deg | tt flo=2750000000.0 | 0.20427 | 0.20427 | met on the schematic |
| Main function at every corner: adjacent-phase error after trim, 2.75 GHz | at most 3 | 1.561 | deg | fast_hot flo=2750000000.0 | 0.20427 | 1.561 | met on the schematic |
| Adjacent-phase error after trim, 2.5 / 2.75 / 3.0 GHz | at most 3 | 2.7991 | deg | fast_hot flo=2500000000.0 | 0.20427 | 2.7991 | met on the schematic |
| Amplitude imbalance across the eight outputs after trim | at most 1.5 | 0.63089 | dB | slow flo=2500000000.0 | 0.1225 | 0.63089 | met on the schematic |
| Output swing per pair into the mixer load, 400 mV peak differential in | at least 250 | 202.04 | mV pk diff | ss_bcs flo=3000000000.0 | 202.04 | 355.48 | missed on the schematic |
| Mismatch spread of adjacent-phase error after trim (mean over samples of the rms over the eight pairs) | at most 1 | 0.31581 | deg | tt flo=2750000000.0, mean of 20 samples | 0.31581 | 0.31581 | met on the schematic |
| Trimmed RC time constant against nominal, capacitor typical | at most 3 | 2.635 | % | fast | 0.497 | 2.635 | met on the schematic |
| Buffer ring-down with the LO off (pk-pk differential, last 5 ns of 50 ns) | at most 1 | 4.2931e-08 | mV pk-pk | fast | 3.4598e-08 | 4.2931e-08 | met on the schematic |
| Supply power at 1.2 V, 2.75 GHz | at most 10 | 9.0565 | mW | tt flo=2750000000.0 | 9.0565 | 9.0565 | met on the schematic |
| Real-number model against transistors, per adjacent pair, 2.75 GHz | at most 0.5 | 0.13891 | deg | tt flo=2750000000.0 | 0.13891 | 0.13891 | met on the schematic |
| Self-checking bench of the trim register around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim register through the stock OpenROAD flow: worst setup slack at slow and fast, 5 % derate | at least 0 | 5.7384 | ns | tt | 5.7384 | 5.7384 | met |
| Trim register through the stock OpenROAD flow: worst hold slack at slow and fast, 5 % derate | at least 0 | 0.1884 | ns | tt | 0.1884 | 0.1884 | met |
| Trim register through the stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Adjacent-phase error after trim at typical (stretch) | at most 1.5 | 1.2735 | deg | tt flo=2500000000.0 | 0.20427 | 1.2735 | met on the schematic (stretch) |
| Amplitude imbalance before trim (nominal code), reported | no limit | 0.40513 | dB | tt flo=2500000000.0 | 0.089533 | 1.0856 | measured on the schematic (stretch) |
| Residual RC time-constant error after trim at the capacitor corners, reported | no limit | 12.878 | % | slow_cold | 9.334 | 12.878 | measured on the schematic (stretch) |
| Output swing per pair into the mixer load, fast and hot at 1.08 V | at least 250 | 205.27 | mV pk diff | fast_hot flo=3000000000.0 vdd=1.08 | 205.27 | 235.16 | missed on the schematic |
| Adjacent-phase error after trim, fast and hot at 1.08 V | at most 3 | 2.6396 | deg | fast_hot flo=2500000000.0 vdd=1.08 | 0.48759 | 2.6396 | met on the schematic |
| Amplitude imbalance after trim, fast and hot at 1.08 V | at most 1.5 | 0.41661 | dB | fast_hot flo=2500000000.0 vdd=1.08 | 0.21696 | 0.41661 | met on the schematic |
| Buffer ring-down with the LO off, fast and hot at 1.08 V | at most 1 | 4.3746e-08 | mV pk-pk | fast_hot vdd=1.08 | 4.3746e-08 | 4.3746e-08 | met on the schematic |
| Third harmonic at the filter inputs against the fundamental, 2.5 / 2.75 / 3.0 GHz | at most 1 | 0.74964 | % | fast_hot | 0.30796 | 0.74964 | met on the schematic |
| Third harmonic at the filter inputs, fast and hot at 1.08 V | at most 1 | 0.78455 | % | fast_hot vdd=1.08 | 0.78455 | 0.78455 | met on the schematic |
| Lowest voltage of any off trim-bit switch node over the LO cycle, after trim and at codes 0 and 15 | at least 0 | 0.33132 | V | slow_cold flo=2500000000.0 | 0.33132 | 0.47049 | met on the schematic |
| Lowest voltage of any off trim-bit switch node, fast and hot at 1.08 V | at least 0 | 0.35549 | V | fast_hot flo=2500000000.0 vdd=1.08 | 0.35549 | 0.36623 | met on the schematic |
| Largest gate-source voltage of an off trim switch, its lower terminal as source | at most 0.1 | 0.00099065 | V | slow_cold flo=2500000000.0 | 0.00052309 | 0.00099065 | met on the schematic |
| Largest gate-source voltage of an off trim switch, fast and hot at 1.08 V | at most 0.1 | 0.00076671 | V | fast_hot flo=2500000000.0 vdd=1.08 | 0.00073637 | 0.00076671 | met on the schematic |
| Largest voltage between gate, drain and source of any thin-oxide MOS | at most 1.65 | 1.6052 | V | ff_wcs flo=2500000000.0 | 1.3341 | 1.6052 | met on the schematic |
| Largest voltage between gate, drain and source of any thin-oxide MOS, fast and hot at 1.08 V | at most 1.65 | 1.3865 | V | fast_hot flo=2500000000.0 vdd=1.08 | 1.3107 | 1.3865 | met on the schematic |
| Largest gate-to-bulk voltage of any thin-oxide MOS, reported | no limit | 1.8925 | V | fast_hot flo=2500000000.0 | 1.502 | 1.8925 | measured on the schematic (stretch) |
| Smallest gate-source voltage of an on trim switch over the LO cycle, reported | no limit | 0.83781 | V | fast_hot flo=2500000000.0 | 0.6284 | 0.8625 | measured on the schematic (stretch) |
| Trim code moved by 1 ohm between the VSS pin and the tester's ground during the replica read | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Replica reading moved by 1 ohm in the VSS return, reported | no limit | 0.0546 | % | tt | 0.0504 | 0.0597 | measured on the schematic (stretch) |
| Trimmed RC time constant of the drawn array against nominal, capacitor typical | at most 3 | 2.635 | % | fast | 0.497 | 2.635 | met |

Run: `.ci/run` in a clean clone of commit 9fa8349 with an empty HOME, 1243 s on 8 cores.
DRC, LVS and extraction of lo_array passed in the same run; its one open item is the goal
on its area (75390 um^2 against the 40000 um^2 budget), so `signoff/lo_array.toml` ends in
SIGNOFF OPEN. The four planted faults were caught: `tail_fingers` by the power row, `replica_jumper_missing` by LVS,
`trim_shift_reversed` by the logic bench and `trim_order` by the model row.

`signoff run signoff/pawoctetlo.toml --release`, run once after `make layout` in a clean
clone of 9fa8349, ended in SIGNOFF FAIL (exit 1): at the release bars nothing may be open,
and the swing and swing_low_supply rows are (202.039 and 205.267 mV, the same as in CI).
The other 26 rows passed and the three faults of that configuration were caught. pawoctetlo
is not released.

## Use

The main bench at typical (2.75 GHz, after trim, no mismatch). It draws the array from its
script first, then runs `signoff sim signoff/pawoctetlo.toml lo --corner tt --at flo=2.75e9
--samples 0` on the extraction:

    make lo

The tests (Tcl measurement and trim, the layout from its script, then the whole sign-off):

    make check

`make check` runs `tclsh tests/all.tcl`, draws `build/layout/lo_array.gds` with
`layout/lo_array.py`, and then runs `signoff run signoff/lo_array.toml` (DRC, LVS and
extraction of the drawn array, its rc_trim row and the goal on its area) and `signoff run
signoff/pawoctetlo.toml`, whose benches simulate the extracted array with the schematic
buffers and bias, run the trim register's Icarus benches and take it through the stock
OpenROAD flow. CI runs the same command through `.ci/run`.

Single benches and records:

| command | what it runs |
|---|---|
| `make lo`, `make lo-untrimmed`, `make lo-off`, `make rc-trim` | main benches at one corner |
| `make model` | the real-number model against the transistors at tt, 2.75 GHz |
| `make logic`, `make flow` | the trim register's Icarus benches; its OpenROAD flow and timing |
| `make replica-read` | the production read with 1 ohm in the VSS return at tt, slow and fast |
| `make model-sweep` | the model over every code, the band and the supply range (`doc/model_sweep.md`) |
| `make trim-temperature-sweep` | every code from -40 to 125 C at the resistor corners on the extraction (`doc/trim_temperature.md`) |
| `make trim-table` | the code table, measured on the extracted array |
| `make model-defaults` | the model's typical parameters from block runs |
| `make layout-png` | `doc/lo_array_layout.png` |
| `make shifter-buffers`, `make buffer-ppf-loss`, `make tcap-sweep`, `make replica-track` | block benches of the design review |

`tclsh doc/plots.tcl RUN SWEEP LABEL` draws the datasheet's plots from a whole sign-off
run's `build/signoff/pawoctetlo` and the temperature sweep's work folder.

## Tools

The project needs ngspice with the IHP SG13G2 kit under `PDK_ROOT`, KLayout with the kit's
PCells, tclsh 8.6 with tcltest, Icarus Verilog (iverilog and vvp, with `-g2012`),
OpenROAD-flow-scripts under `FLOW_HOME` with its ihp-sg13g2 platform, Yosys with
`read_slang`, OpenROAD, and `signoff`, the sign-off command of this machine. gnuplot draws
the plots of the records and the datasheet, outside CI. `signoff` is the project's
sign-off: only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF
OPEN means that every item that failed stands in `signoff/pending`, which lists each row
not met yet with its figure and each part not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `pawoctetlo` (top), `lo_array` and its children, `lo_buffer`, `lo_bias` |
| `layout/` | the KLayout script that draws `lo_array`, and the script that plots it |
| `benches/` | ngspice decks, Tcl command benches, the LO source and mixer-load fixtures |
| `tcl/` | ngspice runs, raw-file reader, zero-crossing measurement, production trim, its code table and the temperature sweep |
| `rtl/` | `trim_ctrl`, the serial trim register |
| `model/` | the real-number model, its runner, its defaults' generator and its sweep |
| `flow/` | the trim register through OpenROAD-flow-scripts, and its final timing |
| `tests/` | tcltest files; `tests/cases/` holds inputs written by `tests/make_cases.tcl`, `tests/faults/` the planted faults |
| `signoff/` | the two configurations, the specification's rows and the pending list |
| `doc/` | datasheet, design review, crossing table, design notes, records and plots |
