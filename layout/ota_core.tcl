# Residue amplifier core drawn from the kit's generators at explicit coordinates

set out [file normalize build/layout]
file delete -force $out/cells
file mkdir $out/cells
source [file join [file dirname [file normalize [info script]]] draw.tcl]
cd $out/cells
units internal
snap internal
load ota_core -silent
set risers {}
set columns {}
set metal4 {}
set landings [dict create]
set spans [dict create]
set track [dict create]
set channels {}

# nets exchanged by the mirror about the vertical axis
set mirror {fold_p fold_n fold_n fold_p vop von von vop sink_p sink_n sink_n sink_p
    fol_p fol_n fol_n fol_p mid_p mid_n mid_n mid_p tail_a tail_b tail_b tail_a
    tail_c tail_d tail_d tail_c fsk_p fsk_n fsk_n fsk_p svop svon svon svop vip vin vin vip}

# Rows from the bottom: the OTA's NMOS and PMOS, the CMFB's PMOS, the exact
# tails, the DDA pairs in their own wells, the CMFB's NMOS with the
# followers, and the divider array under the MIM capacitors. Each row's
# channels are laid out before its devices.

# OTA NMOS: input pair in one diffusion as dummy, XM1 XM1, XM2 x4, XM1 XM1, dummy
set top [channel C0 0 {vip vin tail sink_p|sink_n vtc ibn+ibnc}]
set y1 [expr {$top + 0.2 + 2.215}]
set top [channel C1 [expr {$y1 + 2.215 + 0.2}] {vpf fast dump fold_p.pair fold_n.pair vop|von fold_p|fold_n}]
set rows(R1) {C0 C1}
mos XIN R1 nfet_01v8_lvt 3 0.5 10 0 $y1 s \
    {tail tail fold_n.pair tail fold_p.pair tail fold_p.pair tail fold_n.pair tail tail} \
    {tail vip vip vin vin vin vin vip vip tail} vss
pair XM4a XM4b R1 nfet_01v8_lvt 3 2 1 -6.235 $y1 s {vss tail} vtc vss
pair XM3a XM3b R1 nfet_01v8 1 2 1 -10.135 $y1 s {vss tail} ibn vss
pair XM11 XM12 R1 nfet_01v8 3 1 4 -15.47 $y1 s {sink_p vop sink_p vop sink_p} ibnc vss
pair XM13 XM14 R1 nfet_01v8 3 2 4 -23.77 $y1 s {vss sink_p vss sink_p vss} ibn vss

# fast-path mirror beside the sinks, under the fast-path sources XM7 and XM8
mos XK1 R1 nfet_01v8 2 1 1 -30.605 $y1 n {vss fast} fast vss
mos XK2 R1 nfet_01v8 2 1 1 -33.035 $y1 n {vss vpf} fast vss
mos XK3 R1 nfet_01v8 2 1 1 -35.465 $y1 n {vss vpf} fast vss
mos XK8 R1 nfet_01v8 2 1 1 30.605 $y1 n {dump vss} dump vss 1
mos XK4 R1 nfet_01v8 2 1 1 33.035 $y1 n {vpf vss} fast vss 1
mos XK5 R1 nfet_01v8 2 1 1 35.465 $y1 n {vpf vss} fast vss 1

# The pair's drains meet on tracks of their own, drawn to one span, and
# climb to the mirrored fold track at -1.3 and 1.3 um. The vin columns run
# on down to the vip track, so that both inputs have the same lengths.
foreach {net x} {fold_p -1.3 fold_n 1.3} {
    set y1j [dict get $track C1 $net.pair]
    set y2j [dict get $track C1 $net]
    rect m2 [expr {$x - 0.1}] $y1j [expr {$x + 0.1}] $y2j
    via2 $x $y1j
    via2 $x $y2j
    lappend columns [list $net $x $y1j $y2j]
    dict lappend spans "C1 $net.pair" $x -2.37 2.37
    dict lappend spans "C1 $net" $x
}
set yvip [dict get $track C0 vip]
set yvin [dict get $track C0 vin]
foreach c $columns {
    lassign $c net x
    if {$net eq "vin"} {
        rect m2 [expr {$x - 0.1}] $yvip [expr {$x + 0.1}] $yvin
        lappend columns [list vin $x $yvip $yvin]
    }
}
set inputs [concat [dict get $spans "C0 vip"] [dict get $spans "C0 vin"]]
dict set spans "C0 vip" $inputs
dict set spans "C0 vin" $inputs

