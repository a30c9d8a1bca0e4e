set cell rfb
file delete -force $cell.mag

# PLACEMENT DATA
# Position 0 and 21 are the dummies. The order keeps both sides' units, and both sides' 25k pairs, centred on the row.
set row {Rp3 Rn3 Rn4 Rp4 Rp5 Rn5 Rn6 Rp6 Rp1 Rn1 Rn2 Rp2 Rp7 Rn7 Rn8 Rp8 Rp9 Rn9 Rn10 Rp10}
set chain(p) {aop p1 midp p3 p4 p5 p6 p7 p8 p9 fbp}
set chain(n) {aon n1 midn n3 n4 n5 n6 n7 n8 n9 fbn}

# Track order gives each side the same total of first-metal stubs, 133.78 um with the switch leads
set top_tracks {p8 n8 n6 p6 p4 n4 aop aon midn midp fbp fbn}  ;# upward from the row
set bottom_tracks {p1 n1 n3 p3 p5 n5 n7 p7 n9 p9}             ;# downward from the row

set unit_x0 -19.845
set unit_pitch 1.89
set pad_end 28.5
set track_start 30.2
set track_pitch 0.8
set track_half 20.3
set rail_half 21.4
set vss_rail 40.0
set vdd_rail 55.0
set switch_x 12.57
set switch_y 47.5
set gate_y 47.0
set wide_on_y 54.2
set range_nf 6
set finger_pitch 0.48
set range_half [expr {$range_nf * $finger_pitch / 2}]

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via {x y {w 0.26} {h 0.26}} {
    rect via1 [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc place {dev name x y {orient {}}} {
    box 0 0 0 0
    getcell $dev {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc port_label {name index layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $index
}

# DEVICES
set units [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 53.07 nx 22 viagl 100 viagr 100]
set range [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf $range_nf viagb 100]
set wide_bn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0 viagl 100]
set wide_bp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 topc 1 botc 0 viagr 100]
set wide_dn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 topc 1 botc 0 viagl 100]
set wide_dp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 topc 1 botc 0 viagr 100]
set lead [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 21 l 21]

load $cell
place $units xunits 0 0
place $range xrange_p -$switch_x $switch_y
place $range xrange_n $switch_x $switch_y

# Offsets measured on these generator options put every inverter gate pad at gate_y
set x_bn -8.0
set x_bp -4.8
set x_dn -1.6
set x_dp 1.6
place $wide_bn xwide_bn $x_bn [expr {$gate_y - 0.505}]
place $wide_bp xwide_bp $x_bp [expr {$gate_y - 1.025}]
place $wide_dn xwide_dn $x_dn [expr {$gate_y - 1.005}]
place $wide_dp xwide_dp $x_dp [expr {$gate_y - 2.025}]

# Both lead capacitors are turned the same way, which puts the generator's bottom-plate strap at the
# south end and leaves a plain plate edge facing the row on either side.
set lead_x 34.1
set lead_y 35.47  ;# plates centred at 36.2, level with both sides' track pairs
place $lead xclp -$lead_x $lead_y 90
place $lead xcln $lead_x $lead_y 90

# TRACKS AND RAILS
set index 0
foreach net $top_tracks {
    set track_y($net) [expr {$track_start + $index * $track_pitch}]
    incr index
}
set index 0
foreach net $bottom_tracks {
    set track_y($net) [expr {-$track_start - $index * $track_pitch}]
    incr index
}
foreach net [concat $top_tracks $bottom_tracks] {
    rect metal2 -$track_half [expr {$track_y($net) - 0.2}] $track_half [expr {$track_y($net) + 0.2}]
}
rect metal2 -$rail_half $vss_rail $rail_half [expr {$vss_rail + 0.8}]
rect metal2 -$rail_half $vdd_rail $rail_half [expr {$vdd_rail + 0.8}]

# RESISTOR ROW
# Units alternate their orientation along each chain, so odd units take the lower node at the top end.
set position 0
foreach unit $row {
    incr position
    regexp {^R([pn])([0-9]+)$} $unit -> side number
    set lower [lindex $chain($side) [expr {$number - 1}]]
    set upper [lindex $chain($side) $number]
    if {$number % 2} {
        set top_net $lower
        set bottom_net $upper
    } else {
        set top_net $upper
        set bottom_net $lower
    }
    set x [expr {$unit_x0 + $position * $unit_pitch}]
    set yt $track_y($top_net)
    set yb $track_y($bottom_net)
    rect metal1 [expr {$x - 0.25}] $pad_end [expr {$x + 0.25}] [expr {$yt + 0.2}]
    via $x $yt
    rect metal1 [expr {$x - 0.25}] -$pad_end [expr {$x + 0.25}] [expr {$yb - 0.2}]
    via $x $yb
}

