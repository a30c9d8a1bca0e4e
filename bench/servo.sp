Ladvane offset servo: output span, supply current and saturation margins with fbp and fbn at 0.8 V

* SUPPLY AND BIAS AS IN THE CHANNEL
vsupply vdd 0 {vdd}
vservo vdd_servo 0 {vdd}
xbias vdd 0 ib_rest ib_rest ib_rest ib_servo bias_gen
* the other three branches end near the diode voltage of their loads in the channel
vrest ib_rest 0 0.7
ven en 0 {vdd}

* INPUT: aop - aon = v(sweep) - v(loop) x (i_p - i_n), closed like the channel when v(loop) > 0
vcm cm 0 0.8
vsweep sweep 0 0
vloop loop 0 0
bdif dif 0 v = v(sweep) - v(loop) * (i(vfbp) - i(vfbn))
eaop aop cm dif 0 0.5
eaon aon cm dif 0 -0.5

* OUTPUTS AT THE VIRTUAL GROUND
vfbp fbp 0 0.8
vfbn fbn 0 0.8

xservo vdd_servo 0 ib_servo en 0 aop aon fbp fbn offset_servo

.control
set num_threads=1

* ANALOG DEVICES: the enable logic, the reset switch and its dummy are left out
set nfet = ( xmb0.msky130_fd_pr__nfet_01v8 xmb1.msky130_fd_pr__nfet_01v8
+ xmb5.msky130_fd_pr__nfet_01v8 xmb8.msky130_fd_pr__nfet_01v8 xmc2.msky130_fd_pr__nfet_01v8
+ xmc3.msky130_fd_pr__nfet_01v8 xmc6.msky130_fd_pr__nfet_01v8 xmc7.msky130_fd_pr__nfet_01v8
+ xma1.msky130_fd_pr__nfet_01v8 xma2.msky130_fd_pr__nfet_01v8 xma5.msky130_fd_pr__nfet_01v8
+ xma6.msky130_fd_pr__nfet_01v8 xml1.msky130_fd_pr__nfet_01v8 xmi1.msky130_fd_pr__nfet_01v8
+ xmi7.msky130_fd_pr__nfet_01v8 xmt1.msky130_fd_pr__nfet_01v8 xmt2.msky130_fd_pr__nfet_01v8 )
set nfet_lvt = ( xmb4.msky130_fd_pr__nfet_01v8_lvt xmb10.msky130_fd_pr__nfet_01v8_lvt
+ xmb11.msky130_fd_pr__nfet_01v8_lvt xml2.msky130_fd_pr__nfet_01v8_lvt
+ xml3.msky130_fd_pr__nfet_01v8_lvt xmi2.msky130_fd_pr__nfet_01v8_lvt
+ xmi3.msky130_fd_pr__nfet_01v8_lvt xmo1.msky130_fd_pr__nfet_01v8_lvt
+ xmo2.msky130_fd_pr__nfet_01v8_lvt )
set pfet = ( xmc4.msky130_fd_pr__pfet_01v8 xmc5.msky130_fd_pr__pfet_01v8
+ xma3.msky130_fd_pr__pfet_01v8 xma4.msky130_fd_pr__pfet_01v8 )
set pfet_lvt = ( xmb2.msky130_fd_pr__pfet_01v8_lvt xmb3.msky130_fd_pr__pfet_01v8_lvt
+ xmb6.msky130_fd_pr__pfet_01v8_lvt xmb7.msky130_fd_pr__pfet_01v8_lvt
+ xmb9.msky130_fd_pr__pfet_01v8_lvt xmb12.msky130_fd_pr__pfet_01v8_lvt
+ xmc1.msky130_fd_pr__pfet_01v8_lvt xml4.msky130_fd_pr__pfet_01v8_lvt
+ xml5.msky130_fd_pr__pfet_01v8_lvt xmi4.msky130_fd_pr__pfet_01v8_lvt
+ xmi5.msky130_fd_pr__pfet_01v8_lvt xmi6.msky130_fd_pr__pfet_01v8_lvt
+ xmp1.msky130_fd_pr__pfet_01v8_lvt xmp2.msky130_fd_pr__pfet_01v8_lvt )

* A failed analysis leaves empty vectors, so every figure starts at a failing value.
let margin = -1000
let supply = 1000
let positive = -1
let negative = -1
let span = -1

* BALANCE: the servo closes through 125 kohm as in the 5 mT range
alter vloop dc = 125k
op
let valid = 0
let valid = vecmax(abs(i(vfbp))) ge 0
if valid eq 0
  echo "no operating point"
else
  let error = abs(i(vfbp) - i(vfbn)) / 2
  let supply = -i(vservo) * 1e6
  let margin = 1000
  set worst = none
  foreach dev $nfet $nfet_lvt $pfet $pfet_lvt
    let vds = abs(@m.xservo.{$dev}[vds])
    let vdsat = abs(@m.xservo.{$dev}[vdsat])
    let headroom = (vds - vdsat) * 1000
    echo "$dev headroom $&headroom mV"
    if headroom lt margin
      let margin = headroom
      set worst = $dev
    end
  end

  * A transient fallback can leave the servo off balance, where the margins mean nothing.
  if error gt 0.1e-6
    echo "servo not at balance: $&error A"
    let margin = -1000
    let supply = 1000
  end
  echo "worst device $worst"
end
echo "margin_mv = $&margin"
echo "supply_ua = $&supply"

* SPAN: open loop, each input 0.3 V either side of 0.8 V
alter vloop dc = 0
dc vsweep -0.6 0.6 0.01
let out = (i(vfbp) - i(vfbn)) / 2 * 1e6
let positive = vecmax(out)
let negative = -vecmin(out)
let span = positive
if negative lt span
  let span = negative
end
if length(out) lt 121
  let span = -1
end
echo "span_pos_ua = $&positive"
echo "span_neg_ua = $&negative"
echo "span_ua = $&span"
.endc

.end
