Ladvane model parameters: feedback resistance of each side in both ranges

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsupply vdd 0 {vdd}
vwide wide 0 {vdd}

* summing nodes at the virtual ground, amplifier outputs at full scale of either sign
vaop aop 0 0.9
vaon aon 0 0.7
vfbp fbp 0 0.8
vfbn fbn 0 0.8
xrfb vdd 0 wide aop aon fbp fbn rfb

.control
set num_threads=1
set numdgt=12

* each side's current from the amplifier output into its summing node, wide 1 then 0
foreach wide 1 0
  if $wide = 0
    alter vwide dc = 0
  end
  alter vaop dc = 0.9
  alter vaon dc = 0.7
  op
  let rfb_up_ip_$wide = i(vfbp)
  let rfb_up_in_$wide = i(vfbn)
  print rfb_up_ip_$wide rfb_up_in_$wide
  alter vaop dc = 0.7
  alter vaon dc = 0.9
  op
  let rfb_down_ip_$wide = i(vfbp)
  let rfb_down_in_$wide = i(vfbn)
  print rfb_down_ip_$wide rfb_down_in_$wide
end
.endc

.end
