Ladvane DC input impedance at the summing nodes, 5 mT range, offset servo off

.include bench/include/channel.inc
.include bench/include/static_controls.inc

.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vbz bz 0 0
vwide c_wide 0 0
vservo c_servo_en 0 0

* differential test current out of t4 and into t2, the readout terminals of phase 1
iinj t4 t2 0

.control
set num_threads=1
op
let vd0 = v(t2) - v(t4)
set vd0 = "$&vd0"
alter iinj dc = 1u
op
let vd1 = v(t2) - v(t4)
let zin = abs(vd1 - $vd0) / 1e-6
echo "zin_ohm = $&zin"
.endc

.end
