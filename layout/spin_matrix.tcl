set cell spin_matrix
file delete -force $cell.mag

# FLOORPLAN
# Four equal slices, one per terminal, with the rp group left of the slice centre and the rn group mirrored right.
# Rows from the top are the feedback-side switches, the gate-side switches and the inverters.
set slice_pitch 19.0
set centre_gap 3.0
set first_slice 10.5
set width 81.0
set top 35.5

set row_f 28.895
set row_g 16.755
set vss_rail 0.7
set vdd_rail 10.02

# straps from the row centre
set terminal_strap {-1.0 1.0}
set upper_bus {1.8 3.8}
set lower_bus {-3.8 -1.8}

# group positions from the slice centre
set u_switch 1.915       ;# gate-side switch, and the on line
set u_force 2.875        ;# feedback-side switch
set u_dummy 7.465        ;# both dummies, and the off line
set force_strap 4.95
set sense_strap 3.03

# HELPERS
# Positions u count outward from the slice centre, which mirrors the rn group onto the rp group.
# Offsets inside the devices are measured on cells made with the generator options used below.
proc rect {layer u1 y1 u2 y2} {
    global cx side
    set xa [expr {$cx + $side * $u1}]
    set xb [expr {$cx + $side * $u2}]
    set x1 [format %.3f [expr {min($xa, $xb)}]]
    set x2 [format %.3f [expr {max($xa, $xb)}]]
    set y1r [format %.3f [expr {min($y1, $y2)}]]
    set y2r [format %.3f [expr {max($y1, $y2)}]]
    box ${x1}um ${y1r}um ${x2}um ${y2r}um
    paint $layer
}