# The outer fingers of the pair are vip's, so vip takes the dummy fingers'
# coupling. vin's track runs 0.35 um further at each end to balance it.
dict lappend spans "C0 vin" -3.3 3.3

# OTA PMOS
set y2 [expr {$top + 0.2 + 2.74}]
set top [channel C2 [expr {$y2 + 2.74 + 0.2}] {vdd+ibp+ibpc vpf fast dump tail_c|tail_d|pbias}]
set rows(R2) {C1 C2}
pair XM9 XM10 R2 pfet_01v8 4 1 12 -8.31 $y2 n \
    {fold_p vop fold_p vop fold_p vop fold_p vop fold_p vop fold_p vop fold_p} ibpc vdd
pair XM7 XM8 R2 pfet_01v8 2 0.5 6 -20.03 $y2 s {vdd fold_p vdd fold_p vdd fold_p vdd} vpf vdd
pair XM5 XM6 R2 pfet_01v8 3 1.5 18 -40.12 $y2 n \
    {vdd fold_p vdd fold_p vdd fold_p vdd fold_p vdd fold_p vdd fold_p vdd fold_p vdd fold_p vdd fold_p vdd} ibp vdd

# CMFB PMOS: fast pairs on their tails, fast-path sources, bias
set y3 [expr {$top + 0.2 + 3.74}]
set top [channel C3 [expr {$y3 + 3.74 + 0.2}] {ibp+ibpc mid_p|mid_n mid_c fsup+vdd+tail_bias}]
set rows(R3) {C2 C3}
pair XD9 XD10 R3 pfet_01v8_lvt 6 1.5 1 -1.465 $y3 n {tail_c dump} mid_c vdd
pair XD4 XD7 R3 pfet_01v8_lvt 6 1.5 1 -4.395 $y3 n {fast tail_c} mid_p vdd
pair XD1 XD2 R3 pfet_01v8 3 1.5 3 -9.585 $y3 n {vdd tail_c vdd tail_c} ibp vdd
mos XK7 R3 pfet_01v8 2 0.5 2 -14.67 $y3 s {vdd:n vpf vdd:n} vpf vdd:n
mos XK6 R3 pfet_01v8 3 1.5 7 -23.335 $y3 n {vdd vpf vdd vpf vdd vpf vdd vpf} ibp vdd
mos XB4 R3 pfet_01v8 3 0.5 1 13.805 $y3 n {ibp pbias} ibpc vdd
mos XB5 R3 pfet_01v8 3 1.5 3 18.025 $y3 n {pbias vdd pbias vdd} ibp vdd
mos XB6 R3 pfet_01v8 0.42 3 1 23.965 $y3 n {vdd ibpc} ibpc vdd
mos XF10 R3 pfet_01v8 2 0.15 1 27.44 $y3 s {vdd:n fsup} ibpc vdd:n

# exact tails, XT5 and XT6 about XT7 and XT8
set y4 [expr {$top + 0.2 + 2.74}]
set top [channel C4 [expr {$y4 + 2.74 + 0.2}] {tail_a tail_b}]
set rows(R4) {C3 C4}
mos XT7 R4 pfet_01v8 4 12 1 -6.715 $y4 s {vdd tail_b} tail_bias vdd
mos XT8 R4 pfet_01v8 4 12 1 6.715 $y4 s {tail_b vdd} tail_bias vdd 1
mos XT5 R4 pfet_01v8 4 12 1 -20.145 $y4 s {vdd tail_a} tail_bias vdd
mos XT6 R4 pfet_01v8 4 12 1 20.145 $y4 s {tail_a vdd} tail_bias vdd 1
pair XT3 XT4 R4 pfet_01v8 4 12 1 -33.575 $y4 s {vdd tail_bias} tail_bias vdd


# DDA pairs, each as dummy XD3 XD5 XD5 XD3 dummy in a well tied to its tail
set y5 [expr {$top + 0.2 + 3.55}]
set top [channel C5 [expr {$y5 + 3.55 + 0.2}] {mid_p|mid_n mid_c sense vtc ibn+ibnc+nbias|tail_sink+tail_bias fsk_p|fsk_c|fsk_n}]
set rows(R5) {C4 C5}
set xa -34.385
foreach {name right k stripes gate} {
    XD0a XD0b 0 {tail_a tail_a} tail_a   XD3a XD6a 1 {tail_a sense} mid_p   XD5a XD8a 2 {tail_a vtc} mid_c
    XD5b XD8b 3 {vtc tail_a} mid_c       XD3b XD6b 4 {sense tail_a} mid_p   XD9a XD9b 5 {tail_a tail_a} tail_a
} {
    set x [expr {$xa + ($k - 2.5) * 11.0}]
    set gside [expr {$gate eq "tail_a" ? "s" : "n"}]
    pair $name $right R5 pfet_01v8_lvt 4 10 1 $x $y5 $gside $stripes $gate -
}
foreach x [list $xa [expr {-$xa}]] net {tail_a tail_b} {
    wellring [expr {$x - 33.42}] [expr {$y5 - 3.05}] [expr {$x + 33.42}] [expr {$y5 + 3.05}]
    foreach dx {-33.12 33.12} {
        centred viali [expr {$x + $dx}] [expr {$y5 - 3.05}] 0.17 0.17
        via1 [expr {$x + $dx}] [expr {$y5 - 3.05}]
        column $net [expr {$x + $dx}] [expr {$y5 - 3.05}] C4
    }
}

