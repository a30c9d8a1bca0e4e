# Design notes

These notes keep each design failure met while building the first channel, with its cause and
fix. Figures come from schematic simulations with `signoff sim signoff/ladvane.toml BENCH` unless
a note says otherwise. The plate is the Verilog-A model in model/hall_quad.va.

## Channel

The channel is built as planned: a beta-multiplier bias generator, two Kelvin bias amplifiers with
four output transistors each, the spin matrix, the feedback resistors with their range switch, a
two-stage folded-cascode pre-amplifier with output common-mode feedback and output chopper, and
an offset servo. The benches that run spin cycles (offset, spin, start and the model bench's
transistor run) drive the switch controls from the sequencer in rtl/, co-simulated in Icarus
under d_cosim, through dac bridges with 5 ns edges and the host's 500 ohm source resistance. The
static benches (zin, loops, noise, margins) hold phase 1 with DC sources. Each output is loaded
with 200 kohm and 1 pF to 0.8 V.

### Pre-amplifier outputs swing to the rails in the deadband
- Seen: in the 100 ns gap between phases all readout switches are open, the pre-amplifier runs
  open loop and its outputs swing by up to 0.5 V. In the first channel the plate terminals
  floated up to 1.6 V at the same time.
- Cause: break-before-make on every switch group. The charge injected by the opening switches
  is amplified by the full open-loop gain.
- Fix: the outputs recover within 0.2 us, well before the valid window at 12.5 us, and the
  output extremes that the benches print are taken inside the valid windows. The floating plate
  was a fault of its own and is fixed below (plate terminals in the gap).

### Reference plate draws a common-mode current
- Seen: the first spin run reported a nominal of 507 mV/mT in the 25 mT range, 64 times the
  expected 7.9 mV/mT.
- Cause: with depletion the plate's natural mid-potential is not exactly 0.8 V, so holding both
  sense terminals of the ideally biased reference plate at 0.8 V draws about 10 uA of equal
  current into each. The bench took one terminal's current as the Hall current.
- Fix: the Hall current is half the difference of the two sense-terminal currents.

### Offset servo residual after a range change
- Seen: in the first spin run both ranges ran in one transient. After the change to the 5 mT
  range, aop - aon carried a steady 187 mV, and the 5 mT settling figure reached 0.12 %
  because every second phase ended near zero.
- Cause: the servo left a systematic 37.6 mV on aop - aon at tt, so 0.75 uA of the plate offset
  flowed through the 25k resistors. At the change to 125k that current made 5 times the
  voltage, and the 0.7 Hz servo needs hundreds of milliseconds to take it up. The servo's
  transconductor runs at picoamperes, and its integrator node and the load mirror's diode node
  sat 0.13 V apart with different junctions, so about 0.9 pA of leakage and gmin current was
  unbalanced against a loop transconductance of 24 pS.
- Fix: a small amplifier holds the load node at the integrator's potential, a dummy of the
  reset switch balances the junctions, and 1 Mohm across the integrator's first stage keeps its
  DC gain finite. The residual is now under 0.4 mV at every corner (scratch operating-point
  runs of the channel). Each range also starts from its own operating point at zero field in
  the offset and spin benches, as the plan intends.

### Operating point at slow_cold
- Seen: at slow_cold the channel's operating point in the 25 mT range failed gmin and source
  stepping, and ngspice fell back to a transient operating point. That left the offset servo
  far from balance (0.6 V on aop - aon) and the spin bench reported an output swing of 0.245 V
  to 1.309 V.
- Cause: with picoampere nodes in the servo, Newton's iterations from the default start do not
  find the balance at -40 C. The 5 mT range converged.
- Fix: the benches set a nodeset of 0.8 V on the summing nodes, the feedback nodes and the
  amplifier outputs. Source stepping then converges at every corner in the offset and spin
  benches.
- The loop bench still fell back in the 25 mT range at slow_cold, with the servo on or off. It
  now measures every loop but the servo's with the servo disabled (its loop crosses below 2 Hz,
  far under the others) and solves with KLU, which converges by source stepping there. The
  servo's own loop is measured in the 5 mT range with the default solver. No analysis of the
  loop bench uses the transient fallback at any corner.
- The offset, spin and loop benches still reached some slow_cold operating points only through
  the fallback, and with the larger pre-amplifier of the offset fix the 5 mT range at -10 mT
  raw offset landed railed (outputs at 0.005 V and 1.605 V, printed as a failed offset). The
  cause and fix are under the offset servo below.

## Bias amplifiers

- Miller compensation alone left a flat gain region above 0 dB, because the plate holds the
  output stage's gain near 5, and the low side crossed at 5.8 MHz with 28 degrees at slow_cold.
  A shunt capacitor from the first-stage output to the rail puts that region near -15 dB.
- Unselected PMOS output transistors with L = 0.15 um leaked about 10 uA each into the readout
  terminals at fast_hot. They are L = 0.18 um and W = 580 um, which leaks about 0.1 uA.
- lvt PMOS gate-select switches leaked about 1 uA into the first-stage output at fast_hot, a
  30 mV bias error. The high side uses an lvt NMOS with a standard PMOS of L = 0.35 um.
