# Trim register notes

`trim_ctrl` has ten flops: a four-bit shift chain, the four TRIM flops and a two-bit
readback pointer. sdo is the TRIM bit that the pointer selects, so the readback never
comes from the shift chain. The protocol and the power-up sequence are in the datasheet.

## Benches

`benches/logic_tb.sv` drives the register through the serial protocol at 50 MHz with data
changing after the falling edge, and drives the real-number model from TRIM. It loads
1, 8, 3, 12, 0, 15, 6, 9, 10, 5, 5, 14 and 2 at three supplies and three LO frequencies,
checks TRIM and the four readback bits after each load, checks that a code shifted in
without a load changes nothing, checks reset to 7 and the reload of a stored code, and
checks that every model time constant moves with the sign of the code change. The reset
test forces every flop to X, releases it, then applies reset with X on every input and
counts outputs that are still X or Z.

Mutants applied to a copy and run once, not committed, were each caught: readback from the shift
chain, readback LSB first, a wrong reset value, an ignored load and a model whose time
constants fall with the code (by the logic bench), and a pointer with no reset (by the
reset test). The committed planted fault is `tests/faults/trim_shift_reversed.patch`.

## Flow

`flow/flow.tcl` runs OpenROAD-flow-scripts from a work folder under the run (or
`build/flow`) with CORNERS = slow fast, then `flow/sta.tcl` reads the final database and
SPEF and times it at the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
with a 5 % derate. The route-violation count is read from the detailed router's report and
checked against its log, and a missing report fails the bench.

## Failures met

- OpenSTA refuses `set_timing_derate -early 0.95 -late 1.05` in one command (STA-0110).
  The SDC and the timing script give the two derates as two commands.
- A 40 um core is too narrow for the stock power grid's TopMetal straps (PDN-0185). The
  core is 60 um square in a 100 um die.
- In Icarus, a task output passed into a bit of a vector selected by a loop index came
  back X for three of the four bits. The bench samples sdo directly.
- The first reset test made the state unknown by loading an X code. That load also set the
  readback pointer, so a pointer without reset went unseen. The test now forces every flop
  to X before the reset.
