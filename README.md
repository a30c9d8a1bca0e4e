# Ladvane

Ladvane is a SKY130 readout macro for a quad of n-well Hall plates. The plates are biased with a
fixed voltage (1.3 V and 0.3 V on the bias terminals) and their short-circuit Hall current is read
by a chopped, fully differential transimpedance pre-amplifier whose summing nodes hold the two
other terminals at 0.8 V. Every plate terminal therefore sits at a fixed potential, which
suppresses the JFET-effect offset that current biasing leaves. The bias amplifiers and the
pre-amplifier close their loops around the switches (Kelvin sensing), the plate is spun through
four phases of 25 us, and the output chopper demodulates the Hall signal. Two ranges, 25 mT and
5 mT, are selected by the feedback resistance (25k or 125k a side). The macro runs from 1.62 V to
1.98 V over -40 C to 105 C. A SystemVerilog sequencer at 10 MHz makes every switch control with a
one-clock break-before-make gap, moves the chopper in the middle of that gap, marks the valid half
of each phase, and runs the offset servo's fast acquisition after reset and after a range change.
doc/datasheet.md describes the macro for its users.

```
            vrefh 1.3 V                                  vcm 0.8 V
                |                                            |
 bias_gen --> bias_amp_hi --t[k]--+          +--> preamp --chop--> outp, outn
    |                             |          |      ^    |
    +-------> bias_amp_lo --t[k]-+|          |      |    | aop, aon
                 |               ||          |   inp, inn +--> offset_servo --+
             vrefl 0.3 V       hall_quad     |                                 | into fbp, fbn
                               t1..t4 <---> spin_matrix <--- fbp, fbn <--- rfb (25k or 125k a side)
```

## Results

The figures below come from the `.ci/run` of commit 137233a on a clean clone with an empty HOME
(`signoff run` of signoff/ladvane.toml and signoff/readout_core.toml, 28 min 35 s wall and
148 min CPU on 8 cores). Both configurations end SIGNOFF PASS. The `.ci/run` of 0ec6df7, which
changed only documents and plots, gave the same figures in 24 min 10 s wall and 132 min CPU. In the channel benches the drawn
leaves (preamp, spin_matrix, rfb) are their extracted netlists: Magic's capacitance-only
extraction with each device's parallel fingers joined by scripts/merge_fingers.py. The bias
generator, both bias amplifiers, gap_hold and the offset servo are xschem schematics with
estimated wire loads and junction areas. The plate has contact resistances of 1.5, 0.75, 2.25
and 0.75 ohm at t1 to t4. The sequencer runs as RTL in Icarus, co-simulated under d_cosim in
the offset, spin, start and model benches. Each value is the worst over tt,
slow_cold and fast_hot, or the 3-sigma of 30 fixed-seed mismatch samples at tt where the row
says so. Noise is a .noise estimate of one static phase, because ngspice has no periodic noise
analysis.

