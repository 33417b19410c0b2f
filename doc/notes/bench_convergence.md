# Operating point of the mixer load

The first whole sign-off run lost the operating point in two places: the ring-down bench
at fast (-40 C) and two of the twenty mismatch samples of the `lo` bench at tt. In both,
ngspice gave up after gmin and source stepping with "timestep too small", naming an
npn13G2 of the mixer-load fixture. The self-heating VBIC model passes through zero
collector current while the homotopy ramps, and its thermal node then fails to converge.

The fix is `rshunt=1e12` in the options of every deck (the `[spice]` options of the
configuration and `spice::options` of the command benches). A 1 Tohm shunt on every node
lets the homotopy through and is more than eight decades below any admittance that a bench
reads. Rerun by hand on the failed decks of that run, both converged as an operating point
(no transient fallback), and the ring-down at fast read 3.3e-7 mV.
