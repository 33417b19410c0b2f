# Real-number model notes

`model/pawoctetlo_model.sv` solves the chain as phasors at flo and at 3 flo. The LO source
(50 ohm and 20 pF a side) drives both shifter branches, each loaded by its buffer's input
admittance and its gate node's capacitance. Each buffer is a gain, a delay and a third
harmonic with its phase, all three with a slope against the gate level, which carries the
buffer's AM-PM. Both two-stage filters are solved as nodal equations with their node
capacitance, the input coupling, Cc and the mixer base's admittance. Each output
pair is rebuilt from both harmonics, and its rising and falling zero crossings are found
by Newton iteration, so the third harmonic moves the crossings as it does in the
transistor benches (design review S2).

## Parameters

`benches/model.tcl` takes every parameter at its own corner and flo, on the netlist that
signoff gives it (the extracted array with the schematic buffers and bias):

- the trim code, by the production read;
- one .ac run of the array with its real neighbours at codes 0, 1, 2, 4 and 8: the unit
  resistance from the replica, each shifter capacitor and each bit of it, the filter
  stages by rc_trim's reading, and each filter node's shunt capacitance by KCL at its own
  nodes;
- two transients at the trim code, with the LO at 0.4 and 0.36 V, which give each buffer's
  input admittance, gain, delay and third harmonic and their slopes against gate level,
  and the mixer base's admittance;
- the capacitance of the filter input and output nets from the extraction.

The model never reads an output phase. The bench then runs the model in Icarus and the
whole transistor circuit (`benches/lo.tcl`) at the same point and prints `err_deg`, the
worst difference of the eight adjacent steps, and the model's own phase error. It runs the
model a second time with no parameter file, on its built-in typical parameters as shipped,
and prints the same difference as `err_default_deg` (row `model_defaults` of the project's
configuration, tt and 2.75 GHz).

The built-in parameters are the typical ones, written by `model/defaults.tcl` from five
runs of `tclsh benches/model.tcl --parameters` at tt (`make model-defaults`), so the model
runs without a parameter file in the logic bench, in `make model-sweep` and for a user of
the shipped model. The present ones come from `make model-defaults` on commit 7f696dc
(build/model/typical), and the defaults task names that commit in its first line. With
them `make model` on commit 71d3cb3 reads `err_default_deg` 0.094 deg, the same as
`err_deg`, at tt, 2.75 GHz, code 7. The defaults are written again whenever a cell, the
layout or the bench's fits change.

## Figures

From the bench's runs while it was written (`signoff sim` of a private copy of the
configuration, build/model, with the files that went into commit 2ca7522): `err_deg` 0.133 deg
at tt and 2.75 GHz, the model's own phase error 0.292 deg against the transistors'
0.209 deg. Off the row, at tt, it gave 0.36 deg at 2.5 GHz and 0.11 deg at 3.0 GHz. With
the planted fault `trim_order` (the top's TRIM pins in reverse order, so code 7 acts as 14)
the row reads 0.635 deg and fails.

## Failures met

- Before the model carried AM-PM, the reversed trim order moved its steps by about
  0.2 deg while the transistors moved by 0.55 deg, so the fault would have read about
  0.3 deg and passed. The buffers' delay falls by about 0.52 deg per dB of gate level, and
  code 14 moves the HP and LP gate levels apart by about 0.8 dB. The second transient at
  0.36 V gives the slopes.
- The filter nodes' capacitance taken from the extraction's capacitors alone left the
  model's swing 2.9 dB high (398 against 288 mV), because the off trim bits and the switch
  junctions on those nodes are devices. It is now fitted by KCL from the .ac node voltages
  (302 against 288 mV).
- An off HP bit leaves its capacitor and switch node on the buffer gate, so the HP gate
  node's capacitance follows the code. It is fitted bit by bit.
- One buffer shape for both paths was wrong at 2.5 GHz (0.53 against 0.92 deg), because the
  measured values include AM-PM at different gate levels. Each buffer has its own shape,
  taken at the reference gate level.
- Icarus 13 crashes when a task's output argument is an element of an unpacked array, and
  on two-dimensional real arrays in automatic tasks. The model uses flat arrays and scalar
  temporaries.
- After the filters went to 2.5 and 4 rppd units, the model row read 0.69 deg on the
  extraction (build/lead/full1, commit b90664d), because the bench and the model still had
  2 and 3 units, the 10 kohm filter input bias and the old coupling and Cc sizes written
  in. They now come from `model::stage_units`, the model's STAGE1_UNITS and STAGE2_UNITS,
  and the sizes in cells/lo_ppf.spice. That alone moved the row to 0.67 deg. The rest was a
  coupling of the o nodes that differed by branch type in the drawing, fixed in the layout
  (layout notes, input coupling of the o nodes): 0.094 deg in the CI run of 82caf54.
- The built-in defaults were written when the model was added (commit 2ca7522) and not
  again after the cells were resized and the array drawn again, so the shipped model still
  had 0.60 pF input coupling and a 3.04 pF LP blocking capacitor. On commit f9b618f it
  read 0.626 deg from the transistors at tt, 2.75 GHz (largest on the step OUT3 to OUT4)
  and 283 mV of swing where the transistors give 385 mV; no row saw it, because the
  `model` row hands the model parameters made at the same corner. The `model_defaults`
  row now compares the shipped defaults, and `make model-defaults` on 7f696dc wrote them
  again: 0.094 deg and 404 mV (the model run by hand with `+code=7 +flo=2.75e9 +vdd=1.2`,
  both sets of defaults, against the transistors of `make model` on 71d3cb3).