| Figure | Limit | Worst value | At | Views |
|---|---|---|---|---|
| Residual offset, 25 mT range, +/-10 mT raw offset | at most 10 uT | 0.047 uT | fast_hot | extracted core |
| Residual offset, 5 mT range, +/-10 mT raw offset | at most 10 uT | 0.051 uT | fast_hot | extracted core |
| Residual offset 3-sigma, 25 mT range, 30 samples at -10 mT | at most 30 uT | 19.8 uT | tt | extracted core |
| Residual offset 3-sigma, 5 mT range, 30 samples at -10 mT | at most 30 uT | 19.8 uT | tt | extracted core |
| DC input impedance, 5 mT range, servo off | at most 5 ohm | 0.55 ohm | slow_cold | extracted core |
| Settling error 12.5 us after a phase change, 25 mT range | at most 0.1 % | 0.0039 % | fast_hot | extracted core |
| Settling error 12.5 us after a phase change, 5 mT range | at most 0.1 % | 0.020 % | fast_hot | extracted core |
| Phase margin, high-side bias amplifier | at least 55 deg | 76.7 deg | fast_hot | extracted core |
| Phase margin, low-side bias amplifier | at least 55 deg | 81.4 deg | tt | extracted core |
| Phase margin, pre-amplifier, worse range | at least 55 deg | 75.4 deg | fast_hot | extracted core |
| Phase margin, pre-amplifier loop of the core alone | at least 55 deg | 76.9 deg | fast_hot | signoff's extraction |
| Phase margin, output common-mode loop | at least 55 deg | 83.6 deg | slow_cold | extracted core |
| Phase margin, offset servo loop | at least 55 deg | 90.0 deg | fast_hot | extracted core |
| Bias start-up from the supply crossing 1.62 V, 10 us and 1 ms ramps | at most 20 us | 0.72 us | fast_hot | schematic |
| Noise floor in the chopped band (.noise estimate) | at most 200 nT/rtHz (stretch 100) | 79.8 nT/rtHz | tt | extracted core |
| Supply power with the plate | at most 15 mW | 7.78 mW | tt | extracted core |
| Transimpedance error against 2 x Rfb x Isc, worse range | at most 3 % | 0.17 % | tt | extracted core |
| Transimpedance error at every corner | at most 25 % | 10.7 % | slow_cold | extracted core |
| Real-number model against the transistors, output per mT, worse range | at most 2 % | 0.41 % | slow_cold | model and extracted core |
| Nonlinearity over +/-25 mT (stretch), short sweep | at most 0.1 % | 0.036 % | tt | model |
| Sequencer testbench failures | 0 | 0 | Icarus | RTL |
| Sequencer outputs x or z after reset | 0 | 0 | Icarus | RTL |
| Sequencer setup slack, slow and fast corners, 5 % derate | at least 0 | 45.7 ns | ss 100 C 1.60 V | routed |
| Sequencer hold slack, slow and fast corners, 5 % derate | at least 0 | 0.097 ns | ff -40 C 1.95 V | routed |
| Sequencer detailed-route violations | 0 | 0 | | routed |

The project adds rows for cases of the design reviews that the locked table does not name:

| Figure | Limit | Worst value | At |
|---|---|---|---|
| Gate-side switch at 0.8 V | at most 300 ohm (100 ohm at tt) | 272 ohm (50 ohm at tt) | slow_cold |
| Feedback-side switch at 0.8 V | at most 150 ohm | 134 ohm | slow_cold |
| Range switch near 0.8 V | at most 500 ohm | 314 ohm | slow_cold |
| Amplifier outputs at full scale, valid windows | 0.3 V to 1.3 V | 0.562 V to 1.030 V | slow_cold |
| Bias-terminal reacquisition 2 us after a phase change (static Kelvin error 0.33 mV beside it) | at most 1 mV | 0.0026 mV | fast_hot |
| Offset-servo loop crossover, 5 mT range | at most 5 Hz | 2.7 Hz | fast_hot |
| Offset-servo span, smaller direction | at least 7.8 uA | 12.9 uA | slow_cold |
| Offset-servo device margin Vds - Vdsat | at least 50 mV | 111 mV | fast_hot |
| 0.1 % settling time, 5 mT range | at most 9 us | 4.6 us | slow_cold |
| 0.1 % settling time, 25 mT range | at most 9 us | 1.1 us | slow_cold |
| Plate terminals through every gap | 0.25 V to 1.35 V | 0.300 V to 1.319 V | fast_hot, slow_cold |
| First valid window after reset, full scale, 3-sigma amplifier offset, both ranges | at most 2000 us | 712.8 us | slow_cold |
| Residual offset of the first two valid cycles after reset, same start | at most 30 uT | 14.9 uT | slow_cold |
| The model's own transimpedance error, worse range | at most 3 % | 0.19 % | tt |

The hold slack is the worst over both library corners, reported by the flow's own timing after
routing. The model bench takes its parameters from block simulations at each corner: the model
gives 7.885 and 39.33 mV/mT at tt against the transistors' 7.893 and 39.36 mV/mT. The full field
sweep (`make sweep`, 5 raw offsets by 21 fields, 4 cycles a point, with the tt parameters of the
same CI run) gives a nonlinearity of 0.054 % and residual offsets within 2 uT at every raw offset;
the model's seeded noise sets both.

