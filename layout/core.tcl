#------------------------------------------------------------------------------
# core.tcl
# Layout of the integrator core, drawn with the kit's generators
#------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/layout/core.gds. Lengths are in um; the amplifier's axis is x 0.

# ---- helpers: lengths in um, snapped to the 5 nm grid ----
proc q {v} { return [format %.3f [expr {round($v/0.005)*0.005}]] }
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
# wires along x and along y, ends grown by half the width
proc hw {layer y x1 x2 w} { set h [expr {$w/2.0}]; r $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}] }
proc vw {layer x y1 y2 w} { set h [expr {$w/2.0}]; r $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}] }
# vias, metal pads grown to the enclosure rules
proc v1 {x y} { r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}] }
proc v2 {x y} { r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    r m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    r m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}] }
proc v3 {x y} { r via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r m3 [expr {$x-0.21}] [expr {$y-0.165}] [expr {$x+0.21}] [expr {$y+0.165}]
    r m4 [expr {$x-0.165}] [expr {$y-0.21}] [expr {$x+0.165}] [expr {$y+0.21}] }
proc v4 {x y} { r via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    r m4 [expr {$x-0.78}] [expr {$y-0.78}] [expr {$x+0.78}] [expr {$y+0.78}]
    r m5 [expr {$x-0.9}] [expr {$y-0.9}] [expr {$x+0.9}] [expr {$y+0.9}] }
# via 1 on a gate pad (metal 1 along x) and on a minimum-pitch stripe
proc v1p {x y} { r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    r m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}] }
proc v1v {x y} { r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}] }
# stacks, with a metal 3 pad of the minimum area
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v23 {x y} { v2 $x $y; v3 $x $y; r m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }
proc v123 {x y} { v1 $x $y; v23 $x $y }
# substrate (p) or well (n) tap: contact row x1..x2 by y1..y2, 0.17 across
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    r $c $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        r $d [expr {$x1-0.125}] $y1 [expr {$x2+0.125}] $y2
        r li [expr {$x1-0.08}] $y1 [expr {$x2+0.08}] $y2
        if {$metal} { r mcon $x1 $y1 $x2 $y2; r m1 [expr {$x1-0.06}] [expr {$y1-0.03}] [expr {$x2+0.06}] [expr {$y2+0.03}] }
    } else {
        r $d $x1 [expr {$y1-0.125}] $x2 [expr {$y2+0.125}]
        r li $x1 [expr {$y1-0.08}] $x2 [expr {$y2+0.08}]
        if {$metal} { r mcon $x1 $y1 $x2 $y2; r m1 [expr {$x1-0.03}] [expr {$y1-0.06}] [expr {$x2+0.03}] [expr {$y2+0.06}] }
    }
}
# tap row along x with a 0.5 um metal 1 rail
proc rail {kind y x1 x2} { tap $kind $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]; hw m1 $y $x1 $x2 0.5 }
# port label on metal
proc pin {name layer x y} {
    box values [q [expr {$x-0.05}]]um [q [expr {$y-0.05}]]um [q [expr {$x+0.05}]]um [q [expr {$y+0.05}]]um
    label $name c $layer
    port make
}

# ---- devices from the kit's generators ----
# A transistor with its channel centred at x y and no guard ring; w is the
# finger width. Records the contact stripes' x, the gates' x and the pad y.
proc mos {name model x y w l nf args} {
    set p [sky130::${model}_defaults]
    foreach {k v} [list w $w l $l nf $nf guard 0 {*}$args] { dict set p $k $v }
    set g [magic::gencell_makecell sky130::$model {*}$p]
    # Centre the channel, not the cell: a one-sided gate pad shifts the device.
    if {![info exists ::C($g)]} {
        load $g
        box values -200um -200um 200um 200um
        select area nfet,pfet,nfetlvt,pfetlvt
        set u [units]
        units microns
        lassign [select bbox] a b c d
        units {*}$u
        set ::C($g) [list [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]]
        select clear
        load $::TOP
    }
    lassign $::C($g) cx cy
    getcell $g child 0 0 parent [q [expr {$x-$cx}]]um [q [expr {$y-$cy}]]um
    identify $name
    # pitch grows below L 0.185 when there are two fingers or more
    set pitch [expr {(($nf > 1 && $l < 0.185) ? 0.185 : $l) + 0.29}]
    set ::L($name) $l
    set ::S($name) {}
    for {set k 0} {$k <= $nf} {incr k} { lappend ::S($name) [expr {$x + ($k - $nf/2.0)*$pitch}] }
    set ::G($name) {}
    for {set k 0} {$k < $nf} {incr k} { lappend ::G($name) [expr {$x + ($k + 0.5 - $nf/2.0)*$pitch}] }
    set gp [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set ::Y($name) [list [expr {$y - $w/2.0}] [expr {$y + $w/2.0}] [expr {$y - $w/2.0 - $gp}] [expr {$y + $w/2.0 + $gp}]]
}
proc sx {name k} { lindex $::S($name) $k }
proc gx {name k} { lindex $::G($name) $k }
proc ybot {name} { lindex $::Y($name) 0 }
proc ytop {name} { lindex $::Y($name) 1 }
proc padb {name} { lindex $::Y($name) 2 }
proc padt {name} { lindex $::Y($name) 3 }
proc gates {names} { set g {}; foreach n $names { lappend g {*}$::G($n) }; return [lsort -real $g] }
# metal 1 from a stripe's end to y
proc sdrop {name k y} {
    set x [sx $name $k]
    set e [expr {$y < [ybot $name] ? [ybot $name] : [ytop $name]}]
    r m1 [expr {$x-0.115}] $e [expr {$x+0.115}] $y
}
# one-finger dummy: gate pad (top or bottom) tied to both stripes; outer is
# 0 or 1, the other stripe is shared with the array
proc dummytie {n outer where} {
    set ph [expr {(max($::L($n)-0.16,0.17)+0.12)/2.0}]
    set xo [sx $n $outer]; set xi [sx $n [expr {1-$outer}]]; set g [gx $n 0]
    set d [expr {$xi > $xo ? 1 : -1}]
    if {$where eq "top"} {set ye [ytop $n]; set ys [expr {$ye-0.3}]; set yf [expr {[padt $n]+0.115}]} \
    else {set ye [ybot $n]; set ys [expr {$ye+0.3}]; set yf [expr {[padb $n]-0.115}]}
    r m1 [expr {$xo-$d*0.115}] $ys [expr {$g+$d*$ph}] $yf
    r m1 [expr {$g+$d*$ph}] $ys [expr {$xi-$d*0.115}] $ye
}
# one MIM unit of side ::mimside, the bottom plate centred at x y
proc mim {name x y} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $::mimside; dict set p l $::mimside
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]
    getcell $g child 0 0 parent [q $x]um [q $y]um
    identify $name
}

