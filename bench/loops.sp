Ladvane loop gains by Middlebrook double injection, channel built from its leaves in static phase 1

.include bench/include/host.inc
.include bench/include/static_controls.inc

.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vbz bz 0 0
* Range and servo enable follow the supply through gains of 1 or 0, so the control block can
* switch them without knowing the corner's supply.
ewide c_wide 0 vdd 0 1
eservo c_servo_en 0 vdd 0 0

* CHANNEL AS IN LADVANE, WITH A PROBE IN EVERY LOOP
nplate t1 t2 t3 t4 0 bz quad
xbias vdd 0 ib_hi ib_lo ib_pre ib_servo bias_gen
xhi vdd 0 ib_hi vrefh hi1 hi2 hi3 hi4 t1 t2 t3 t4 sense_hi t2 t3 t4 run bias_amp_hi
xlo vdd 0 ib_lo vrefl lo1 lo2 lo3 lo4 t1 t2 t3 t4 t1 t2 sense_lo t4 run bias_amp_lo
xgap vdd 0 hi1 hi2 hi3 hi4 lo1 lo2 lo3 lo4 vcm t1 t2 t3 t4 run gap_hold
xmatrix vdd 0 rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4 t1 t2 t3 t4 inp_s inn_s fbp fbn spin_matrix
xrfb vdd 0 wide aop aon fbp fbn rfb
xamp vdd 0 ib_pre vcm inp inn aop aon cmo cmc chop outp outn preamp
xservo vdd 0 ib_servo servo_en 0 aop aon sop son offset_servo

* KLU finds the 25 mT operating point at slow_cold by source stepping where the default
* solver falls to the transient fallback. This deck has no .noise, which KLU would break.
.options klu

* the same operating-point hint as the channel fixture
.nodeset v(aop)=0.8 v(aon)=0.8 v(fbp)=0.8 v(fbn)=0.8 v(inp)=0.8 v(inn)=0.8

* PROBES: a series source (plate or driver side first) and a shunt current source into the far side
vprobe_hi sense_hi t1 dc 0 ac 0
iprobe_hi 0 t1 dc 0 ac 0
vprobe_lo sense_lo t3 dc 0 ac 0
iprobe_lo 0 t3 dc 0 ac 0
vprobe_inp inp inp_s dc 0 ac 0
iprobe_inp 0 inp_s dc 0 ac 0
vprobe_inn inn inn_s dc 0 ac 0
iprobe_inn 0 inn_s dc 0 ac 0
vprobe_cm cmc cmo dc 0 ac 0
iprobe_cm 0 cmo dc 0 ac 0
vprobe_sp fbp sop dc 0 ac 0
iprobe_sp 0 sop dc 0 ac 0
vprobe_sn fbn son dc 0 ac 0
iprobe_sn 0 son dc 0 ac 0

.control
set num_threads=1
save all

* The servo is off for every loop but its own. Its loop crosses below 2 Hz, far under the others,
* and with it running the operating point in the 25 mT range at slow_cold falls to ngspice's
* transient fallback, which leaves the servo unbalanced.

* Tv = -v(far) / v(near) with the series source driven, Ti = -i(far) / i(near) with the shunt
* source driven, T = (Tv Ti - 1) / (Tv + Ti + 2). Differential loops drive both halves in
* antiphase and take differences.

* BIAS AMPLIFIERS
alter @vprobe_hi[acmag] = 1
ac dec 20 1m 10g
let tv = -v(t1) / v(sense_hi)
set voltage = $curplot
alter @vprobe_hi[acmag] = 0
alter @iprobe_hi[acmag] = 1
ac dec 20 1m 10g
let ti = (1 + i(vprobe_hi)) / (-i(vprobe_hi))
let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
set plot_bias_hi = $curplot
alter @iprobe_hi[acmag] = 0

alter @vprobe_lo[acmag] = 1
ac dec 20 1m 10g
let tv = -v(t3) / v(sense_lo)
set voltage = $curplot
alter @vprobe_lo[acmag] = 0
alter @iprobe_lo[acmag] = 1
ac dec 20 1m 10g
let ti = (1 + i(vprobe_lo)) / (-i(vprobe_lo))
let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
set plot_bias_lo = $curplot
alter @iprobe_lo[acmag] = 0

