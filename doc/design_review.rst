Design review
=============

The plan was reviewed before any circuit existed, by reading the kit's model files and by
hand and nodal arithmetic. A second review of the plan later added cases S1 to S4. Each row
gives the failing case, its severity, what was done about it and the test or run that covers
it. Where that test does not exist yet, the row says so, and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two equal polyphase stages with Cc and the npn13G2 base behind them lose about 7.7 dB,
       so a 600 mV buffer leaves less than the 250 mV swing row at the bases.
     - serious
     - The second stage has 1.5 times the first stage's impedance (three rppd units against
       two). The buffer is sized for at least 800 mV at slow_cold.
     - ``swing`` row of the ``lo`` bench at every corner; ``make buffer-ppf-loss`` at
       slow_cold.
   * - R2
     - The buffer's input capacitance divides the HP branch and escapes the trim, so the two
       paths reach the buffers at different levels and the shifter's time constant follows
       the code at only part of its step.
     - serious
     - C_HP is at least 8 Cin, the LP shunt capacitance counts Cin, and the shifter's bits
       are weighted by (C_MIM + Cin)/C_MIM.
     - ``make shifter-buffers`` (gate amplitudes at slow); ``rc_trim`` row at tt, slow and
       fast.
   * - R3
     - Miller current of the tuned buffer turns the HP branch's phase at the band edges.
     - serious
     - The HP branch impedance is one rppd unit (about 230 ohm), well under 600 ohm, and the
       buffer's gate-drain capacitance is neutralised by 9.8 fF from each gate to the
       in-phase output.
     - ``phase_err`` row at 2.5 and 3.0 GHz; ``make shifter-buffers`` at the band edges.
   * - R4
     - MOS switches leave most of an off bit behind, which shrinks the trim range and moves
       with the MOS corner.
     - serious
     - Switches at full gate drive, R_on C_bit at most 5 % of the section's time constant,
       residue counted in the bit weights.
     - ``rc_trim`` row; ``make tcap-sweep`` at ss and ff.
   * - R5
     - rppd end resistance breaks tracking between sections of different geometry and the
       replica.
     - serious
     - Every resistor and the replica are copies of one 2 um wide unit whose ends are about
       15 % of it.
     - ``make replica-track`` over the resistor corners and -40, 27 and 125 C.
   * - R6
     - The mismatch row also counts the systematic error.
     - serious
     - Systematic rms at tt held to 0.7 degree, mismatch sigma to 0.5 degree; 20 samples.
     - ``phase_sigma`` row; ``phase_rms_deg`` of the ``lo`` bench at tt.
   * - R7
     - rppd's TC2 widens the temperature share of the time-constant budget.
     - minor
     - The code table centres the unit's measured drift over -40 to 125 C.
     - ``make trim-table``; ``make trim-temperature-sweep`` measures every code over -40 to
       125 C at the three resistor corners on the extraction (``doc/trim_temperature.md``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim register resets to code 7 at every power-up, so a part trimmed on the tester
       runs untrimmed in the vehicle.
     - serious
     - The code is stored by the host (non-volatile memory or fuses) and must be reloaded
       after every reset before the LO is used. The datasheet gives the sequence.
     - ``logic_bench`` (store, reset, see 7, reload) and ``logic_reset`` in Icarus.
   * - S2
     - Third harmonic of the limiting buffers passes the polyphase filters with the wrong
       phase and moves the zero crossings.
     - serious
     - A series-LC trap across each buffer's outputs holds the harmonic under 1 % at the
       filter inputs, a row of its own (``h3``). The model carries each buffer's third
       harmonic, with its phase and its slope against gate level, through both filters and
       finds each output's zero crossing from both harmonics.
     - ``h3`` and ``h3_low_supply`` rows; ``lo`` bench (transient); ``model`` row.
   * - S3
     - Trim switches on filter nodes that swing above VDD partly turn on and overstress the
       oxide at fast_hot.
     - serious
     - The LO pins and the filters sit at VDD/4 behind coupling capacitors, and every trim
       switch is an NMOS with its gate at VDD. Transmission gates at mid-rail were tried
       first and left an off residue larger than the smallest code's capacitance.
     - ``rc_trim`` row at fast and ``tau_cap_corners`` at fast_hot. A transient check of
       device voltages does not exist yet.
   * - S4
     - The serial protocol of the trim register is open, and a readback in the same order
       can confirm a wrong code.
     - serious
     - MSB first on four clock edges, then a load pulse updates TRIM; readback returns the
       active TRIM value, taken from the TRIM flops by a pointer and never from the shift
       chain.
     - ``logic_bench`` (asymmetric codes, readback after each load, a shifted code without a
       load); planted fault ``trim_shift_reversed``.

Review of the first whole circuit
---------------------------------

The first whole circuit was read as a netlist and run on the schematic at crossings outside
the locked corners. V1 to V4 are fixed in the circuit or the benches, and V5 in the production
read.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Swing after trim at 3.0 GHz was 236 mV at fast_hot with 1.08 V and 221 mV at ss MOS
       with passives bcs (125 C, 1.08 V), under the 250 mV row. The gates saw about half the
       swing that the input pair needed to switch, and the filters loaded the tanks, so the
       output followed gm.
     - serious
     - Input pair 44 um on 3.05 mA, a degenerated cross pair on its own 0.9 mA that switches
       fully at full swing, filter input coupling 0.6 pF, output Cc 300 fF, shifter resized
       for Cin of about 95 fF. On the schematic the swing is at least 275.7 mV at every
       locked corner and crossing, with 9.32 mW at tt (``doc/crossings.md``).
     - ``swing`` at every locked corner and at the project's corners ss_bcs, ss_bcs_cold and
       ff_wcs; ``swing_low_supply`` (fast_hot at 1.08 V). On the extracted array these rows
       stand in ``signoff/pending`` with their figures (C1).
   * - V2
     - The MIM model has no bottom-plate capacitance, which extraction adds, and the locked
       swing held by 1 mV.
     - serious
     - Bottom plates estimated from the kit's extraction rules (7.1 aF/um^2 and 27.5 aF/um)
       and turned to the less sensitive side: the filter input coupling to the buffer, the LP
       blocking capacitor to the LO pin. The extraction now carries the drawn plates.
     - The swing rows on the extracted array.
   * - V3
     - rc_trim read the filters' time constants at inner nodes of the kit's capacitor model,
       which a flat extraction does not have, and missed the wiring.
     - serious
     - The bench reads each filter stage's time constant from the frequency of its null on
       labelled nets (m1 to m4, o1 to o4 of each filter) with the buffers, bias and mixer
       loads in the bench, and brings in the schematic blocks itself when the netlist holds
       the array alone.
     - ``rc_trim`` in both configurations; ``tests/rc_trim.test``. On the drawn array the
       coupling across each stage-1 resistor leaves a floor under the null, so stage 1 is
       read where the rejected over the passed sequence changes sign (``doc/notes/array.md``).
   * - V4
     - An off trim bit's switch node had no DC level and swung below VSS.
     - serious
     - A keeper on every switch node, gated by the bit's complement and returned to VKEEP
       (VDD/2), so an off node sits at VDD/2 and an on bit's keeper adds no channel to the
       node. Two earlier placements cost swing (``doc/notes/keepers.md``).
     - ``device_voltage`` bench; rows ``offnode``, ``off_vgs`` and ``mos_voltage`` with their
       low-supply rows. The bench finds
       off nodes through their keepers, so a node whose keeper is missing or gated from the
       wrong line is caught by ``off_vgs`` and not by ``offnode``.
   * - V5
     - The replica read shares its VSS return with about 7 mA of buffer current, and a
       reading outside the code table is mapped to a code.
     - serious
     - The replica is read with the part unpowered, so only the test current returns
       through VSS (0.055 % per ohm at tt). A reading more than half a step beyond either
       end of the code table is an error (``doc/notes/production.md``).
     - ``replica_read`` row (1 ohm in the VSS return, same code at tt, slow and fast);
       ``tests/trim.test`` (open and shorted RREP, readings just outside each end).

Review of the changed netlists
------------------------------

The reworked buffer, shifter, filters and keepers were read as netlists by a reviewer with
no part in them, who ran the project's benches and private decks on the schematic and on a
partial extraction of the array as it was being drawn. The figures below come from those
runs: ``signoff sim signoff/pawoctetlo.toml device_voltage`` at fast and ff_wcs for C3, and
private transients of the whole top (the corners' own headers, the extraction of the second
floorplan as it stood at that time in place of the schematic array, or lumped capacitors
added to the schematic) for C1, C2 and C4. C5 reads the 20-sample mismatch run of the buffer
notes (``lo`` at tt, 2.75 GHz, on the schematic). The CI run named in the README gives the
figures of the committed layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The drawn filter nodes carry 25 to 36 fF of wiring against the schematic's 3 to 5 fF.
       On a partial extraction the swing at fast_hot, 3.0 GHz, code 11 was 223 mV, and
       208.6 mV at 1.08 V. Each fF added to every filter node costs about 0.07 dB.
     - serious
     - Not fixed yet. The floorplan needs each filter node at about 10 fF, or the buffers
       need more swing.
     - The swing rows on the extracted array, in ``signoff/pending`` with their figures.
   * - C2
     - Wiring on the buffer gates (HPP, HPN, LPP, LPN carry 42 to 66 fF, part of it to the
       trim gate lines) is not trimmed and unequal between P and N. It skews the 45 degree
       step (phase error 3.27 against 2.00 deg at fast_hot, 1.08 V, 2.5 GHz on a partial
       extraction) and takes HP below 8 Cin. rc_trim finds no clear null on the drawn array.
     - serious
     - The shifter is drawn as two mirrored halves with its signal nodes in TopMetal1: each
       gate node carries 18 to 20 fF, P and N within 0.1 fF, and the trim lines add 0.8 fF or
       less. The fixed capacitors of all four trimmed sections are re-centred on the
       extraction and the code table is measured on it. Single-bench runs on commit 25a14e5
       (build/lead): phase error 0.14 deg at tt, 0.79 deg at ff_wcs, 3.0 GHz and 2.79 deg at fast_hot,
       1.08 V, 2.5 GHz; ``phase_sigma`` 0.27 deg (build/lead/sigma_tt); ``rc_trim`` 0.35,
       1.69 and 2.56 % at tt, slow and fast.
     - ``phase_err``, ``phase_sigma`` and ``rc_trim`` on the extracted array.
   * - C3
     - The largest MOS voltage is highest cold at 1.32 V: 1.664 V at fast (code 0) and
       1.682 V at ff_wcs (code 0), drain to source of an off cross-pair device, while the
       rows ran only at fast_hot and slow_cold.
     - minor
     - The device-voltage rows now run at fast and ff_wcs too. Each cross-pair source has
       its own 0.7 um rppd to one tail node held by 0.5 pF, on 0.8 mA, so the off source
       sits at the node's mean: 1.605 V at ff_wcs and 1.599 V at fast, 2.5 GHz
       (``doc/notes/buffer.md``, case D1).
     - ``mos_voltage`` at fast_hot, slow_cold, fast and ff_wcs.
   * - C4
     - The LSB of lo_tcap_ppf2 is two MIM plates with the switch between them. While bit 0 is
       on, both its keepers are off and that node has no DC path (0.235 V with a 1 Tohm
       shunt, 0.365 V with 1000 Tohm at slow_cold, code 3). No figure fails.
     - minor
     - A keeper-sized NMOS gated by G0 (xhold0) ties z0 to VSS while bit 0 is on, so the
       switch keeps the whole supply as gate drive. Tied to VKEEP it left the switch without
       drive at slow_cold, and tied to B it loaded the stage output (``doc/notes/keepers.md``).
     - ``device_voltage`` rows at slow_cold and fast_hot; ``rc_trim``; LVS of the drawn
       array.
   * - C5
     - Supply power is 9.32 mW at tt against the architecture's 7.6 mW budget, and 8.76 to
       10.25 mW over the 20 mismatch samples, from the 61 to 1 tail mirror off one small
       reference device.
     - minor
     - Not fixed yet: a larger reference device. The power row (nominal) is met.
     - ``power`` at tt.

Review of the held tail node and the re-centred capacitors
----------------------------------------------------------

The cross pair's held tail node (design review C3) and the re-centred fixed capacitors of
the four trimmed sections were read as netlists by a reviewer with no part in them. The
reviewer ran ``signoff sim`` of ``lo`` at fast_hot, 1.08 V, 2.5 GHz and of
``device_voltage`` at fast and ff_wcs with a variant buffer, and private decks on the
extracted array: an .ac of the buffer admittance for -G, LO-on transients at slow and fast,
common-mode kicks at XTC, and the shifter's step on the schematic and the extraction
(build/review7). A supply-ramp start-up, the third harmonic, lo_off and mismatch of the new
resistors were not run by the reviewer. The first cut had halves of 0.5 um on 0.9 mA and a
60 fF trap; the fix column gives the committed buffer, whose figures come from the variant
runs of ``doc/notes/buffer.md`` (build/lead/vE).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - -G of the cross pair at fast, code 12, was 52.3 % of the tank's loss by .ac (48.0 %
       before the change), over the architecture's 50 %. The ring-down method behind the
       45 % in the notes reads low, because its one-finger reference still carries 12 %.
     - serious
     - 0.7 um halves and 16 tail fingers a side: 46.2 % by the same deck, with the off
       device at 1.605 V. The notes now give the .ac figure.
     - ``lo_off`` (at its floor); the .ac deck is not one of the project's benches.
   * - D2
     - Longer halves alone trade -G against the off device's voltage: 0.7 um on 0.9 mA
       read 48.0 % and 1.6496 V at ff_wcs.
     - serious
     - The smaller tail (0.8 mA) lowers both, at about 11 mV of swing at ss_bcs, 3.0 GHz.
     - ``mos_voltage``; ``swing`` stays in ``signoff/pending``.
   * - D3
     - At slow (ss, 125 C, 1.08 V) the cross tails sit at 0.150 V against a V_Dsat of
       0.211 V at the operating point and pass 0.327 mA each; the comment claimed headroom.
       The buffer amplitude and the mixer swing did not move with the change.
     - minor
     - The comment says so now. No figure moves.
     - ``swing`` at slow.
   * - D4
     - No common-mode failure at XTC: Re(Y_cm) stays at or above 3.2 mS from 1 MHz to 20 GHz,
       and kicks decay within 3 ns. No latch by analysis (loop gain about 0.05 at DC).
     - none
     -
     -
   * - D5
     - The third harmonic rose to 0.98 % at fast_hot with 1.08 V and the phase error at
       fast_hot, 2.5 GHz reached 3.013 degrees in CI (f8d55a8).
     - serious
     - The trap capacitor went from 60 to 63 fF: 0.785 % and 2.80 degrees.
     - ``h3``, ``h3_low_supply``, ``phase_err``.
   * - D6
     - The re-centring cut the HP section by 54 fF (5.9 %) and LP by 31 fF (9.7 %), more than
       the gate-node wiring that the comments named; the rest is the drawn coupling of each
       section. Every MIM still meets the kit's rules, and the code table spans 1.1444 to
       0.8697, about 2.5 codes beyond the wcs corner and 3.5 beyond bcs.
     - minor
     - The comments name the extraction as the reason.
     - ``rc_trim`` in both configurations.
   * - D7
     - The schematic array is now off-centre, because the drawn wiring is not in it: the
       45 degree step reads 44.52 degrees on the schematic and 45.01 on the extraction at
       tt. Every committed row simulates the extraction.
     - minor
     - Not fixed: a figure taken on the schematic array must say so.
     - ``signoff/pawoctetlo.toml`` (layout key of lo_array).