# A row of small devices, bottoms aligned at y, left to right from x. Each
# item is {name model w l nf gatenet stripenets} or {name tap p|n}. Every
# stripe and every gate drops in metal 2 to its net's metal 3 track below the
# row; tracks lists the nets from the top track down. Returns the right edge.
proc devrow {x y items tracks} {
    set ty [expr {$y - 1.3}]
    foreach n $tracks { set T($n) $ty; set ::TRK($n) $ty; set ty [expr {$ty - 0.8}] }
    set pins {}
    set wells {}
    set prevp -1
    foreach it $items {
        lassign $it name model w l nf gate nets
        set isp [expr {$model eq "tap" ? ($w eq "n") : [string match *pfet* $model]}]
        if {$prevp >= 0 && $isp != $prevp} {set x [expr {$x + 0.9}]}
        set prevp $isp
        if {$model eq "tap"} {
            set xc [expr {$x + 0.3}]
            tap $w [expr {$xc-0.085}] [expr {$y+0.1}] [expr {$xc+0.085}] [expr {$y+0.9}]
            v1v $xc [expr {$y+0.5}]
            lappend pins [list $xc [expr {$y+0.5}] [expr {$w eq "p" ? "VSS" : "VDD"}]]
            if {$isp} {lappend wells [list [expr {$xc-0.3}] [expr {$xc+0.3}]]}
            set x [expr {$xc + 0.6}]
            continue
        }
        set le [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
        set pitch [expr {$le + 0.29}]
        set xg [expr {$x + 0.1}]
        set x0 [expr {$xg + 0.44}]
        set xc [expr {$x0 + $nf*$pitch/2.0}]
        mos $name $model $xc [expr {$y + $w/2.0}] $w $l $nf topc 0 botc 1
        set yv [expr {$y + $w/2.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            v1v [sx $name $k] $yv
            lappend pins [list [sx $name $k] $yv [lindex $nets $k]]
        }
        # gate pads joined, taken to the gate line
        hw m1 [padb $name] $xg [gx $name end] 0.23
        v1p $xg [padb $name]
        lappend pins [list $xg [padb $name] $gate]
        if {$isp} {lappend wells [list [expr {$x0-0.6}] [expr {[sx $name end]+0.45}]]}
        set x [expr {[sx $name end] + 0.34}]
    }
    # pin drops and tracks
    foreach p $pins {
        lassign $p px py net
        if {![info exists T($net)]} {error "no track for $net"}
        vw m2 $px $py $T($net) 0.2
        v2 $px $T($net)
        lappend X($net) $px
    }
    foreach n [array names X] {
        set xs [lsort -real $X($n)]
        hw m3 $T($n) [lindex $xs 0] [lindex $xs end] 0.34
        set ::TRX($n) [list [lindex $xs 0] [lindex $xs end]]
    }
    # one well over each run of p devices
    set run {}
    foreach wl $wells {
        if {$run ne {} && [lindex $wl 0] - [lindex $run 1] < 2.0} {lset run 1 [lindex $wl 1]} \
        else { if {$run ne {}} {lappend runs $run}; set run $wl }
    }
    if {$run ne {}} {lappend runs $run}
    if {[info exists runs]} {
        foreach wl $runs { r nwell [lindex $wl 0] [expr {$y-0.8}] [lindex $wl 1] [expr {$y+$::ROWH+0.4}] }
    }
    return $x
}
# Two rows of small devices with a channel between: p devices on a VDD rail
# at yrail, n devices under a VSS rail above, gates facing the channel and
# level, so that no gate via meets a taller neighbour's stripe. Each
# column is {lower upper ?flip?}, a device item {name model w l nf gatenet
# stripenets} or {} in each; a flipped column has its gate access on the
# right, otherwise on the left. Supply stripes run straight to their rail and
# every other pin drops in metal 2 to its net's metal 3 track. Nets share
# tracks left to right, and where a lower and an upper pin of two nets meet
# at one x the lower pin's net takes the lower track. reach lists {net x}
# points that a track must span; fit gives the least tracks and device
# widths below and above, so that blocks side by side share their rails.
# With a mirror map (string map pairs) the columns are the left half, and
# the right half is its mirror image with names and nets mapped, on the
# same tracks. A net whose image also has pins in the left half crosses
# the axis, and the two swap tracks there. Sets ::TRK, ::TRX, ::TRKR and
# ::TRXR (right half), ::NTRACKS, ::AXIS and ::RAIL (both rail heights);
# returns the right edge, or with count set only the tracks it needs.
proc cmosblock {x yrail columns reach {fit {0 0 0}} {mirror {}} {count 0}} {
    set x0 $x
    set cols {}
    foreach col $columns {
        lassign $col lower upper flip
        lappend cols [list $lower $upper [expr {$flip eq "flip"}] L]
    }
    foreach col [lreverse $columns] {
        if {$mirror eq {}} break
        lassign $col lower upper flip
        set image {}
        foreach d [list $lower $upper] {
            if {$d eq {}} { lappend image {}; continue }
            lassign $d name model w l nf gate nets
            lappend image [list [string map $mirror $name] $model $w $l $nf \
                [string map $mirror $gate] [lreverse [string map $mirror $nets]]]
        }
        lappend cols [list {*}$image [expr {$flip ne "flip"}] R]
    }
    # columns across, both devices of a column on its centre
    set devs {}
    foreach col $cols {
        lassign $col lower upper flip side
        set span 0
        foreach d [list $lower $upper] {
            if {$d eq {}} continue
            lassign $d name model w l nf
            set span [expr {max($span, $nf*((($nf > 1 && $l < 0.185) ? 0.185 : $l) + 0.29))}]
        }
        if {$flip} {
            set xc [expr {$x + 0.34 + $span/2.0}]
            set xg [expr {$xc + $span/2.0 + 0.44}]
            set x [expr {$xg + 0.1}]
        } else {
            set xg [expr {$x + 0.1}]
            set xc [expr {$xg + 0.44 + $span/2.0}]
            set x [expr {$xc + $span/2.0 + 0.34}]
        }
        foreach d [list $lower $upper] row {lower upper} {
            if {$d ne {}} { lappend devs [list $row $xc $xg $flip $side {*}$d] }
        }
        if {$side eq "L"} { set axis $x }
    }
    set ::AXIS $axis
    # pins: gate access and every stripe off the supplies
    set pins {}
    foreach d $devs {
        lassign $d row xc xg flip side name model w l nf gate nets
        set pitch [expr {(($nf > 1 && $l < 0.185) ? 0.185 : $l) + 0.29}]
        lappend pins [list $xg $row $gate $side]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets $k]
            if {$net ni {VDD VSS}} { lappend pins [list [expr {$xc + ($k - $nf/2.0)*$pitch}] $row $net $side] }
        }
    }
    # spans of the left half, or of the whole block
    set left {}
    foreach p $pins { if {[lindex $p 3] eq "L"} { lappend left $p } }
    foreach p [concat $left [lmap e $reach {list [lindex $e 1] reach [lindex $e 0] L}]] {
        lassign $p px row net
        if {![info exists lo($net)]} { set lo($net) $px; set hi($net) $px }
        set lo($net) [expr {min($lo($net), $px)}]
        set hi($net) [expr {max($hi($net), $px)}]
    }
    set cross {}
    if {$mirror ne {}} {
        foreach n [array names lo] {
            set image [string map $mirror $n]
            if {$image eq $n} { error "cmosblock: $n has no mirror image" }
            if {[info exists lo($image)]} {
                lappend cross $n
                set hi($n) [expr {$axis - 0.45}]
            }
        }
    }
    foreach p $left {
        lassign $p px row net
        if {$row ne "lower"} continue
        foreach q $left {
            lassign $q qx qrow qnet
            if {$qrow eq "upper" && $qnet ne $net && abs($qx - $px) < 0.4} { lappend below($qnet) $net }
        }
    }
    # tracks from the lower row up, each filled left to right
    set order {}
    foreach n [array names lo] { lappend order [list $lo($n) $n] }
    set order [lmap e [lsort -real -index 0 $order] {lindex $e 1}]
    set done {}
    set ntracks 0
    while {[llength $done] < [llength $order]} {
        set placed {}
        set edge -1e9
        foreach n $order {
            if {$n in $done} continue
            set free 1
            if {[info exists below($n)]} { foreach m $below($n) { if {$m ni $done} { set free 0 } } }
            if {$free && $lo($n) > $edge + 1.2} { lappend placed $n; set track($n) $ntracks; set edge $hi($n) }
        }
        if {$placed eq {}} { error "cmosblock: track order has a cycle" }
        lappend done {*}$placed
        incr ntracks
    }
    if {$count} { return $ntracks }
    lassign $fit mintracks wl wu
    set ntracks [expr {max($ntracks, $mintracks)}]
    set ::NTRACKS $ntracks
    # heights: rails, device edges, tracks
    foreach d $devs {
        lassign $d row xc xg flip side name model w
        if {$row eq "lower"} { set wl [expr {max($wl, $w)}] } else { set wu [expr {max($wu, $w)}] }
    }
    set ylow [expr {$yrail + 0.75}]
    set ytrack [expr {$ylow + $wl + 0.32 + 0.6}]
    set yhigh [expr {$ytrack + ($ntracks - 1)*0.8 + 0.6 + 0.275 + $wu}]
    set yrail2 [expr {$yhigh + 0.75}]
    foreach n [array names lo] {
        set ::TRK($n) [expr {$ytrack + $track($n)*0.8}]
        set ::TRX($n) [list $lo($n) $hi($n)]
        set a [expr {min($lo($n), ($lo($n) + $hi($n))/2.0 - 0.2)}]
        set b [expr {max($hi($n), ($lo($n) + $hi($n))/2.0 + 0.2)}]
        hw m3 $::TRK($n) $a $b 0.34
        if {$mirror eq {}} continue
        set image [string map $mirror $n]
        set ::TRKR($image) $::TRK($n)
        set ::TRXR($image) [list [expr {2*$axis - $hi($n)}] [expr {2*$axis - $lo($n)}]]
        hw m3 $::TRK($n) [expr {2*$axis - $b}] [expr {2*$axis - $a}] 0.34
    }
    # devices, gate bars, supply stripes and pin vias
    set drops {}
    foreach d $devs {
        lassign $d row xc xg flip side name model w l nf gate nets
        if {$row eq "lower"} {
            set ym [expr {$ylow + $wl - $w/2.0}]
            mos $name $model $xc $ym $w $l $nf topc 1 botc 0
            set ypad [padt $name]
            set ysupply $yrail
        } else {
            set ym [expr {$yhigh - $wu + $w/2.0}]
            mos $name $model $xc $ym $w $l $nf topc 0 botc 1
            set ypad [padb $name]
            set ysupply $yrail2
        }
        hw m1 $ypad $xg [gx $name [expr {$flip ? 0 : "end"}]] 0.23
        v1p $xg $ypad
        lappend drops [list $xg $ypad $gate $side]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets $k]
            if {$net in {VDD VSS}} {
                sdrop $name $k $ysupply
            } else {
                v1v [sx $name $k] $ym
                lappend drops [list [sx $name $k] $ym $net $side]
            }
        }
    }
    foreach p $drops {
        lassign $p px py net side
        set ty [expr {$side eq "R" ? $::TRKR($net) : $::TRK($net)}]
        vw m2 $px $py $ty 0.2
        v2 $px $ty
    }
    # crossing nets swap tracks at the axis, one in metal 4 over the other
    # in metal 2
    set xa [expr {$axis - 0.45}]; set xb [expr {$axis + 0.45}]
    foreach a $cross {
        set b [string map $mirror $a]
        if {[string compare $a $b] > 0} continue
        set ta $::TRK($a); set tb $::TRK($b)
        v3 $xa $ta; vw m4 $xa $ta $tb 0.4; hw m4 $tb $xa $xb 0.4; v3 $xb $tb
        v2 $xa $tb; vw m2 $xa $tb $ta 0.2; hw m2 $ta $xa $xb 0.2; v2 $xb $ta
    }
    # rails, taps and the well of the lower row
    set xl [expr {$x0 - 0.2}]
    set xr [expr {$x - 0.1}]
    rail n $yrail $xl $xr
    rail p $yrail2 $xl $xr
    r nwell [expr {$xl - 0.4}] [expr {$yrail - 0.5}] [expr {$xr + 0.4}] [expr {$ylow + $wl + 0.55}]
    set ::RAIL [list $yrail $yrail2]
    return $x
}
load core -silent
set TOP core
snap internal

