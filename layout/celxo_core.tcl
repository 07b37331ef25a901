# celxo_core layout, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/celxo_core.tcl

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# start from nothing: a saved view of an earlier run would be loaded under the new cells
file delete -force celxo_core.mag
load celxo_core
box values 0 0 0 0

# drawing helpers, all in microns

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.6}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# via stack from metal $from up to metal $to, centred on x y
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        set upper [expr {$m + 1}]
        if {$m == 5} {
            set cut 0.5; set lower 0.7; set top 1.0
        } else {
            set cut 0.2; set lower 0.3; set top 0.3
        }
        rect m$m [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
        rect m$upper [expr {$x - $top}] [expr {$y - $top}] [expr {$x + $top}] [expr {$y + $top}]
        rect via$m [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# place a generated device with its centre at x y; returns its half width and height
proc device {generator name x y parameters {rotate 0}} {
    set p [sg13g2::${generator}_defaults]
    foreach {key value} $parameters {dict set p $key $value}
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$p
    select cell $name
    if {$rotate} {
        rotate 90
        select cell $name
    }
    lassign [select bbox] x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    box values $x1 $y1 $x2 $y2
    move to [expr {$x - $hw}] [expr {$y - $hh}]
    select clear
    return [list $hw $hh]
}

# channel below the devices: one metal3 track a net, reached by metal4 drops
set track_y [dict create \
    vdd -14.0 en -15.4 en_b -16.8 wake -18.2 wake_b -19.6 vbn -21.0 gn -22.4 \
    xin -23.8 vss -25.2 xout -26.6 rct -29.4 vcasc -30.8]
set track_x [dict create]
set drops {}

proc drop {net x y} {
    global track_y track_x drops
    set t [dict get $track_y $net]
    vwire m4 $x $y $t
    stack $x $t 3 4
    lappend drops [list $net $x [expr {min($y, $t)}] [expr {max($y, $t)}]]
    if {[dict exists $track_x $net]} {
        lassign [dict get $track_x $net] x1 x2
        dict set track_x $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set track_x $net [list $x $x]
    }
}

# metal1 of the guard ring, measured in from the edge of the placed cell
set ring_offset 0.40

# multi-finger transistor, 2 um fingers or wider: even source-drain strips strapped
# in metal3 below the centre line, odd ones above, gates joined in rows
# the generator's metal2 gate row sits too close to the strips once l reaches 0.5 um,
# so long gates keep separate pads and are joined in metal3 instead
# a lean device has no ring metal along its gate rows: that metal, 0.2 um from the
# gate pads, nearly tripled the gate capacitance to the well and cost fundamental margin.
# its metal2 strips cover only the half under their own strap (the generator's drains
# are the even strips), which takes a third off the drain to source coupling
proc mos {generator name x y w l nf {lean 0}} {
    set joined [expr {$nf > 1 && $l < 0.42}]
    set p [list w $w l $l nf $nf guard 1 conn_gates $joined full_metal 1]
    if {$lean} {lappend p gtc 0 gbc 0 full_metal 0 viadrn +50 viasrc -50}
    lassign [device $generator $name $x $y $p] hw hh
    set pitch [expr {$l + 0.38}]
    set even {}
    set odd {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2} {lappend odd $xs} else {lappend even $xs}
    }
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend pads [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set gate_y [expr {$w / 2.0 + 0.22}]
    set rows [list [expr {$y + $gate_y}] [expr {$y - $gate_y}]]
    return [dict create x $x y $y hw $hw hh $hh even $even odd $odd pads $pads joined $joined \
        gate_top [expr {$y + $gate_y}] rows $rows ring $::ring_offset]
}

proc strap {device side x_end} {
    set y [dict get $device y]
    if {$side eq "odd"} {set yc [expr {$y + 0.42}]} else {set yc [expr {$y - 0.42}]}
    set strips [dict get $device $side]
    set x1 [expr {min([lindex $strips 0], $x_end) - 0.1}]
    set x2 [expr {max([lindex $strips end], $x_end) + 0.1}]
    hwire m3 $yc $x1 $x2 0.56
    foreach xs $strips {
        rect via2 [expr {$xs - 0.1}] [expr {$yc - 0.25}] [expr {$xs + 0.1}] [expr {$yc + 0.25}]
    }
    return $yc
}

# metal4 over a strap, with a via3 on every strip, from x1 to x2
proc lift {device side x1 x2} {
    set y [dict get $device y]
    if {$side eq "odd"} {set yc [expr {$y + 0.42}]} else {set yc [expr {$y - 0.42}]}
    hwire m4 $yc $x1 $x2 0.5
    foreach xs [dict get $device $side] {
        rect via3 [expr {$xs - 0.1}] [expr {$yc - 0.1}] [expr {$xs + 0.1}] [expr {$yc + 0.1}]
    }
    return $yc
}

# gate rows out to x_end, where a stack lifts them to metal4
proc gates {device x_end} {
    set x [dict get $device x]
    set outer [expr {$x_end > $x ? $x + [dict get $device hw] : $x - [dict get $device hw]}]
    foreach gy [dict get $device rows] {
        if {[dict get $device joined]} {
            hwire m2 $gy $x $x_end 0.2
            hwire m2 $gy $outer $x_end 0.3
            stack $x_end $gy 2 4
        } else {
            # pads grown outward to the least metal2 area
            set grow [expr {$gy > [dict get $device y] ? 0.45 : -0.45}]
            foreach xp [dict get $device pads] {
                rect m2 [expr {$xp - 0.14}] [expr {$gy - 0.145 * ($grow > 0 ? 1 : -1)}] [expr {$xp + 0.14}] [expr {$gy + $grow}]
                rect via2 [expr {$xp - 0.1}] [expr {$gy - 0.1}] [expr {$xp + 0.1}] [expr {$gy + 0.1}]
            }
            hwire m3 $gy [expr {[lindex [dict get $device pads] 0] - 0.2}] $x_end 0.3
            hwire m3 $gy [expr {[lindex [dict get $device pads] end] + 0.2}] $x_end 0.3
            stack $x_end $gy 3 4
        }
    }
}

# guard ring tied out sideways in metal1 at height y to a stack at x_end
proc ring_tie {device x_end y} {
    set x [dict get $device x]
    set edge [expr {[dict get $device hw] - [dict get $device ring] - 0.02}]
    set inner [expr {$x_end > $x ? $x + $edge : $x - $edge}]
    hwire m1 $y $inner $x_end 0.3
    stack $x_end $y 1 4
}

# small switch with one finger: source stub left (tied to the guard ring), drain
# stub right, gate up, each lifted to metal4 and dropped to its channel track
# the generator's own vias put metal2 too near the gate pads at w = 0.5 um,
# so these devices take single vias drawn here
proc switch1 {generator name x y w l source drain gate} {
    set p [list w $w l $l nf 1 guard 1 full_metal 1 viasrc 0 viadrn 0 viagate 0]
    lassign [device $generator $name $x $y $p] hw hh
    set half [expr {($l + 0.38) / 2.0}]
    set xs [expr {$x - $hw - 0.8}]
    set xd [expr {$x + $hw + 0.8}]
    foreach side {-1 1} {
        set xc [expr {$x + $side * $half}]
        rect via1 [expr {$xc - 0.1}] [expr {$y - 0.1}] [expr {$xc + 0.1}] [expr {$y + 0.1}]
    }
    hwire m2 $y [expr {$x - $half + 0.145}] $xs 0.2
    hwire m2 $y [expr {$x + $half - 0.145}] $xd 0.2
    set edge [expr {$hw - $::ring_offset - 0.02}]
    hwire m1 $y [expr {$x - $edge}] $xs 0.3
    stack $xs $y 1 4
    stack $xd $y 2 4
    set gy [expr {$y + $w / 2.0 + 0.22}]
    set top [expr {$y + $hh + 0.6}]

    # both gate pads widened to the least metal1 area
    foreach yp [list $gy [expr {$y - $w / 2.0 - 0.22}]] {
        rect m1 [expr {$x - 0.215}] [expr {$yp - 0.105}] [expr {$x + 0.215}] [expr {$yp + 0.105}]
    }
    rect via1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
    vwire m2 $x [expr {$gy - 0.145}] $top 0.2
    stack $x $top 2 4
    drop $source $xs $y
    drop $drain $xd $y
    drop $gate $x $top
}

# multi-finger switch: even strips left, odd strips right, gate up, ring down
proc switchn {generator name x y w l nf even odd gate bulk} {
    set d [mos $generator $name $x $y $w $l $nf]
    set hw [dict get $d hw]
    set hh [dict get $d hh]
    set xe [expr {$x - $hw - 0.8}]
    set xo [expr {$x + $hw + 0.8}]
    set ye [strap $d even $xe]
    set yo [strap $d odd $xo]
    stack $xe $ye 3 4
    stack $xo $yo 3 4
    drop $even $xe $ye
    drop $odd $xo $yo
    set top [expr {$y + $hh + 0.6}]
    set xg [lindex [dict get $d pads] [expr {$nf / 2}]]
    vwire m2 $xg [dict get $d gate_top] $top 0.2
    stack $xg $top 2 4
    drop $gate $xg $top
    set xb [expr {$x - 1.0}]
    set yb [expr {$y - $hh - 0.6}]
    set ring_y [expr {$y - $hh + [dict get $d ring] + 0.02}]
    vwire m1 $xb $ring_y $yb 0.3
    stack $xb $yb 1 4
    drop $bulk $xb $yb
}

# straight resistor laid horizontally, a terminal at each end dropped upward
proc resistor {generator name x y w l left right} {
    set p [list w $w l $l bar 0 guard 0]
    device $generator $name $x $y $p 1
    set reach [expr {$l / 2.0 + 0.24}]
    set xl [expr {$x - $reach}]
    set xr [expr {$x + $reach}]
    stack $xl $y 2 4
    stack $xr $y 2 4
    drop $left $xl $y
    drop $right $xr $y
}

# mim unit with its centre at x y
proc mim {name x y size} {
    device cap_cmim $name $x $y [list w $size l $size nx 1 ny 1]
}

# columns and buses
set xin_x 27.6
set vdd_x 37.5
set xout_x 88.0
set nd_x 130.0
set vssn_x 133.0
set gn_x 136.0
set vcasc_x 139.0
set rs_x 111.0
set shield_x 114.0
set vssr_x 143.6
set gn_left_x -4.5
set vss_left 104.0

# inverter pmos: six equal slices of 60 fingers in one column
for {set i 0} {$i < 6} {incr i} {
    set d [mos sg13_lv_pmos mp$i 62.0 [expr {3.0 + 6.0 * $i}] 2 0.3 60 1]
    set ys [strap $d even $vdd_x]
    stack $xout_x [strap $d odd $xout_x] 3 4
    gates $d $xin_x
    ring_tie $d $vdd_x $ys
    lift $d even $vdd_x [expr {[lindex [dict get $d even] end] + 0.2}]
}

# nmos mirror and cascode: four slices each, in the order n c c n n c c n
set order {mn mc mc mn mn mc mc mn}
for {set j 0} {$j < 8} {incr j} {
    set y [expr {3.0 + 5.0 * $j}]
    if {[lindex $order $j] eq "mn"} {
        set d [mos sg13_lv_nmos mn$j 112.0 $y 2 0.5 32 1]
        stack $nd_x [strap $d odd $nd_x] 3 4
        set ys [strap $d even $vssn_x]
        gates $d $gn_x
        set yl [lift $d even [expr {[lindex [dict get $d even] 0] - 0.2}] [expr {$nd_x - 0.8}]]
        rect via4 [expr {$vss_left + 0.3}] [expr {$yl - 0.1}] [expr {$nd_x - 1.2}] [expr {$yl + 0.1}]
    } else {
        set d [mos sg13_lv_nmos mc$j 112.0 $y 2 0.13 32 1]
        stack $xout_x [strap $d odd $xout_x] 3 4
        set ys [strap $d even $nd_x]
        stack $nd_x $ys 3 4
        gates $d $vcasc_x
    }
    ring_tie $d $vssn_x $ys
}

vwire m4 $nd_x 0.5 40.5 1.0
foreach {x net top} [list $xin_x xin 156.0 $vdd_x vdd 36.0 $xout_x xout 44.0 \
        $vssn_x vss 40.5 $gn_x gn 40.5 $vcasc_x vcasc 40.5] {
    vwire m4 $x 0.0 $top 1.0
    drop $net $x 0.0
}

# wide pin and supply buses
rect m4 24.6 0.0 31.0 58.0
rect m5 24.6 0.5 31.0 46.6
rect via4 24.9 0.8 30.7 46.3
rect via4 26.7 46.8 28.5 58.0
rect m4 33.5 0.0 40.0 36.0

# xout drain plate, lifted through metal5 to a topmetal1 strap into cout
rect m3 83.2 1.5 92.5 35.0
rect m4 83.2 0.0 92.5 45.0
rect m5 83.2 0.2 92.5 43.5
rect m6 83.2 37.5 141.0 43.0
rect m6 118.0 37.5 141.0 48.5
rect via3 83.5 1.8 92.2 34.7
rect via4 83.5 0.5 92.2 43.2
rect via5 83.6 37.9 92.1 42.6

# vss sheet over the nmos column, joined to the bottom plate of cout
rect m5 $vss_left -0.5 133.5 46.0
rect m5 109.5 40.0 133.5 46.6
rect via4 132.8 0.5 133.2 40.0

# small switches in one row under the columns
set row_y -8.0
switch1 sg13_lv_pmos menp 3.0 $row_y 1 0.13 vdd en_b en
switch1 sg13_lv_nmos menn 8.0 $row_y 0.5 0.13 vss en_b en
switch1 sg13_lv_pmos mwip 13.0 $row_y 4 0.13 vdd wake_b wake
switch1 sg13_lv_nmos mwin 18.0 $row_y 2 0.13 vss wake_b wake
switch1 sg13_lv_nmos moff 23.0 $row_y 2 0.13 vss gn en_b
switchn sg13_lv_nmos mwn 33.0 $row_y 2 0.13 4 gn vbn wake vss
switchn sg13_lv_pmos mwp 45.0 $row_y 2 0.13 8 vbn gn wake_b vdd
switchn sg13_lv_nmos mwxn 60.0 $row_y 2.5 0.13 8 xin xout wake vss
switchn sg13_lv_pmos mwxp 72.0 $row_y 2.5 0.13 16 xin xout wake_b vdd
switchn sg13_lv_pmos mcs 100.0 $row_y 2 0.13 2 vdd rct en_b vdd

# resistors in rows under the channel
resistor rhigh rbn 31.0 -35.0 0.5 60 vbn gn
resistor rhigh rbp 101.0 -35.0 0.5 60 xin xout
resistor rppd rcb 60.0 -40.0 1 92.1 vss vcasc
resistor rppd rct 127.0 -40.0 1 22.8 rct vcasc

# mim arrays: units on a grid 2.2 um wider than the plate, bottom plates joined
# in metal5 across the gaps, top plates joined by 4 um topmetal1 bridges
proc mim_array {prefix size units} {
    set plate [expr {$size / 2.0 + 0.6}]
    foreach {x y} $units {
        mim ${prefix}_[string map {. p - m} ${x}_$y] $x $y $size
        rect m5 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $plate}] [expr {$y + $plate}]
    }
    return $plate
}