# the tails' tracks drawn as mirror images
foreach {a b} {tail_a tail_b} {
    set xs [dict get $spans "C4 $a"]
    foreach x [dict get $spans "C4 $b"] {lappend xs [expr {-$x}]}
    dict set spans "C4 $a" $xs
    dict set spans "C4 $b" [lmap x $xs {expr {-$x}}]
}

# CMFB NMOS: sinks under the followers XF1 XF3 XF2, the exact-path mirror
# and the fast-path mirror
set base [expr {$top + 0.2}]
set y6 [expr {$base + 2.215}]
set yf [expr {$base + 4.43 + 1.0 + 2.955}]
set top [channel C6 [expr {$yf + 2.955 + 0.2}] {svop|vcm|svon fol_p|fol_n fol_c fsup mid_p|mid_n mid_c vtc}]
set rows(R6) {C5 C6}
mos XF9 R6 nfet_01v8 3 2 1 0 $y6 s {vss fsk_c} ibn vss
pair XF6a XF6b R6 nfet_01v8 0.75 0.5 1 -3.965 $y6 s {fsk_c fol_c:up} ibnc vss
pair XF4 XF5 R6 nfet_01v8 1.5 0.5 1 -14.945 $y6 s {fsk_p fol_p:up} ibnc vss
pair XF7 XF8 R6 nfet_01v8 3 2 1 -18.095 $y6 s {vss fsk_p} ibn vss
set yl [expr {$base + 4.715}]
# The followers' hvi ends 0.185 um outside their tap rings, and a thin-oxide
# tap must keep 0.18 um from it (hvdifftap.23). So the mirror's rings stand
# 0.37 um from the followers' rings, and the bias devices beside them keep
# their 0.3 um tap gaps.
mos XL1 R6 nfet_01v8 8 12 2 -33.44 $yl s {vss sense vss} sense vss
mos XL2 R6 nfet_01v8 8 12 2 33.44 $yl s {vss vtc vss} sense vss 1

# bias of the OTA's NMOS gates and of the exact tails
mos XB1 R6 nfet_01v8 1 0.5 1 -47.735 [expr {$base + 1.215}] s {nbias ibn} ibnc vss
mos XB2 R6 nfet_01v8 2 2 1 -50.885 [expr {$base + 1.715}] s {vss nbias} ibn vss
mos XB3 R6 nfet_01v8 0.42 8 1 -57.785 [expr {$base + 0.925}] s {vss ibnc} ibnc vss
mos XT1 R6 nfet_01v8 1 0.5 1 47.735 [expr {$base + 1.215}] s {tail_sink tail_bias} ibnc vss
mos XT2 R6 nfet_01v8 2 2 1 50.885 [expr {$base + 1.715}] s {tail_sink vss} ibn vss

# followers over their cascodes, which reach the centre stripes from below
set fstripes {fol_p fsup fol_p fsup fol_p fsup fol_p fsup fol_p fsup fol_p}
mos XF3 R6 nfet_03v3_nvt 4 0.9 10 0 $yf n [string map {fol_p fol_c} $fstripes] vcm vss
pair XF1 XF2 R6 nfet_03v3_nvt 4 0.9 10 -13.36 $yf n $fstripes svop vss
foreach r $risers {
    lassign $r net x y
    set found 0
    foreach inst {XF1 XF2 XF3} {
        foreach s $stripe($inst) {
            lassign $s xs yb
            if {abs($xs - $x) < 0.01} {
                via1 $xs [expr {$yb + 0.17}]
                rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yb + 0.17}]
                lappend columns [list $net $x $y [expr {$yb + 0.17}]]
                set found 1
            }
        }
    }
    if {!$found} {error "no follower stripe above the $net cascode at $x"}
}