# ---- amplifier ----
# Input pair: two mirrored halves of ABBAABBA (A = MINP, gate VREF; B = MINM,
# gate IN), 2-finger cells sharing their tail stripes, a dummy finger at each
# end, and a substrate tap column on the axis. 16 fingers of 43.75 a side
# keep the extracted device count down.
set pw 43.75
set pp 0.99
set yp [expr {0.9 + 0.275 + $pw/2}]
set ya [expr {$yp + $pw/2 + 0.275}]
set yb [expr {$yp - $pw/2 - 0.275}]
set pairA {}; set pairB {}; set pairT {}
foreach s {-1 1} {
    set x0 [expr {$s*0.75}]
    set i 0
    foreach c {A B B A A B B A} {
        set xc [expr {$x0 + $s*(2*$pp + 2*$pp*$i)}]
        set n pair$c$s$i
        if {$c eq "A"} {mos $n sky130_fd_pr__nfet_01v8_lvt $xc $yp $pw 0.7 2 topc 1 botc 0; lappend pairA $n} \
        else {mos $n sky130_fd_pr__nfet_01v8_lvt $xc $yp $pw 0.7 2 topc 0 botc 1; lappend pairB $n}
        lappend pairT [sx $n 0] [sx $n 2]
        incr i
    }
    foreach {n xd} [list pairDi$s [expr {$x0 + $s*0.5*$pp}] pairDo$s [expr {$x0 + $s*17.5*$pp}]] {
        mos $n sky130_fd_pr__nfet_01v8_lvt $xd $yp $pw 0.7 1 topc 0 botc 1
        lappend pairT [sx $n 0] [sx $n 1]
        # dummy gate on its own stripes (tail)
        r m1 [expr {min([sx $n 0],[sx $n 1])-0.115}] [expr {$yb-0.115}] [expr {max([sx $n 0],[sx $n 1])+0.115}] [expr {[ybot $n]+0.3}]
    }
}
# gate bars: VREF on top, IN below, one per half, bridged in metal 2 over
# the inner dummies' pads
foreach s {-1 1} {
    set g [gates [list pairA${s}0 pairA${s}7]]; hw m1 $ya [lindex $g 0] [lindex $g end] 0.23
    set g [gates [list pairB${s}1 pairB${s}6]]; hw m1 $yb [lindex $g 0] [lindex $g end] 0.23
}
v1p [gx pairA-10 0] $ya; v1p [gx pairA10 0] $ya
hw m2 $ya [gx pairA-10 0] [gx pairA10 0] 0.3
v1p [gx pairB-11 0] $yb; v1p [gx pairB11 0] $yb
hw m2 $yb [gx pairB-11 0] [gx pairB11 0] 0.3
# tail halves: nfet L 1, 2 fingers of 45 beyond tap columns
set yt [expr {$yp - 0.2}]
foreach s {-1 1} {
    mos tail$s sky130_fd_pr__nfet_01v8 [expr {$s*21.12}] $yt 45 1 2 topc 1 botc 0
    lappend pairT [sx tail$s 1]
    sdrop tail$s 0 -0.4
    sdrop tail$s 2 -0.4
    hw m1 [padt tail$s] [gx tail$s 0] [gx tail$s 1] 0.23
    # tap columns between pair and tail
    tap p [expr {$s*19.2-0.085}] [expr {[ybot tail$s]+0.2}] [expr {$s*19.2+0.085}] [expr {[ytop tail$s]-0.2}]
    vw m1 [expr {$s*19.2}] -0.4 46.3 0.23
    r li [expr {$s*19.2-0.085}] -0.4 [expr {$s*19.2+0.085}] 46.3
}
# centre tap column, local interconnect under the gate bars
tap p -0.085 [expr {$yp-$pw/2+0.125}] 0.085 [expr {$yp+$pw/2-0.125}] 0
r li -0.085 -0.4 0.085 46.3
rail p -0.4 -23.0 23.0
rail p 46.3 -23.0 23.0
# tail gates joined over the top, in metal 2
set yvbn 46.1
v1p [gx tail-1 1] [padt tail-1]; v1p [gx tail1 0] [padt tail1]
vw m2 [gx tail-1 1] [padt tail-1] $yvbn 0.3; vw m2 [gx tail1 0] [padt tail1] $yvbn 0.3
hw m2 $yvbn [gx tail-1 1] [gx tail1 0] 0.3
# straps over the pair: tail, drains
set ytail 13.05; set ydp 29.05; set ydm 33.05
hw m2 $ytail [lindex [lsort -real $pairT] 0] [lindex [lsort -real $pairT] end] 0.8
foreach x $pairT { v1 $x $ytail }
set xs {}; foreach n $pairA { v1 [sx $n 1] $ydp; lappend xs [sx $n 1] }
hw m2 $ydp [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.8
set xs {}; foreach n $pairB { v1 [sx $n 1] $ydm; lappend xs [sx $n 1] }
hw m2 $ydm [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.8

# Cascode row: MCASP MNCL mirror MNCR MCASM, tops aligned
set y2t 72.4
mos casP sky130_fd_pr__nfet_01v8_lvt -13 [expr {$y2t-12.5}] 25 0.15 2 viasrc -20
mos casM sky130_fd_pr__nfet_01v8_lvt 13 [expr {$y2t-12.5}] 25 0.15 2 viasrc -20
mos sinkcasL sky130_fd_pr__nfet_01v8 -7 [expr {$y2t-5}] 10 0.5 2 topc 1 botc 0 viasrc -20
mos sinkcasR sky130_fd_pr__nfet_01v8 7 [expr {$y2t-5}] 10 0.5 2 topc 1 botc 0 viasrc -20
# mirror sinks ABBA (A = MNL, B = MNR), gates on MIRROR, dummies on VSS
set ym [expr {$y2t-1.5}]
set i 0
foreach c {A B B A} {
    mos mir$c$i sky130_fd_pr__nfet_01v8 [expr {-4.95 + 2*$pp + 2*$pp*$i}] $ym 3 0.7 2 topc 1 botc 0
    sdrop mir$c$i 0 46.3; sdrop mir$c$i 2 46.3
    incr i
}
foreach {n xd} [list mirD0 [expr {-4.95+0.5*$pp}] mirD1 [expr {4.95-0.5*$pp}]] {
    mos $n sky130_fd_pr__nfet_01v8 $xd $ym 3 0.7 1 topc 1 botc 0
    sdrop $n 0 46.3; sdrop $n 1 46.3
    dummytie $n [expr {$n eq "mirD0" ? 0 : 1}] top
}
hw m1 [padt mirA0] [gx mirA0 0] [gx mirA3 1] 0.23
# sink straps: SINKL (A mids, MNCL outer), SINKR (B mids, MNCR outer)
hw m2 70.0 [sx sinkcasL 0] [sx mirA3 1] 0.3
foreach x [list [sx sinkcasL 0] [sx sinkcasL 2] [sx mirA0 1] [sx mirA3 1]] { v1 $x 70.0 }
hw m2 70.8 [sx mirB1 1] [sx sinkcasR 2] 0.3
foreach x [list [sx sinkcasR 0] [sx sinkcasR 2] [sx mirB1 1] [sx mirB2 1]] { v1 $x 70.8 }
# MIRROR: bar to MNCL drain; OUT at MNCR drain
v1p [gx mirA0 0] [padt mirA0]
vw m2 [gx mirA0 0] [padt mirA0] 71.6 0.3
hw m2 71.6 [gx mirA0 0] [sx sinkcasL 1] 0.3
v12 [sx sinkcasL 1] 71.6
v12 [sx sinkcasR 1] 71.6
# cascode gates VBNC: bars, one metal 2 line over the rail
foreach n {sinkcasL sinkcasR} { hw m1 [padt $n] [gx $n 0] [gx $n 1] 0.23 }
set yvbnc 75.0
foreach n {casP casM} {
    # pads alternate, finger 0 below and finger 1 above: joined outside
    set xo [expr {[sx $n 0] - 0.7}]
    v1p [gx $n 0] [padb $n]; v1p [gx $n 1] [padt $n]
    hw m2 [padb $n] [gx $n 0] $xo 0.3
    hw m2 [padt $n] [gx $n 1] $xo 0.3
    vw m2 $xo [padb $n] $yvbnc 0.2
}
foreach n {sinkcasL sinkcasR} { v1p [gx $n 1] [padt $n]; vw m2 [gx $n 1] [padt $n] $yvbnc 0.2 }
hw m2 $yvbnc [expr {[sx casP 0]-0.7}] [expr {[sx casM 0]-0.7}] 0.2
# cascode sources on the pair drains, metal 3 down
foreach {n yd} [list casP $ydp casM $ydm] {
    set yc 50.0
    v1 [sx $n 0] $yc; v1 [sx $n 2] $yc
    hw m2 $yc [sx $n 0] [sx $n 2] 0.3
    v2 [sx $n 1] $yc; v2 [sx $n 1] $yd
    vw m3 [sx $n 1] $yc $yd 0.3
    v12 [sx $n 1] 70.0
}
rail p 73.6 -16.0 16.0

# Folding row: MPL/MPR as ABBAABBA (A = MPL on FOLDL, B = MPR on FOLDR), pfet
# L 1, fingers of 33.75, gates on VBP below; cascodes MPCL and MPCR beside.
set pfw 33.75
set pfp 1.29
set yP0 79.0
set yPc [expr {$yP0 + $pfw/2}]
set yPt [expr {$yP0 + $pfw}]
set yrail 113.5
set i 0
set pA {}; set pB {}; set pV {}
foreach c {A B B A A B B A} {
    set n fold$c$i
    mos $n sky130_fd_pr__pfet_01v8 [expr {-11.61 + 2*$pfp + 2*$pfp*$i}] $yPc $pfw 1 2 topc 0 botc 1 viasrc +7
    if {$c eq "A"} {lappend pA $n} else {lappend pB $n}
    lappend pV [sx $n 0] [sx $n 2]
    incr i
}
foreach {n xd} [list foldD0 [expr {-11.61+0.5*$pfp}] foldD1 [expr {11.61-0.5*$pfp}]] {
    mos $n sky130_fd_pr__pfet_01v8 $xd $yPc $pfw 1 1 topc 0 botc 1
    lappend pV [sx $n 0] [sx $n 1]
    dummytie $n [expr {$n eq "foldD0" ? 0 : 1}] bottom
}
foreach x [lsort -unique -real $pV] { r m1 [expr {$x-0.115}] $yPt [expr {$x+0.115}] $yrail }
hw m1 [padb foldA0] [gx foldA0 0] [gx foldA7 1] 0.23
# cascodes
foreach {n s} {cascL -1 cascR 1} {
    mos $n sky130_fd_pr__pfet_01v8_lvt [expr {$s*14.5}] [expr {$yPt - 15}] 30 0.35 2 topc 0 botc 1 viasrc +20
    hw m1 [padb $n] [gx $n 0] [gx $n 1] 0.23
}
# straps: FOLDL, FOLDR, MIRROR and OUT
# Sources and drains carry metal 1 only near their straps: the folding nodes
# then see less coupling to the gates and to VDD.
set yfl 84.5; set yfr 86.0; set ymo 83.3; set yal 79.6; set yar 81.0
foreach x [list [sx cascL 0] [sx cascL 2]] { v1 $x $yfl }
hw m2 $yfl [sx cascL 0] -13 0.4
foreach x [list [sx cascR 0] [sx cascR 2]] { v1 $x $yfr }
hw m2 $yfr 13 [sx cascR 2] 0.4
foreach n $pA { v1 [sx $n 1] $yal }
hw m2 $yal -13 17.5 0.4
foreach n $pB { v1 [sx $n 1] $yar }
hw m2 $yar [sx foldB1 1] 13 0.4
v1 [sx cascL 1] $ymo; hw m2 $ymo [sx cascL 1] -7 0.4
v1 [sx cascR 1] $ymo; hw m2 $ymo [sx cascR 1] 7 0.4
# verticals from the cascode row
v2 -13 $yfl; v2 -13 $yal; vw m3 -13 70.0 $yfl 0.4
v2 13 $yfr; v2 13 $yar; vw m3 13 70.0 $yfr 0.4
v2 -7 $ymo;  vw m3 -7 71.6 $ymo 0.4
v2 7 $ymo;   vw m3 7 71.6 $ymo 0.4
# well, well taps and rail
r nwell -16.6 78.3 16.6 [expr {$yrail + 0.7}]
rail n $yrail -16.0 16.0
foreach s {-1 1} {
    tap n [expr {$s*12.4-0.085}] [expr {$yP0+0.2}] [expr {$s*12.4+0.085}] [expr {$yPt-0.2}]
    vw m1 [expr {$s*12.4}] [expr {$yP0+0.1}] $yrail 0.23
    r li [expr {$s*12.4-0.085}] [expr {$yP0+0.1}] [expr {$s*12.4+0.085}] $yrail
}
# bias lines: VBP at its bar, VBPC over the row, VBNC below
set yvbp [padb foldA0]
v1p [gx foldA0 0] $yvbp
set yvbpc 81.9
foreach n {cascL cascR} { v1p [gx $n 0] [padb $n]; vw m2 [gx $n 0] [padb $n] $yvbpc 0.3 }
hw m2 $yvbpc [gx cascL 0] [gx cascR 0] 0.3

# ---- offset DAC: a column of identical 1 x 6 sinks ----
# Unit counts follow circuits/offset_dac.spice: binary bits, then the fixed
# pre-injection as {drain net, units}.
set dacbits {D4 16 D3 8 D2 4 D1 2 D0 1}
set preinjection {FOLDR 3}
# Each bit's units sit in pairs mirrored about the column's centre, odd
# units in the middle, so every bit shares the column's centroid. The
# pre-injection units sit at the top, next to the folding-node line.
set counts [dict create {*}$dacbits]
set half {}; set mid {}
set left $counts
dict for {n c} $counts { if {$c % 2} {lappend mid $n} }
while {1} {
    set any 0
    dict for {n c} $left { if {$c >= 2} { lappend half $n; dict set left $n [expr {$c-2}]; set any 1 } }
    if {!$any} break
}
set order [concat $half $mid [lreverse $half] [lrepeat [lindex $preinjection 1] PRE]]
set dnets [concat [dict keys $dacbits] PRE]
set xd 30.0; set yd0 2.0; set dpitch 1.8
set xdl [expr {$xd + 4.0}]
proc dline {n} { expr {$::xdl + 0.6*[lsearch $::dnets $n] + ($n eq "PRE" ? 0.8 : 0.0)} }
set i 0
foreach n [concat DUMMY $order DUMMY] {
    set y [expr {$yd0 + $i*$dpitch}]
    mos dac$i sky130_fd_pr__nfet_01v8 $xd $y 1 6 1 topc 1 botc 0 polycov 50 viagate 50
    if {$n eq "DUMMY"} {
        hw m1 $y [sx dac$i 0] [sx dac$i 1] 0.3
        vw m1 $xd $y [padt dac$i] 0.4
    } else {
        set xl [dline $n]
        hw m1 $y [sx dac$i 1] $xl 0.23
        v1p $xl $y
    }
    incr i
}
set ndac $i
set ydtop [expr {$yd0 + ($ndac-1)*$dpitch}]
# gates on VBN, sources on the tap column
vw m1 $xd [padt dac1] [padt dac[expr {$ndac-2}]] 0.4
r m1 [expr {$xd-4.1}] [expr {$yd0-0.5}] [expr {[sx dac0 0]+0.115}] [expr {$ydtop+0.5}]
tap p [expr {$xd-4.0-0.085}] $yd0 [expr {$xd-4.0+0.085}] $ydtop
# drain lines up to the switches
foreach n $dnets {
    set i0 [lsearch [concat DUMMY $order] $n]
    vw m2 [dline $n] [expr {$yd0 + $i0*$dpitch}] $ydtop 0.3
}

# ---- offset DAC steering switches and bit inverters ----
set ROWH 0.84
set items {}
lappend items {dacT0 tap p}
foreach k {4 3 2 1 0} {
    lappend items [list dacL$k sky130_fd_pr__nfet_01v8 0.42 0.15 1 O$k [list FOLDL D$k]]
    lappend items [list dacR$k sky130_fd_pr__nfet_01v8 0.42 0.15 1 N$k [list D$k FOLDR]]
}
foreach k {4 3 2 1 0} { lappend items [list dacNI$k sky130_fd_pr__nfet_01v8 0.42 0.15 1 O$k [list N$k VSS]] }
lappend items {dacT1 tap p}
foreach k {4 3 2 1 0} { lappend items [list dacPI$k sky130_fd_pr__pfet_01v8 0.84 0.15 1 O$k [list N$k VDD]] }
lappend items {dacT2 tap n}
set dacx1 [devrow 40.0 100.0 $items {FOLDL O4 FOLDR D4 D3 D2 D1 D0 O3 O2 O1 O0 N4 N3 N2 N1 N0 VSS VDD}]

# FOLDL and FOLDR to the offset switches in metal 4, kept apart
set yml $yal; set ymr 83.0
v23 17.5 $yml; hw m4 $yml 17.5 40.8 0.4; vw m4 40.8 $yml $TRK(FOLDL) 0.4
v3 13 $ymr;  hw m4 $ymr 13 38.6 0.4; vw m4 38.6 $ymr $TRK(FOLDR) 0.4
hw m3 $TRK(FOLDL) 40.8 [lindex $TRX(FOLDL) 1] 0.34
hw m3 $TRK(FOLDR) 38.6 [lindex $TRX(FOLDR) 1] 0.34
v3 40.8 $TRK(FOLDL); v3 38.6 $TRK(FOLDR)
# sink drains onto the switch tracks; pre-injection onto its metal 4 line
foreach n $dnets {
    set x [dline $n]
    if {$n eq "PRE"} {
        set y [expr {[lindex $preinjection 0] eq "FOLDL" ? $yml : $ymr}]
        vw m2 $x $ydtop $y 0.3
        v23 $x $y
        continue
    }
    vw m2 $x $ydtop $TRK($n) 0.3
    v2 $x $TRK($n)
    hw m3 $TRK($n) $x [lindex $TRX($n) 1] 0.34
}
# sink gates on VBN
hw m2 $yvbn [gx tail1 0] $xd 0.3
v1 $xd $yvbn
# VSS: amplifier rails, sink column and switch track
hw m1 46.3 23.0 26.5 0.5
hw m1 73.6 16.0 26.5 0.5
vw m1 26.45 $ydtop $TRK(VSS) 0.5
v1 26.45 $TRK(VSS); v2 26.45 $TRK(VSS)
hw m3 $TRK(VSS) 26.45 [lindex $TRX(VSS) 1] 0.34
# VDD: amplifier rail to the switch track, right of the switches
set xvdd [expr {$dacx1 + 1.5}]
hw m1 $yrail 16.0 $xvdd 0.5
v123 $xvdd $yrail
vw m4 $xvdd $yrail $TRK(VDD) 0.4
hw m3 $TRK(VDD) [lindex $TRX(VDD) 0] $xvdd 0.34
v3 $xvdd $TRK(VDD)
# offset code inputs, labelled at the right end
set dacright [expr {$dacx1 + 0.5}]
foreach k {4 3 2 1 0} { hw m3 $TRK(O$k) [lindex $TRX(O$k) 1] $dacright 0.34 }

# ---- MIM array: 8 x 6 units, the outer ring dummies ----
# Unit of side a about its bottom plate's centre, with h = a/2: bottom
# plate m3 x +-(h+0.93), y +-(h+0.2); top plate pad m4 x -(h+0.535) to
# h-0.925, y +-(h-0.195); bottom contact strip m4 x h+0.43 to h+0.91.
# Units of 7.53 um, as in the schematic: 118 fF in the model, and about
# 125 fF with the plate fringe that the extraction adds.
set mimside 7.53
set ha [expr {$mimside/2.0}]
set cpx [expr {$mimside + 3.86}]; set cpy [expr {$mimside + 2.4}]
set cax 0.0; set cay -58.5
set ychan -26.6
proc cu {c r} { list [expr {$::cax + ($c-3.5)*$::cpx}] [expr {$::cay + (2.5-$r)*$::cpy}] }
# active 6 x 4: centre columns 3 and 4 hold OUT in rows 1 and 4, TOP on
# one diagonal and dummies on the other; the rest integration
# An even active width leaves no centre column, so two injection units
# share the array's centre only on a diagonal.
proc role {c r} {
    if {$c == 0 || $c == 7 || $r == 0 || $r == 5} {return dummy}
    if {$c == 3 || $c == 4} {
        if {$r == 1 || $r == 4} {return comp}
        if {($c == 3 && $r == 2) || ($c == 4 && $r == 3)} {return inj}
        return dummy
    }
    return int
}
for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        lassign [cu $c $r] x y
        mim cap_${c}_$r $x $y
        if {[role $c $r] eq "dummy"} {
            # top plate tied to its own bottom contact
            r m4 [expr {$x+$ha-1.38}] [expr {$y-3.0}] [expr {$x+$ha+0.72}] [expr {$y+3.0}]
        }
    }
}
# bottom plate bridges in m3 between same-net neighbours, top plate bridges
# in m4 down each column
proc bnet {c r} { switch [role $c $r] { dummy - comp {return VSS} int {return VFB} inj {return BOT} } }
proc tnet {c r} { switch [role $c $r] { dummy {return VSS} int {return IN} inj {return TOP} comp {return OUT} } }
for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        lassign [cu $c $r] x y
        if {$c < 7 && [bnet $c $r] eq [bnet [expr {$c+1}] $r]} {
            r m3 [expr {$x+$::ha+0.82}] [expr {$y-2.0}] [expr {$x+$::cpx-$::ha-0.82}] [expr {$y+2.0}]
        }
        if {$r < 5 && [bnet $c $r] eq [bnet $c [expr {$r+1}]]} {
            r m3 [expr {$x-3.0}] [expr {$y-$::cpy+$::ha+0.12}] [expr {$x+3.0}] [expr {$y-$::ha-0.12}]
        }
        if {$r < 5 && [tnet $c $r] eq [tnet $c [expr {$r+1}]] && [role $c $r] ne "dummy"} {
            r m4 [expr {$x-3.0}] [expr {$y-$::cpy+$::ha-0.28}] [expr {$x+1.5}] [expr {$y-$::ha+0.28}]
        }
    }
}
# VFB halves joined in metal 2 under the centre columns
set yu [expr {[lindex [cu 2 3] 1] - $cpy/2.0}]
foreach c {2 5} { set x [lindex [cu $c 3] 0]; v2 [expr {$x-0.4}] $yu; v2 [expr {$x+0.4}] $yu }
hw m2 $yu [lindex [cu 2 3] 0] [lindex [cu 5 3] 0] 0.6
# IN: one metal 5 bar over row 4
set yr [lindex [cu 1 4] 1]
foreach c {1 2 5 6} { v4 [expr {[lindex [cu $c 4] 0]-0.73}] $yr }
hw m5 $yr [expr {[lindex [cu 1 4] 0]-0.73}] [expr {[lindex [cu 6 4] 0]-0.73}] 2.0
# OUT: channel between columns 3 and 4, down through the ring to row 4;
# column 4 units straight from the channel, column 3 units through the
# row gaps next to the ring
set xout [expr {[lindex [cu 3 0] 0] + $cpx/2.0 + 0.27}]
foreach {r d} {1 1 4 -1} {
    lassign [cu 3 $r] x y
    set yg [expr {$y + $d*$cpy/2.0}]
    r m4 [expr {$x+1.6}] [expr {$y+$d*3.0}] [expr {$x+2.6}] [expr {$yg-$d*0.4}]
    r m4 [expr {$x+1.6}] [expr {$yg-0.4}] [expr {$xout+0.4}] [expr {$yg+0.4}]
    lassign [cu 4 $r] x y
    r m4 $xout [expr {$y-0.5}] [expr {$x-$ha-0.42}] [expr {$y+0.5}]
}
vw m4 $xout [expr {[lindex [cu 3 4] 1]-$cpy/2.0}] $ychan 0.8
# TOP: channel between columns 2 and 3 from unit (3,2), and a metal 5
# bridge over the OUT channel to unit (4,3)
set xtop [expr {[lindex [cu 2 0] 0] + $cpx/2.0 + 0.27}]
lassign [cu 3 2] x y; r m4 [expr {$xtop-0.4}] [expr {$y-0.5}] [expr {$x-$ha-0.42}] [expr {$y+0.5}]
vw m4 $xtop $y $ychan 0.8
r m4 [expr {$x+1.6}] $cay [expr {$x+2.6}] [expr {$y-3.0}]
v4 [expr {$x+2.1}] $cay
lassign [cu 4 3] x y
r m4 [expr {$x-2.6}] $cay [expr {$x-1.6}] [expr {$y+3.0}]
v4 [expr {$x-2.1}] $cay
hw m5 $cay [expr {[lindex [cu 3 2] 0]+2.1}] [expr {$x-2.1}] 1.6
# BOT: metal 2 under the contact strips, from unit (4,3) to unit (3,2)
set xinjection [expr {[lindex [cu 3 2] 0] + $ha + 0.67}]
lassign [cu 4 3] x y
v2 [expr {$x+$ha+0.67}] $y
hw m2 $y $xinjection [expr {$x+$ha+0.67}] 0.3
vw m2 $xinjection $y [lindex [cu 3 2] 1] 0.3

