# sh_core: two sop halves mirrored about x = 0, hold capacitors in one row below them.
# Run from the project root (make layout); writes build/gds/sh_core.gds only.

drc off
set out_gds build/gds/sh_core.gds
file mkdir [file dirname $out_gds]

# neutralisation dummy: fingers of the reversed PMOS from each hold node to the other half's cs
set dummy_w 4
set dummy_nf 8

# ---- one sop half, drawn for half p left of the axis ----
# Each device: name kind w(one finger) l nf contacts(left to right) gates body.
# A single gate net ties all fingers; a list gives one net per finger (first net strapped on top,
# second at the bottom). Contact and gate nets are the sop's own pins or its inner nets.

proc alt {nf even odd} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $odd : $even}] }
    return $nets
}

# input pair row: two-finger groups in the given order (A = XM1 on inp, B = XM2 on fb); the
# source cs sits between groups, each group's own drain in its middle
proc pair_row {order} {
    set contacts {cs}
    set gates {}
    foreach group [split $order ""] {
        set drain [expr {$group eq "A" ? "f1" : "f2"}]
        set gate [expr {$group eq "A" ? "inp" : "fb"}]
        lappend contacts $drain cs
        lappend gates $gate $gate
    }
    return [list $contacts $gates]
}
lassign [pair_row ABBAABBA] pair_a_contacts pair_a_gates
lassign [pair_row BAABBAAB] pair_b_contacts pair_b_gates

set devices [list \
    [list Mswt  p 10  0.5 16 [alt 16 ts vdda]   phcb  vdda] \
    [list Mt    p  6  1   25 [alt 25 cs ts]     vbp   vdda] \
    [list M12a  p  4  0.6 16 $pair_a_contacts   $pair_a_gates vdda] \
    [list M12b  p  4  0.6 16 $pair_b_contacts   $pair_b_gates vdda] \
    [list Ms1   n  4  1   30 [alt 30 f1 vss]    vbn   vss] \
    [list Ms2   n  4  1   30 [alt 30 f2 vss]    vbn   vss] \
    [list Md    p  $dummy_w 0.6 $dummy_nf [alt $dummy_nf xo xo] cs vdda] \
    [list Mgns  n  4  0.6  1 {vbcn gcn}         phc   vss] \
    [list Mgnc  n  2  0.6  1 {gcn vss}          phcb  vss] \
    [list Mcl1  n  4  1    1 {f1 vss}           f1    vss] \
    [list Mcl2  n  4  1    1 {f2 vss}           f2    vss] \
    [list Mc1   n 12  1    8 [alt 8 x1 f1]      vbcn  vss] \
    [list Mc2   n 12  1    8 [alt 8 out f2]     gcn   vss] \
    [list Mgpc  p  4  0.5  3 [alt 3 gcp vdda]   phc   vdda] \
    [list Mgps  p  8  0.5  1 {gcp vbcp}         phcb  vdda] \
    [list Mswp  p 12  0.5  6 [alt 6 ms vdda]    phbb  vdda] \
    [list Mm1   p  6  0.5  4 [alt 4 p1 ms]      x1    vdda] \
    [list Mm2   p  6  0.5  4 [alt 4 p2 ms]      x1    vdda] \
    [list Mpc1  p  6  0.5  6 [alt 6 x1 p1]      vbcp  p1] \
    [list Mpc2  p  6  0.5  6 [alt 6 out p2]     gcp   p2] \
]

# Stacks of devices (top to bottom), each strapped in Metal3 to the channel on one side. col1
# feeds ch1a; col2's left stack feeds ch1b and its right stack ch2 (the channel next to the axis).
set stacks {
    {col1  right ch1a {Mswt Mt M12a M12b Ms1 Ms2 Md}}
    {col2l left  ch1b {Mgns Mgnc Mcl1 Mcl2 Mc1 Mc2}}
    {col2r right ch2  {Mgpc Mgps Mswp Mm1 Mm2 Mpc1 Mpc2}}
}

# Channel trunks (Metal4), left to right; "-" leaves a track empty. out keeps off the phase trunks
# and, by one empty track, off x1: side by side they coupled 14 fF from the output into the mirror.
# vdda runs between fb and cs: the cs trunk beside fb coupled 8.7 fF into the hold node, 3.4 fF with
# vdda between them (merged extraction). xo is the other half's hold node, for the dummy.
set channels {
    {ch1a {inp fb vdda cs ts vbp xo f1 f2 vbn vss phcb}}
    {ch1b {phc phcb gcn vbcn f1 f2 x1 vss - out}}
    {ch2  {ms p1 p2 x1 - out - vdda vbcp gcp phcb phc phbb}}
}