proc place {dev name u y} {
    global cx side
    set x [format %.3f [expr {$cx + $side * $u}]]
    box 0 0 0 0
    if {$side < 0} {
        getcell $dev child 0 0 parent ${x}um ${y}um h
    } else {
        getcell $dev child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

proc pin {name index layer u1 y1 u2 y2} {
    rect $layer $u1 $y1 $u2 $y2
    label $name c $layer
    port make $index
}

# strap vias on every strip
proc strips {uc nf row even odd} {
    for {set i 0} {$i <= $nf} {incr i} {
        set u [expr {$uc + ($i - $nf / 2.0) * 0.48}]
        lassign [expr {$i % 2 ? $odd : $even}] lo hi
        rect metal1 [expr {$u - 0.13}] [expr {$row + $lo + 0.02}] [expr {$u + 0.13}] [expr {$row + $hi - 0.02}]
        rect via1 [expr {$u - 0.13}] [expr {$row + $lo + 0.05}] [expr {$u + 0.13}] [expr {$row + $hi - 0.05}]
    }
}

# The generator alternates gate contacts between the two ends, so both ends get a bar and a via stack.
proc gates {uc nf row line} {
    set half [expr {$nf * 0.24 - 0.095}]
    foreach s {1 -1} {
        rect metal1 [expr {$uc - $half}] [expr {$row + $s * 5.16}] [expr {$uc + $half}] [expr {$row + $s * 5.39}]
        rect metal1 [expr {$line - 0.13}] [expr {$row + $s * 5.16}] [expr {$line + 0.13}] [expr {$row + $s * 5.48}]
        rect via1 [expr {$line - 0.13}] [expr {$row + $s * 5.19}] [expr {$line + 0.13}] [expr {$row + $s * 5.45}]
        rect metal2 [expr {$line - 0.16}] [expr {$row + $s * 5.16}] [expr {$line + 0.16}] [expr {$row + $s * 5.9}]
        rect via2 [expr {$line - 0.16}] [expr {$row + $s * 5.55}] [expr {$line + 0.16}] [expr {$row + $s * 5.83}]
    }
}

# Inverter column, pfet over nfet. Returns the ends of the drain line and of the gap between the gate contacts.
proc inverter {uc pdev wp ndev wn name} {
    global vss_rail vdd_rail
    set yp [expr {$vdd_rail - $wp / 2.0 - 0.655}]
    set yn [expr {$vss_rail + $wn / 2.0 + 0.63}]
    place $pdev ${name}p $uc $yp
    place $ndev ${name}n $uc $yn

    # sources to the ring bars
    rect metal1 [expr {$uc + 0.105}] [expr {$yp + $wp / 2.0 + 0.08}] [expr {$uc + 0.335}] $vdd_rail
    rect metal1 [expr {$uc + 0.105}] $vss_rail [expr {$uc + 0.335}] [expr {$yn - $wn / 2.0 - 0.055}]

    # gate
    rect metal1 [expr {$uc - 0.145}] [expr {$yn + $wn / 2.0 + 0.005}] [expr {$uc + 0.145}] [expr {$yp - $wp / 2.0 - 0.025}]

    # drain
    set pb [expr {$yp - $wp / 2.0 + 0.18}]
    set nt [expr {$yn + $wn / 2.0 - 0.155}]
    rect metal1 [expr {$uc - 0.35}] $pb [expr {$uc - 0.09}] [expr {$pb + 0.32}]
    rect via1 [expr {$uc - 0.35}] [expr {$pb + 0.03}] [expr {$uc - 0.09}] [expr {$pb + 0.29}]
    rect metal1 [expr {$uc - 0.35}] [expr {$nt - 0.32}] [expr {$uc - 0.09}] $nt
    rect via1 [expr {$uc - 0.35}] [expr {$nt - 0.29}] [expr {$uc - 0.09}] [expr {$nt - 0.03}]
    rect metal2 [expr {$uc - 0.35}] [expr {$nt - 0.32}] [expr {$uc - 0.09}] [expr {$pb + 0.32}]
    return [list $nt $pb [expr {$yn + $wn / 2.0 + 0.235}] [expr {$yp - $wp / 2.0 - 0.255}]]
}

# gate stub outward of a column
proc stub {uc y} {
    rect metal1 [expr {$uc - 0.145}] [expr {$y - 0.16}] [expr {$uc + 0.76}] [expr {$y + 0.16}]
    rect via1 [expr {$uc + 0.5}] [expr {$y - 0.13}] [expr {$uc + 0.76}] [expr {$y + 0.13}]
}

# CONTROL GROUP
proc group {name k amp index} {
    global row_f row_g u_switch u_force u_dummy terminal_strap upper_bus lower_bus
    global sense4 sense2 force8 force4 pfet2 pfet4 nfet1 nfet2
    set bus [expr {$amp eq "upper" ? $upper_bus : $lower_bus}]

    # switch rows
    place $force8 x${name}${k}_fb $u_force $row_f
    place $force4 x${name}${k}_fb_dummy $u_dummy $row_f
    place $sense4 x${name}${k}_gate $u_switch $row_g
    place $sense2 x${name}${k}_gate_dummy $u_dummy $row_g
    strips $u_force 8 $row_f $terminal_strap $bus
    strips $u_dummy 4 $row_f $bus $bus
    strips $u_switch 4 $row_g $terminal_strap $bus
    strips $u_dummy 2 $row_g $bus $bus
    gates $u_force 8 $row_f $u_switch
    gates $u_switch 4 $row_g $u_switch
    gates $u_dummy 4 $row_f $u_dummy
    gates $u_dummy 2 $row_g $u_dummy

    # off and on stages
    set u_on [expr {$u_switch + 0.22}]
    set u_off [expr {$u_dummy + 0.22}]
    lassign [inverter $u_on $pfet4 4 $nfet2 2 x${name}${k}_d] on_lo on_hi on_gate_lo on_gate_hi
    lassign [inverter $u_off $pfet2 2 $nfet1 1 x${name}${k}_b] off_lo off_hi off_gate_lo off_gate_hi

    # off node to the on stage's gate
    set y_join [expr {($on_gate_lo + $on_gate_hi) / 2.0}]
    stub $u_on $y_join
    rect metal2 [expr {$u_on + 0.47}] [expr {$y_join - 0.13}] [expr {$u_dummy + 0.13}] [expr {$y_join + 0.13}]

    # vertical lines to both switch rows
    rect metal2 [expr {$u_switch - 0.16}] [expr {$on_hi - 0.7}] [expr {$u_switch + 0.16}] [expr {$on_hi - 0.28}]
    rect via2 [expr {$u_switch - 0.16}] [expr {$on_hi - 0.65}] [expr {$u_switch + 0.16}] [expr {$on_hi - 0.33}]
    rect metal3 [expr {$u_switch - 0.25}] [expr {$on_hi - 0.7}] [expr {$u_switch + 0.25}] [expr {$row_f + 5.88}]
    rect metal2 [expr {$u_dummy - 0.16}] [expr {$off_hi - 0.7}] [expr {$u_dummy + 0.16}] [expr {$off_hi - 0.28}]
    rect via2 [expr {$u_dummy - 0.16}] [expr {$off_hi - 0.65}] [expr {$u_dummy + 0.16}] [expr {$off_hi - 0.33}]
    rect metal3 [expr {$u_dummy - 0.25}] [expr {$off_hi - 0.7}] [expr {$u_dummy + 0.25}] [expr {$row_f + 5.88}]

    # control input from the bottom edge
    set y_in [expr {$off_gate_lo + 0.8}]
    set u_in [expr {$u_off + 0.63}]
    stub $u_off $y_in
    rect metal2 [expr {$u_in - 0.16}] [expr {$y_in - 0.75}] [expr {$u_in + 0.16}] [expr {$y_in + 0.16}]
    rect via2 [expr {$u_in - 0.16}] [expr {$y_in - 0.7}] [expr {$u_in + 0.16}] [expr {$y_in - 0.38}]
    rect metal3 [expr {$u_in - 0.25}] 0 [expr {$u_in + 0.25}] [expr {$y_in - 0.33}]
    pin ${name}${k} $index metal3 [expr {$u_in - 0.25}] 0 [expr {$u_in + 0.25}] 0.5
}

# TERMINAL SLICE
proc slice {k x} {
    global cx side row_f row_g top terminal_strap force_strap sense_strap
    set cx $x
    set side -1
    group rp $k upper [expr {2 + $k}]
    set side 1
    group rn $k lower [expr {6 + $k}]

    # terminal straps
    lassign $terminal_strap lo hi
    rect metal2 -$force_strap [expr {$row_f + $lo}] $force_strap [expr {$row_f + $hi}]
    rect metal2 -$sense_strap [expr {$row_g + $lo}] $sense_strap [expr {$row_g + $hi}]

    # force track
    rect metal3 -0.6 [expr {$row_f - 1.0}] 0.6 $top
    rect via2 -0.5 [expr {$row_f - 0.9}] 0.5 [expr {$row_f + 0.9}]

    # The sense track leaves through its own via3 at the pin edge, so read current shares only the pad metal with it.
    rect via3 -0.4 [expr {$top - 0.9}] 0.4 [expr {$top - 0.1}]
    rect metal4 -0.6 [expr {$row_g - 0.1}] 0.6 $top
    rect metal3 -0.6 [expr {$row_g - 1.0}] 0.6 [expr {$row_g + 1.0}]
    rect via3 -0.4 [expr {$row_g + 0.1}] 0.4 [expr {$row_g + 0.9}]
    rect via2 -0.5 [expr {$row_g - 0.9}] 0.5 [expr {$row_g - 0.1}]

    pin t$k [expr {10 + $k}] metal3 -0.6 [expr {$top - 0.3}] 0.6 $top
}

# DEVICES
set lvt sky130::sky130_fd_pr__nfet_01v8_lvt
set force8 [magic::gencell_makecell $lvt w 10 l 0.15 nf 8 viagb 100 viagt 100]
set force4 [magic::gencell_makecell $lvt w 10 l 0.15 nf 4 viagb 100 viagt 100]
set sense4 $force4
set sense2 [magic::gencell_makecell $lvt w 10 l 0.15 nf 2 viagb 100 viagt 100]
set pfet2 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 topc 0 viagt 100]
set pfet4 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 topc 0 viagt 100]
set nfet1 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 botc 0 viagb 100]
set nfet2 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 botc 0 viagb 100]

