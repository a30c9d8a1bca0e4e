Ladvane model parameters: input-referred noise floor in the chopped band, both ranges

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../include/channel.inc
.include ../include/static_controls.inc

.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
* the field source is the noise input: 1 V per tesla, so inoise reads in T/rtHz
vbz bz 0 0 ac 1
vwide c_wide 0 {vdd}
vservo c_servo_en 0 {vdd}

.control
set num_threads=1
set numdgt=12

* each run leaves a spectrum plot and a totals plot: noise1 for wide 1, noise3 for wide 0
noise v(outp,outn) vbz lin 3 19k 21k 1
alter vwide dc = 0
noise v(outp,outn) vbz lin 3 19k 21k 1
let floor_1 = noise1.inoise_spectrum[1]
let floor_0 = noise3.inoise_spectrum[1]
print floor_1 floor_0
.endc

.end