# Dummy ends onto the guard ring bars, ring bars up to the vss rail
foreach sign {-1 1} {
    rect metal1 [expr {$sign * 21.23}] 27.0 [expr {$sign * 20.4}] 28.0
    rect metal1 [expr {$sign * 21.23}] -28.0 [expr {$sign * 20.4}] -27.0
    rect metal1 [expr {$sign * 21.23}] 29.0 [expr {$sign * 20.93}] [expr {$vss_rail + 0.8}]
    via [expr {$sign * 21.08}] [expr {$vss_rail + 0.4}]
}

# RANGE SWITCHES
# The pair is mirrored, inward being toward the cell centre. Even strips go to mid, odd strips to fb.
proc range_wiring {xs inward mid_net fb_net} {
    global switch_y wide_on_y vss_rail track_y range_nf finger_pitch range_half
    set ys $switch_y
    set X [list apply {{xs inward dx} {expr {$xs + $inward * $dx}}} $xs $inward]
    set h $range_half

    rect metal1 [{*}$X [expr {0.075 - $h}]] [expr {$ys + 5.16}] [{*}$X [expr {$h + 1.34}]] [expr {$ys + 5.39}]
    rect metal1 [{*}$X [expr {0.075 - $h}]] [expr {$ys - 5.39}] [{*}$X [expr {$h + 1.34}]] [expr {$ys - 5.16}]
    rect metal1 [{*}$X [expr {$h + 0.99}]] [expr {$ys - 5.39}] [{*}$X [expr {$h + 1.34}]] [expr {$wide_on_y + 0.2}]
    via [{*}$X [expr {$h + 1.165}]] $wide_on_y

    set even {}
    set odd {}
    for {set i 0} {$i <= $range_nf} {incr i} {
        if {$i % 2} {
            lappend odd [expr {$i * $finger_pitch - $h}]
        } else {
            lappend even [expr {$i * $finger_pitch - $h}]
        }
    }
    foreach {strips y_bar end_dx lead_dx net} [list \
            $even [expr {$ys + 2.5}] [expr {$h + 0.33}] [expr {-$h - 1.29}] $mid_net \
            $odd [expr {$ys - 2.5}] [expr {$h - 0.15}] [expr {-$h - 1.89}] $fb_net] {
        foreach dx $strips {
            set x [{*}$X $dx]
            rect metal1 [expr {$x - 0.13}] [expr {$y_bar - 0.39}] [expr {$x + 0.13}] [expr {$y_bar + 0.39}]
            via $x $y_bar 0.26 0.61
        }
        rect metal2 [{*}$X $end_dx] [expr {$y_bar - 0.375}] [{*}$X [expr {$lead_dx - 0.35}]] [expr {$y_bar + 0.375}]
        set x [{*}$X $lead_dx]
        via $x $y_bar 0.26 0.61
        rect metal1 [expr {$x - 0.15}] [expr {$y_bar + 0.39}] [expr {$x + 0.15}] [expr {$track_y($net) - 0.2}]
        via $x $track_y($net)
    }

    rect metal1 [expr {$xs - 0.15}] $vss_rail [expr {$xs + 0.15}] [expr {$ys - 5.7}]
    via $xs [expr {$vss_rail + 0.4}]
}
range_wiring -$switch_x 1 midp fbp
range_wiring $switch_x -1 midn fbn

# WIDE_ON INVERTERS
set drain_y [expr {$gate_y - 5.24}]
foreach {xn xp} [list $x_bn $x_bp $x_dn $x_dp] {
    rect metal1 [expr {$xn - 0.25}] $gate_y [expr {$xp + 0.25}] [expr {$gate_y + 0.4}]
    rect metal1 [expr {$xn + 0.105}] [expr {$drain_y - 0.16}] [expr {$xp - 0.105}] [expr {$drain_y + 0.16}]
    rect metal1 [expr {$xn + 0.105}] [expr {$drain_y - 0.16}] [expr {$xn + 0.335}] [expr {$gate_y - 1.0}]
    rect metal1 [expr {$xp - 0.335}] [expr {$drain_y - 0.16}] [expr {$xp - 0.105}] [expr {$gate_y - 1.0}]
}

# Sources onto the guard ring bars
rect metal1 [expr {$x_bn - 0.905}] [expr {$gate_y - 0.8}] [expr {$x_bn - 0.105}] [expr {$gate_y - 0.5}]
rect metal1 [expr {$x_dn - 0.905}] [expr {$gate_y - 1.3}] [expr {$x_dn - 0.105}] [expr {$gate_y - 1.0}]
rect metal1 [expr {$x_bp + 0.105}] [expr {$gate_y - 1.3}] [expr {$x_bp + 0.905}] [expr {$gate_y - 1.0}]
rect metal1 [expr {$x_dp + 0.105}] [expr {$gate_y - 2.3}] [expr {$x_dp + 0.905}] [expr {$gate_y - 2.0}]

