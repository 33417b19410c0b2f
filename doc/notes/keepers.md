# Keepers on the off trim nodes

An off trim bit leaves its switch node (x0 to x3, and z0 in lo_tcap_ppf2) with no DC path
of its own. Junction leakage then pulls it toward VSS, and the node's share of the plate
swing takes it below VSS at every negative peak, where the off switch conducts and its
junction rectifies. Every switch node now has a keeper, a narrow NMOS (w = 0.15 um,
l = 2 um) from the node to VCM whose gate is the bit's complement (GB0 to GB3, the first
inverter of lo_trim_driver). The keeper of an off bit is on and holds the node at VCM. The
keeper of an on bit is off, so its channel does not load the filter node that the on
switch connects it to.

## Failures met

The figures below are from `signoff sim signoff/pawoctetlo.toml lo --corner C --at flo=F
--samples 0` on the schematic, run on each version of the tree as it stood.

| version | tt, 2.75 GHz swing | fast_hot, 3.0 GHz swing |
|---|---|---|
| no keepers (commit 4178ab4) | 304.4 mV | 251.1 mV |
| keeper gate at VDD, source at the far side of the switch | 266.9 mV | not run |
| keeper gate on the complement, source at the far side | 295.4 mV | 235.8 mV |
| keeper gate on the complement, source at VCM (commit 903c72b) | 301.8 mV | 247.7 mV |

- With the gate at VDD every keeper was on. An on keeper's channel (about 4 fF to its gate)
  sits on the filter node through each on bit, and 37 mV of swing was lost at tt. The fix
  drives the gate from the bit's complement.
- With the source at the far side of the switch (the filter's stage output), half of an
  off bit's keeper channel still loaded that output, and fast_hot at 3.0 GHz lost 15 mV.
  The fix returns every keeper to VCM. That is the same DC level, and it is AC ground.
- The LSB of lo_tcap_ppf2 is two plates with its switch between them. While bit 0 is on,
  both of its keepers are off, and the joined node (x0 with z0) had no DC path. It read
  0.235 V with a 1 Tohm shunt and 0.365 V with 1000 Tohm at slow_cold (code 3), so on silicon
  leakage would have set the switch's drive (design review C4). The fix is a keeper-sized
  NMOS on G0 (xhold0) from z0 to VSS. The node now sits at VSS and swings by about 60 mV
  either way at slow_cold and 2.5 GHz, and the switch gets the whole supply as gate drive.
  We tried VKEEP first. At 1.08 V that leaves the switch 0.54 V of gate drive with its
  source 0.54 V above the bulk, and in an .ac run of the cell alone at slow_cold the LSB's
  step fell from 1.05 to 0.02 fF. Tied to B instead (l = 1.2 um), the device's channel sat
  on the stage output and the swing at tt and 2.75 GHz fell by 4.7 mV. Tied to VSS, the
  cell alone gives a step 14 to 23 % smaller than the floating node did, because the
  device's channel hangs on z0. rc_trim reads stage 2 about 0.2 % lower at codes 7 and 3
  and unchanged at code 12. The swing is 286.9 against 288.3 mV at tt and 2.75 GHz, and
  253.4 against 254.3 mV at fast_hot and 2.5 GHz (private runs under build/c4).

The last version still costs 2.6 mV at tt and 3.4 mV at fast_hot against no keepers, because an off bit's residue
now reaches AC ground through the keeper's resistance.
