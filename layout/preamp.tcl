set cell preamp
file delete -force $cell.mag

# HELPERS
proc on_grid {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via arrays over an area, each metal 0.05 past the cuts
proc via2 {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

proc via3 {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc place {dev name x y {orient {}}} {
    box 0 0 0 0
    getcell $dev child 0 0 parent [on_grid $x]um [on_grid $y]um {*}$orient
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# generator cells, one per parameter set
proc generate {model args} {
    global made
    set key [concat $model $args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return $made($key)
}

# TRANSISTORS
# A device is placed by its diffusion centre. The generator centres the cell on its guard ring, so a
# gate row on one side only moves the diffusion 0.155 um (nfet) or 0.18 um (pfet) away from that row.
proc mos {name model w l nf x yd pads strips gates {ring_bar {}}} {
    global dev
    set type [string index $model 0]
    set pitch [expr {$l < 0.3 && $nf > 1 ? 0.48 : $l + 0.29}]
    set shift [expr {$type eq "n" ? 0.155 : 0.18}]
    switch $pads {
        top    { set options [list topc 1 botc 0 viagb 100]; set yc [expr {$yd + $shift}] }
        bottom { set options [list topc 0 botc 1 viagt 100]; set yc [expr {$yd - $shift}] }
        both   { set options [list viag[expr {$type eq "n" ? "b" : "t"}] 100]; set yc $yd }
    }
    if {$ring_bar ne {}} {
        set options {}
        foreach key $ring_bar { if {$key ne "none"} { lappend options $key 100 } }
    }
    place [generate $model w $w l $l nf $nf {*}$options] x$name $x $yc
    set dev($name) [dict create type $type w $w l $l nf $nf x $x yd $yd pitch $pitch pads $pads \
        strips $strips gates $gates]
}

proc attr {name key} { global dev; dict get $dev($name) $key }
proc strip_x {name k} { expr {[attr $name x] + ($k - [attr $name nf] / 2.0) * [attr $name pitch]} }
proc gate_x {name k} { expr {[attr $name x] + ($k + 0.5 - [attr $name nf] / 2.0) * [attr $name pitch]} }
proc top {name} { expr {[attr $name yd] + [attr $name w] / 2.0} }
proc bottom {name} { expr {[attr $name yd] - [attr $name w] / 2.0} }

# gate contact row, widened outward so it holds a via1
proc pad_row {name side} {
    set near [expr {[attr $name type] eq "n" ? 0.16 : 0.205}]
    if {$side eq "top"} {
        return [list [expr {[top $name] + $near}] [expr {[top $name] + $near + 0.36}]]
    }
    return [list [expr {[bottom $name] - $near - 0.36}] [expr {[bottom $name] - $near}]]
}

proc gate_y {name side} { expr {[lindex [pad_row $name $side] 0] + 0.18} }

# Strips on the supply run to the guard ring bar on the side without gate contacts.
proc tie {name net} {
    set k 0
    foreach strip [attr $name strips] {
        if {$strip eq $net} {
            set x [strip_x $name $k]
            if {[attr $name type] eq "n"} {
                rect metal1 [expr {$x - 0.115}] [expr {[bottom $name] - 0.59}] \
                    [expr {$x + 0.115}] [bottom $name]
            } else {
                rect metal1 [expr {$x - 0.115}] [top $name] [expr {$x + 0.115}] [expr {[top $name] + 0.59}]
            }
        }
        incr k
    }
}

# met2 bar from y1 to y2 with via1 on every strip of the net; ends may be stretched to xa and xb
proc bar {name net y1 y2 {xa {}} {xb {}}} {
    set xs {}
    set k 0
    foreach strip [attr $name strips] {
        if {$strip eq $net} {
            set x [strip_x $name $k]
            lappend xs $x
            rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.02}] [expr {$x + 0.13}] [expr {$y2 - 0.02}]
            rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        }
        incr k
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$xa ne {}} { set x1 [expr {min($x1, $xa)}] }
    if {$xb ne {}} { set x2 [expr {max($x2, $xb)}] }
    rect metal2 $x1 $y1 $x2 $y2
}

# met2 bar along a gate contact row with via1 on every finger of the net. Every contact on the row is
# widened, since a bare one is under the met1 minimum area.
proc gate_bar {name side net {xa {}} {xb {}}} {
    lassign [pad_row $name $side] y1 y2
    set half [expr {max([attr $name l] - 0.04, 0.29) / 2.0}]
    set alternating [expr {[attr $name l] < 0.3 && [attr $name nf] > 1}]
    set xs {}
    set k 0
    foreach gate [attr $name gates] {
        if {!$alternating || ($k % 2) == ($side eq "top")} {
            set x [gate_x $name $k]
            rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
            if {$gate eq $net} {
                lappend xs $x
                rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
            }
        }
        incr k
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$xa ne {}} { set x1 [expr {min($x1, $xa)}] }
    if {$xb ne {}} { set x2 [expr {max($x2, $xb)}] }
    rect metal2 $x1 $y1 $x2 $y2
}

# Row placement from a cursor: the next device sits one gap beyond the last one's well edge.
proc half_width {nf l} { expr {$nf * ($l < 0.3 && $nf > 1 ? 0.48 : $l + 0.29) / 2.0 + 0.835} }
proc next {nf l {gap 1.0}} {
    global cursor
    set x [expr {$cursor + $gap + [half_width $nf $l]}]
    set cursor [expr {$x + [half_width $nf $l]}]
    return $x
}

# strip and gate lists
proc repeat {count args} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out {*}$args }
    return $out
}
proc alternate {nf even odd} {
    set out {}
    for {set k 0} {$k <= $nf} {incr k} { lappend out [expr {$k % 2 ? $odd : $even}] }
    return $out
}

# ROUTING HELPERS
# Vertical runs are metal3 and horizontal tracks metal2; a tap is a via2 onto whatever metal2 lies there.
proc tap {x y {w 0.6} {h 0.38}} {
    via2 [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc vline {x y1 y2 taps {w 0.6}} {
    rect metal3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    foreach y $taps { tap $x $y $w }
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

proc middle {range} { expr {([lindex $range 0] + [lindex $range 1]) / 2.0} }

# stretch toward the outside of the half a device sits in
proc outward {sign value} {
    return [expr {$sign < 0 ? [list -$value {}] : [list {} $value]}]
}
proc inward {sign value} {
    return [expr {$sign < 0 ? [list {} -$value] : [list $value {}]}]
}

# via1 onto a resistor terminal, met2 pad widened for the next hop
proc pad_via {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

load $cell

# FLOORPLAN
# Rows from the bottom: row N on the vss rail, row T on the second vss rail, the input pair, row P
# hanging from the vdd rail, and the fold sources between that rail and the top one. The core is
# mirrored about x = 0, side 1 left and side 2 right.
set left -157.0
set right 200.0
set rail_n 2.5             ;# top of the bottom vss rail
set rail_t 39.5            ;# top of the middle vss rail
set rail_p 220.64          ;# bottom of the lower vdd rail
set rail_f 285.53          ;# bottom of the top vdd rail
set pair_y 86.5            ;# diffusion centre of the lowest input row
set pair_pitch 26.57       ;# input rows share their guard ring sides
set load_x -119.1          ;# the four bp2 mirror loads
set n_base [expr {$rail_n + 0.36}]
set t_base [expr {$rail_t + 0.36}]
set p_base [expr {$rail_p - 0.36}]
set f_base [expr {$rail_p + 2.86}]

# channel tracks
array set c1 {ib 27.2 vcm 28.5 bns 29.8 cmt1 29.8 cmo 29.8 bnc 31.1 cmt2 31.1 bp 32.4 vsense 32.4 bpc 33.7 bp2 35.0}
array set c2 {bt 65.2 bnc 66.5 cmc 67.8 aon 69.1 aop 70.4}
array set c3 {bp 181.34 bpc 182.64 bp2 183.94}

# INPUT PAIR
# Four rows of 40 finger pairs, BAAB and ABBA alternating from the bottom, with dummies tied to vss
# at both ends of every row.
set pair_nf 80
set dummy_x [expr {$pair_nf * 2.29 / 2 + 3.43}]  ;# dummies share the row's ring side
set row_ys {}
foreach row {0 1 2 3} order {BAAB ABBA BAAB ABBA} ring_bar {viagb none none viagt} {
    set y [expr {$pair_y + $row * $pair_pitch}]
    lappend row_ys $y
    set strips {}
    set gates {}
    for {set j 0} {$j < $pair_nf / 2} {incr j} {
        set side [string index $order [expr {$j % 4}]]
        lappend strips tail [expr {$side eq "A" ? "x1" : "x2"}]
        lappend gates {*}[repeat 2 [expr {$side eq "A" ? "inp" : "inn"}]]
    }
    lappend strips tail
    mos pair_$row nfet_01v8_lvt 25 2 $pair_nf 0 $y both $strips $gates $ring_bar

    # Inner rows have no ring bar, so every dummy ties its strips and gates along the bottom contact
    # row to a bar on its outer ring side.
    foreach sign {-1 1} outer {viagl viagr} {
        set name dummy_${row}_[expr {$sign < 0 ? "left" : "right"}]
        set x [expr {$sign * $dummy_x}]
        mos $name nfet_01v8_lvt 25 2 2 $x $y both {vss vss vss} {vss vss} [concat $ring_bar $outer]
        rect metal1 [expr {$x - $sign * 2.405}] [expr {[bottom $name] - 0.52}] \
            [expr {$x + $sign * 2.975}] [expr {[bottom $name] + 0.3}]
    }
    # the generator stops each ring bar short of the shared ring side
    if {$ring_bar ne "none"} {
        set edge [expr {$ring_bar eq "viagb" ? [bottom pair_$row] - 0.9 : [top pair_$row] + 0.67}]
        rect metal1 [expr {-$dummy_x - 1.77}] $edge [expr {$dummy_x + 1.77}] [expr {$edge + 0.23}]
    }
    bar pair_$row x1 [expr {$y + 5}] [expr {$y + 10}]
    bar pair_$row tail [expr {$y - 2.5}] [expr {$y + 2.5}]
    bar pair_$row x2 [expr {$y - 10}] [expr {$y - 5}]
    gate_bar pair_$row top inp
    gate_bar pair_$row bottom inn
}
# each side bar stops short of the shared ring side, so one strap joins them down to row 0
foreach sign {-1 1} {
    rect metal1 [expr {$sign * ($dummy_x + 2.745)}] [expr {[bottom pair_0] - 0.9}] \
        [expr {$sign * ($dummy_x + 2.975)}] [expr {[top pair_3] + 0.9}]
}

# ROW T
mos mt nfet_01v8 24 1 28 0 [expr {$t_base + 12}] top [alternate 28 vss tail] [repeat 28 bt]
tie mt vss
gate_bar mt top bt
bar mt tail [expr {$t_base + 8}] [expr {$t_base + 12}] -25 25
foreach sign {-1 1} side {1 2} {
    set name mkt$side
    mos $name nfet_01v8 15 1 4 [expr {$sign * 23.81}] [expr {$t_base + 7.5}] \
        top [alternate 4 vss tail] [repeat 4 cmc]
    tie $name vss
    bar $name tail [expr {$t_base + 8}] [expr {$t_base + 12}]
    gate_bar $name top cmc

    set name mc[expr {$side + 2}]
    mos $name nfet_01v8 10 2 8 [expr {$sign * 43.2}] [expr {$t_base + 5}] \
        top [alternate 8 z$side y$side] [repeat 8 bnc]
    bar $name z$side [expr {$t_base + 1}] [expr {$t_base + 4}]
    bar $name y$side [expr {$t_base + 6}] [expr {$t_base + 9}] {*}[outward $sign 76.7]
    gate_bar $name top bnc

    set name mo$side
    set out [expr {$side == 1 ? "aon" : "aop"}]
    mos $name nfet_01v8 24 2 8 [expr {$sign * 64.7}] [expr {$t_base + 12}] \
        top [alternate 8 vss $out] [repeat 8 y$side]
    tie $name vss
    bar $name $out [expr {$t_base + 14}] [expr {$t_base + 18}]
    gate_bar $name top y$side {*}[outward $sign 76.7]
}

# ROW N
# Sink pair fingers AABBBBAA: two drain strips each, and both bars run the full width.
mos ms nfet_01v8 22.5 10 8 0 [expr {$n_base + 11.25}] top {vss z1 vss z2 vss z2 vss z1 vss} [repeat 8 bns]
tie ms vss
bar ms z1 [expr {$n_base + 13}] [expr {$n_base + 16}] -45.5 45.5
bar ms z2 [expr {$n_base + 6.5}] [expr {$n_base + 9.5}] -45.5 45.5
gate_bar ms top bns

# bias, from the left edge inward
set cursor -149.0
mos mb10 nfet_01v8 1 2 1 [next 1 2 0] [expr {$n_base + 0.5}] top {vss bnc} bnc
tie mb10 vss
bar mb10 bnc [expr {$n_base + 0.2}] [expr {$n_base + 0.8}]
gate_bar mb10 top bnc {} -145.5

mos mb8 nfet_01v8 18 10 1 [next 1 10] [expr {$n_base + 9}] top {vss bns} bns
tie mb8 vss
bar mb8 bns [expr {$n_base + 8}] [expr {$n_base + 11}]
gate_bar mb8 top bns {} -132.6

mos mb13 nfet_01v8_lvt 20 2 8 [next 8 2] [expr {$n_base + 10}] top [alternate 8 btd bt] [repeat 8 vcm]
bar mb13 btd [expr {$n_base + 1}] [expr {$n_base + 4}]
gate_bar mb13 top vcm

# mb12 mirrors the tail MT, so its fingers share MT's width bin (7 um and up)
mos mb12 nfet_01v8 8 1 2 [next 8 1] [expr {$n_base + 4}] top [alternate 2 vss btd] [repeat 2 bt]
tie mb12 vss
bar mb12 btd [expr {$n_base + 0.5}] [expr {$n_base + 1.5}]
gate_bar mb12 top bt
bar mb13 bt [expr {$n_base + 6}] [expr {$n_base + 9}] {} [gate_x mb12 0]  ;# past the bt vertical to mb12

foreach {name nf drain gate} {mb1 5 bp ib mb3 4 bpc ib mb0 4 ib ib mb5 4 bp2 ib} {
    mos $name nfet_01v8 2 1 $nf [next $nf 1] [expr {$n_base + 1}] \
        top [alternate $nf vss $drain] [repeat $nf $gate]
    tie $name vss
    bar $name $drain [expr {$n_base + 0.5}] [expr {$n_base + 1.5}]
    gate_bar $name top $gate
}
rect metal2 [strip_x mb13 8] [expr {$n_base + 1}] [strip_x mb12 1] [expr {$n_base + 1.5}]
lassign [pad_row mb1 top] y1 y2
rect metal2 [gate_x mb1 0] $y1 [gate_x mb5 3] $y2

# common-mode loop, from the sink pair outward
set cursor 42.0
foreach name {mqt1 mqt2} net {cmt1 cmt2} {
    mos $name nfet_01v8 2 1 8 [next 8 1 1.5] [expr {$n_base + 1}] top [alternate 8 vss $net] [repeat 8 ib]
    tie $name vss
    gate_bar $name top ib
}
bar mqt1 cmt1 [expr {$n_base + 0.5}] [expr {$n_base + 1.5}] {} 54.8
bar mqt2 cmt2 [expr {$n_base + 0.5}] [expr {$n_base + 1.5}] {} 68.8
lassign [pad_row mqt1 top] y1 y2
rect metal2 [gate_x mqt1 0] $y1 [gate_x mqt2 7] $y2

mos mq1 nfet_01v8_lvt 10 0.5 4 [next 4 0.5 1.5] [expr {$n_base + 5}] \
    top [alternate 4 cmt1 vdd] [repeat 4 vsense]
mos mq2 nfet_01v8_lvt 10 0.5 4 [next 4 0.5] [expr {$n_base + 5}] top [alternate 4 cmt2 cmp] [repeat 4 vcm]
mos mq7 nfet_01v8_lvt 20 2 8 [next 8 2] [expr {$n_base + 10}] top [alternate 8 cmd cmo] [repeat 8 vcm]
bar mq1 cmt1 [expr {$n_base + 1}] [expr {$n_base + 4}]
bar mq1 vdd [expr {$n_base + 6}] [expr {$n_base + 9}] 69.9
bar mq2 cmt2 [expr {$n_base + 1}] [expr {$n_base + 4}] {} 81.95
bar mq2 cmp [expr {$n_base + 6}] [expr {$n_base + 9}]
bar mq7 cmd [expr {$n_base + 1}] [expr {$n_base + 4}]
bar mq7 cmo [expr {$n_base + 6}] [expr {$n_base + 9}] {} 112.8
gate_bar mq1 top vsense
gate_bar mq2 top vcm
gate_bar mq7 top vcm 77.0

# MQ7 has a second unit of eight fingers in row T, between the tail resistor and the cmo vertical
mos mq7b nfet_01v8_lvt 20 2 8 98.0 [expr {$t_base + 10}] top [alternate 8 cmd cmo] [repeat 8 vcm]
bar mq7b cmd [expr {$t_base + 1}] [expr {$t_base + 4}]
bar mq7b cmo [expr {$t_base + 6}] [expr {$t_base + 9}] {} 112.8
gate_bar mq7b top vcm 77.0
vline 95.0 [expr {$n_base + 2}] [expr {$t_base + 3}] [list [expr {$n_base + 2.5}] [expr {$t_base + 2.5}]]

# mq6 mirrors MKT, so its fingers share MKT's width bin (7 um and up)
mos mq6 nfet_01v8 7.62 1 5 [next 6 1 1.5] [expr {$n_base + 3.81}] top [alternate 5 vss cmd] [repeat 5 cmo]
tie mq6 vss
bar mq6 cmd [expr {$n_base + 2}] [expr {$n_base + 4.5}]
rect metal2 97.5 [expr {$n_base + 2}] [strip_x mq6 1] [expr {$n_base + 4}]
gate_bar mq6 top cmo

# chop buffer, aligned under its pfets
foreach name {mi1 mi3} x {118.5 122.2} drain {chb chd} gate {chop chb} {
    mos $name nfet_01v8 1 0.15 1 $x [expr {$n_base + 0.5}] top [list vss $drain] $gate
    tie $name vss
}
bar mi1 chb [expr {$n_base + 0.2}] [expr {$n_base + 0.8}] {} 120.6
gate_bar mi1 top chop 116.7
bar mi3 chd [expr {$n_base + 0.2}] [expr {$n_base + 0.8}]
gate_bar mi3 top chb 120.0

# Output chopper: two instances starting on outn and on outp, so each output gets three strips and
# each input two. Fingers alternate chd and chb, which the short gates contact on alternate sides.
set chopper(a) {outn aop outp aon outn}
set chopper(b) {outp aon outn aop outp}
proc chopper_switch {prefix model l xs yd gates bars bottom top} {
    global chopper
    foreach half {a b} x $xs {
        mos ${prefix}_$half $model 15 $l 4 $x $yd both $chopper($half) $gates
    }
    lassign $bars low high step
    set y [bottom ${prefix}_a]
    foreach net {aon aop outn outp} {
        foreach half {a b} {
            bar ${prefix}_$half $net [expr {$y + $low}] [expr {$y + $high}] 125.6 133.3
        }
        set y [expr {$y + $step}]
    }
    foreach half {a b} {
        gate_bar ${prefix}_$half bottom {*}$bottom 133.3
        gate_bar ${prefix}_$half top {*}$top 133.3
    }
}
chopper_switch msn nfet_01v8_lvt 0.15 {126.8 131.39} [expr {$rail_n + 0.67 + 7.5}] {chd chb chd chb} \
    {1 3 3.5} {chd 122.0} {chb 120.0}
rect metal2 [expr {[strip_x mi3 1] - 0.2}] [lindex [pad_row msn_a bottom] 0] [expr {[strip_x mi3 1] + 0.2}] \
    [expr {$n_base + 0.8}]

# ROW P
# Cascodes and loads either side of the Miller capacitors; the fold sources sit above the vdd rail.
foreach sign {-1 1} k {1 2} {
    set out [expr {$k == 1 ? "aon" : "aop"}]
    set name mc$k
    mos $name pfet_01v8_lvt 30 2 8 [expr {$sign * 76.11}] [expr {$p_base - 15}] \
        bottom [alternate 8 x$k y$k] [repeat 8 bpc]
    bar $name x$k [expr {$rail_p - 11.5}] [expr {$rail_p - 8.5}]
    bar $name y$k [expr {$rail_p - 19.5}] [expr {$rail_p - 16.5}] {*}[inward $sign 62.5]  ;# to the resistor
    gate_bar $name bottom bpc

    set name ml$k
    mos $name pfet_01v8_lvt 26 2 8 [expr {$sign * 97.6}] [expr {$p_base - 13}] \
        bottom [alternate 8 vdd $out] [repeat 8 bp2]
    tie $name vdd
    bar $name $out [expr {$rail_p - 24.5}] [expr {$rail_p - 21.5}] {*}[inward $sign 65.8]
    gate_bar $name bottom bp2
}

# bias loads, one instance for the four bp2 mirrors
mos mb6 pfet_01v8_lvt 8 2 8 $load_x [expr {$p_base - 4}] \
    bottom {vdd bp2 vdd bns vdd bt vdd bnc vdd} [repeat 8 bp2]
tie mb6 vdd
foreach net {bp2 bns bt bnc} { bar mb6 $net [expr {$rail_p - 6}] [expr {$rail_p - 3}] }
gate_bar mb6 bottom bp2

mos mb2 pfet_01v8_lvt 25.9 4 2 -135.725 [expr {$p_base - 12.95}] bottom {rbp bp rbp} {bp bp}
bar mb2 rbp [expr {$rail_p - 4}] [expr {$rail_p - 2}] -137.9
bar mb2 bp [expr {$rail_p - 8}] [expr {$rail_p - 6}]
gate_bar mb2 bottom bp

mos mb4 pfet_01v8_lvt 2.6 2 1 -144.33 [expr {$p_base - 1.3}] bottom {rbpc bpc} bpc
foreach net {rbpc bpc} { bar mb4 $net [expr {$rail_p - 2.2}] [expr {$rail_p - 1.2}] }
gate_bar mb4 bottom bpc {} [expr {[strip_x mb4 1] + 0.4}]

# common-mode load, two mq4 fingers beside the one of mq5
mos mq4 pfet_01v8_lvt 8 1 3 112.5 [expr {$p_base - 4}] bottom {vdd cmp vdd cmo} [repeat 3 cmp]
tie mq4 vdd
bar mq4 cmp [expr {$rail_p - 3.5}] [expr {$rail_p - 1.5}] 78.4
bar mq4 cmo [expr {$rail_p - 7}] [expr {$rail_p - 5}] 112.2
gate_bar mq4 bottom cmp 108.5
rect metal2 108.5 [lindex [pad_row mq4 bottom] 0] 108.9 [expr {$rail_p - 1.5}]

foreach name {mi2 mi4} x {118.5 122.2} drain {chb chd} gate {chop chb} {
    mos $name pfet_01v8 2 0.15 1 $x [expr {$p_base - 1}] bottom [list vdd $drain] $gate
    tie $name vdd
}
bar mi2 chb [expr {$rail_p - 2.2}] [expr {$rail_p - 1.2}] {} 120.6
gate_bar mi2 bottom chop 116.7
bar mi4 chd [expr {$rail_p - 2.2}] [expr {$rail_p - 1.2}] {} 124.3
gate_bar mi4 bottom chb 120.0

chopper_switch msp pfet_01v8_lvt 0.35 {126.815 132.045} [expr {$rail_p - 0.715 - 7.5}] {chb chd chb chd} \
    {0.4 2 2.8} {chb 120.0} {chd 123.7}

# FOLD SOURCES
# Sixteen 6-finger units in two rows either side of the emitter resistors, ABBA BAAB in the upper
# row over BAAB ABBA in the lower one. The rows face each other with their gate contacts and share
# that ring side. Every bar runs the full width, across the resistors as well, and the lower row's
# rx bars lie over the resistor bottom terminals to pick them up.
set re_y [expr {$rail_f - 26.775}]          ;# the resistor ring bar overlaps the top rail
set head [expr {$re_y - 26.25}]             ;# lower edge of the resistor bottom terminals
array set fold_bar [list \
    low,rx1 [list [expr {$head + 0.1}] [expr {$head + 0.9}]] \
    low,rx2 [list [expr {$head + 1.2}] [expr {$head + 2.0}]] \
    low,x1 [list [expr {$f_base + 13.5}] [expr {$f_base + 16.5}]] \
    low,x2 [list [expr {$f_base + 18.5}] [expr {$f_base + 21.5}]] \
    high,x2 [list [expr {$f_base + 40}] [expr {$f_base + 43}]] \
    high,x1 [list [expr {$f_base + 45}] [expr {$f_base + 48}]] \
    high,rx1 [list [expr {$f_base + 50.5}] [expr {$f_base + 51.3}]] \
    high,rx2 [list [expr {$f_base + 51.6}] [expr {$f_base + 52.4}]]]

set fold_x {-127.86 -100.98 -74.1 -47.22 47.22 74.1 100.98 127.86}
set fold_rows [list low [expr {$f_base + 15}] top BAABABBA high [expr {$rail_f - 15.36}] bottom ABBABAAB]
set index 0
foreach {row y pads order} $fold_rows {
    foreach x $fold_x side [split $order {}] {
        set k [expr {$side eq "A" ? 1 : 2}]
        set name mf[incr index]
        mos $name pfet_01v8_lvt 30 4 6 $x $y $pads [alternate 6 rx$k x$k] [repeat 6 bp]
        bar $name rx$k {*}$fold_bar($row,rx$k)
        bar $name x$k {*}$fold_bar($row,x$k)
        gate_bar $name $pads bp
    }
    foreach net {rx1 rx2 x1 x2} {
        lassign $fold_bar($row,$net) y1 y2
        rect metal2 -140.93 $y1 140.93 $y2
    }
}
set fold_gates [list [lindex [pad_row mf1 top] 0] [lindex [pad_row mf9 bottom] 1]]
rect metal2 -140.93 [lindex $fold_gates 0] 140.93 [lindex $fold_gates 1]

# Emitter resistors: 24 strips ABBA between two dummies, every top on vdd through the ring bar
set re [generate res_high_po_1p41 w 2 l 48.4 nx 26 n_guard 1 viagt 100 viagb 100]
place $re xre 0 $re_y
for {set i 0} {$i < 26} {incr i} {
    set x [expr {($i - 12.5) * 2.48}]
    rect metal1 [expr {$x - 0.95}] [expr {$re_y + 26.0}] [expr {$x + 0.95}] [expr {$re_y + 26.9}]
    if {$i == 0 || $i == 25} {
        rect metal1 [expr {$x - 0.95}] [expr {$re_y - 26.9}] [expr {$x + 0.95}] [expr {$re_y - 26.0}]
    } else {
        set k [expr {[string index ABBA [expr {($i - 1) % 4}]] eq "A" ? 1 : 2}]
        lassign $fold_bar(low,rx$k) y1 y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
}

# PASSIVES
# Miller capacitors in the middle of row P, the right one mirrored so both plate straps face the axis
set cc [generate cap_mim_m3_1 w 30 l 30]
place $cc xcc1 -44 [expr {$rail_p - 17.5}]
place $cc xcc2 44 [expr {$rail_p - 17.5}] h

# Nulling resistors, body on the substrate: row P keeps its nwell off the middle for them.
set rz [generate res_high_po_1p41 w 1.1 l 0.51 guard 0]
place $rz xrz1 -62.7 [expr {$rail_p - 19.25}]
place $rz xrz2 62.7 [expr {$rail_p - 19.25}]

# sense capacitors above the sense resistors, top plates open to the left
set cs [generate cap_mim_m3_1 w 16 l 16]
set cs_x 141.0
place $cs xcs1 $cs_x 130
place $cs xcs2 $cs_x 148

set rq [generate res_high_po_0p35 l 22 viagb 100]
place $rq xrq 85 54.2

# Sense resistors: five series units each, ABBAABBAAB between dummies. Units of 100.16 um give
# 500.8 um against 500.81 in the schematic; a length that splits exactly would need 61 units.
set rs [generate res_high_po_0p35 l 100.16 nx 12 viagb 100 viagt 100]
set rs_x 141.5
set rs_y 55.44
place $rs xrs $rs_x $rs_y

# bias resistors on the left edge
set rb2 [generate res_high_po_1p41 w 2 l 94.5 viagb 100]
place $rb2 xrb2 -152.0 90.3
set rb4 [generate res_high_po_0p35 l 15 viagb 100]
place $rb4 xrb4 -147.5 120.0

# RAILS
# the vdd rails run on to the ends of the fold rows and are strapped there
foreach {y1 y2 end} [list 0 $rail_n 135.5 [expr {$rail_t - 2.5}] $rail_t 135.5 \
        $rail_p [expr {$rail_p + 2.5}] 143.8 $rail_f [expr {$rail_f + 2.5}] 143.8] {
    rect metal1 $left $y1 $end $y2
    rect metal2 $left $y1 $end $y2
    for {set x [expr {$left + 1}]} {$x < 134} {set x [expr {$x + 12}]} {
        rect via1 $x [expr {$y1 + 0.3}] [expr {$x + 1}] [expr {$y2 - 0.3}]
    }
}
rect metal1 133.8 0 $right 2.7
foreach sign {-1 1} {
    rect metal1 [expr {$sign * 142.2}] $rail_p [expr {$sign * 143.8}] [expr {$rail_f + 2.5}]
}
rect nwell -146.5 [expr {$rail_p - 32.5}] -66.1 [expr {$rail_p + 0.5}]
rect nwell 66.1 [expr {$rail_p - 32.5}] 134.6 [expr {$rail_p + 0.5}]
rect nwell -141.6 $rail_p 141.6 [expr {$rail_f + 0.5}]

# vss between the rails and to the input pair guard ring
rect metal1 [expr {$left + 0.5}] $rail_n [expr {$left + 2.5}] [expr {$rail_t - 2.5}]
foreach x {-61.0 113.8 133.8} {
    rect metal1 $x $rail_n [expr {$x + 1.6}] [expr {$rail_t - 2.5}]
}
foreach sign {-1 1} {
    rect metal1 [expr {$sign * 28.6}] $rail_t [expr {$sign * 30.0}] [expr {[bottom pair_0] - 0.67}]
}

# CORE ROUTES
# fold nodes, tail and inputs; both halves get the same length of metal3
foreach sign {-1 1} k {1 2} {
    set x [expr {$sign * 20}]
    rect metal3 [expr {$x - 1}] [expr {$pair_y - 10}] [expr {$x + 1}] [expr {$f_base + 48.3}]
    foreach y $row_ys { tap $x [expr {$y + ($k == 1 ? 7.5 : -7.5)}] 2.0 4.8 }
    foreach row {low high} { tap $x [middle $fold_bar($row,x$k)] 2.0 2.8 }

    set x [expr {$sign * 10}]
    rect metal3 [expr {$x - 1}] [expr {$t_base + 8}] [expr {$x + 1}] [expr {[lindex $row_ys end] + 2.5}]
    foreach y [concat [expr {$t_base + 10}] $row_ys] { tap $x $y 2.0 3.8 }
}
set end [expr {[lindex [pad_row pair_3 top] 1] + 0.3}]
foreach x {-56.5 56.5} side {top bottom} {
    set taps {}
    foreach row {0 1 2 3} { lappend taps [gate_y pair_$row $side] }
    vline $x 0 $end $taps 0.8
}

# fold links: rx between the rows, the fold nodes down to the cascodes, bp up from channel C3
foreach sign {-1 1} k {1 2} {
    vline [expr {$sign * 24.8}] $head [expr {$f_base + 52.6}] \
        [list [middle $fold_bar(low,rx$k)] [middle $fold_bar(high,rx$k)]]
    vline [expr {$sign * 73}] [expr {$rail_p - 11.5}] [expr {$f_base + 22}] \
        [list [expr {$rail_p - 10}] [middle $fold_bar(low,x$k)]] 1.0
}
vline 0 $c3(bp) [expr {[middle $fold_gates] + 0.3}] [list $c3(bp) [middle $fold_gates]]

# cascode, sink and output nodes, mirrored
foreach sign {-1 1} k {1 2} {
    set out [expr {$k == 1 ? "aon" : "aop"}]
    vline [expr {$sign * 45}] [expr {$n_base + 6.5}] [expr {$t_base + 4}] \
        [list [expr {$n_base + 14.5 - ($k - 1) * 6.5}] [expr {$t_base + 2.5}]] 1.0
    set gate_y [gate_y mo$k top]
    vline [expr {$sign * 76}] [expr {$t_base + 6}] [expr {$rail_p - 16.5}] \
        [list [expr {$t_base + 7.5}] $gate_y [expr {$rail_p - 18}]] 0.8
    vline [expr {$sign * 66.4}] [expr {$t_base + 14}] [expr {$rail_p - 21.5}] \
        [list [expr {$t_base + 16}] $c2($out) [expr {$rail_p - 23}]] 1.2

    # nulling resistor from the cascode bar to the capacitor top plate, bottom plate to the output
    set x [expr {$sign * 62.7}]
    pad_via $x [expr {$rail_p - 18.3}] [expr {$rail_p - 17.7}]
    pad_via $x [expr {$rail_p - 20.8}] [expr {$rail_p - 20.2}]
    via2 [expr {$x - 0.4}] [expr {$rail_p - 20.9}] [expr {$x + 0.4}] [expr {$rail_p - 20.1}]
    via3 [expr {$x - 0.4}] [expr {$rail_p - 20.9}] [expr {$x + 0.4}] [expr {$rail_p - 20.1}]
    rect metal4 $x [expr {$rail_p - 20.9}] [expr {$sign * 59.2}] [expr {$rail_p - 20.1}]
    rect metal3 [expr {$sign * 59.5}] [expr {$rail_p - 28.4}] [expr {$sign * 66.4}] [expr {$rail_p - 27.6}]
}

# BIAS ROUTES
# verticals from the bias loads in row P to the channels and the bias mirrors in row N
set stub [expr {$rail_p - 4.5}]
set gate_y [gate_y mb6 bottom]
vline [strip_x mb6 1] $c1(bp2) [expr {$stub + 1.5}] [list $c1(bp2) $c3(bp2) $gate_y $stub]
vline [strip_x mb6 3] $c1(bns) [expr {$stub + 1.5}] [list $c1(bns) $stub]
vline [strip_x mb6 5] [expr {$n_base + 6}] [expr {$stub + 1.5}] [list [expr {$n_base + 7.5}] $c2(bt) $stub]
vline [strip_x mb6 7] $c1(bnc) [expr {$stub + 1.5}] [list $c1(bnc) $c2(bnc) $stub]

set gate_y [gate_y mb2 bottom]
vline [attr mb2 x] $c1(bp) [expr {$rail_p - 6}] [list $c1(bp) $c3(bp) $gate_y [expr {$rail_p - 7}]]
set gate_y [gate_y mb4 bottom]
vline [strip_x mb4 1] $c1(bpc) [expr {$rail_p - 1.2}] [list $c1(bpc) $c3(bpc) $gate_y [expr {$rail_p - 1.7}]]

# bias resistors
pad_via -152.0 138.2 138.8
rect metal2 -152.0 138.2 -137.6 138.8
vline -137.6 138.2 [expr {$rail_p - 2}] [list 138.5 [expr {$rail_p - 3}]]
pad_via -147.5 128.5 129.1
rect metal2 -147.5 128.5 [strip_x mb4 0] 129.1
vline [strip_x mb4 0] 128.5 [expr {$rail_p - 1.2}] [list 128.8 [expr {$rail_p - 1.7}]]
pad_via -152.0 41.5 42.1
rect metal2 -155.8 41.5 -152.0 42.1
pad_via -147.5 111.0 111.6
rect metal2 -155.8 111.0 -147.5 111.6
vline -155.5 41.5 [expr {$rail_p + 2.5}] [list 41.8 111.3 [expr {$rail_p + 1.25}]] 1.0
rect metal1 -153.0 [expr {$rail_t - 0.2}] -151.0 40.45
rect metal1 -148.0 [expr {$rail_t - 0.2}] -147.0 109.9

# stubs from channel C1 to row N
set gate_n [expr {$n_base + 2.34}]          ;# gate contact row of the w = 2 mirrors
vline [strip_x mb8 1] [expr {$n_base + 8}] $c1(bns) [list $c1(bns) [gate_y mb8 top] [expr {$n_base + 9.5}]]
vline [strip_x mb10 1] [expr {$n_base + 0.2}] $c1(bnc) \
    [list $c1(bnc) [expr {$n_base + 1.34}] [expr {$n_base + 0.5}]]
vline [strip_x mb1 3] [expr {$n_base + 0.5}] $c1(bp) [list $c1(bp) [expr {$n_base + 1.0}]]
vline [attr mb3 x] [expr {$n_base + 0.5}] $c1(bpc) [list $c1(bpc) [expr {$n_base + 1.0}]]
vline [attr mb5 x] [expr {$n_base + 0.5}] $c1(bp2) [list $c1(bp2) [expr {$n_base + 1.0}]]
vline [attr mb0 x] [expr {$n_base + 0.5}] $c1(ib) [list $c1(ib) $gate_n [expr {$n_base + 1.0}]]
vline [gate_x mb13 0] [lindex [pad_row mb13 top] 0] $c1(vcm) [list $c1(vcm) [gate_y mb13 top]]
vline -35 [expr {[lindex [pad_row ms top] 0]}] $c1(bns) [list $c1(bns) [gate_y ms top]]

# channel C1
track $c1(ib) $left 50.3
track $c1(vcm) $left 77.6
track $c1(bns) [expr {[strip_x mb8 1] - 0.3}] -34.7
track $c1(bnc) [expr {[strip_x mb10 1] - 0.3}] [expr {[strip_x mb6 7] + 0.3}]
track $c1(bp) [expr {[attr mb2 x] - 0.3}] [expr {[strip_x mb1 3] + 0.3}]
track $c1(bpc) [expr {[strip_x mb4 1] - 0.3}] [expr {[attr mb3 x] + 0.3}]
track $c1(bp2) [expr {[strip_x mb6 1] - 0.3}] [expr {[attr mb5 x] + 0.3}]

# channel C2, gates of row T
track $c2(bt) [expr {[strip_x mb6 5] - 0.3}] 1.0
rect metal2 -1.0 [lindex [pad_row mt top] 0] 1.0 $c2(bt)
track $c2(bnc) [expr {[strip_x mb6 7] - 0.3}] 43.5
track $c2(cmc) $left 24.1
foreach sign {-1 1} {
    vline [expr {$sign * 43.2}] [lindex [pad_row mc3 top] 0] $c2(bnc) \
        [list $c2(bnc) [gate_y mc3 top]]
    vline [expr {$sign * 23.81}] [lindex [pad_row mkt1 top] 0] $c2(cmc) \
        [list $c2(cmc) [gate_y mkt1 top]]
}
track $c2(aon) -67.0 $right
track $c2(aop) -67.0 $right

# channel C3, gates of row P
track $c3(bp) [expr {[attr mb2 x] - 0.3}] 0.3
track $c3(bpc) [expr {[strip_x mb4 1] - 0.3}] 80.3
track $c3(bp2) [expr {[strip_x mb6 1] - 0.3}] 100.3
set gate_y [gate_y mc1 bottom]
set load_y [gate_y ml1 bottom]
foreach sign {-1 1} {
    vline [expr {$sign * 80}] $c3(bpc) [expr {$gate_y + 0.3}] [list $c3(bpc) $gate_y]
    vline [expr {$sign * 100}] $c3(bp2) [expr {$load_y + 0.3}] [list $c3(bp2) $load_y]
}

# COMMON-MODE ROUTES
vline 54.5 [expr {$n_base + 0.5}] $c1(cmt1) [list [expr {$n_base + 1.0}] $c1(cmt1)]
vline 71.3 [expr {$n_base + 1}] $c1(cmt1) [list [expr {$n_base + 2.5}] $c1(cmt1)]
vline 68.5 [expr {$n_base + 0.5}] $c1(cmt2) [list [expr {$n_base + 1.0}] $c1(cmt2)]
vline 81.64 [expr {$n_base + 1}] $c1(cmt2) [list [expr {$n_base + 2.5}] $c1(cmt2)]
track $c1(cmt1) 54.2 84.3
track $c1(cmt2) 68.2 86.8
vline 50.0 $gate_n $c1(ib) [list $c1(ib) $gate_n]
vline 77.3 [expr {$n_base + 10.2}] [expr {[gate_y mq7b top] + 0.2}] \
    [list $c1(vcm) [gate_y mq7 top] [expr {$n_base + 10.34}] [gate_y mq7b top]]

# tail resistor between the two tails
pad_via 85 41.9 42.5
rect metal2 83.7 41.9 85.0 42.5
vline 84.0 $c1(cmt1) 42.5 [list $c1(cmt1) 42.2]
pad_via 85 65.9 66.5
rect metal2 85.0 65.9 86.8 66.5
vline 86.5 $c1(cmt2) 66.5 [list $c1(cmt2) 66.2]
rect metal1 84.0 [expr {$rail_t - 0.2}] 86.0 40.6

# vdd to the sense follower drain, cmp and cmo to the load
vline 70.2 [expr {$n_base + 6}] [expr {$rail_p + 2.5}] [list [expr {$n_base + 7.5}] [expr {$rail_p + 1.25}]]
vline 78.7 [expr {$n_base + 6}] [expr {$rail_p - 1.5}] [list [expr {$n_base + 7.5}] [expr {$rail_p - 2.5}]]
vline 112.5 [expr {$n_base + 6}] [expr {$rail_p - 5}] \
    [list [expr {$n_base + 7.5}] [expr {$t_base + 7.5}] 120.0 [expr {$rail_p - 6}]]

# sense node: follower gate through channel C1, resistor string, both capacitor bottom plates
vline 73.5 [expr {$n_base + 10.2}] $c1(vsense) [list [expr {$n_base + 10.34}] $c1(vsense)]
track $c1(vsense) 73.2 133.6
rect metal3 [expr {$cs_x - 8.93}] 138.0 [expr {$cs_x + 8.93}] 140.0

# capacitor top plates from the output verticals
foreach {net x y} {aop 130.2 130 aon 126.0 148} {
    via3 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$cs_x - 8.0}] [expr {$y + 0.4}]
}

# SENSE RESISTORS
# Units 1, 4, 5, 8, 9 carry RS1 from aop, units 2, 3, 6, 7, 10 carry RS2 from aon; both end on vsense.
proc unit_x {i} { global rs_x; expr {$rs_x + ($i - 5.5) * 0.83} }
set rs_low [expr {$rs_y - 52.13}]
set rs_high [expr {$rs_y + 52.13}]
foreach i {0 11} {
    rect metal1 [expr {[unit_x $i] - 0.125}] \
        [expr {$rs_low - 0.8}] [expr {[unit_x $i] + 0.125}] [expr {$rs_low + 0.3}]
    rect metal1 [expr {[unit_x $i] - 0.125}] \
        [expr {$rs_high - 0.3}] [expr {[unit_x $i] + 0.125}] [expr {$rs_high + 0.8}]
}
foreach {a b} {2 3 6 7 9 10} {
    rect metal1 [expr {[unit_x $a] - 0.125}] [expr {$rs_high - 0.55}] [expr {[unit_x $b] + 0.125}] $rs_high
}
foreach {a b} {4 5 8 9} {
    rect metal1 [expr {[unit_x $a] - 0.125}] $rs_low [expr {[unit_x $b] + 0.125}] [expr {$rs_low + 0.55}]
}
foreach {a b} {1 4 5 8} {
    set y [expr {$rs_high - 2.0}]
    foreach i [list $a $b] { pad_via [unit_x $i] $y [expr {$y + 0.6}] }
    rect metal2 [unit_x $a] $y [unit_x $b] [expr {$y + 0.6}]
}
foreach {a b} {3 6 7 10} {
    set y [expr {$rs_low + 1.45}]
    foreach i [list $a $b] { pad_via [unit_x $i] $y [expr {$y + 0.6}] }
    rect metal2 [unit_x $a] $y [unit_x $b] [expr {$y + 0.6}]
}
set y [expr {$rs_low + 0.65}]
pad_via [unit_x 2] $y [expr {$y + 0.5}]
rect metal2 133.0 $y [unit_x 2] [expr {$y + 0.5}]
set y [expr {$rs_low + 1.45}]
pad_via [unit_x 1] $y [expr {$y + 0.6}]
rect metal2 [expr {[unit_x 1] - 0.2}] $y [expr {[unit_x 1] + 0.2}] [expr {$n_base + 6.8}]
rect metal2 133.0 [expr {$n_base + 5.3}] [expr {[unit_x 1] + 0.2}] [expr {$n_base + 6.8}]
set y [expr {$rs_high - 1.2}]
pad_via [unit_x 9] $y [expr {$y + 0.5}]
rect metal2 133.0 $y [unit_x 9] [expr {$y + 0.5}]
vline 133.3 $c1(vsense) 122.3 [list $c1(vsense) [expr {$y + 0.25}]]

# OUTPUT CHOPPER
set y [bottom msn_a]
set z [bottom msp_a]
# The outputs run between the two inputs so each sees one input and the other output.
foreach net {aon aop outn outp} x {126.0 130.2 128.8 127.4} exit [list $c2(aon) $c2(aop) 113.4 112.0] {
    set taps [list [expr {$y + 2}] [expr {$z + 1.2}] $exit]
    vline $x [expr {$y + 1}] [expr {$z + 2}] $taps
    set y [expr {$y + 3.5}]
    set z [expr {$z + 2.8}]
}
vline 120.3 [expr {$n_base + 0.2}] [expr {$rail_p - 1.2}] \
    [list [expr {$n_base + 0.5}] [expr {$n_base + 1.34}] \
    [gate_y msn_a top] [gate_y msp_a bottom] \
    [gate_y mi4 bottom] [expr {$rail_p - 1.7}]]
vline 124.0 [lindex [pad_row msn_a bottom] 0] [lindex [pad_row msp_a top] 1] [list \
    [gate_y msn_a bottom] [expr {$rail_p - 1.7}] [gate_y msp_a top]]
vline 117.0 [expr {$n_base + 1.15}] [expr {[lindex [pad_row mi2 bottom] 1]}] \
    [list [expr {$n_base + 1.34}] 115.0 [gate_y mi2 bottom]]

# SLOW COMMON-MODE PATH
# A column right of the sense resistors: nfets on the vss rail, pfets hanging from their own vdd
# strap, and the integrating capacitor above them. The outputs aon and aop pass under the capacitor,
# whose bottom plate on vdd shields the top plate (cs) from them.
set slow_x 151.0
set slow_rail 43.0          ;# bottom of the vdd strap
set slow_base [expr {$slow_rail - 0.36}]
set slow_vdd 198.3          ;# vdd vertical, merged with the capacitor bottom plate

# input pair, tail and cmo sink on the vss rail
set cursor $slow_x
mos mq8 nfet_01v8_lvt 4 2 1 [next 1 2] [expr {$n_base + 2}] top {qd qt} vsense
mos mq9 nfet_01v8_lvt 4 2 1 [next 1 2] [expr {$n_base + 2}] top {cs qt} vcm
mos mqt3 nfet_01v8 0.42 16 1 [next 1 16] [expr {$n_base + 0.21}] top {qt vss} ib
tie mqt3 vss
mos mqz nfet_01v8 2 1 2 [next 2 1] [expr {$n_base + 1}] top {vss cmo vss} {ib ib}
tie mqz vss
bar mqt3 qt [expr {$n_base - 0.04}] [expr {$n_base + 0.44}] [strip_x mq8 1]
bar mq8 qt [expr {$n_base - 0.04}] [expr {$n_base + 0.44}]
bar mq9 qt [expr {$n_base - 0.04}] [expr {$n_base + 0.44}]
bar mq8 qd [expr {$n_base + 2}] [expr {$n_base + 3.5}]
bar mq9 cs [expr {$n_base + 2}] [expr {$n_base + 3.5}]
bar mqz cmo [expr {$n_base + 0.5}] [expr {$n_base + 1.5}]
gate_bar mq8 top vsense
gate_bar mq9 top vcm
gate_bar mqt3 top ib
gate_bar mqz top ib [attr mqt3 x]

# mirror and cmo source under the strap
set cursor $slow_x
mos mq10 pfet_01v8_lvt 2 4 1 [next 1 4] [expr {$slow_base - 1}] bottom {qd vdd} qd
mos mq11 pfet_01v8_lvt 2 4 1 [next 1 4] [expr {$slow_base - 1}] bottom {cs vdd} qd
mos mqs pfet_01v8_lvt 8 2 2 [next 2 2] [expr {$slow_base - 4}] bottom {rqs cmo rqs} {cs cs}
rect nwell [expr {$slow_x + 1}] [expr {[bottom mqs] - 1.1}] $cursor [expr {$slow_rail + 0.38}]
foreach name {mq10 mq11 mqs} { tie $name vdd }
bar mq10 qd [expr {$slow_base - 1.6}] [expr {$slow_base - 0.6}]
bar mq11 cs [expr {$slow_base - 1.6}] [expr {$slow_base - 0.6}] [strip_x mq9 0]
gate_bar mq10 bottom qd [strip_x mq8 0]
gate_bar mq11 bottom qd [attr mq10 x]

set rqs_x 187.0
set rqs_y [expr {$slow_rail - 6}]
bar mqs rqs [expr {$slow_base - 7.5}] [expr {$slow_base - 6.5}] {} [expr {$rqs_x + 0.2}]
bar mqs cmo [expr {$slow_base - 4.5}] [expr {$slow_base - 3}] {} [attr mqz x]
gate_bar mqs bottom cs [strip_x mq9 0]

# degeneration resistor, ring to the vss rail and top terminal straight up to the strap
set rqs [generate res_high_po_0p35 l 5.5 viagb 100]
place $rqs xrqs $rqs_x $rqs_y
rect metal1 [expr {$rqs_x - 0.5}] $rail_n [expr {$rqs_x + 0.5}] [expr {$rqs_y - 5.4}]
rect metal1 [expr {$rqs_x - 0.15}] [expr {$rqs_y + 4.7}] [expr {$rqs_x + 0.15}] [expr {$slow_rail + 0.5}]
pad_via $rqs_x [expr {$rqs_y - 4.05}] [expr {$rqs_y - 3.45}]
rect metal2 [expr {$rqs_x - 0.2}] [expr {$rqs_y - 4.05}] [expr {$rqs_x + 0.2}] [expr {$slow_base - 6.5}]

# vdd strap and its feed from the lower vdd rail
rect metal1 $slow_x $slow_rail [expr {$slow_vdd + 0.5}] [expr {$slow_rail + 2.5}]
rect metal2 $slow_x $slow_rail [expr {$slow_vdd + 0.5}] [expr {$slow_rail + 2.5}]
for {set x [expr {$slow_x + 1}]} {$x < $slow_vdd} {set x [expr {$x + 12}]} {
    rect via1 $x [expr {$slow_rail + 0.3}] [expr {$x + 1}] [expr {$slow_rail + 2.2}]
}
rect metal2 143.8 $rail_p [expr {$slow_vdd + 0.5}] [expr {$rail_p + 2.5}]
vline $slow_vdd $slow_rail [expr {$rail_p + 2.5}] [list [expr {$slow_rail + 1.25}] [expr {$rail_p + 1.25}]] 1.0

# integrating capacitor
set cqs [generate cap_mim_m3_1 w 45 l 45]
set cqs_y [expr {$slow_rail + 3.5 + 22.7}]
place $cqs xcqs [expr {$slow_vdd - 23.8}] $cqs_y

# bias and sense inputs along channel C1
track $c1(ib) 50.3 [expr {[attr mqt3 x] + 0.3}]
track $c1(vcm) 77.6 [expr {[attr mq9 x] + 0.3}]
track $c1(vsense) 133.6 [expr {[attr mq8 x] + 0.3}]
track $c1(cmo) 112.2 [expr {[attr mqz x] + 0.3}]
tap 112.5 $c1(cmo)
vline [attr mqt3 x] [lindex [pad_row mqt3 top] 0] $c1(ib) [list [gate_y mqt3 top] [gate_y mqz top] $c1(ib)]
vline [attr mq9 x] [lindex [pad_row mq9 top] 0] $c1(vcm) [list [gate_y mq9 top] $c1(vcm)]
vline [attr mq8 x] [lindex [pad_row mq8 top] 0] $c1(vsense) [list [gate_y mq8 top] $c1(vsense)]
vline [attr mqz x] [expr {$n_base + 0.5}] [expr {$slow_base - 3}] \
    [list [expr {$n_base + 1}] $c1(cmo) [expr {$slow_base - 3.75}]]

# mirror and integrator nodes up to the pfets. The cs via sits 1.4 um below the capacitor, since the
# bottom plate wants 1.34 um to any other metal3.
vline [strip_x mq8 0] [expr {$n_base + 2}] [expr {$slow_base - 0.6}] \
    [list [expr {$n_base + 2.75}] [gate_y mq10 bottom] [expr {$slow_base - 1.1}]]
set x [strip_x mq9 0]
set y [expr {$cqs_y - 22.7}]
vline $x [expr {$n_base + 2}] [expr {$y - 1.4}] \
    [list [expr {$n_base + 2.75}] [gate_y mqs bottom] [expr {$slow_base - 1.1}]]
via3 [expr {$x - 0.3}] [expr {$y - 2.2}] [expr {$x + 0.3}] [expr {$y - 1.4}]
rect metal4 [expr {$x - 0.3}] [expr {$y - 2.2}] [expr {$x + 0.3}] [expr {$y + 1}]

# PORTS
pin vdd 1 metal2 $left $rail_p [expr {$left + 1}] [expr {$rail_p + 2.5}]
pin vss 2 metal2 $left 0 [expr {$left + 1}] $rail_n
pin ib 3 metal2 $left [expr {$c1(ib) - 0.4}] [expr {$left + 1}] [expr {$c1(ib) + 0.4}]
pin vcm 4 metal2 $left [expr {$c1(vcm) - 0.4}] [expr {$left + 1}] [expr {$c1(vcm) + 0.4}]
pin inp 5 metal3 -56.9 0 -56.1 0.8
pin inn 6 metal3 56.1 0 56.9 0.8
pin aop 7 metal2 [expr {$right - 1}] [expr {$c2(aop) - 0.4}] $right [expr {$c2(aop) + 0.4}]
pin aon 8 metal2 [expr {$right - 1}] [expr {$c2(aon) - 0.4}] $right [expr {$c2(aon) + 0.4}]
track 120.0 112.2 $right
pin cmo 9 metal2 [expr {$right - 1}] 119.6 $right 120.4
pin cmc 10 metal2 $left [expr {$c2(cmc) - 0.4}] [expr {$left + 1}] [expr {$c2(cmc) + 0.4}]
track 115.0 116.7 $right
pin chop 11 metal2 [expr {$right - 1}] 114.6 $right 115.4
track 112.0 127.1 $right
pin outp 12 metal2 [expr {$right - 1}] 111.6 $right 112.4
track 113.4 128.5 $right
pin outn 13 metal2 [expr {$right - 1}] 113.0 $right 113.8

# SAVE
set children {}
foreach {key name} [array get made] { lappend children $name }
writeall force $cell {*}$children
gds write $cell.gds
quit -noprompt
