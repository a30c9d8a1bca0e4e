Ladvane device margins Vds - Vdsat at the static operating point of phase 1, 5 mT range

.include bench/include/channel.inc
.include bench/include/static_controls.inc

.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vbz bz 0 0
vwide c_wide 0 0
vservo c_servo_en 0 {vdd}

* the probes and the control block are generated from the netlists by make
.include build/margins/probes.inc

.end
