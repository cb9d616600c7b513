# Placement in rows and channel wiring for the generated devices

# Coordinates are Magic internal units of 5 nm. Terminals reach their
# channel on metal2 columns, channels run metal3 tracks, and nets that
# span channels meet on metal2 trunks right of the rows.
array set rule {
    via1 52  pad1 68  via2 56  pad2 74  pad3 66  via3 64  pad4 70  plate 104
    column 52  track 68  track_pitch 140  trunk 56  trunk_pitch 120
    gap 300  clear 200  gate_offset 90
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc centred {layer x y width height} {
    set w [expr {$width / 2}]
    set h [expr {$height / 2}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x - $w + $width}] [expr {$y - $h + $height}]
}

proc via1 {x y} {
    global rule
    centred m1 $x $y $rule(via1) $rule(pad1)
    centred m2 $x $y $rule(via1) $rule(pad1)
    centred via1 $x $y $rule(via1) $rule(via1)
}

proc via2 {x y} {
    global rule
    centred m2 $x $y $rule(via2) $rule(pad2)
    centred m3 $x $y $rule(pad3) $rule(pad3)
    centred via2 $x $y $rule(via2) $rule(via2)
}

proc via3 {x y} {
    global rule
    centred m3 $x $y $rule(plate) $rule(plate)
    centred m4 $x $y $rule(pad4) $rule(pad4)
    centred via3 $x $y $rule(via3) $rule(via3)
}

# rectangles of a generated cell, by layer, from the file Magic wrote
proc layers_of {def} {
    set result [dict create]
    set layer ""
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect"} {
            dict lappend result $layer [lrange $line 1 4]
        }
    }
    close $file
    return $result
}

proc pick {layers pattern {exclude ""}} {
    set found {}
    dict for {layer rects} $layers {
        if {[string match $pattern $layer] && ($exclude eq "" || ![string match $exclude $layer])} {
            lappend found {*}$rects
        }
    }
    return [lsort -integer -index 0 $found]
}

proc shift {rects dx dy} {
    set moved {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}

# Generate one cell with its paint's lower left at x y
proc generate {inst generator x y params} {
    box values $x $y $x $y
    magic::gencell sky130::$generator $inst {*}$params
    select cell $inst
    lassign [select bbox] x1 y1
    if {$x > $x1} {move e [expr {$x - $x1}]}
    if {$x < $x1} {move w [expr {$x1 - $x}]}
    if {$y > $y1} {move n [expr {$y - $y1}]}
    if {$y < $y1} {move s [expr {$y1 - $y}]}
    set bbox [select bbox]
    set def [cellname list self]
    select clear
    return [list $def $bbox]
}

# The generated cell's paint, moved to where the instance sits. Magic
# writes the cell out first, so that its file can be read.
proc placed {def bbox} {
    if {![file exists $def.mag]} {writeall force $def}
    set layers [layers_of $def]
    set xs {}
    set ys {}
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} continue
        foreach r $rects {
            lappend xs [lindex $r 0]
            lappend ys [lindex $r 1]
        }
    }
    set dx [expr {[lindex $bbox 0] - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {[lindex $bbox 1] - [tcl::mathfunc::min {*}$ys]}]
    set moved [dict create]
    dict for {layer rects} $layers {dict set moved $layer [shift $rects $dx $dy]}
    return $moved
}

proc terminal {net x y {key ""}} {
    global terminals
    if {$key eq ""} {set key $net}
    lappend terminals [list $key $net $x $y]
}