# Ring bars to the rails
foreach {x ring_end} [list $x_bn [expr {$gate_y - 1.61}] $x_dn [expr {$gate_y - 2.61}]] {
    rect metal1 [expr {$x - 0.94}] $vss_rail [expr {$x - 0.64}] [expr {$ring_end + 0.3}]
    via [expr {$x - 0.79}] [expr {$vss_rail + 0.4}]
}
foreach {x ring_end} [list $x_bp [expr {$gate_y + 0.605}] $x_dp [expr {$gate_y + 0.605}]] {
    rect metal1 [expr {$x + 0.64}] [expr {$ring_end - 0.3}] [expr {$x + 0.94}] [expr {$vdd_rail + 0.8}]
    via [expr {$x + 0.79}] [expr {$vdd_rail + 0.4}]
}

# wide_off to the second stage, wide_on up to both switch gates
set x_off [expr {($x_bn + $x_bp) / 2}]
via $x_off $drain_y
rect metal2 [expr {$x_off - 0.2}] [expr {$drain_y - 0.16}] [expr {$x_off + 0.2}] [expr {$gate_y + 0.4}]
rect metal2 [expr {$x_off - 0.2}] $gate_y [expr {$x_dn + 0.33}] [expr {$gate_y + 0.4}]
via $x_dn [expr {$gate_y + 0.2}]

set x_on [expr {($x_dn + $x_dp) / 2}]
via $x_on $drain_y
rect metal2 [expr {$x_on - 0.2}] [expr {$drain_y - 0.16}] [expr {$x_on + 0.2}] [expr {$wide_on_y + 0.2}]
set gate_lead [expr {$switch_x - $range_half - 1.165}]
rect metal2 [expr {-$gate_lead - 0.33}] [expr {$wide_on_y - 0.2}] [expr {$gate_lead + 0.33}] [expr {$wide_on_y + 0.2}]

# LEAD CAPACITORS
# The n side is the mirror of the p side, so both capacitors get the same length of every layer.
set plate_inner [expr {$lead_x - 10.7}]  ;# bottom plate edge toward the row
set top_via 22.0
set bottom_via 22.9
foreach {sign bottom_net top_net} {-1 aop midp 1 aon midn} {
    set X [list apply {{sign dx} {expr {$sign * $dx}}} $sign]

    set y $track_y($bottom_net)
    rect metal2 [{*}$X $track_half] [expr {$y - 0.2}] [{*}$X [expr {$bottom_via + 0.2}]] [expr {$y + 0.2}]
    rect metal3 [{*}$X [expr {$bottom_via - 0.2}]] [expr {$y - 0.2}] [{*}$X [expr {$plate_inner + 0.2}]] [expr {$y + 0.2}]
    rect via2 [{*}$X [expr {$bottom_via - 0.14}]] [expr {$y - 0.14}] [{*}$X [expr {$bottom_via + 0.14}]] [expr {$y + 0.14}]

    set y $track_y($top_net)
    rect metal2 [{*}$X $track_half] [expr {$y - 0.2}] [{*}$X [expr {$top_via + 0.25}]] [expr {$y + 0.2}]
    rect metal3 [{*}$X [expr {$top_via - 0.25}]] [expr {$y - 0.25}] [{*}$X [expr {$top_via + 0.25}]] [expr {$y + 0.25}]
    rect via2 [{*}$X [expr {$top_via - 0.14}]] [expr {$y - 0.14}] [{*}$X [expr {$top_via + 0.14}]] [expr {$y + 0.14}]
    rect via3 [{*}$X [expr {$top_via - 0.16}]] [expr {$y - 0.16}] [{*}$X [expr {$top_via + 0.16}]] [expr {$y + 0.16}]
    rect metal4 [{*}$X [expr {$top_via - 0.2}]] [expr {$y - 0.2}] [{*}$X [expr {$plate_inner + 2.0}]] [expr {$y + 0.2}]
}

# PORTS
port_label vdd 1 metal2 [expr {-$rail_half + 0.3}] [expr {$vdd_rail + 0.4}]
port_label vss 2 metal2 [expr {-$rail_half + 0.3}] [expr {$vss_rail + 0.4}]
port_label wide 3 metal1 [expr {$x_bn - 0.05}] [expr {$gate_y + 0.2}]
port_label aop 4 metal2 [expr {-$track_half + 0.2}] $track_y(aop)
port_label aon 5 metal2 [expr {$track_half - 0.2}] $track_y(aon)
port_label fbp 6 metal2 [expr {-$track_half + 0.2}] $track_y(fbp)
port_label fbn 7 metal2 [expr {$track_half - 0.2}] $track_y(fbn)

writeall force $cell $units $range $wide_bn $wide_bp $wide_dn $wide_dp $lead
gds write $cell.gds
quit -noprompt
