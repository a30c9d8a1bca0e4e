* Channel fixture: host side, plate, macro and a reference plate.
* The deck supplies vdd, the field bz (1 V per tesla), the control nets c_* and the .model card quad.

.include ../../spice/ladvane.spice

.include host.inc

* PLATE AND MACRO
nplate t1 t2 t3 t4 0 bz quad
xdut vdd 0 t1 t2 t3 t4 vrefh vrefl vcm
+ hi1 hi2 hi3 hi4 lo1 lo2 lo3 lo4 rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4
+ chop wide servo_en servo_fast outp outn ladvane

* Hint the virtual ground and the amplifier outputs at 0.8 V. Without it the operating point at
* slow_cold fails gmin and source stepping, and ngspice's transient fallback leaves the offset
* servo far from balance.
.nodeset v(xdut.xcore.aop)=0.8 v(xdut.xcore.aon)=0.8 v(xdut.xcore.fbp)=0.8 v(xdut.xcore.fbn)=0.8
+ v(xdut.xcore.inp)=0.8 v(xdut.xcore.inn)=0.8

* IDEALLY BIASED REFERENCE PLATE: the Hall current at 1 mT is half the difference of i(vref_sense) and
* i(vref_other), because depletion also draws an equal common-mode current into both
.model quad_ref hall_quad offset_mt=0
nref r1 r2 r3 r4 0 bz_ref quad_ref
vref_hi r1 0 1.3
vref_lo r3 0 0.3
vref_sense r2 0 0.8
vref_other r4 0 0.8
vbz_ref bz_ref 0 1m