* PRE-AMPLIFIER, BOTH RANGES
foreach range 1 0
  if $range = 0
    alter @ewide[gain] = 0
  end
  alter @vprobe_inp[acmag] = 0.5
  alter @vprobe_inn[acmag] = -0.5
  ac dec 20 1m 10g
  let tv = -(v(inp_s) - v(inn_s)) / (v(inp) - v(inn))
  set voltage = $curplot
  alter @vprobe_inp[acmag] = 0
  alter @vprobe_inn[acmag] = 0
  alter @iprobe_inp[acmag] = 0.5
  alter @iprobe_inn[acmag] = -0.5
  ac dec 20 1m 10g
  let near = (i(vprobe_inp) - i(vprobe_inn)) / 2
  let ti = (0.5 + near) / (-near)
  let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
  set plot_preamp_$range = $curplot
  alter @iprobe_inp[acmag] = 0
  alter @iprobe_inn[acmag] = 0
end
alter @ewide[gain] = 1

* OUTPUT COMMON-MODE LOOP
alter @vprobe_cm[acmag] = 1
ac dec 20 1m 10g
let tv = -v(cmo) / v(cmc)
set voltage = $curplot
alter @vprobe_cm[acmag] = 0
alter @iprobe_cm[acmag] = 1
ac dec 20 1m 10g
let ti = (1 + i(vprobe_cm)) / (-i(vprobe_cm))
let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
set plot_cmfb = $curplot
alter @iprobe_cm[acmag] = 0

* OFFSET SERVO, 5 MT RANGE (the larger Rfb gives the faster servo loop)
alter @ewide[gain] = 0
alter @eservo[gain] = 1
* the servo's own operating point converges with the default solver, not with KLU
option sparse
alter @vprobe_sp[acmag] = 0.5
alter @vprobe_sn[acmag] = -0.5
ac dec 20 1m 10g
let tv = -(v(sop) - v(son)) / (v(fbp) - v(fbn))
set voltage = $curplot
alter @vprobe_sp[acmag] = 0
alter @vprobe_sn[acmag] = 0
alter @iprobe_sp[acmag] = 0.5
alter @iprobe_sn[acmag] = -0.5
ac dec 20 1m 10g
let near = (i(vprobe_sp) - i(vprobe_sn)) / 2
let ti = (0.5 + near) / (-near)
let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
set plot_servo = $curplot

* CROSSINGS: every sweep has the same points, so the loops are gathered in the last plot
* and a loop that never crosses 0 dB prints a failing margin
let loop_bias_hi = {$plot_bias_hi}.loop
let loop_bias_lo = {$plot_bias_lo}.loop
let loop_preamp_1 = {$plot_preamp_1}.loop
let loop_preamp_0 = {$plot_preamp_0}.loop
let loop_cmfb = {$plot_cmfb}.loop
let loop_servo = {$plot_servo}.loop
set deg = _deg
set hz = _hz
set db = _db
foreach name bias_hi bias_lo preamp_1 preamp_0 cmfb servo
  let gain_db = db(loop_$name)
  let phase_deg = cph(loop_$name) * 180 / pi
  let crossing = 0
  let phase_at = -1179
  meas ac crossing when gain_db = 0 fall = last
  meas ac phase_at find phase_deg when gain_db = 0 fall = last
  let margin = 180 + phase_at
  * cph may leave the phase a turn away from the principal value
  if margin > 180
    let margin = margin - 360
  end
  if margin < -180
    let margin = margin + 360
  end
  let low = gain_db[0]
  echo "pm_$name$deg = $&margin"
  echo "fc_$name$hz = $&crossing"
  echo "loop_gain_$name$db = $&low"
  set margin_$name = "$&margin"
end

* WORSE RANGE OF THE PRE-AMPLIFIER
let worse = $margin_preamp_1
if $margin_preamp_0 < worse
  let worse = $margin_preamp_0
end
echo "pm_preamp_deg = $&worse"
.endc

.end