# ---- steering and reset switches with their drivers ----
# Steering switches in a row of two mirror halves about the BOT riser, the
# reference side left and the summing side right. From the axis out: the
# NMOS switch and the PMOS dummy on one gate line, a well tap, the PMOS
# switch and the NMOS dummy on the other. Mirror halves give the antiphase
# gate lines of each side the same coupling to BOT, so what one side's
# lines leave on BOT the other side's take back. BOT stripes run down to a
# strap; the other stripes rise in metal 2 to their side's VREF or IN
# strap, and the gate lines come down in metal 4 from the driver above.
set nl sky130_fd_pr__nfet_01v8_lvt
set pl sky130_fd_pr__pfet_01v8_lvt
set n1 sky130_fd_pr__nfet_01v8
set p1 sky130_fd_pr__pfet_01v8
set xaxis -3.5
set ysw -18.8
set ybotstrap -23.4
set yvsslow -24.2
set yside -17.5
set ybar [expr {$ysw + 0.2975}]
set xbot {}
foreach {s side} {-1 ref 1 sum} {
    # x of each part, out from the axis
    foreach {k d} {nsw 0.6 pdummy 2.4 tap 3.6 psw 5.45 ndummy 7.85} { set X($k) [expr {$xaxis + $s*$d}] }
    mos st${side}Nsw $nl $X(nsw) [expr {$ysw - 0.5}] 1 0.15 1 topc 1 botc 0
    mos st${side}Pdummy $pl $X(pdummy) [expr {$ysw - 2.0}] 4 0.35 2 topc 1 botc 0
    mos st${side}Psw $pl $X(psw) [expr {$ysw - 2.0}] 4 0.35 4 topc 1 botc 0
    mos st${side}Ndummy $nl $X(ndummy) [expr {$ysw - 0.25}] 0.5 0.15 1 topc 1 botc 0
    # BOT stripes, the NMOS switch's inner one
    set inner [expr {$s > 0 ? 0 : 1}]
    set botstripes [list [list st${side}Nsw $inner]]
    foreach k {0 1 2} { lappend botstripes [list st${side}Pdummy $k] }
    foreach k {0 2 4} { lappend botstripes [list st${side}Psw $k] }
    foreach k {0 1} { lappend botstripes [list st${side}Ndummy $k] }
    foreach b $botstripes { lassign $b n k; sdrop $n $k $ybotstrap; lappend xbot [sx $n $k] }
    # side stripes up to the side strap
    set sidestripes [list [list st${side}Nsw [expr {1-$inner}]] [list st${side}Psw 1] [list st${side}Psw 3]]
    set xs {}
    foreach b $sidestripes {
        lassign $b n k
        v1v [sx $n $k] [expr {$ysw - 0.3}]
        vw m2 [sx $n $k] [expr {$ysw - 0.3}] $yside 0.2
        lappend xs [sx $n $k]
    }
    set XSIDE($side) [lsort -real $xs]
    # gate lines: ngate over the NMOS switch and PMOS dummy, pgate over the
    # PMOS switch and NMOS dummy
    r m1 [expr {$X(nsw) - $s*0.145}] [expr {$ysw + 0.16}] [expr {$X(pdummy) + $s*0.475}] [expr {$ysw + 0.435}]
    r m1 [expr {$X(psw) - $s*1.115}] [expr {$ysw + 0.16}] [expr {$X(ndummy) + $s*0.145}] [expr {$ysw + 0.435}]
    set XGATE(${side}_ngate) $X(pdummy)
    set XGATE(${side}_pgate) [expr {$xaxis + $s*7.0}]
    # well with its tap column up to the driver's VDD rail
    r nwell [expr {$X(pdummy) - $s*0.965}] [expr {$ysw - 4.45}] [expr {$X(psw) + $s*1.605}] [expr {$ysw + 0.55}]
    tap n [expr {$X(tap) - 0.085}] [expr {$ysw - 3.8}] [expr {$X(tap) + 0.085}] [expr {$ysw - 0.2}]
}
set xbot [lsort -real $xbot]
hw m1 $ybotstrap [lindex $xbot 0] [lindex $xbot end] 0.3
rail p $yvsslow [expr {[lindex $xbot 0] - 1.0}] [expr {[lindex $xbot end] + 1.0}]
hw m2 $yside [lindex $XSIDE(ref) 0] [lindex $XSIDE(ref) end] 0.3
hw m2 $yside [lindex $XSIDE(sum) 0] [lindex $XSIDE(sum) end] 0.3

