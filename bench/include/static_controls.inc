* Static phase 1 (hi t1, lo t3, read t2 and t4, chop 0) for .op, .ac and .noise benches.
* The deck supplies c_wide and c_servo_en.

vhi1 c_hi1 0 {vdd}
vlo3 c_lo3 0 {vdd}
vrp2 c_rp2 0 {vdd}
vrn4 c_rn4 0 {vdd}
vhi2 c_hi2 0 0
vhi3 c_hi3 0 0
vhi4 c_hi4 0 0
vlo1 c_lo1 0 0
vlo2 c_lo2 0 0
vlo4 c_lo4 0 0
vrp1 c_rp1 0 0
vrp3 c_rp3 0 0
vrp4 c_rp4 0 0
vrn1 c_rn1 0 0
vrn2 c_rn2 0 0
vrn3 c_rn3 0 0
vchop c_chop 0 0
vservo_fast c_servo_fast 0 0