- In the whole channel the high side's phase margin fell to 53 degrees at fast_hot, against
  69 degrees with the readout terminals held by resistors, because the pre-amplifier's input
  network loads the plate terminals near the bias loop's crossover. The Miller capacitor went
  from 0.2 pF to 0.4 pF on the high side and to 0.3 pF on the low side.

### Plate terminals in the gap
- Seen: in every gap all four terminals rose to about 1.63 V within 5 ns (1.59 V at tt) and
  stayed there. The plate's n-well charged by about 2.3 pC, which the next phase dumped through
  the readout switches, so the amplifier outputs fell to 0.06 V at slow_cold in the 5 mT range.
- Cause: the low side's output current halved about 1.3 ns after the select edge while the
  high side still carried nearly all of it (a 1 um by 0.35 um PMOS pulled up the gate of the
  580 um output device), and nothing held the plate. At slow_cold the plate moves 1.6 V/ns, so
  no practical driver speed alone is enough.
- Fix: gap_hold makes run = OR(hi) AND OR(lo). Each select reaches its driver through a slow
  inverter, so only run ends a drive and both sides turn off on the same edge, within 0.27 ns
  of each other at every corner and crossing. Four switches of 272 ohm at slow_cold hold t1 to
  t4 at vcm while run is low.
- Once the gap was held, a second fault showed at the start of a phase: the newly selected
  high-side gate, still at vdd, pulled the first-stage output up by about 0.13 V as it
  connected, so the high side started at 1.5 mA against the low side's 2.3 mA and the plate
  sagged to 0.18 V. The high side's shunt capacitor went from 2.9 pF to 6 pF.
- The vcm pin moves between 0.63 V and 0.96 V for a few nanoseconds at turn-off through the
  bench's 1 kohm source and settles in about 20 ns. The host's reference must take this charge.
- The supply current drops from about 5.3 mA to about 0.8 mA in every gap at slow_cold, because
  the plate carries no current while it is held. This is expected: the supply sees a 100 ns
  step every 25 us and must be decoupled for it.

### Bias-amplifier headroom
- Seen: at slow_cold the standard PMOS devices (threshold 1.16 V there) kept 45 to 50 mV of
  Vds - Vdsat, and bias_amp_lo xmb3 kept 14.5 mV at 1.56 V. At ff and sf, 105 C, 1.62 V the
  cascode bias devices went below zero (bias_amp_lo xmb3 -67 mV at sf).
- Cause: a standard PMOS diode sets each cascode bias, and at 1.56 V there is no room for its
  drop plus the sink and fold source below it.
- Fix: lvt devices for the cascode bias diodes and the fold sources, and half the current
  density in the low side's M7 and M8. The rail IR-drop budget is 60 mV: at slow_cold with
  1.56 V every analog device of both amplifiers keeps at least 78 mV.

## Pre-amplifier

- A diode load on one side of the common-mode feedback pair made the operating point fail. It
  was removed.
- The kit's pfet_01v8 has a threshold near 1.0 V at tt, which leaves no headroom at 1.62 V, so
  every analog PMOS of the pre-amplifier and servo is lvt.

### Headroom at fast and hot corners
- Seen: at fast_hot the NMOS cascodes xmc3 and xmc4 sat at Vds 0.193 V against Vdsat 0.215 V.
  At ff, 105 C, 1.62 V, res low the 5 mT loop gain fell to 28 dB and the input impedance rose
  to 17.9 ohm, and at fs, 105 C, 1.62 V to 29 ohm (limit 5).
- Cause: bnc was a Vgs plus a resistor drop proportional to a bias current that rises 2.2 times
  from slow_cold to fast_hot, so the sinks got 0.5 V at fast_hot while their cascodes starved.
  On the PMOS side the fold degeneration dropped 0.4 V at 1.62 V and 105 C.
- Fix: bnc comes from a weak diode (W=1 L=2) whose Vgs follows the sinks' Vdsat. The fold
  degeneration drop is halved to about 0.15 V, and the PMOS cascode bias replicates that drop
  with a low-density diode. The cascoded replica diode of the fold mirror was removed, because
  at hot corners its Vth no longer covered two Vdsat. A wider second stage sets y1 about 60 mV
  lower, which the PMOS side needs. The fixed tail was re-centred so the common-mode feedback
  pair runs near balance at tt.

### Settling in the 5 mT range at slow_cold
- Seen: the output was last outside 0.1 % at 9.74 us into the phase, with the 5 mT loop
  crossing at 136 kHz.
- Fix: the Miller capacitors went from 41 um square to 30 um square, which with the bias of the
  headroom fix moves the slow_cold 5 mT crossover to about 240 kHz. The gap fix removed the
  charge that each phase change dumped into the amplifier. The 0.1 % settling time is a
  project row (at most 9 us, so a crossover 24 % lower still settles inside 12.5 us).

### Noise of the NMOS sinks
- Seen: the sinks xms1 and xms2 (150 um2 each) contributed 42.7 nT/rtHz each at tt, as much as
  the input pair.
- Fix: 900 um2 (W=90 L=10) at the same Vdsat, so their flicker share halves and no headroom is
  taken. They now give 21.5 nT/rtHz each, and the floor is under the stretch limit. After the
  third offset attempt below, the noise bench with the drawn core gives 79.8 nT/rtHz at tt:
  the plate 45.0, each input device 36.4 and each sink 19.4 nT/rtHz.

