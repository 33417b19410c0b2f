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

The table below is `spec/table.md` of the sign-off run named under it, with the rows of
`signoff/lo_array.toml` from the same run added last. lo_array is simulated from its
extraction (the drawn layout with its wiring and MIM bottom plates), and the buffers and
bias from their schematics. signoff words the status as "on the schematic" because not every
block is extracted. "After trim" means the replica was read at 27 C and the procedure's code
applied for the whole run. The corners ss_bcs, ss_bcs_cold and ff_wcs are the project's
crossings of MOS against passives, and rows marked "fast and hot at 1.08 V" are the
low-supply crossing.

The datasheet (`doc/datasheet.md`) explains the design, the pins, the trim register's
protocol and the production read.

Every binding row is met. One row of the array's own configuration is open in
`signoff/pending`: the drawn filter nodes carry up to 16.44 fF of wiring and plates, against
the 10 fF that the architecture budgets, so `signoff/lo_array.toml` ends in SIGNOFF OPEN.
The swing that budget was set for is met with margin (293.4 mV at worst).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: eight phases in order, adjacent-phase error after trim, 2.75 GHz | at most 3 | 0.27209 | deg | tt flo=2750000000.0 | 0.27209 | 0.27209 | met on the schematic |
| Main function at every corner: adjacent-phase error after trim, 2.75 GHz | at most 3 | 1.7449 | deg | ss_bcs_cold flo=2750000000.0 | 0.27209 | 1.7449 | met on the schematic |
| Adjacent-phase error after trim, 2.5 / 2.75 / 3.0 GHz | at most 3 | 2.2743 | deg | ss_bcs_cold flo=2500000000.0 | 0.27209 | 2.2743 | met on the schematic |
| Amplitude imbalance across the eight outputs after trim | at most 1.5 | 0.75555 | dB | fast flo=3000000000.0 | 0.040895 | 0.75555 | met on the schematic |
| Output swing per pair into the mixer load, 400 mV peak differential in | at least 250 | 295.58 | mV pk diff | ss_bcs flo=3000000000.0 | 295.58 | 444.9 | met on the schematic |
| Mismatch spread of adjacent-phase error after trim (mean over samples of the rms over the eight pairs) | at most 1 | 0.28442 | deg | tt flo=2750000000.0, mean of 20 samples | 0.28442 | 0.28442 | met on the schematic |
| Trimmed RC time constant against nominal, capacitor typical | at most 3 | 1.376 | % | fast | 0.744 | 1.376 | met on the schematic |
| Buffer ring-down with the LO off (pk-pk differential, last 5 ns of 50 ns) | at most 1 | 3.783e-08 | mV pk-pk | fast_hot | 1.3559e-08 | 3.783e-08 | met on the schematic |
| Supply power at 1.2 V, 2.75 GHz | at most 10 | 9.6409 | mW | tt flo=2750000000.0 | 9.6409 | 9.6409 | met on the schematic |
| Real-number model against transistors, per adjacent pair, 2.75 GHz | at most 0.5 | 0.093565 | deg | tt flo=2750000000.0 | 0.093565 | 0.093565 | met on the schematic |
| Self-checking bench of the trim register around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim register through the stock OpenROAD flow: worst setup slack at slow and fast, 5 % derate | at least 0 | 5.7384 | ns | tt | 5.7384 | 5.7384 | met |
| Trim register through the stock OpenROAD flow: worst hold slack at slow and fast, 5 % derate | at least 0 | 0.1884 | ns | tt | 0.1884 | 0.1884 | met |
| Trim register through the stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Adjacent-phase error after trim at typical (stretch) | at most 1.5 | 1.256 | deg | tt flo=3000000000.0 | 0.27209 | 1.256 | met on the schematic (stretch) |
| Amplitude imbalance before trim (nominal code), reported | no limit | 0.3369 | dB | tt flo=2500000000.0 | 0.13784 | 0.73794 | measured on the schematic (stretch) |
| Residual RC time-constant error after trim at the capacitor corners, reported | no limit | 10.884 | % | slow_cold | 10.632 | 10.884 | measured on the schematic (stretch) |
| Output swing per pair into the mixer load, fast and hot at 1.08 V | at least 250 | 293.38 | mV pk diff | fast_hot flo=3000000000.0 vdd=1.08 | 293.38 | 322.95 | met on the schematic |
| Adjacent-phase error after trim, fast and hot at 1.08 V | at most 3 | 1.8496 | deg | fast_hot flo=2500000000.0 vdd=1.08 | 0.84215 | 1.8496 | met on the schematic |
| Amplitude imbalance after trim, fast and hot at 1.08 V | at most 1.5 | 0.60514 | dB | fast_hot flo=3000000000.0 vdd=1.08 | 0.19244 | 0.60514 | met on the schematic |
| Buffer ring-down with the LO off, fast and hot at 1.08 V | at most 1 | 3.8539e-08 | mV pk-pk | fast_hot vdd=1.08 | 3.8539e-08 | 3.8539e-08 | met on the schematic |
| Third harmonic at the filter inputs against the fundamental, 2.5 / 2.75 / 3.0 GHz | at most 1 | 0.78226 | % | fast | 0.38314 | 0.78226 | met on the schematic |
| Third harmonic at the filter inputs, fast and hot at 1.08 V | at most 1 | 0.79523 | % | fast_hot vdd=1.08 | 0.79523 | 0.79523 | met on the schematic |
| Lowest voltage of any off trim-bit switch node over the LO cycle, after trim and at codes 0 and 15 | at least 0 | 0.29529 | V | slow_cold flo=2500000000.0 | 0.29529 | 0.40131 | met on the schematic |
| Lowest voltage of any off trim-bit switch node, fast and hot at 1.08 V | at least 0 | 0.2842 | V | fast_hot flo=3000000000.0 vdd=1.08 | 0.2842 | 0.28587 | met on the schematic |
| Largest gate-source voltage of an off trim switch, its lower terminal as source | at most 0.1 | 0.0010844 | V | ff_wcs flo=2500000000.0 | 0.00036942 | 0.0010844 | met on the schematic |
| Largest gate-source voltage of an off trim switch, fast and hot at 1.08 V | at most 0.1 | 0.00076834 | V | fast_hot flo=3000000000.0 vdd=1.08 | 0.0007647 | 0.00076834 | met on the schematic |
| Largest voltage between gate, drain and source of any thin-oxide MOS | at most 1.65 | 1.5659 | V | ff_wcs flo=2500000000.0 | 1.3468 | 1.5659 | met on the schematic |
| Largest voltage between gate, drain and source of any thin-oxide MOS, fast and hot at 1.08 V | at most 1.65 | 1.315 | V | fast_hot flo=2500000000.0 vdd=1.08 | 1.293 | 1.315 | met on the schematic |
| Largest gate-to-bulk voltage of any thin-oxide MOS, reported | no limit | 1.8564 | V | fast_hot flo=2500000000.0 | 1.5474 | 1.8564 | measured on the schematic (stretch) |
| Smallest gate-source voltage of an on trim switch over the LO cycle, reported | no limit | 0.8105 | V | fast_hot flo=2500000000.0 | 0.59303 | 0.81402 | measured on the schematic (stretch) |
| Trim code moved by 1 ohm between the VSS pin and the tester's ground during the replica read | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Replica reading moved by 1 ohm in the VSS return, reported | no limit | 0.0546 | % | tt | 0.0504 | 0.0597 | measured on the schematic (stretch) |
| Adjacent-phase error after trim with each output timed at its own mean, reported | no limit | 2.3919 | deg | tt flo=2500000000.0 | 0.46409 | 4.6045 | measured on the schematic (stretch) |
| Second harmonic at the bases against the fundamental, largest output, reported | no limit | 3.3386 | % | tt flo=2500000000.0 | 1.8426 | 6.3597 | measured on the schematic (stretch) |
| Common-mode second harmonic of each pair against its single-ended fundamental, largest pair, reported | no limit | 3.3299 | % | tt flo=2500000000.0 | 1.8398 | 6.3521 | measured on the schematic (stretch) |
| Gate amplitudes of the two buffers after trim, HP against LP at 2.5 GHz | at most 0.5 | 0.3834 | dB | fast | 0.01506 | 0.3834 | met on the schematic |
| Gate amplitudes of the two buffers after trim, largest difference over 2.5 to 3.0 GHz, reported | no limit | 0.5886 | dB | tt | 0.2546 | 0.8681 | measured on the schematic (stretch) |
| Real-number model on its built-in typical parameters against transistors, per adjacent pair, 2.75 GHz | at most 0.5 | 0.093565 | deg | tt flo=2750000000.0 | 0.093565 | 0.093565 | met on the schematic |
| Trimmed RC time constant of the drawn array against nominal, capacitor typical | at most 3 | 1.376 | % | fast | 0.744 | 1.376 | met |
| Largest extracted wiring and plate capacitance on a filter node, coupling included | at most 10 | 16.44 | fF | tt | 16.44 | 16.44 | missed |
| Largest spread of that capacitance between the branches of one filter stage | at most 0.5 | 0.2646 | fF | tt | 0.2646 | 0.2646 | met |

Run: `.ci/run` in a clean clone of commit 16168de with an empty HOME, 2658 s on 8 cores
(every figure is the same as in the CI run of 82caf54, which took 1048 s on the same
circuit; the row of the model on its built-in parameters is new).
DRC, LVS and extraction of lo_array passed in the same run, and the array is 198.8 x
196.1 um (38985 um^2, the area goal met). `signoff/pawoctetlo.toml` ended in SIGNOFF PASS
and `signoff/lo_array.toml` in SIGNOFF OPEN (the filter-node row). The four planted faults
were caught: `tail_fingers` by the power row, `replica_jumper_missing` by LVS,
`trim_shift_reversed` by the logic bench and `trim_order` by the model row.

The release run (`make layout && signoff run signoff/pawoctetlo.toml --release`) was not
made for this commit. The one made on 9fa8349 ended in SIGNOFF FAIL on the swing rows.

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
| `make model` | the real-number model against the transistors at tt, 2.75 GHz, on parameters from the same corner and on its built-in ones |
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