The start bench shows one start from reset without a preset servo state at slow_cold in both
ranges, with full-scale field through acquisition and a 3-sigma amplifier offset of 0.3 mV: both
outputs are inside 0.3 V to 1.3 V from the second cycle on. The residual offset of the first
valid cycles (14.9 uT) scales with the amplifier offset, as in the mismatch samples: 1 mV gave
49.2 uT and 49.8 uT in an earlier run of the same bench.

The drawn core (`signoff run signoff/readout_core.toml`) passes DRC in KLayout and Magic with
zero errors, matches LVS for all three leaves, and its planted layout fault (a feedback unit
wired into the other chain) fails LVS. Areas: preamp 102,827 um2, spin_matrix 2,876 um2, rfb
8,369 um2. A picture of the three leaves is in doc/drawn_core.png (`make png`).

Four faults are planted, each a patch applied to a copy: the start-up device of the bias
generator tied off (caught by bias_startup), a feedback unit left out of one side of rfb
(caught by the model's own transimpedance row), the sequencer's deadband removed (caught by the
sequencer testbench) and a feedback unit wired into the other chain (caught by LVS).

Crossed corners (fast and hot at 1.62 V, slow and hot, slow and cold with low passives, fast and
cold at 1.98 V, and the skewed processes at 1.62 V) run outside CI with `make crossings`; the
results are in doc/design_notes.md.

## Use

    make            # netlists, plate model, layouts and their extractions, the channel at tt
    make test       # pytest, then `signoff run` on every configuration in signoff/, then the open items
    make layout     # runs the Magic scripts in layout/ into build/layout
    make crossings  # the short benches at the crossed corners of crossings/, outside CI
    make sweep      # the full field sweep through the plate and the real-number model, outside CI
    make png        # doc/drawn_core.png from the drawn leaves (needs the klayout module of $PYTHON_EXE)
    make plots      # the datasheet's plots from a whole signoff run and `make sweep` (needs matplotlib)

`.ci/run` installs the Python packages (numpy, scipy, pytest) and runs `make test`. It needs the
tools of the chip machine image on the path: ngspice, xschem, openvaf, magic, iverilog, yosys,
openroad with the OpenROAD flow in $FLOW_HOME, and `signoff`. matplotlib is needed only by
`make plots`, which CI does not run.

`signoff` is the sign-off tool this project needs. It simulates the benches at the corners and
mismatch samples of the locked specification table (signoff/ladvane.limits.toml) and judges each
figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is listed in `signoff/pending`, which also lists every part of the specification that is not built
yet.

## Contents

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: bias_gen, bias_amp_hi, bias_amp_lo, gap_hold, spin_matrix, rfb, preamp, offset_servo |
| layout/ | Magic Tcl scripts of the drawn leaves: preamp, spin_matrix, rfb |
| spice/ | readout_core.spice and ladvane.spice, the levels above the leaves |
| rtl/ | seq.sv, the spin-and-chop sequencer |
| flow/ | the OpenROAD flow of the sequencer: configuration, constraints and the script that runs it |
| model/ | hall_quad.va, the Verilog-A bench model of the plate quad (OpenVAF), and ladvane_model.sv, the real-number model of the channel |
| bench/ | ngspice testbenches, the co-simulation wrapper of the sequencer (bench/include), and the Icarus testbenches of the sequencer, the model and the sweep |
| crossings/ | the configuration of the crossed corners, run outside CI |
| scripts/ | the co-simulated channel runs, demodulation of spin cycles, the start from reset, the model bench, the field sweep, the noise-contributor report, the margin probes, the finger merge of extracted netlists, the layout picture and the datasheet plots |
| signoff/ | the sign-off configurations of the channel and the drawn core, the locked tables and the open items |
| tests/ | pytest tests of the plate model and the scripts, their inputs, and the planted faults |
| doc/ | datasheet, design notes, design review and plots |