# Steering driver above the switches: the reference half, mirrored for the
# summing half, holds the gate inverters, the NOR and the other side's gap
# delay, so that the nets of the gap run between neighbours and only the
# strongly driven ngate lines cross the axis. Mirror halves load both sides
# alike. Signals run out from the axis, each output on the stripe far from
# its own input, so that no gap node couples to the node that drives it.
# STEER and steer_b run over the VSS rail to the input inverter at the
# reset block, away from the gate lines.
set halfdriver [list \
  [list [list refPgn $p1 2 0.15 1 ref_pgate {ref_ngate VDD}] [list refNgn $n1 1 0.15 1 ref_pgate {ref_ngate VSS}] flip] \
  [list [list refPgp $p1 2 0.15 1 ref_enable {ref_pgate VDD}] [list refNgp $n1 1 0.15 1 ref_enable {ref_pgate VSS}] flip] \
  [list [list refPnora $p1 1.68 0.15 1 STEER:nor {VDD ref_nor_stack}] [list refNnora $n1 0.42 0.15 1 STEER:nor {ref_enable VSS}] flip] \
  [list [list refPnorb $p1 1.68 0.15 1 sum_delayed {ref_enable ref_nor_stack}] [list refNnorb $n1 0.42 0.15 1 sum_delayed {ref_enable VSS}] flip] \
  [list [list sumPdb $p1 0.84 0.4 1 sum_delay_mid {sum_delayed VDD}] [list sumNdb $n1 0.42 0.4 1 sum_delay_mid {sum_delayed VSS}] flip] \
  [list [list sumPda $p1 0.84 0.4 1 sum_ngate {sum_delay_mid VDD}] [list sumNda $n1 0.42 0.4 1 sum_ngate {sum_delay_mid VSS}] flip] \
  [list {} {} flip] ]
