Design review
=============

The plan of the channel was reviewed before design work against the requirements alone, by
working concrete cases through it. A second review of the plan added cases S1 to S3. The first
built channel was then reviewed from its netlists, waveforms and single-bench runs (cases L1 to
L8), and the amended plan once more (cases A1 to A3). Case D1 is a single finding on the
datasheet, not a review of it. The table keeps each finding that held, its fix, and the test or
run that covers it. A finding whose test belongs to a part that is not built yet says so, and
the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - tt, 5 mT range, 1 mV of pre-amplifier offset: noise gain 759 puts 0.76 V on aop - aon,
       and with the raw offset and full scale the outputs rail. A railed sample demodulates to
       near zero and passes the offset row falsely.
     - serious
     - Offset servo integrates aop - aon and feeds up to 10 uA into fbp and fbn beyond the
       Kelvin points, so plate and amplifier offsets never reach the output swing.
     - Offset bench, 30 mismatch samples in both ranges, prints a failing offset when aop or
       aon leaves 0.3 V to 1.3 V in a valid window. The spin bench prints the output extremes
       at full scale (rows output_swing_low and output_swing_high).
   * - R2
     - slow_cold: an nfet_01v8 at 0.8 V has no overdrive, so a feedback switch becomes kilohms.
     - serious
     - Readout, range and chopper switches are nfet_01v8_lvt sized at slow_cold, with a
       resistance budget each. The output chopper is complementary (S2).
     - Switch bench at every corner (rows switch_gate, switch_gate_typical, switch_feedback,
       switch_range); transimpedance and phase-margin rows.
   * - R3
     - tt: the low-side bias amplifier had no compensation, negative phase margin.
     - serious
     - Both bias amplifiers are compensated from the first-stage output to the sense line.
     - Rows phase_margin_bias_lo and phase_margin_bias_hi (loop bench) at every corner.
   * - R4
     - Any phase change: with every sense switch open the sense line floats on the
       compensation capacitor and the first stage runs to a rail.
     - minor
     - While all its selects are low, each bias amplifier holds its sense line at its
       reference.
     - The spin bench prints the worst bias-terminal error 2 us after a phase change (row
       bias_reacquisition, at most 1 mV).
   * - R5
     - tt, 20 kHz chop: 200 um2 input devices give 243 nT/rtHz, over the limit.
     - serious
     - Input devices of 1000 um2 or more, long-L current sources, gate-side switches of
       100 ohm or less at tt. Budget 130 nT/rtHz.
     - Noise bench, a .noise estimate of one static phase in both ranges, prints the floor
       (row noise_floor) and the five largest contributors.
   * - R6
     - A 2-core machine: 33 spin runs with field steps overrun the CI time.
     - serious
     - Mismatch samples run the zero-field offset bench only, at -10 mT in both ranges; field
       steps only at the three corners; every transient sets its maximum step and measures
       the first cycle after the gap at 5 us.
     - CPU time of one offset run and the CI wall time in ``doc/design_notes.md``.
   * - R7
     - wide changes inside a cycle, so the cycle mixes gains and shows -2.5 mT of offset.
     - minor
     - The sequencer retimes wide to a cycle boundary and runs a warm-up cycle. Benches
       discard the first cycle after a range change.
     - Sequencer testbench (row sequencer_bench): wide changes only at the gap that starts
       phase 1 and restarts the fast cycles and one discarded cycle, and reset does the same.
       The offset and spin benches run each range from its own operating point and discard
       the first cycle.
   * - R8
     - A later integrating converter sees the output chopper's charge injection.
     - minor
     - The sequencer's valid output is high from 12.5 us to 25 us of each phase, and the
       datasheet states the window.
     - Sequencer testbench checks the window (row sequencer_bench). The converter's own
       case has no test until the converter exists, a known limit listed in
       ``signoff/pending``.
   * - R9
     - The servo supplies any DC test current, so a DC impedance run measures the servo.
     - minor
     - servo_en input. The impedance bench runs with the servo off.
     - Row input_impedance (bench zin).
   * - R10
     - Budget figures stated wrongly (loop gain, settling, swing, 3-sigma).
     - minor
     - Budget table corrected.
     - None needed.
   * - S1
     - After reset the servo starts at zero or wound up, while valid rises after one
       discarded cycle, so many cycles are marked valid with clipped outputs.
     - serious
     - The sequencer holds the servo at zero current while reset keeps every select low,
       runs it in fast acquisition for the first six cycles after reset and after a range
       change, then discards one cycle before valid rises.
     - Start bench at slow_cold in both ranges, from reset without a preset servo state,
       full-scale field and a 3-sigma amplifier offset (rows start_first_valid and
       start_offset); sequencer testbench (row sequencer_bench).
   * - S2
     - slow_cold, full scale: an nfet-only output chopper is off near 1.03 V, so the high
       output stops near 0.9 V and a 1 mT bench hides it.
     - serious
     - Complementary output chopper (nfet_01v8_lvt and pfet_01v8_lvt) sized over 0.57 V to
       1.03 V.
     - The spin bench measures gain at plus and minus full scale in both ranges at every
       corner (rows transimpedance_typical and transimpedance_corners).
   * - S3
     - A 100 Hz servo cancels the Hall square wave by 0.79 % between 12.5 us and 25 us of a
       phase, eight times the settling limit.
     - serious
     - The servo loop crosses at 5 Hz or less in the 5 mT range, so the droop is under
       0.05 %, and the droop is part of the settling budget.
     - Settling rows in the spin bench with the servo running; row servo_crossover (loop
       bench, at most 5 Hz in the 5 mT range).
   * - L1
     - ff, 105 C, 1.62 V, res and cap low: the pre-amplifier's NMOS cascodes xmc3 and xmc4 and the
       bias cascode sat in triode, because bnc was a Vgs plus a resistor drop that grew with the
       bias current. The 5 mT loop gain fell to 28 dB and the input impedance rose to 17.9 ohm
       (29 ohm at fs, 105 C, 1.62 V).
     - serious
     - bnc comes from a weak diode whose Vgs tracks the sinks' Vdsat, the fold degeneration drop
       is halved and replicated in the PMOS cascode bias, the cascoded replica diode is gone,
       and a wider second stage sets y1 about 60 mV lower.
     - ``make crossings`` (zin, loops and margins at twelve corners), row input_impedance.
   * - L2
     - fast_hot: the servo's output pair and xmb7 in triode at balance, so the span reached
       +3.9 uA, and at ff, 105 C, 1.62 V, res low the servo's loop gain stayed under 0 dB.
     - serious
     - The output stage's currents come from a Vgs-over-resistor reference instead of ib, so its
       resistor drops stay flat over the corners. The reset switch and its dummy are longer,
       against their leakage at 105 C.
     - Servo bench at every corner (rows servo_span, servo_margin), loops bench at the crossings.
   * - L3
     - slow_cold, 5 mT range: the output was last outside 0.1 % at 9.74 us into the phase, with
       the loop crossing at 136 kHz.
     - serious
     - Smaller Miller capacitors (30 um square) and the L1 bias raise the slow_cold 5 mT
       crossover to about 240 kHz, and the gap charge of L4 no longer reaches the amplifier.
     - Rows settling_time_r5 and settling_time_r25 (spin bench), beside settling_r5 and
       settling_r25; row phase_margin_core on the extracted core.
   * - L4
     - Every gap at tt and slow_cold: all four terminals rose to about 1.63 V within 5 ns and the
       new phase dumped about 2.3 pC through the readout switches.
     - serious
     - A new leaf, gap_hold, makes run = OR(hi) AND OR(lo). Both bias amplifiers end their
       drive on run alone (each select reaches its driver through a slow inverter), so the two
       sides turn off within 0.27 ns of each other at every corner and crossing. Four 272 ohm
       switches hold t1 to t4 at vcm while run is low.
     - Rows gap_terminal_low and gap_terminal_high (spin bench, every corner, both ranges).
   * - L5
     - slow_cold: 45 to 50 mV of margin on the bias amplifiers' standard PMOS devices, and
       14.5 mV on bias_amp_lo xmb3 at 1.56 V; below zero at ff and fs, 105 C, 1.62 V.
     - moderate
     - lvt devices for the cascode bias diodes and fold sources (high side MB4, M5, M6, low side
       MB4, M9, M10) and half the current density in the low side's M7 and M8. Every analog
       device of both amplifiers keeps at least 71 mV at every corner and crossing, and 78 mV
       at slow_cold with 1.56 V.
     - ``make crossings`` (margins bench at twelve corners) and a margins run at slow_cold with
       1.56 V, recorded in ``doc/design_notes.md``.
   * - L6
     - tt: noise floor 103 nT/rtHz, with the folded cascode's NMOS sinks at 42.7 nT/rtHz each.
     - moderate
     - Sinks of 900 um2 (W=90 L=10) at the same Vdsat, so their flicker share halves without
       headroom. With the larger input pair of L7 the floor is 79.8 nT/rtHz with the drawn
       core: plate 45.0, input pair 36.4 each, sinks 19.4 each.
     - Row noise_floor_stretch (noise bench, a .noise estimate), now met.
   * - L7
     - The offset bench's plate was mirror-symmetric, so its own spun residual was exactly zero,
       and only +10 mT of raw offset was run.
     - moderate
     - The channel's plate has the contact spread of the JFET comparison in the voltage-biased
       readout thesis (section 3.3.3: 1.5, 0.75, 2.25 and 0.75 ohm). The offset bench runs both
       signs and prints the worse magnitude, and the mismatch samples take -10 mT, the worse
       sign at tt. With the spread, the pre-amplifier's input offset drives a current through
       a source conductance that differs by 0.7 % between the read orientations, 65.5 uT per
       mV. The fold degeneration (twelve strips a side, 1160 um2), an 8000 um2 input pair
       with lead capacitors in rfb for its input pole, and a common-mode loop with gain at DC
       cut the 3-sigma offset from 163 uT to 19.9 uT with the drawn core (limit 30), in three
       recorded attempts (``doc/design_notes.md``).
     - Rows residual_offset_r25, residual_offset_r5, offset_3sigma_r25, offset_3sigma_r5.
   * - L8
     - The start-up bench printed 0 us because it measured from the end of the supply ramp.
     - minor
     - The bench measures from the supply crossing 1.62 V, on a 10 us and a 1 ms ramp. The
       bias generator's core devices are L = 8 um, which lowers its change from 1.62 V to
       1.98 V at fast_hot from 2.3 % to 1.9 %. The crossing ff, 1.98 V, -40 C still read
       54.8 us, so the K branch, the mirror and every output are now cascoded, and the change
       is 0.2 % or less (1.8 us at that crossing). The
       reacquisition row now reads the distance from the phase's own final value. The
       output common-mode spread came from a common-mode loop with little gain at DC, which
       in mismatch samples let the outputs sit anywhere from 0.50 V to 1.19 V and once latch
       near 0.06 V. A slow path beside the common-mode pair holds them between 0.789 V and
       0.804 V over the 30 samples. The gap current is answered in ``doc/design_notes.md``.
     - Row bias_startup with the planted start-up fault. The offset bench's 30 mismatch samples
       (rows offset_3sigma_r25 and offset_3sigma_r5) and the loop bench's common-mode margin for
       the common-mode loop.
   * - A1
     - slow_cold, any phase change: 0.3 ns of turn-off skew between the two sides moves the
       floating plate's common mode by 0.5 V.
     - serious
     - As L4: one run signal ends both sides' drive, and the plate is held at vcm in the gap.
     - Rows gap_terminal_low and gap_terminal_high.
   * - A3
     - The drawn core: read current through a track outside both loops costs 15 uT per ohm of
       imbalance at 27 C and 22 uT at -40 C.
     - serious
     - Each terminal's sense connection is taken at its pin in spin_matrix, with a separate
       force track. The four terminal slices are one procedure placed four times. The
       read-only resistance is 7.8 mohm a terminal and the imbalance is zero by construction.
     - Path resistances in ``doc/design_notes.md``; offset rows on the extracted core.
   * - A2
     - slow_cold, start from reset: a weak-inversion servo input slews at 2.8 uA/ms and needs
       2.7 ms to find 7.8 uA.
     - serious
     - The servo's fast input adds about 0.1 uA to its input pair's tail. The pair sits
       behind the 1/8 attenuator, so it is linear over about +/-0.3 V of aop - aon, and the
       output ramps at about 60 uA/ms. The start bench set the count of fast cycles to six.
     - Start bench at slow_cold in both ranges (rows start_first_valid and start_offset),
       which prints the first cycle with both outputs in range and the time to the first
       valid window.
   * - D1
     - Datasheet: phases 2 and 4 omitted that read + goes to rn; offset figures omitted the
       plate's contact resistances.
     - minor
     - Sentence under the phase table; resistances in the Plates row and README.
     - Documents only.