### Common-mode loop
- The output common mode is set by the ratio of fold current to tail current. The first
  common-mode feedback was one degenerated pair (MQ1, MQ2) steering part of the tail through
  MKT. Its degeneration kept the crossover near 4.6 MHz, but it also left the loop little gain
  at DC, so a current-ratio error of 1 % in the first stage moved the output common mode by
  about 20 mV.
- Smaller Miller capacitors raised the common-mode crossover and cut its margin to 56 degrees
  at fs, 105 C, 1.62 V in a schematic trial. MKT went from W=160 to W=120, which lowers the
  loop's gain.

### Common-mode loop without gain at DC
- Seen: with the 8000 um2 input pair of the third offset attempt, static operating points of
  the offset bench's 30 mismatch samples at tt (schematic) put the output common mode anywhere
  from 0.50 V to 1.19 V. In sample 20 both outputs sat near 0.06 V and the offset printed as
  failed, and the channel run with the drawn core had one such sample. The channel run of the
  second attempt with lead capacitors had two.
- Cause: the fold sources, the sinks and the tail are set by separate mirror chains whose
  reference devices are 16 um2 to 200 um2, so fold and sink currents differ by several uA a
  side from sample to sample, and the degenerated pair turns 100 mV of common-mode error into
  only about 1 uA of correction. The low state of sample 20 is a converged second solution
  of the operating point, not a convergence failure: there the common-mode pair is at the end
  of its range and the servo's input pair has lost its tail (its tail node at 3 mV).
- Fix: a slow path beside the pair. MQ8 and MQ9, an NMOS pair on a tail of tens of nA, compare
  the sensed common mode with vcm and charge CQS (45 um square). MQS turns that voltage into
  up to about 40 uA into cmo (41 uA with its gate at 0.4 V, 1.62 V, tt, in a DC check of MQS
  and RQS alone), and MQZ takes 5 uA out so the path can pull both ways. The fast
  mirror MQ5 is halved. The slow path crosses the fast one about a decade under the 2.2 MHz
  common-mode crossover, so it adds gain at DC without taking the phase margin.
- Result: over the same 30 samples the output common mode stays between 0.789 V and 0.804 V,
  and every operating point converges without the transient fallback (scratch operating
  points of the offset bench's samples, schematic). The common-mode loop gain at DC went from
  37 dB to 47 dB to 77 dB to 89 dB, with at least 74 degrees of phase margin at fast_hot,
  slow_cold and ff, sf and fs at 1.62 V, 105 C (loop bench, schematic), and at least 80.8
  degrees at every corner and crossing with the drawn core (table under corners and
  crossings). Every device keeps at least 54 mV of Vds - Vdsat at all twelve corners and
  crossings, the new ones too (the diode MQ10 has the least, 54.8 mV at fs, 1.62 V, 105 C;
  margins bench, schematic).

### Amplifier offset met the plate's contact spread
- Seen: with the contact spread on the channel's plate, the 30 mismatch samples at tt gave a
  3-sigma residual offset of 163 uT in both ranges, against 0.03 uT at the tt corner.
- Cause: the pre-amplifier holds the two read terminals apart by its own input offset, which
  drives a current through the plate's source conductance. That conductance differs by about
  0.7 % between the two read orientations, and the chop state follows the orientation, so the
  spun cycle keeps half the difference as a steady current that looks like a field. The
  residual of each sample followed the pre-amplifier's input offset at 65.5 uT per mV (static
  operating points with the same seeds), and did not follow the servo's offset at aop - aon.
  The input offset had a sigma of 0.82 mV. Of that, 0.69 mV came from the fold degeneration
  RE1 and RE2 (1.9 % sigma on 5.8 um2, while the fold current is 55 mV per unit of relative
  error referred to the input) and 0.28 mV from the input pair.
- Attempt 1 aimed at the servo: its input pair at 320 um2 and its load mirror at 100 um2 a
  device cut its offset at aop - aon 4.5 times, but the residual at the tt corner rose to 35 uT
  and the samples were not run. It was reverted, and the term it aimed at is not the one above.
- Attempt 2: RE1 and RE2 from twelve W=2 L=48.4 strips each (1160 um2), the input pair at
  W=2000 L=2 (4000 um2 a device), the fold sources at W=1440 L=4, and the replicas of both
  (MB2, MB13, MQ7) following. The 30 offset samples gave 25.4 uT on the schematics and 30.8 uT
  with the drawn core (3-sigma, 30.8 uT in both ranges), so the rows are still
  missed by 3 %. The drawn core adds a mean of +1.9 uT.
- What is left: paired runs of the same 30 seeds, each with one device group four times
  larger, put the input pair at about 130 uV of the remaining 140 uV sigma, RE1 and RE2 at
  34 uV, the fold sources at 24 uV, the sinks at 12 uV and the cascodes at 8 uV. The term that
  the servo's own offset adds through the pre-amplifier's finite gain is about 27 uV. An input
  pair of 8000 um2 a device gave 78 uV, but the input capacitance with the plate's and the
  gate-side switch's resistance makes a pole near 19 MHz at 4000 um2, which already costs the
  25 mT loop most of the phase margin it lost (61.2 degrees at fast_hot with the drawn core,
  limit 55), and 6000 um2 gave 57.6 degrees on the schematic.
