* Host side of every channel bench: supply, references, control source resistance, next stage.
* The deck supplies vdd and the control nets c_*.

* SUPPLY
vsupply vdd 0 {vdd}

* HOST REFERENCES
vrefh_src vrefh_h 0 1.3
vrefl_src vrefl_h 0 0.3
vcm_src vcm_h 0 0.8
rrefh vrefh_h vrefh 1k
rrefl vrefl_h vrefl 1k
rcm vcm_h vcm 1k

* CONTROLS THROUGH A SOURCE RESISTANCE
rhi1 c_hi1 hi1 500
rhi2 c_hi2 hi2 500
rhi3 c_hi3 hi3 500
rhi4 c_hi4 hi4 500
rlo1 c_lo1 lo1 500
rlo2 c_lo2 lo2 500
rlo3 c_lo3 lo3 500
rlo4 c_lo4 lo4 500
rrp1 c_rp1 rp1 500
rrp2 c_rp2 rp2 500
rrp3 c_rp3 rp3 500
rrp4 c_rp4 rp4 500
rrn1 c_rn1 rn1 500
rrn2 c_rn2 rn2 500
rrn3 c_rn3 rn3 500
rrn4 c_rn4 rn4 500
rchop c_chop chop 500
rwide c_wide wide 500
rservo c_servo_en servo_en 500
rservo_fast c_servo_fast servo_fast 500

* NEXT STAGE: 200 kohm and 1 pF a side to 0.8 V
vload load 0 0.8
rloadp outp load 200k
rloadn outn load 200k
cloadp outp 0 1p
cloadn outn 0 1p