proc join_bottom {x1 y1 x2 y2 plate} {
    rect m5 [expr {min($x1, $x2) - $plate}] [expr {min($y1, $y2) - $plate}] \
        [expr {max($x1, $x2) + $plate}] [expr {max($y1, $y2) + $plate}]
}

proc join_top {x1 y1 x2 y2} {
    rect m6 [expr {min($x1, $x2) - 2.0}] [expr {min($y1, $y2) - 2.0}] \
        [expr {max($x1, $x2) + 2.0}] [expr {max($y1, $y2) + 2.0}]
}

# co: 4 x 4 units of 25 um, top plate fb, bottom plate xin
set co_x {14.0 41.2 68.4 95.6}
set co_y {59.6 86.8 114.0 141.2}
set units {}
foreach x $co_x {foreach y $co_y {lappend units $x $y}}
set plate [mim_array co 25 $units]
join_bottom 14.0 59.6 95.6 141.2 $plate
foreach y $co_y {join_top 14.0 $y 95.6 $y}
foreach x $co_x {join_top $x 59.6 $x 141.2}

# xin into the bottom plate of co through the gap between its first two columns
rect via4 [expr {$xin_x - 0.2}] 60.0 [expr {$xin_x + 0.2}] 154.0
rect m5 [expr {$xin_x - 0.5}] 46.5 [expr {$xin_x + 0.5}] 156.7