set width 0
foreach col $halfdriver {
    set span 0
    if {[lindex $col 0] ne {}} {
        lassign [lindex $col 0] name model w l nf
        set span [expr {$nf*((($nf > 1 && $l < 0.185) ? 0.185 : $l) + 0.29)}]
    }
    set width [expr {$width + 0.88 + $span}]
}
# Reset T-switch and its driver, after the steering's input inverter, in a
# block on the same rails right of the steering. Switches without a partner
# of the same gate and stripes take a column of their own.
set xin [expr {[lindex [cu 5 4] 0] - 0.73}]
set xfeedback [expr {[lindex [cu 5 0] 0] + 1.5}]
# VREF comes down over the hold switches
set xresetvref 14.2
set reset [list \
  [list [list stPin $p1 0.84 0.15 1 STEER:inverter {VDD steer_b:inverter}] [list stNin $n1 0.42 0.15 1 STEER:inverter {VSS steer_b:inverter}]] \
  [list [list rsPa $p1 0.84 0.15 1 RESET {VDD reset_b}] [list rsNa $n1 0.42 0.15 1 RESET {VSS reset_b}]] \
  [list [list rsPb $p1 0.84 0.15 1 reset_b {VDD reset_buffered}] [list rsNb $n1 0.42 0.15 1 reset_b {VSS reset_buffered}]] \
  [list [list rsPsum $pl 3 0.35 2 reset_b {IN middle IN}] {}] \
  [list {} [list rsNsum $nl 1 0.15 1 reset_buffered {IN middle}]] \
  [list [list rsPhold $pl 1 0.35 1 reset_buffered {VREF middle}] [list rsNhold $nl 0.42 0.15 1 reset_b {VREF middle}]] \
  [list [list rsPout $pl 3 0.35 2 reset_b {FB middle FB}] {}] \
  [list {} [list rsNout $nl 1 0.15 1 reset_buffered {middle FB}]] ]