proc mos_part {inst name x y} {
    global size device
    lassign $size($name) width length fingers parts
    lassign $device($name) type drain gate source body
    set finger_width [expr {$width / double($fingers * $parts)}]
    lassign [generate $inst sky130_fd_pr__$type $x $y \
        [list w $finger_width l $length nf $fingers topc 1 botc 0 guard 1 viagr 100]] def bbox
    set layers [placed $def $bbox]

    # Source and drain stripes alternate from the left. Their metal1 and
    # that of the gate contacts overhang the contacts by 12 and 6 units,
    # and the via pads are kept flush with it.
    set index 0
    foreach r [pick $layers *diffc *sub*] {
        lassign $r x1 y1 x2 y2
        set net [expr {$index % 2 ? $drain : $source}]
        terminal $net [expr {($x1 + $x2) / 2}] [expr {$y2 + 12 - 34}]
        incr index
    }

    # gate contacts strapped on metal1 out past the left side of the ring
    global rule
    set ring [pick $layers *subdiffcont]
    set gates [pick $layers polycont]
    set left [lindex [lsort -integer -index 2 $ring] 0]
    set xg [expr {[lindex $left 0] - $rule(gate_offset)}]
    set ylow [expr {[lindex [lsort -integer -index 1 $gates] 0 1] - 6}]
    set yhigh [expr {[lindex [lsort -integer -index 3 $gates] end 3] + 6}]
    set xhigh [expr {[lindex [lsort -integer -index 2 $gates] end 2] + 12}]
    rect m1 [expr {$xg - 26}] $ylow $xhigh $yhigh
    terminal $gate $xg [expr {($ylow + $yhigh) / 2}]

    # body from the top of the ring's right side
    set right [lindex [lsort -integer -index 0 $ring] end]
    lassign $right x1 y1 x2 y2
    terminal $body [expr {($x1 + $x2) / 2}] [expr {$y2 - 40}]
    return $bbox
}

# Segments of all six resistors and the dummies in one generated array,
# pairs of neighbours joined at the bottom, pairs linked along the top.
proc resistor_array {inst x y} {
    global resistors resistor_width resistor_length resistor_segments rule
    set units [expr {$resistor_segments / 2}]
    set pairs {dummy}
    for {set unit 0} {$unit < $units} {incr unit} {
        foreach {name ends} $resistors {lappend pairs [list $name $unit]}
    }
    lappend pairs dummy
    set count [expr {2 * [llength $pairs]}]
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $resistor_width]]
    set length [expr {$resistor_length / double($resistor_segments)}]
    lassign [generate $inst $generator $x $y [list l $length nx $count viagr 100]] def bbox
    set layers [placed $def $bbox]
    set heads [pick $layers xpolycontact]
    set top {}
    set bottom {}
    foreach r $heads {
        if {[lindex $r 1] > [lindex $bbox 1] + ([lindex $bbox 3] - [lindex $bbox 1]) / 2} {
            lappend top $r
        } else {
            lappend bottom $r
        }
    }
    set top [lsort -integer -index 0 $top]
    set bottom [lsort -integer -index 0 $bottom]

    set index 0
    foreach pair $pairs {
        lassign $pair name unit
        if {$name eq "dummy"} {
            set nets {vss vss}
            set keys {vss vss}
        } else {
            lassign [dict get $resistors $name] first last
            set nets [list ${name}_$unit ${name}_[expr {$unit + 1}]]
            if {$unit == 0} {lset nets 0 $first}
            if {$unit == $units - 1} {lset nets 1 $last}
            set keys {}
            foreach net $nets {
                lappend keys [expr {[string match ${name}_* $net] ? "link_$name" : $net}]
            }
        }
        foreach side {0 1} {
            lassign [lindex $top [expr {$index + $side}]] x1 y1 x2 y2
            terminal [lindex $nets $side] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [lindex $keys $side]
        }
        lassign [lindex $bottom $index] x1 y1 x2 y2
        lassign [lindex $bottom [expr {$index + 1}]] - - x4 -
        set ymid [expr {($y1 + $y2) / 2}]
        rect m1 [expr {$x1 + 10}] [expr {$ymid - 40}] [expr {$x4 - 10}] [expr {$ymid + 40}]
        incr index 2
    }

    set ring [pick $layers *subdiffcont]
    lassign [lindex [lsort -integer -index 0 $ring] end] x1 y1 x2 y2
    terminal vss [expr {($x1 + $x2) / 2}] [expr {$y2 - 40}]
    return $bbox
}

