cellname create celxo_bias

set pitch 0.8

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# device cells and the geometry read back from them

proc read_cell {name} {
    global cellinfo
    if {[info exists cellinfo($name)]} return
    load $name
    save $name
    load celxo_bias
    set scale 0.01
    set file [open $name.mag]
    set text [read $file]
    close $file
    if {[regexp {magscale 1 2} $text]} { set scale 0.005 }
    set layer ""
    set labels {}
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            if {$layer ne "checkpaint"} {
                lappend rects [list $layer [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
            }
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> x y lab]} {
            lappend labels [list $lab [expr {$x*$scale}] [expr {$y*$scale}]]
        }
    }
    set cellinfo($name) [list $rects $labels]
}

proc make_fet {type w l nf} {
    set p [sg13g2::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 0
    dict set p conn_gates 0
    if {$w < 0.6} { dict set p viagate 0 }
    set name [magic::gencell_makecell sg13g2::$type {*}$p]
    read_cell $name
    return $name
}

proc extent {name} {
    global cellinfo
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r [lindex $cellinfo($name) 0] {
        lassign $r layer a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# source and drain stubs (x, top of metal2, D or S) and the bottom of the gate bar
proc fet_pins {name nf} {
    global cellinfo
    lassign $cellinfo($name) rects labels
    set stubs {}
    foreach lab $labels {
        lassign $lab text x y
        if {[regexp {^([DS])} $text -> kind]} { lappend stubs [list $x $kind] }
    }
    set stubs [lsort -real -index 0 $stubs]
    if {[llength $stubs] == $nf} {
        set kind [expr {$nf % 2 ? "S" : "D"}]
        lappend stubs [list [expr {-[lindex $stubs 0 0]}] $kind]
    }
    set gate_bottom 1e9
    set gate_x 1e9
    set gates {}
    foreach lab $labels {
        lassign $lab text x y
        if {[regexp {^G} $text]} {
            lappend gates $x
            if {abs($x) < abs($gate_x)} { set gate_x $x }
        }
    }
    set pins {}
    foreach stub $stubs {
        lassign $stub x kind
        set top -1e9
        foreach r $rects {
            lassign $r layer a b c d
            if {$layer ne "metal2" && $layer ne "via1"} continue
            if {$a >= $x - 0.11 && $c <= $x + 0.11} { set top [expr {max($top,$d)}] }
        }
        lappend pins [list $x $top $kind]
    }
    foreach r $rects {
        lassign $r layer a b c d
        if {$layer eq "metal2" || $layer eq "via1"} { set gate_bottom [expr {min($gate_bottom,$b)}] }
    }
    set gate_m1 1e9
    foreach r $rects {
        lassign $r layer a b c d
        if {$layer eq "metal1" || $layer eq "polycont"} { set gate_m1 [expr {min($gate_m1,$b)}] }
    }
    set pad_top -1e9
    foreach r $rects {
        lassign $r layer a b c d
        if {$layer ne "metal1" && $layer ne "polycont"} continue
        if {$b > $gate_m1 + 0.6} continue
        foreach gx $gates {
            if {$a <= $gx - 0.05 && $c >= $gx + 0.05} { set pad_top [expr {max($pad_top,$d)}] }
        }
    }
    set pads [list $gate_m1 $pad_top]
    if {$gate_m1 < $gate_bottom} { set gate_bottom [expr {$gate_m1 - 0.25}] }
    return [list $pins $gates $gate_x $gate_bottom $pads]
}

# risers: metal3 from a device pin to the net's track in a channel

set risers {}
proc riser {channel net x y} {
    global risers
    lappend risers [list $channel $net $x $y]
}

proc place_fet {name x y nf w d g s row} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap $x] [snap $y]
    lassign [fet_pins $name $nf] pins gates gate_x gate_bottom pads
    set up [expr {$row eq "p" ? "pdrain" : "ndrain"}]
    set down [expr {$row eq "p" ? "pgate" : "ngate"}]
    foreach pin $pins {
        lassign $pin px top kind
        set px [expr {$x + $px}]
        set top [expr {$y + $top}]
        rect metal2 [expr {$px-0.1}] [expr {$top-0.05}] [expr {$px+0.1}] [expr {$top+0.5}]
        if {$w < 0.6} {
            rect metal1 [expr {$px-0.1}] [expr {$top-0.1}] [expr {$px+0.1}] [expr {$top+0.45}]
        }
        rect via2 [expr {$px-0.1}] [expr {$top+0.1}] [expr {$px+0.1}] [expr {$top+0.3}]
        riser $up [expr {$kind eq "D" ? $d : $s}] $px [expr {$top+0.05}]
    }

    # the gate contacts of every finger are joined by a Metal2 bar under them, and
    # their Metal1 pads are merged, which are too close to stand apart
    if {$nf > 1} {
        rect metal1 [expr {$x + [tcl::mathfunc::min {*}$gates]}] [expr {$y + [lindex $pads 0]}] \
            [expr {$x + [tcl::mathfunc::max {*}$gates]}] [expr {$y + [lindex $pads 1]}]
    }
    set gy [expr {$y + $gate_bottom}]
    set gx [expr {$x + $gate_x}]
    if {$w < 0.6} {
        # narrow devices have no gate via of their own: Metal1 down to a via1 under the contact
        rect metal1 [expr {$gx-0.15}] [expr {$gy-0.25}] [expr {$gx+0.15}] [expr {$gy+0.3}]
        rect via1 [expr {$gx-0.1}] [expr {$gy-0.2}] [expr {$gx+0.1}] [expr {$gy}]
    }
    set x1 [expr {min($x + [tcl::mathfunc::min {*}$gates] - 0.1, $gx - 0.25)}]
    set x2 [expr {max($x + [tcl::mathfunc::max {*}$gates] + 0.1, $gx + 0.25)}]
    rect metal2 $x1 [expr {$gy-0.3}] $x2 [expr {$gy+0.05}]
    rect via2 [expr {$gx-0.1}] [expr {$gy-0.25}] [expr {$gx+0.1}] [expr {$gy-0.05}]
    riser $down $g $gx $gy
}

# rows: each entry is name type w l nf drain gate source, w per finger

proc place_row {devices y gap row} {
    set x 0
    foreach dev $devices {
        lassign $dev inst type w l nf d g s
        set cell [make_fet $type $w $l $nf]
        lassign [extent $cell] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        place_fet $cell $cx $y $nf $w $d $g $s $row
        set x [expr {$cx + $x2 + $gap}]
    }
    return [expr {$x - $gap}]
}

# loop pair and vbn copy: a = MPREF, b = MPDEG, c = MPVBN, each unit two fingers of 2 um
set pmos {}
set unit {sg13_lv_pmos 2 0.3 2}
lappend pmos [concat MPDUM $unit vdd vdd vdd]
foreach u {b c b c b a b c b a b c b c b} {
    switch $u {
        a { lappend pmos [concat MPREF $unit pg pg vdd] }
        b { lappend pmos [concat MPDEG $unit deg pg src] }
        c { lappend pmos [concat MPVBN $unit vbn pg vdd] }
    }
}
lappend pmos [concat MPDUM $unit vdd vdd vdd]
foreach dev {
    {MPBST sg13_lv_pmos 2 0.3 20 bst_p pg vdd}
    {MPPK sg13_lv_pmos 2 0.3 2 ibias_pk pg vdd}
    {MPCMP sg13_lv_pmos 2 0.3 2 ibias_cmp pg vdd}
    {MPBSW sg13_lv_pmos 4 0.13 1 vbn boost_b bst_p}
    {MPOFF sg13_lv_pmos 1 0.13 1 pg en_i vdd}
    {MPSTR sg13_lv_pmos 0.5 0.13 1 st en_i vdd}
    {MPSTH sg13_lv_pmos 0.3 8 1 st st_b vdd}
    {MPSTI sg13_lv_pmos 1 0.13 1 st_b st vdd}
    {MPEN1 sg13_lv_pmos 1 0.13 1 en_b en vdd}
    {MPEN2 sg13_lv_pmos 2 0.13 1 en_i en_b vdd}
    {MPDLY sg13_lv_pmos 1 0.13 1 dly_b dly vdd}
    {MPNA sg13_lv_pmos 1 0.13 1 wake_b en_i vdd}
    {MPNB sg13_lv_pmos 1 0.13 1 wake_b dly_b vdd}
    {MPWK sg13_lv_pmos 2 0.13 2 wake wake_b vdd}
    {MPBDLY sg13_lv_pmos 1 0.13 1 bdly_b bdly vdd}
    {MPBA sg13_lv_pmos 1 0.13 1 boost_b en_i vdd}
    {MPBB sg13_lv_pmos 1 0.13 1 boost_b bdly_b vdd}
    {MPBO sg13_lv_pmos 1 0.13 1 boost boost_b vdd}
} { lappend pmos $dev }

# nmos mirror: a = MNDIO, b = MNMIR; vbn diode and boost: a = MNVBN, b = MNBST
set nmos {}
set unit {sg13_lv_nmos 2 2 2}
lappend nmos [concat MNDUMM $unit vss vss vss]
foreach u {a b b a} {
    if {$u eq "a"} { lappend nmos [concat MNDIO $unit ng ng dios] } else { lappend nmos [concat MNMIR $unit pg ng mirs] }
}
lappend nmos [concat MNDUMM $unit vss vss vss]
set unit {sg13_lv_nmos 2 0.5 2}
lappend nmos [concat MNDUMV $unit vss vss vss]
foreach u {b a b b a b} {
    if {$u eq "a"} { lappend nmos [concat MNVBN $unit vbn vbn vss] } else { lappend nmos [concat MNBST $unit bst_n vbn vss] }
}
lappend nmos [concat MNDUMV $unit vss vss vss]
foreach dev {
    {MNDIOSW sg13_lv_nmos 4 0.13 2 dios en_i vss}
    {MNMIRSW sg13_lv_nmos 4 0.13 2 mirs en_i vss}
    {MNDEGSW sg13_lv_nmos 4 0.13 1 deg en_i ng}
    {MNBSW sg13_lv_nmos 4 0.13 1 vbn boost bst_n}
    {MNOFF sg13_lv_nmos 1 0.13 1 ng en_b vss}
    {MNOFFV sg13_lv_nmos 1 0.13 1 vbn en_b vss}
    {MNSTS sg13_lv_nmos 2 2 1 st ng sts}
    {MNSTSW sg13_lv_nmos 1 0.13 1 sts en_i vss}
    {MNSTI sg13_lv_nmos 0.5 0.13 1 st_b st vss}
    {MNKICK sg13_lv_nmos 0.5 0.5 1 pg st kick}
    {MNKEN sg13_lv_nmos 2 0.13 1 kick en_i vss}
    {MNEN1 sg13_lv_nmos 0.5 0.13 1 en_b en vss}
    {MNEN2 sg13_lv_nmos 1 0.13 1 en_i en_b vss}
    {MNDLY sg13_lv_nmos 0.5 0.13 1 dly_b dly vss}
    {MNNA sg13_lv_nmos 1 0.13 1 wake_b en_i nand}
    {MNNB sg13_lv_nmos 1 0.13 1 nand dly_b vss}
    {MNWK sg13_lv_nmos 2 0.13 1 wake wake_b vss}
    {MNDLYRST sg13_lv_nmos 2 0.13 2 dly en_b vss}
    {MNBDLY sg13_lv_nmos 0.5 0.13 1 bdly_b bdly vss}
    {MNBA sg13_lv_nmos 1 0.13 1 boost_b en_i bnand}
    {MNBB sg13_lv_nmos 1 0.13 1 bnand bdly_b vss}
    {MNBO sg13_lv_nmos 0.5 0.13 1 boost boost_b vss}
    {MNBDLYRST sg13_lv_nmos 2 0.13 1 bdly en_b vss}
} { lappend nmos $dev }

# channels, top to bottom: pmos drains, pmos gates, nmos drains, nmos gates, passives
proc nets_of {devices which} {
    set nets {}
    foreach dev $devices {
        lassign $dev inst type w l nf d g s
        if {$which eq "gate"} { lappend nets $g } else { lappend nets $d $s }
    }
    return $nets
}
set channel_nets(pdrain) [lsort -unique [concat [nets_of $pmos drain] vdd]]
set channel_nets(pgate) [lsort -unique [nets_of $pmos gate]]
set channel_nets(ndrain) [lsort -unique [concat [nets_of $nmos drain] vss]]
set channel_nets(ngate) [lsort -unique [nets_of $nmos gate]]
set channel_nets(passive) {en_i dly bdly vdd src vss}

proc tracks {channel y_edge direction} {
    global channel_nets track_y pitch
    set y [expr {$y_edge + $direction * $pitch / 2}]
    foreach net $channel_nets($channel) {
        set track_y($channel,$net) $y
        set y [expr {$y + $direction * $pitch}]
    }
    return [expr {$y - $direction * $pitch / 2}]
}

set y_p 0
tracks pdrain [expr {$y_p + 5.5}] 1
set y [tracks pgate [expr {$y_p - 5.5}] -1]
set y [tracks ndrain [expr {$y - 1.0}] -1]
set y_n [expr {$y - 5.5}]
set y [tracks ngate [expr {$y_n - 5.5}] -1]
set y [tracks passive [expr {$y - 1.0}] -1]
set y_res [expr {$y - 3.0}]

set width_p [place_row $pmos $y_p 0.8 p]
set width_n [place_row $nmos $y_n 0.8 n]
set width [expr {max($width_p, $width_n)}]

# guard rings: ntap ring in one nwell around the pmos row, ptap ring around the nmos row
proc ring_band {layer x1 y1 x2 y2 width} {
    rect $layer $x1 [expr {$y2-$width}] $x2 $y2
    rect $layer $x1 $y1 $x2 [expr {$y1+$width}]
    rect $layer $x1 $y1 [expr {$x1+$width}] $y2
    rect $layer [expr {$x2-$width}] $y1 $x2 $y2
}
proc ring {kind x1 y1 x2 y2} {
    ring_band ${kind}diff [expr {$x1-0.2}] [expr {$y1-0.2}] [expr {$x2+0.2}] [expr {$y2+0.2}] 0.9
    ring_band ${kind}diffcont [expr {$x1+0.08}] [expr {$y1+0.08}] [expr {$x2-0.08}] [expr {$y2-0.08}] 0.34
    ring_band metal1 $x1 $y1 $x2 $y2 0.5
}
set ring_p [list -1.5 [expr {$y_p-4.5}] [expr {$width_p+1.5}] [expr {$y_p+4.5}]]
set ring_n [list -1.5 [expr {$y_n-4.5}] [expr {$width_n+1.5}] [expr {$y_n+4.5}]]
lassign $ring_p x1 y1 x2 y2
rect nwell [expr {$x1-0.7}] [expr {$y1-0.7}] [expr {$x2+0.7}] [expr {$y2+0.7}]
ring nsub {*}$ring_p
ring psub {*}$ring_n

# supply taps at both ends of each ring, via1 and via2 side by side on a metal2 jog
proc ring_tap {channel net x y} {
    rect metal1 [expr {$x-0.2}] [expr {$y-0.25}] [expr {$x+0.2}] [expr {$y+0.25}]
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.85}]
    rect via2 [expr {$x-0.1}] [expr {$y+0.55}] [expr {$x+0.1}] [expr {$y+0.75}]
    riser $channel $net $x [expr {$y+0.5}]
}
foreach x [list -1.25 [expr {$width_p + 1.25}]] {
    ring_tap pdrain vdd $x [expr {[lindex $ring_p 3]-0.25}]
}
foreach x [list -1.25 [expr {$width_n + 1.25}]] {
    ring_tap ndrain vss $x [expr {[lindex $ring_n 3]-0.25}]
}

