Ladvane model parameters: pre-amplifier input impedance, output gain and loop crossover in both ranges

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../include/host.inc
.include ../include/static_controls.inc

* The servo carries the plate offset in the channel, so the amplifier is measured at balance with
* an offset-free plate of the same card.
.model quad_balanced hall_quad offset_mt=0 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vbz bz 0 0
ewide c_wide 0 vdd 0 1
vservo c_servo_en 0 0

* PLATE AS SOURCE: bias terminals held by the bench, read terminals on the core
nplate t1 t2 t3 t4 0 bz quad_balanced
vbias_hi bias_hi 0 1.3
vbias_lo bias_lo 0 0.3
rbias_hi bias_hi t1 10
rbias_lo bias_lo t3 10

* CORE WITHOUT THE SERVO, A PROBE IN THE DIFFERENTIAL LOOP
iib vdd ib_pre 10u
xmatrix vdd 0 rp1 rp2 rp3 rp4 rn1 rn2 rn3 rn4 t1 t2 t3 t4 inp_s inn_s fbp fbn spin_matrix
xrfb vdd 0 wide aop aon fbp fbn rfb
xamp vdd 0 ib_pre vcm inp inn aop aon cmc cmc chop outp outn preamp

.nodeset v(aop)=0.8 v(aon)=0.8 v(fbp)=0.8 v(fbn)=0.8 v(inp)=0.8 v(inn)=0.8

vprobe_inp inp inp_s dc 0 ac 0
iprobe_inp 0 inp_s dc 0 ac 0
vprobe_inn inn inn_s dc 0 ac 0
iprobe_inn 0 inn_s dc 0 ac 0

* differential test current into t2 and out of t4, the read terminals of phase 1
iinj t4 t2 0

.control
set num_threads=1
set numdgt=12
set deg = _deg
set hz = _hz

foreach wide 1 0
  if $wide = 0
    alter @ewide[gain] = 0
  end

  * INPUT IMPEDANCE AND OUTPUT GAIN: 1 uA test current, with chop 0 and 1
  foreach chop 0 1
    if $chop = 1
      alter vchop dc = $&vdd
    end
    foreach step 0 1
      alter iinj dc = $step * 1u
      op
      let read_$wide$chop$step = v(t2) - v(t4)
      let amp_$wide$chop$step = v(aop) - v(aon)
      let out_$wide$chop$step = v(outp) - v(outn)
      print read_$wide$chop$step amp_$wide$chop$step out_$wide$chop$step
    end
  end
  alter vchop dc = 0
  alter iinj dc = 0

  * LOOP: Tv and Ti by double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)
  alter @vprobe_inp[acmag] = 0.5
  alter @vprobe_inn[acmag] = -0.5
  ac dec 20 1k 1g
  let tv = -(v(inp_s) - v(inn_s)) / (v(inp) - v(inn))
  set voltage = $curplot
  alter @vprobe_inp[acmag] = 0
  alter @vprobe_inn[acmag] = 0
  alter @iprobe_inp[acmag] = 0.5
  alter @iprobe_inn[acmag] = -0.5
  ac dec 20 1k 1g
  let near = (i(vprobe_inp) - i(vprobe_inn)) / 2
  let ti = (0.5 + near) / (-near)
  let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
  alter @iprobe_inp[acmag] = 0
  alter @iprobe_inn[acmag] = 0

  * a loop that never crosses 0 dB leaves the failing values
  let gain_db = db(loop)
  let phase_deg = cph(loop) * 180 / pi
  let crossing = 0
  let phase_at = -1179
  meas ac crossing when gain_db = 0 fall = last
  meas ac phase_at find phase_deg when gain_db = 0 fall = last
  let fc_$wide = crossing
  let pm_$wide = 180 + phase_at
  print fc_$wide pm_$wide
end
.endc

.end
