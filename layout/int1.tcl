# ==========================================================================
# int1.tcl - drawn first integrator and its leaf cells
# ==========================================================================
# Run by make layout from the project root, in Magic with the kit's
# magicrc; writes build/layout/{ota1,sampler1,nramp,int1}.gds

if {![info exists out_dir]} {set out_dir build/layout}
set portpos [dict create]
set bbox [dict create]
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
    set ::xleft 0.0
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
# so that the script knows where each terminal is. The generator's cell
# names are short hashes that can collide (24/0.5 in 4 fingers and 14/0.5
# in 7 get the same name), and a collision silently redraws the earlier
# device, so it is stopped here.
set generated [dict create]
proc generate {generator params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$params
    set def [instance list celldef scratch]
    select cell scratch
    delete
    if {[dict exists $::generated $def] && [dict get $::generated $def] ne $params} {
        error "$def drawn for both {[dict get $::generated $def]} and {$params}"
    }
    dict set ::generated $def $params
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

# MOS in a guard ring, w (total) and l in um. The generator's gate vias
# are left out, since unused ones fall under the Metal2 minimum area.
proc mos_def {type w l nf} {
    set finger [expr {double($w) / $nf}]
    set def [generate sg13_hv_${type}mos [list w $finger l $l nf $nf \
        guard 1 viagate 0]]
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

        # A short column is lengthened upwards to the Metal2 minimum area.
        if {$wf < 1.0} {
            rect metal2 [expr {$xk - 0.1}] [expr {$y - 0.2}] [expr {$xk + 0.1}] [expr {$y + 0.56}]
        }
    }
    set xdl [expr {$x0 + 2 * ($nf / 2) * $pitch}]
    hwire metal3 $yd [expr {$x0 - 0.15}] [expr {$xdl + 0.15}]
    add_pin $up $d metal3 $x0 $yd

    set xs [expr {$x + $fx + 0.8}]
    hwire metal3 $ys [expr {$x0 + $pitch - 0.15}] [expr {$xs + 0.15}]
    add_pin $down $s metal3 $xs $ys

    # Both gate contact rows get Metal1 of the minimum area, and a strap
    # where there are several fingers. The gate leaves from the first lower
    # contact on Metal2.
    set xg0 [expr {$x0 + $pitch / 2.0}]
    set xgl [expr {$x0 + ($nf - 0.5) * $pitch}]
    set ygt [expr {$y + $wf / 2.0 + 0.22}]
    foreach yrow [list $yg $ygt] {
        rect metal1 [expr {$xg0 - 0.22}] [expr {$yrow - 0.105}] [expr {$xgl + 0.22}] [expr {$yrow + 0.105}]
    }
    rect metal2 [expr {$xg0 - 0.115}] [expr {$yg - 0.145}] [expr {$xg0 + 0.115}] [expr {$yg + 0.145}]
    rect via1 [expr {$xg0 - 0.115}] [expr {$yg - 0.1}] [expr {$xg0 + 0.115}] [expr {$yg + 0.1}]
    add_pin $down $g metal2 $xg0 $yg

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

proc res_def {kind w l} {
    return [generate $kind [list w $w l $l bar 0 guard 1]]
}

# The contact heads of a straight rppd or rhigh sit 0.28 um beyond the
# ends of its body.
proc res_wire {def up down x y l r1 r2 b} {
    set box [fixed_bbox $def]
    set fx [lindex $box 2]
    set head [expr {$l / 2.0 + 0.28}]
    add_pin $up $r1 metal2 $x [expr {$y + $head}]
    add_pin $down $r2 metal2 $x [expr {$y - $head}]
    set xb [expr {$x - $fx}]
    via 1 $xb $y
    add_pin $down $b metal2 $xb $y
}

# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------
# A row is a list of devices, each {kind name params nets}:
#   nmos/pmos  {w l nf}  {d g s b}
#   cap        {w l}     {top bottom}
#   rppd/rhigh {w l}     {r1 r2 b}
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
            rppd - rhigh {set def [res_def $kind {*}$params]}
        }
        lassign [outline $kind $def] hx hy
        lappend defs [list $def $hx]
        set gap [expr {$kind eq "cap" ? $::cap_gap : $::device_gap}]
        set width [expr {$width + 2 * $hx + $gap}]
        set height [expr {max($height, $hy)}]
    }

    # room below for the stubs' channel, filled in later
    set ndown [row_nets $devices down]
    set y [expr {$ybase + 1.0 + $ndown * $::track_pitch + 1.0 + $height}]
    set x [expr {-$width / 2.0}]
    set ::xleft [expr {min($::xleft, $x)}]
    foreach device $devices entry $defs {
        lassign $device kind inst params nets
        lassign $entry def hx
        set gap [expr {$kind eq "cap" ? $::cap_gap : $::device_gap}]
        set x [expr {$x + $gap / 2.0 + $hx}]
        place $def $inst $x $y
        switch $kind {
            nmos - pmos {mos_wire $def $name.up $name.down $x $y {*}$params {*}$nets}
            cap         {cap_wire $def $name.up $name.down $x $y {*}$nets}
            rppd - rhigh {res_wire $def $name.up $name.down $x $y [lindex $params 1] {*}$nets}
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
            rppd - rhigh {set up [list [lindex $terminals 0]]; set down [lrange $terminals 1 2]}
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
    set xmin $::xleft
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
    # A port that no device uses still gets a labelled piece of Metal5.
    set taps [dict create]
    foreach port $ports {
        if {![dict exists $spines $port]} {
            set xspine [expr {$xmin - 3.0 - $index * $::spine_pitch}]
            set yfree [expr {-3.0 - [dict size $taps] * 1.0}]
            dict set spines $port $xspine
            dict set taps $port [list $yfree]
            incr index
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
            dict set ::portpos $::cell $net [list $xspine [expr {$y2 - 0.3}]]
            box values [q [expr {$xspine - 0.1}]] [q [expr {$y2 - 0.5}]] \
                [q [expr {$xspine + 0.1}]] [q [expr {$y2 - 0.3}]]
            label $net c metal5
            port make
        }
    }
}

# Sampler capacitors: a row of Cnr for one side, a row of the common-centroid
# array, and a row of Cnr for the other side, mirrored
proc cap_row {left middle right} {
    set devices [list]
    set index 0
    foreach net $left {
        lappend devices [list cap xl[incr index]_$::capcount {12.86 12.86} [list $net vss]]
    }
    foreach unit $middle {
        lappend devices [list cap xm[incr index]_$::capcount {12.86 12.86} $unit]
    }
    foreach net $right {
        lappend devices [list cap xr[incr index]_$::capcount {12.86 12.86} [list $net vss]]
    }
    incr ::capcount
    return $devices
}

proc write_cell {} {
    select top cell
    port renumber
    dict set ::bbox $::cell [box values]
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

# ==========================================================================
# sampler1
# ==========================================================================
begin_cell sampler1
set capcount 0

# switches of both sides mirrored about the cell's axis
set y [row nsw 0.0 {
    {nmos xminpn {10 0.45 2}  {vinp p1i tpp vss}}
    {nmos xmshpn {10 0.45 2}  {vcm p1s tpp vss}}
    {nmos xmrapn {10 0.45 2}  {vrefp p2p tpp vss}}
    {nmos xmrbpn {10 0.45 2}  {vrefn p2n tpp vss}}
    {nmos xmbvp  {20 0.45 4}  {bpp p1b vcm vss}}
    {nmos xmbsp  {20 0.45 4}  {bpp p2 sump vss}}
    {nmos xmpsp  {0.5 0.45 1} {bpp ps nrip vss}}
    {nmos xmpzp  {10 0.45 2}  {cxp pz nrop vss}}
    {nmos xmpzn  {10 0.45 2}  {cxn pz nron vss}}
    {nmos xmpsn  {0.5 0.45 1} {bpn ps nrin vss}}
    {nmos xmbsn  {20 0.45 4}  {bpn p2 sumn vss}}
    {nmos xmbvn  {20 0.45 4}  {bpn p1b vcm vss}}
    {nmos xmrbnn {10 0.45 2}  {vrefp p2n tpn vss}}
    {nmos xmrann {10 0.45 2}  {vrefn p2p tpn vss}}
    {nmos xmshnn {10 0.45 2}  {vcm p1s tpn vss}}
    {nmos xminnn {10 0.45 2}  {vinn p1i tpn vss}}
}]
set y [row psw $y {
    {pmos xminpp {20 0.45 4}  {vinp p1i_b tpp vdda}}
    {pmos xmshpp {20 0.45 4}  {vcm p1s_b tpp vdda}}
    {pmos xmrapp {20 0.45 4}  {vrefp p2p_b tpp vdda}}
    {pmos xmrbpp {20 0.45 4}  {vrefn p2n_b tpp vdda}}
    {pmos xmrbnp {20 0.45 4}  {vrefp p2n_b tpn vdda}}
    {pmos xmranp {20 0.45 4}  {vrefn p2p_b tpn vdda}}
    {pmos xmshnp {20 0.45 4}  {vcm p1s_b tpn vdda}}
    {pmos xminnp {20 0.45 4}  {vinn p1i_b tpn vdda}}
}]

# Cc, two units in series on each side
set y [row cc $y {
    {cap xccp_1 {12.86 12.86} {bpp cmp}}
    {cap xccp_2 {12.86 12.86} {cxp cmp}}
    {cap xccn_2 {12.86 12.86} {cxn cmn}}
    {cap xccn_1 {12.86 12.86} {bpn cmn}}
}]

# Cs1 (A, B) and Ci1 (P, N) in a common-centroid array inside a ring of
# shorted dummies, with six Cnr units of each side on either hand
set A {bpp tpp}
set B {bpn tpn}
set P {sump intp}
set N {sumn intn}
set D {vss vss}
set cnrp [lrepeat 6 nrop]
set cnrn [lrepeat 6 nron]
set array [list \
    [list $D $D $D $D $D $D $D $D $D $D] \
    [list $D $P $N $P $N $N $P $N $P $D] \
    [list $D $N $P $A $B $B $A $P $N $D] \
    [list $D $P $N $N $P $P $N $N $P $D] \
    [list $D $N $P $B $A $A $B $P $N $D] \
    [list $D $P $N $P $N $N $P $N $P $D] \
    [list $D $D $D $D $D $D $D $D $D $D]]
set index 0
foreach units $array {
    if {$index < 6} {
        set y [row array$index $y [cap_row $cnrp $units $cnrn]]
    } else {
        set y [row array$index $y [cap_row {} $units {}]]
    }
    incr index
}

finish_cell {vinp vinn vrefp vrefn vcm sump sumn intp intn nrip nrin nrop nron
    p1i p1i_b p1s p1s_b p1b p1b_b ps ps_b pz pz_b p2 p2_b p2p p2p_b p2n p2n_b
    vdda vss}
write_cell

# ==========================================================================
# nramp
# ==========================================================================
begin_cell nramp

# Choppers and resets mirrored about the cell's axis, so both outputs see
# the same wiring
set y [row nsw 0.0 {
    {nmos xmri1  {1 0.45 1}   {inp pr vcm vss}}
    {nmos xmci1  {0.5 0.45 1} {inp pch g1 vss}}
    {nmos xmci3  {0.5 0.45 1} {inp pch_b g2 vss}}
    {nmos xmco1n {2 0.45 1}   {d1 pch outp vss}}
    {nmos xmco3n {2 0.45 1}   {d2 pch_b outp vss}}
    {nmos xmro1n {2 0.45 1}   {outp pr vcm vss}}
    {nmos xmro2n {2 0.45 1}   {outn pr vcm vss}}
    {nmos xmco4n {2 0.45 1}   {d1 pch_b outn vss}}
    {nmos xmco2n {2 0.45 1}   {d2 pch outn vss}}
    {nmos xmci4  {0.5 0.45 1} {inn pch_b g1 vss}}
    {nmos xmci2  {0.5 0.45 1} {inn pch g2 vss}}
    {nmos xmri2  {1 0.45 1}   {inn pr vcm vss}}
}]

# Input pair ABBA with a shorted dummy at each end, cascodes above it
set y [row pair $y {
    {nmos xmd1   {6 0.5 1}    {vss vss vss vss}}
    {nmos xmn1a  {24 0.5 4}   {s1 g1 tail vss}}
    {nmos xmn2a  {24 0.5 4}   {s2 g2 tail vss}}
    {nmos xmn2b  {24 0.5 4}   {s2 g2 tail vss}}
    {nmos xmn1b  {24 0.5 4}   {s1 g1 tail vss}}
    {nmos xmd2   {6 0.5 1}    {vss vss vss vss}}
}]

set y [row casc $y {
    {nmos xmk1   {28 0.5 14}  {d1 vcasn s1 vss}}
    {nmos xmk2   {28 0.5 14}  {d2 vcasn s2 vss}}
}]

# Tail halves about the bias diodes, common-mode pairs at the ends
set y [row bias $y {
    {nmos  xmta   {1 2 1}      {ta nb vss vss}}
    {nmos  xmsp1  {1 8 1}      {vdda outp ta vss}}
    {nmos  xmsp2  {1 8 1}      {pcm vcm ta vss}}
    {nmos  xmnta  {14 2 14}    {tail nb vss vss}}
    {nmos  xmnb   {1 2 1}      {nb nb vss vss}}
    {nmos  xmnc   {2 0.5 1}    {vcasn vcasn sc vss}}
    {rhigh xrc    {0.5 56}     {sc tail vss}}
    {nmos  xmntb  {15 2 15}    {tail nb vss vss}}
    {nmos  xmsn2  {1 8 1}      {pcm vcm tb vss}}
    {nmos  xmsn1  {1 8 1}      {vdda outn tb vss}}
    {nmos  xmtb   {1 2 1}      {tb nb vss vss}}
}]

set y [row pmos $y {
    {pmos xmro1p {2 0.45 1}   {outp pr_b vcm vdda}}
    {pmos xmco1p {4 0.45 1}   {d1 pch_b outp vdda}}
    {pmos xmco3p {4 0.45 1}   {d2 pch outp vdda}}
    {pmos xmpl1a {14 2 7}     {d1 pcm vdda vdda}}
    {pmos xmpl2a {14 2 7}     {d2 pcm vdda vdda}}
    {pmos xmpd   {10 2 5}     {ib ib vdda vdda}}
    {pmos xmpb   {2 2 1}      {nb ib vdda vdda}}
    {pmos xmpc   {2 2 1}      {vcasn ib vdda vdda}}
    {pmos xmpcm  {2 2 1}      {pcm pcm vdda vdda}}
    {pmos xmpl2b {14 2 7}     {d2 pcm vdda vdda}}
    {pmos xmpl1b {14 2 7}     {d1 pcm vdda vdda}}
    {pmos xmco4p {4 0.45 1}   {d1 pch outn vdda}}
    {pmos xmco2p {4 0.45 1}   {d2 pch_b outn vdda}}
    {pmos xmro2p {2 0.45 1}   {outn pr_b vcm vdda}}
}]

finish_cell {inp inn outp outn ib vcm pr pr_b pch pch_b vdda vss}
write_cell

# ==========================================================================
# int1
# ==========================================================================
# The leaves are stacked with their port spines on the left. Each port's
# top track is carried left on Metal4 to a Metal5 bus of the int1 net.
begin_cell int1

set leaves {
    sampler1 xsampler {vinp vinp vinn vinn vrefp vrefp vrefn vrefn vcm vcm
                       sump sump sumn sumn intp outp intn outn nrip nrip
                       nrin nrin nrop nrop nron nron p1i p1i p1i_b p1i_b
                       p1s p1s p1s_b p1s_b p1b p1b p1b_b p1b_b ps ps ps_b ps_b
                       pz pz pz_b pz_b p2 p2 p2_b p2_b p2p p2p p2p_b p2p_b
                       p2n p2n p2n_b p2n_b vdda vdda vss vss}
    ota1     xota     {inp sump inn sumn outp outn outn outp trimp trimp
                       trimn trimn ib ib_ota vcm vcm p1 p1 p1_b p1_b p2 p2
                       p2_b p2_b vdda vdda vss vss}
    nramp    xnr      {inp nrip inn nrin outp nrop outn nron ib ib_nr vcm vcm
                       pr pr pr_b pr_b pch pch pch_b pch_b vdda vdda vss vss}
}

set int1_ports {vinp vinn vrefp vrefn vcm outp outn trimp trimn ib_ota ib_nr
    p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
    p2 p2_b p2p p2p_b p2n p2n_b pch pch_b vdda vss}

# leaf placement, left edges on x = 0
set ybase 0.0
set joins [dict create]
foreach {leaf inst map} $leaves {
    lassign [dict get $bbox $leaf] x1 y1 x2 y2
    set xoff [expr {-$x1}]
    set yoff [expr {$ybase - $y1}]
    box values 0 0 0 0
    getcell $leaf child 0 0 parent [q $xoff] [q $yoff]
    identify $inst
    dict for {port net} $map {
        lassign [dict get $portpos $leaf $port] xs ys
        dict lappend joins $net [list [expr {$xs + $xoff}] [expr {$ys + $yoff}]]
    }
    set ybase [expr {$ybase + ($y2 - $y1) + 10.0}]
}

# one Metal5 bus per net, left of the leaves
set index 0
foreach net [lsort [dict keys $joins]] {
    set xbus [expr {-4.0 - $index * $spine_pitch}]
    set ys [list]
    foreach point [dict get $joins $net] {
        lassign $point xs ys1
        via 4 $xs $ys1
        via 4 $xbus $ys1
        hwire metal4 $ys1 [expr {$xbus - 0.15}] [expr {$xs + 0.15}]
        lappend ys $ys1
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    vwire metal5 $xbus $y1 $y2
    if {[lsearch -exact $int1_ports $net] >= 0} {
        box values [q [expr {$xbus - 0.1}]] [q [expr {$y2 - 0.5}]] \
            [q [expr {$xbus + 0.1}]] [q [expr {$y2 - 0.3}]]
        label $net c metal5
        port make
    }
    incr index
}
write_cell

quit -noprompt
