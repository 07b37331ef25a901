# one 60-finger slice of the core's mp, drawn as layout/celxo_core.tcl draws it
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice_mp.tcl

set core [file normalize [file join [file dirname [info script]] celxo_core.tcl]]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/slice"}]
file mkdir $out
cd $out

# the core's own drawing procedures and ring offset, so the slice follows any redraw
set file [open $core]
set text [read $file]
close $file
set command ""
foreach line [split $text \n] {
    append command $line \n
    if {![info complete $command]} continue
    if {[regexp {^\s*(proc |set ring_offset )} $command]} {eval $command}
    set command ""
}

file delete -force slice_mp.mag
load slice_mp
box values 0 0 0 0

# columns as in the core
set xin_x 27.6
set vdd_x 37.5
set xout_x 88.0

set d [mos sg13_lv_pmos mp 62.0 3.0 2 0.3 60 1]
set ys [strap $d even $vdd_x]
stack $xout_x [strap $d odd $xout_x] 3 4
gates $d $xin_x
ring_tie $d $vdd_x $ys
lift $d even $vdd_x [expr {[lindex [dict get $d even] end] + 0.2}]

# the core's xin bus, as far as this slice's two gate rows
lassign [dict get $d rows] top bottom
vwire m4 $xin_x [expr {$bottom - 0.5}] [expr {$top + 0.5}] 1.0

proc port_label {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make
    select clear
}
port_label xin m4 $xin_x 3.0
port_label xout m4 $xout_x [expr {3.0 + 0.42}]
port_label vdd m4 $vdd_x $ys

select top cell
save slice_mp
gds write slice_mp.gds

# the generated device alone, extracted with its strips unjoined, to read what
# magic puts inside a device
select cell mp
set device [lindex [cellname list children slice_mp] 0]
load $device
select top cell
expand
extract do local
extract no resistance
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o slice_mp_device.spice
quit -noprompt