# divider array: per side XR1 and XR2 (XR3 and XR4) interleaved as ABBA in
# U pairs, XR5 and XR6 alike in the middle, a dummy U at each end
set ylink [expr {$top + 0.5}]
set linkpitch 0.5
set ya [expr {$ylink + 4 * $linkpitch + 0.5 + 27.8}]
# The generator draws the segments 0.345 um left of the ring's centre.
place XR sky130_fd_pr__res_high_po_0p69 0.345 $ya {l 50 nx 124 guard 1}

set top {}
set bottom {}
foreach h $heads(XR) {
    if {[lindex $h 1] > $ya} {lappend top $h} else {lappend bottom $h}
}
for {set j 0} {$j < 62} {incr j} {
    lassign [lindex $top [expr {2 * $j}]] xa y1 y2
    lassign [lindex $top [expr {2 * $j + 1}]] xb
    set ym [expr {($y1 + $y2) / 2}]
    rect m1 $xa [expr {$ym - 0.2}] $xb [expr {$ym + 0.2}]
}

proc stub {seg y} {
    global bottom
    lassign [lindex $bottom $seg] x y1
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$y1 + 0.2}]
    via1 $x $y
    return $x
}
proc link {a b y} {
    set xa [stub $a $y]
    set xb [stub $b $y]
    rect m2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
}
proc terminal {seg net y} {column $net [stub $seg $y] $y C6}

set yA [expr {$ylink + $linkpitch}]
set yB [expr {$ylink + 3 * $linkpitch}]
set yterm [expr {$ylink - 0.55}]
foreach {first fol mid mirrored} {1 fol_p mid_p 0  21 fol_c mid_c 0  1 fol_n mid_n 1} {
    set a {}
    set b {}
    for {set k 0} {$k < 20} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {lappend a [expr {$first + $k}]} else {lappend b [expr {$first + $k}]}
    }
    set b [lreverse $b]
    set links {}
    foreach u [lrange $a 0 end-1] v [lrange $a 1 end] {lappend links [expr {2 * $u + 1}] [expr {2 * $v}] $yA}
    lappend links [expr {2 * [lindex $a end] + 1}] [expr {2 * [lindex $b 0] + 1}] $yB
    foreach u [lrange $b 0 end-1] v [lrange $b 1 end] {lappend links [expr {2 * $u}] [expr {2 * $v + 1}] $yB}
    set ends [list [expr {2 * [lindex $a 0]}] $fol [expr {2 * [lindex $a end] + 1}] $mid]
    set ground [expr {2 * [lindex $b end]}]
    if {$mirrored} {
        set links [lmap {s t y} $links {list [expr {123 - $s}] [expr {123 - $t}] $y}]
        set links [join $links]
        set ends [list [expr {123 - [lindex $ends 0]}] $fol [expr {123 - [lindex $ends 2]}] $mid]
        set ground [expr {123 - $ground}]
    }
    foreach {s t y} $links {link $s $t $y}
    foreach {s net} $ends {terminal $s $net $yterm}
    stub $ground $ylink
}
foreach s {0 1 122 123} {stub $s $ylink}

# link shields, tied to the edge trunks, and the array's ring
foreach i {0 2 4} {
    set y [expr {$ylink + $i * $linkpitch}]
    rect m2 -72.2 [expr {$y - 0.15}] 72.2 [expr {$y + 0.15}]
    foreach x {-71.4 71.4} {via2 $x $y; via3 $x $y}
}
foreach x {-71.4 71.4} {rect m3 [expr {$x - 0.25}] [dict get $track C6 vss] [expr {$x + 0.25}] [expr {$ylink + 4 * $linkpitch}]}
lassign $ring(XR) rx1 ry1 rx2 ry2
foreach x [list [expr {$rx1 + 0.085}] [expr {$rx2 - 0.085}]] {
    centred viali $x [expr {$ry1 + 0.085}] 0.17 0.17
    via1 $x [expr {$ry1 + 0.085}]
    rect m2 [expr {$x - 0.1}] [expr {$ylink + 4 * $linkpitch}] [expr {$x + 0.1}] [expr {$ry1 + 0.085}]
}

