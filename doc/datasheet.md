# Ladvane datasheet

Ladvane reads a quad of n-well Hall plates on SKY130. It biases the plates with fixed voltages
(1.3 V and 0.3 V on two opposite terminals) and reads their short-circuit Hall current with a
chopped transimpedance pre-amplifier, whose summing nodes hold the other two terminals at 0.8 V.
Every plate terminal therefore sits at a fixed potential, which suppresses the JFET-effect offset
that current biasing leaves. The bias amplifiers and the pre-amplifier close their loops around
the switches, so switch resistance enters neither the bias voltages nor the virtual ground. The
plate is spun through four phases of 25 us, the output chopper demodulates the Hall signal, and
an offset servo carries the plate's and the amplifier's offsets. A sequencer at 10 MHz makes every
switch control and marks the valid half of each phase.

The output is differential, 2 x Rfb times the Hall current: 7.9 mV/mT in the 25 mT range
(Rfb = 25 kohm a side) and 39.5 mV/mT in the 5 mT range (125 kohm a side), with the plates of the
specification (158 nA/mT at 27 C).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | analog supply and ground, also the plate substrate |
| t1, t2, t3, t4 | inout | 0.3 V to 1.3 V | plate terminals, each joining one contact of every plate |
| vrefh, vrefl | input | 1.3 V, 0.3 V | bias references |
| vcm | input | 0.8 V | common-mode reference, also the level that holds the plate in every gap |
| outp, outn | output | 0.8 V common mode | demodulated differential output, for a 200 kohm load a side |
| clk | input | 1.8 V logic, 10 MHz | sequencer clock |
| rst_n | input | 1.8 V logic | reset, active low, asserted asynchronously |
| wide_req | input | 1.8 V logic | range request: 1 for 25 mT, 0 for 5 mT, taken at the next cycle |
| valid | output | 1.8 V logic | high while outp - outn is valid |

The sequencer drives the channel's control inputs (hi1 to hi4, lo1 to lo4, rp1 to rp4, rn1 to rn4,
chop, wide, servo_en and servo_fast), which are active high, all low being the gap.

## Operating conditions

| Item | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 105 C |
| Plates | four parallel octagonal n-well plates, 1320 ohm between opposing terminals, 39.4 uA/V/T, raw offset up to 10 mT; contact resistances 1.5, 0.75, 2.25 and 0.75 ohm at t1 to t4 in every offset figure; the residual offset under mismatch grows with their spread |
| Load | 200 kohm and 1 pF a side to 0.8 V |
| References | vrefh, vrefl and vcm from sources of 1 kohm or less. vcm takes a few pC of the plate's charge in every gap |
| Supply decoupling | the supply current falls by the plate's share (about 3.7 mA at tt) for each 100 ns gap |

## Timing

A cycle is four phases of 250 clocks (25 us). The first clock of each phase is the gap, in which
every select is low and the plate is held at vcm. The chopper changes state in the middle of the
gap, 50 ns from the select edges on either side.

| Phase | Bias 1.3 V | Bias 0.3 V | Read + | Read - | chop |
|---|---|---|---|---|---|
| 1 | t1 | t3 | t2 | t4 | 0 |
| 2 | t2 | t4 | t3 | t1 | 1 |
| 3 | t3 | t1 | t4 | t2 | 0 |
| 4 | t4 | t2 | t1 | t3 | 1 |

With chop 1 the read + terminal goes to the pre-amplifier's inverting side, so the sequencer
selects rp1 and rn3 in phase 2 and rp3 and rn1 in phase 4.

The output is valid from 12.5 us to 25 us of each phase, and valid is high exactly then (counts 125
to 249). The mean of outp - outn over the four valid windows of a cycle is the field reading. A
later converter should integrate only inside the window, because the output chopper's charge
injection is not settled outside it.

### Start from reset

While rst_n is low every select is low and the offset servo's current is held at zero. After
release the sequencer runs the servo in its fast acquisition mode for six whole cycles, returns
it to the slow mode, discards one cycle, and raises valid in the window of the next. The first
valid window starts 712.8 us after reset release, well inside the specification's 2 ms. A
range request restarts the same sequence at the next cycle boundary, so the first valid window
comes 712.5 us after that boundary.