# rs stands in the gap between co and cout, so fb stays a short strap onto co
device rppd rs $rs_x 55.5 {w 2 l 12.6 bar 0 guard 0}
stack $rs_x 62.04 2 6
rect m6 95.6 60.0 [expr {$rs_x + 1.0}] 64.0
stack $rs_x 48.96 2 4
vwire m4 $rs_x 43.5 48.96 0.6
stack $rs_x 43.5 3 4

# via arrays at both ends of rs, the foot up to the xout strap
# the fundamental margin loses about a quarter of an ohm for each ohm in series with rs
rect m2 110.07 47.2 111.93 49.145
rect m2 110.07 61.855 111.93 63.8
foreach {y1 y2} {47.0 49.4 61.6 64.0} {
    rect m3 109.8 $y1 112.2 $y2
    rect m4 109.8 $y1 112.2 $y2
    rect m5 109.8 $y1 112.2 [expr {$y2 + 0.2}]
    rect via3 110.0 [expr {$y1 + 0.2}] 112.0 [expr {$y2 - 0.2}]
    rect via4 110.0 [expr {$y1 + 0.2}] 112.0 [expr {$y2 - 0.2}]
}
rect via2 110.15 47.35 111.85 49.05
rect via2 110.15 62.0 111.85 63.6
rect m6 109.6 43.0 112.4 49.9
rect m6 109.6 60.0 112.6 64.6
rect via5 110.0 47.3 112.0 49.5
rect via5 110.0 61.6 112.0 64.0