# Metal5 lines across the block, top to bottom: the ports' lines (top cell) and the half's own
# (x1 and the folding nodes, whose trunks sit in two channels)
set lines {phc phcb phb phbb vbcp vbcn vbp vbn vdda inp fb x1 f1 f2 vss out}
set half_ports {inp fb out}
set shared {vdda vss vbn vbp vbcn vbcp phc phcb phb phbb}
set port_names {
    p {inp inp fb fbp out hp xo hn}
    n {inp inn fb fbn out hn xo hp}
}

# ---- geometry ----
set pad 0.3
set trunk_pitch 0.6
set line_pitch 1.2
set stack_gap 1.4
set well_gap 2.5

proc f {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer net x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

# via from metal k to metal k+1 with square pads on both; tall stretches the lower pad to
# Metal2's minimum area where nothing else lands on it
proc via {k net x y {tall 0}} {
    set h [expr {$::pad / 2.0}]
    set v [expr {$tall ? 0.3 : $h}]
    rect m$k $net [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
    rect m[expr {$k + 1}] $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$k "" [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---- device cells ----
set cells {}
proc device_cell {kind w l nf gates} {
    global cells
    set common [expr {[llength $gates] == 1 ? 1 : 0}]
    set key "$kind $w $l $nf $common"
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set gen [expr {$kind eq "p" ? "sg13g2::sg13_hv_pmos" : "sg13g2::sg13_hv_nmos"}]
    # vias on source and drain at 80% of the finger: at 100% their Metal2 comes within 0.15 um
    # of the gate strap (M2.b)
    set name [magic::gencell_makecell $gen w $w l $l nf $nf conn_gates $common guard 1 \
        viasrc 80 viadrn 80]
    set here [cellname list self]
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $here
    set bbox [list $x2 $y2]
    dict set cells $key [list $name $bbox]
    return [list $name $bbox]
}

# ---- half ----
proc device_info {name} {
    foreach d $::devices { if {[lindex $d 0] eq $name} { return $d } }
    error "no device $name"
}

# S/D strap heights within a finger, spread over the contacts' via span
proc tracks {n w} {
    set ymax [expr {0.4 * $w - 0.2}]
    if {$n == 1} { return {0.0} }
    set step [expr {2.0 * $ymax / ($n - 1)}]
    if {$step < 0.6} { error "$n tracks do not fit a $w um finger" }
    set ys {}
    for {set i 0} {$i < $n} {incr i} { lappend ys [expr {-$ymax + $i * $step}] }
    return $ys
}

# placement of half p (axis at x = 0); half n is drawn from it mirrored
proc plan_half {top_y} {
    global devices stacks channels stack_gap well_gap trunk_pitch
    set plan [dict create]

    # stack sizes
    foreach s $stacks {
        lassign $s stack dir channel names
        set width 0
        set height 0
        set last ""
        foreach n $names {
            lassign [device_info $n] - kind w l nf contacts gates body
            lassign [device_cell $kind $w $l $nf $gates] cell half
            lassign $half hw hh
            set width [expr {max($width, 2 * $hw)}]
            if {$last ne ""} {
                set height [expr {$height + ($last eq $kind ? $stack_gap : $well_gap)}]
            }
            set height [expr {$height + 2 * $hh}]
            set last $kind
        }
        dict set plan width $stack $width
        dict set plan height $stack $height
    }

    # x, from the axis outwards (half p): 1 um clearance, ch2, col2r, col2l, ch1b, ch1a, col1
    set x -1.0
    foreach c $channels { dict set plan trunks [lindex $c 0] [lindex $c 1] }
    set order {ch2 col2r gap col2l ch1b ch1a col1}
    foreach item $order {
        switch -glob $item {
            ch* {
                set nets [dict get $plan trunks $item]
                set x [expr {$x - 0.8}]
                foreach net [lreverse $nets] {
                    if {$net ne "-"} { dict set plan trunk_x $item $net $x }
                    set x [expr {$x - $trunk_pitch}]
                }
                set x [expr {$x - 0.8 + $trunk_pitch}]
            }
            gap { set x [expr {$x - $well_gap}] }
            default {
                dict set plan right $item $x
                set x [expr {$x - [dict get $plan width $item]}]
                dict set plan left $item $x
            }
        }
    }
    dict set plan outer $x

    # device centres: stacks hang from top_y
    foreach s $stacks {
        lassign $s stack dir channel names
        set y $top_y
        set last ""
        foreach n $names {
            lassign [device_info $n] - kind w l nf contacts gates body
            lassign [device_cell $kind $w $l $nf $gates] cell half
            lassign $half hw hh
            if {$last ne ""} { set y [expr {$y - ($last eq $kind ? $stack_gap : $well_gap)}] }
            set yc [expr {$y - $hh}]
            if {$dir eq "right"} {
                set xc [expr {[dict get $plan right $stack] - $hw}]
            } else {
                set xc [expr {[dict get $plan left $stack] + $hw}]
            }
            dict set plan place $n [list $xc $yc $dir $channel]
            set y [expr {$yc - $hh}]
            set last $kind
        }
    }
    return $plan
}

# map a half-p x to the drawn x on one side
proc sx {side x} { return [expr {$side < 0 ? $x : -$x}] }

proc drawn_net {prefix net} {
    set ports [dict get $::port_names $prefix]
    if {[dict exists $ports $net]} { return [dict get $ports $net] }
    if {$net in $::shared} { return $net }
    return $prefix.$net
}

# side -1 draws half p left of the axis, side 1 its mirror image (half n); extra lists trunk ends
# below the devices as {channel net} -> {y metal below the via}
proc draw_half {plan side prefix line_y extra} {
    set spans [dict create]

    foreach n [dict keys [dict get $plan place]] {
        lassign [dict get $plan place $n] xc yc dir channel
        lassign [device_info $n] - kind w l nf contacts gates body
        lassign [device_cell $kind $w $l $nf $gates] cell half
        lassign $half hw hh
        set xd [sx $side $xc]
        if {$side < 0} {
            getcell $cell child 0 0 parent [f $xd]um [f $yc]um
        } else {
            getcell $cell h child 0 0 parent [f $xd]um [f $yc]um
        }

        # straps: net, y, via x list (half p), lowest metal
        set pitch [expr {$l + 0.38}]
        set straps {}
        set sd_nets {}
        foreach net $contacts { if {$net ni $sd_nets} { lappend sd_nets $net } }
        set track_nets $sd_nets
        if {$body ni $track_nets} { lappend track_nets $body }
        set ys [tracks [llength $track_nets] $w]
        # the guard ring's contact row lies 0.62 um inside the n-well edge (PMOS) or 0.31 um inside
        # the p-well marker (NMOS) that bounds the cell
        set ring_x [expr {$hw - 0.15 - ($kind eq "p" ? 0.62 : 0.31)}]
        set ring_side [expr {$dir eq "right" ? $ring_x : -$ring_x}]
        foreach net $track_nets y $ys {
            set xs {}
            set k 0
            foreach c $contacts {
                if {$c eq $net} { lappend xs [expr {$xc + ($k - $nf / 2.0) * $pitch}] }
                incr k
            }
            if {$xs ne ""} { lappend straps [list $net [expr {$yc + $y}] $xs 2] }
            if {$net eq $body} { lappend straps [list $net [expr {$yc + $y}] [list [expr {$xc + $ring_side}]] 1] }
        }
        set ygate [expr {$w / 2.0 + 0.22}]
        if {[llength $gates] == 1} {
            set xs {}
            for {set k 0} {$k < $nf} {incr k} { lappend xs [expr {$xc + ($k + 0.5 - $nf / 2.0) * $pitch}] }
            lappend straps [list $gates [expr {$yc + $ygate}] $xs 2]
        } else {
            set first [lindex $gates 0]
            foreach net [list $first [lindex [lsearch -all -inline -not $gates $first] 0]] sign {1 -1} {
                set xs {}
                set k 0
                foreach g $gates {
                    if {$g eq $net} { lappend xs [expr {$xc + ($k + 0.5 - $nf / 2.0) * $pitch}] }
                    incr k
                }
                lappend straps [list $net [expr {$yc + $sign * $ygate}] $xs 2]
            }
        }

        # fingers contacted one by one: every gate pad, top and bottom, gets Metal2 enough for M2.d
        if {[llength $gates] > 1 || $nf == 1} {
            set k 0
            foreach g $gates {
                set x [sx $side [expr {$xc + ($k + 0.5 - $nf / 2.0) * $pitch}]]
                foreach sign {1 -1} {
                    set y [expr {$yc + $sign * $ygate}]
                    rect m2 [drawn_net $prefix $g] [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
                }
                incr k
            }
        }

        foreach s $straps {
            lassign $s net y xs low
            set drawn [drawn_net $prefix $net]
            set tx [dict get $plan trunk_x $channel $net]
            foreach x $xs {
                if {$low == 1} { via 1 $drawn [sx $side $x] $y 0 }
                via 2 $drawn [sx $side $x] $y [expr {$low == 1}]
            }
            set far [expr {$dir eq "right" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
            rect m3 $drawn [sx $side $far] [expr {$y - 0.15}] [sx $side $tx] [expr {$y + 0.15}]
            via 3 $drawn [sx $side $tx] $y
            dict lappend spans "$channel $net" $y
        }
    }

    # trunks, their lines and the extra ends (cap bus, capacitor plane)
    foreach c [dict keys [dict get $plan trunk_x]] {
        foreach net [dict keys [dict get $plan trunk_x $c]] {
            set key "$c $net"
            if {![dict exists $spans $key]} { error "trunk $net in $c has no strap" }
            set ys [dict get $spans $key]
            set tx [dict get $plan trunk_x $c $net]
            set drawn [drawn_net $prefix $net]
            if {[dict exists $line_y $net]} {
                set ly [dict get $line_y $net]
                lappend ys $ly
                via 4 $drawn [sx $side $tx] $ly
            }
            if {[dict exists $extra "$c $net"]} {
                lassign [dict get $extra "$c $net"] ey metal
                lappend ys $ey
                if {$metal == 3} { via 3 $drawn [sx $side $tx] $ey } else { via 4 $drawn [sx $side $tx] $ey }
            }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
            set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 0.6)}]
            rect m4 $drawn [expr {[sx $side $tx] - 0.15}] $y1 [expr {[sx $side $tx] + 0.15}] $y2
            if {$net eq "xo"} {
                dict lappend ::trunk_xs "xo.$drawn" [sx $side $tx]
            } else {
                dict lappend ::trunk_xs $drawn [sx $side $tx]
            }
        }
    }
}

# ---- top cell ----
cellname create sh_core
load sh_core
box values 0 0 0 0

# capacitor row: D A B B A B A A B D (A on hp, B on hn), bottom plates on one Metal5 plane to
# vss; the order is common-centroid and turns into itself, A for B, when mirrored
set cap_order {D A B B A B A A B D}
set cap_pitch 15.11
set cap_y 7.055
set plane_y1 0.0
set plane_y2 14.11
set stub_via_y 16.2
# hp and hn buses in Metal3 with a vss line between them (11 fF from bus to bus without it)
set bus_y {A 18.2 B 19.6}
set shield_y 18.9
set cap_unit 12.91
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_unit l $cap_unit]
load sh_core
set ncap [llength $cap_order]
set cap_x0 [expr {-($ncap - 1) / 2.0 * $cap_pitch}]
for {set i 0} {$i < $ncap} {incr i} {
    set x [expr {$cap_x0 + $i * $cap_pitch}]
    getcell $cap_cell child 0 0 parent [f $x]um [f $cap_y]um
}
set row_x1 [expr {$cap_x0 - $cap_pitch / 2.0 - 2.5}]
set row_x2 [expr {-$row_x1}]
rect m5 vss $row_x1 $plane_y1 $row_x2 $plane_y2

# top plates: dummies to the plane just outside the row, A and B up to their buses
set bus_ends {A {} B {}}
for {set i 0} {$i < $ncap} {incr i} {
    set x [expr {$cap_x0 + $i * $cap_pitch}]
    set kind [lindex $cap_order $i]
    if {$kind eq "D"} {
        set outward [expr {$x < 0 ? -1 : 1}]
        set vx [expr {$x + $outward * 8.6}]
        rect m6 vss [expr {$x - 6.0}] [expr {$cap_y - 3.0}] [expr {$x + 6.0}] [expr {$cap_y + 3.0}]
        rect m6 vss $x [expr {$cap_y - 1.0}] [expr {$vx + $outward * 0.8}] [expr {$cap_y + 1.0}]
        rect via5 "" [expr {$vx - 0.31}] [expr {$cap_y - 0.31}] [expr {$vx + 0.31}] [expr {$cap_y + 0.31}]
        continue
    }
    set net [expr {$kind eq "A" ? "hp" : "hn"}]
    # plate strap north, TopVia1 onto a Metal5 island, Via4 down to a Metal4 stub
    set stub_x [expr {$x + ($x < 0 ? 3.0 : -3.0)}]
    rect m6 $net [expr {$stub_x - 1.0}] [expr {$cap_y + 5.0}] [expr {$stub_x + 1.0}] [expr {$stub_via_y + 0.8}]
    rect m5 $net [expr {$stub_x - 0.65}] [expr {$stub_via_y - 0.65}] [expr {$stub_x + 0.65}] [expr {$stub_via_y + 0.65}]
    rect via5 "" [expr {$stub_x - 0.31}] [expr {$stub_via_y - 0.31}] [expr {$stub_x + 0.31}] [expr {$stub_via_y + 0.31}]
    via 4 $net $stub_x $stub_via_y
    set by [dict get $bus_y $kind]
    rect m4 $net [expr {$stub_x - 0.15}] [expr {$stub_via_y - 0.15}] [expr {$stub_x + 0.15}] [expr {$by + 0.15}]
    via 3 $net $stub_x $by
    dict lappend bus_ends $kind $stub_x
}

# ---- the two halves ----
set top_y 97.0
set plan [plan_half $top_y]
set line_top [expr {$top_y - 1.0}]
set line_y {}
set y $line_top
foreach net $lines {
    dict set line_y $net $y
    set y [expr {$y - $line_pitch}]
}

# the dummy's trunk (the other half's hold node) runs down to that node's bus
set trunk_xs {}
foreach side {-1 1} prefix {p n} hold {A B} other {B A} {
    draw_half $plan $side $prefix $line_y [dict create "ch2 out" [list [dict get $bus_y $hold] 3] \
        "ch1a vss" [list 13.6 4] "ch1a xo" [list [dict get $bus_y $other] 3]]
}

# hold buses: each from its outermost unit to its half's out trunk and the other half's dummy
# trunk; the shield between them spans both and lands on the vss trunks that run down to the plane
set all_xs {}
foreach kind {A B} net {hp hn} {
    set xs [concat [dict get $bus_ends $kind] [dict get $trunk_xs $net] [dict get $trunk_xs xo.$net]]
    set by [dict get $bus_y $kind]
    rect m3 $net [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$by - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$by + 0.15}]
    lappend all_xs {*}$xs
}
rect m3 vss [expr {[tcl::mathfunc::min {*}$all_xs] - 0.15}] [expr {$shield_y - 0.15}] \
    [expr {[tcl::mathfunc::max {*}$all_xs] + 0.15}] [expr {$shield_y + 0.15}]
foreach side {-1 1} { via 3 vss [sx $side [dict get $plan trunk_x ch1a vss]] $shield_y }

# ---- port lines (Metal5) and labels, in the schematic's port order ----
set edge [expr {[dict get $plan outer] - 0.5}]
set port_order {inp inn fbp fbn hp hn phc phcb phb phbb vbn vbp vbcn vbcp vdda vss}
set label_at {}
foreach net $lines {
    set ly [dict get $line_y $net]
    set wide [expr {$net in {vdda vss} ? 0.5 : 0.25}]
    if {$net in $half_ports} {
        foreach prefix {p n} side {-1 1} {
            set drawn [dict get [dict get $port_names $prefix] $net]
            set xs [dict get $trunk_xs $drawn]
            set inner [expr {$side < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
            rect m5 $drawn [expr {$side * -$edge}] [expr {$ly - $wide}] [expr {$inner - $side * 0.15}] [expr {$ly + $wide}]
            dict set label_at $drawn [list [expr {$side * -$edge - $side * 0.5}] $ly]
        }
    } elseif {$net in $port_order} {
        rect m5 $net $edge [expr {$ly - $wide}] [expr {-$edge}] [expr {$ly + $wide}]
        dict set label_at $net [list 0.0 $ly]
    } else {
        foreach prefix {p n} {
            set xs [dict get $trunk_xs $prefix.$net]
            rect m5 $prefix.$net [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ly - 0.25}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ly + 0.25}]
        }
    }
}
set index 1
foreach net $port_order {
    lassign [dict get $label_at $net] lx ly
    box values [f $lx]um [f $ly]um [f $lx]um [f $ly]um
    label $net c m5
    select area label
    port make $index
    select clear
    incr index
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "sh_core: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write $out_gds
quit -noprompt
