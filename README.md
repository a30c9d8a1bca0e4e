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

The figures below come from the `.ci/run` of this tree on a clean clone (`signoff run` of
signoff/ladvane.toml and signoff/readout_core.toml, 14 min 43 s wall on 8 cores). The channel's
verdict is SIGNOFF OPEN: the failing rows are those of parts not built yet, and they and those
parts are listed in `signoff/pending`, so CI passes, and nothing of the channel is signed off
until they are done. In the channel benches
the drawn leaves (preamp, spin_matrix, rfb) are their extracted netlists: Magic's capacitance-only extraction with each device's parallel fingers
joined by scripts/merge_fingers.py. The bias generator, both bias amplifiers, gap_hold and the
offset servo are xschem schematics with estimated wire loads and junction areas. Each value is
the worst over tt, slow_cold and fast_hot, or the 3-sigma of 30 fixed-seed mismatch samples at
tt where the row says so. Noise is a .noise estimate of one static phase, because ngspice has no
periodic noise analysis.

| Figure | Limit | Worst value | At | Views |
|---|---|---|---|---|
| Residual offset, 25 mT range, +/-10 mT raw offset | at most 10 uT | 0.054 uT | fast_hot | extracted core |
| Residual offset, 5 mT range, +/-10 mT raw offset | at most 10 uT | 0.10 uT | tt | extracted core |
| Residual offset 3-sigma, 25 mT range, 30 samples at -10 mT | at most 30 uT | 19.9 uT | tt | extracted core |
| Residual offset 3-sigma, 5 mT range, 30 samples at -10 mT | at most 30 uT | 19.9 uT | tt | extracted core |
| DC input impedance, 5 mT range, servo off | at most 5 ohm | 0.55 ohm | slow_cold | extracted core |
| Settling error 12.5 us after a phase change, 25 mT range | at most 0.1 % | 0.0037 % | fast_hot | extracted core |
| Settling error 12.5 us after a phase change, 5 mT range | at most 0.1 % | 0.019 % | fast_hot | extracted core |
| Phase margin, high-side bias amplifier | at least 55 deg | 76.7 deg | fast_hot | extracted core |
| Phase margin, low-side bias amplifier | at least 55 deg | 81.3 deg | tt | extracted core |
| Phase margin, pre-amplifier, worse range | at least 55 deg | 75.4 deg | fast_hot | extracted core |
| Phase margin, pre-amplifier loop of the core alone | at least 55 deg | 76.9 deg | fast_hot | signoff's extraction |
| Phase margin, output common-mode loop | at least 55 deg | 83.6 deg | slow_cold | extracted core |
| Phase margin, offset servo loop | at least 55 deg | 90.0 deg | fast_hot | extracted core |
| Bias start-up from the supply crossing 1.62 V, 10 us and 1 ms ramps | at most 20 us | 0.72 us | fast_hot | schematic |
| Noise floor in the chopped band (.noise estimate) | at most 200 nT/rtHz (stretch 100) | 79.8 nT/rtHz | tt | extracted core |
| Supply power with the plate | at most 15 mW | 7.78 mW | tt | extracted core |
| Transimpedance error against 2 x Rfb x Isc, worse range | at most 3 % | 0.17 % | tt | extracted core |
| Transimpedance error at every corner | at most 25 % | 10.7 % | slow_cold | extracted core |

The project adds rows for cases of the design reviews that the locked table does not name:

| Figure | Limit | Worst value | At |
|---|---|---|---|
| Gate-side switch at 0.8 V | at most 300 ohm (100 ohm at tt) | 272 ohm (50 ohm at tt) | slow_cold |
| Feedback-side switch at 0.8 V | at most 150 ohm | 134 ohm | slow_cold |
| Range switch near 0.8 V | at most 500 ohm | 314 ohm | slow_cold |
| Amplifier outputs at full scale, valid windows | 0.3 V to 1.3 V | 0.562 V to 1.030 V | slow_cold |
| Bias-terminal reacquisition 2 us after a phase change (static Kelvin error 0.33 mV beside it) | at most 1 mV | 0.024 mV | slow_cold |
| Offset-servo loop crossover, 5 mT range | at most 5 Hz | 2.6 Hz | fast_hot |
| Offset-servo span, smaller direction | at least 7.8 uA | 12.9 uA | slow_cold |
| Offset-servo device margin Vds - Vdsat | at least 50 mV | 111 mV | fast_hot |
| 0.1 % settling time, 5 mT range | at most 9 us | 4.6 us | slow_cold |
| 0.1 % settling time, 25 mT range | at most 9 us | 1.1 us | slow_cold |
| Plate terminals through every gap | 0.25 V to 1.35 V | 0.292 V to 1.302 V | slow_cold, fast_hot |

The drawn core (`signoff run signoff/readout_core.toml`) passes DRC in KLayout and Magic with
zero errors, matches LVS for all three leaves, and its planted layout fault (a feedback unit
wired into the other chain) fails LVS. Areas: preamp 102,827 um2, spin_matrix 2,876 um2, rfb
8,369 um2. A picture of the three leaves is in doc/drawn_core.png (`make png`).

Crossed corners (fast and hot at 1.62 V, slow and hot, slow and cold with low passives, fast and
cold at 1.98 V, and the skewed processes at 1.62 V) run outside CI with `make crossings`; the
results are in doc/design_notes.md.

Not built yet: the sequencer and its flow, the real-number model and its agreement row, the
field sweep with the nonlinearity row, and the datasheet.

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
