Ladvane model parameters: ideally biased plate in every phase and its read source resistance

.include $SIGNOFF_HEADER

.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
vbz bz 0 0

* ONE QUAD A PHASE: nodes h (1.3 V), l (0.3 V), p (read +) and m (read -), terminals t1 to t4 in order
n1 h1 p1 l1 m1 0 bz quad
n2 m2 h2 p2 l2 0 bz quad
n3 l3 m3 h3 p3 0 bz quad
n4 p4 l4 m4 h4 0 bz quad

vh1 h1 0 1.3
vl1 l1 0 0.3
vp1 p1 0 0.8
vm1 m1 0 0.8
vh2 h2 0 1.3
vl2 l2 0 0.3
vp2 p2 0 0.8
vm2 m2 0 0.8
vh3 h3 0 1.3
vl3 l3 0 0.3
vp3 p3 0 0.8
vm3 m3 0 0.8
vh4 h4 0 1.3
vl4 l4 0 0.3
vp4 p4 0 0.8
vm4 m4 0 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* isc_k = (i(vm_k) - i(vp_k)) / 2, half the difference of the currents into the plate at read + and read -
dc vbz -25m 25m 1m
let isc1 = (i(vm1) - i(vp1)) / 2
let isc2 = (i(vm2) - i(vp2)) / 2
let isc3 = (i(vm3) - i(vp3)) / 2
let isc4 = (i(vm4) - i(vp4)) / 2
wrdata plate_currents.dat isc1 isc2 isc3 isc4

* SOURCE RESISTANCE: read terminals 5 mV either side of 0.8 V at zero field
alter vbz dc = 0
op
foreach k 1 2 3 4
  let iread = (i(vm$k) - i(vp$k)) / 2
  echo "isc_level_$k = $&iread"
end
foreach k 1 2 3 4
  alter vp$k dc = 0.805
  alter vm$k dc = 0.795
end
op
foreach k 1 2 3 4
  let iread = (i(vm$k) - i(vp$k)) / 2
  echo "isc_tilted_$k = $&iread"
end
.endc

.end
