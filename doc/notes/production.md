# Production read notes

The tester forces 100 uA from its own ground into RREP and reads the voltage against that
ground, with the part unpowered: VDD, IBIAS and the trim pins at 0 V. The replica's bottom
end is the chip's VSS, so whatever current the part draws during the read returns through
the same pins and bond wires and adds to the reading. Unpowered, only the test current
itself flows there, 0.1 mV (0.055 %) per ohm of return, and about 5 ohm would move a slow
part by one code.

`benches/replica_read.tcl` puts 1 ohm between the VSS pin and the tester's ground and reads
the replica with and without it. The figures below come from its runs at tt, slow and fast
(`signoff sim` of a private copy of the configuration, build/replica), and the row
`replica_read` holds the code shift at zero in CI.

| corner | code, 0 and 1 ohm | shift unpowered | IBIAS off: shift, return current | powered: shift, return current, code |
|---|---|---|---|---|
| tt | 7, 7 | 0.055 % | 0.169 %, 310 uA | 4.13 %, 7.56 mA, 7 to 5 |
| slow | 3, 3 | 0.050 % | 0.131 %, 262 uA | 3.35 %, 6.65 mA, 3 to 1 |
| fast | 12, 12 | 0.060 % | 0.221 %, 370 uA | 5.04 %, 8.44 mA, 12 to 9 |

On a clean return the three reads agree to six digits, so the code table holds for the
unpowered read.

## Failures met

- The read was first made powered, as the plan had it. About 7 mA of buffer current then
  returned through VSS, and 1 ohm moved the codes from 7 to 5, 3 to 1 and 12 to 9. The fix
  is the unpowered read.
- With IBIAS open the tails are off, but the VCM divider and the VB feed still draw 0.16 to
  0.27 mA. That leaves 0.13 to 0.22 % per ohm against a margin of 0.25 % at slow, where the
  reading lies close to the boundary between codes 3 and 2, so it was not chosen.
- `trim::code_for_ratio` used to give the nearest code for any positive ratio, so an open
  RREP read at the tester's compliance became code 0 and a short became code 15. A ratio
  more than half a step beyond either end centre (0.8593 to 1.1697 for the committed table)
  is now an error that names the reading and the range. tests/trim.test covers an open
  RREP (2.0 V), a short (3 mV) and readings just outside and just inside each end.
