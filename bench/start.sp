Ladvane start from reset without a preset servo state, full-scale field, one range

* channel_run.py sets wide (1 for the 25 mT range), full_scale (T), vos (V) and input_device
.include bench/include/channel.inc
.include bench/include/sequencer.inc

.param preset=0
.model quad hall_quad offset_mt=-10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vwide_req c_wide_req 0 {wide*vdd}

* Reset ends at 0.9 us, so cycle n starts at 1.2 us + (n - 1) x 100 us. fast_cycles must equal
* FAST_CYCLES of rtl/seq.sv: start.py fails unless the field is at full scale up to the discarded
* cycle and zero in the two measured cycles.
.param fast_cycles=6
.csparam cycles={fast_cycles}
.csparam offset_v={vos}
vreset c_reset 0 pwl(0 0 0.9u 0 0.905u {vdd})

* full scale through acquisition, zero from the gap that starts the discarded cycle
.param zero={1.2u + fast_cycles * 100u + 40n}
vbz bz 0 pwl(0 {full_scale} {zero} {full_scale} {zero + 20n} 0)

.control
set num_threads=1
save outp outn xdut.xcore.aop xdut.xcore.aon valid c_hi1 c_reset bz i(vref_sense) i(vref_other)

* the amplifier's input offset as a threshold shift of one input device
let shifted = @m.xdut.xcore.xamp.{$input_device}.msky130_fd_pr__nfet_01v8_lvt[delvto] + offset_v
alter @m.xdut.xcore.xamp.{$input_device}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted

let stop = 1.2u + (cycles + 3) * 100u + 1u
tran 5n $&stop 0 50n
let vd = v(outp) - v(outn)
let isc = abs(i(vref_sense) - i(vref_other)) / 2
wrdata run.dat vd v(xdut.xcore.aop) v(xdut.xcore.aon) v(valid) v(c_hi1) v(c_reset) v(bz) isc
.endc

.end