Review of the drawn array
-------------------------

The landed project with the first drawn array was run again in a clean clone, and its worst
cases were read on the extraction (design review of the drawn array, cases W1 to W5). W1 to
W3 were worked on with the compact array and the resized circuit; W4 and W5 are open. The
figures in the fix column come from ``signoff run signoff/pawoctetlo.toml`` on commit
b90664d (build/lead/full1) unless they name another run; the README names the CI run that
holds the committed figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The drawn filters took 2.8 dB of swing: 202 mV at ss_bcs, 3.0 GHz, code 12, with
       25 to 38 fF on every filter node, and the tanks peaked at 2.50 to 2.65 GHz.
     - serious
     - Filters at 2.5 and 4 rppd units with smaller plates and switches at 0.4 of their
       width, 1.0 pF input coupling on 20 kohm, Cc 700 fF, tail 135 fingers, 9.5 nH load
       and a 72 fF trap (``doc/notes/swing.md``); the array redrawn from an explicit
       floorplan, 198.8 x 196.1 um. The swing is at least 294 mV at every corner and
       crossing (297.1 mV at fast_hot, 1.08 V, 3.0 GHz in build/lead/full1, 294.5 mV with
       the 135-finger tail in build/lead/fh108_3000_t135). The filter nodes carry 14.5 to
       16.4 fF, not the 10 fF budgeted.
     - ``swing`` and ``swing_low_supply``; ``filter_node`` and ``branch_spread`` of
       ``signoff/lo_array.toml`` (``filter_node`` open in ``signoff/pending``).
   * - W2
     - Phase error 2.80 deg at fast_hot, 2.5 GHz, with the gate ratio at -0.6 dB and 0.53
       deg from wiring that differed branch to branch.
     - serious
     - Branches drawn once and mirrored; the LP blocking capacitor at 2.0 pF (5.5 times
       the LP shunt, under the architecture's 10 times, so the LP gate drops by 0.55 dB);
       a VCM wall in the undriven branches so that every o node faces its own
       resistor-side input. Gate ratio after trim at 2.5 GHz 0.01 to 0.13 dB
       (build/lead/sb). Worst phase error 2.42 deg at fast, 3.0 GHz before the wall;
       the mismatch run at fast_hot was not made.
     - ``gate_ratio`` (a row at every corner), ``gate_ratio_band`` reported,
       ``phase_err``; the mismatch run at fast_hot stays open.
   * - W3
     - Half the outputs carry 2.6 to 3.0 % second harmonic in common mode, which the pair
       timing hides (4.77 deg single-ended at fast_hot, 2.5 GHz).
     - serious
     - Cause found (``doc/notes/second_harmonic.md``): the input pair's tail puts 2f on the
       tank in common mode, it enters each filter on one input pair and reaches o2/o4 by
       paths that add, and the mixer's own base current adds its part. Not removed: a
       common-mode notch in each buffer was tried on the earlier circuit (3.02 to 1.21 %
       at fast_hot, 2.5 GHz) but not taken over, and the higher filter impedance raised
       the mixer's part, to 6.4 % at ss_bcs_cold, 2.5 GHz.
     - Reported rows ``phase_err_se``, ``h2_out``, ``h2_cm`` at every corner. The removal
       stays open.
   * - W4
     - Start-up after a supply ramp is slow on path B and never stated.
     - serious
     - Open.
     - No bench yet.
   * - W5
     - The production chain's tests miss slips in the code that drives and reads the part.
     - serious
     - Open.
     - No test yet.

Review of the resized circuit
-----------------------------

The cells as changed for the compact array (``git diff 783ea05 b90664d -- cells/``) were read
by a reviewer with no part in them, who ran the project's benches on the extraction of that
commit's drawing and private decks under build/review (lo at tt, fast_hot and fast at
3.0 GHz, ss_bcs_cold at 2.5 GHz, lo at tt, 3.0 GHz on the schematic, lo_off at fast,
device_voltage at ff_wcs, rc_trim at every corner, third_harmonic at every corner,
shifter_buffers at ss_bcs_cold and fast_hot, .ac runs of each lo_tcap and of the buffer
admittance, 21 mismatch operating points of the bias and buffers). Not run by the reviewer:
lo at the other corners, device_voltage at fast and fast_hot, replica_read, model,
buffer_ppf_loss, any start-up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Each filter's 90 degree step reads about 1.2 deg off at 3.0 GHz on the extraction
       (88.78 / 91.21 deg at tt), 0.57 deg on the schematic: phase error 2.42 deg at fast,
       3.0 GHz, and the stretch row at tt missed (1.89 deg). The model row read 0.67 deg.
     - serious
     - The drawn part: o2 and o4 coupled 1.00 fF to n1 and 0.08 fF to VCM where o1 and o3
       saw 0.62 and 0.65 fF. A VCM wall in branches 2 and 4 evens it, and the model row
       reads 0.094 deg on that drawing (build/layout3/model6). The schematic part, which
       the reviewer traced to third harmonic at the bases of pairs 0 and 1 only, is open.
     - ``model`` and ``phase_err``; ``phase_err_stretch`` reported.
   * - E2
     - Common-mode second harmonic at the bases roughly doubled, to 6.4 % at ss_bcs_cold.
     - serious
     - Open (W3).
     - ``h2_cm`` reported.
   * - E3
     - R_on C_bit of the filter switches is 4.5 to 5.5 ps at tt and up to 18 ps at ss,
       against 5 % of tau (3.1 ps); the switch residue spreads -0.69 to +0.22 % over the
       MOS corners against a budget of 0.4 %. No row fails.
     - minor
     - Not fixed: wider upper bits cost swing on the stage nodes.
     - ``rc_trim``; no row holds ss MOS with the resistors at bcs.
   * - E4
     - The stage-2 LSB weighs 0.87 % instead of 2 %, so steps alternate 0.8 and 3.5 %
       and quantisation reaches 1.8 % (existed before). The worst scanned case is 2.30 %.
     - minor
     - Not fixed; the picked codes stay within 1.69 % from -40 to 125 C
       (``doc/trim_temperature.md``, commit 2879b62).
     - ``rc_trim``.
   * - E5
     - Power is 9.85 mW at tt with a supply-current sigma of 3.3 % from the single
       reference device: 5 of 20 seeds would exceed 10 mW.
     - minor
     - Tail 139 to 135 fingers: 9.64 mW at tt (build/lead/tt_2750_t135). The spread stays.
     - ``power`` (nominal).
   * - E6
     - The datasheet and the temperature record described the earlier circuit.
     - minor
     - The datasheet's circuit text follows the cells; the temperature record and the
       datasheet's plots were made again on the present circuit (commit 2879b62 and the CI
       run of 16168de).
     - None.

Findings after the compact array
--------------------------------

Cases filed against the landed project after the compact array's CI run, each read in the
project's files and run as the fix column names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The shipped model's built-in parameters described the circuit before the resize:
       0.626 deg from the transistors at tt, 2.75 GHz.
     - serious
     - Written again by ``make model-defaults`` on 7f696dc: 0.094 deg.
     - ``model_defaults``.
   * - F2
     - The datasheet printed an earlier trim table and input impedance, and misworded three
       figures.
     - minor
     - Shipped table and limits printed, trim-code plot taken out, ``lo_input`` rerun on
       7f696dc, definitions written.
     - None (documents).
