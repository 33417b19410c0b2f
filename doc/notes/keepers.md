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

The last version still costs 2.6 mV at tt and 3.4 mV at fast_hot against no keepers, because an off bit's residue
now reaches AC ground through the keeper's resistance.
