* readout_core: the part of the channel that is drawn and extracted

.subckt readout_core vdd vss ib_pre ib_servo vcm chop wide servo_en servo_fast
+ rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4 t1 t2 t3 t4 outp outn

xmatrix vdd vss rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4 t1 t2 t3 t4 inp inn fbp fbn spin_matrix
xrfb vdd vss wide aop aon fbp fbn rfb
* cmo and cmc are separate cell ports only so the loop bench can open the CM loop
xamp vdd vss ib_pre vcm inp inn aop aon cmc cmc chop outp outn preamp
xservo vdd vss ib_servo servo_en servo_fast aop aon fbp fbn offset_servo

.ends readout_core