load $cell

# SLICES
for {set k 1} {$k <= 4} {incr k} {
    set x [expr {$first_slice + ($k - 1) * $slice_pitch + ($k > 2 ? $centre_gap : 0)}]
    slice $k $x
}

# BUSES AND RAILS
set cx 0
set side 1
set centre [expr {$first_slice + 1.5 * $slice_pitch + $centre_gap / 2.0}]
foreach {row bus} [list $row_f $upper_bus $row_f $lower_bus $row_g $upper_bus $row_g $lower_bus] {
    lassign $bus lo hi
    rect metal2 1.1 [expr {$row + $lo}] [expr {$width - 1.1}] [expr {$row + $hi}]
}

# Amplifier-side pins tap the buses between slices 2 and 3, which keeps (r1 + r3) equal to (r2 + r4) along each bus.
foreach {name index offset row bus} [list \
        inp 15 -1.65 $row_g $upper_bus fbp 17 -0.55 $row_f $upper_bus \
        fbn 18 0.55 $row_f $lower_bus inn 16 1.65 $row_g $lower_bus] {
    set u [expr {$centre + $offset}]
    lassign $bus lo hi
    rect via2 [expr {$u - 0.2}] [expr {$row + $lo + 0.3}] [expr {$u + 0.2}] [expr {$row + $hi - 0.3}]
    rect metal3 [expr {$u - 0.3}] [expr {$row + $lo + 0.1}] [expr {$u + 0.3}] $top
    pin $name $index metal3 [expr {$u - 0.3}] [expr {$top - 0.3}] [expr {$u + 0.3}] $top
}

