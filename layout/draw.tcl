# Drawing helpers for the analog blocks: coordinates in um on Magic's 5 nm grid

proc u {v} {return [expr {int(round($v * 200))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc centred {layer x y w h} {rect $layer [expr {$x-$w/2.}] [expr {$y-$h/2.}] [expr {$x+$w/2.}] [expr {$y+$h/2.}]}

proc via1 {x y} {centred m1 $x $y 0.26 0.34; centred m2 $x $y 0.26 0.34; centred via1 $x $y 0.26 0.26}
proc via2 {x y} {centred m2 $x $y 0.28 0.37; centred m3 $x $y 0.33 0.33; centred via2 $x $y 0.28 0.28}
proc via3 {x y} {centred m3 $x $y 0.40 0.33; centred m4 $x $y 0.40 0.40; centred via3 $x $y 0.32 0.32}

# rectangles of a generated cell by layer, from the file Magic wrote
proc shapes {def} {
    set result [dict create]
    set file [open $def.mag]
    set layer ""
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            dict lappend result $layer [lrange $line 1 4]
        }
    }
    close $file
    return $result
}

proc extent {rects} {
    set xs {}; set ys {}
    foreach r $rects {lassign $r a b c d; lappend xs $a $c; lappend ys $b $d}
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc pick {layers names} {
    set found {}
    foreach n $names {if {[dict exists $layers $n]} {lappend found {*}[dict get $layers $n]}}
    return [lsort -integer -index 0 $found]
}

# A generated device with its cell origin, the centre of its ring, at x y.
# Records the source/drain stripes and the gate pads in um.
proc place {inst generator x y params} {
    global stripe pad ring heads cellof tapside
    box values 0 0 0 0
    magic::gencell sky130::$generator $inst {*}$params
    select cell $inst
    lassign [select bbox] bx by
    set def [cellname list self]
    select clear
    if {![file exists $def.mag]} {writeall force $def}
    set layers [shapes $def]
    lassign [extent [concat {*}[dict values $layers]]] mx my
    set dx [expr {[u $x] - ($bx - $mx)}]
    set dy [expr {[u $y] - ($by - $my)}]
    select cell $inst
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
    set stripe($inst) {}
    foreach r [pick $layers {ndiffc pdiffc mvndiffc mvpdiffc}] {
        lassign $r a b c d
        lappend stripe($inst) [list [expr {$x + ($a + $c) / 400.}] [expr {$y + ($b - 12) / 200.}] [expr {$y + ($d + 12) / 200.}]]
    }
    set pad($inst) {}
    foreach r [pick $layers polycont] {
        lassign $r a b c d
        lappend pad($inst) [list [expr {$x + ($a + $c) / 400.}] [expr {$y + ($b + $d) / 400.}]]
    }
    set cellof($inst) [list $def $x $y]
    set heads($inst) {}
    foreach r [pick $layers xpolycontact] {
        lassign $r a b c d
        lappend heads($inst) [list [expr {$x + ($a + $c) / 400.}] [expr {$y + $b / 200.}] [expr {$y + $d / 200.}]]
    }
    set cuts [pick $layers {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}]
    if {$cuts ne ""} {
        set tapside($inst) {}
        foreach end {0 end} {
            lassign [lindex [lsort -integer -index 0 $cuts] $end] a b c d
            foreach r $cuts {if {[lindex $r 0] == $a && [lindex $r 3] - [lindex $r 1] > $d - $b} {lassign $r a b c d}}
            lappend tapside($inst) [list [expr {$x + ($a + $c) / 400.}] [expr {$y + $b / 200.}] [expr {$y + $d / 200.}]]
        }
    }
    set taps [pick $layers {psubdiff nsubdiff mvpsubdiff mvnsubdiff}]
    if {$taps ne ""} {
        lassign [extent $taps] a b c d
        set ring($inst) [list [expr {$x + $a / 200.}] [expr {$y + $b / 200.}] [expr {$x + $c / 200.}] [expr {$y + $d / 200.}]]
    }
}

# Channels of metal3 tracks at a 0.63 um pitch. Each entry lies between two
# vss shields. Nets joined by | share a track with spans that do not touch,
# as a differential pair does on the two halves. Bias lines joined by + sit
# on neighbouring tracks with no shield between them. A second track of a
# net in one channel is named net.suffix.
set pitch 0.63

proc channel {name y0 entries} {
    global pitch track channels
    set i 0
    set list [list vss]
    foreach e $entries {lappend list {*}[split $e +] vss}
    foreach entry $list {
        set y [expr {$y0 + $i * $pitch}]
        if {$entry eq "vss"} {lappend ::shields($name) $y}
        foreach net [split $entry |] {dict set track $name $net $y}
        lappend channels [list $name $y $entry]
        incr i
    }
    return [expr {$y0 + ($i - 1) * $pitch}]
}

# m2 column from a terminal to its track, or to the nearest shield, with the
# track's x recorded
proc column {net x y ch} {
    global track columns spans
    if {![dict exists $track $ch $net]} {error "no track for $net in $ch"}
    set yt [dict get $track $ch $net]
    if {$net eq "vss"} {
        foreach ys $::shields($ch) {if {abs($ys - $y) < abs($yt - $y)} {set yt $ys}}
    }
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    set key "$ch $net"
    set near {}
    if {[dict exists $::landings $key]} {
        foreach xl [dict get $::landings $key] {if {abs($xl - $x) < 0.6} {set near $xl}}
    }
    if {$near ne ""} {
        rect m2 $near [expr {$yt - 0.185}] $x [expr {$yt + 0.185}]
    } else {
        via2 $x $yt
        dict lappend ::landings $key $x
    }
    lappend columns [list [lindex [split $net .] 0] $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
    dict lappend spans "$ch $net" $x
}

# The side of a row whose channel carries the net, north first
proc side {row net prefer} {
    global rows track
    lassign $rows($row) below above
    set n [dict exists $track $above $net]
    set s [dict exists $track $below $net]
    if {$n && $s} {return $prefer}
    if {$n} {return n}
    if {$s} {return s}
    error "$net has no track beside row $row"
}

# A MOS device: its ring centre, stripe nets from the left, gate nets by
# finger (one net for all), the gate pads' side and the ring's net. A ring
# net of "-" draws no ring. The ring is tied on its left side, or on its
# right side for the right-hand device of a mirrored pair. A net written
# net:n or net:s goes to the channel on that side.
proc mos {inst row model w l nf x y gside stripes gates body {right 0}} {
    global stripe pad ring rows tapside
    set guard [expr {$body eq "-" ? 0 : 1}]
    set top [expr {$gside eq "n"}]
    place $inst sky130_fd_pr__$model $x $y [list w $w l $l nf $nf guard $guard topc $top botc [expr {!$top}]]
    lassign $rows($row) below above
    if {[llength $stripe($inst)] != [llength $stripes]} {error "$inst has [llength $stripe($inst)] stripes"}
    foreach s $stripe($inst) net $stripes {
        lassign $s xs yb yt
        lassign [split $net :] net dir
        if {$dir eq "up"} {
            via1 $xs [expr {$yt - 0.17}]
            lappend ::risers [list $net $xs [expr {$yt - 0.17}]]
        } elseif {($dir eq "" ? [side $row $net $gside] : $dir) eq "n"} {
            via1 $xs [expr {$yt - 0.17}]
            column $net $xs [expr {$yt - 0.17}] $above
        } else {
            via1 $xs [expr {$yb + 0.17}]
            column $net $xs [expr {$yb + 0.17}] $below
        }
    }
    if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
    foreach g $pad($inst) net $gates {
        lassign $g xg yg
        set ch [expr {$top ? $above : $below}]
        set yv [expr {$top ? $yg + 0.055 : $yg - 0.055}]
        via1 $xg $yv
        column $net $xg $yv $ch
    }
    if {$guard} {
        lassign [lindex $tapside($inst) $right] xb y1 y2
        lassign [split $body :] body dir
        if {($dir eq "" ? [side $row $body $gside] : $dir) eq "n"} {set yb [expr {$y2 - 0.2}]; set ch $above} else {set yb [expr {$y1 + 0.2}]; set ch $below}
        centred viali $xb $yb 0.17 0.17
        via1 $xb $yb
        column $body $xb $yb $ch
    }
}

# The mirror image of a device about the vertical axis, nets exchanged by
# the block's table mirror
proc swap {nets} {
    global mirror
    set result {}
    foreach n $nets {
        set parts [split $n :]
        set base [lindex $parts 0]
        if {[dict exists $mirror $base]} {set base [dict get $mirror $base]}
        lappend result [join [lreplace $parts 0 0 $base] :]
    }
    return $result
}
proc pair {left right row model w l nf x y gside stripes gates body} {
    mos $left $row $model $w $l $nf $x $y $gside $stripes $gates $body
    mos $right $row $model $w $l $nf [expr {-$x}] $y $gside [swap [lreverse $stripes]] [swap [lreverse $gates]] [swap $body] 1
}

# m4 trunk through the tracks of a net in the channels named
proc trunk {net x chans} {
    global track spans shields metal4
    set ys {}
    foreach ch $chans {
        set here [expr {$net eq "vss" ? $shields($ch) : [list [dict get $track $ch $net]]}]
        foreach y $here {
            via3 $x $y
            lappend ys $y
        }
        dict lappend spans "$ch $net" $x
    }
    lappend metal4 [list $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# n-tap ring and n-well of a group of devices drawn without rings
proc wellring {x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        rect nsubdiff [expr {$x1-0.145}] [expr {$y-0.145}] [expr {$x2+0.145}] [expr {$y+0.145}]
        rect nsubdiffcont [expr {$x1+0.35}] [expr {$y-0.085}] [expr {$x2-0.35}] [expr {$y+0.085}]
        rect locali [expr {$x1-0.085}] [expr {$y-0.085}] [expr {$x2+0.085}] [expr {$y+0.085}]
        rect viali [expr {$x1+0.35}] [expr {$y-0.085}] [expr {$x2-0.35}] [expr {$y+0.085}]
        rect m1 [expr {$x1+0.1}] [expr {$y-0.145}] [expr {$x2-0.1}] [expr {$y+0.145}]
    }
    foreach x [list $x1 $x2] {
        rect nsubdiff [expr {$x-0.145}] $y1 [expr {$x+0.145}] $y2
        rect nsubdiffcont [expr {$x-0.085}] [expr {$y1+0.35}] [expr {$x+0.085}] [expr {$y2-0.35}]
        rect locali [expr {$x-0.085}] [expr {$y1-0.085}] [expr {$x+0.085}] [expr {$y2+0.085}]
    }
    rect nwell [expr {$x1-0.33}] [expr {$y1-0.33}] [expr {$x2+0.33}] [expr {$y2+0.33}]
}
