Ladvane residual offset at zero field, one range and one sign of the raw offset

* channel_run.py sets wide (1 for the 25 mT range) and raw_offset_mt
.include bench/include/channel.inc
.include bench/include/sequencer.inc

.param preset=1
.model quad hall_quad offset_mt={raw_offset_mt} rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vbz bz 0 0
vreset c_reset 0 {vdd}
vwide_req c_wide_req 0 {wide*vdd}

.control
set num_threads=1
save outp outn xdut.xcore.aop xdut.xcore.aon i(vref_sense) i(vref_other)

* the run starts from its own operating point in phase 4 and measures the cycle from 5 us
tran 5n 105u 4.9u 50n
let vd = v(outp) - v(outn)
let isc = abs(i(vref_sense) - i(vref_other)) / 2
wrdata run.dat vd v(xdut.xcore.aop) v(xdut.xcore.aon) isc
.endc

.end
