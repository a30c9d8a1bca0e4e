Ladvane model bench: transistor channel output per mT at full scale, one range

* model_bench.py sets wide (1 for the 25 mT range) and full_scale (T)
.include bench/include/channel.inc
.include bench/include/sequencer.inc

.param preset=1
.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vreset c_reset 0 {vdd}
vwide_req c_wide_req 0 {wide*vdd}

* full scale from 1 us; the residual offset, under 0.1 uT at every corner, is left in the gain
vbz bz 0 PWL(0 0 1u {full_scale})

.control
set num_threads=1
save outp outn i(vref_sense) i(vref_other)

* the run starts from its own operating point in phase 4 at zero field and measures the cycle
* from 5 us
tran 5n 105u 4.9u 50n
let vd = v(outp) - v(outn)
let isc = abs(i(vref_sense) - i(vref_other)) / 2
wrdata run.dat vd isc
.endc

.end
