Ladvane spinning channel with full-scale field of both signs in both ranges

.include bench/include/channel.inc
.include bench/include/spin_controls.inc

.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vservo c_servo_en 0 {vdd}
vwide c_wide 0 {vdd}

* full scale from 1 us, the other sign from inside the gap at 200 us
vbz bz 0 PWL(0 0 1u 25m 200.04u 25m 200.06u -25m)

.control
set num_threads=1
save outp outn vdd t1 t2 t3 t4 xdut.xcore.aop xdut.xcore.aon i(vsupply) i(vref_sense) i(vref_other)

* each range starts from its own operating point at zero field, and its first cycle is discarded
tran 5n 300u 100u 20n
let vd = v(outp) - v(outn)
let isc = abs(i(vref_sense) - i(vref_other)) / 2
wrdata spin_r25.dat vd v(xdut.xcore.aop) v(xdut.xcore.aon) v(t1) v(t2) v(t3) v(t4) v(vdd) i(vsupply) isc

alter vwide dc = 0
alter @vbz[pwl] = [ 0 0 1u 5m 200.04u 5m 200.06u -5m ]
tran 5n 300u 100u 20n
let vd = v(outp) - v(outn)
let isc = abs(i(vref_sense) - i(vref_other)) / 2
wrdata spin_r5.dat vd v(xdut.xcore.aop) v(xdut.xcore.aon) v(t1) v(t2) v(t3) v(t4) v(vdd) i(vsupply) isc
.endc

.end