# cout: 2 x 5 units of 25 um, top plate xout, bottom plate vss
set cout_x {130.0 157.2}
set cout_y {59.6 86.8 114.0 141.2 168.4}
set units {}
foreach x $cout_x {foreach y $cout_y {lappend units $x $y}}
mim_array cout 25 $units
join_bottom 130.0 59.6 157.2 168.4 $plate
foreach y $cout_y {join_top 130.0 $y 157.2 $y}
foreach x $cout_x {join_top $x 59.6 $x 168.4}

# xout run to the foot of rs
hwire m3 43.5 [expr {$xout_x - 0.5}] 112.0 1.0
stack $xout_x 43.5 3 4

# grounded shield between the two pin domains, and the vss line under cout
vwire m4 $shield_x [dict get $track_y vss] 181.0 1.0
vwire m5 $shield_x 46.0 181.0 1.0
rect via4 [expr {$shield_x - 0.2}] 47.0 [expr {$shield_x + 0.2}] 180.0
drop vss $shield_x 0.0
vwire m4 $vssr_x [dict get $track_y vss] 181.0 1.0
rect via4 [expr {$vssr_x - 0.2}] 47.0 [expr {$vssr_x + 0.2}] 180.0
drop vss $vssr_x 0.0

# cc: 2 units of 13 um beside the nmos column, top plate vcasc, bottom plate vss
set units {160.0 9.6 160.0 24.8}
set plate13 [mim_array cc 13 $units]
join_bottom 160.0 9.6 160.0 24.8 $plate13
join_top 160.0 9.6 160.0 24.8
rect m5 152.9 31.0 167.1 46.8
rect via4 159.0 17.0 161.0 17.4
hwire m4 17.2 $vssr_x 161.5 1.0
stack 150.0 25.0 3 6
rect m6 149.0 23.0 155.0 27.0
hwire m3 25.0 $vcasc_x 150.0 0.6
stack $vcasc_x 25.0 3 4

