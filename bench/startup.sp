Beta-multiplier start-up on a fast and a slow supply ramp

* SUPPLY RAMPS: 10 us and 1 ms, each feeding its own bias generator
vfast supply_fast 0 pwl(0 0 10u {vdd})
rfast supply_fast vdd_fast 2
vslow supply_slow 0 pwl(0 0 1m {vdd})
rslow supply_slow vdd_slow 2

xfast vdd_fast 0 ib_hi_fast ib_lo_fast ib_pre_fast ib_servo_fast bias_gen
xslow vdd_slow 0 ib_hi_slow ib_lo_slow ib_pre_slow ib_servo_slow bias_gen

* CONSUMER LOADS
vhi_fast ib_hi_fast load_hi_fast 0
vlo_fast ib_lo_fast load_lo_fast 0
vpre_fast ib_pre_fast load_pre_fast 0
vservo_fast ib_servo_fast load_servo_fast 0
vhi_slow ib_hi_slow load_hi_slow 0
vlo_slow ib_lo_slow load_lo_slow 0
vpre_slow ib_pre_slow load_pre_slow 0
vservo_slow ib_servo_slow load_servo_slow 0
xload_hi_fast load_hi_fast load_hi_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_lo_fast load_lo_fast load_lo_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pre_fast load_pre_fast load_pre_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_servo_fast load_servo_fast load_servo_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_hi_slow load_hi_slow load_hi_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_lo_slow load_lo_slow load_lo_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pre_slow load_pre_slow load_pre_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_servo_slow load_servo_slow load_servo_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload_hi_fast ib_hi_fast 0 50f
cload_lo_fast ib_lo_fast 0 50f
cload_pre_fast ib_pre_fast 0 50f
cload_servo_fast ib_servo_fast 0 50f
cload_hi_slow ib_hi_slow 0 50f
cload_lo_slow ib_lo_slow 0 50f
cload_pre_slow ib_pre_slow 0 50f
cload_servo_slow ib_servo_slow 0 50f

.control
set num_threads=1
save i(vhi_fast) i(vlo_fast) i(vpre_fast) i(vservo_fast) i(vhi_slow) i(vlo_slow) i(vpre_slow) i(vservo_slow)
+ i(vfast) v(supply_fast)
tran 10n 1.1m 0 100n

* SETTLING OF EACH OUTPUT, from the moment its ramp crosses the lowest supply
let supply = v(supply_fast)
let vfinal = supply[length(supply) - 1]
let start = 0
let lowest = 1
let highest = 0
let count = 0
foreach ramp 10e-6 1e-3
  let tcross = $ramp * 1.62 / vfinal
  set suffix = "_slow"
  if $ramp < 1e-4
    set suffix = "_fast"
  end
  let ready = 0
  foreach probe vhi vlo vpre vservo
    set source = "$probe$suffix"
    let current = i($source)
    let final = current[length(current) - 1]
    let count = count + 1 + 0 * final
    let late = (abs(current / final - 1) gt 0.02) * time
    let settle = (vecmax(late) - tcross) * 1e6
    if vecmax(late) > ready
      let ready = vecmax(late)
    end
    if settle > start
      let start = settle
    end
    if final < lowest
      let lowest = final
    end
    if final > highest
      let highest = final
    end
  end
  let cross_us = tcross * 1e6
  let ready_us = ready * 1e6
  echo "cross_us$suffix = $&cross_us"
  echo "ready_us$suffix = $&ready_us"
end

* A current that never arrives leaves a tiny final value, which settles trivially.
if lowest < 3e-6
  let start = 1000
end
if count < 8
  let start = 1000
end

meas tran idd avg i(vfast) from=90u to=100u
let idd_ua = -idd * 1e6
let ib_min_ua = lowest * 1e6
let ib_max_ua = highest * 1e6
echo "start_us = $&start"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "idd_ua = $&idd_ua"
.endc

.end