# both blocks on the rails of the one that needs more tracks, VA down the
# lane between them
set ydriver [expr {$yside + 1.1}]
set xdriver [expr {$xaxis - $width}]
set xoutlane [expr {$xaxis + $width + 1.0}]
set xreset [expr {$xaxis + $width + 2.0}]
set steerreach [list [list ref_ngate $XGATE(ref_ngate)] [list ref_pgate $XGATE(ref_pgate)]]
set resetreach [list [list IN $xin] [list FB $xfeedback] [list VREF $xresetvref]]
set mirror {ref sum sum ref STEER steer_b}
set ntracks [expr {max([cmosblock $xdriver $ydriver $halfdriver $steerreach {0 0 0} $mirror 1], \
    [cmosblock $xreset $ydriver $reset $resetreach {0 0 0} {} 1])}]
set xdriver1 [cmosblock $xdriver $ydriver $halfdriver $steerreach [list $ntracks 3 1] $mirror]
if {abs($AXIS - $xaxis) > 0.001} { error "driver axis $AXIS off the switch axis $xaxis" }
set steerrails $RAIL
cmosblock $xreset $ydriver $reset $resetreach [list $ntracks 3 1]
if {$RAIL ne $steerrails} { error "reset and steering rails differ: $RAIL $steerrails" }
lassign $RAIL ylowrail yhighrail
# one well across the lane
r nwell $xdriver1 [expr {$ylowrail - 0.5}] $xreset [expr {$ylowrail + 4.3}]
hw m1 $ylowrail $xdriver1 $xreset 0.5
hw m1 $yhighrail $xdriver1 $xreset 0.5
# gate lines down to the switch row
foreach n {ref_ngate ref_pgate sum_ngate sum_pgate} {
    set x $XGATE($n)
    set y [expr {[string match ref* $n] ? $TRK($n) : $TRKR($n)}]
    v3 $x $y
    vw m4 $x $y $ybar 0.4
    v1p $x $ybar; v23 $x $ybar
}
# switch-row well taps to the VDD rail
foreach s {-1 1} {
    set x [expr {$xaxis + $s*3.6}]
    vw m1 $x [expr {$ysw - 3.8}] $ydriver 0.23
}