# cin, ccn, cgn: 6 x 3 units of 13 um above co
# ccn takes column 0 and the foot of column 1, cgn the rest of column 1
set small_x {4.8 20.0 35.2 50.4 65.6 80.8}
set small_y {167.1 182.3 197.5}
set units {}
foreach x $small_x {foreach y $small_y {lappend units $x $y}}
mim_array c13 13 $units

# bottom plates: ccn on gn, cgn and cin on vss
join_bottom 4.8 167.1 4.8 197.5 $plate13
join_bottom 4.8 167.1 20.0 167.1 $plate13
join_bottom 20.0 182.3 80.8 197.5 $plate13
join_bottom 35.2 167.1 80.8 197.5 $plate13

# top plates: ccn and cin on xin, cgn on gn
foreach y $small_y {join_top 35.2 $y 80.8 $y}
foreach x {35.2 50.4 65.6 80.8} {join_top $x 167.1 $x 197.5}
join_top 4.8 167.1 4.8 197.5
join_top 4.8 167.1 35.2 167.1
join_top 20.0 182.3 20.0 197.5

# xin from the top edge of co up to the cin top plates
rect m5 0.9 154.0 108.7 159.3
foreach x {35.2 50.4 65.6 80.8} {
    rect m6 [expr {$x - 3.0}] 155.2 [expr {$x + 3.0}] 162.0
    rect via5 [expr {$x - 2.6}] 155.55 [expr {$x + 2.6}] 159.2
}