Leaving the fast mode steps the servo current by about 0.35 uA. The step is steady at the
amplifier, so the chopper removes it from the reading, and the slow servo loop (crossover under
5 Hz) takes it out over seconds. Until then it costs output swing only.

## Performance

Every figure below comes from the `.ci/run` of commit 137233a on a clean clone (the sign-off run
of the channel), except the full sweep, which `make sweep` made with the typical-corner model
parameters of that run. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors
and capacitors high) and fast_hot (ff, 1.98 V, 105 C, low). "Extracted core" means the drawn
pre-amplifier, spin matrix and feedback resistors as extracted (capacitance only), with the bias
blocks and the offset servo as schematics. Noise is a .noise estimate of one static phase,
because ngspice has no periodic noise analysis of the clocked channel.

| Parameter | Condition | Value | Limit | Corner | View |
|---|---|---|---|---|---|
| Output per mT, 25 mT range | full scale, both signs | 7.893 mV/mT | | tt | extracted core |
| Output per mT, 5 mT range | full scale, both signs | 39.36 mV/mT | | tt | extracted core |
| Transimpedance error against 2 x Rfb x Isc | worse range | 0.17 % | 3 % | tt | extracted core |
| Transimpedance error | worse range, worst corner | 10.7 % | 25 % | slow_cold | extracted core |
| Residual offset | 10 mT raw offset, zero field, 25 mT range | 0.047 uT | 10 uT | fast_hot | extracted core |
| Residual offset | 10 mT raw offset, zero field, 5 mT range | 0.051 uT | 10 uT | fast_hot | extracted core |
| Residual offset, 3-sigma | 30 mismatch samples, -10 mT raw offset, worse range | 19.8 uT | 30 uT | tt | extracted core |
| Noise floor in the chopped band | worse range, .noise estimate | 79.8 nT/rtHz | 200 nT/rtHz | tt | extracted core |
| Supply power | plate included | 7.78 mW | 15 mW | tt | extracted core |
| Input impedance at the summing nodes | 5 mT range, servo off | 0.55 ohm | 5 ohm | slow_cold | extracted core |
| Settling error 12.5 us after a phase change | 5 mT range | 0.020 % | 0.1 % | fast_hot | extracted core |
| Settling to 0.1 % | 5 mT range | 4.6 us | | slow_cold | extracted core |
| Phase margin, worst loop | pre-amplifier, 25 mT range | 75.4 deg | 55 deg | fast_hot | extracted core |
| Bias start-up | from the supply crossing 1.62 V | 0.72 us | 20 us | fast_hot | schematic |
| Amplifier outputs in the valid windows | full scale, both ranges | 0.562 V to 1.030 V | 0.3 V to 1.3 V | slow_cold | extracted core |
| Plate terminals through every gap | | 0.300 V to 1.319 V | 0.25 V to 1.35 V | fast_hot, slow_cold | extracted core |
| First valid window after reset | full scale, 0.3 mV amplifier offset | 712.8 us | 2 ms | slow_cold | extracted core, RTL |
| Residual offset of the first two valid cycles | the same start, zero field | 14.9 uT | | slow_cold | extracted core, RTL |
| Model against the transistors, output per mT | worse range | 0.41 % | 2 % | slow_cold | model, extracted core |
| Nonlinearity over +/-25 mT | full sweep, 25 mT range | 0.054 % | 0.1 % (stretch) | tt | model |
| Residual offset against raw offset | full sweep, -10 mT to +10 mT | -1.9 uT to 1.6 uT | | tt | model |
| Sequencer timing slack, setup and hold | slow and fast corners, 5 % derate | 45.7 ns, 0.097 ns | 0 | library corners | routed |

The start figures come from a single start in each range. The model's residual offsets in the
sweep are set by its seeded noise, about 7 uT rms a cycle.

## Plots

![Output against field](output_vs_field.png)

![Offset against raw offset](offset_vs_raw_offset.png)

![One spin cycle at slow_cold](spin_cycle_slow_cold.png)

![Noise contributors](noise_contributors.png)

![The drawn leaves](drawn_core.png)
