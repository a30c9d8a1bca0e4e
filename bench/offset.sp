Ladvane residual offset at zero field with +10 mT and -10 mT raw offset, both ranges in one run

.include bench/include/channel.inc
.include bench/include/spin_controls.inc

.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vbz bz 0 0
vservo c_servo_en 0 {vdd}
vwide c_wide 0 {vdd}

* 1 in a mismatch sample, which takes only the -10 mT runs, the worse sign at tt
vsample sample 0 {MC_MM_SWITCH}

.control
set num_threads=1
save outp outn xdut.xcore.aop xdut.xcore.aon i(vref_sense) i(vref_other) sample

op
let sampled = v(sample)
set corner_run = 1
if sampled > 0.5
  set corner_run = 0
end

* each range and sign starts from its own operating point, and its first cycle is discarded
if $corner_run = 1
  tran 5n 200u 100u 50n
  let vd = v(outp) - v(outn)
  let isc = abs(i(vref_sense) - i(vref_other)) / 2
  wrdata offset_r25.dat vd v(xdut.xcore.aop) v(xdut.xcore.aon) isc
end

altermod quad offset_mt=-10
tran 5n 200u 100u 50n
let vd = v(outp) - v(outn)
let isc = abs(i(vref_sense) - i(vref_other)) / 2
wrdata offset_r25_neg.dat vd v(xdut.xcore.aop) v(xdut.xcore.aon) isc

alter vwide dc = 0
tran 5n 200u 100u 50n
let vd = v(outp) - v(outn)
let isc = abs(i(vref_sense) - i(vref_other)) / 2
wrdata offset_r5_neg.dat vd v(xdut.xcore.aop) v(xdut.xcore.aon) isc

if $corner_run = 1
  altermod quad offset_mt=10
  tran 5n 200u 100u 50n
  let vd = v(outp) - v(outn)
  let isc = abs(i(vref_sense) - i(vref_other)) / 2
  wrdata offset_r5.dat vd v(xdut.xcore.aop) v(xdut.xcore.aon) isc
end
.endc

.end