# bottom plates of cin and cgn joined to that of cout
rect m5 87.5 160.0 117.5 181.0

# cin and cgn bottom plates to the shield
foreach x {42.8 58.0 73.2} {rect via4 [expr {$x - 0.2}] 168.0 [expr {$x + 0.2}] 196.0}
hwire m4 174.7 35.0 $shield_x 1.0
hwire m4 189.9 35.0 $shield_x 1.0
rect m4 42.3 168.0 43.3 196.0
rect m4 57.5 168.0 58.5 196.0
rect m4 72.7 168.0 73.7 196.0
vwire m4 $shield_x 174.0 190.5 1.0

# gn: cgn top plate to the ccn bottom plate above the array, then down the left edge
rect m5 -5.5 205.5 22.0 208.5
rect m5 -2.3 197.5 7.0 208.5
stack 20.0 207.0 5 6
rect m6 18.0 203.0 22.0 208.0
stack $gn_left_x 207.0 4 5
vwire m4 $gn_left_x [dict get $track_y gn] 207.0 1.0
drop gn $gn_left_x 0.0

# channel tracks
dict for {net span} $track_x {
    lassign $span x1 x2
    hwire m3 [dict get $track_y $net] [expr {$x1 - 0.6}] [expr {$x2 + 0.6}] 0.6
}

# metal4 drops of different nets must not meet
foreach a $drops {
    foreach b $drops {
        lassign $a na xa ya1 ya2
        lassign $b nb xb yb1 yb2
        if {$na ne $nb && abs($xa - $xb) < 0.85 && $ya1 < $yb2 && $yb1 < $ya2} {
            puts "CONFLICT: $a / $b"
        }
    }
}

# ports, labelled on metal in the top cell
proc port_label {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make
    select clear
}
foreach {name layer x y} [list \
        vdd m4 $vdd_x 20.0 vss m5 120.0 20.0 xin m4 $xin_x 20.0 xout m4 $xout_x 20.0 \
        vbn m3 [lindex [dict get $track_x vbn] 0] [dict get $track_y vbn] \
        en m3 [lindex [dict get $track_x en] 0] [dict get $track_y en] \
        wake m3 [lindex [dict get $track_x wake] 0] [dict get $track_y wake]] {
    port_label $name $layer $x $y
}

select top cell
save celxo_core
gds write celxo_core.gds
quit -noprompt