# STEER and steer_b in metal 1 over the VSS rail, which screens them from
# the channel
set ysteer [expr {$yhighrail + 0.8}]
set ysteerb [expr {$yhighrail + 1.3}]
foreach {n y} [list STEER:nor $ysteer STEER:inverter $ysteer steer_b:inverter $ysteerb] {
    set x [lindex $TRX($n) 0]
    v3 $x $TRK($n); vw m4 $x $TRK($n) $y 0.4; v123 $x $y
}
set x [lindex $TRXR(steer_b:nor) 0]
v3 $x $TRKR(steer_b:nor); vw m4 $x $TRKR(steer_b:nor) $ysteerb 0.4; v123 $x $ysteerb
hw m1 $ysteer [lindex $TRX(STEER:nor) 0] [lindex $TRX(STEER:inverter) 0] 0.3
hw m1 $ysteerb $x [lindex $TRX(steer_b:inverter) 0] 0.3

# IN: metal 5 from the integration units up to the pair's gate bridge,
# taking the steering strap and the reset track on the way
set yin4 [lindex [cu 5 4] 1]
vw m5 $xin $yin4 0.9 1.6
hw m5 0.9 0.0 $xin 1.6
v23 0.0 $yb; v4 0.0 $yb
hw m2 $yside [lindex $XSIDE(sum) end] $xin 0.3
v23 $xin $yside; v4 $xin $yside
v3 $xin $TRK(IN); v4 $xin $TRK(IN)
# VREF: metal 4 from the pair's gate bridge to a metal 3 line over the
# drivers, metal 4 down to the reference strap and the reset track
set yvref [expr {$yhighrail + 2.3}]
set xvref [expr {[lindex $XSIDE(ref) 0] - 3.5}]
v23 -2.0 $ya
vw m4 -2.0 $ya $yvref 0.4
v3 -2.0 $yvref
hw m3 $yvref $xvref $xresetvref 0.34
v3 $xvref $yvref
vw m4 $xvref $yvref $yside 0.4
v23 $xvref $yside
hw m2 $yside $xvref [lindex $XSIDE(ref) 0] 0.3
v3 $xresetvref $yvref
vw m4 $xresetvref $yvref $TRK(VREF) 0.4
v3 $xresetvref $TRK(VREF)
# OUT: from the amplifier down the lane to the output units' channel
set youtjog -2.0
v3 7.0 71.6
vw m4 7.0 71.6 $youtjog 0.4
hw m4 $youtjog $xoutlane 7.0 0.4
vw m4 $xoutlane $youtjog $ychan 0.4
hw m4 $ychan $xout $xoutlane 0.8
# BOT: metal 2 under its own units and the column above them to the strap
set ytop -26.3
lassign [cu 3 2] x y
v2 $xinjection $y
hw m2 $y $xaxis $xinjection 0.3
vw m2 $xaxis $y $ybotstrap 0.3
v1p $xaxis $ybotstrap
# FB: metal 2 under the array, metal 4 up to the reset track
set yfeedback [expr {$cay + $cpy}]
v2 $xfeedback $yfeedback
vw m2 $xfeedback $yfeedback $ytop 0.3
v23 $xfeedback $ytop
vw m4 $xfeedback $ytop $TRK(FB) 0.4
v3 $xfeedback $TRK(FB)
# VSS spine left of the array: bottom rail, switch rails, capacitor ring
set xleftvss -48.0
hw m1 -0.4 -23.0 $xleftvss 0.5
v123 $xleftvss -0.4
foreach y [list $yvsslow $yhighrail] {
    hw m1 $y $xleftvss $xdriver 0.5
    v123 $xleftvss $y
}
lassign [cu 0 3] x y
hw m3 $y $xleftvss [expr {$x-4.0}] 0.6
v3 $xleftvss $y
vw m4 $xleftvss $y -0.4 0.6
# VDD spine beside it: top rail and driver rail
set xleftvdd -50.0
hw m1 $yrail -16.0 $xleftvdd 0.5
v123 $xleftvdd $yrail
hw m1 $ylowrail $xleftvdd $xdriver 0.5
v123 $xleftvdd $ylowrail
vw m4 $xleftvdd $ylowrail $yrail 0.6

# ---- ports, labelled on metal ----
hw m2 $yvbp -25.0 [gx foldA0 0] 0.3
hw m2 $yvbpc -25.0 [gx cascL 0] 0.3
pin IN m5 $xin -20.0
pin VA m4 $xoutlane -20.0
pin VFB m4 $xfeedback -20.0
pin VREF m4 -2.0 20.0
pin VBN m2 25.0 $yvbn
pin VBNC m2 [expr {[sx casP 0]-0.7}] $yvbnc
pin VBP m2 -24.8 $yvbp
pin VBPC m2 -24.8 $yvbpc
pin TOP m4 $xtop $ychan
pin STEER m1 [expr {[lindex $TRX(STEER:nor) 0]+0.4}] $ysteer
pin RESET m3 [expr {[lindex $TRX(RESET) 0]+0.2}] $TRK(RESET)
foreach k {4 3 2 1 0} { pin O$k m3 [expr {$dacright-0.2}] $TRK(O$k) }
pin VDD m1 0.0 $yrail
pin VSS m1 0.0 -0.4

select top cell
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
