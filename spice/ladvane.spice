* ladvane: the whole analog channel

.include readout_core.spice

.subckt ladvane vdd vss t1 t2 t3 t4 vrefh vrefl vcm
+ hi1 hi2 hi3 hi4 lo1 lo2 lo3 lo4 rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4
+ chop wide servo_en servo_fast outp outn

xbias vdd vss ib_hi ib_lo ib_pre ib_servo bias_gen

* force and sense meet at the plate terminal
xhi vdd vss ib_hi vrefh hi1 hi2 hi3 hi4 t1 t2 t3 t4 t1 t2 t3 t4 run bias_amp_hi
xlo vdd vss ib_lo vrefl lo1 lo2 lo3 lo4 t1 t2 t3 t4 t1 t2 t3 t4 run bias_amp_lo

* Both output stages turn off on the one run edge, and the plate is held at vcm in the gap.
xgap vdd vss hi1 hi2 hi3 hi4 lo1 lo2 lo3 lo4 vcm t1 t2 t3 t4 run gap_hold

xcore vdd vss ib_pre ib_servo vcm chop wide servo_en servo_fast
+ rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4 t1 t2 t3 t4 outp outn readout_core

.ends ladvane