- Attempt 3: the input pair at W=4000 L=2 (8000 um2 a device), its replicas MB13 and MQ7
  following, and a 0.9 pF MIM capacitor across each side's 25k pair in rfb for the input pole
  (below). The common-mode loop's new slow path came with it, because the larger pair's
  samples exposed the loop's missing gain at DC (above). On the schematics the 29 samples that
  had not latched gave a sigma of 6.0 uT and a mean of -0.9 uT before the slow path
  (offset bench, 30 samples, one latched), against 25.4 uT of 3-sigma for attempt 2. With the drawn core and the slow path the 30 samples give 19.9 uT
  in both ranges (`signoff run signoff/ladvane.toml`, a mean of +3.3 uT and a sigma of
  5.5 uT), so both rows are met.
- Cost of attempts 2 and 3: the input pair's gate capacitance behind the plate's source
  resistance and the gate-side switch (below), the pre-amplifier grown from 88,137 um2 to
  102,827 um2 (with the slow common-mode path), and 1.8 pF of MIM capacitance in rfb. The noise estimate at tt fell from 88.3 to
  79.8 nT/rtHz with the drawn core: the plate 45.0, each input device 36.4 and each sink
  19.4 nT/rtHz.
- Left for later, if the margin must grow: chopping the input pair and fold a second time,
  every two phases, cancels the amplifier's offset between the two phases of each
  orientation, with a second slow loop to hold its output step small.

### Input pole of the summing nodes
- Seen: after attempt 2 the 25 mT loop had 61.2 degrees at fast_hot and 54.4 degrees at the
  crossing fs, 1.62 V, 105 C (drawn core, limit 55).
- Cause: the input devices put their gate capacitance behind the plate's source resistance and
  the gate-side switch, a pole a few times above the 25 mT loop's 6 MHz crossover. A 6000 um2
  pair lost 6 degrees more.
- Fix: a MIM capacitor across each side's 25k pair in rfb (top plate on midp and midn, bottom
  plate on the amplifier output), whose zero sits near that pole. With the 8000 um2 pair,
  0.6 pF gave 71.9 and 61.5 degrees at fast_hot and fs, 1.62 V, 105 C on the schematics and
  0.9 pF (21 um square) gave 80.0 and 69.1, so 0.9 pF was drawn. The capacitors load the
  common-mode loop too, which fell to 52 degrees at fs, 1.62 V, 105 C, so the common-mode
  degeneration RQ went from L=13 to L=22 (63.7 degrees there before the slow path).
- An earlier trial with 0.3 pF and the 4000 um2 pair was taken out after two mismatch samples
  of its channel run landed on latched operating points, one with both outputs near 0.1 V and
  one with aon at 1.556 V. The first kind came back without any capacitor and is the
  common-mode loop's missing gain at DC (above). The second kind was not seen again and was
  not reproduced.

## Offset servo

- The servo needs about 0.075 nS of effective transconductance against 60 pF for a crossover
  under 5 Hz, while its output stage needs about 45 uS for +/-12 uA. A 1/8 attenuator feeds a
  pair on a picoampere tail, which charges a Miller integrator that drives a degenerated output
  pair.

### Output stage out of saturation at fast_hot
- Seen: at fast_hot the output pair xmo1 and xmo2 sat at Vds 0.09 V against Vdsat 0.2 V at
  balance and xmb7 was 148 mV out. The span reached +3.9 uA, and at ff, 105 C, 1.62 V, res low
  the servo's loop gain stayed under 0 dB.
- Cause: every bias current of the servo came from ib, so every resistor drop rose 2.2 times
  over the corners. At fast_hot the tail resistor (0.34 V), the tail and the pair needed more
  than the 0.79 V under the drains.
- Fix: the output stage's currents come from a Vgs-over-resistor reference of its own, whose
  drops stay flat over the corners. A 22 um square capacitor on its sense node stops it ringing.
  The reset switch and its dummy are 0.42/4 against their leakage at 105 C, which had held the
  positive span at 2.8 uA at fs, 105 C, 1.62 V. The span is now at least 10.2 uA in either
  direction at every corner and crossing (rows servo_span and servo_margin).

### Operating point of the servo loop at slow_cold
- Seen: at slow_cold in the 5 mT range with -10 mT raw offset, gmin and source stepping both
  failed and the transient fallback left the pre-amplifier railed with the servo saturated.
  Nodesets at the balanced servo voltages, KLU, more iterations and rshunt did not help.
- Cause: the integrator's amplifier had a first-stage gain of 5 (1 Mohm load), so the DC loop
  gain through the pre-amplifier and the servo was too large for Newton's method at -40 C.
  A 4 times smaller load still failed.
- Fix: RI at L=60 (about 57 kohm), which leaves aop - aon within 0.1 mV of the servo's balance
  and does not change its crossover (0.31 Hz at slow_cold) or phase margin (90 degrees). Every
  operating point of the offset, spin and loop benches now converges without the fallback.

### Fast acquisition from reset
- Seen: the servo's slow loop crosses at 0.3 Hz to 2.6 Hz, so a start with the servo at zero takes
  seconds, and its picoampere tail slews the output at about 0.01 uA/ms.