# MIM capacitors over the array, bottom plates on the low-impedance side.
# The generator brings the bottom plate up to metal4 along its right edge.
set drops {}
proc drop {net x ytop} {
    global track spans metal4
    set y [dict get $track C6 $net]
    via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $ytop
    dict lappend spans "C6 $net" $x
    lappend metal4 [list $net $x $y $ytop]
}
foreach {inst w x flip topnet bottomnet} {
    XC1 17 -50 1 mid_p fol_p   XC2 17 50 -1 mid_n fol_n   XC3 24 -18 1 mid_c fol_c   XC4 22.36 17 1 vtc vss
} {
    place $inst sky130_fd_pr__cap_mim_m3_1 $x $ya [list w $w l $w]
    if {$flip < 0} {select cell $inst; sideways; select clear}
    lassign $cellof($inst) def cx cy
    set layers [shapes $def]
    lassign [extent [dict get $layers mimcapcontact]] mx1 my1
    lassign [extent [dict get $layers via3]] vx1 vy1 vx2
    set xb [expr {$cx + $flip * ($vx1 + $vx2) / 400.}]
    set yb [expr {$cy + $vy1 / 200.}]
    set mx1 [expr {$cx + $flip * ($mx1 / 200. + 0.6)}]
    set my1 [expr {$cy + $my1 / 200.}]
    drop $bottomnet $xb [expr {$yb + 0.3}]
    drop $topnet $mx1 [expr {$my1 + 0.5}]
}

# trunks on metal4
foreach {net xs chans} {
    vss {-71.4 71.4} {C0 C1 C2 C3 C4 C5 C6}
    vdd {-70.6 70.6} {C2 C3}
    ibn {-69.8 69.8} {C0 C5}
    ibnc {-69.0 69.0} {C0 C5}
    mid_c {0} {C3 C5 C6}
    vtc {-0.8 0.8} {C0 C5 C6}
    fast {-1.6 1.6} {C1 C2}
    dump {-2.4 2.4} {C1 C2}
    vpf {-3.2 3.2} {C1 C2}
    mid_p {-4.0} {C3 C5 C6}
    mid_n {4.0} {C3 C5 C6}
    ibp {-68.2 68.2} {C2 C3}
    ibpc {-67.4 67.4} {C2 C3}
    fsup {27.5} {C3 C6}
    tail_bias {26.7} {C3 C5}
} {
    foreach x $xs {trunk $net $x $chans}
}
rect m4 -71.6 [expr {[dict get $track C6 vss] - 0.2}] -71.2 [expr {$ylink + 4 * $linkpitch + 0.2}]
rect m4 71.2 [expr {[dict get $track C6 vss] - 0.2}] 71.6 [expr {$ylink + 4 * $linkpitch + 0.2}]

# tracks to the span of what lands on them; a pair's halves are mirror
# images, and the shields run the whole width
set ports {vip vin vop von svop svon vcm ibn ibnc ibp ibpc vdd vss}
set labelled {}
foreach t $channels {
    lassign $t ch y entry
    set nets [split $entry |]
    foreach net $nets {
        if {$net eq "vss"} {
            set lo -71.7; set hi 71.7
        } else {
            if {![dict exists $spans "$ch $net"]} {error "nothing lands on $net in $ch"}
            set xs [dict get $spans "$ch $net"]
            set other [lindex [swap $net] 0]
            if {$other ne $net && $other in $nets} {
                foreach x [dict get $spans "$ch $other"] {lappend xs [expr {-$x}]}
            }
            set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {$hi - $lo < 0.8} {
                set mid [expr {($lo + $hi) / 2}]
                set lo [expr {$mid - 0.4}]
                set hi [expr {$mid + 0.4}]
            }
        }
        rect m3 $lo [expr {$y - 0.165}] $hi [expr {$y + 0.165}]
        set base [lindex [split $net .] 0]
        if {$base ni $labelled} {
            lappend labelled $base
            box values [u $lo] [u [expr {$y - 0.15}]] [u [expr {$lo + 0.3}]] [u [expr {$y + 0.15}]]
            label $base c m3
            if {$base in $ports} {port make}
        }
    }
}
foreach net $ports {if {$net ni $labelled} {error "port $net has no track"}}

# metal4 of different nets must keep its spacing
foreach a $metal4 {
    lassign $a na xa a1 a2
    foreach b $metal4 {
        lassign $b nb xb b1 b2
        if {$na ne $nb && abs($xa - $xb) < 0.7 && $a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} {error "metal4 of $na and $nb too close at x $xa $xb"}
    }
}

# columns of different nets must keep metal2 spacing
set sorted [lsort -real -index 1 $columns]
set n [llength $sorted]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $sorted $i] na xa a1 a2
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $sorted $j] nb xb b1 b2
        if {$xb - $xa >= 0.38} break
        if {$na ne $nb && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {error "metal2 columns of $na and $nb too close at x $xa $xb"}
    }
}

gds write $out/ota_core.gds
quit -noprompt
