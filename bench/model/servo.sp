Ladvane model parameters: offset-servo integration rates, slow and fast, and its span

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND BIAS AS IN THE CHANNEL
vsupply vdd 0 {vdd}
vservo vdd_servo 0 {vdd}
xbias vdd 0 ib_rest ib_rest ib_rest ib_servo bias_gen
* the other three branches end near the diode voltage of their loads in the channel
vrest ib_rest 0 0.7
ven en 0 {vdd}
* fast acquisition follows the supply through a gain of 0 or 1
efast fast 0 vdd 0 0

* INPUT: aop - aon = v(sweep) - v(loop) x (i_p - i_n), closed through 2 x 125 kohm like the 5 mT range
vcm cm 0 0.8
vsweep sweep 0 dc 0 ac 1
vloop loop 0 125k
bdif dif 0 v = v(sweep) - v(loop) * (i(vfbp) - i(vfbn))
eaop aop cm dif 0 0.5
eaon aon cm dif 0 -0.5

* OUTPUTS AT THE VIRTUAL GROUND
vfbp fbp 0 0.8
vfbn fbn 0 0.8

xservo vdd_servo 0 ib_servo en fast aop aon fbp fbn offset_servo

.control
set num_threads=1
set numdgt=12

* RATES: open-loop transadmittance A = H / (1 - 250k H) from the closed-loop H = i_out / v(sweep),
* and the crossover of 250k A, where an integrator of rate k crosses at k 250k / 2 pi
foreach fast 0 1
  if $fast = 1
    alter @efast[gain] = 1
  end
  ac dec 20 10m 1meg
  let closed = (i(vfbp) - i(vfbn)) / 2
  let open = closed / (1 - 2 * 125k * closed)
  let gain_db = db(2 * 125k * open)
  let crossing = 0
  meas ac crossing when gain_db = 0 fall = last
  let fc_servo_$fast = crossing
  print fc_servo_$fast
end

* SPAN: open loop, each input 0.3 V either side of 0.8 V
alter @efast[gain] = 0
alter vloop dc = 0
dc vsweep -0.6 0.6 0.01
let out = (i(vfbp) - i(vfbn)) / 2
let span_pos = vecmax(out)
let span_neg = -vecmin(out)
let span_points = length(out)
print span_pos span_neg span_points
.endc

.end
