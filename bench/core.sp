Readout core pre-amplifier loop by Middlebrook double injection, drawn leaves alone in static phase 1

.include bench/include/host.inc
.include bench/include/static_controls.inc

.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vbz bz 0 0
ewide c_wide 0 vdd 0 1
eservo c_servo_en 0 vdd 0 0

* PLATE AS SOURCE: bias terminals held by the bench, read terminals on the core
nplate t1 t2 t3 t4 0 bz quad
vbias_hi bias_hi 0 1.3
vbias_lo bias_lo 0 0.3
rbias_hi bias_hi t1 10
rbias_lo bias_lo t3 10

* CORE WITHOUT THE SERVO, WITH A PROBE IN THE DIFFERENTIAL LOOP
iib vdd ib_pre 10u
xmatrix vdd 0 rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4 t1 t2 t3 t4 inp_s inn_s fbp fbn spin_matrix
xrfb vdd 0 wide aop aon fbp fbn rfb
xamp vdd 0 ib_pre vcm inp inn aop aon cmc cmc chop outp outn preamp

.nodeset v(aop)=0.8 v(aon)=0.8 v(fbp)=0.8 v(fbn)=0.8 v(inp)=0.8 v(inn)=0.8

vprobe_inp inp inp_s dc 0 ac 0
iprobe_inp 0 inp_s dc 0 ac 0
vprobe_inn inn inn_s dc 0 ac 0
iprobe_inn 0 inn_s dc 0 ac 0

.control
set num_threads=1
save all

* Tv = -v(far) / v(near), Ti = -i(far) / i(near), T = (Tv Ti - 1) / (Tv + Ti + 2), halves in antiphase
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

* CROSSINGS: a loop that never crosses 0 dB prints a failing margin
let loop_preamp_1 = {$plot_preamp_1}.loop
let loop_preamp_0 = {$plot_preamp_0}.loop
set deg = _deg
set hz = _hz
set db = _db
foreach name preamp_1 preamp_0
  let gain_db = db(loop_$name)
  let phase_deg = cph(loop_$name) * 180 / pi
  let crossing = 0
  let phase_at = -1179
  meas ac crossing when gain_db = 0 fall = last
  meas ac phase_at find phase_deg when gain_db = 0 fall = last
  let margin = 180 + phase_at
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

let worse = $margin_preamp_1
if $margin_preamp_0 < worse
  let worse = $margin_preamp_0
end
echo "pm_preamp_deg = $&worse"
.endc

.end