# MIM capacitor with both plates brought down below its bottom plate
proc capacitor_part {inst name x y} {
    global capacitor
    lassign $capacitor($name) width length top_net bottom_net
    lassign [generate $inst sky130_fd_pr__cap_mim_m3_1 $x $y [list w $width l $length]] def bbox
    set layers [placed $def $bbox]
    set plate [dict get $layers metal3]
    set px1 [lindex [lsort -integer -index 0 $plate] 0 0]
    set py1 [lindex [lsort -integer -index 1 $plate] 0 1]
    lassign [lindex [dict get $layers mimcapcontact] 0] cx1 cy1
    set yt [expr {$py1 - 400}]

    set xb [expr {$px1 + 140}]
    rect m3 [expr {$xb - 40}] [expr {$yt - 40}] [expr {$xb + 40}] [expr {$py1 + 10}]
    terminal $bottom_net $xb $yt

    set xt [expr {$px1 + 500}]
    rect m4 [expr {$xt - 40}] [expr {$yt - 40}] [expr {$xt + 40}] [expr {$cy1 + 100}]
    via3 $xt $yt
    terminal $top_net $xt $yt
    return [list [lindex $bbox 0] [expr {$yt - 40}] [lindex $bbox 2] [lindex $bbox 3]]
}

# Tracks of one channel from the bottom, each between two shield tracks,
# so that a net couples into the supply rather than into its neighbour.
# The divider links are alike and share one group.
proc group_of {key} {
    if {[string match link_* $key]} {return links}
    return $key
}

proc channel_tracks {list} {
    global shield
    set groups [dict create]
    foreach t [lsort -integer -index 2 $list] {
        set key [lindex $t 0]
        if {$key eq $shield} continue
        set group [group_of $key]
        if {![dict exists $groups $group] || $key ni [dict get $groups $group]} {
            dict lappend groups $group $key
        }
    }
    set tracks [list $shield]
    set count 0
    dict for {group keys} $groups {
        if {$count > 0} {lappend tracks shield_$count}
        lappend tracks {*}[lsort $keys]
        incr count
    }
    return $tracks
}