- Fix: a fast input `fast`. MF1 (W=0.42 L=8) adds about 0.1 uA to the input pair's tail, 8000
  times the slow tail, through a T-gate from the ib diode. The pair already sits behind the 1/8
  attenuator, so it stays linear over about +/-0.3 V of aop - aon. While fast is low MF4 holds
  MF1's gate at vss, so it adds no leakage to the slow tail at 105 C.
- Servo alone in a scratch bench, closed through 2 x 125 kohm or 2 x 25 kohm with the channel's
  output clamped at +/-1.4 V, from zero current to a need of 7.8 uA either way: within 20 mV of
  balance 0.37 ms (5 mT range) and 0.91 ms (25 mT range) after enable at slow_cold, 0.25 ms and
  0.65 ms at tt. Open loop at tt with its input saturated it ramps at 60 uA/ms, against the
  13 uA/ms that A2 asks for. The model bench's AC run gives a fast-mode crossover of 4 kHz in the
  5 mT range at tt.
- A servo-alone transient at the default reltol of 1e-3 froze the attenuated input within about
  20 uV of balance while aop - aon drifted by 14 mV, because the Newton tolerance at 0.8 V is
  0.8 mV. At reltol 1e-4 it settled within 1 mV. In the channel the Hall square wave keeps the
  pair moving, and the fast mode settled aop - aon to 0.1 mV in the 5 mT range at slow_cold, so
  the channel benches keep the default tolerance.
- Seen in the start bench: leaving fast mode steps the servo current by about 0.35 uA at
  slow_cold (17 mV on aop - aon in the 25 mT range, 93 mV in the 5 mT range). Cause: the load
  mirror's gate must move about 0.3 V from the fast to the slow current, and the mirror keeps
  sourcing the fast current into vm meanwhile, about 0.4 pC onto the 60 pF. The step is steady
  at the amplifier, so the chopper removes it, and the slow loop takes it out over seconds. It
  costs output swing only (5 mT range at slow_cold and full scale: outputs 0.36 V to 1.09 V). It
  is left as a known limit.