# poly resistors lie along x, staggered so that the risers from their ends pass clear
proc make_res {w l} {
    set p [sg13g2::rppd_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p bar 0
    set name [magic::gencell_makecell sg13g2::rppd {*}$p]
    read_cell $name
    return $name
}
proc place_res {name x y net1 net2} {
    global cellinfo
    set half 0
    foreach lab [lindex $cellinfo($name) 1] {
        lassign $lab text lx ly
        if {$text eq "R1"} { set half [expr {abs($ly)}] }
    }
    box values 0 0 0 0
    getcell $name 90 child 0 0 parent [snap [expr {$x + $half}]] [snap $y]
    foreach end [list $x [expr {$x + 2 * $half}]] net [list $net1 $net2] {
        rect metal2 [expr {$end-0.2}] [expr {$y-0.25}] [expr {$end+0.2}] [expr {$y+0.25}]
        rect via2 [expr {$end-0.1}] [expr {$y-0.1}] [expr {$end+0.1}] [expr {$y+0.1}]
        rect metal3 [expr {$end-0.1}] [expr {$y-0.15}] [expr {$end+0.1}] [expr {$y+0.15}]
        riser passive $net $end [expr {$y-0.15}]
    }
}
place_res [make_res 0.5 110] 0 $y_res en_i dly
place_res [make_res 0.5 110] 3 [expr {$y_res - 3}] en_i bdly
place_res [make_res 1 17.5] 6 [expr {$y_res - 6}] vdd src

# mim capacitors under the resistors; top plate up through TopMetal1, bottom plate by a Metal5 tab
proc place_cap {w x y top_net bottom_net} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $w
    dict set p l $w
    set name [magic::gencell_makecell sg13g2::cap_cmim {*}$p]
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap $x] [snap [expr {$y - $w / 2 - 0.6}]]
    set edge [expr {$y - 0.6}]
    rect metal6 [expr {$x-1}] [expr {$edge-3}] [expr {$x+1}] [expr {$edge+3}]
    rect via5 [expr {$x-0.45}] [expr {$edge+1.6}] [expr {$x+0.45}] [expr {$edge+2.5}]
    rect metal5 [expr {$x-0.6}] [expr {$edge+1.5}] [expr {$x+0.6}] [expr {$edge+2.6}]
    rect via4 [expr {$x-0.1}] [expr {$edge+1.95}] [expr {$x+0.1}] [expr {$edge+2.15}]
    rect metal4 [expr {$x-0.2}] [expr {$edge+1.85}] [expr {$x+0.2}] [expr {$edge+2.25}]
    rect via3 [expr {$x-0.1}] [expr {$edge+1.95}] [expr {$x+0.1}] [expr {$edge+2.15}]
    rect metal3 [expr {$x-0.1}] [expr {$edge+1.85}] [expr {$x+0.1}] [expr {$edge+2.25}]
    riser passive $top_net $x [expr {$edge+1.85}]
    set bx [expr {$x + $w / 2 - 1.5}]
    rect metal5 [expr {$bx-0.6}] [expr {$edge-1}] [expr {$bx+0.6}] [expr {$edge+1.5}]
    rect via4 [expr {$bx-0.1}] [expr {$edge+0.95}] [expr {$bx+0.1}] [expr {$edge+1.15}]
    rect metal4 [expr {$bx-0.2}] [expr {$edge+0.85}] [expr {$bx+0.2}] [expr {$edge+1.25}]
    rect via3 [expr {$bx-0.1}] [expr {$edge+0.95}] [expr {$bx+0.1}] [expr {$edge+1.15}]
    rect metal3 [expr {$bx-0.1}] [expr {$edge+0.85}] [expr {$bx+0.1}] [expr {$edge+1.25}]
    riser passive $bottom_net $bx [expr {$edge+0.85}]
}
set y_cap [expr {$y_res - 12}]
place_cap 29.6 45 $y_cap dly vss
place_cap 15 90 $y_cap bdly vss

