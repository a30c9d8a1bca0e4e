Ladvane spinning channel with full-scale field of both signs, one range

* channel_run.py sets wide (1 for the 25 mT range) and full_scale (T)
.include bench/include/channel.inc
.include bench/include/sequencer.inc

.param preset=1
.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vreset c_reset 0 {vdd}
vwide_req c_wide_req 0 {wide*vdd}

* full scale from 1 us, the other sign from inside the gap at 105 us
vbz bz 0 PWL(0 0 1u {full_scale} 105.04u {full_scale} 105.06u {-full_scale})

.control
set num_threads=1
save outp outn vdd t1 t2 t3 t4 xdut.xcore.aop xdut.xcore.aon i(vsupply) i(vref_sense) i(vref_other)

* the run starts from its own operating point in phase 4 at zero field and measures the cycles
* from 5 us
tran 5n 205u 4.9u 50n
let vd = v(outp) - v(outn)
let isc = abs(i(vref_sense) - i(vref_other)) / 2
wrdata run.dat vd v(xdut.xcore.aop) v(xdut.xcore.aon) v(t1) v(t2) v(t3) v(t4) v(vdd) i(vsupply) isc
.endc

.end