proc draw {cell out} {
    global rows rule terminals ports local shield
    file delete -force $out/cells
    file mkdir $out/cells
    set start [pwd]
    cd $out/cells
    units internal
    snap internal
    load $cell -silent

    set channels {}
    set y 0
    set right 0
    set count [dict create]
    global capacitor
    foreach row $rows {
        set terminals {}
        set x 0
        set first [lindex $row 0]
        if {$row eq "resistors"} {
            set bbox [resistor_array resistors $x $y]
            set x [lindex $bbox 2]
            set top [lindex $bbox 3]
        } elseif {[info exists capacitor($first)]} {
            set nets {}
            foreach name $row {lappend nets {*}[lrange $capacitor($name) 2 3]}
            set tracks [llength [channel_tracks [lmap net $nets {list $net $net 0 0}]]]
            set ytrack [expr {$y + $rule(clear)}]
            set y [expr {$ytrack + $tracks * $rule(track_pitch) + 2 * $rule(clear)}]
            set top $y
            foreach name $row {
                set bbox [capacitor_part $name $name $x [expr {$y + 300}]]
                set x [expr {[lindex $bbox 2] + $rule(gap)}]
                set top [expr {max($top, [lindex $bbox 3])}]
            }
            lappend channels [list $ytrack $terminals]
            set y $top
            set right [expr {max($right, $x)}]
            continue
        } else {
            set top $y
            foreach name $row {
                dict incr count $name
                set inst ${name}_[dict get $count $name]
                set bbox [mos_part $inst $name $x $y]
                set x [expr {[lindex $bbox 2] + $rule(gap)}]
                set top [expr {max($top, [lindex $bbox 3])}]
            }
        }
        set ytrack [expr {$top + $rule(clear) + $rule(track_pitch) / 2}]
        lappend channels [list $ytrack $terminals]
        set y [expr {$ytrack + [llength [channel_tracks $terminals]] * $rule(track_pitch) + $rule(clear)}]
        set right [expr {max($right, $x)}]
    }

    # trunks for nets in more than one channel and for every port, between
    # shield trunks
    set seen [dict create]
    foreach channel $channels {
        foreach net [lsort -unique [lmap t [lindex $channel 1] {lindex $t 1}]] {
            dict incr seen $net
        }
    }
    set groups [dict create]
    foreach net [lsort [dict keys $seen]] {
        if {$net ne $shield && $net ni $local && ([dict get $seen $net] > 1 || $net in $ports)} {
            dict lappend groups [group_of $net] $net
        }
    }
    set trunk [dict create]
    set shields {}
    set xtrunk [expr {$right + $rule(clear)}]
    dict for {group nets} $groups {
        lappend shields $xtrunk
        incr xtrunk $rule(trunk_pitch)
        foreach net $nets {
            dict set trunk $net $xtrunk
            incr xtrunk $rule(trunk_pitch)
        }
    }
    lappend shields $xtrunk

    # tracks, columns and the trunks' ends
    set ends [dict create]
    set shield_ends {}
    foreach channel $channels {
        lassign $channel ytrack list
        set index 0

        # The local nets of a channel share one span, so that the tracks of
        # a pair drawn as ABBA are as long as each other.
        set local_xs {}
        foreach t $list {
            if {[lindex $t 1] in $local} {lappend local_xs [lindex $t 2]}
        }
        foreach key [channel_tracks $list] {
            set yk [expr {$ytrack + $index * $rule(track_pitch)}]
            incr index
            set group [lsearch -all -inline -index 0 $list $key]
            set nets [lsort -unique [lmap t $group {lindex $t 1}]]
            if {$key ne $shield && [string match shield_* $key]} {set nets [list $shield]}
            foreach net $nets {
                set xs {}
                foreach t [lsearch -all -inline -index 1 $group $net] {
                    lassign $t - - x yt
                    if {$yt < $yk} {
                        via1 $x $yt
                        rect m2 [expr {$x - $rule(column) / 2}] $yt [expr {$x + $rule(column) / 2}] $yk
                    } else {
                        via2 $x $yt
                        rect m2 [expr {$x - $rule(column) / 2}] $yk [expr {$x + $rule(column) / 2}] $yt
                    }
                    via2 $x $yk
                    lappend xs $x
                }
                if {$net eq $shield} {
                    set xs [list [tcl::mathfunc::min {*}[lmap t $list {lindex $t 2}]] {*}$xs]
                    foreach xn $shields {
                        via2 $xn $yk
                        lappend xs $xn
                    }
                    lappend shield_ends $yk
                } elseif {[dict exists $trunk $net]} {
                    set xn [dict get $trunk $net]
                    via2 $xn $yk
                    lappend xs $xn
                    dict lappend ends $net $yk
                }
                if {$net in $local} {lappend xs {*}$local_xs}
                set xs [lsort -integer $xs]
                if {$net in $local} {
                    box values [lindex $xs 0] [expr {$yk - $rule(track) / 2}] [lindex $xs end] [expr {$yk + $rule(track) / 2}]
                    label $net c m3
                    port make
                }
                rect m3 [expr {[lindex $xs 0] - 40}] [expr {$yk - $rule(track) / 2}] \
                    [expr {[lindex $xs end] + 40}] [expr {$yk + $rule(track) / 2}]
            }
        }
    }
    foreach xn $shields {dict set trunk "$shield $xn" $xn}
    dict set ends $shield $shield_ends
    set w [expr {$rule(trunk) / 2}]
    dict for {name xn} $trunk {
        set net [lindex $name 0]
        set ys [lsort -integer [dict get $ends $net]]
        rect m2 [expr {$xn - $w}] [expr {[lindex $ys 0] - 37}] [expr {$xn + $w}] [expr {[lindex $ys end] + 37}]
        if {$net in $ports && ($net ne $shield || $xn == [lindex $shields 0])} {
            box values [expr {$xn - $w}] [expr {[lindex $ys end] - 37}] [expr {$xn + $w}] [expr {[lindex $ys end] + 37}]
            label $net c m2
            port make
        }
    }

    cd $start
    gds write $out/$cell.gds
}
