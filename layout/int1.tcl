# ==========================================================================
# int1.tcl - drawn first integrator and its leaf cells
# ==========================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
# Writes build/layout/{ota1,sampler1,nramp,int1}.gds

if {![info exists out_dir]} {set out_dir build/layout}
file mkdir $out_dir

# --------------------------------------------------------------------------
# Drawing rules
# --------------------------------------------------------------------------
# Every device sits in its own guard ring. Terminals leave the ring as
# vertical stubs into a routing channel above or below the row: drains up,
# gates, sources and bulk down, top plates up, bottom plates down. Channel
# tracks are Metal4, and nets that meet in several channels or leave the
# cell are joined by Metal5 spines on the left, which carry the port labels.
set track_pitch  0.8
set track_width  0.3
set thin_width   0.3
set device_gap   2.5
set cap_gap      3.0
set spine_pitch  1.0

proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one via between metal$level and the metal above
proc via {level x y} {
    set upper [expr {$level + 1}]
    if {$level == 5} {
        pad metal5 $x $y 0.4
        pad metal6 $x $y 0.85
        pad via5 $x $y 0.31
        return
    }
    pad metal$level $x $y 0.15
    pad metal$upper $x $y 0.15
    pad via$level $x $y 0.1
}

proc stack {from to x y} {
    if {$from > $to} {set t $from; set from $to; set to $t}
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from && $level < 5} {pad metal$level $x $y 0.2}
    }
}

proc layer_width {layer} {
    switch $layer {
        metal5  {return 0.6}
        metal6  {return 1.7}
        default {return $::thin_width}
    }
}

