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
     - ``make trim-table``; the sweep of every code over temperature is not written yet.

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
       after every reset before the LO is used.
     - Not built yet: the trim register and its bench are pending.
   * - S2
     - Third harmonic of the limiting buffers passes the polyphase filters with the wrong
       phase and moves the zero crossings.
     - serious
     - Still open. The transistor benches measure its effect on the zero crossings, but the
       harmonic has no budget line of its own and the model does not exist yet.
     - ``lo`` bench (transient, so the harmonic is included); the model is pending.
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
       active TRIM value.
     - Not built yet: the trim register and its bench are pending.