# vss rails, joined at both edges
set vss_bands [list \
    [list [expr {$vss_rail - 0.25}] [expr {$vss_rail + 0.25}]] \
    [list [expr {$row_g - 5.93}] [expr {$row_g - 5.64}]] \
    [list [expr {$row_g + 5.64}] [expr {$row_f - 5.64}]] \
    [list [expr {$row_f + 5.64}] [expr {$row_f + 5.93}]]]
foreach band $vss_bands {
    lassign $band lo hi
    rect metal1 0 $lo $width $hi
    foreach edge [list 0 [expr {$width - 0.8}]] {
        rect via1 [expr {$edge + 0.1}] [expr {$lo + 0.015}] [expr {$edge + 0.7}] [expr {$hi - 0.015}]
    }
}
foreach edge [list 0 [expr {$width - 0.8}]] {
    rect metal2 $edge [expr {$vss_rail - 0.25}] [expr {$edge + 0.8}] [expr {$row_f + 5.93}]
}

# vdd rail
rect metal1 0 [expr {$vdd_rail - 0.17}] $width [expr {$vdd_rail + 0.18}]

# supply pins on the bottom edge
set u [expr {$centre - 1.0}]
rect via1 [expr {$u - 0.13}] [expr {$vdd_rail - 0.12}] [expr {$u + 0.13}] [expr {$vdd_rail + 0.14}]
rect metal2 [expr {$u - 0.15}] 0 [expr {$u + 0.15}] [expr {$vdd_rail + 0.18}]
pin vdd 1 metal2 [expr {$u - 0.15}] 0 [expr {$u + 0.15}] 0.3
set u [expr {$centre + 1.0}]
rect via1 [expr {$u - 0.13}] [expr {$vss_rail - 0.2}] [expr {$u + 0.13}] [expr {$vss_rail + 0.06}]
rect metal2 [expr {$u - 0.15}] 0 [expr {$u + 0.15}] [expr {$vss_rail + 0.25}]
pin vss 2 metal2 [expr {$u - 0.15}] 0 [expr {$u + 0.15}] 0.3

# SAVE
writeall force $cell $force8 $force4 $sense2 $pfet2 $pfet4 $nfet1 $nfet2
gds write $cell.gds
quit -noprompt