# vertical wire on one layer
proc vwire {layer x y1 y2} {
    set half [expr {[layer_width $layer] / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# horizontal wire on one layer
proc hwire {layer y x1 x2} {
    set half [expr {[layer_width $layer] / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# --------------------------------------------------------------------------
# Cell bookkeeping
# --------------------------------------------------------------------------
proc begin_cell {name} {
    load $name -silent
    select top cell
    snap internal
    units microns
    set ::cell $name
    set ::pins [dict create]
    set ::channels [list]
    set ::ports [list]
}

# A pin is a stub end: net, layer, x, y. The stub runs from y into the
# channel named.
proc add_pin {channel net layer x y} {
    dict lappend ::pins $channel [list $net $layer $x $y]
}

proc layer_level {layer} {
    return [string range $layer 5 end]
}

# --------------------------------------------------------------------------
# Device generators
# --------------------------------------------------------------------------
# Generate a kit device at the origin, then place it again by its centre
# so that the script knows where each terminal is.
proc generate {generator params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$params
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [q $x] [q $y]
    identify $name
}

proc fixed_bbox {def} {
    return [cellname list property $def FIXED_BBOX]
}

# MOS with its gate contacts at the bottom, w and l in um (total w)
proc mos_def {type w l nf} {
    set finger [expr {double($w) / $nf}]
    set def [generate sg13_hv_${type}mos [list w $finger l $l nf $nf \
        guard 1]]
    return $def
}

# Half-width of a device outline, wells included, for spacing in a row
proc outline {kind def} {
    set box [fixed_bbox $def]
    set fx [lindex $box 2]
    set fy [lindex $box 3]
    switch $kind {
        pmos    {return [list [expr {$fx + 0.9}] [expr {$fy + 0.9}]]}
        default {return [list [expr {$fx + 0.3}] [expr {$fy + 0.3}]]}
    }
}

# Draw the straps and pins of a MOS placed at (x, y)
proc mos_wire {def up down x y w l nf d g s b} {
    set box [fixed_bbox $def]
    set fx [lindex $box 2]
    set wf [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.38}]
    set yg [expr {$y - $wf / 2.0 - 0.22}]
    set x0 [expr {$x - $nf / 2.0 * $pitch}]

    # Drains and sources on Metal3 straps across the columns, drains in the
    # upper half and sources in the lower one. A single finger needs none.
    set offset [expr {$nf > 1 ? max($wf / 4.0, 0.3) : 0.0}]
    set yd [expr {$y + $offset}]
    set ys [expr {$y - $offset}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {column_via $xk $yd} else {column_via $xk $ys}
    }
    set xdl [expr {$x0 + 2 * ($nf / 2) * $pitch}]
    hwire metal3 $yd [expr {$x0 - 0.15}] [expr {$xdl + 0.15}]
    add_pin $up $d metal3 $x0 $yd

    set xs [expr {$x + $fx + 0.8}]
    hwire metal3 $ys [expr {$x0 + $pitch - 0.15}] [expr {$xs + 0.15}]
    add_pin $down $s metal3 $xs $ys

    # gates joined on Metal1 along the lower contact row, out from the first
    set xg0 [expr {$x0 + $pitch / 2.0}]
    set xgl [expr {$x0 + ($nf - 0.5) * $pitch}]
    if {$nf > 1} {
        rect metal1 [expr {$xg0 - 0.2}] [expr {$yg - 0.105}] [expr {$xgl + 0.2}] [expr {$yg + 0.105}]
    }
    add_pin $down $g metal2 $xg0 $yg

    # The upper gate contacts are left unused, so their Metal2 is grown to
    # the minimum area.
    set ygt [expr {$y + $wf / 2.0 + 0.22}]
    for {set i 0} {$i < $nf} {incr i} {
        set xgi [expr {$xg0 + $i * $pitch}]
        rect metal2 [expr {$xgi - 0.115}] [expr {$ygt - 0.1}] [expr {$xgi + 0.115}] [expr {$ygt + 0.6}]
    }

    # ring, from its left side
    set xb [expr {$x - $fx}]
    via 1 $xb $y
    add_pin $down $b metal2 $xb $y
}

# Via2 on a source or drain column, no wider than the column's Metal2
proc column_via {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    pad metal3 $x $y 0.15
    pad via2 $x $y 0.1
}

# cap_cmim unit, top plate first as in the schematic
proc cap_def {w l} {
    return [generate cap_cmim [list w $w l $l]]
}

proc cap_wire {def up down x y top bottom} {
    set box [fixed_bbox $def]
    set fy [lindex $box 3]
    add_pin $up $top metal6 $x [expr {$y + $fy - 2.0}]
    add_pin $down $bottom metal5 $x [expr {$y - $fy + 0.3}]
}

proc rppd_def {w l} {
    return [generate rppd [list w $w l $l bar 0 guard 1]]
}

proc rppd_wire {def up down x y r1 r2 b} {
    set box [fixed_bbox $def]
    set fx [lindex $box 2]
    set l 0.53
    add_pin $up $r1 metal2 $x [expr {$y + $l}]
    add_pin $down $r2 metal2 $x [expr {$y - $l}]
    set xb [expr {$x - $fx}]
    via 1 $xb $y
    add_pin $down $b metal2 [expr {$xb}] $y
}

# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------
# A row is a list of devices, each {kind name params nets}:
#   nmos/pmos  {w l nf}  {d g s b}
#   cap        {w l}     {top bottom}
#   rppd       {w l}     {r1 r2 b}
# Devices are placed left to right, centred on x = 0, their centres on one
# line. The row's channels are named ROW.up and ROW.down.
proc row {name ybase devices} {
    set defs [list]
    set width 0.0
    set height 0.0
    foreach device $devices {
        lassign $device kind inst params nets
        switch $kind {
            nmos - pmos {set def [mos_def [string index $kind 0] {*}$params]}
            cap         {set def [cap_def {*}$params]}
            rppd        {set def [rppd_def {*}$params]}
        }
        lassign [outline $kind $def] hx hy
        lappend defs [list $def $hx]
        set gap [expr {$kind eq "cap" ? $::cap_gap : $::device_gap}]
        set width [expr {$width + 2 * $hx + $gap}]
        set height [expr {max($height, $hy)}]
    }

    # room below for the stubs' channel, filled in later
    set ychannel [expr {$ybase}]
    set ndown [row_nets $devices down]
    set y [expr {$ybase + 1.0 + $ndown * $::track_pitch + 1.0 + $height}]
    set x [expr {-$width / 2.0}]
    foreach device $devices entry $defs {
        lassign $device kind inst params nets
        lassign $entry def hx
        set gap [expr {$kind eq "cap" ? $::cap_gap : $::device_gap}]
        set x [expr {$x + $gap / 2.0 + $hx}]
        place $def $inst $x $y
        switch $kind {
            nmos - pmos {mos_wire $def $name.up $name.down $x $y {*}$params {*}$nets}
            cap         {cap_wire $def $name.up $name.down $x $y {*}$nets}
            rppd        {rppd_wire $def $name.up $name.down $x $y {*}$nets}
        }
        set x [expr {$x + $hx + $gap / 2.0}]
    }
    set top [expr {$y + $height + 1.2}]
    set nup [row_nets $devices up]
    lappend ::channels [list $name.down [expr {$y - $height - 1.0}] -1]
    lappend ::channels [list $name.up $top 1]
    return [expr {$top + 1.0 + $nup * $::track_pitch + 1.0}]
}

# number of distinct nets a row sends into one of its channels
proc row_nets {devices side} {
    set nets [list]
    foreach device $devices {
        lassign $device kind inst params terminals
        switch $kind {
            nmos - pmos {set up [list [lindex $terminals 0]]; set down [lrange $terminals 1 3]}
            cap         {set up [list [lindex $terminals 0]]; set down [list [lindex $terminals 1]]}
            rppd        {set up [list [lindex $terminals 0]]; set down [lrange $terminals 1 2]}
        }
        foreach net [set $side] {
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
    }
    return [llength $nets]
}

# --------------------------------------------------------------------------
# Channels and spines
# --------------------------------------------------------------------------
proc finish_cell {ports} {
    # tracks of each channel, in order of first use
    set tracks [list]
    set count [dict create]
    set xmin 0.0
    foreach channel $::channels {
        lassign $channel name edge direction
        if {![dict exists $::pins $name]} continue
        set nets [list]
        foreach pin [dict get $::pins $name] {
            set net [lindex $pin 0]
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
            set xmin [expr {min($xmin, [lindex $pin 2])}]
        }
        set index 0
        foreach net $nets {
            set ytrack [expr {$edge + $direction * (1.0 + $index * $::track_pitch)}]
            lappend tracks [list $name $net $ytrack]
            dict incr count $net
            incr index
        }
    }

    # spines for ports and for nets in more than one channel
    set spines [dict create]
    set index 0
    foreach net [lsort [dict keys $count]] {
        if {[dict get $count $net] > 1 || [lsearch -exact $ports $net] >= 0} {
            dict set spines $net [expr {$xmin - 3.0 - $index * $::spine_pitch}]
            incr index
        }
    }
    foreach port $ports {
        if {![dict exists $spines $port]} {
            error "port $port of $::cell has no pin"
        }
    }

    # stubs, vias and tracks
    foreach track $tracks {
        lassign $track name net ytrack
        set xs [list]
        foreach pin [dict get $::pins $name] {
            lassign $pin pnet layer x y
            if {$pnet ne $net} continue
            vwire $layer $x $y $ytrack
            stack [layer_level $layer] 4 $x $ytrack
            lappend xs $x
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {[dict exists $spines $net]} {
            set xspine [dict get $spines $net]
            set x1 [expr {$xspine - 0.15}]
            via 4 $xspine $ytrack
            dict lappend taps $net $ytrack
        }
        hwire metal4 $ytrack $x1 $x2
    }

    # spines joined on Metal5, labelled where they are ports
    dict for {net xspine} $spines {
        set ys [dict get $taps $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        vwire metal5 $xspine $y1 $y2
        if {[lsearch -exact $ports $net] >= 0} {
            box values [q [expr {$xspine - 0.1}]] [q [expr {$y2 - 0.5}]] \
                [q [expr {$xspine + 0.1}]] [q [expr {$y2 - 0.3}]]
            label $net c metal5
            port make
        }
    }
}

proc write_cell {} {
    select top cell
    port renumber
    gds write $::out_dir/$::cell.gds
}

# ==========================================================================
# ota1
# ==========================================================================
begin_cell ota1

# NMOS row: bias diodes, folding sinks ABBA, cascodes, CMFB switches
set y [row nmos 0.0 {
    {nmos xmb2  {10 8 1}    {vbn vbn vss vss}}
    {nmos xmb7  {10 8 1}    {vbp vbn vss vss}}
    {nmos xmb4  {1 6 1}     {vnc vnc vss vss}}
    {nmos xmb5  {10 8 1}    {vpc vbn vss vss}}
    {nmos xm3a  {32 8 4}    {trimp vbn vss vss}}
    {nmos xm4a  {32 8 4}    {trimn vbn vss vss}}
    {nmos xm4b  {32 8 4}    {trimn vbn vss vss}}
    {nmos xm3b  {32 8 4}    {trimp vbn vss vss}}
    {nmos xm5   {20 1 2}    {outn vnc trimp vss}}
    {nmos xm6   {20 1 2}    {outp vnc trimn vss}}
    {nmos xs1p  {1 0.45 1}  {crpt p1 vcm vss}}
    {nmos xs1n  {1 0.45 1}  {crnt p1 vcm vss}}
    {nmos xs2p  {1 0.45 1}  {crpb p1 vbp vss}}
    {nmos xs2n  {1 0.45 1}  {crnb p1 vbp vss}}
    {nmos xs3p  {1 0.45 1}  {crpt p2 outp vss}}
    {nmos xs3n  {1 0.45 1}  {crnt p2 outn vss}}
    {nmos xs4p  {1 0.45 1}  {crpb p2 cms vss}}
    {nmos xs4n  {1 0.45 1}  {crnb p2 cms vss}}
}]

# PMOS row on VDDA: bias, tail, loads ABBA, cascodes, CMFB switches
set y [row pmos $y {
    {pmos xmb0  {10 2 1}    {ib ib vdda vdda}}
    {pmos xmb1  {10 2 1}    {vbn ib vdda vdda}}
    {pmos xmb3  {10 2 1}    {vnc ib vdda vdda}}
    {pmos xmb8  {10 8 1}    {vbp vbp vdda vdda}}
    {pmos xmb6  {1 3 1}     {vpc vpc vdda vdda}}
    {pmos xm0   {80 2 8}    {tail ib vdda vdda}}
    {pmos xm7   {10 8 1}    {srcn vbp vdda vdda}}
    {pmos xm9   {10 8 1}    {srcp vbp vdda vdda}}
    {pmos xm10  {10 8 1}    {srcp cmg vdda vdda}}
    {pmos xm8   {10 8 1}    {srcn cmg vdda vdda}}
    {pmos xm11  {20 1 2}    {outn vpc srcn vdda}}
    {pmos xm12  {20 1 2}    {outp vpc srcp vdda}}
    {pmos xs2pb {2 0.45 1}  {crpb p1_b vbp vdda}}
    {pmos xs2nb {2 0.45 1}  {crnb p1_b vbp vdda}}
    {pmos xs3pb {2 0.45 1}  {crpt p2_b outp vdda}}
    {pmos xs3nb {2 0.45 1}  {crnt p2_b outn vdda}}
    {pmos xs4pb {2 0.45 1}  {crpb p2_b cms vdda}}
    {pmos xs4nb {2 0.45 1}  {crnb p2_b cms vdda}}
}]

# Input pair in its own well on the tail: ABBA with a shorted dummy at
# each end
set y [row pair $y {
    {pmos xd1   {10 2 1}    {tail tail tail tail}}
    {pmos xm1a  {120 2 12}  {trimp inp tail tail}}
    {pmos xm2a  {120 2 12}  {trimn inn tail tail}}
    {pmos xm2b  {120 2 12}  {trimn inn tail tail}}
    {pmos xm1b  {120 2 12}  {trimp inp tail tail}}
    {pmos xd2   {10 2 1}    {tail tail tail tail}}
}]

# CMFB capacitors and the loop-break resistor
set y [row caps $y {
    {cap  xcmp  {12.86 12.86} {outp cms}}
    {cap  xcmn  {12.86 12.86} {outn cms}}
    {cap  xcrp  {12.86 12.86} {crpt crpb}}
    {cap  xcrn  {12.86 12.86} {crnt crnb}}
    {rppd xrcm  {0.5 0.5}     {cms cmg vss}}
}]

finish_cell {inp inn outp outn trimp trimn ib vcm p1 p1_b p2 p2_b vdda vss}
write_cell

quit -noprompt