### Count of fast cycles
The start bench (bench/start.sp, slow_cold, both ranges, full-scale field through acquisition,
the servo at zero in reset) first ran with 10 fast cycles and 1 mV of amplifier offset, the span
budget's worst case. Both ranges had aop and aon inside 0.3 V to 1.3 V from the second cycle on.
The fast loop's error on aop - aon fell from 105 mV to 20 mV over cycles 2 to 10 in the 25 mT
range (a time constant of about 4.5 cycles) and from 182 mV to 0.1 mV in the 5 mT range. Six
fast cycles leave about 46 mV in the 25 mT range, of the order of the mode-switch step, so
FAST_CYCLES is 6. With 1 mV of amplifier offset the first valid window then came 712.75 us after
reset in both ranges (one discarded cycle, then 12.5 us into the next), and the first two valid
cycles read 49.8 uT and 49.2 uT at zero field. The bench in CI carries the 3-sigma offset instead
(0.3 mV, from the mismatch samples' 19.9 uT at 65.5 uT per mV) and reads 14.9 uT and 14.8 uT,
so the residual scales with the amplifier's offset as the mismatch mechanism does (its offset
across the plate's orientation-dependent conductance, about 49.5 uT per mV at slow_cold), and the
start adds nothing that shows. The first valid window comes 712.8 us after reset, both outputs
are in range from the second cycle, and the amplifier's error at the first valid cycle is 7 mV in
the 25 mT range and 93 mV in the 5 mT range, almost all of it the mode-switch step above.

## Drawn core

The pre-amplifier, the spin matrix and the feedback resistors are drawn by one Magic Tcl script
each (layout/), from the kit's device generators with wires painted by the script. `make layout`
writes the views under build/layout. The servo, the bias blocks and gap_hold stay schematic.

| Cell | Size | Matching |
|---|---|---|
| preamp | 357 um x 288 um | input pair in four rows of 80 fingers, BAAB, ABBA, BAAB, ABBA from the bottom, 2-finger dummies at every row end; fold pair in sixteen 6-finger units, ABBA BAAB over BAAB ABBA, about the RE array; RE1 and RE2 as 24 strips in ABBA order with a dummy at each end; sink pair AABBBBAA; MQ7 in two 8-finger units; the slow common-mode path in a column at the right edge, with MQ8 and MQ9 and MQ10 and MQ11 side by side and CQS over a vdd strap that shields cs from the outputs; halves mirrored about one axis |
| spin_matrix | 81.0 um x 35.5 um | one procedure draws a terminal slice and is placed four times; inp and inn groups mirrored in each slice |
| rfb | 89.6 um x 93.4 um | 20 units in one row between two dummies, p and n units interleaved so both chains and both 25k pairs have their centroid at the row centre; the two 0.9 pF lead capacitors (21 um square) on either side of the row, turned the same way, the n side wired as the mirror of the p side |

### Read-only track resistance
Each terminal's pin is a metal3 pad at the top edge of its slice. The sense track leaves the pad
through its own via3 and runs in metal4 to the gate-side switches, and the force track runs in
metal3 to the feedback-side switches, so only the pad's own metal carries read current outside
both loops. The resistances below are computed from the script's geometry with the kit's sheet
and via values (Magic's sky130A technology file: metal2 0.125, metal3 and metal4 0.047 ohm/sq,
via1 4.5, via2 and via3 3.41, mcon 9.3 ohm).

| Terminal | Read-only, pin to split | Force track to the feedback switches |
|---|---|---|
| t1 to t4, each | 7.8 mohm | 0.956 ohm |
| (r1 + r3) - (r2 + r4) | 0 | 0 |

At 15 to 22 uT per ohm the read-only part is worth under 0.2 uT, and the imbalance is zero by
construction. The force track lies inside the pre-amplifier loop, where it costs about 0.1 uT
per ohm. The level above must join each t pin on metal3 at the pin and keep metal4 clear over
the slice centres.

### Mirror fingers in different model bins
- Seen: with the first layout the extracted core sat railed at slow_cold (outputs at 1.59 V,
  y1 at 0.07 V) and its common mode was 1.18 V at tt. The schematic with the same finger counts
  did the same.
- Cause: the layout had changed finger counts, so the tail MT (24 um fingers) mirrored MB12
  (2 um fingers) and MKT (15 um) mirrored MQ6 (6.35 um). The kit's models are binned by finger
  width (7 um and up is one bin), so those mirrors lost their ratio and the common-mode loop
  ran out of range.
- Fix: MB12 has two 8 um fingers and MQ6 five 7.6 um fingers, in the same bin as their mirrors.
  Every mirror pair of the pre-amplifier now has its fingers in one bin.

### Other layout findings
- RZ1 and RZ2 were L = 0.37 um. Magic draws a high-po body 0.16 um shorter than the extracted
  length, so that body fails Magic's 0.35 um minimum. They are W = 1.1 um, L = 0.51 um, 494 ohm
  against 496 ohm.
- RS1 and RS2 are five series units of 100.16 um each in the layout (500.8 um against 500.81 um),
  which the extraction shows as four more resistor heads, about 0.6 % more resistance.
- The range switch missed its 500 ohm budget at fs, 1.62 V, -40 C (533 ohm). It is W = 60 um in
  six fingers.
- Magic's extraction keeps every finger as a device, 373 in the pre-amplifier against 63 in
  the schematic, which made a channel transient 2.7 times slower. scripts/merge_fingers.py joins
  the parallel fingers of each device into one multi-finger instance with the summed junction
  areas, and the channel benches simulate that netlist (key `extracted`). The readout core's own
  configuration runs on signoff's extraction.

## Plate model

- With one imbalanced side and four equal contacts, the spun residual of a depleting plate is
  exactly zero: the plate is mirror-symmetric about that side and every terminal is held. The
  channel benches therefore give the plate the contact spread of the JFET comparison in the
  voltage-biased readout thesis (section 3.3.3: 1.5, 0.75, 2.25 and 0.75 ohm), and the offset
  bench runs +10 mT and -10 mT of raw offset and prints the worse magnitude. At tt -10 mT is the
  worse sign in both ranges (0.028 uT against 0.015 uT in the 25 mT range, 0.118 uT against
  0.076 uT in the 5 mT range), so the mismatch samples run -10 mT only. The deck reads the kit's
  mismatch switch from an operating point and skips the +10 mT runs in a sample.

## Start-up bench

- The bench measured from the end of the supply ramp and printed 0 us. It now measures from
  the moment the supply crosses 1.62 V, on a 10 us and a 1 ms ramp, and prints both crossing
  times and the moments the currents come within 2 % of their final values. On the slow ramp at
  fast_hot the current first stayed outside the band for 24.7 us after the crossing, because it
  changed by 2.3 % from 1.62 V to 1.98 V. The core devices of the bias generator went from
  L = 4 um to L = 8 um at the same W/L, which lowers that change to 1.9 %.
- That still failed at the crossing ff, 1.98 V, -40 C (54.8 us, a 3.0 % change). Longer PMOS
  mirrors made it worse (108 us), because the change came from the drains of the K branch and
  of the PMOS mirror following the supply. Both now sit under cascodes: an lvt NMOS with its
  gate at vn under the K branch, and lvt PMOS devices with their gates at vp over the mirror
  and every output. The core mirror went to W=64 so that its Vsg leaves room for them, and R1
  to L=39.3 so the currents stay within 1.5 % of their former values. The change from 1.62 V to
  1.98 V is now 0.2 % or less at tt, slow_cold, fast_hot and ff, 1.98 V, -40 C (dc sweeps of the
  bias generator), and the crossing reads 1.8 us. The planted start-up fault still fails.

## Sequencer and co-simulation

The sequencer (rtl/seq.sv) counts four phases of 250 clocks at 10 MHz. Count 0 of each phase is
the gap with every select low, chop moves on the falling edge in the middle of that clock, and
valid is high for counts 125 to 249 in cycles that are neither fast nor discarded. A range
request is synchronised and applied at the gap that starts phase 1, and it restarts the fast
cycles and the discarded cycle as reset does. Its own testbench (bench/seq/tb_seq.sv) compares
every output at every clock with a reference sequence, checks chop, deadband, range retiming and
reset, and demodulates the real-number model's output. With the deadband removed (the planted
logic fault) it counts 732 failures.

### The co-simulator's outputs at the operating point
- Seen: every output of d_cosim is low at the operating point and arrives only after its output
  delay, so a bench would start from the gap with the servo off and need the whole start.