# tracks on Metal4 and risers on Metal3; a net in several channels is joined by a
# Metal3 strap right of the rows
set strap_x [expr {$width + 4}]
array set span {}
foreach r $risers {
    lassign $r channel net x y
    lappend span($channel,$net) $x
}
set channels_of {}
foreach key [array names span] {
    lassign [split $key ,] channel net
    dict lappend channels_of $net $channel
}
set straps {}
foreach net [lsort [dict keys $channels_of]] {
    if {[llength [dict get $channels_of $net]] > 1} {
        dict set straps $net $strap_x
        set strap_x [expr {$strap_x + $pitch}]
    }
}
set right_edge $strap_x

foreach r $risers {
    lassign $r channel net x y
    set ty $track_y($channel,$net)
    if {$ty > $y} {
        rect metal3 [expr {$x-0.1}] $y [expr {$x+0.1}] [expr {$ty+0.15}]
    } else {
        rect metal3 [expr {$x-0.1}] [expr {$ty-0.15}] [expr {$x+0.1}] $y
    }
    rect via3 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
}
foreach key [array names span] {
    lassign [split $key ,] channel net
    set xs $span($key)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {[dict exists $straps $net]} {
        set sx [dict get $straps $net]
        set x2 [expr {$sx + 0.15}]
        set ty $track_y($channel,$net)
        rect via3 [expr {$sx-0.1}] [expr {$ty-0.1}] [expr {$sx+0.1}] [expr {$ty+0.1}]
    }
    set ty $track_y($channel,$net)
    rect metal4 $x1 [expr {$ty-0.15}] $x2 [expr {$ty+0.15}]
}
dict for {net sx} $straps {
    set ys {}
    foreach channel [dict get $channels_of $net] { lappend ys $track_y($channel,$net) }
    rect metal3 [expr {$sx-0.1}] [expr {[tcl::mathfunc::min {*}$ys]-0.15}] [expr {$sx+0.1}] [expr {[tcl::mathfunc::max {*}$ys]+0.15}]
}

# ports on Metal4 at the left end of a track
foreach {net channel} {vdd pdrain vss ndrain en pgate vbn ndrain wake ndrain ibias_pk pdrain ibias_cmp pdrain} {
    set xs $span($channel,$net)
    set x [expr {[tcl::mathfunc::min {*}$xs]}]
    set ty $track_y($channel,$net)
    box values [snap [expr {$x-0.1}]] [snap [expr {$ty-0.1}]] [snap [expr {$x+0.1}]] [snap [expr {$ty+0.1}]]
    label $net c metal4
    port make
}

select top cell
puts "celxo_bias bbox [box values]"
save celxo_bias
gds write celxo_bias.gds
quit -noprompt