- Fix: bench/include/seq_channel.sv presets the sequencer to count 200 of phase 4 after
  acquisition (by hierarchical assignment at 0.1 ns, once the inputs have arrived), and
  bench/include/sequencer.inc holds the phase-4 controls, chop, servo_en and wide high through
  XSPICE gates of 1 ps until 75 ns, when the preset sequencer drives them. The first gap comes at
  5 us, so each run measures the cycle from 5 us and every measured phase follows a real gap.
  The first cycle after the operating point had been discarded before. In one offset run at tt
  and one at slow_cold (5 mT range, -10 mT) the cycles from 0, 25, 50, 75 and 100 us agreed
  within 0.007 uT, so the shorter runs (105 us for offset and the model bench, 205 us for spin)
  save about 45 % of the channel CPU time. The start bench sets preset=0 and starts from reset.

### One analysis a process
- Seen: a second `tran` in the same ngspice run hung with "mismatched XSPICE/co-simulator input
  counts: 2/0", because the Icarus library cannot start a second simulation in one process.
- Fix: the offset, spin and start benches are command benches. scripts/channel_run.py builds
  one deck a case from bench/NAME.sp with the corner's header and cells, compiles the sequencer
  into the run folder, runs ngspice, fails on any error or on a port-count mismatch, and passes
  the waveforms to scripts/demod.py or scripts/start.py. A mismatch sample runs the -10 mT cases
  only, as before.

### Time reversal
- Seen: with an output delay of 1 ns, d_cosim reported time reversals of up to 9.3 ns, where
  ngspice rejected a step that Icarus had already run (mostly at the chop edge and in reset).
  d_cosim cuts a step back when an output comes earlier than the step's end less the delay, and
  it cannot take Icarus back.
- Fix: the output delay is 50 ns, the largest step of these benches, and the sequencer's clock is
  shifted by 50 ns, so the selects still change on multiples of 100 ns. An offset run at tt then
  showed no reversal. channel_run.py still accepts a reversal of up to 25 ns (half the 50 ns from
  the chop edge to the select edges) and fails a run with a larger one.
- The co-simulated runs take about 25 % more time points than the PULSE-driven ones, almost all
  in the first 200 ns of each phase, where ngspice steps in tens of picoseconds as the selects
  cross the logic threshold. Neither 1 ns bridge edges nor an RC-shaped edge changed that. The
  cause was not found.

### Flow
flow/run.py runs the kit's stock OpenROAD flow for sky130hd with the slow and fast Liberty files,
a 100 ns clock and a 5 % derate. Synthesis merges the select flip-flops that always carry the
same value (for example hi1, lo3, rp2 and rn4), so the routed block has 28 flip-flops. The outputs
carry an output delay of half a period, so every select and chop edge settles within 50 ns of its
clock edge. The worst hold path is the removal check on the internal reset at the fast corner.

## Real-number model

model/ladvane_model.sv updates every 10 ns. The pre-amplifier output follows the plate current
of the active phase times 2 Rfb and Rs/(Rs + Zin), first order with the loop's crossover, plus
noise of the .noise floor from a seeded normal generator. The servo integrates aop - aon at its
slow or fast rate within its span, and the output chopper inverts with chop. The model bench
(scripts/model_bench.py) takes every parameter from block simulations at the corner: rfb per side
and range, the plate's read resistance and currents per phase, Zin and the crossover from the
drawn core, the noise floor, and the servo's rates and span. It then runs the model and the
transistor channel (one co-simulated run a range, the cycle after a discarded one at full scale)
and compares their output per mT.

- The model adds the two sides' feedback resistances. With one unit left out of the p side (the
  planted model fault) the transistors behaved like about 33.5k of 37.5k in the 25 mT range in
  a hand check at tt, so the agreement row failed too (12 %), as well as the model's gain row
  (24.9 % against 3 %).

## Field sweep

scripts/sweep.py takes the plate's four phase currents from DC sweeps of the Verilog-A plate at
each raw offset, runs the sequencer and the model over the points in Icarus (a reset at each new
raw offset, so the servo reacquires), and demodulates each spin cycle from the valid samples.
The straight-line error is set by the model's seeded noise, about 7 uT rms a cycle (0.03 % of
full scale), not by the plate or the model. CI runs a short sweep; the full one is `make sweep`.

## Corners and crossings

`make crossings` runs the short benches at the locked corners and at nine crossings, outside CI:
ff at 1.62 V and 105 C with res and cap low and high, ss at 1.62 V and 105 C, ss at -40 C with
res and cap low, ff at 1.98 V and -40 C, and sf and fs at 1.62 V at both temperature ends. The
margins bench probes every analog device by name, so it runs on the schematics; the others run
with the drawn core. Before the repairs the crossings failed as follows: the input impedance
reached 17.9 ohm at ff and 29 ohm at fs (105 C, 1.62 V), the loop bench found no servo crossing
there, the range switch was 533 ohm at fs, 1.62 V, -40 C, and several devices of the
pre-amplifier, the servo and the bias amplifiers were out of saturation.

After the repairs and the third offset attempt, with the drawn core (the two commands of
`make crossings`, run by hand: the short benches on the extracted core and the margins bench
on the schematics):

| Corner | Input impedance, ohm | 5 mT loop gain, dB | Smallest phase margin of the four loops, deg | Smallest Vds - Vdsat, mV (device) |
|---|---|---|---|---|
| tt | 0.36 | 59.2 | 81.4 | 88 (xbias.xm2a) |
| slow_cold | 0.55 | 52.1 | 83.6 | 70 (xcore.xamp.xmf1) |
| fast_hot | 0.36 | 62.3 | 75.4 | 63 (xcore.xamp.xmc3) |
| ff_hot_lowv | 0.98 | 53.4 | 71.2 | 73 (xcore.xamp.xmc4) |
| ff_hot_lowv_rhigh | 0.65 | 57.0 | 84.0 | 76 (xcore.xamp.xms1) |
| ss_hot_lowv | 0.61 | 57.6 | 81.2 | 78 (xbias.xm2a) |
| ss_cold_rlow | 0.35 | 56.0 | 74.4 | 71 (xcore.xservo.xmb5) |
| ff_cold_highv | 0.43 | 54.2 | 84.0 | 75 (xcore.xamp.xms1) |
| sf_cold_lowv | 0.57 | 51.7 | 80.8 | 70 (xcore.xamp.xmf1) |
| fs_cold_lowv | 0.50 | 52.9 | 84.9 | 79 (xlo.xm3) |
| sf_hot_lowv | 0.63 | 57.2 | 71.9 | 54 (xcore.xamp.xmc4) |
| fs_hot_lowv | 2.06 | 46.9 | 64.5 | 66 (xcore.xamp.xmc2) |

Every analog device keeps at least 54 mV of Vds - Vdsat at every corner and crossing, at the
static operating point of phase 1 in the 5 mT range (schematic, margins bench). The input
impedance stays under 2.1 ohm. The gate-side and feedback-side switches reach 296 ohm and
146 ohm at fs, 1.62 V, -40 C, inside their 300 ohm and 150 ohm budgets with little room, and
the range switch 351 ohm. The servo keeps a span of at least 10.2 uA and 71 mV of device margin
at every corner and crossing, and the start-up bench reads at most 1.8 us (ff, 1.98 V, -40 C,
which read 54.8 us before the bias generator's cascodes).

After the servo's fast input, the short benches and the margins bench ran again at all twelve
corners (`make crossings`, then its margins command by hand, because `signoff sim` judges the
tt-only row switch_gate_typical at every crossing and the make target stops there). The input
impedance, the smallest phase margin and the smallest device margin of every corner in the table
above came back the same to the digits shown (the loop-gain column was not compared), and the
new servo devices are off or switches in the static phase.

No crossing fails now. The 25 mT loop's phase margin at fs, 1.62 V, 105 C, which read 54.4
degrees after the second offset attempt, is 64.5 degrees with the lead capacitors, and the
common-mode loop keeps at least 80.8 degrees at every corner and crossing.

## Run times

Plan review R6 asks for the CPU time of one offset run and the wall time of CI.

| Run | Time |
|---|---|
| One offset transient of 200 us at tt, extracted core with joined fingers, 50 ns maximum step, before the offset fix | 64 s |
| The same with Magic's extraction as it is, 20 ns maximum step, before the offset fix | 256 s (95 s on the schematics) |
| Offset bench, a corner (4 transients) or a mismatch sample (2 transients, -10 mT only), before the offset fix | about 5 min or 2.5 min |
| Whole `.ci/run` on a clean clone with an empty HOME, 8 cores, before the offset fix | 18 min 52 s wall, 118 min CPU |
| Whole `.ci/run` on a clean clone with an empty HOME, 8 cores, with the larger drawn pre-amplifier | 26 min 38 s and 23 min 3 s wall in two runs (CPU time not recorded) |
| `signoff run signoff/ladvane.toml` in the work tree, 6 jobs, with the third offset attempt and the slow common-mode path | 20 min 56 s wall, 110 min CPU |
| Whole `.ci/run` on a clean clone with an empty HOME, 8 cores, with the third offset attempt and the slow common-mode path | 14 min 43 s wall |
| One offset transient with the co-simulated sequencer, 200 us, tt, 8 runs at once, before the shorter runs | about 110 s |
| The same, 105 us from the phase-4 operating point, in CI | 60 s to 71 s |
| Whole `.ci/run`, clean clone, empty HOME, 8 cores, with the sequencer, start, model, sweep and flow benches, 200 us offset runs | 33 min 32 s wall, 164 min CPU |
| Whole `.ci/run`, the same, with the shorter runs (137233a) | 28 min 35 s wall, 148 min CPU |
| Whole `.ci/run`, the same code with the documents added (0ec6df7) | 24 min 10 s wall, 132 min CPU |

In that last run the benches took, summed over their runs (wall time of each run, so about their
CPU time, except start and flow, which run two processes): offset 87 min, spin 12 min, model
8 min, start 8 min wall, loops 6 min, flow 3 min, sweep 2 min, the rest under 2 min. The faults
took 188 s and the drawn core's configuration about 4 min after the channel's.

The offset, spin and model benches' transients set a maximum step of 50 ns. The spin bench had
20 ns for its settling figures. At 50 ns its settling error, settling time and gap figures moved by
less than 10 % against the 20 ns figures at every corner, so it runs at 50 ns. The last CI run
left 1.5 to 6 minutes of the 30-minute budget on 8 cores, and its 132 to 148 minutes of CPU
time keep under the 160 minutes that a 2-core machine can run inside CI's 120 minutes.
